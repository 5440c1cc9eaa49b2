#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// ixems kit-point: each [[kit_point]] of the sample (or of --corner) as one direct run of its arc on
// the prepared netlist, held against one entry of the kit's own table. The run takes the side
// levels and pace recorded with the written library, and the external load that the kit's index
// means: the index less the kit's own pin capacitance. A failed run fails its figure.
int run_kit_points(const Options& options, std::ostream& out);

}  // namespace ixems::flow
