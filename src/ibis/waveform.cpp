#include "ibis/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

#include "config/error.hpp"
#include "ibis/lookup.hpp"
#include "ibis/readings.hpp"
#include "ibis/rows.hpp"

namespace ixems::ibis {

VtTiming vt_timing(double pace, double window)
{
    if (!(pace > 0) || !(window > 0))
        throw InputError("V-t timing needs a positive pace and window");
    VtTiming timing;
    timing.ramp = 0.1;
    timing.sample_step = 0.01;
    timing.dense = std::min(window, 8.0 * pace);
    timing.tail_step = 0.5;
    timing.max_step = 0.1;
    timing.window = window;
    timing.first_edge = 10.0 + 4.0 * pace;
    timing.second_edge = timing.first_edge + window;
    timing.stop = timing.second_edge + window + 0.1;
    return timing;
}

std::vector<double> vt_sample_times(const VtTiming& timing)
{
    std::vector<double> times;
    const double last = timing.window - timing.ramp / 2;
    for (long k = 0;; ++k) {
        const double t = k * timing.sample_step;
        if (t > timing.dense + 1e-9 || t > last + 1e-9)
            break;
        times.push_back(t);
    }
    for (long k = 1;; ++k) {
        const double t = times.back() + timing.tail_step;
        if (t > last + 1e-9)
            break;
        times.push_back(t);
    }
    return times;
}

VtReading read_vt(const VtTiming& timing, double swing, double settle_share, const std::map<std::string, double>& values)
{
    VtReading reading;
    std::string missing;
    const auto times = vt_sample_times(timing);
    for (std::size_t k = 0; k < times.size(); ++k) {
        const double t = times[k] * 1e-9;
        reading.rising.x.push_back(t);
        reading.rising.y.push_back(value_of(values, "r" + std::to_string(k), missing));
        reading.falling.x.push_back(t);
        reading.falling.y.push_back(value_of(values, "f" + std::to_string(k), missing));
    }
    const double first_before = value_of(values, "level_first_before", missing);
    const double first = value_of(values, "level_first", missing);
    const double second_before = value_of(values, "level_second_before", missing);
    const double second = value_of(values, "level_second", missing);
    const double end_before = value_of(values, "level_end_before", missing);
    const double end = value_of(values, "level_end", missing);
    reading.vddio_peak = value_of(values, "vddio_peak", missing);
    reading.rise_20_80 = value_of(values, "rise_20_80", missing);
    reading.fall_80_20 = value_of(values, "fall_80_20", missing);
    if (!missing.empty()) {
        reading.problem = "V-t run lacks " + missing;
        return reading;
    }

    // SETTLE CHECK
    // A fixture holds PAD between the rails, so settled means still: it moves by no more than
    // settle_share of the swing over the last kFirstSettleGap before the first edge, which follows
    // the power-up, and over the last kSettleGap before the second edge and before the end
    std::ostringstream problem;
    const double band = settle_share * swing;
    for (const auto& [where, gap, before, at] :
         {std::tuple<const char*, double, double, double>{"before the first edge", kFirstSettleGap, first_before, first},
          {"before the second edge", kSettleGap, second_before, second},
          {"at the end", kSettleGap, end_before, end}}) {
        if (!(std::fabs(at - before) <= band))
            problem << (problem.tellp() > 0 ? "; " : "") << "PAD moved from " << number(before) << " V to " << number(at)
                    << " V in the " << number(gap) << " ns " << where << ", more than " << number(band) << " V";
    }
    reading.problem = problem.str();
    return reading;
}

std::pair<double, double> ramp_of(const Sweep& edge, bool rising)
{
    const double start = edge.y.front(), end = edge.y.back();
    const double v20 = start + 0.2 * (end - start), v80 = start + 0.8 * (end - start);
    auto crossing = [&](double level) {
        for (std::size_t k = 1; k < edge.y.size(); ++k) {
            const double a = edge.y[k - 1] - level, b = edge.y[k] - level;
            if ((rising && a < 0 && b >= 0) || (!rising && a > 0 && b <= 0))
                return edge.x[k - 1] + (edge.x[k] - edge.x[k - 1]) * a / (a - b);
        }
        return static_cast<double>(NAN);
    };
    return {std::fabs(v80 - v20), crossing(v80) - crossing(v20)};
}

Waveform waveform_of(const std::string& keyword, const std::array<const Sweep*, 3>& edges,
                           const Triple& v_fixture, double swing, std::vector<std::string>& notes,
                           const std::string& label)
{
    std::vector<Triple> dense;
    for (std::size_t k = 0; k < edges[0]->x.size(); ++k) {
        Triple row{};
        for (int c = 0; c < 3; ++c)
            row[c] = interpolate(*edges[c], edges[0]->x[k]);
        dense.push_back(row);
    }
    const Placement placed = place_rows(dense_of(edges[0]->x, dense), {0.0, kVtShare * swing});
    Waveform waveform;
    waveform.keyword = keyword;
    waveform.r_fixture = kFixtureOhm;
    waveform.v_fixture = v_fixture;
    for (std::size_t k : placed.rows) {
        waveform.time.push_back(edges[0]->x[k]);
        waveform.voltage.push_back(dense[k]);
    }
    std::ostringstream note;
    note << keyword << " " << label << ": " << placed.rows.size() << " points from " << edges[0]->x.size()
         << " samples; worst error between points " << number(placed.worst.absolute * 1e3) << " mV at "
         << number(placed.worst.x * 1e9) << " ns in the " << column_name(placed.worst.column) << " column";
    notes.push_back(note.str());
    return waveform;
}

}  // namespace ixems::ibis
