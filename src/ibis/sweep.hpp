#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/latches.hpp"
#include "ibis/model.hpp"

namespace ixems::ibis {

// V between the points of every I-V sweep
constexpr double kIvStep = 0.025;

struct SweepRange {
    double start, stop, step;   // V
};
SweepRange iv_range(double vddio, double step);
std::vector<double> sweep_points(const SweepRange& range);

// IBIS shares one voltage column across typ, min and max, so every table spans the widest column's
// -VDDIO to 2 VDDIO, the ground-referenced ones in PAD voltage and the rail-referenced ones in VDDIO
// less the PAD voltage. A column's sweep covers both: in PAD voltage from the lower of -widest and
// its own VDDIO less twice the widest, to the higher of twice the widest and its VDDIO plus the widest.
SweepRange span_range(double widest, double step);
SweepRange column_range(double vddio, double widest, double step);
// The points of a sweep from `from` to `to`, the ends included
Sweep within(const Sweep& sweep, double from, double to);

// A .dc sweep on the extraction under ngbehavior=hsa takes a whole operating point with gmin
// stepping at every point, even a microvolt from the last. So a transient starts from the
// operating point at the sweep's first voltage, with the deck's latch record, and ramps PAD slowly
// to the last voltage and back. The mean of the two directions is the current: PAD's charging
// current and the lag of slow internal nodes change sign with the direction and cancel to first order.
struct RampTiming {
    double ramp, max_step;   // ns, each direction and the largest time step
};
// The times at which each direction passes each level, for levels inside [from, to]
struct RampTimes {
    std::vector<double> up, down;   // ns
    double stop = 0;                // ns
};
RampTimes ramp_times(const std::vector<double>& levels, double from, double to, const RampTiming& timing);
// The mean of the two directions, and where they lie furthest apart. The operating points of
// the DC spot decks hold the mean against the true DC current.
struct RampReading {
    Sweep mean;
    double widest = 0, widest_at = 0;   // A between the directions, and the voltage there
    std::string problem;
};
RampReading ramp_mean(const std::vector<double>& levels, const std::vector<double>& up, const std::vector<double>& down);

// LATCH RECORD
using deck::LatchLevels;

// Empty when every latch node stayed within kLatchShare of the swing of the level its power-up reached
constexpr double kLatchShare = 0.10;
std::string latch_problem(const LatchLevels& record, const std::map<std::string, double>& lowest,
                          const std::map<std::string, double>& highest, double swing);

}  // namespace ixems::ibis
