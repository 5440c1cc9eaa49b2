#include "flow/checks.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <numeric>
#include <sstream>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "check/kit_median.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"
#include "engine/cache.hpp"
#include "flow/library.hpp"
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

std::vector<check::Figure> with_flag(std::vector<check::Figure> figures, const std::string& flag)
{
    if (!flag.empty())
        for (auto& figure : figures)
            figure.detail += (figure.detail.empty() ? "" : "; ") + flag;
    return figures;
}

double extracted_limit(const Setup& setup, const SampleArc& entry)
{
    return setup.cells.cell(entry.arc.cell).extracted.empty() ? kKitMedianPlainPct : kKitMedianExtractedPct;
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
std::vector<check::Figure> kit_median_of(const Setup& setup, const SampleArc& entry, const config::Corner& corner,
                                         const liberty::Group* ours_library, const liberty::Arc& ours,
                                         const std::string& label)
{
    if (corner.twin.empty())
        return {check::not_applicable(label + " kit median", "the kit ships no Liberty at corner " + corner.name +
                                                                  ", so there is no table to compare with")};
    try {
        const std::string kit_path = setup.cells.kit_liberty(entry.arc.cell, corner.twin);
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
        const bool extracted = !setup.cells.cell(entry.arc.cell).extracted.empty();
        auto median =
            check::kit_median(shifted, *kit, extracted ? kKitMedianExtractedPct : kKitMedianPlainPct, label);
        for (auto& figure : median.by_class) {
            std::ostringstream note;
            note << "; " << (extracted ? "extracted" : "plain") << " netlist; kit " << corner.twin
                 << " looked up at our load plus " << kit_pin - our_pin << " pF of pin capacitance";
            figure.detail += note.str();
        }
        return median.by_class;
    } catch (const InputError& error) {
        check::Figure failed;
        failed.name = label + " kit median";
        failed.unit = "%";
        failed.value = NAN;
        failed.limit = extracted_limit(setup, entry);
        failed.pass = false;
        failed.detail = std::string("cannot be compared: ") + error.what();
        return {failed};
    }
}

}  // namespace

std::vector<check::Figure> kit_median_figures(const Setup& setup, const SampleArc& entry,
                                              const config::Corner& corner, const liberty::Group& ours_library,
                                              const liberty::Arc& ours, const std::string& label)
{
    return kit_median_of(setup, entry, corner, &ours_library, ours, label);
}

std::vector<check::Figure> kit_unwritten_median_figures(const Setup& setup, const SampleArc& entry,
                                                        const config::Corner& corner, const liberty::Arc& ours,
                                                        const std::string& label)
{
    return kit_median_of(setup, entry, corner, nullptr, ours, label);
}

std::string kit_misses(const std::vector<check::Figure>& figures)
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

