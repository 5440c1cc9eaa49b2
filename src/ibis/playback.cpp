#include "ibis/playback.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"
#include "ibis/lookup.hpp"

namespace ixems::ibis {

namespace {

using deck::spice_number;

constexpr double kLeastDeterminant = 1e-12;   // of the two equations, scaled by their largest term

Sweep column_of(const Waveform& waveform, Column column)
{
    Sweep sweep;
    sweep.x = waveform.time;
    for (const auto& row : waveform.voltage)
        sweep.y.push_back(row[column]);
    return sweep;
}

// The first and last rows that hold a value in this column (NA rows lie outside its corner's sweep)
std::pair<std::size_t, std::size_t> rows_with_values(const IvTable& table, Column column)
{
    std::size_t first = 0, last = table.voltage.size();
    while (first < table.voltage.size() && std::isnan(table.current[first][column]))
        ++first;
    while (last > first && std::isnan(table.current[last - 1][column]))
        --last;
    if (last - first < 2)
        throw InputError("[" + table.keyword + "] has fewer than two values in this column");
    return {first, last - 1};
}

// A table looked up with its end values held beyond its range, as the playback's pwl sources hold them
double held_current(const IvTable& table, Column column, double voltage)
{
    const auto [first, last] = rows_with_values(table, column);
    const double v = std::clamp(voltage, table.voltage[first], table.voltage[last]);
    if (v <= table.voltage[first])
        return table.current[first][column];
    if (v >= table.voltage[last])
        return table.current[last][column];
    const double i = table_current(table, column, v);
    if (std::isnan(i))
        throw InputError("[" + table.keyword + "] has no value at " + spice_number(v) + " V in this column");
    return i;
}

}  // namespace

Switching solve_switching(const Model& model, Column column, const Waveform& first, const Waveform& second,
                          double step)
{
    if (!(step > 0))
        throw InputError("the switching solve needs a positive step");
    if (first.keyword != second.keyword)
        throw InputError("the switching solve needs two waveforms of one edge, not [" + first.keyword + "] and [" +
                         second.keyword + "]");
    if (first.time.size() < 2 || second.time.size() < 2)
        throw InputError("[" + first.keyword + "] needs at least two points in each fixture");
    const double vdd = model.voltage_range[column];
    const IvTable& pullup = table_of(model, "Pullup");
    const IvTable& pulldown = table_of(model, "Pulldown");
    const IvTable& gnd = table_of(model, "GND Clamp");
    const IvTable& power = table_of(model, "POWER Clamp");
    const double c_comp = model.c_comp[column];
    const Sweep a = column_of(first, column), b = column_of(second, column);

    const double start = std::max(a.x.front(), b.x.front());
    const double stop = std::min(a.x.back(), b.x.back());
    const long count = static_cast<long>(std::floor((stop - start) / step + 1e-9));
    Switching result;
    for (long k = 0; k <= count; ++k) {
        const double t = start + k * step;
        Eigen::Matrix2d m;
        Eigen::Vector2d rhs;
        int row = 0;
        for (const auto& [sweep, waveform] : {std::pair<const Sweep*, const Waveform*>{&a, &first}, {&b, &second}}) {
            const Sweep& wave = *sweep;
            const Waveform& fixture = *waveform;
            const double v = interpolate(wave, t);
            // Central difference, one-sided at the ends of the common span
            const double before = std::max(start, t - step), after = std::min(stop, t + step);
            const double slope = (interpolate(wave, after) - interpolate(wave, before)) / (after - before);
            if (std::isnan(v) || std::isnan(slope))
                throw InputError("[" + fixture.keyword + "] has no value at " + spice_number(t) + " s");
            const double into_pad = (fixture.v_fixture[column] - v) / fixture.r_fixture;
            m(row, 0) = held_current(pullup, column, vdd - v);
            m(row, 1) = held_current(pulldown, column, v);
            rhs(row) = into_pad - held_current(power, column, vdd - v) - held_current(gnd, column, v) - c_comp * slope;
            ++row;
        }
        const double scale = m.cwiseAbs().maxCoeff();
        if (!(scale > 0) || std::fabs(m.determinant()) < kLeastDeterminant * scale * scale)
            throw InputError("[" + first.keyword + "]: the two fixtures give no independent equations at " +
                             spice_number(t) + " s");
        const Eigen::Vector2d k_values = m.fullPivLu().solve(rhs);
        result.time.push_back(t);
        result.ku.push_back(k_values(0));
        result.kd.push_back(k_values(1));
    }
    if (result.time.size() < 2)
        throw InputError("[" + first.keyword + "]: the two fixtures share less than two steps of time");
    return result;
}

namespace {

std::string table_pwl(const IvTable& table, Column column)
{
    std::ostringstream text;
    const auto [first, last] = rows_with_values(table, column);
    const double span = table.voltage[last] - table.voltage[first];
    auto point = [&](double v, double i) { text << ", " << spice_number(v) << ", " << spice_number(i); };
    point(table.voltage[first] - 10 * span, table.current[first][column]);
    for (std::size_t k = first; k <= last; ++k)
        if (!std::isnan(table.current[k][column]))
            point(table.voltage[k], table.current[k][column]);
    point(table.voltage[last] + 10 * span, table.current[last][column]);
    return text.str();
}

// Ku or Kd over the whole deck: held before, through and after each edge
std::string coefficient_pwl(const Switching& rising, const Switching& falling, const PlaybackEdges& edges, bool up)
{
    const auto& rise = up ? rising.ku : rising.kd;
    const auto& fall = up ? falling.ku : falling.kd;
    std::ostringstream text;
    // The rising edge's coefficients are cut where the falling edge's begin
    const double fall_start = edges.fall_at + falling.time.front();
    if (!(edges.rise_at + rising.time.front() > 0) || !(fall_start > edges.rise_at + rising.time.front()))
        throw InputError("the playback's edges need a rising edge after 0 s and a falling edge after it");
    text << "0 " << spice_number(rise.front());
    for (std::size_t k = 0; k < rising.time.size() && edges.rise_at + rising.time[k] < fall_start; ++k)
        text << " " << spice_number(edges.rise_at + rising.time[k]) << " " << spice_number(rise[k]);
    for (std::size_t k = 0; k < falling.time.size(); ++k)
        text << " " << spice_number(edges.fall_at + falling.time[k]) << " " << spice_number(fall[k]);
    return text.str();
}

}  // namespace

std::string tables_subcircuit(const Model& model, Column column, const std::string& name)
{
    if (!(model.c_comp[column] > 0))
        throw InputError("[Model] " + model.name + " has no positive C_comp in this column");
    std::ostringstream text;
    text << ".subckt " << name << " pad vdd gnd ku kd\n"
         << "bpullup pad vdd i = v(ku) * pwl(v(vdd) - v(pad)" << table_pwl(table_of(model, "Pullup"), column) << ")\n"
         << "bpulldown pad gnd i = v(kd) * pwl(v(pad)" << table_pwl(table_of(model, "Pulldown"), column) << ")\n"
         << "bpower pad vdd i = pwl(v(vdd) - v(pad)" << table_pwl(table_of(model, "POWER Clamp"), column) << ")\n"
         << "bgnd pad gnd i = pwl(v(pad)" << table_pwl(table_of(model, "GND Clamp"), column) << ")\n"
         << "ccomp pad gnd " << spice_number(model.c_comp[column]) << "\n"
         << ".ends " << name << "\n";
    return text.str();
}

std::string playback_subcircuit(const Model& model, Column column, const Switching& rising, const Switching& falling,
                                const PlaybackEdges& edges, const std::string& name)
{
    if (rising.time.empty() || falling.time.empty())
        throw InputError("the playback needs both edges' switching coefficients");
    std::ostringstream text;
    text << tables_subcircuit(model, column, name + "_tables")
         << ".subckt " << name << " pad vdd gnd\n"
         << "vku ku gnd pwl(" << coefficient_pwl(rising, falling, edges, true) << ")\n"
         << "vkd kd gnd pwl(" << coefficient_pwl(rising, falling, edges, false) << ")\n"
         << "xtables pad vdd gnd ku kd " << name << "_tables\n"
         << ".ends " << name << "\n";
    return text.str();
}

}  // namespace ixems::ibis
