#include "flow/checks.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <optional>

#include "check/committed.hpp"
#include "check/figure.hpp"
#include "check/liberty.hpp"
#include "check/standin.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/setup.hpp"
#include "liberty/library.hpp"
#include "liberty/points.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

using namespace ixems::liberty;

namespace {

std::vector<check::Figure> with_flag(std::vector<check::Figure> figures, const std::string& flag)
{
    if (!flag.empty())
        for (auto& figure : figures)
            figure.detail += (figure.detail.empty() ? "" : "; ") + flag;
    return figures;
}

// Only the classes that the arc's decks measure: a disable arc's transitions are the written zeros
liberty::Arc measured_tables(liberty::Arc arc, const SampleArc& entry)
{
    const auto classes = table_classes(entry.arc);
    for (auto table = arc.tables.begin(); table != arc.tables.end();) {
        if (std::find(classes.begin(), classes.end(), table->first) == classes.end())
            table = arc.tables.erase(table);
        else
            ++table;
    }
    return arc;
}

// The committed library of each cell at each corner of the run against the one that this run wrote:
// present where written, the same arcs, pins, attributes and defines, and capacitances within the
// unseen points' share (the tables are judged at the unseen points, beside our own). These figures judge
// a file, not a model against a source, so they carry no subject or points and stay out of the report's
// histograms, where the written tables' own figures stand
std::vector<check::Figure> committed_library_figures(const Setup& setup, const Options& options)
{
    std::vector<std::pair<std::string, std::string>> libraries;   // cell, corner
    for (const auto& entry : setup.sample.arcs)
        for (const auto& corner : entry.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            if (std::find(libraries.begin(), libraries.end(), std::make_pair(entry.arc.cell, corner)) == libraries.end())
                libraries.emplace_back(entry.arc.cell, corner);
        }
    std::vector<check::Figure> figures;
    for (const auto& [cell, corner] : libraries) {
        const std::string label = cell + "/" + corner + "/committed";
        const std::string written = (fs::path(options.build) / "lib" / corner / (cell + ".lib")).string();
        const std::string committed = check::committed_library_path(options.committed, corner, cell);
        const auto present = check::committed_present(written, committed, label);
        figures.push_back(present);
        if (!present.applicable || !present.pass)
            continue;
        std::vector<check::Figure> judged;
        try {
            const liberty::Group ours = liberty::parse_file(written);
            const liberty::Group theirs = liberty::parse_file(committed);
            judged.push_back(check::committed_text(ours, theirs, label));
            judged.push_back(check::committed_capacitance(ours, theirs, check::kUnseenLimitPct, label));
        } catch (const InputError& error) {
            check::Figure unread;
            unread.name = label + "/read";
            unread.unit = "libraries unread";
            unread.value = 1;
            unread.limit = 0;
            unread.pass = false;
            unread.detail = error.what();
            judged = {unread};
        }
        figures.insert(figures.end(), judged.begin(), judged.end());
    }
    return figures;
}

// One stand-in deck a logic entry and corner, to run in the same pool run as the other checks
std::vector<check::StandinRun> standin_runs(const Setup& setup, const Options& options)
{
    const std::string text = deck::read_template((fs::path(options.decks) / "standin_logic.sp").string());
    std::vector<check::StandinRun> runs;
    for (const auto& logic : setup.sample.logic) {
        for (const auto& corner : logic.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            const deck::CellContext context = context_for(setup, options, logic.cell, corner);
            std::string shortname = logic.cell.substr(logic.cell.rfind("__") + 2);
            runs.push_back(
                {&logic, corner, context, check::standin_deck(context, logic, text, shortname + "_logic_" + corner)});
        }
    }
    return runs;
}

}  // namespace

