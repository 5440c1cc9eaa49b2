#include "report/figure_file.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "config/error.hpp"

namespace ixems::report {

namespace {

// LOCATING A FIELD
// The files are written one key a line, so the n-th occurrence of a key names its line
std::size_t line_at(const std::string& text, std::size_t offset)
{
    return 1 + std::count(text.begin(), text.begin() + std::min(offset, text.size()), '\n');
}

std::size_t offset_of(const std::string& text, const std::string& key, std::size_t occurrence, std::size_t from = 0)
{
    const std::string quoted = "\"" + key + "\":";
    std::size_t at = text.find(quoted, from);
    for (std::size_t k = 0; k < occurrence && at != std::string::npos; ++k)
        at = text.find(quoted, at + 1);
    return at == std::string::npos ? text.size() : at;
}

struct Located {
    const std::string& text;
    const std::string& path;

    [[noreturn]] void fail(std::size_t offset, const std::string& message) const
    {
        throw InputError(path + ":" + std::to_string(line_at(text, offset)) + ": " + message);
    }
};

const nlohmann::json& field(const nlohmann::json& object, const char* name, const Located& where, std::size_t offset)
{
    if (!object.is_object())
        where.fail(offset, "an entry that is not an object");
    auto found = object.find(name);
    if (found == object.end())
        where.fail(offset, std::string("no field \"") + name + "\"");
    return *found;
}

std::string text_field(const nlohmann::json& object, const char* name, const Located& where, std::size_t offset)
{
    const auto& value = field(object, name, where, offset);
    if (!value.is_string())
        where.fail(offset, std::string("\"") + name + "\" is not text");
    return value.get<std::string>();
}

double number_field(const nlohmann::json& object, const char* name, const Located& where, std::size_t offset)
{
    const auto& value = field(object, name, where, offset);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        where.fail(offset, std::string("\"") + name + "\" is " + (value.is_null() ? "NaN" : value.dump()) +
                               " where a number belongs");
    return value.get<double>();
}

// The points of a list, each located by its own "error" key, the k-th of the file from first
void read_points(const nlohmann::json& list, const Located& where, std::size_t& error_count,
                 const Reason& about, Readings& readings)
{
    if (!list.is_array())
        where.fail(offset_of(where.text, "points", 0), "\"points\" is not a list");
    for (const auto& entry : list) {
        const std::size_t at = offset_of(where.text, "error", error_count++);
        ErrorPoint p;
        p.model = about.model;
        p.corner = about.corner;
        p.item = about.item;
        p.table_class = text_field(entry, "class", where, at);
        p.series = text_field(entry, "series", where, at);
        p.error = number_field(entry, "error", where, at);
        p.limit = number_field(entry, "limit", where, offset_of(where.text, "limit", 0, at));
        if (!(p.limit > 0))
            where.fail(at, "a point's limit is not above zero");
        p.unit = text_field(entry, "unit", where, at);
        const auto& coordinates = field(entry, "at", where, at);
        if (!coordinates.is_object())
            where.fail(at, "\"at\" is not an object");
        for (const auto& [name, value] : coordinates.items()) {
            if (!value.is_number() || !std::isfinite(value.get<double>()))
                where.fail(at, "coordinate " + name + " is not a number");
            p.at.push_back({name, value.get<double>()});
        }
        if (entry.contains("label"))
            p.label = text_field(entry, "label", where, at);
        if (p.table_class.empty() || p.series.empty())
            where.fail(at, "a point without its class or series");
        p.source = where.path;
        readings.points.push_back(p);
    }
}

}  // namespace

std::string where_in(const std::string& text, const std::string& path, const std::string& key, std::size_t occurrence)
{
    return path + ":" + std::to_string(line_at(text, offset_of(text, key, occurrence))) + ": ";
}

std::string read_required(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError(path + ": missing");
    std::ostringstream text;
    text << file.rdbuf();
    const std::string whole = text.str();
    if (std::all_of(whole.begin(), whole.end(), [](unsigned char c) { return std::isspace(c); }))
        throw InputError(path + ": empty");
    return whole;
}

nlohmann::json parse_located(const std::string& text, const std::string& path)
{
    try {
        return nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error& error) {
        const std::size_t byte = error.byte > 0 ? error.byte - 1 : 0;
        throw InputError(path + ":" + std::to_string(line_at(text, byte)) + ": not parsed (" + error.what() + ")");
    }
}

void read_figure_file(const std::string& path, Readings& readings)
{
    const std::string text = read_required(path);
    const nlohmann::json list = parse_located(text, path);
    const Located where{text, path};
    if (!list.is_array())
        where.fail(0, "not a list of figures");
    std::size_t error_count = 0;
    for (std::size_t k = 0; k < list.size(); ++k) {
        const auto& figure = list[k];
        // Keys are written in order, so a figure opens with "applicable"
        std::size_t at = offset_of(text, "applicable", k);
        if (at == text.size())
            at = offset_of(text, "name", k);
        const std::string name = text_field(figure, "name", where, at);
        const std::string detail = text_field(figure, "detail", where, at);
        const auto& value = field(figure, "value", where, at);
        if (!value.is_null() && !(value.is_number() && std::isfinite(value.get<double>())))
            where.fail(offset_of(text, "value", k), "figure " + name + " has a value that is not a number");
        number_field(figure, "limit", where, offset_of(text, "limit", 0, at));
        const auto& pass = field(figure, "pass", where, at);
        const auto& applicable = field(figure, "applicable", where, at);
        if (!pass.is_boolean() || !applicable.is_boolean())
            where.fail(at, "figure " + name + ": \"pass\" or \"applicable\" is not true or false");

        Reason about;
        if (figure.contains("subject")) {
            const auto& subject = figure.at("subject");
            about.model = text_field(subject, "model", where, at);
            about.corner = text_field(subject, "corner", where, at);
            about.item = text_field(subject, "item", where, at);
            about.table_class = text_field(subject, "class", where, at);
            about.series = text_field(subject, "series", where, at);
        }
        if (figure.contains("points")) {
            if (about.model.empty())
                where.fail(at, "figure " + name + " has points but no subject");
            read_points(figure.at("points"), where, error_count, about, readings);
            continue;
        }
        // A figure without points explains the gap only where it failed or had nothing to judge
        const bool judged = applicable.get<bool>() && !value.is_null() && pass.get<bool>();
        if (about.model.empty() || judged)
            continue;
        about.text = (applicable.get<bool>() ? "failed: " : "N/A: ") + detail;
        about.source = path;
        readings.reasons.push_back(about);
    }
    readings.files.push_back(path);
}

void read_arcs_record(const std::string& path, Readings& readings)
{
    const std::string text = read_required(path);
    const nlohmann::json list = parse_located(text, path);
    const Located where{text, path};
    if (!list.is_array())
        where.fail(0, "not a list of arcs");
    std::size_t error_count = 0;
    for (std::size_t k = 0; k < list.size(); ++k) {
        const auto& item = list[k];
        const std::size_t at = offset_of(text, "arc", k);
        ArcRecord record;
        record.cell = text_field(item, "cell", where, at);
        record.corner = text_field(item, "corner", where, at);
        record.arc = text_field(item, "arc", where, at);
        record.reason = text_field(item, "reason", where, at);
        record.source = path;
        const auto& built = field(item, "built", where, at);
        if (!built.is_boolean())
            where.fail(at, "\"built\" is not true or false");
        record.built = built.get<bool>();
        if (item.contains("left_out"))
            record.left_out = text_field(item, "left_out", where, at);
        if (item.contains("held_back"))
            record.held_back = text_field(item, "held_back", where, at);
        const auto& classes = field(item, "classes", where, at);
        if (!classes.is_array() || classes.empty())
            where.fail(at, "record of " + record.arc + " has no table classes");
        for (const auto& c : classes) {
            if (!c.is_string())
                where.fail(at, "a table class that is not text");
            record.classes.push_back(c.get<std::string>());
        }
        const Reason about{"liberty", record.corner, record.arc, "", "", "", path};
        read_points(field(item, "centre_points", where, at), where, error_count, about, readings);
        if (item.contains("kit_points"))
            read_points(item.at("kit_points"), where, error_count, about, readings);
        readings.arcs.push_back(record);
    }
    readings.files.push_back(path);
}

}  // namespace ixems::report
