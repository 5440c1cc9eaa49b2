#include "flow/build.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "flow/refine.hpp"

namespace ixems::flow {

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
}

ArcDeckInput ArcBuild::input() const
{
    ArcDeckInput input;
    input.pace = result_.pace;
    input.overrides = result_.overrides;
    return input;
}

std::vector<Request> ArcBuild::requests() const
{
    std::vector<Request> wanted;
    if (stage_ == Stage::grid) {
        Request grid{"grid", {}, input()};
        for (const Point& p : grid_points(result_.slews, result_.loads))
            if (!runs_.count({p.slew, p.load}))
                grid.points.push_back(p);
        wanted.push_back(grid);
        if (!sides_chosen_) {
            for (const auto& side : result_.sides) {
                Request probe{"probe_" + node_name(side.pin) + std::to_string(side.other), {side.at}, input()};
                probe.input.overrides[side.pin] = side.other;
                wanted.push_back(probe);
            }
        }
    } else if (stage_ == Stage::centre) {
        wanted.push_back({"centre", centres_, input()});
    }
    return wanted;
}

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
    if (stage_ == Stage::grid)
        after_grid(readings);
    else
        after_centres(readings.front());
}

void ArcBuild::after_grid(const std::vector<PointReading>& readings)
{
    const PointReading& grid = readings.front();
    runs_.insert(grid.values.begin(), grid.values.end());
    for (const Point& p : grid_points(result_.slews, result_.loads)) {
        if (!runs_.count({p.slew, p.load})) {
            std::ostringstream why;
            why << "no value at input transition " << p.slew << " ns, load " << p.load << " pF";
            fail(why.str(), grid.failures);
            return;
        }
    }

    // SIDE PINS
    if (!sides_chosen_) {
        sides_chosen_ = true;
        bool rerun = false;
        for (std::size_t k = 0; k < result_.sides.size(); ++k) {
            SideChoice& side = result_.sides[k];
            const PointReading& probe = readings.at(k + 1);
            auto tried = probe.values.find({side.at.slew, side.at.load});
            if (tried == probe.values.end()) {
                fail("the probe of " + side.pin + " at level " + std::to_string(side.other) + " failed",
                     probe.failures);
                return;
            }
            const auto& held = runs_.at({side.at.slew, side.at.load});
            for (const auto& [table_class, value] : held)
                side.difference_pct[table_class] = 100.0 * (tried->second.at(table_class) - value) / std::fabs(value);
            if (slower_level(side.level, held, side.other, tried->second) == side.other) {
                // The other level is slower: the grid is run again there, and the level first held becomes the one tried
                std::swap(side.level, side.other);
                for (auto& [table_class, pct] : side.difference_pct) {
                    const double ratio = 1.0 + pct / 100.0;
                    pct = 100.0 * (1.0 / ratio - 1.0);
                }
                result_.overrides[side.pin] = side.level;
                rerun = true;
            }
        }
        if (rerun) {
            runs_.clear();
            return;
        }
    }

    // TABLES
    for (const auto& table_class : kTableClasses) {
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
    centres_.clear();
    centre_cells_.clear();
    result_.worst_centre_pct = 0.0;
    for (std::size_t i = 0; i + 1 < result_.slews.size(); ++i) {
        for (std::size_t j = 0; j + 1 < result_.loads.size(); ++j) {
            const std::array<double, 4> cell = {result_.slews[i], result_.slews[i + 1], result_.loads[j],
                                                result_.loads[j + 1]};
            auto passed = passed_cells_.find(cell);
            if (passed != passed_cells_.end()) {
                result_.worst_centre_pct = std::max(result_.worst_centre_pct, passed->second);
                continue;
            }
            centres_.push_back({(cell[0] + cell[1]) / 2, (cell[2] + cell[3]) / 2});
            centre_cells_.push_back(cell);
        }
    }
    if (centres_.empty()) {
        result_.built = true;
        stage_ = Stage::done;
        return;
    }
    stage_ = Stage::centre;
}

void ArcBuild::after_centres(const PointReading& direct)
{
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
        std::map<std::string, liberty::Table> missed;
        double cell_worst = 0.0;
        for (const auto& [table_class, value] : found->second) {
            const double error = std::fabs(result_.tables.at(table_class).lookup(c.slew, c.load) - value);
            cell_worst = std::max(cell_worst, 100.0 * error / std::fabs(value));
            if (error > std::max(kHalfLimitPct / 100.0 * std::fabs(value), kHalfLimitNs))
                missed[table_class] = result_.tables.at(table_class);
        }
        result_.worst_centre_pct = std::max(result_.worst_centre_pct, cell_worst);
        if (missed.empty())
            passed_cells_[centre_cells_[k]] = cell_worst;
        for (const auto& [table_class, table] : missed) {
            const auto axes = axes_to_refine({{table_class, table}}, c);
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
    stage_ = Stage::grid;
}

}  // namespace ixems::flow
