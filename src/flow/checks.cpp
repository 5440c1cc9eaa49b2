#include "flow/checks.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "check/kit_median.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"
#include "engine/cache.hpp"
#include "flow/standin.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kUnseenLimitPct = 5.0;
constexpr double kKitMedianPlainPct = 25.0;       // tables from the kit's plain netlists
constexpr double kKitMedianExtractedPct = 10.0;   // tables from extracted netlists
constexpr double kUnseenLimitPs = 2.0;

std::vector<check::Point> refinement_points(const fs::path& record_path, const SampleArc& entry,
                                            const std::string& corner)
{
    std::ifstream file(record_path);
    if (!file)
        throw InputError(record_path.string() + ": missing; run ixems characterise first");
    nlohmann::json record;
    try {
        file >> record;
    } catch (const nlohmann::json::exception& error) {
        throw InputError(record_path.string() + ": " + error.what());
    }
    for (const auto& item : record) {
        if (item.at("cell") == entry.arc.cell && item.at("arc") == entry.arc.name && item.at("corner") == corner) {
            std::vector<check::Point> points;
            for (const auto& p : item.at("refinement"))
                points.push_back({p.at(0).get<double>(), p.at(1).get<double>()});
            return points;
        }
    }
    throw InputError(record_path.string() + ": no record of " + entry.arc.name + " at " + corner);
}

}  // namespace

double pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                       const std::string& path)
{
    for (const liberty::Group* group : library.children("cell")) {
        if (group->names.empty() || group->names.front() != cell)
            continue;
        for (const auto& info : liberty::read_pins(*group)) {
            if (info.name != pin)
                continue;
            if (info.direction != "inout")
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

namespace {

double ours_pin_capacitance(const std::string& path, const std::string& cell, const std::string& pin)
{
    const liberty::Group library = liberty::parse_file(path);
    for (const liberty::Group* group : library.children("cell")) {
        if (group->names.empty() || group->names.front() != cell)
            continue;
        for (const auto& info : liberty::read_pins(*group))
            if (info.name == pin)
                return info.capacitance.value_or(0.0);
    }
    throw InputError(path + ": no pin " + pin + " of " + cell);
}

}  // namespace

int run_checks(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    engine::Cache cache(engine::default_cache_path());
    std::vector<check::Figure> required, medians, unseen;
    const fs::path record_path = fs::path(options.build) / "lib" / "arcs.json";

    for (const auto& entry : setup.sample.arcs) {
        for (const auto& corner_name : entry.corners) {
            if (!options.only_corner.empty() && corner_name != options.only_corner)
                continue;
            const std::string label = entry.arc.cell + "/" + corner_name + "/" + entry.arc.name;
            const fs::path lib_path = fs::path(options.build) / "lib" / corner_name / (entry.arc.cell + ".lib");

            // REQUIRED ARC
            std::optional<liberty::Arc> ours;
            if (fs::exists(lib_path)) {
                const liberty::Group library = liberty::parse_file(lib_path.string());
                ours = liberty::find_arc(library, entry.arc.cell, entry.arc.output_pin, entry.arc.input_pin,
                                         entry.arc.timing_type, entry.arc.when);
            }
            check::Figure present;
            present.name = label + "/present";
            present.unit = "tables missing";
            present.limit = 0;
            present.value = ours ? static_cast<double>(kTableClasses.size() - ours->tables.size()) : 4.0;
            present.pass = present.value <= present.limit;
            present.detail = ours ? lib_path.string() : "arc not in " + lib_path.string();
            required.push_back(present);
            if (!ours || !present.pass)
                continue;

            // KIT MEDIAN
            const config::Corner& corner = setup.corners.corner(corner_name);
            if (!corner.twin.empty()) {
                const std::string kit_path = setup.cells.kit_liberty(entry.arc.cell, corner.twin);
                const liberty::Group kit_library = liberty::parse_file(kit_path);
                auto kit = liberty::find_arc(kit_library, entry.arc.cell, entry.arc.output_pin, entry.arc.input_pin,
                                             entry.arc.timing_type, entry.arc.when);
                if (!kit)
                    throw InputError(kit_path + ": no " + entry.arc.timing_type + " arc from " + entry.arc.input_pin +
                                     " to " + entry.arc.output_pin + " when " + entry.arc.when);
                // The kit indexes its PAD tables by the whole net capacitance, its own pin capacitance included
                // (its power tables of the same arc start at 0.01 pF where the delay tables start at 1.12721 pF),
                // as OpenSTA sums a bidirectional pin's own capacitance into its load. Both tables are
                // compared at one external load.
                const double kit_pin = pin_capacitance(kit_library, entry.arc.cell, entry.arc.output_pin, kit_path);
                const double our_pin = ours_pin_capacitance(lib_path.string(), entry.arc.cell, entry.arc.output_pin);
                const liberty::Arc shifted = at_external_load(*ours, kit_pin, our_pin);
                const bool extracted = !setup.cells.cell(entry.arc.cell).extracted.empty();
                auto median = check::kit_median(shifted, *kit,
                                                extracted ? kKitMedianExtractedPct : kKitMedianPlainPct, label);
                for (auto& figure : median.by_class) {
                    std::ostringstream note;
                    note << "; " << (extracted ? "extracted" : "plain") << " netlist; kit looked up at our load plus "
                         << kit_pin - our_pin << " pF of pin capacitance";
                    figure.detail += note.str();
                }
                medians.insert(medians.end(), median.by_class.begin(), median.by_class.end());
            }

            // UNSEEN POINTS
            const auto& index_1 = ours->tables.begin()->second.index_1;
            const auto& index_2 = ours->tables.begin()->second.index_2;
            const auto points = check::unseen_points(index_1, index_2);
            check::assert_not_refinement(points, refinement_points(record_path, entry, corner_name));
            const CellContext context = context_for(setup, options, entry.arc.cell, corner_name);
            std::vector<Point> runs_at;
            for (const auto& p : points)
                runs_at.push_back({p.slew, p.load});
            std::vector<std::string> failures;
            const auto values = run_points(context, entry.arc, runs_at, "unseen", options, cache, out, failures);
            std::vector<check::Direct> direct;
            for (const auto& p : points) {
                auto found = values.find({p.slew, p.load});
                if (found == values.end()) {
                    check::Figure failed;
                    failed.name = label + "/unseen";
                    failed.unit = "%";
                    failed.value = NAN;
                    failed.limit = kUnseenLimitPct;
                    failed.pass = false;
                    failed.detail = "direct run failed at " + std::to_string(p.slew) + " ns, " +
                                    std::to_string(p.load) + " pF";
                    for (const auto& f : failures)
                        failed.detail += "; " + f;
                    unseen.push_back(failed);
                    direct.clear();
                    break;
                }
                direct.push_back({p, found->second});
            }
            if (!direct.empty()) {
                const auto worst = check::unseen_worst(*ours, direct, kUnseenLimitPct, kUnseenLimitPs, label);
                unseen.insert(unseen.end(), worst.begin(), worst.end());
            }
        }
    }

    // LOGIC STAND-IN
    std::vector<check::Figure> logic = standin_checks(setup, options, cache, out);

    // REPORT
    int failed = 0;
    for (const auto* group : {&required, &medians, &unseen, &logic}) {
        for (const auto& figure : *group) {
            check::print_figure(figure, out);
            failed += figure.pass ? 0 : 1;
        }
    }
    const fs::path folder = fs::path(options.build) / "check";
    check::write_figures_json(required, (folder / "required.json").string());
    check::write_figures_json(medians, (folder / "kit_median.json").string());
    check::write_figures_json(unseen, (folder / "unseen.json").string());
    check::write_figures_json(logic, (folder / "logic.json").string());
    const std::size_t total = required.size() + medians.size() + unseen.size() + logic.size();
    out << "checks: " << total - failed << " passed, " << failed << " failed\n";
    return failed == 0 && total > 0 ? 0 : 1;
}

}  // namespace ixems::flow