int run_checks(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    engine::Cache cache(engine::default_cache_path());
    std::vector<check::Figure> required, medians, unseen, committed;
    if (!options.committed.empty())
        committed = committed_library_figures(setup, options);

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
        std::optional<liberty::Arc> committed;   // the same arc in the committed library, judged at the same points
    };
    std::vector<UnseenRun> unseen_runs;

    for (const auto& entry : setup.sample.arcs) {
        for (const auto& corner_name : entry.corners) {
            if (!options.only_corner.empty() && corner_name != options.only_corner)
                continue;
            const config::Corner& corner = setup.corners.corner(corner_name);
            const std::string label = entry.arc.cell + "/" + corner_name + "/" + entry.arc.name;
            const std::string flag = check::corner_flag(corner, setup.corners);
            const fs::path lib_path = fs::path(options.build) / "lib" / corner_name / (entry.arc.cell + ".lib");

            // LEFT OUT FOR THE KIT MEDIAN
            // The builder wrote no tables of this arc; it must stand on the pending list by name
            const std::string kit_miss = recorded_kit_miss(record_path(options.build, corner_name), entry, corner_name);
            if (!kit_miss.empty()) {
                const bool written = fs::exists(lib_path);
                const std::string row = check::pending_row_for(options.pending, entry.arc.name, corner_name, written);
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
                check::record_unseen_unrun(context_for(setup, options, entry.arc.cell, corner_name), entry, options.build,
                                           options.bound_ns, "left out for the kit median before its unseen points");
                continue;
            }

            // HELD BACK WITH ITS CELL
            // Built, but the cell's library is not written at this corner; its tables are judged in the
            // library held back for the checks, and the corner must stand on the pending list
            std::string tables_path = lib_path.string();
            const std::string held = recorded_held_back(record_path(options.build, corner_name), entry, corner_name);
            if (!held.empty()) {
                required.push_back(
                    with_flag({check::held_back_figure(options.pending, entry, corner_name, held, label)}, flag).front());
                tables_path = held_library_path(options.build, corner_name, entry.arc.cell);
            }

            // REQUIRED ARC
            check::RequiredArc found = check::required_arc(tables_path, entry, label);
            found.figure.subject = {"liberty", corner_name, entry.arc.name, "", ""};
            required.push_back(with_flag({found.figure}, flag).front());
            if (!found.arc || !found.figure.pass) {
                check::record_unseen_unrun(context_for(setup, options, entry.arc.cell, corner_name), entry, options.build,
                                           options.bound_ns, "the arc's tables are not in the library: " + found.figure.detail);
                continue;
            }
            const liberty::Group& library = *found.library;
            const liberty::Arc ours = measured_tables(*found.arc, entry);

            // KIT MEDIAN
            for (const auto& figure :
                 with_flag(check::kit_median_figures(setup.cells, entry, corner, library, ours, label), flag))
                medians.push_back(figure);

            // UNSEEN POINTS
            const auto& index_1 = ours.tables.begin()->second.index_1;
            const auto& index_2 = ours.tables.begin()->second.index_2;
            UnseenRun run{label, flag, ours, check::unseen_points(index_1, index_2),
                          context_for(setup, options, entry.arc.cell, corner_name), &entry,
                          recorded_input(record_path(options.build, corner_name), entry, corner_name), {}, {}, {}, {}};
            std::vector<check::Point> seen;
            for (const auto& p : recorded_refinement(record_path(options.build, corner_name), entry, corner_name))
                seen.push_back({p.slew, p.load});
            check::assert_not_refinement(run.points, seen);
            check::record_moved_unseen(run.context, entry, run.points, options.build, options.bound_ns);
            for (const auto& p : run.points)
                run.runs_at.push_back({p.slew, p.load});

            // THE COMMITTED LIBRARY'S ARC, at the same unseen points
            const std::string committed_path =
                check::committed_library_path(options.committed, corner_name, entry.arc.cell);
            if (!options.committed.empty() && held.empty() && fs::exists(committed_path)) {
                check::RequiredArc theirs = check::required_arc(committed_path, entry, label + "/committed");
                committed.push_back(with_flag({theirs.figure}, flag).front());
                if (theirs.arc && theirs.figure.pass)
                    run.committed = measured_tables(*theirs.arc, entry);
            }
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
        else
            record_unrun(run.context, run.entry->arc, run.runs_at, "unseen", options.bound_ns, run.input, run.unstarted);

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
                failed.limit = check::kUnseenLimitPct;
                failed.pass = false;
                failed.detail =
                    "direct run failed at " + std::to_string(p.slew) + " ns, " + std::to_string(p.load) + " pF";
                for (const auto& f : reading.failures)
                    failed.detail += "; " + f;
                failed.subject = {"liberty", run.context.corner->name, run.entry->arc.name, "", "unseen"};
                unseen.push_back(with_flag({failed}, run.flag).front());
                direct.clear();
                break;
            }
            direct.push_back({p, found->second});
        }
        if (direct.empty())
            continue;
        auto figures = check::unseen_worst(run.ours, direct, check::kUnseenLimitPct, check::kUnseenLimitPs, run.label);
        check::set_subject(figures, "liberty", run.context.corner->name, run.entry->arc.name);
        for (const auto& figure : with_flag(figures, run.flag))
            unseen.push_back(figure);
        if (run.committed) {
            auto theirs = check::unseen_worst(*run.committed, direct, check::kUnseenLimitPct, check::kUnseenLimitPs,
                                              run.label + "/committed");
            for (auto& figure : with_flag(theirs, run.flag)) {
                figure.points.clear();
                figure.subject = {};
                committed.push_back(figure);
            }
        }
    }

    // LOGIC STAND-IN
    std::vector<check::Figure> logic;
    for (const auto& run : standins)
        for (const auto& figure : check::standin_figures(run, outcomes[next++]))
            logic.push_back(figure);

    // REPORT
    int failed = 0, not_applicable = 0;
    std::size_t total = 0;
    for (const auto* group : {&required, &medians, &unseen, &logic, &committed}) {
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
    if (!options.committed.empty())
        check::write_figures_json(committed, (folder / "committed.json").string());
    out << "checks: " << total - failed << " passed, " << failed << " failed, " << not_applicable
        << " not applicable\n";
    return failed == 0 && total > 0 ? 0 : 1;
}

}  // namespace ixems::flow
