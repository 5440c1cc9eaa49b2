#include "ibis/capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "ibis/readings.hpp"

namespace ixems::ibis {

std::vector<double> band_frequencies(const AcBand& band)
{
    if (!(band.f_start > 0) || !(band.f_stop > band.f_start) || band.per_decade < 1 ||
        !(band.band_start >= band.f_start) || !(band.band_stop <= band.f_stop) ||
        !(band.band_stop > band.band_start))
        throw InputError("the AC band must lie inside the sweep, with a positive start");
    std::vector<double> frequencies;
    const double first = std::ceil(std::log10(band.band_start / band.f_start) * band.per_decade - 1e-9);
    for (long k = static_cast<long>(first);; ++k) {
        const double f = band.f_start * std::pow(10.0, static_cast<double>(k) / band.per_decade);
        if (f > band.band_stop * (1 + 1e-9))
            break;
        frequencies.push_back(f);
    }
    return frequencies;
}

CompReading read_c_comp(const AcBand& band, const std::map<std::string, double>& values)
{
    CompReading reading;
    const auto frequencies = band_frequencies(band);
    std::vector<double> capacitances;
    std::string missing;
    std::vector<double> phases(frequencies.size(), NAN), imaginary(frequencies.size(), NAN);
    for (std::size_t j = 0; j < frequencies.size(); ++j) {
        const double re = value_of(values, "yre_" + std::to_string(j), missing);
        imaginary[j] = value_of(values, "yim_" + std::to_string(j), missing);
        // The impedance's phase is minus the admittance's
        phases[j] = -std::atan2(imaginary[j], re) * 180.0 / M_PI;
    }
    if (!missing.empty()) {
        reading.problem = "AC run lacks " + missing;
        return reading;
    }
    // The capacitive band runs up from the lowest frequency for as long as the phase stays near -90 degrees
    std::size_t top = 0;
    while (top < frequencies.size() && std::fabs(phases[top] + 90.0) <= band.phase_tolerance_deg) {
        reading.worst_phase_deg = std::max(reading.worst_phase_deg, std::fabs(phases[top] + 90.0));
        capacitances.push_back(imaginary[top] / (2 * M_PI * frequencies[top]));
        ++top;
    }
    if (top < band.least_points) {
        std::ostringstream problem;
        problem << "PAD impedance is capacitive at only " << top << " points from " << number(frequencies.front())
                << " Hz, fewer than " << band.least_points << " (" << number(phases[std::min(top, phases.size() - 1)])
                << " degrees at " << number(frequencies[std::min(top, frequencies.size() - 1)]) << " Hz; limit "
                << number(band.phase_tolerance_deg) << " degrees from -90)";
        reading.problem = problem.str();
        return reading;
    }
    reading.band_top = frequencies[top - 1];
    std::sort(capacitances.begin(), capacitances.end());
    const std::size_t n = capacitances.size();
    reading.c_comp = n % 2 ? capacitances[n / 2] : 0.5 * (capacitances[n / 2 - 1] + capacitances[n / 2]);
    if (!(reading.c_comp > 0))
        reading.problem = "C_comp " + number(reading.c_comp) + " F is not positive";
    return reading;
}

ChargeTimes charge_times(const ChargePlan& plan)
{
    ChargeTimes t{};
    t.ramp_start = 14.0;
    t.ramp_end = t.ramp_start + plan.ramp_ns;
    t.above_start = t.ramp_end + 3.0;
    t.above_end = t.above_start + 4.0;
    t.below_start = t.above_end + 1.0;
    t.below_end = t.below_start + 4.0;
    t.stop = t.below_end + 0.1;
    return t;
}

ChargeReading read_charge(const ChargePlan& plan, double vddio, const std::map<std::string, double>& values)
{
    ChargeReading reading;
    std::string missing;
    const double before = value_of(values, "i_before", missing);
    const double after = value_of(values, "i_after", missing);
    const double charge = value_of(values, "charge", missing);
    reading.power_clamp = value_of(values, "power_clamp", missing);
    reading.gnd_clamp = value_of(values, "gnd_clamp", missing);
    if (!missing.empty()) {
        reading.problem = "charge run lacks " + missing;
        return reading;
    }
    // The DC current through the tri-stated pad, taken as the mean of its two ends, is not charge
    const double leakage = 0.5 * (before + after) * plan.ramp_ns * 1e-9;
    const double swing = (plan.to_share - plan.from_share) * vddio;
    reading.capacitance = (charge - leakage) / swing;
    if (!(reading.capacitance > 0))
        reading.problem = "charge over swing gives " + number(reading.capacitance) + " F, not a positive capacitance";
    return reading;
}

}  // namespace ixems::ibis
