#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace ixems::ibis {

// AC AT PAD
struct AcBand {
    double f_start = 1e6, f_stop = 1e10;   // Hz, the sweep
    int per_decade = 10;
    double band_start = 1e7, band_stop = 1e9;   // Hz, where C_comp may be read
    double phase_tolerance_deg = 5.0;           // of -90 degrees, for the impedance
    std::size_t least_points = 5;               // half a decade
};
// The sweep's points from band_start to band_stop, where the AC deck measures
std::vector<double> band_frequencies(const AcBand& band);

// C_comp as the median of Im(Y)/omega over the capacitive band: from band_start up to the last
// point before the impedance's phase first leaves -90 degrees by more than the tolerance. Fails
// when that band holds fewer than least_points points.
struct CompReading {
    double c_comp = 0;     // F
    double worst_phase_deg = 0;
    double band_top = 0;   // Hz, the highest point of the capacitive band
    std::string problem;
};
CompReading read_c_comp(const AcBand& band, const std::map<std::string, double>& values);

// CHARGE OVER SWING AND THE CLAMP SPOTS
// Tri-stated PAD held below ground, then ramped slowly across the middle of the rail, then held
// above the rail: the held currents are one point of each clamp, the ramp's charge gives C
struct ChargePlan {
    double below = -1.0, above_rail = 1.0;   // V below ground and above VDDIO where the clamps are read
    double from_share = 0.25, to_share = 0.75;
    double ramp_ns = 20.0;
};
struct ChargeTimes {
    double ramp_start, ramp_end, above_start, above_end, below_start, below_end, stop;   // ns
};
ChargeTimes charge_times(const ChargePlan& plan);
struct ChargeReading {
    double capacitance = 0;              // F, charge over swing less the leakage
    double gnd_clamp = 0, power_clamp = 0;   // A into the pad at the two held voltages
    std::string problem;
};
ChargeReading read_charge(const ChargePlan& plan, double vddio, const std::map<std::string, double>& values);

}  // namespace ixems::ibis
