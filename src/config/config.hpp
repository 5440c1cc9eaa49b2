#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"

namespace ixems::config {

// CORNERS
struct Corner {
    std::string name, section, twin;  // twin is empty when the kit ships no Liberty for the corner
    double temp_c, vccd, vddio;
    bool extrapolated;                // temperature outside the models' validated range
    std::vector<std::string> used_by;
    long line;
    double pace = 1.0;                // scales the settling wait between edges, 1 at tt
};

struct CornerFile {
    std::string path, model_file;
    double temp_min_c, temp_max_c;
    std::vector<Corner> corners;

    const Corner& corner(const std::string& name) const;
};

CornerFile read_corners(const std::string& path);

// CELLS
struct Supply {
    std::string pin, rail;  // rail is core, io or ground
    double r_pkg_ohm, l_pkg_nh;
};

struct Mode {
    std::string name, used_for;
    std::map<std::string, int> levels;
    std::vector<std::string> moving;
};

// Measured cost of simulating a cell's netlist, which ties the planner's count to time
struct Rate {
    bool known = false;
    double core_seconds_per_ns = 0, load_seconds = 0;
};

struct Cell {
    std::string name;
    Rate rate;
    long line;
    std::vector<Supply> supplies;
    std::vector<std::string> power_up, open_pins;
    std::vector<std::string> latch_nodes;   // inside the netlist; a DC or AC deck sets them from its power-up run
    std::string extracted;   // the extracted netlist that replaces the kit's closure, empty for the kit's own
    std::map<std::string, int> static_levels;
    std::vector<Mode> modes;
    std::string input_mode_pin;   // selects the input buffer; every arc from a bidirectional pin names it in its when

    const Mode& mode(const std::string& name) const;
    std::map<std::string, int> levels(const std::string& mode) const;  // static levels with the mode's overrides
};

struct CellList {
    std::string path, kit_spice, kit_liberty_pattern;
    std::vector<Cell> cells;

    const Cell& cell(const std::string& name) const;
    std::string kit_liberty(const std::string& cell, const std::string& twin) const;
};

CellList read_cells(const std::string& path);

double rail_voltage(const std::string& rail, const Corner& corner);  // core -> vccd, io -> vddio, ground -> 0

}  // namespace ixems::config
