#include "flow/characterise.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "check/unseen.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "netlist/layout_match.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr int kMaxPasses = 3;
int simulated_decks = 0;
int cached_decks = 0;
constexpr double kHalfLimitPct = 2.5;     // refinement threshold, half the 5% limit
constexpr double kHalfLimitNs = 0.001;    // and half of 2 ps

std::string tag_number(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    std::string s = text.str();
    std::replace(s.begin(), s.end(), '.', 'p');
    return s;
}

const liberty::Group& find_cell(const liberty::Group& library, const std::string& name, const std::string& path)
{
    for (const liberty::Group* cell : library.children("cell")) {
        if (!cell->names.empty() && cell->names.front() == name)
            return *cell;
    }
    throw InputError(path + ": the kit's Liberty holds no cell " + name);
}

std::vector<Point> grid_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<Point> points;
    for (double s : slews)
        for (double l : loads)
            points.push_back({s, l});
    return points;
}

std::vector<Point> centre_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads.size(); ++j)
            points.push_back({(slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2});
    return points;
}

// Midpoint error of linear interpolation estimated from the curvature of three neighbouring grid values
double curvature_error(const std::vector<double>& x, const std::vector<double>& f, std::size_t interval)
{
    if (x.size() < 3)
        return INFINITY;
    const std::size_t a = interval + 2 < x.size() ? interval : interval - 1;
    const double h1 = x[a + 1] - x[a], h2 = x[a + 2] - x[a + 1];
    const double second = 2.0 * ((f[a + 2] - f[a + 1]) / h2 - (f[a + 1] - f[a]) / h1) / (h1 + h2);
    const double h = x[interval + 1] - x[interval];
    return std::fabs(second) * h * h / 8.0;
}

}  // namespace

// Which axes a missed centre should gain a row or column on: each axis whose estimated
// interpolation error is at least half the larger of the two
std::pair<bool, bool> axes_to_refine(const std::map<std::string, liberty::Table>& tables, const Point& centre)
{
    double slew_error = 0.0, load_error = 0.0;
    for (const auto& [table_class, table] : tables) {
        const auto& s = table.index_1;
        const auto& l = table.index_2;
        const std::size_t i = std::upper_bound(s.begin(), s.end(), centre.slew) - s.begin() - 1;
        const std::size_t j = std::upper_bound(l.begin(), l.end(), centre.load) - l.begin() - 1;
        if (i + 1 >= s.size() || j + 1 >= l.size())
            throw InputError("refinement centre lies outside the table of " + table_class);
        const double scale = std::fabs(table.lookup(centre.slew, centre.load));
        for (std::size_t jj : {j, j + 1}) {
            std::vector<double> column;
            for (const auto& row : table.values)
                column.push_back(row[jj]);
            slew_error = std::max(slew_error, curvature_error(s, column, i) / scale);
        }
        for (std::size_t ii : {i, i + 1})
            load_error = std::max(load_error, curvature_error(l, table.values[ii], j) / scale);
    }
    const double larger = std::max(slew_error, load_error);
    return {slew_error >= 0.5 * larger, load_error >= 0.5 * larger};
}

namespace {

std::string deck_prefix(const std::string& cell, const std::string& arc, const std::string& corner)
{
    std::string shortname = cell;
    const std::string kit = "sky130_fd_io__";
    if (shortname.rfind(kit, 0) == 0)
        shortname = shortname.substr(kit.size());
    return shortname + "_" + arc + "_" + corner;
}

// Decks of a set of points, one per input transition, split further where one would pass the bound
std::vector<std::pair<deck::Deck, std::vector<Point>>> decks_for(const CellContext& context, const ArcSpec& arc,
                                                                const std::vector<Point>& points,
                                                                const std::string& tag, double bound_ns)
{
    std::map<double, std::vector<Point>> by_slew;
    for (const Point& p : points)
        by_slew[p.slew].push_back(p);
    std::vector<std::pair<deck::Deck, std::vector<Point>>> decks;
    for (const auto& [slew, group] : by_slew) {
        std::vector<std::vector<Point>> parts(1);
        double cost = 0.0;
        for (const Point& p : group) {
            const double stop = point_timing(p).stop;
            if (!parts.back().empty() && cost + stop > bound_ns) {
                parts.emplace_back();
                cost = 0.0;
            }
            parts.back().push_back(p);
            cost += stop;
        }
        for (std::size_t k = 0; k < parts.size(); ++k) {
            std::string name =
                deck_prefix(context.cell->name, arc.name, context.corner->name) + "_" + tag + "_s" + tag_number(slew);
            if (parts.size() > 1)
                name += "_part" + std::to_string(k + 1);
            decks.push_back({arc_deck(context, arc, parts[k], name), parts[k]});
        }
    }
    return decks;
}

}  // namespace

