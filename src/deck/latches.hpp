#pragma once

#include <map>
#include <string>
#include <vector>

namespace ixems::deck {

// LATCH RECORD
// The latch and level-shifter nodes as a power-up transient leaves them, with a deck's own static levels
using LatchLevels = std::map<std::string, double>;

std::string latch_node(const std::string& node);   // the node in the instance xdut, as a deck reads it
// Each node, each after a space
std::string saved_latches(const std::vector<std::string>& nodes);
std::string saved_latches(const LatchLevels& latches);
std::string nodeset_text(const LatchLevels& latches);    // empty where there is no latch
// Each latch node's level at the operating point, printed as latch_K_op, whose names go into expects
std::string latch_op_measures(const LatchLevels& latches, std::vector<std::string>& expects);

}  // namespace ixems::deck
