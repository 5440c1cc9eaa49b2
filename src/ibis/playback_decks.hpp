#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "check/playback.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "ibis/model.hpp"

namespace ixems::ibis {

struct PlaybackDecks {
    std::string transistor, playback;
};

// Both decks drive the same edges: the input rises at first_edge and falls at second_edge, ns
struct LoadTiming {
    double first_edge, second_edge, stop, ramp, step, max_step;
};
// The edges lie half an IBIS V-t window apart (window_ns at pace 1, the [[ibis]] entry's), so a
// model whose edges take longer to settle is played back on its own spacing
LoadTiming load_timing(double pace, double window_ns = 60.0);

// 33 ohm in series, a lossless 50 ohm line of 0.5 ns, and 5 pF at the far end (node far), switched
// onto PAD at 9 ns
std::string unseen_load(const std::string& pad_node);

// The 20%, 50% and 80% crossings of the far end on each edge, as measures rise_20 ... fall_80
std::string crossing_measures(double vdd, const LoadTiming& timing, std::vector<std::string>& expects);

deck::Deck transistor_load_deck(const PlaybackDecks& decks, const deck::CellContext& context,
                                const std::map<std::string, int>& levels, const std::string& data,
                                const std::string& pad, const LoadTiming& timing, const std::string& name);

// The driver states whose tables the playback deck holds at DC: high, low and tri
const std::array<std::string, 3>& held_states();

// The [Model] as read back from the written file, its Ku and Kd solved from the file's waveforms:
// one deck drives the unseen load (NAME_load), the other holds each driver state's tables at DC
// and sweeps them over dc_points (NAME_dc), read as dc_STATE_K, the current into PAD at the K-th point
struct PlaybackPair {
    deck::Deck load, dc;
};
PlaybackPair playback_decks(const PlaybackDecks& decks, const ibis::Model& model, ibis::Column column,
                            const LoadTiming& timing, const std::vector<double>& dc_points, const std::string& name);

// The PAD voltages of the rows of the tables that a state's current sums (the driver's own table
// and both clamps), rail-referenced tables turned into PAD voltages at the column's rail, and the
// span that every one of those tables covers
struct StateRows {
    std::vector<double> rows;   // rising
    double from = 0, to = 0;    // V
};
StateRows row_voltages(const ibis::Model& model, ibis::Column column, const std::string& state);

// The points of the transistor's sweep that lie inside the span and on no row, with the playback's
// current at each, and the count of points beyond the span
struct Between {
    std::vector<check::CurrentPoint> points;
    std::size_t outside = 0;
};
Between between_rows(const ibis::Sweep& transistor, const std::map<std::string, double>& played,
                     const std::string& state, const StateRows& rows);

// The IBIS table that a held state's DC point holds against the transistor: the pull-up when high, the
// pull-down when low, and when tri-stated the ground clamp below the rail and the power clamp at and above it
std::string iv_class(const std::string& state, double voltage, double vddio);
// The figures of one column's playback, told apart for the report: each I-V point gets its table
void classify_playback(std::vector<check::Figure>& figures, const std::string& corner, const std::string& model,
                       const std::string& state, double vddio);

// Each crossing in s from the input's 50% crossing of its edge; NaN where a run lacks it
std::vector<check::Crossing> crossings_of(const std::map<std::string, double>& played,
                                          const std::map<std::string, double>& transistor, const LoadTiming& timing);

}  // namespace ixems::ibis
