#pragma once

#include <array>
#include <string>
#include <vector>

namespace ixems::ibis {

// typ, min and max, in that order, as IBIS writes its columns. A value that a column lacks
// (outside that corner's sweep) is NaN and is written as NA.
enum Column { typ = 0, min = 1, max = 2 };
using Triple = std::array<double, 3>;

// Dense results of one run, before row placement
struct Sweep {
    std::vector<double> x;   // V for an I-V sweep, s for a waveform, rising
    std::vector<double> y;   // A into the pad, or V at the pad
};

// [Pulldown], [Pullup], [GND Clamp] or [POWER Clamp]: voltage column in V (for [Pullup] and
// [POWER Clamp] the rail minus the pad voltage), currents in A, positive into the pad
struct IvTable {
    std::string keyword;                 // "Pulldown", "Pullup", "GND Clamp" or "POWER Clamp"
    std::vector<double> voltage;
    std::vector<Triple> current;
};

// [Rising Waveform] or [Falling Waveform] into one fixture; time in s from the input's 50% crossing
struct Waveform {
    std::string keyword;                 // "Rising Waveform" or "Falling Waveform"
    double r_fixture = 50.0;             // ohm
    Triple v_fixture{};                  // V, each column's own rail (0 for a fixture to ground)
    std::vector<double> time;
    std::vector<Triple> voltage;
};

// [Ramp]: 20% to 80% of the swing into r_load, as dV and dt for each column
struct Ramp {
    Triple dv_rise{}, dt_rise{}, dv_fall{}, dt_fall{};   // V and s
    double r_load = 50.0;                                 // ohm
};

struct Model {
    std::string name;
    std::string model_type = "I/O";
    std::string polarity = "Non-Inverting";
    std::string enable = "Active-Low";
    double vinl = 0, vinh = 0;           // V, typ only
    double vmeas = 0;                    // V
    double cref = 0;                     // F
    double rref = 50.0;                  // ohm
    double vref = 0;                     // V
    Triple c_comp{};                     // F
    Triple voltage_range{};              // V
    Triple temperature_range{};          // C
    std::vector<IvTable> iv;             // in the order written
    Ramp ramp;
    std::vector<Waveform> waveforms;     // in the order written
};

struct Pin {
    std::string name, signal, model;     // model: a [Model] name, POWER, GND or NC
};

struct Component {
    std::string name;
    std::string manufacturer;
    Triple r_pkg{}, l_pkg{}, c_pkg{};    // ohm, H, F
    std::vector<Pin> pins;
};

struct File {
    std::string ibis_version = "5.0";
    std::string file_name;               // lower case, as IBIS requires
    std::string file_rev = "1.0";
    std::string date;
    std::string source;
    std::vector<std::string> notes;      // lines of [Notes]; an extrapolated corner says so here
    std::vector<Component> components;
    std::vector<Model> models;
    bool typ_only = false;               // the cold run: a typ column and NA in min and max
};

}  // namespace ixems::ibis
