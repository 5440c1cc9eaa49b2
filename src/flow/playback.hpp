#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "check/playback.hpp"
#include "deck/plan.hpp"
#include "flow/arc.hpp"
#include "ibis/model.hpp"

namespace ixems::flow {

struct Options;

struct PlaybackDecks {
    std::string transistor, playback;
};

// Both decks drive the same edges: the input rises at first_edge and falls at second_edge, ns
struct LoadTiming {
    double first_edge, second_edge, stop, ramp, step, max_step;
};
LoadTiming load_timing(double pace);

// 33 ohm in series, a lossless 50 ohm line of 0.5 ns, and 5 pF at the far end (node far), switched
// onto PAD at 9 ns
std::string unseen_load(const std::string& pad_node);

// The 20%, 50% and 80% crossings of the far end on each edge, as measures rise_20 ... fall_80
std::string crossing_measures(double vdd, const LoadTiming& timing, std::vector<std::string>& expects);

deck::Deck transistor_load_deck(const PlaybackDecks& decks, const CellContext& context,
                                const std::map<std::string, int>& levels, const std::string& data,
                                const std::string& pad, const LoadTiming& timing, const std::string& name);

// The [Model] as read back from the written file, its Ku and Kd solved from the file's waveforms
deck::Deck playback_load_deck(const PlaybackDecks& decks, const ibis::Model& model, ibis::Column column,
                              const LoadTiming& timing, const std::string& name);

// Each crossing in s from the input's 50% crossing of its edge; NaN where a run lacks it
std::vector<check::Crossing> crossings_of(const std::map<std::string, double>& played,
                                          const std::map<std::string, double>& transistor, const LoadTiming& timing);

// ixems playback: every [Model] of the written file at every column, against the transistor netlist
int play_back(const Options& options, std::ostream& out);

}  // namespace ixems::flow
