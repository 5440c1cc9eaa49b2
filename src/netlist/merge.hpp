#pragma once

#include <array>
#include <string>
#include <utility>
#include <vector>

namespace ixems::netlist {

// One transistor instance as written, with its device name after any substitution
struct Transistor {
    std::string name, device;
    std::array<std::string, 4> nodes;                         // drain, gate, source, bulk
    std::vector<std::pair<std::string, std::string>> params;  // lower-case keys, in written order
    long line = 0;
};

// Transistors that one merged line replaces; members index the list given to merge_parallel
struct MergedGroup {
    std::vector<std::size_t> members;  // the first keeps its place in the netlist
    std::string text;
};

// Parallel transistors of one subcircuit: one model, one gate and bulk, one unordered pair of drain
// and source nodes and equal parameters but for ad, as, pd, ps and m become one line whose m is the
// sum of theirs, with each node's areas and perimeters summed (weighted by m) and divided by it.
// Only groups of two or more are returned. path names the file in errors.
std::vector<MergedGroup> merge_parallel(const std::vector<Transistor>& transistors, const std::string& path);

}  // namespace ixems::netlist
