#pragma once

#include <string>
#include <vector>


namespace ixems::config {

struct ArcSpec {
    std::string name;           // short name used in deck and measure names
    std::string cell, mode;
    std::string input_pin, output_pin;
    std::string timing_type, timing_sense, when;
    std::string data_pin;       // three_state_enable: the data input, switched while the driver is off
};

struct SampleArc {
    ArcSpec arc;
    std::vector<std::string> corners;
    std::vector<double> slews, loads;   // first-pass grid
    std::vector<std::string> side_pins; // pins that the when leaves free, each held at its slower level
    long line;
};

// A pad's logic that signoff cannot judge, checked by our own deck
struct SampleLogic {
    std::string cell, mode, data, pad, tie_high, tie_low;
    std::vector<std::string> corners;
    std::vector<std::string> walked;    // pins stepped through every state while PAD is tri-stated
    long line;
};

// One IBIS [Model] of a cell: its driven and tri-stated modes, and the corners of its columns
struct SampleIbis {
    std::string cell, model, mode, tri_state_mode, input_mode, data, enable, pad, input;
    std::string typ, min, max;              // corner names; a typ-only model has its typ corner in all three
    bool typ_only = false;                  // min and max are written NA
    std::string file;                       // the .ibs that holds it, CELL.ibs unless named
    double r_pkg_ohm = 0, l_pkg_nh = 0, c_pkg_pf = 0;   // package lead, user inputs
    long line;
};

// One direct run of an arc against one entry of the kit's own table
struct SampleKitPoint {
    std::string cell, arc, corner, table;   // arc: the name of an [[arc]] of the cell built at corner
    double slew = 0;                        // ns
    double kit_load = 0;                    // pF, the kit's index: the whole net capacitance
    long line;
};

struct Sample {
    std::string path;
    std::vector<SampleKitPoint> kit_points;
    std::vector<SampleArc> arcs;
    std::vector<SampleLogic> logic;
    std::vector<SampleIbis> ibis;
};

Sample read_sample(const std::string& path);

}  // namespace ixems::config
