#include "check/liberty.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "check/kit_median.hpp"
#include "config/error.hpp"
#include "liberty/arc_deck.hpp"

namespace fs = std::filesystem;

namespace ixems::check {

namespace {

constexpr double kKitMedianPlainPct = 25.0;       // tables from the kit's plain netlists
constexpr double kKitMedianExtractedPct = 10.0;   // tables from extracted netlists

double extracted_limit(const config::CellList& cells, const config::SampleArc& entry)
{
    return cells.cell(entry.arc.cell).extracted.empty() ? kKitMedianPlainPct : kKitMedianExtractedPct;
}

}  // namespace

double pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                       const std::string& path, bool required)
{
    for (const liberty::Group* group : library.children("cell")) {
        if (group->names.empty() || group->names.front() != cell)
            continue;
        for (const auto& info : liberty::read_pins(*group)) {
            if (info.name != pin)
                continue;
            if (info.direction != "inout")
                return 0.0;
            if (!info.capacitance && !required)
                return 0.0;
            if (!info.capacitance)
                throw InputError(path + ": bidirectional pin " + pin + " of " + cell + " has no capacitance");
            return *info.capacitance;
        }
    }
    throw InputError(path + ": no pin " + pin + " of " + cell);
}

liberty::Arc at_external_load(const liberty::Arc& ours, double kit_pin, double our_pin)
{
    liberty::Arc shifted = ours;
    for (auto& [table_class, table] : shifted.tables)
        for (double& load : table.index_2)
            load += kit_pin - our_pin;
    return shifted;
}

std::string corner_flag(const config::Corner& corner, const config::CornerFile& corners)
{
    if (!corner.extrapolated)
        return "";
    std::ostringstream text;
    text << "corner " << corner.name << " is extrapolated (" << corner.temp_c << " C, outside the models' "
         << corners.temp_min_c << " C to " << corners.temp_max_c << " C)";
    return text.str();
}

namespace {

// ours_library is the written library that gives our pin capacitance, or null for tables not written,
// whose pin carries none
std::vector<Figure> kit_median_of(const config::CellList& cells, const config::SampleArc& entry,
                                  const config::Corner& corner, const liberty::Group* ours_library,
                                  const liberty::Arc& ours, const std::string& label)
{
    auto about = [&](std::vector<Figure> figures) {
        set_subject(figures, "liberty", corner.name, entry.arc.name);
        for (auto& figure : figures)
            figure.subject.series = "kit";
        return figures;
    };
    if (corner.twin.empty())
        return about({not_applicable(label + " kit median", "the kit ships no Liberty at corner " + corner.name +
                                                                 ", so there is no table to compare with")});
    try {
        const std::string kit_path = cells.kit_liberty(entry.arc.cell, corner.twin);
        const liberty::Group kit_library = liberty::parse_file(kit_path);
        auto kit = liberty::find_arc(kit_library, entry.arc.cell, entry.arc.output_pin, entry.arc.input_pin,
                                     entry.arc.timing_type, entry.arc.when);
        if (!kit)
            throw InputError(kit_path + ": no " + entry.arc.timing_type + " arc from " + entry.arc.input_pin + " to " +
                             entry.arc.output_pin + " when " + entry.arc.when);
        // The kit indexes its PAD tables by the whole net capacitance, its own pin capacitance included
        // (its power tables of the same arc start at 0.01 pF where the delay tables start at 1.12721 pF),
        // as OpenSTA sums a bidirectional pin's own capacitance into its load. Both tables are
        // compared at one external load.
        const double kit_pin = pin_capacitance(kit_library, entry.arc.cell, entry.arc.output_pin, kit_path);
        // Our library does not write the PAD capacitance yet (signoff/pending), so a missing one counts as 0
        const double our_pin = ours_library ? pin_capacitance(*ours_library, entry.arc.cell, entry.arc.output_pin,
                                                              "our library", false)
                                            : 0.0;
        const liberty::Arc shifted = at_external_load(ours, kit_pin, our_pin);
        const bool extracted = !cells.cell(entry.arc.cell).extracted.empty();
        auto median = kit_median(shifted, *kit, extracted ? kKitMedianExtractedPct : kKitMedianPlainPct, label);
        for (auto& figure : median.by_class) {
            std::ostringstream note;
            note << "; " << (extracted ? "extracted" : "plain") << " netlist; kit " << corner.twin
                 << " looked up at our load plus " << kit_pin - our_pin << " pF of pin capacitance";
            figure.detail += note.str();
        }
        return about(median.by_class);
    } catch (const InputError& error) {
        Figure failed;
        failed.name = label + " kit median";
        failed.unit = "%";
        failed.value = NAN;
        failed.limit = extracted_limit(cells, entry);
        failed.pass = false;
        failed.detail = std::string("cannot be compared: ") + error.what();
        return about({failed});
    }
}

}  // namespace

