#include "report/accuracy.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "config/error.hpp"
#include "report/histogram_svg.hpp"

namespace fs = std::filesystem;

namespace ixems::report {

namespace {

const std::vector<std::string> kModels{"liberty", "ibis", "icem"};
const std::map<std::string, std::vector<std::string>> kSeries{
    {"liberty", {"kit", "unseen", "refinement"}},
    {"ibis", {"playback", "read back"}},
    {"icem", {"complex", "magnitude", "de-embedding"}}};
const std::vector<std::string> kIbisClasses{"waveforms", "pullup", "pulldown", "power clamp", "ground clamp"};

std::string title_of(const std::string& model)
{
    if (model == "liberty")
        return "Liberty";
    if (model == "ibis")
        return "IBIS";
    if (model == "icem")
        return "ICEM";
    return model;
}

std::string corner_name(const std::string& corner) { return corner.empty() ? "no corner (generated networks)" : corner; }

std::string signed_text(double value, int digits = 2)
{
    std::ostringstream text;
    text << std::showpos << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string general(double value)
{
    std::ostringstream text;
    text << std::setprecision(4) << value;
    return text.str();
}

std::string file_name(const std::string& model, const std::string& corner, const std::string& table_class)
{
    std::string name = model + "_" + (corner.empty() ? "none" : corner) + "_" + table_class;
    for (char& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-')
            c = '_';
    return name + ".svg";
}

template <typename T>
void add_once(std::vector<T>& list, const T& value)
{
    if (std::find(list.begin(), list.end(), value) == list.end())
        list.push_back(value);
}

bool matches(const std::string& wanted, const std::string& given) { return given.empty() || given == wanted; }

struct Section {
    std::string model, corner;
    std::vector<std::string> classes;
};

}  // namespace

std::string binning_note()
{
    return "\nEach histogram counts the signed error of every compared point over the limit that applies at that "
           "point, in bins of 0.1 from -3 to +3, with an underflow bin below -3 and an overflow bin from +3 up. A bin "
           "holds the values from its lower edge up to its upper edge, so a value on an edge falls in the bin above "
           "it. The limit lies at -1 and +1. The median and the worst point are given in the same units, the worst "
           "point also in its own unit. Of two points of equal magnitude the positive one is reported.\n\n"
           "The limits are each source's own. A Liberty kit point is held against the 10% limit of the kit median "
           "(25% for a plain netlist), which judges the median and not each point. An unseen point is held against "
           "5% of the direct run or 2 ps, and a refinement centre against half of that, which decides whether the "
           "grid gains a row or column. An IBIS crossing is held against 5% of the transistor's time or 2 ps, an I-V "
           "point against 5% of the transistor's current or 0.5 mA, and the read-back figures against their own "
           "limits. An ICEM sweep point is held against 10% of |Z| and a de-embedded sample against 5% of the probe's "
           "peak.\n";
}

Readings read_build(const std::string& build, const std::vector<std::string>& required)
{
    Readings readings;
    std::set<std::string> figure_files, record_files;
    auto glob = [&](const fs::path& folder, const std::string& ending, std::set<std::string>& into) {
        if (!fs::is_directory(folder))
            return;
        for (const auto& entry : fs::directory_iterator(folder)) {
            const std::string name = entry.path().filename().string();
            if (entry.is_regular_file() && name.size() > ending.size() &&
                name.compare(name.size() - ending.size(), ending.size(), ending) == 0)
                into.insert(entry.path().string());
        }
    };
    glob(fs::path(build) / "check", ".json", figure_files);
    glob(fs::path(build) / "icem", ".figures.json", figure_files);
    if (fs::is_directory(fs::path(build) / "lib"))
        for (const auto& corner : fs::directory_iterator(fs::path(build) / "lib"))
            if (corner.is_directory() && fs::exists(corner.path() / "arcs.json"))
                record_files.insert((corner.path() / "arcs.json").string());
    for (const auto& path : required) {
        const std::string name = fs::path(path).filename().string();
        (name == "arcs.json" ? record_files : figure_files).insert(fs::path(path).lexically_normal().string());
    }
    if (figure_files.empty() && record_files.empty())
        throw InputError(build + ": no figure file under check/ or icem/ and no arcs record under lib/");
    for (const auto& path : record_files)
        read_arcs_record(path, readings);
    for (const auto& path : figure_files)
        read_figure_file(path, readings);
    return readings;
}

AccuracyReport accuracy_report(const Readings& readings)
{
    AccuracyReport report;

    // SECTIONS AND THEIR CLASSES
    std::vector<Section> sections;
    auto section = [&](const std::string& model, const std::string& corner) -> Section& {
        for (auto& s : sections)
            if (s.model == model && s.corner == corner)
                return s;
        sections.push_back({model, corner, {}});
        return sections.back();
    };
    for (const auto& arc : readings.arcs)
        for (const auto& c : arc.classes)
            add_once(section("liberty", arc.corner).classes, c);
    for (const auto& p : readings.points)
        add_once(section(p.model, p.corner).classes, p.table_class);
    for (const auto& r : readings.reasons)
        if (!r.table_class.empty())
            add_once(section(r.model, r.corner).classes, r.table_class);
        else
            section(r.model, r.corner);
    auto model_rank = [](const std::string& model) {
        return std::find(kModels.begin(), kModels.end(), model) - kModels.begin();
    };
    std::stable_sort(sections.begin(), sections.end(), [&](const Section& a, const Section& b) {
        return std::make_tuple(model_rank(a.model), a.model, a.corner.empty(), a.corner) <
               std::make_tuple(model_rank(b.model), b.model, b.corner.empty(), b.corner);
    });

    // The series of a class: each model's own, those that any corner holds for the class
    auto series_of = [&](const std::string& model, const std::string& table_class) {
        std::vector<std::string> held;
        for (const auto& p : readings.points)
            if (p.model == model && p.table_class == table_class)
                add_once(held, p.series);
        for (const auto& r : readings.reasons)
            if (r.model == model && r.table_class == table_class && !r.series.empty())
                add_once(held, r.series);
        auto fixed = kSeries.find(model);
        if (fixed == kSeries.end())
            return held;
        std::vector<std::string> ordered;
        for (const auto& s : fixed->second)
            if (model == "liberty" || std::find(held.begin(), held.end(), s) != held.end())
                ordered.push_back(s);
        for (const auto& s : held)
            add_once(ordered, s);
        return ordered;
    };

    std::ostringstream md;
    for (Section& s : sections) {
        if (s.model == "ibis") {
            std::vector<std::string> ordered;
            for (const auto& c : kIbisClasses)
                if (std::find(s.classes.begin(), s.classes.end(), c) != s.classes.end())
                    ordered.push_back(c);
            for (const auto& c : s.classes)
                add_once(ordered, c);
            s.classes = ordered;
        }
        md << "\n## " << title_of(s.model) << " at " << corner_name(s.corner) << "\n";
        if (s.classes.empty()) {
            md << "\nNo class is compared here:\n\n";
            for (const auto& r : readings.reasons)
                if (r.model == s.model && r.corner == s.corner)
                    md << "- " << (r.item.empty() ? "" : r.item + ": ") << r.text << "\n";
            continue;
        }
        for (const auto& table_class : s.classes) {
            const auto series = series_of(s.model, table_class);
            md << "\n### " << table_class << "\n\n";

            // ITEMS THAT SHOULD HAVE POINTS
            std::vector<std::string> items;
            if (s.model == "liberty") {
                for (const auto& arc : readings.arcs)
                    if (arc.corner == s.corner &&
                        std::find(arc.classes.begin(), arc.classes.end(), table_class) != arc.classes.end())
                        add_once(items, arc.arc);
            }
            for (const auto& p : readings.points)
                if (p.model == s.model && p.corner == s.corner && p.table_class == table_class)
                    add_once(items, p.item);
            // A reason for every class of an item names no item of its own; a Liberty arc's classes are its record's
            for (const auto& r : readings.reasons)
                if (r.model == s.model && r.corner == s.corner && r.table_class == table_class && s.model != "liberty")
                    add_once(items, r.item);

            // HISTOGRAMS
            std::vector<SeriesBars> bars;
            std::vector<std::string> notes;
            std::ostringstream summary;
            summary << "| source | points | median | worst | worst point | its error | limit there |\n"
                    << "| --- | --- | --- | --- | --- | --- | --- |\n";
            for (const auto& name : series) {
                std::vector<ErrorPoint> own;
                for (const auto& p : readings.points)
                    if (p.model == s.model && p.corner == s.corner && p.table_class == table_class && p.series == name)
                        own.push_back(p);
                bool corner_holds = !own.empty();
                for (const auto& p : readings.points)
                    corner_holds = corner_holds || (p.model == s.model && p.corner == s.corner && p.series == name);
                for (const auto& item : items) {
                    if (std::any_of(own.begin(), own.end(), [&](const ErrorPoint& p) { return p.item == item; }))
                        continue;
                    std::string why;
                    for (const auto& r : readings.reasons)
                        if (r.model == s.model && r.corner == s.corner && r.item == item &&
                            matches(table_class, r.table_class) && matches(name, r.series))
                            why += (why.empty() ? "" : "; ") + r.text;
                    if (why.empty() && s.model == "liberty")
                        for (const auto& arc : readings.arcs)
                            if (arc.corner == s.corner && arc.arc == item && !arc.built)
                                why = (arc.left_out == "kit median"
                                           ? (name == "unseen" ? "left out for the kit median before its unseen points: "
                                                               : "left out for the kit median: ")
                                           : "not built: ") +
                                      arc.reason;
                    if (why.empty() && s.model != "liberty" && !corner_holds)
                        why = "not in the sample at " + corner_name(s.corner);
                    if (why.empty()) {
                        why = "no figure or record of this build says why";
                        report.unexplained.push_back(title_of(s.model) + " " + corner_name(s.corner) + " " +
                                                     table_class + " " + name + " of " + item);
                    }
                    notes.push_back(name + (item.empty() ? "" : " of " + item) + ": " + why);
                }
                if (own.empty())
                    continue;
                const Histogram h = histogram_of(own);
                const ErrorPoint& worst = own[h.worst];
                summary << "| " << name << " | " << h.count << " | " << signed_text(h.median) << " | "
                        << signed_text(worst.ratio()) << " | " << where_of(worst) << " | " << signed_text(worst.error, 3)
                        << " " << worst.unit << " | " << general(worst.limit) << " " << worst.unit << " |\n";
                bars.push_back({name + " (" + std::to_string(h.count) + " points)", h});
                report.points += h.count;
            }

            if (bars.empty()) {
                ++report.empty;
                md << "No source compared a point here.\n\n";
            } else {
                ++report.histograms;
                md << summary.str() << "\n";
            }
            for (const auto& note : notes)
                md << "- Not compared: " << note << "\n";
            if (!notes.empty())
                md << "\n";
            if (bars.empty())
                continue;

            // BINS
            md << "| bin |";
            for (const auto& b : bars)
                md << " " << b.label.substr(0, b.label.find(" (")) << " |";
            md << "\n| --- |";
            for (std::size_t k = 0; k < bars.size(); ++k)
                md << " --- |";
            md << "\n";
            for (int bin = -1; bin <= kBins; ++bin) {
                auto count = [&](const Histogram& h) {
                    return bin < 0 ? h.underflow : bin >= kBins ? h.overflow : h.bins[bin];
                };
                const bool any = std::any_of(bars.begin(), bars.end(), [&](const SeriesBars& b) { return count(b.histogram) > 0; });
                if (!any && bin >= 0 && bin < kBins)
                    continue;
                md << "| " << bin_name(bin) << " |";
                for (const auto& b : bars)
                    md << " " << count(b.histogram) << " |";
                md << "\n";
            }
            md << "| all |";
            for (const auto& b : bars)
                md << " " << b.histogram.count << " |";
            md << "\n\nBins that no source fills are not listed.\n\n";
            const std::string svg = file_name(s.model, s.corner, table_class);
            report.plots.push_back(
                {svg, histogram_svg(title_of(s.model) + " at " + corner_name(s.corner) + ": " + table_class, bars)});
            md << "![" << table_class << " at " << corner_name(s.corner) << "](" << svg << ")\n";
        }
    }
    report.markdown = md.str();
    return report;
}

}  // namespace ixems::report