// SET-UP

Setup prepare(const Options& options, std::ostream& out)
{
    Setup setup;
    setup.cells = config::read_cells(options.cells);
    setup.corners = config::read_corners(options.corners);
    setup.sample = read_sample(options.sample);
    const auto substitutions = netlist::read_substitutions(options.substitutions);

    std::set<std::string> needed;
    for (const auto& entry : setup.sample.arcs) {
        setup.cells.cell(entry.arc.cell);
        for (const auto& corner : entry.corners)
            setup.corners.corner(corner);
        needed.insert(entry.arc.cell);
    }

    // Bins are the same in every process section, so the first corner's serves
    const auto bins = netlist::read_model_bins(setup.corners.model_file, setup.corners.corners.front().section);
    for (const auto& cell : setup.cells.cells) {
        if (!needed.count(cell.name))
            continue;
        std::string source = setup.cells.kit_spice;
        if (!cell.extracted.empty()) {
            source = cell.extracted;
            if (!fs::exists(source))
                throw InputError(at_line(setup.cells.path, cell.line) + "the extracted netlist " + source +
                                 " of " + cell.name + " is missing; make extract writes it");
        }
        const auto prepared = netlist::prepare(source, cell.name, substitutions, bins);
        const std::string path = fs::absolute(fs::path(options.build) / "netlist" / (cell.name + ".spice")).string();
        netlist::write_prepared(prepared, path);
        setup.netlists[cell.name] = path;
        setup.ports[cell.name] = prepared.ports;
        for (const auto& line : prepared.applied)
            setup.substitutions_applied.push_back(cell.name + ": " + line);
        out << "netlist " << path << " (" << prepared.subckts.size() << " subcircuits, " << prepared.applied.size()
            << " substitutions)\n";
    }
    return setup;
}

CellContext context_for(const Setup& setup, const Options& options, const std::string& cell_name,
                        const std::string& corner_name)
{
    CellContext context;
    context.cell = &setup.cells.cell(cell_name);
    context.corners = &setup.corners;
    context.corner = &setup.corners.corner(corner_name);
    context.netlist_path = setup.netlists.at(cell_name);
    context.ports = setup.ports.at(cell_name);

    // Conventions and pin domains come from the tt twin, which every corner shares
    std::string twin;
    for (const auto& corner : setup.corners.corners) {
        if (!corner.twin.empty()) {
            twin = corner.twin;
            break;
        }
    }
    if (twin.empty())
        throw InputError(setup.corners.path + ": no corner names a shipped Liberty twin");
    const std::string kit_path = setup.cells.kit_liberty(cell_name, twin);
    context.cells_path = setup.cells.path;
    context.kit_liberty_path = kit_path;
    const liberty::Group library = liberty::parse_file(kit_path);
    context.conventions = liberty::read_conventions(library);
    for (const auto& pin : liberty::read_pins(find_cell(library, cell_name, kit_path)))
        context.pins[pin.name] = pin;
    context.arc_template = deck::read_template((fs::path(options.decks) / "arc.sp").string());
    return context;
}

// RUNS

