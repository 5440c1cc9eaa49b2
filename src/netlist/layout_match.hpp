#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace ixems::netlist {

// LAYOUT MATCH TABLE
struct SizeEdit {
    std::string path;  // instance path from the cell to the device, "/" between names
    double w, l;       // drawn size, in the kit's own units
    long line;
};

struct NodeEdit {
    std::string subckt, instance;
    int terminal;  // 0-based among the instance's nodes
    std::string node, reason;
    long line;
};

struct LayoutMatch {
    std::string path, reason;
    std::vector<SizeEdit> sizes;
    std::vector<NodeEdit> nodes;
};

LayoutMatch read_layout_match(const std::string& path);

// The closure with the edits applied, for the extractor's layout match only and never simulated. A subckt that
// other instances share is copied as NAME__uK along an edited path, so the other instances keep the kit's sizes.
std::string lvs_schematic(const Prepared& closure, const LayoutMatch& edits);

}  // namespace ixems::netlist
