#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "ibis/model.hpp"

namespace ixems::ibis {

constexpr double kFixtureOhm = 50.0;
constexpr double kVtShare = 0.005;        // of the swing, between waveform points
constexpr double kFirstSettleGap = 1.0;   // ns before the first V-t edge over which a settled PAD may move by the settle share
constexpr double kSettleGap = 10.0;       // ns, the same before the second edge and at the end, after the slow tail

// V-T INTO A FIXTURE
// One deck a fixture: after the power-up the data input rises, then falls (into a fixture to a
// rail above ground, falls and then rises), each edge waiting for PAD to settle; PAD is sampled
// from each input 50% crossing
// PAD is read between ngspice's own time points at each sample, so the samples can be finer than
// the largest step. Samples are dense over the fast part of each edge and sparse over the slow
// tail that some driver segments leave, which takes tens of nanoseconds into 50 ohm
struct VtTiming {
    double first_edge, second_edge, window, stop, sample_step, dense, tail_step, max_step, ramp;   // ns
};
VtTiming vt_timing(double pace, double window);
// ns after the input's 50% crossing
std::vector<double> vt_sample_times(const VtTiming& timing);
struct VtReading {
    Sweep rising, falling;        // s from the input's 50% crossing, V at PAD
    double vddio_peak = 0;              // A drawn from VDDIO at most, over both edges
    double rise_20_80 = 0, fall_80_20 = 0;   // s, ngspice's own measure between 20% and 80% of each swing
    std::string problem;
};
// A problem unless PAD stayed within settle_share of the swing over each settle gap
VtReading read_vt(const VtTiming& timing, double swing, double settle_share, const std::map<std::string, double>& values);

// 20% to 80% of a sampled edge, read between samples: the swing between them and the time; NaN
// when the edge never crosses
std::pair<double, double> ramp_of(const Sweep& edge, bool rising);

// The three columns' edges on the first column's sample times, with points placed where the
// waveform bends, so that straight lines between them stay within kVtShare of the swing
Waveform waveform_of(const std::string& keyword, const std::array<const Sweep*, 3>& edges, const Triple& v_fixture,
                     double swing, std::vector<std::string>& notes, const std::string& label);

}  // namespace ixems::ibis
