#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "config/sample.hpp"
#include "deck/plan.hpp"
#include "engine/cache.hpp"
#include "flow/arc.hpp"
#include "ibis/model.hpp"

namespace ixems::flow {

struct Options;

// The deck templates, read once
struct IbisDecks {
    std::string power_up, iv_sweep, dc_point, pad_ac, vt_fixture, pad_charge;
};

// LATCH RECORD
// The latch and level-shifter nodes as a power-up transient leaves them, with a deck's own static levels
using LatchLevels = std::map<std::string, double>;

deck::Deck power_up_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                         const std::string& pad, double pad_bias, const std::string& name);
LatchLevels read_latches(const CellContext& context, const std::map<std::string, double>& values);

// Empty when every latch node stayed within kLatchShare of the swing of the level its power-up reached
constexpr double kLatchShare = 0.10;
std::string latch_problem(const LatchLevels& record, const std::map<std::string, double>& lowest,
                          const std::map<std::string, double>& highest, double swing);

// I-V SWEEP
struct SweepRange {
    double start, stop, step;   // V
};
SweepRange iv_range(double vddio, double step);
std::vector<double> sweep_points(const SweepRange& range);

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
// dc_spot_deck hold the mean against the true DC current.
struct RampReading {
    ibis::Sweep mean;
    double widest = 0, widest_at = 0;   // A between the directions, and the voltage there
    std::string problem;
};
RampReading ramp_mean(const std::vector<double>& levels, const std::vector<double>& up, const std::vector<double>& down);
deck::Deck iv_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels, const std::string& pad,
                   const LatchLevels& latches, const SweepRange& range, const std::string& name);
// PAD current into the pad at each sweep point, or the reason the sweep failed
struct SweepReading {
    ibis::Sweep sweep;
    double widest = 0, widest_at = 0;   // A between the ramp's two directions, and the voltage there
    std::string problem;
};
SweepReading read_iv(const CellContext& context, const SweepRange& range, const LatchLevels& latches,
                     const std::map<std::string, double>& values);

// One operating point at a voltage, with the deck's latch record
deck::Deck dc_spot_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& pad, const LatchLevels& latches, double voltage, const std::string& name);

// INPUT THRESHOLDS
// PAD ramped slowly up and then down in the input mode from the operating point at 0 V; the PAD
// level at IN's crossing of half its rail gives Vinh and Vinl
deck::Deck threshold_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                          const std::string& pad, const std::string& in_pin, const LatchLevels& latches,
                          const std::string& name);

// AC AT PAD
struct AcBand {
    double f_start = 1e6, f_stop = 1e10;   // Hz, the sweep
    int per_decade = 10;
    double band_start = 1e7, band_stop = 1e9;   // Hz, where C_comp may be read
    double phase_tolerance_deg = 5.0;           // of -90 degrees, for the impedance
    std::size_t least_points = 5;               // half a decade
};
deck::Deck ac_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels, const std::string& pad,
                   const LatchLevels& latches, const AcBand& band, const std::string& name);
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
deck::Deck vt_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels, const std::string& data,
                   const std::string& pad, double r_fixture, double v_fixture, const VtTiming& timing,
                   const std::string& name);
struct VtReading {
    ibis::Sweep rising, falling;        // s from the input's 50% crossing, V at PAD
    double vddio_peak = 0;              // A drawn from VDDIO at most, over both edges
    double rise_20_80 = 0, fall_80_20 = 0;   // s, ngspice's own measure between 20% and 80% of each swing
    std::string problem;
};
VtReading read_vt(const VtTiming& timing, double swing, const std::map<std::string, double>& values);

// CHARGE OVER SWING AND THE CLAMP SPOTS
// Tri-stated PAD held below ground, then ramped slowly across the middle of the rail, then held
// above the rail: the held currents are one point of each clamp, the ramp's charge gives C
struct ChargePlan {
    double below = -1.0, above_rail = 1.0;   // V below ground and above VDDIO where the clamps are read
    double from_share = 0.25, to_share = 0.75;
    double ramp_ns = 20.0;
};
deck::Deck charge_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels, const std::string& pad,
                       const ChargePlan& plan, const std::string& name);
struct ChargeReading {
    double capacitance = 0;              // F, charge over swing less the leakage
    double gnd_clamp = 0, power_clamp = 0;   // A into the pad at the two held voltages
    std::string problem;
};
ChargeReading read_charge(const ChargePlan& plan, double vddio, const std::map<std::string, double>& values);

// TABLES
constexpr double kVtShare = 0.005;       // of the swing, between waveform points

// One corner's dense sweeps, each over that corner's own -VDDIO to 2 VDDIO
struct CornerSweeps {
    double vddio = 0;
    ibis::Sweep high, low, tri;
};
// The four I-V tables on the typ corner's voltage grid, each column its own corner's current looked
// up at the same voltage (the rail minus the pad voltage for [Pullup] and [POWER Clamp]), NaN
// where that corner was not swept, and rows placed as the I-V tolerance allows
struct IvResult {
    std::vector<ibis::IvTable> tables;
    std::vector<std::string> notes;      // rows and worst error between rows of each table
};
IvResult iv_tables(const std::array<const CornerSweeps*, 3>& columns);


// The settled PAD level that the written tables give into a resistor to a fixture voltage, for
// the driver high (pull-up) or low (pull-down), found by bisection on the tables' total current
double settled_level(const ibis::Model& model, ibis::Column column, bool high, double r_fixture, double v_fixture,
                     double vddio);

struct Setup;
// Every deck that ixems ibis runs for the sample, by column's corner and then cell, for the planner;
// costs do not depend on any result
std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_ibis_decks(const Setup& setup,
                                                                                       const Options& options);

// The set-up of a command that runs the sample's [[ibis]] entries, which it needs at least one of
Setup prepare_ibis(const Options& options, std::ostream& out);

int build_ibis(const Options& options, std::ostream& out);

// V between the points of every I-V sweep
constexpr double kIvStep = 0.025;

// The transistor netlist's sweeps of one column of an [[ibis]] entry, high, low and tri-stated,
// through the same decks that ixems ibis runs (so the cache gives them back once it has run them),
// or the reason that a run failed
struct ColumnSweeps {
    CornerSweeps sweeps;
    std::string problem;
};
ColumnSweeps column_sweeps(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                           const std::string& corner, engine::Cache& cache, std::ostream& out);
// Only the decks of one corner (--corner), into the cache; writes no file
int run_ibis_corner(const Options& options, std::ostream& out);

}  // namespace ixems::flow