std::vector<Figure> kit_median_figures(const config::CellList& cells, const config::SampleArc& entry,
                                       const config::Corner& corner, const liberty::Group& ours_library,
                                       const liberty::Arc& ours, const std::string& label)
{
    return kit_median_of(cells, entry, corner, &ours_library, ours, label);
}

std::vector<Figure> kit_unwritten_median_figures(const config::CellList& cells, const config::SampleArc& entry,
                                                 const config::Corner& corner, const liberty::Arc& ours,
                                                 const std::string& label)
{
    return kit_median_of(cells, entry, corner, nullptr, ours, label);
}

std::string kit_misses(const std::vector<Figure>& figures)
{
    std::ostringstream misses;
    for (const auto& figure : figures) {
        if (!figure.applicable || figure.pass)
            continue;
        misses << (misses.tellp() > 0 ? "; " : "") << figure.name << " " << figure.value << " % (limit "
               << figure.limit << " %), " << figure.detail;
    }
    return misses.str();
}

std::string kit_screen(const config::CellList& cells, const config::SampleArc& entry, const config::Corner& corner,
                       const liberty::Arc& ours, const std::string& label, std::vector<FigurePoint>* points)
{
    const auto figures = kit_unwritten_median_figures(cells, entry, corner, ours, label);
    if (points)
        for (const auto& figure : figures)
            points->insert(points->end(), figure.points.begin(), figure.points.end());
    const std::string misses = kit_misses(figures);
    if (misses.empty())
        return "";
    std::ostringstream within;
    for (const auto& figure : figures)
        if (figure.applicable && figure.pass)
            within << (within.tellp() > 0 ? ", " : "; within the limit: ") << figure.name.substr(label.size() + 1)
                   << " " << std::setprecision(3) << figure.value << " %";
    return "misses the kit's medians: " + misses + within.str();
}

std::string pending_row_for(const std::string& pending_path, const std::string& arc, const std::string& corner,
                            bool library_written)
{
    std::ifstream pending(pending_path);
    if (!pending)
        throw InputError(pending_path + ": cannot be read");
    const std::string corner_key = ":liberty:" + corner + "/present";
    const std::string arc_key = "ixems:liberty:" + arc + "/" + corner;
    std::string line;
    while (std::getline(pending, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        const bool names_corner = key.size() > corner_key.size() &&
                                  key.compare(key.size() - corner_key.size(), corner_key.size(), corner_key) == 0;
        if (library_written ? key == arc_key : names_corner)
            return key;
    }
    return "";
}

Figure held_back_figure(const std::string& pending_path, const config::SampleArc& entry, const std::string& corner,
                        const std::string& held, const std::string& label)
{
    const std::string row = pending_row_for(pending_path, entry.arc.name, corner, false);
    Figure listed;
    listed.name = label + "/listed";
    listed.unit = "rows missing";
    listed.limit = 0;
    listed.value = row.empty() ? 1 : 0;
    listed.pass = !row.empty();
    listed.detail = "held back with its cell: " + held + "; " +
                    (row.empty() ? "no row of " + pending_path + " names the corner"
                                 : "listed as " + row + " in " + pending_path);
    return listed;
}

RequiredArc required_arc(const std::string& lib_path, const config::SampleArc& entry, const std::string& label)
{
    RequiredArc found;
    Figure& present = found.figure;
    present.name = label + "/present";
    present.unit = "tables missing";
    present.limit = 0;
    const std::vector<std::string> classes = liberty::table_classes(entry.arc);
    present.value = static_cast<double>(classes.size());
    present.pass = false;
    if (!fs::exists(lib_path)) {
        present.detail = "no library " + lib_path;
        return found;
    }
    try {
        found.library = liberty::parse_file(lib_path);
        found.arc = liberty::find_arc(*found.library, entry.arc.cell, entry.arc.output_pin, entry.arc.input_pin,
                                      entry.arc.timing_type, entry.arc.when);
    } catch (const InputError& error) {
        found.arc.reset();
        present.detail = error.what();
        return found;
    }
    if (!found.arc) {
        present.detail = "arc not in " + lib_path;
        return found;
    }
    std::string missing;
    int count = 0;
    for (const auto& table_class : classes) {
        if (found.arc->tables.count(table_class))
            continue;
        missing += (missing.empty() ? "" : ", ") + table_class;
        ++count;
    }
    present.value = count;
    present.pass = count == 0;
    present.detail = lib_path + (missing.empty() ? "" : ", without " + missing);
    return found;
}

}  // namespace ixems::check