std::map<std::pair<double, double>, std::map<std::string, double>> run_points(
    const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points, const std::string& tag,
    const Options& options, engine::Cache& cache, std::ostream& out, std::vector<std::string>& failures)
{
    const auto decks = decks_for(context, arc, points, tag, options.bound_ns);
    std::vector<deck::Deck> list;
    deck::Plan plan;
    for (const auto& [d, group] : decks) {
        list.push_back(d);
        plan.decks.push_back(d);
    }
    deck::check_bound(plan, options.bound_ns);
    const auto outcomes = engine::run(list, cache, options.pool, out);

    std::map<std::pair<double, double>, std::map<std::string, double>> values;
    for (std::size_t k = 0; k < decks.size(); ++k) {
        const auto& group = decks[k].second;
        const auto& outcome = outcomes[k];
        (outcome.cached ? cached_decks : simulated_decks) += 1;
        if (!outcome.ok)
            failures.push_back(outcome.deck + ": " + outcome.message);
        for (std::size_t i = 0; i < group.size(); ++i) {
            std::map<std::string, double> point;
            bool complete = true;
            for (const auto& table_class : kTableClasses) {
                auto found = outcome.values.find(measure_name(i, table_class));
                if (found == outcome.values.end()) {
                    complete = false;
                    continue;
                }
                point[table_class] = found->second * 1e9;
            }
            if (complete)
                values[{group[i].slew, group[i].load}] = point;
        }
    }
    return values;
}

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
        fs::create_directories(path.parent_path());
        std::ofstream file(path);
        file << netlist::lvs_schematic(closure, edits);
        if (!file)
            throw InputError(path.string() + ": cannot be written");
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
    for (const auto& entry : setup.sample.arcs) {
        for (const auto& corner : entry.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            const CellContext context = context_for(setup, options, entry.arc.cell, corner);
            auto add = [&](const std::vector<Point>& points, const std::string& tag) {
                for (auto& [d, group] : decks_for(context, entry.arc, points, tag, options.bound_ns))
                    plan.decks.push_back(d);
            };
            add(grid_points(entry.slews, entry.loads), "grid");
            add(centre_points(entry.slews, entry.loads), "centre");
            std::vector<Point> unseen;
            for (const auto& p : check::unseen_points(entry.slews, entry.loads))
                unseen.push_back({p.slew, p.load});
            add(unseen, "unseen");
        }
    }
    deck::print_plan(plan, out);
    if (!options.write_decks.empty()) {
        fs::create_directories(options.write_decks);
        for (const auto& d : plan.decks)
            std::ofstream(fs::path(options.write_decks) / (d.name + ".sp")) << d.text;
    }
    deck::check_bound(plan, options.bound_ns);
    if (options.allowance_ns > 0 && plan.total_ns() > options.allowance_ns) {
        out << "plan: " << plan.total_ns() << " ns is over the allowance of " << options.allowance_ns << " ns\n";
        return 1;
    }
    return 0;
}

// CHARACTERISE

