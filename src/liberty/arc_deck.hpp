#pragma once

#include <array>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "liberty/kit.hpp"

namespace ixems::liberty {

using config::ArcSpec;
using config::SampleArc;
using deck::CellContext;

struct Point {
    double slew;                // ns, 20% to 80% of the input ramp
    double load;                // pF, lumped at the output pin
};
inline bool operator==(const Point& a, const Point& b) { return a.slew == b.slew && a.load == b.load; }
inline bool operator!=(const Point& a, const Point& b) { return !(a == b); }

// TABLE CLASSES
// The names of liberty::kTimingClasses, which also name each point's measures
extern const std::vector<std::string> kTableClasses;

// EDGE TIMING
// One transient a load walks its input transitions in turn after one power-up. Each edge waits
// for the output to settle from the one before; the wait grows with the load and with the
// corner's pace from the corner file.
struct WalkTiming {
    std::vector<double> first_edge, second_edge, end;   // ns, one entry per input transition
    double stop = 0;                                    // ns
};
double edge_spacing(double slew, double load, double pace);   // ns from one input edge to the next
WalkTiming walk_timing(const std::vector<double>& slews, double load, double pace);

// SETTLE CHECK
using deck::kSettleShare;

struct SettleLevels {
    double start, middle, end;          // V, just before each input edge of a point and at its end
};
// Empty when every level lies within share of the swing of its rail, else the reason with the voltages
std::string settle_problem(const SettleLevels& levels, bool starts_low, double swing, double share = kSettleShare);

// Measure names of one point, such as p3_cell_rise or p3_level_start
std::string measure_name(std::size_t index, const std::string& quantity);

// The settle levels of one point from a deck's values; a missing level is a problem
std::string point_settle_problem(const std::map<std::string, double>& values, std::size_t index, bool starts_low,
                                 double swing);

// ARC STATE
// An arc is run in its mode, so its when must hold the mode's own levels; its input transitions stay
// within the input pin's max_transition; and an arc from a bidirectional pin names the cell's
// input_mode_pin, since the kit times each state of the input buffer apart. Fails with the sample's line.
void check_arc_state(const config::Cell& cell, const SampleArc& entry,
                     const std::map<std::string, liberty::PinInfo>& kit_pins, const std::string& sample_path);

// ARC DECK
// Levels that differ from the mode's own, such as the side pin that a probe tries at its other level
using LevelOverrides = std::map<std::string, int>;

struct SavedStates;

struct ArcDeckInput {
    double pace = 1.0;
    LevelOverrides overrides;
    std::shared_ptr<const SavedStates> states;   // enable and disable arcs: where each edge starts
    std::string origin = "plan";                 // what added the decks, for the runs report; not in their text
};

// One transient a load, in the order the loads first appear in points; measure index i is points[i]
deck::Deck arc_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                    const std::string& deck_name, const ArcDeckInput& input = {});

// A positive-unate arc starts low and rises first; so does an enable arc, whose first enable
// drives PAD from the low rail to the high one
bool output_starts_low(const ArcSpec& arc);

// SAVED OPERATING POINTS
// The enable and disable arcs start each edge from a saved operating point of its direction's static
// levels, solved once a deck set: the driver off with OE_N high before an enable, on with OE_N low
// before a release. A power-up record of those levels gives the latch nodes, which the operating
// point takes as its nodeset, and every node of the netlist, PAD and the open pins is saved; each edge
// deck gives them back as .ic, so that its own operating point is the saved one and costs a few
// iterations, where a power-up before every edge cost an operating point and 10 ns of the extraction.
// A walk of enables cannot serve, since it leaves the driver's slow gate nodes partly charged. An edge
// of PAD rising (enable) or a low PAD released (disable, 0 to Z) is the rise direction, the other the
// fall direction.
enum class Edge { rise, fall };
const char* edge_name(Edge edge);
double without_sign_of_zero(double value);

struct SavedState {
    std::map<std::string, double> nodes;   // volts, by the name that ngspice prints (xdut.NODE, or a top node)
};
struct SavedStates {
    SavedState rise, fall;
    bool planned = false;   // not solved: a plan's decks say where the state goes
    const SavedState& of(Edge edge) const { return edge == Edge::rise ? rise : fall; }
};

