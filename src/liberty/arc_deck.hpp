#pragma once

#include <array>
#include <map>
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

struct ArcDeckInput {
    double pace = 1.0;
    LevelOverrides overrides;
};

// One transient a load, in the order the loads first appear in points; measure index i is points[i]
deck::Deck arc_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                    const std::string& deck_name, const ArcDeckInput& input = {});

// A positive-unate arc starts low and rises first; so does an enable arc, whose first enable
// drives PAD from the low rail to the high one
bool output_starts_low(const ArcSpec& arc);

// ENABLE DECK
// An enable arc runs each edge in a transient of its own, so that the driver is enabled from its DC
// state with OE_N high, as after a long disable in a design: in a walk of enables and disables the
// driver's slow gate nodes were still partly charged from the edge before, and the falling
// transition came out 3% faster. A tie of 1 ohm holds PAD at the rail opposite the coming level
// from the start and opens just before OE_N falls, so that only the holder (kHolderOhm to that rail)
// stays on PAD during the edge. The first transient of a point drives PAD high, the second low.
bool is_enable(const ArcSpec& arc);
constexpr double kHolderOhm = 10e3;
struct EnableTiming {
    double untie, enable, stop;   // ns: the tie opens, OE_N starts to fall, the transient ends
};
EnableTiming enable_timing(double slew, double load, double pace);

// The walk timing of any kind of arc. An enable arc's edges each have a transient of their own, so its
// first_edge and second_edge are the same time within them, and its stop is their simulated length
// added up.
WalkTiming walk_timing_of(const ArcSpec& arc, const std::vector<double>& slews, double load, double pace);

deck::Deck enable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                       const std::string& deck_name, const ArcDeckInput& input = {});

// DISABLE DECK
// A disable arc is the driver letting go of PAD. A source holds PAD a tenth of the swing inside the
// rail that the driver drives it to, so the driver's current flows into the source, and the delay
// runs from OE_N's threshold to that current falling to a tenth of its value at the edge. Each input
// transition enables the driver twice, with OUT low and then high, and releases it after each: the
// first release is 0 to Z (cell_rise), the second 1 to Z (cell_fall). The load stays on PAD beside the
// holder and changes nothing, as in the kit's tables.
bool is_disable(const ArcSpec& arc);
constexpr double kReleaseShare = 0.1;   // of the driven current, where a release ends
constexpr double kHoldShare = 0.1;      // of the swing, the holder's offset inside the driven rail
struct DisableEvents {
    double enable, disable, change;     // ns: OE_N falls, OE_N rises, OUT and the holder move to the next level
};
struct DisableTiming {
    WalkTiming walk;                    // first_edge and second_edge: the two releases of each transition
    std::vector<std::array<DisableEvents, 2>> events;
};
DisableTiming disable_timing(const std::vector<double>& slews, double pace);
double release_wait(double slew, double pace);   // ns from a release edge to the read of the released current

// pull_ohm 0 holds PAD by the source itself; a pull puts that resistance between them, for a second
// run of the same edges
deck::Deck disable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                        const std::string& deck_name, const ArcDeckInput& input = {}, double pull_ohm = 0);

// Empty when the driver's current before each release was settled and of the driven sense, and
// stayed below the release share after it; else the reason with the currents
std::string release_problem(const std::map<std::string, double>& values, std::size_t index);

// The table classes that a deck of the arc measures: a disable arc has no transition on PAD
std::vector<std::string> table_classes(const ArcSpec& arc);

}  // namespace ixems::liberty
