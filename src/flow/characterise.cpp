#include "flow/characterise.hpp"

#include <algorithm>
#include <filesystem>
#include <iomanip>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "check/liberty.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"
#include "engine/cache.hpp"
#include "engine/journal.hpp"
#include "flow/setup.hpp"
#include "ibis/decks.hpp"
#include "ibis/job.hpp"
#include "liberty/arc_build.hpp"
#include "liberty/library.hpp"
#include "liberty/pin_capacitance.hpp"
#include "liberty/points.hpp"
#include "liberty/refine.hpp"
#include "liberty/writer.hpp"
#include "netlist/layout_match.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

using namespace ixems::liberty;

// LVS SCHEMATICS

int lvs_schematics(const Options& options, std::ostream& out, std::ostream& log)
{
    const auto cells = config::read_cells(options.cells);
    const auto edits = netlist::read_layout_match(options.layout_match);
    for (const auto& cell : cells.cells) {
        if (cell.extracted.empty())
            continue;
        const auto closure = netlist::closure(cells.kit_spice, cell.name);
        const fs::path path = fs::path(options.build) / "netlist" / (cell.name + ".lvs.spice");
        write_checked(path, netlist::lvs_schematic(closure, edits));
        log << "wrote " << path.string() << " with " << edits.sizes.size() << " size and " << edits.nodes.size()
            << " node edits\n";
        out << cell.name << "\n";
    }
    return 0;
}

// PLAN

int plan(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    deck::Plan plan;
    std::map<std::string, std::map<std::string, deck::Plan>> parts;   // corner, then cell
    for (const auto& entry : setup.sample.arcs) {
        for (const auto& corner : entry.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            const CellContext context = context_for(setup, options, entry.arc.cell, corner);
            const ArcBuild build(context, entry);
            std::set<std::string> stems;   // state deck texts planned so far
            auto add = [&](const std::vector<Point>& points, const std::string& tag, const ArcDeckInput& input) {
                for (const auto& d : planned_decks(context, entry.arc, points, tag, options.bound_ns, input, stems)) {
                    plan.decks.push_back(d);
                    parts[corner][entry.arc.cell].decks.push_back(d);
                }
            };
            // The first pass is planned at the side pins' own levels, whose saved starts the probe also runs
            ArcDeckInput input{context.corner->pace, {}};
            for (const auto& side : build.result().sides)
                input.overrides[side.pin] = side.level;
            if (!entry.side_pins.empty())
                for (const auto& request : build.requests())
                    add(request.points, request.tag, request.input);
            add(grid_points(entry.slews, entry.loads), "grid", input);
            add(centre_points(entry.slews, entry.loads), "centre", input);
            std::vector<Point> unseen;
            for (const auto& p : check::unseen_points(entry.slews, entry.loads))
                unseen.push_back({p.slew, p.load});
            add(unseen, "unseen", input);
        }
    }
    // One charge deck for each cell at each corner that holds an arc
    std::set<std::pair<std::string, std::string>> charged;
    for (const auto& entry : setup.sample.arcs)
        for (const auto& corner : entry.corners) {
            if ((!options.only_corner.empty() && corner != options.only_corner) ||
                !charged.insert({corner, entry.arc.cell}).second)
                continue;
            const CellContext context = context_for(setup, options, entry.arc.cell, corner);
            const deck::Deck d = pin_charge_deck(context, setup.pin_charge_template,
                                                 deck_prefix(entry.arc.cell, "pin_capacitance", corner));
            plan.decks.push_back(d);
            parts[corner][entry.arc.cell].decks.push_back(d);
        }
    // make check runs the IBIS decks as one process a column beside the corners' stage
    std::vector<ibis::IbisJob> jobs;
    for (const auto& entry : setup.sample.ibis)
        jobs.push_back(ibis_job(setup, options, entry));
    for (const auto& [column, cells] : ibis::planned_by_column(jobs, options.decks))
        for (const auto& [cell, decks] : cells)
            for (const auto& d : decks) {
                plan.decks.push_back(d);
                parts["IBIS column " + column][cell].decks.push_back(d);
            }
    deck::print_plan(plan, out);

    // Each corner runs as its own process with its own workers, so the longest corner sets the time.
    // The IBIS decks are not part of that stage, so they have their own allowance.
    double longest = 0.0, all = 0.0, ibis_minutes = 0.0;
    bool corners = false;
    for (const auto& [part_name, cells] : parts) {
        double minutes = 0.0, ns = 0.0;
        std::size_t count = 0;
        auto own = options.corner_workers.find(part_name);
        const int workers = own == options.corner_workers.end() ? options.pool.workers : own->second;
        for (const auto& [cell, part] : cells) {
            minutes += deck::estimated_minutes(part, setup.cells.cell(cell).rate, workers);
            ns += part.total_ns();
            count += part.decks.size();
        }
        out << "plan at " << part_name << ": " << count << " decks, " << ns << " simulated ns, about "
            << std::setprecision(3) << minutes << " min on " << workers << " workers\n";
        if (part_name.rfind("IBIS column ", 0) == 0)
            ibis_minutes = std::max(ibis_minutes, minutes);
        else {
            longest = std::max(longest, minutes);
            corners = true;
        }
        all += minutes * workers;
    }
    out << "plan: " << plan.decks.size() << " decks, " << plan.total_ns() << " simulated ns, about "
        << std::setprecision(3);
    if (corners)
        out << longest << " min with the corners side by side, ";
    if (ibis_minutes > 0)
        out << ibis_minutes << " min with the IBIS columns side by side, ";
    out << all << " core minutes in all (first pass, its centres and the unseen points; refinement comes on top)\n";
    if (!options.write_decks.empty()) {
        for (const auto& d : plan.decks)
            write_checked(fs::path(options.write_decks) / (d.name + ".sp"), d.text);
    }
    write_checked(engine::journal_path(options.build, "plan", options.only_corner, options.sample),
                  engine::plan_record(plan.decks, options.sample, options.only_corner).dump(1) + "\n");
    deck::check_bound(plan, options.bound_ns);
    if (options.allowance_ns > 0 && plan.total_ns() > options.allowance_ns) {
        out << "plan: " << plan.total_ns() << " ns is over the allowance of " << options.allowance_ns << " ns\n";
        return 1;
    }
    const std::string over =
        deck::over_allowance("the longest corner", longest, options.allowance_minutes) +
        deck::over_allowance("the longest IBIS column", ibis_minutes, options.ibis_allowance_minutes);
    if (!over.empty()) {
        out << over;
        return 1;
    }
    return 0;
}

