#include "check/figure.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "engine/journal.hpp"

namespace ixems::check {

nlohmann::json point_json(const FigurePoint& point)
{
    nlohmann::json at = nlohmann::json::object();
    for (const auto& [name, value] : point.at)
        at[name] = value;
    nlohmann::json entry = {{"class", point.table_class}, {"series", point.series}, {"unit", point.unit}, {"at", at}};
    // A point that is not finite is written as null, which the report refuses
    entry["error"] = std::isfinite(point.error) ? nlohmann::json(point.error) : nlohmann::json(nullptr);
    entry["limit"] = std::isfinite(point.limit) ? nlohmann::json(point.limit) : nlohmann::json(nullptr);
    if (!point.label.empty())
        entry["label"] = point.label;
    return entry;
}

nlohmann::json points_json(const std::vector<FigurePoint>& points)
{
    nlohmann::json list = nlohmann::json::array();
    for (const auto& point : points)
        list.push_back(point_json(point));
    return list;
}

void set_subject(std::vector<Figure>& figures, const std::string& model, const std::string& corner,
                 const std::string& item)
{
    for (auto& figure : figures) {
        figure.subject.model = model;
        figure.subject.corner = corner;
        figure.subject.item = item;
    }
}

Figure not_applicable(const std::string& name, const std::string& reason)
{
    Figure figure;
    figure.name = name;
    figure.value = NAN;
    figure.applicable = false;
    figure.detail = reason;
    return figure;
}

void print_figure(const Figure& figure, std::ostream& out)
{
    if (!figure.applicable) {
        out << figure.name << ": N/A " << figure.detail << '\n';
        return;
    }
    out << figure.name << ": " << figure.value << ' ' << figure.unit << " (limit " << figure.limit << ' '
        << figure.unit << ") " << (figure.pass ? "PASS" : "FAIL");
    if (!figure.detail.empty())
        out << ' ' << figure.detail;
    out << '\n';
}

void write_figures_json(const std::vector<Figure>& figures, const std::string& path)
{
    nlohmann::json list = nlohmann::json::array();
    for (const Figure& figure : figures) {
        nlohmann::json entry;
        entry["name"] = figure.name;
        // JSON has no infinity or NaN, so such a value is written as null.
        if (std::isfinite(figure.value))
            entry["value"] = figure.value;
        else
            entry["value"] = nullptr;
        entry["limit"] = figure.limit;
        entry["unit"] = figure.unit;
        entry["pass"] = figure.pass;
        entry["applicable"] = figure.applicable;
        entry["detail"] = figure.detail;
        const Subject& subject = figure.subject;
        if (!subject.model.empty())
            entry["subject"] = {{"model", subject.model},          {"corner", subject.corner},
                                {"item", subject.item},            {"class", subject.table_class},
                                {"series", subject.series}};
        if (!figure.points.empty())
            entry["points"] = points_json(figure.points);
        list.push_back(entry);
    }

    std::filesystem::path target(path);
    if (target.has_parent_path()) {
        std::error_code error;
        std::filesystem::create_directories(target.parent_path(), error);
        if (error)
            throw std::runtime_error(path + ": cannot create folder: " + error.message());
    }
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot open for writing");
    out << list.dump(2) << '\n';
    out.close();
    if (!out)
        throw std::runtime_error(path + ": write failed");
    engine::journal().wrote(path);
}

std::size_t report_figures(const std::vector<Figure>& figures, const std::string& json_path, const std::string& label,
                           std::ostream& out)
{
    std::size_t passed = 0, failed = 0;
    for (const auto& f : figures) {
        print_figure(f, out);
        if (f.applicable)
            (f.pass ? passed : failed) += 1;
    }
    write_figures_json(figures, json_path);
    out << label << ": " << passed << " passed, " << failed << " failed\n";
    return failed;
}

}  // namespace ixems::check
