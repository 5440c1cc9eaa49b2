#include "ibis/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "ibis/readings.hpp"

namespace ixems::ibis {

SweepRange iv_range(double vddio, double step)
{
    if (!(vddio > 0) || !(step > 0))
        throw InputError("an I-V sweep needs a positive VDDIO and step");
    return {-vddio, 2 * vddio, step};
}

SweepRange span_range(double widest, double step)
{
    return iv_range(widest, step);
}

SweepRange column_range(double vddio, double widest, double step)
{
    if (!(vddio > 0) || !(widest >= vddio) || !(step > 0))
        throw InputError("a column's sweep needs a positive VDDIO no higher than the widest column's, and a positive step");
    return {std::min(-widest, vddio - 2 * widest), std::max(2 * widest, vddio + widest), step};
}

Sweep within(const Sweep& sweep, double from, double to)
{
    Sweep part;
    for (std::size_t k = 0; k < sweep.x.size(); ++k) {
        if (sweep.x[k] < from - 1e-9 || sweep.x[k] > to + 1e-9)
            continue;
        part.x.push_back(sweep.x[k]);
        part.y.push_back(sweep.y[k]);
    }
    return part;
}

std::vector<double> sweep_points(const SweepRange& range)
{
    const long count = std::lround((range.stop - range.start) / range.step);
    if (count < 1 || std::fabs(range.start + count * range.step - range.stop) > 1e-9 * std::fabs(range.step) * count)
        throw InputError("sweep from " + number(range.start) + " V to " + number(range.stop) + " V is not a whole number of " +
                         number(range.step) + " V steps");
    std::vector<double> points;
    for (long k = 0; k <= count; ++k)
        points.push_back(range.start + k * range.step);
    return points;
}

RampTimes ramp_times(const std::vector<double>& levels, double from, double to, const RampTiming& timing)
{
    if (!(timing.ramp > 0) || !(timing.max_step > 0) || !(to != from))
        throw InputError("a ramped sweep needs a positive time and two different ends");
    RampTimes times;
    times.stop = 2 * timing.ramp;
    for (double level : levels) {
        const double share = (level - from) / (to - from);
        if (share < -1e-9 || share > 1 + 1e-9)
            throw InputError("level " + number(level) + " V lies outside the ramp from " + number(from) + " V to " +
                             number(to) + " V");
        times.up.push_back(share * timing.ramp);
        times.down.push_back(times.stop - share * timing.ramp);
    }
    return times;
}

RampReading ramp_mean(const std::vector<double>& levels, const std::vector<double>& up, const std::vector<double>& down)
{
    if (up.size() != levels.size() || down.size() != levels.size())
        throw InputError("a ramped sweep needs both directions at every level");
    RampReading reading;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double apart = std::fabs(up[k] - down[k]);
        if (std::isnan(apart)) {
            reading.problem = "PAD current at " + number(levels[k]) + " V is not a number";
            return reading;
        }
        if (apart > reading.widest) {
            reading.widest = apart;
            reading.widest_at = levels[k];
        }
        reading.mean.x.push_back(levels[k]);
        reading.mean.y.push_back(0.5 * (up[k] + down[k]));
    }
    return reading;
}

std::string latch_problem(const LatchLevels& record, const std::map<std::string, double>& lowest,
                          const std::map<std::string, double>& highest, double swing)
{
    if (!(swing > 0))
        throw InputError("latch check needs a positive swing");
    std::ostringstream problem;
    for (const auto& [node, level] : record) {
        auto low = lowest.find(node), high = highest.find(node);
        if (low == lowest.end() || high == highest.end()) {
            problem << (problem.tellp() > 0 ? "; " : "") << "latch node " << node << " has no range";
            continue;
        }
        const double band = kLatchShare * swing;
        const double worst = std::max(std::fabs(low->second - level), std::fabs(high->second - level));
        if (!(worst <= band))
            problem << (problem.tellp() > 0 ? "; " : "") << "latch node " << node << " went from " << number(low->second)
                    << " V to " << number(high->second) << " V, more than " << number(band) << " V off the "
                    << number(level) << " V of its power-up";
    }
    return problem.str();
}

}  // namespace ixems::ibis