// CHARACTERISE

namespace {

// Runs one stage of every unfinished arc in one pool run, so that both workers stay busy
void run_stage(std::vector<ArcBuild>& builds, const Options& options, engine::Cache& cache, std::ostream& out,
               Tally& tally, int stage)
{
    struct Owner {
        std::size_t build, request, first, count;
    };
    std::vector<PointDeck> decks;
    std::vector<Owner> owners;
    std::vector<std::vector<Request>> requests(builds.size());
    for (std::size_t b = 0; b < builds.size(); ++b)
        if (!builds[b].done())
            requests[b] = builds[b].requests();

    // SAVED STARTS
    // Each enable or disable request starts from the states of its levels, solved once for all
    const DeckRunner runner = [&](const std::vector<deck::Deck>& list, const std::string& heading) {
        return run_longest_first(list, options, cache, "stage " + std::to_string(stage) + ", " + heading, out);
    };
    const StageStarts starts = start_requests(builds, requests, runner);
    tally.simulated += starts.simulated;
    tally.cached += starts.cached;

    for (std::size_t b = 0; b < builds.size(); ++b) {
        for (std::size_t r = 0; r < requests[b].size(); ++r) {
            if (starts.unstarted.count({b, r})) {
                owners.push_back({b, r, decks.size(), 0});
                continue;
            }
            const Request& request = requests[b][r];
            auto made = point_decks(builds[b].context(), builds[b].entry().arc, request.points, request.tag,
                                    options.bound_ns, request.input);
            owners.push_back({b, r, decks.size(), made.size()});
            decks.insert(decks.end(), made.begin(), made.end());
        }
    }

    std::vector<deck::Deck> list;
    for (const auto& d : decks)
        list.push_back(d.deck);
    const auto outcomes = run_longest_first(list, options, cache, "stage " + std::to_string(stage), out);
    for (const auto& outcome : outcomes)
        (outcome.cached ? tally.cached : tally.simulated) += 1;

    std::vector<std::vector<PointReading>> readings(builds.size());
    for (const Owner& owner : owners) {
        const std::vector<PointDeck> part(decks.begin() + owner.first, decks.begin() + owner.first + owner.count);
        const std::vector<engine::Outcome> results(outcomes.begin() + owner.first,
                                                   outcomes.begin() + owner.first + owner.count);
        const Request& request = requests[owner.build][owner.request];
        auto why = starts.unstarted.find({owner.build, owner.request});
        if (why != starts.unstarted.end()) {
            PointReading failed;
            failed.failures.push_back(why->second);
            readings[owner.build].push_back(failed);
            continue;
        }
        readings[owner.build].push_back(
            read_points(builds[owner.build].context(), builds[owner.build].entry().arc, part, results, request.input));
    }
    for (std::size_t b = 0; b < builds.size(); ++b) {
        if (requests[b].empty())
            continue;
        const bool probed = builds[b].probing();
        builds[b].take(readings[b]);
        const ArcResult& result = builds[b].result();
        out << result.arc << " at " << result.corner << ": ";
        if (probed) {
            out << "side pins probed, held at";
            for (const auto& side : result.sides)
                out << " " << side.pin << "=" << side.level;
        } else {
            out << "pass " << result.passes << ", worst centre error " << std::setprecision(3)
                << result.worst_centre_pct << "%";
        }
        out << ", settle share " << std::setprecision(3) << result.settle_share
            << (builds[b].done() ? (result.built ? ", done" : ", left out") : "") << "\n";
    }
}

}  // namespace

