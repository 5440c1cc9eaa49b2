#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>


namespace ixems::config {

struct ArcSpec {
    std::string name;           // short name used in deck and measure names
    std::string cell, mode;
    std::string input_pin, output_pin;
    std::string timing_type, timing_sense, when;
    std::string data_pin;       // three_state_enable: the data input, switched while the driver is off
};

// The pin levels of a when that is a conjunction of pins and inverted pins, such as "!OE_N & DM[2]";
// any other form is refused
std::map<std::string, int> when_levels(const std::string& when);

// The entries of an input-transition axis up to the input pin's max_transition, in order (the kit's PAD
// to IN axis runs to 1,500 ns ramps, past PAD's 25 ns)
std::vector<double> within_transition(const std::vector<double>& axis, double max_transition);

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
    // The column's corner, typ 0, min 1, max 2; a column is run only where an earlier one has
    // another corner, so a typ-only model runs its typ corner once
    const std::string& corner(int column) const { return column == 0 ? typ : column == 1 ? min : max; }
    bool repeats(int column) const
    {
        for (int earlier = 0; earlier < column; ++earlier)
            if (corner(earlier) == corner(column))
                return true;
        return false;
    }
    std::string file;                       // the .ibs that holds it, CELL.ibs unless named
    // ns that each V-t edge is sampled for at pace 1, long enough for PAD to settle. Into 50 ohm to
    // ground at tt the fast rising edge reached 1.16 V by 6 ns and then crept to 1.431 V by 149 ns
    // (1.368 V at 50 ns, 1.409 V at 80 ns) as a slow pull-up segment turned on, so the default
    // holds that tail: 90 ns at the slowest pace
    double vt_window_ns = 60.0;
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

// ICEM SUPPLY NETWORKS
// One driver state of a cell, in which each supply pair is swept
struct IcemState {
    std::string name, mode;
    int data_level = 0;                     // the data input's level, which the mode leaves moving
};

// The supply pairs of a cell, each swept through its package leads with every other supply on its own
// lead, at each corner and driver state
struct SampleIcem {
    std::string cell, data, pad;
    std::vector<std::string> corners;
    std::vector<std::pair<std::string, std::string>> pairs;   // supply pin and its return
    std::vector<IcemState> states;
    double f_start = 1e6, f_stop = 2e10;   // Hz
    int per_decade = 20;
    long line;
};

// A series R, L and C, or R and L, or R and C, that IXEMS writes as a subcircuit of two pins, to be
// fitted back in its own form
struct SampleNetwork {
    std::string name, file;                 // the file that ixems icem-networks writes
    double r = 0, l = 0, c = 0;             // ohm, H, F; 0 where the network has no L or no C
    int per_decade = 20;                    // swept three decades either side of its characteristic frequency
    long line;
};

// A bank of pads switching through Z1, Z2 and the sense resistor, or an ideal current source in its
// place, whose internal current is de-embedded from the external one
struct SampleDeembedding {
    std::string name;
    std::string z1, z2;                     // [[network]] names: the package and board path, the on-die network
    // A bank of pads
    std::string cell, corner, mode, data, pad, supply;
    int pads = 0;                           // 0 for an ideal source
    double load = 0;                        // F on each PAD
    std::string ibis_sample, ibis_model;    // whose V-t decks give one pad's VDDIO peak
    // An ideal source: a trapezoid of this peak, edge and width, once a period
    double source_peak = 0, source_edge = 0, source_width = 0;   // A, s, s
    double period = 20e-9;                  // s
    int periods = 3;                        // simulated after the first edge; the first is the start-up's
    double bandwidth = 5e9;                 // Hz, of the comparison
    double step = 50e-12;                   // s, the resampling step and the transient's largest step
    long line;
    bool is_bank() const { return pads > 0; }
};

struct Sample {
    std::string path;
    std::vector<SampleKitPoint> kit_points;
    std::vector<SampleArc> arcs;
    std::vector<SampleLogic> logic;
    std::vector<SampleIbis> ibis;
    std::vector<SampleIcem> icem;
    std::vector<SampleNetwork> networks;
    std::vector<SampleDeembedding> deembedding;
};

Sample read_sample(const std::string& path);

// ixems corners: the corners of the corner file that the sample's arcs or IBIS columns use, one a line,
// in the corner file's order
int list_corners(const std::string& corners_path, const std::string& sample_path, std::ostream& out);

}  // namespace ixems::config
