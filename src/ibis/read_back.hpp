#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "ibis/model.hpp"

namespace ixems::ibis {

// One V-t and one I-V point of a model's typ column from a second simulation, apart from the
// decks that the model's tables come from
struct SecondRun {
    Sweep rising;              // into kFixtureOhm to ground, s from the input's 50% crossing, V at PAD
    double voltage = NAN;      // V at PAD of the operating point, driven low
    double current = NAN;      // A into PAD there
    double vddio = NAN;
    std::string problem;       // a failed run
};

// The model of that name in a written file, read back, against the second run: the typ [Rising
// Waveform] into kFixtureOhm to ground at the typ column's own 50% time, within kLevelShare of
// VDDIO, and the typ [Pulldown] at the operating point's voltage, within the I-V limit. Fast
// tables written under a slow [Model] miss the first by volts.
std::vector<check::Figure> read_back_figures(const std::string& name, const File& file, const std::string& model,
                                             const SecondRun& run);

}  // namespace ixems::ibis
