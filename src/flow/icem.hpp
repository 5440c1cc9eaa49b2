#pragma once

#include <map>
#include <ostream>
#include <string>

#include "config/sample.hpp"
#include "deck/plan.hpp"
#include "flow/arc.hpp"
#include "flow/setup.hpp"
#include "ibis/sweep.hpp"
#include "icem/network.hpp"

namespace ixems::flow {

// The cell's supply entry of a pin, with its rail and package lead; throws where the cell has none
const config::Supply& supply_of(const CellContext& context, const std::string& pin);

// SUPPLY AC DECKS
// What sits between the deck's board node and ground: a generated network or a written model, as a
// subcircuit of two pins from its file
deck::Deck subckt_ac_deck(const std::string& supply_ac, const std::string& file, const std::string& subckt,
                          const icem::SweepSpan& span, const std::string& name);

// A supply pair of the cell at one corner: the supply's lead from the board node, the return's lead to
// ground, every other supply at its rail through its own lead, the pins at the state's levels and the
// latches as the state's power-up left them; PAD is left open
deck::Deck pair_ac_deck(const std::string& supply_ac, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& pad, const std::string& supply, const std::string& ground,
                        const ibis::LatchLevels& latches, const icem::SweepSpan& span, const std::string& name);

// The sweep of a deck's values, which must hold the span's point count
icem::ZSweep read_ac(const icem::SweepSpan& span, const std::map<std::string, double>& values);

// ixems icem-networks: the sample's generated networks, written into their files
int write_networks(const Options& options, std::ostream& out);

// ixems icem: the generated networks fitted back, and the supply-network model of each [[icem]] entry
int build_icem(const Options& options, std::ostream& out);

}  // namespace ixems::flow
