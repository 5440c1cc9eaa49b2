#pragma once

#include <map>
#include <string>

#include "config/config.hpp"
#include "deck/cell.hpp"
#include "deck/latches.hpp"
#include "deck/plan.hpp"
#include "icem/network.hpp"

namespace ixems::icem {

// The cell's supply entry of a pin, with its rail and package lead; throws where the cell has none
const config::Supply& supply_of(const deck::CellContext& context, const std::string& pin);

// SUPPLY AC DECKS
// What sits between the deck's board node and ground: a generated network or a written model, as a
// subcircuit of two pins from its file
deck::Deck subckt_ac_deck(const std::string& supply_ac, const std::string& file, const std::string& subckt,
                          const SweepSpan& span, const std::string& name);

// A supply pair of the cell at one corner: the supply's lead from the board node, the return's lead to
// ground, every other supply at its rail through its own lead, the pins at the state's levels and the
// latches as the state's power-up left them; PAD is left open
deck::Deck pair_ac_deck(const std::string& supply_ac, const deck::CellContext& context,
                        const std::map<std::string, int>& levels, const std::string& pad, const std::string& supply,
                        const std::string& ground, const deck::LatchLevels& latches, const SweepSpan& span,
                        const std::string& name);

// The sweep of a deck's values, which must hold the span's point count
ZSweep read_ac(const SweepSpan& span, const std::map<std::string, double>& values);

}  // namespace ixems::icem
