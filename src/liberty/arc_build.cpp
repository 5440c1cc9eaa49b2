#include "liberty/arc_build.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "liberty/refine.hpp"

namespace ixems::liberty {

using deck::node_name;

int slower_level(int first_level, const std::map<std::string, double>& first, int second_level,
                 const std::map<std::string, double>& second)
{
    auto delay_sum = [](const std::map<std::string, double>& values, int level) {
        double sum = 0.0;
        for (const char* table_class : {"cell_rise", "cell_fall"}) {
            auto found = values.find(table_class);
            if (found == values.end() || !std::isfinite(found->second))
                throw InputError(std::string("side level ") + std::to_string(level) + " has no " + table_class);
            sum += found->second;
        }
        return sum;
    };
    return delay_sum(second, second_level) > delay_sum(first, first_level) ? second_level : first_level;
}

ArcBuild::ArcBuild(const CellContext& context, const SampleArc& entry) : context_(context), entry_(entry)
{
    result_.cell = entry.arc.cell;
    result_.corner = context.corner->name;
    result_.arc = entry.arc.name;
    result_.slews = entry.slews;
    result_.loads = entry.loads;
    result_.pace = context.corner->pace;
    result_.passes = 1;
    result_.classes = table_classes(entry.arc);
    const auto levels = context.cell->levels(entry.arc.mode);
    for (const auto& pin : entry.side_pins) {
        auto found = levels.find(pin);
        if (found == levels.end())
            throw InputError(at_line(context.cells_path, context.cell->line) + "side pin " + pin +
                             " has no level in mode " + entry.arc.mode);
        SideChoice side;
        side.pin = pin;
        side.level = found->second;
        side.other = 1 - found->second;
        side.at = {entry.slews.front(), entry.loads.front()};
        result_.sides.push_back(side);
    }
    stage_ = result_.sides.empty() ? Stage::pass : Stage::probe;
    if (stage_ == Stage::pass)
        plan_centres();
}

ArcDeckInput ArcBuild::input() const
{
    ArcDeckInput input;
    input.pace = result_.pace;
    input.overrides = result_.overrides;
    if (stage_ == Stage::probe)
        input.origin = "side-pin probe";
    else if (result_.passes > 1)
        input.origin = "refinement pass " + std::to_string(result_.passes);
    return input;
}

std::vector<Request> ArcBuild::requests() const
{
    std::vector<Request> wanted;
    if (stage_ == Stage::probe) {
        // Each side pin at both its levels, the other side pins at the mode's own
        for (const auto& side : result_.sides) {
            for (int level : {side.level, side.other}) {
                Request probe{"probe_" + node_name(side.pin) + std::to_string(level), {side.at}, input()};
                probe.input.overrides[side.pin] = level;
                wanted.push_back(probe);
            }
        }
    } else if (stage_ == Stage::pass) {
        Request grid{"grid", {}, input()};
        for (const Point& p : grid_points(result_.slews, result_.loads))
            if (!runs_.count({p.slew, p.load}))
                grid.points.push_back(p);
        wanted.push_back(grid);
        wanted.push_back({"centre", centres_, input()});
    }
    return wanted;
}

void ArcBuild::leave_out_for_kit(const std::string& reason, const std::vector<check::FigurePoint>& points)
{
    result_.kit_points = points;
    result_.reason = reason;
    result_.built = false;
    result_.kit_miss = true;
}

void ArcBuild::hold_back(const std::string& reason) { result_.held_back = reason; }

void ArcBuild::fail(const std::string& reason, const std::vector<std::string>& failures)
{
    result_.reason = reason;
    for (const auto& f : failures)
        result_.reason += "; " + f;
    result_.built = false;
    stage_ = Stage::done;
}

void ArcBuild::take(const std::vector<PointReading>& readings)
{
    if (stage_ == Stage::done)
        throw InputError("arc " + result_.arc + " at " + result_.corner + " is already done");
    if (readings.size() != requests().size())
        throw InputError("arc " + result_.arc + " at " + result_.corner + ": " + std::to_string(readings.size()) +
                         " readings for " + std::to_string(requests().size()) + " requests");
    for (const auto& reading : readings)
        result_.settle_share = std::max(result_.settle_share, reading.settle_share);
    if (stage_ == Stage::probe)
        after_probe(readings);
    else
        after_pass(readings.at(0), readings.at(1));
}

void ArcBuild::after_probe(const std::vector<PointReading>& readings)
{
    for (std::size_t k = 0; k < result_.sides.size(); ++k) {
        SideChoice& side = result_.sides[k];
        const PointReading& held = readings.at(2 * k);
        const PointReading& tried = readings.at(2 * k + 1);
        auto at_held = held.values.find({side.at.slew, side.at.load});
        auto at_tried = tried.values.find({side.at.slew, side.at.load});
        if (at_held == held.values.end() || at_tried == tried.values.end()) {
            std::vector<std::string> failures = held.failures;
            failures.insert(failures.end(), tried.failures.begin(), tried.failures.end());
            fail("the probe of side pin " + side.pin + " failed", failures);
            return;
        }
        if (slower_level(side.level, at_held->second, side.other, at_tried->second) == side.other) {
            std::swap(side.level, side.other);
            std::swap(at_held, at_tried);
        }
        for (const auto& [table_class, value] : at_held->second)
            side.difference_pct[table_class] =
                100.0 * (at_tried->second.at(table_class) - value) / std::fabs(value);
        result_.overrides[side.pin] = side.level;
    }
    stage_ = Stage::pass;
    plan_centres();
}

// The centres of every cell of the grid but those that passed with the same four corners
void ArcBuild::plan_centres()
{
    centres_.clear();
    centre_cells_.clear();
    for (std::size_t i = 0; i + 1 < result_.slews.size(); ++i) {
        for (std::size_t j = 0; j + 1 < result_.loads.size(); ++j) {
            const std::array<double, 4> cell = {result_.slews[i], result_.slews[i + 1], result_.loads[j],
                                                result_.loads[j + 1]};
            if (passed_cells_.count(cell))
                continue;
            centres_.push_back({(cell[0] + cell[1]) / 2, (cell[2] + cell[3]) / 2});
            centre_cells_.push_back(cell);
        }
    }
}

void ArcBuild::after_pass(const PointReading& grid, const PointReading& direct)
{
    runs_.insert(grid.values.begin(), grid.values.end());
    for (const Point& p : grid_points(result_.slews, result_.loads)) {
        if (!runs_.count({p.slew, p.load})) {
            std::ostringstream why;
            why << "no value at input transition " << p.slew << " ns, load " << p.load << " pF";
            fail(why.str(), grid.failures);
            return;
        }
    }

    // TABLES
    for (const auto& table_class : table_classes(entry_.arc)) {
        liberty::Table table;
        table.index_1 = result_.slews;
        table.index_2 = result_.loads;
        for (double s : result_.slews) {
            std::vector<double> row;
            for (double l : result_.loads)
                row.push_back(runs_.at({s, l}).at(table_class));
            table.values.push_back(row);
        }
        result_.tables[table_class] = table;
    }

    // CENTRES
    // A cell whose four corners are unchanged since it passed gives the same centre error, so it is not run again
    result_.worst_centre_pct = 0.0;
    for (const auto& [cell, worst] : passed_cells_)
        result_.worst_centre_pct = std::max(result_.worst_centre_pct, worst);
    std::set<double> new_slews, new_loads;
    for (std::size_t k = 0; k < centres_.size(); ++k) {
        const Point& c = centres_[k];
        result_.refinement.push_back(c);
        auto found = direct.values.find({c.slew, c.load});
        if (found == direct.values.end()) {
            fail("refinement run failed at input transition " + std::to_string(c.slew) + " ns, load " +
                     std::to_string(c.load) + " pF",
                 direct.failures);
            return;
        }
        std::map<std::string, double> missed;   // class to its relative error at the centre
        double cell_worst = 0.0;
        for (const auto& [table_class, value] : found->second) {
            const double signed_error = result_.tables.at(table_class).lookup(c.slew, c.load) - value;
            const double error = std::fabs(signed_error);
            const double threshold = std::max(kHalfLimitPct / 100.0 * std::fabs(value), kHalfLimitNs);
            result_.centre_points.push_back({table_class, "refinement", signed_error, threshold, "ns",
                                             {{"slew_ns", c.slew}, {"load_pf", c.load}, {"pass", result_.passes}}, ""});
            cell_worst = std::max(cell_worst, 100.0 * error / std::fabs(value));
            if (error > threshold)
                missed[table_class] = error / std::fabs(value);
        }
        result_.worst_centre_pct = std::max(result_.worst_centre_pct, cell_worst);
        if (missed.empty())
            passed_cells_[centre_cells_[k]] = cell_worst;
        for (const auto& [table_class, observed] : missed) {
            const auto axes = axes_to_refine({{table_class, result_.tables.at(table_class)}}, c, observed);
            if (axes.first)
                new_slews.insert(c.slew);
            if (axes.second)
                new_loads.insert(c.load);
        }
    }
    if ((new_slews.empty() && new_loads.empty()) || result_.passes == kMaxPasses) {
        result_.built = true;
        stage_ = Stage::done;
        return;
    }
    result_.passes += 1;
    result_.slews.insert(result_.slews.end(), new_slews.begin(), new_slews.end());
    result_.loads.insert(result_.loads.end(), new_loads.begin(), new_loads.end());
    std::sort(result_.slews.begin(), result_.slews.end());
    std::sort(result_.loads.begin(), result_.loads.end());
    plan_centres();
}

// SAVED STARTS OF A STAGE

StageStarts start_requests(const std::vector<ArcBuild>& builds, std::vector<std::vector<Request>>& requests,
                           const DeckRunner& run)
{
    auto starts_from = [&](std::size_t b, const Request& request) {
        return starts_from_state(builds[b].entry().arc) && !request.points.empty();
    };
    std::vector<StateJob> jobs;
    std::map<std::string, std::size_t> job_of;
    for (std::size_t b = 0; b < builds.size(); ++b)
        for (const Request& request : requests[b]) {
            if (!starts_from(b, request))
                continue;
            const StateJob job{&builds[b].context(), &builds[b].entry().arc, request.input};
            if (job_of.emplace(state_stem(job), jobs.size()).second)
                jobs.push_back(job);
        }
    const auto states = solve_states(jobs, run);
    StageStarts starts;
    for (const auto& result : states) {
        starts.simulated += result.simulated;
        starts.cached += result.cached;
    }

    for (std::size_t b = 0; b < builds.size(); ++b)
        for (std::size_t r = 0; r < requests[b].size(); ++r) {
            Request& request = requests[b][r];
            if (!starts_from(b, request))
                continue;
            const StateResult& state =
                states[job_of.at(state_stem({&builds[b].context(), &builds[b].entry().arc, request.input}))];
            if (state.states)
                request.input.states = state.states;
            else
                starts.unstarted[{b, r}] = "no saved start: " + state.failure;
        }
    return starts;
}

}  // namespace ixems::liberty