RequiredArc required_arc(const std::string& lib_path, const SampleArc& entry, const std::string& label)
{
    RequiredArc found;
    check::Figure& present = found.figure;
    present.name = label + "/present";
    present.unit = "tables missing";
    present.limit = 0;
    const std::vector<std::string> classes = table_classes(entry.arc);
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

int run_checks(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    engine::Cache cache(engine::default_cache_path());
    std::vector<check::Figure> required, medians, unseen;

    // Every direct run of the checks goes into one pool run, longest first
    struct UnseenRun {
        std::string label, flag;
        liberty::Arc ours;
        std::vector<check::Point> points;
        CellContext context;
        const SampleArc* entry;
        ArcDeckInput input;
        std::vector<PointDeck> decks;
        std::vector<Point> runs_at;
        std::string unstarted;   // why the saved start of an enable or disable arc failed
    };
    std::vector<UnseenRun> unseen_runs;

    for (const auto& entry : setup.sample.arcs) {
        for (const auto& corner_name : entry.corners) {
            if (!options.only_corner.empty() && corner_name != options.only_corner)
                continue;
            const config::Corner& corner = setup.corners.corner(corner_name);
            const std::string label = entry.arc.cell + "/" + corner_name + "/" + entry.arc.name;
            const std::string flag = corner_flag(corner, setup.corners);
            const fs::path lib_path = fs::path(options.build) / "lib" / corner_name / (entry.arc.cell + ".lib");

            // LEFT OUT FOR THE KIT MEDIAN
            // The builder wrote no tables of this arc; it must stand on the pending list by name
            const std::string kit_miss = recorded_kit_miss(record_path(options.build, corner_name), entry, corner_name);
            if (!kit_miss.empty()) {
                const bool written = fs::exists(lib_path);
                const std::string row = pending_row_for(options.pending, entry.arc.name, corner_name, written);
                check::Figure listed;
                listed.name = label + "/listed";
                listed.unit = "rows missing";
                listed.limit = 0;
                listed.value = row.empty() ? 1 : 0;
                listed.pass = !row.empty();
                listed.detail = "left out of the library: " + kit_miss + "; " +
                                (row.empty() ? "no row of " + options.pending + " names it"
                                             : "listed as " + row + " in " + options.pending);
                required.push_back(with_flag({listed}, flag).front());
                continue;
            }

            // HELD BACK WITH ITS CELL
            // Built, but the cell's library is not written at this corner; its tables are judged in the
            // library held back for the checks, and the corner must stand on the pending list
            std::string tables_path = lib_path.string();
            const std::string held = recorded_held_back(record_path(options.build, corner_name), entry, corner_name);
            if (!held.empty()) {
                const std::string row = pending_row_for(options.pending, entry.arc.name, corner_name, false);
                check::Figure listed;
                listed.name = label + "/listed";
                listed.unit = "rows missing";
                listed.limit = 0;
                listed.value = row.empty() ? 1 : 0;
                listed.pass = !row.empty();
                listed.detail = "held back with its cell: " + held + "; " +
                                (row.empty() ? "no row of " + options.pending + " names the corner"
                                             : "listed as " + row + " in " + options.pending);
                required.push_back(with_flag({listed}, flag).front());
                tables_path = held_library_path(options.build, corner_name, entry.arc.cell);
            }

            // REQUIRED ARC
            RequiredArc found = required_arc(tables_path, entry, label);
            required.push_back(with_flag({found.figure}, flag).front());
            if (!found.arc || !found.figure.pass)
                continue;
            const liberty::Group& library = *found.library;
            // Only the classes that the arc's decks measure: a disable arc's transitions are the written zeros
            liberty::Arc ours = *found.arc;
            const auto classes = table_classes(entry.arc);
            for (auto table = ours.tables.begin(); table != ours.tables.end();) {
                if (std::find(classes.begin(), classes.end(), table->first) == classes.end())
                    table = ours.tables.erase(table);
                else
                    ++table;
            }

            // KIT MEDIAN
            for (const auto& figure : with_flag(kit_median_figures(setup, entry, corner, library, ours, label), flag))
                medians.push_back(figure);

            // UNSEEN POINTS
            const auto& index_1 = ours.tables.begin()->second.index_1;
            const auto& index_2 = ours.tables.begin()->second.index_2;
            UnseenRun run{label, flag, ours, check::unseen_points(index_1, index_2),
                          context_for(setup, options, entry.arc.cell, corner_name), &entry,
                          recorded_input(record_path(options.build, corner_name), entry, corner_name), {}};
            std::vector<check::Point> seen;
            for (const auto& p : recorded_refinement(record_path(options.build, corner_name), entry, corner_name))
                seen.push_back({p.slew, p.load});
            check::assert_not_refinement(run.points, seen);
            for (const auto& p : run.points)
                run.runs_at.push_back({p.slew, p.load});
            unseen_runs.push_back(std::move(run));
        }
    }
    const auto standins = standin_runs(setup, options);

    // SAVED STARTS
    std::vector<StateJob> jobs;
    std::vector<std::size_t> job_run;
    for (std::size_t k = 0; k < unseen_runs.size(); ++k)
        if (starts_from_state(unseen_runs[k].entry->arc)) {
            jobs.push_back({&unseen_runs[k].context, &unseen_runs[k].entry->arc, unseen_runs[k].input});
            job_run.push_back(k);
        }
    const DeckRunner runner = [&](const std::vector<deck::Deck>& decks, const std::string& heading) {
        return run_longest_first(decks, options, cache, "direct runs, " + heading, out);
    };
    const auto states = solve_states(jobs, runner);
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        UnseenRun& run = unseen_runs[job_run[j]];
        if (states[j].states)
            run.input.states = states[j].states;
        else
            run.unstarted = "no saved start: " + states[j].failure;
    }
    for (auto& run : unseen_runs)
        if (run.unstarted.empty())
            run.decks = point_decks(run.context, run.entry->arc, run.runs_at, "unseen", options.bound_ns, run.input);

    // RUNS
    std::vector<deck::Deck> list;
    for (const auto& run : unseen_runs)
        for (const auto& d : run.decks)
            list.push_back(d.deck);
    for (const auto& run : standins)
        list.push_back(run.deck);
    const auto outcomes = run_longest_first(list, options, cache, "direct runs", out);

    // UNSEEN FIGURES
    std::size_t next = 0;
    for (const auto& run : unseen_runs) {
        const std::vector<engine::Outcome> own(outcomes.begin() + next, outcomes.begin() + next + run.decks.size());
        next += run.decks.size();
        PointReading reading;
        if (run.unstarted.empty())
            reading = read_points(run.context, run.entry->arc, run.decks, own, run.input);
        else
            reading.failures.push_back(run.unstarted);
        std::vector<check::Direct> direct;
        for (const auto& p : run.points) {
            auto found = reading.values.find({p.slew, p.load});
            if (found == reading.values.end()) {
                check::Figure failed;
                failed.name = run.label + "/unseen";
                failed.unit = "%";
                failed.value = NAN;
                failed.limit = kUnseenLimitPct;
                failed.pass = false;
                failed.detail =
                    "direct run failed at " + std::to_string(p.slew) + " ns, " + std::to_string(p.load) + " pF";
                for (const auto& f : reading.failures)
                    failed.detail += "; " + f;
                unseen.push_back(with_flag({failed}, run.flag).front());
                direct.clear();
                break;
            }
            direct.push_back({p, found->second});
        }
        if (!direct.empty())
            for (const auto& figure :
                 with_flag(check::unseen_worst(run.ours, direct, kUnseenLimitPct, kUnseenLimitPs, run.label), run.flag))
                unseen.push_back(figure);
    }

    // LOGIC STAND-IN
    std::vector<check::Figure> logic;
    for (const auto& run : standins)
        for (const auto& figure : standin_figures(setup, options, run, outcomes[next++]))
            logic.push_back(figure);

    // REPORT
    int failed = 0, not_applicable = 0;
    std::size_t total = 0;
    for (const auto* group : {&required, &medians, &unseen, &logic}) {
        for (const auto& figure : *group) {
            check::print_figure(figure, out);
            if (!figure.applicable) {
                ++not_applicable;
                continue;
            }
            ++total;
            failed += figure.pass ? 0 : 1;
        }
    }
    const fs::path folder = fs::path(options.build) / "check";
    check::write_figures_json(required, (folder / "required.json").string());
    check::write_figures_json(medians, (folder / "kit_median.json").string());
    check::write_figures_json(unseen, (folder / "unseen.json").string());
    check::write_figures_json(logic, (folder / "logic.json").string());
    out << "checks: " << total - failed << " passed, " << failed << " failed, " << not_applicable
        << " not applicable\n";
    return failed == 0 && total > 0 ? 0 : 1;
}

}  // namespace ixems::flow
