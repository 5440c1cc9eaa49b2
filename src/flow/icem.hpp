#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// ixems icem-networks: the sample's generated networks, written into their files
int write_networks(const Options& options, std::ostream& out);

// ixems icem: the generated networks fitted back, the supply-network model of each [[icem]] entry and
// the internal current of each [[deembedding]] entry
int build_icem(const Options& options, std::ostream& out);

}  // namespace ixems::flow
