#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// Writes BUILD/netlist/CELL.lvs.spice for every cell characterised on an extraction, and prints the cell names
int lvs_schematics(const Options& options, std::ostream& out, std::ostream& log);

int plan(const Options& options, std::ostream& out);
int characterise(const Options& options, std::ostream& out);

}  // namespace ixems::flow
