#include "ibis/iv_tables.hpp"

#include <algorithm>
#include <cmath>
#include <tuple>
#include <sstream>

#include "config/error.hpp"
#include "ibis/lookup.hpp"
#include "ibis/readings.hpp"
#include "ibis/rows.hpp"
#include "ibis/sweep.hpp"

namespace ixems::ibis {

namespace {

// Rows are placed at this share of the I-V limit: the playback sums a driver table and both clamp
// tables, whose errors between rows add. At the whole limit, the ss column's low state missed it
// by 0.52 mA at 0.15 V (ixems playback, outside CI)
constexpr double kRowShare = 0.5;

Sweep difference(const Sweep& driven, const Sweep& tri)
{
    if (driven.x != tri.x)
        throw InputError("driven and tri-stated sweeps were taken at different voltages");
    Sweep result = driven;
    for (std::size_t k = 0; k < result.y.size(); ++k)
        result.y[k] -= tri.y[k];
    return result;
}

// Rows of one table from the typ grid; rail_referenced tables look each column up at its own
// VDDIO minus the table voltage
IvTable table_of(const std::string& keyword, const std::vector<double>& voltages,
                       const std::array<const Sweep*, 3>& sweeps, const std::array<double, 3>& vddio,
                       bool rail_referenced, std::vector<std::string>& notes)
{
    std::vector<Triple> dense;
    for (double v : voltages) {
        Triple row{};
        for (int c = 0; c < 3; ++c)
            row[c] = interpolate(*sweeps[c], rail_referenced ? vddio[c] - v : v);
        dense.push_back(row);
    }
    const Placement placed = place_rows(dense_of(voltages, dense),
                                                    {kRowShare * kIvRelative, kRowShare * kIvAbsolute});
    IvTable table;
    table.keyword = keyword;
    for (std::size_t k : placed.rows) {
        table.voltage.push_back(voltages[k]);
        table.current.push_back(dense[k]);
    }
    std::ostringstream note;
    note << "[" << keyword << "] " << placed.rows.size() << " rows from " << voltages.size()
         << " sweep points; worst error between rows " << number(placed.worst.absolute * 1e3) << " mA ("
         << number(100 * placed.worst.relative) << "% of the current there, " << number(100 * placed.worst.ratio)
         << "% of its allowance, placed at " << number(100 * kRowShare) << "% of the I-V limit) at " << number(placed.worst.x) << " V in the " << column_name(placed.worst.column)
         << " column";
    notes.push_back(note.str());
    return table;
}

}  // namespace

IvResult iv_tables(const std::array<const CornerSweeps*, 3>& columns)
{
    for (const CornerSweeps* corner : columns)
        if (!corner || corner->high.x.empty() || corner->high.x != corner->low.x || corner->high.x != corner->tri.x)
            throw InputError("every column needs its high, low and tri-state sweeps at the same voltages");
    std::array<double, 3> vddio{};
    std::array<Sweep, 3> pulldown, pullup;
    std::array<const Sweep*, 3> down{}, up{}, tri{};
    for (int c = 0; c < 3; ++c) {
        vddio[c] = columns[c]->vddio;
        pulldown[c] = difference(columns[c]->low, columns[c]->tri);
        pullup[c] = difference(columns[c]->high, columns[c]->tri);
        down[c] = &pulldown[c];
        up[c] = &pullup[c];
        tri[c] = &columns[c]->tri;
    }

    // THE SPAN OF THE WIDEST COLUMN
    const auto& typ_x = columns[ibis::typ]->high.x;
    if (typ_x.size() < 2)
        throw InputError("the typ column's sweep holds fewer than two points");
    const double step = typ_x[1] - typ_x[0];
    const double widest = *std::max_element(vddio.begin(), vddio.end());
    for (int c = 0; c < 3; ++c) {
        const SweepRange needed = column_range(vddio[c], widest, step);
        const auto& x = columns[c]->high.x;
        for (const auto& [end, wanted, short_of] :
             {std::tuple<double, double, bool>{x.front(), needed.start, x.front() > needed.start + 1e-9},
              {x.back(), needed.stop, x.back() < needed.stop - 1e-9}})
            if (short_of)
                throw InputError(std::string("the ") + column_name(static_cast<Column>(c)) + " column's sweep ends at " +
                                 number(end) + " V, short of " + number(wanted) + " V, which the tables' span of " +
                                 number(-widest) + " V to " + number(2 * widest) + " V needs");
    }
    const std::vector<double> whole = sweep_points(span_range(widest, step));
    const double vt = vddio[ibis::typ];
    const std::vector<double>& from_rail = whole;   // VDDIO minus the PAD voltage, rising
    std::vector<double> below_rail, above_rail_from_rail;
    for (double v : whole)
        if (v <= vt + 1e-9)
            below_rail.push_back(v);
    for (double x : from_rail)
        if (x <= 1e-9)
            above_rail_from_rail.push_back(x);

    IvResult result;
    result.tables.push_back(table_of("Pulldown", whole, down, vddio, false, result.notes));
    result.tables.push_back(table_of("Pullup", from_rail, up, vddio, true, result.notes));
    result.tables.push_back(table_of("GND Clamp", below_rail, tri, vddio, false, result.notes));
    result.tables.push_back(table_of("POWER Clamp", above_rail_from_rail, tri, vddio, true, result.notes));
    return result;
}

double settled_level(const Model& model, Column column, bool high, double r_fixture, double v_fixture,
                     double vddio)
{
    const IvTable *pulldown = nullptr, *pullup = nullptr, *gnd = nullptr, *power = nullptr;
    for (const auto& table : model.iv) {
        if (table.keyword == "Pulldown")
            pulldown = &table;
        else if (table.keyword == "Pullup")
            pullup = &table;
        else if (table.keyword == "GND Clamp")
            gnd = &table;
        else if (table.keyword == "POWER Clamp")
            power = &table;
    }
    if (!pulldown || !pullup || !gnd || !power)
        throw InputError("model " + model.name + " lacks one of its four I-V tables");
    if (!(r_fixture > 0))
        throw InputError("a fixture needs a positive resistance");

    // Each clamp carries the tri-state current on its own side of the rail only, as the tables were split
    auto clamp = [&](const IvTable& table, double v) {
        const double i = table_current(table, column, v);
        return std::isnan(i) ? 0.0 : i;
    };
    auto excess = [&](double v) {
        const double driver = high ? table_current(*pullup, column, vddio - v) : table_current(*pulldown, column, v);
        if (std::isnan(driver))
            throw InputError("model " + model.name + ": the driver table does not reach " + number(v) + " V");
        return driver + clamp(*gnd, v) + clamp(*power, vddio - v) - (v_fixture - v) / r_fixture;
    };
    double lo = 0.0, hi = vddio;
    double f_lo = excess(lo), f_hi = excess(hi);
    if (!(f_lo <= 0 && f_hi >= 0))
        throw InputError("model " + model.name + ": the tables give no settled level between 0 V and " + number(vddio) +
                         " V into " + number(r_fixture) + " ohm to " + number(v_fixture) + " V");
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        if (excess(mid) <= 0)
            lo = mid;
        else
            hi = mid;
    }
    return 0.5 * (lo + hi);
}

}  // namespace ixems::ibis