namespace {

ArcResult build_arc(const CellContext& context, const SampleArc& entry, const Options& options,
                    engine::Cache& cache, std::ostream& out)
{
    ArcResult result;
    result.cell = entry.arc.cell;
    result.corner = context.corner->name;
    result.arc = entry.arc.name;
    result.slews = entry.slews;
    result.loads = entry.loads;

    std::map<std::pair<double, double>, std::map<std::string, double>> runs;
    std::vector<std::string> failures;
    std::map<std::array<double, 4>, double> passed_cells;   // cell bounds -> worst centre error, %
    for (int pass = 1;; ++pass) {
        result.passes = pass;
        std::vector<Point> missing;
        for (const Point& p : grid_points(result.slews, result.loads))
            if (!runs.count({p.slew, p.load}))
                missing.push_back(p);
        const auto fresh = run_points(context, entry.arc, missing, "grid", options, cache, out, failures);
        runs.insert(fresh.begin(), fresh.end());
        for (const Point& p : missing) {
            if (!runs.count({p.slew, p.load})) {
                std::ostringstream why;
                why << "no value at input transition " << p.slew << " ns, load " << p.load << " pF";
                for (const auto& f : failures)
                    why << "; " << f;
                result.reason = why.str();
                return result;
            }
        }

        // TABLES
        for (const auto& table_class : kTableClasses) {
            liberty::Table table;
            table.index_1 = result.slews;
            table.index_2 = result.loads;
            for (double s : result.slews) {
                std::vector<double> row;
                for (double l : result.loads)
                    row.push_back(runs.at({s, l}).at(table_class));
                table.values.push_back(row);
            }
            result.tables[table_class] = table;
        }

        // REFINEMENT
        // A cell whose four corners are unchanged since it passed gives the same centre error, so it is not run again
        std::vector<Point> centres;
        std::vector<std::array<double, 4>> cells;
        result.worst_centre_pct = 0.0;
        for (std::size_t i = 0; i + 1 < result.slews.size(); ++i) {
            for (std::size_t j = 0; j + 1 < result.loads.size(); ++j) {
                const std::array<double, 4> cell = {result.slews[i], result.slews[i + 1], result.loads[j],
                                                    result.loads[j + 1]};
                auto passed = passed_cells.find(cell);
                if (passed != passed_cells.end()) {
                    result.worst_centre_pct = std::max(result.worst_centre_pct, passed->second);
                    continue;
                }
                centres.push_back({(cell[0] + cell[1]) / 2, (cell[2] + cell[3]) / 2});
                cells.push_back(cell);
            }
        }
        const auto direct = run_points(context, entry.arc, centres, "centre", options, cache, out, failures);
        std::set<double> new_slews, new_loads;
        for (std::size_t k = 0; k < centres.size(); ++k) {
            const Point& c = centres[k];
            result.refinement.push_back(c);
            auto found = direct.find({c.slew, c.load});
            if (found == direct.end()) {
                result.reason = "refinement run failed at input transition " + std::to_string(c.slew) +
                                " ns, load " + std::to_string(c.load) + " pF";
                for (const auto& f : failures)
                    result.reason += "; " + f;
                return result;
            }
            std::map<std::string, liberty::Table> missed;
            double cell_worst = 0.0;
            for (const auto& [table_class, value] : found->second) {
                const double error = std::fabs(result.tables.at(table_class).lookup(c.slew, c.load) - value);
                cell_worst = std::max(cell_worst, 100.0 * error / std::fabs(value));
                if (error > std::max(kHalfLimitPct / 100.0 * std::fabs(value), kHalfLimitNs))
                    missed[table_class] = result.tables.at(table_class);
            }
            result.worst_centre_pct = std::max(result.worst_centre_pct, cell_worst);
            if (missed.empty())
                passed_cells[cells[k]] = cell_worst;
            for (const auto& [table_class, table] : missed) {
                const auto axes = axes_to_refine({{table_class, table}}, c);
                if (axes.first)
                    new_slews.insert(c.slew);
                if (axes.second)
                    new_loads.insert(c.load);
            }
        }
        out << result.arc << " at " << result.corner << ": pass " << pass << ", worst centre error "
            << std::setprecision(3) << result.worst_centre_pct << "%\n";
        if ((new_slews.empty() && new_loads.empty()) || pass == kMaxPasses)
            break;
        result.slews.insert(result.slews.end(), new_slews.begin(), new_slews.end());
        result.loads.insert(result.loads.end(), new_loads.begin(), new_loads.end());
        std::sort(result.slews.begin(), result.slews.end());
        std::sort(result.loads.begin(), result.loads.end());
    }
    result.built = true;
    return result;
}

liberty::CellModel cell_model(const CellContext& context, const std::vector<ArcResult>& arcs,
                              const std::vector<SampleArc>& specs)
{
    liberty::CellModel model;
    model.name = context.cell->name;
    model.area = 16000.0;   // um2, the kit LEF's SIZE 80 BY 200
    for (const auto& supply : context.cell->supplies) {
        model.pg_pins.push_back(
            {supply.pin, supply.rail == "ground" ? "primary_ground" : "primary_power", supply.pin});
    }
    for (const auto& port : context.ports) {
        if (std::any_of(context.cell->supplies.begin(), context.cell->supplies.end(),
                        [&](const config::Supply& s) { return s.pin == port; }))
            continue;
        auto found = context.pins.find(port);
        if (found == context.pins.end())
            throw InputError("port " + port + " of " + context.cell->name + " is not in the kit's Liberty");
        liberty::PinModel pin;
        pin.info = found->second;
        pin.info.capacitance.reset();         // no figure is taken from the kit's tables
        pin.info.max_capacitance.reset();
        pin.info.max_transition.reset();
        pin.is_pad = port == "PAD";
        for (std::size_t k = 0; k < arcs.size(); ++k) {
            const ArcResult& result = arcs[k];
            const ArcSpec& spec = specs[k].arc;
            if (!result.built || spec.output_pin != port)
                continue;
            liberty::Arc arc;
            arc.pin = port;
            arc.related_pin = spec.input_pin;
            arc.timing_type = spec.timing_type;
            arc.timing_sense = spec.timing_sense;
            arc.when = spec.when;
            arc.tables = result.tables;
            pin.timing.push_back(arc);
            pin.info.max_capacitance = result.loads.back();
        }
        for (std::size_t k = 0; k < arcs.size(); ++k) {
            if (arcs[k].built && specs[k].arc.input_pin == port)
                pin.info.max_transition = arcs[k].slews.back();
        }
        model.pins.push_back(pin);
    }
    return model;
}

}  // namespace

