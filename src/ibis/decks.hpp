#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "ibis/capacitance.hpp"
#include "ibis/model.hpp"
#include "ibis/sweep.hpp"
#include "ibis/waveform.hpp"

namespace ixems::ibis {

using deck::CellContext;

// The IBIS deck templates, read once
struct IbisDecks {
    std::string power_up, iv_sweep, dc_point, pad_ac, vt_fixture, pad_charge;
};
IbisDecks read_ibis_decks(const std::string& folder);   // the templates in the deck folder

double vddio_of(const CellContext& context);

// LATCH RECORD
// The DC and AC decks of a cell start their latch nodes from a power-up record of the same levels
deck::Deck power_up_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                         const std::string& pad, double pad_bias, const std::string& name);
ibis::LatchLevels read_latches(const CellContext& context, const std::map<std::string, double>& values);
// The latch levels that deck::latch_op_measures printed at the operating point
ibis::LatchLevels read_latch_ops(const ibis::LatchLevels& latches, const std::map<std::string, double>& values);

// I-V SWEEP
deck::Deck iv_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& pad, const ibis::LatchLevels& latches, const ibis::SweepRange& range,
                   const std::string& name);
// PAD current into the pad at each sweep point, or the reason the sweep failed
struct SweepReading {
    ibis::Sweep sweep;
    double widest = 0, widest_at = 0;   // A between the ramp's two directions, and the voltage there
    std::string problem;
};
SweepReading read_iv(const CellContext& context, const ibis::SweepRange& range, const ibis::LatchLevels& latches,
                     const std::map<std::string, double>& values);

// One operating point at a voltage, with the deck's latch record
deck::Deck dc_spot_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& pad, const ibis::LatchLevels& latches, double voltage,
                        const std::string& name);

// INPUT THRESHOLDS
// PAD ramped slowly up and then down in the input mode from the operating point at 0 V; the PAD
// level at IN's crossing of half its rail gives Vinh and Vinl
deck::Deck threshold_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                          const std::string& pad, const std::string& in_pin, const ibis::LatchLevels& latches,
                          const std::string& name);

// AC AT PAD
deck::Deck ac_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& pad, const ibis::LatchLevels& latches, const ibis::AcBand& band,
                   const std::string& name);

// V-T INTO A FIXTURE
deck::Deck vt_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& data, const std::string& pad, double r_fixture, double v_fixture,
                   const ibis::VtTiming& timing, const std::string& name);

// One rising edge into r_fixture to ground, PAD sampled from the input's 50% crossing as the
// V-t decks sample it, over the timing's window
deck::Deck vt_edge_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& data, const std::string& pad, double r_fixture,
                        const ibis::VtTiming& timing, const std::string& name);
// PAD in V against s from the input's 50% crossing; throws InputError naming a missing sample
ibis::Sweep read_edge(const ibis::VtTiming& timing, const std::map<std::string, double>& values);

// CHARGE OVER SWING AND THE CLAMP SPOTS
deck::Deck charge_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                       const std::string& pad, const ibis::ChargePlan& plan, const std::string& name);

}  // namespace ixems::ibis
