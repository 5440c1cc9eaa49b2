#pragma once

#include <future>
#include <iosfwd>
#include <map>
#include <memory>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "deck/plan.hpp"
#include "engine/pool.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/writer.hpp"

namespace ixems::liberty {

// PIN CAPACITANCE
// One transient a cell and corner takes every input pin that the kit gives a capacitance, in turn,
// from its held level to the other rail of its own domain and back, with every other pin held in
// the mode below after the power-up. The charge that the pin's source delivers over each edge,
// less the steady current before and after it, over the swing is the pin's capacitance.
inline const std::string kCapacitanceMode = "tri_state";

constexpr double kChargeFirstEdge = 10.0;   // ns, after the power-up sequence
constexpr double kChargeRamp = 0.3;         // ns, 0 to 100% of the swing
constexpr double kChargeSettle = 3.5;       // ns at pace 1 from the end of the ramp to the end of the window
constexpr double kChargeLead = 0.1;         // ns before the edge where the window starts
constexpr double kChargeGap = 0.1;          // ns from the end of one window to the start of the next
constexpr double kChargeRest = 0.5;         // ns over which a steady current is averaged

// The steady current before an edge is the mean over kChargeRest before its window, and the one after
// it the mean over the window's last kChargeRest. The charge of that last span may differ from that of
// the span before it by no more than this share of the edge's charge, or the edge has not settled.
constexpr double kSettledShare = 0.05;

// Rise and fall are written apart when they differ by more than this share of their mean
constexpr double kSplitShare = 0.05;

// Input pins of the cell's ports with a kit capacitance, supplies and inouts left out; the power-up
// pins come last, in reverse order, so that the others are measured with the cell powered as usual
std::vector<std::string> capacitance_pins(const CellContext& context);

struct ChargeEdge {
    double start;     // ns, where the ramp begins
    bool rising;
    double from, to;  // ns, the window of the integral
};
struct PinCharge {
    std::string pin;
    double swing;     // V, the pin's related power rail
    int level;        // held level, 0 or 1, from which the first edge leaves
    ChargeEdge first, second;
};
// Each edge's window settles for kChargeSettle times the corner's pace
std::vector<PinCharge> charge_plan(const CellContext& context, const std::vector<std::string>& pins);
double charge_stop(const std::vector<PinCharge>& plan);   // ns

std::string charge_measure(const std::string& pin, const std::string& quantity, bool rising);

deck::Deck pin_charge_deck(const CellContext& context, const std::string& template_text, const std::string& deck_name);

struct PinCapacitance {
    std::string pin;
    double swing = 0;      // V
    double rise = 0;       // pF
    double fall = 0;       // pF
};
struct CapacitanceReading {
    std::vector<PinCapacitance> pins;
    std::vector<std::string> problems;   // a missing measure, an unsettled current or a capacitance not above 0
};
CapacitanceReading read_pin_capacitance(const std::vector<PinCharge>& plan, const std::map<std::string, double>& values);
CapacitanceReading read_pin_capacitance(const std::vector<PinCharge>& plan, const engine::Outcome& outcome);

// CHARGE RUN BESIDE THE ARCS
// The charge deck of each cell and corner runs on a worker of its own beside the arcs' stages: run
// after them, alone, it was the last three minutes of the cold corner on one worker
struct PinChargeRun {
    std::vector<std::pair<std::string, std::string>> keys;   // corner, cell
    std::vector<std::vector<PinCharge>> plans;
    std::shared_ptr<std::ostringstream> progress;
    std::future<std::vector<engine::Outcome>> outcomes;
};
// One deck for each context, in a pool of one worker under pool.run_root/charge
PinChargeRun start_charges(const std::vector<const CellContext*>& contexts, const std::string& template_text,
                        engine::Cache& cache, engine::PoolOptions pool);
// The readings by (corner, cell), once the run has ended; its progress lines go to out
std::map<std::pair<std::string, std::string>, CapacitanceReading> finish_charges(PinChargeRun& run, std::ostream& out,
                                                                               int& simulated, int& cached);

// What the library writes: capacitance, the mean of rise and fall, and both apart when they differ
struct WrittenCapacitance {
    double capacitance = 0;
    std::optional<double> rise, fall;
};
WrittenCapacitance written_capacitance(double rise, double fall);
void apply_capacitance(liberty::CellModel& model, const std::vector<PinCapacitance>& pins);

// Empty when measured lies within share of expected, else the reason with both figures
std::string capacitance_problem(double measured, double expected, double share);

// One entry a pin of build/lib/CORNER/pin_capacitance.json, beside the kit's figure at the corner's
// twin, or a note that the kit ships none at that corner together with its figure at tt
struct KitCapacitance {
    std::string twin;                            // empty where the kit ships no Liberty
    std::map<std::string, liberty::PinInfo> pins;
    std::string reference_twin;                  // the twin whose figures stand beside a corner without one
    std::map<std::string, liberty::PinInfo> reference;
};
nlohmann::json capacitance_record(const std::string& cell, const std::string& corner,
                                  const std::vector<PinCapacitance>& pins, const KitCapacitance& kit,
                                  const std::map<std::string, std::string>& domains);
// One entry of that record as characterise prints it; the stream keeps the precision set here
void print_capacitance(const nlohmann::json& item, const std::string& corner, std::ostream& out);

}  // namespace ixems::liberty