int characterise(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    engine::Cache cache(engine::default_cache_path());
    out << "cache " << engine::default_cache_path() << "\n";

    // ARCS
    std::vector<ArcBuild> builds;
    for (const auto& corner : setup.corners.corners) {
        if (!options.only_corner.empty() && corner.name != options.only_corner)
            continue;
        for (const auto& entry : setup.sample.arcs) {
            if (std::find(entry.corners.begin(), entry.corners.end(), corner.name) == entry.corners.end())
                continue;
            builds.emplace_back(context_for(setup, options, entry.arc.cell, corner.name), entry);
        }
    }
    if (builds.empty())
        throw InputError(options.sample + ": no arc at " +
                         (options.only_corner.empty() ? std::string("any corner") : "corner " + options.only_corner));
    std::vector<const CellContext*> charged;
    for (const auto& build : builds)
        if (std::none_of(charged.begin(), charged.end(), [&](const CellContext* c) {
                return c->corner == build.context().corner && c->cell == build.context().cell;
            }))
            charged.push_back(&build.context());
    PinChargeRun charges = start_charges(charged, setup.pin_charge_template, cache, options.pool);
    Tally tally;
    for (int stage = 1; std::any_of(builds.begin(), builds.end(), [](const ArcBuild& b) { return !b.done(); });
         ++stage)
        run_stage(builds, options, cache, out, tally, stage);

    // KIT SCREEN
    // An arc whose tables miss the kit's medians is left out of the written library and listed;
    // the check then reads the library, and the pending list, as written
    for (auto& build : builds) {
        const ArcResult& result = build.result();
        const config::Corner& corner = setup.corners.corner(result.corner);
        if (!result.built || corner.twin.empty())
            continue;
        liberty::Arc arc;
        arc.tables = result.tables;
        const std::string label = result.cell + "/" + result.corner + "/" + result.arc;
        std::vector<check::FigurePoint> points;
        const std::string reason = check::kit_screen(setup.cells, build.entry(), corner, arc, label, &points);
        if (!reason.empty())
            build.leave_out_for_kit(reason, points);
    }

    // PIN CAPACITANCE
    // One charge deck for each cell and corner, read where a library is written
    const auto capacitances = finish_charges(charges, out, tally.simulated, tally.cached);

    // LIBRARIES
    bool all_built = true;
    for (const auto& corner : setup.corners.corners) {
        nlohmann::json record = nlohmann::json::array();
        nlohmann::json capacitance_list = nlohmann::json::array();
        for (const auto& cell : setup.cells.cells) {
            std::vector<const ArcBuild*> arcs;
            for (const auto& build : builds)
                if (build.result().corner == corner.name && build.result().cell == cell.name)
                    arcs.push_back(&build);
            if (arcs.empty())
                continue;
            const CellContext& context = arcs.front()->context();
            std::vector<BuiltArc> built;
            for (const ArcBuild* build : arcs)
                built.push_back({&build->entry().arc, &build->result()});
            fs::path lib_path = fs::path(options.build) / "lib" / corner.name / (cell.name + ".lib");
            const fs::path held_path = held_library_path(options.build, corner.name, cell.name);
            {
                std::error_code ignored;
                fs::remove(held_path, ignored);
            }

            // HELD BACK
            // Without its function arc the cell's library is not written here; the arcs built beside
            // it go into a library of their own for the checks, which signoff and the timers never read
            const std::string why = held_back_reason(context, built);
            if (!why.empty()) {
                for (auto& build : builds)
                    if (build.result().corner == corner.name && build.result().cell == cell.name &&
                        build.result().built)
                        build.hold_back(why);
                std::error_code ignored;
                fs::remove(lib_path, ignored);
                out << "no library of " << cell.name << " at " << corner.name << ": " << why << "; its built arcs go to "
                    << held_path.string() << " for the checks\n";
                lib_path = held_path;
            }
            if (std::none_of(arcs.begin(), arcs.end(), [](const ArcBuild* b) { return b->result().built; })) {
                // A library without an arc would leave paths through the pad untimed without a word
                std::error_code ignored;
                fs::remove(lib_path, ignored);
                out << "no library of " << cell.name << " at " << corner.name << ": no arc is built\n";
            } else if (const CapacitanceReading& reading = capacitances.at({corner.name, cell.name});
                       !reading.problems.empty()) {
                // A library without its pins' capacitance would load every net that drives them with nothing
                std::error_code ignored;
                fs::remove(lib_path, ignored);
                out << "no library of " << cell.name << " at " << corner.name << ": the pin capacitance failed:";
                for (const auto& problem : reading.problems)
                    out << "\n  " << problem;
                out << "\n";
                all_built = false;
            } else {
                liberty::CellModel model = cell_model(context, built);
                apply_capacitance(model, reading.pins);
                for (const auto& line : setup.substitutions_applied)
                    model.comments.push_back("netlist substitution: " + line);
                if (corner.twin.empty())
                    model.comments.push_back("no kit table checked these tables: the kit ships no library at " +
                                             corner.name + ", and the kit median is judged at the corners that have one");
                write_checked(lib_path, liberty::write_library(cell.name + "_ixems_" + corner.name, context.conventions,
                                                               corner_info(corner, setup.corners, cell), {model}));
                out << "wrote " << lib_path.string() << (corner.extrapolated ? " (extrapolated corner)" : "") << "\n";

                KitCapacitance kit;
                kit.twin = corner.twin;
                if (!kit.twin.empty())
                    kit.pins = kit_pins_at(setup, cell.name, corner.twin);
                kit.reference_twin = setup.kit_twin;
                kit.reference = context.pins;
                std::map<std::string, std::string> domains;
                for (const auto& [name, info] : context.pins)
                    domains[name] = info.related_power;
                const nlohmann::json items = capacitance_record(cell.name, corner.name, reading.pins, kit, domains);
                for (const auto& item : items) {
                    print_capacitance(item, corner.name, out);
                    capacitance_list.push_back(item);
                }
            }

            for (const ArcBuild* build : arcs) {
                const ArcResult& result = build->result();
                record.push_back(record_of(result));
                for (const auto& side : result.sides) {
                    out << result.arc << " at " << result.corner << ": " << side.pin << " held at " << side.level
                        << ", level " << side.other << " at (" << side.at.slew << " ns, " << side.at.load << " pF) gives";
                    for (const auto& [table_class, pct] : side.difference_pct)
                        out << " " << table_class << " " << std::showpos << std::setprecision(3) << pct
                            << std::noshowpos << "%";
                    out << "\n";
                }
                if (!result.built) {
                    all_built = all_built && result.kit_miss;
                    out << "left out: " << result.arc << " of " << result.cell << " at " << result.corner << ": "
                        << result.reason << "\n";
                }
            }
        }
        if (record.empty())
            continue;
        write_checked(record_path(options.build, corner.name), record.dump(2) + "\n");
        const fs::path capacitance_path = capacitance_record_path(options.build, corner.name);
        std::error_code ignored;
        if (capacitance_list.empty())
            fs::remove(capacitance_path, ignored);
        else
            write_checked(capacitance_path, capacitance_list.dump(2) + "\n");
    }
    out << "simulated " << tally.simulated << " decks, cached " << tally.cached << "\n";
    return all_built ? 0 : 1;
}

}  // namespace ixems::flow