int characterise(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    engine::Cache cache(engine::default_cache_path());
    out << "cache " << engine::default_cache_path() << "\n";

    std::set<std::string> corners;
    for (const auto& entry : setup.sample.arcs)
        for (const auto& corner : entry.corners)
            if (options.only_corner.empty() || corner == options.only_corner)
                corners.insert(corner);

    nlohmann::json record;
    bool all_built = true;
    for (const auto& corner_name : corners) {
        for (const auto& cell : setup.cells.cells) {
            std::vector<ArcResult> results;
            std::vector<SampleArc> specs;
            for (const auto& entry : setup.sample.arcs) {
                if (entry.arc.cell != cell.name ||
                    std::find(entry.corners.begin(), entry.corners.end(), corner_name) == entry.corners.end())
                    continue;
                const CellContext context = context_for(setup, options, cell.name, corner_name);
                results.push_back(build_arc(context, entry, options, cache, out));
                specs.push_back(entry);
            }
            if (results.empty())
                continue;

            const CellContext context = context_for(setup, options, cell.name, corner_name);
            const config::Corner& corner = *context.corner;
            liberty::CornerInfo info;
            info.name = corner.name;
            info.temp_c = corner.temp_c;
            info.voltage = corner.vccd;
            info.extrapolated = corner.extrapolated;
            if (corner.extrapolated)
                info.note = "corner " + corner.name + " at " + std::to_string(corner.temp_c) +
                            " C lies outside the models' validated range, so every table here is extrapolated";
            for (const auto& supply : cell.supplies)
                info.voltage_map.push_back({supply.pin, config::rail_voltage(supply.rail, corner)});
            liberty::CellModel model = cell_model(context, results, specs);
            for (const auto& line : setup.substitutions_applied)
                model.comments.push_back("netlist substitution: " + line);

            const fs::path lib_path = fs::path(options.build) / "lib" / corner_name / (cell.name + ".lib");
            fs::create_directories(lib_path.parent_path());
            std::ofstream(lib_path) << liberty::write_library(cell.name + "_ixems_" + corner_name,
                                                              context.conventions, info, {model});
            out << "wrote " << lib_path.string() << "\n";

            for (const auto& result : results) {
                nlohmann::json item;
                item["cell"] = result.cell;
                item["corner"] = result.corner;
                item["arc"] = result.arc;
                item["built"] = result.built;
                item["reason"] = result.reason;
                item["slews"] = result.slews;
                item["loads"] = result.loads;
                item["passes"] = result.passes;
                item["worst_centre_pct"] = result.worst_centre_pct;
                nlohmann::json centres = nlohmann::json::array();
                for (const auto& p : result.refinement)
                    centres.push_back({p.slew, p.load});
                item["refinement"] = centres;
                record.push_back(item);
                if (!result.built) {
                    all_built = false;
                    out << "left out: " << result.arc << " of " << result.cell << " at " << result.corner << ": "
                        << result.reason << "\n";
                }
            }
        }
    }
    const fs::path record_path = fs::path(options.build) / "lib" / "arcs.json";
    fs::create_directories(record_path.parent_path());
    std::ofstream(record_path) << record.dump(2) << "\n";
    out << "simulated " << simulated_decks << " decks, cached " << cached_decks << "\n";
    return all_built ? 0 : 1;
}

}  // namespace ixems::flow