bool starts_from_state(const ArcSpec& arc);   // an enable or a disable arc
// The nodes a saved state holds: every node of the netlist in the instance, the output and the open pins
std::vector<std::string> saved_nodes(const CellContext& context, const ArcSpec& arc);
// Latch levels of each direction, from a power-up record of the deck's static levels
struct StateLatches {
    std::map<std::string, double> rise, fall;
};
deck::Deck state_record_deck(const CellContext& context, const ArcSpec& arc, const std::string& deck_name,
                             const ArcDeckInput& input);
StateLatches read_state_record(const CellContext& context, const std::map<std::string, double>& values);
// The operating point of one direction's static levels, from its latch levels; every saved node is printed
deck::Deck state_op_deck(const CellContext& context, const ArcSpec& arc, Edge edge,
                         const std::map<std::string, double>& latches, const std::string& deck_name,
                         const ArcDeckInput& input);
// Throws InputError naming a missing node or a latch that left its recorded rail
SavedState read_state_op(const CellContext& context, const ArcSpec& arc, const std::map<std::string, double>& latches,
                         const std::map<std::string, double>& values);
// The .ic lines of a state; throws InputError naming the first saved node that it lacks
std::string initial_text(const CellContext& context, const ArcSpec& arc, const SavedState& state);

// EDGE TIMING OF A SAVED START
// ns from a saved start to the input edge. The enable's falling edge at cold took 66.6 s of one core
// with its edge at 1.5 ns, half of it in the quiet time before the edge, where ngspice's steps stay
// small, and 16.7 s with its edge at 0.6 ns, which moved cell_fall by 0.08%; a release reads its
// driven current 1 ns before its edge, so it starts later.
double state_edge(const ArcSpec& arc);
double state_edge_stop(const ArcSpec& arc, double slew, double load, double pace);   // ns, one edge's transient

// ENABLE DECK
// A tie of 1 ohm holds PAD at the rail opposite the coming level from the start and opens just before
// OE_N falls, so that only the holder (kHolderOhm to that rail) stays on PAD during the edge. A deck
// holds the edges of one direction, each in a transient of its own from the saved state.
bool is_enable(const ArcSpec& arc);
constexpr double kHolderOhm = 10e3;

// The walk timing of any kind of arc. An enable or disable arc's edges each have a transient of their
// own, so its first_edge and second_edge are the same time within them, and its stop is their
// simulated length in one direction added up.
WalkTiming walk_timing_of(const ArcSpec& arc, const std::vector<double>& slews, double load, double pace);

// Without a state in input.states (fresh), each transient solves its own operating point from the
// latch levels in fresh_latches, for the second simulation that holds the saved start
deck::Deck enable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                       const std::string& deck_name, const ArcDeckInput& input, Edge edge,
                       const std::map<std::string, double>* fresh_latches = nullptr);

// DISABLE DECK
// A disable arc is the driver letting go of PAD. A source holds PAD a tenth of the swing inside the
// rail that the driver drives it to, so the driver's current flows into the source, and the delay
// runs from OE_N's threshold to that current falling to the kit header's zstate_leak_threshold_pct
// of its value at the edge. The rise direction releases a low PAD (0 to Z, cell_rise), the fall
// direction a high one (1 to Z, cell_fall). The load stays on PAD beside the holder and changes
// nothing, as in the kit's tables.
bool is_disable(const ArcSpec& arc);
double release_share(const CellContext& context);   // of the driven current, where a release ends
constexpr double kHoldShare = 0.1;      // of the swing, the holder's offset inside the driven rail
double release_wait(double slew, double pace);   // ns from a release edge to the read of the released current

// pull_ohm 0 holds PAD by the source itself; a pull puts that resistance between them, for a second
// run of the same edges
deck::Deck disable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                        const std::string& deck_name, const ArcDeckInput& input, Edge edge, double pull_ohm = 0,
                        const std::map<std::string, double>* fresh_latches = nullptr);

// Empty when the driver's current before each release was settled and of the driven sense, and
// stayed below the release share after it; else the reason with the currents
std::string release_problem(const std::map<std::string, double>& values, std::size_t index, double share);

// The table classes that a deck of the arc measures: a disable arc has no transition on PAD
std::vector<std::string> table_classes(const ArcSpec& arc);

}  // namespace ixems::liberty
