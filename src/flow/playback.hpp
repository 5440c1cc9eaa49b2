#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// ixems playback: every [Model] of the written file at every column (or at --corner only), against
// the transistor netlist: the crossings into the unseen load and the DC current between table rows
int play_back(const Options& options, std::ostream& out);

}  // namespace ixems::flow
