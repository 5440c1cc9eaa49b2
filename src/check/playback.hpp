#pragma once

#include <string>
#include <vector>

#include "check/figure.hpp"

namespace ixems::check {

// One threshold crossing at the far end of the unseen load, s from the input's crossing
struct Crossing {
    std::string what;           // "rise 20%", for example
    double played, transistor;
};

// The worst crossing error against the transistor run, each crossing allowed limit_pct of the
// transistor's time or limit_ps, whichever is larger; a crossing that either run lacks fails
Figure crossing_worst(const std::vector<Crossing>& crossings, double limit_pct, double limit_ps,
                      const std::string& label);

// The DC current into PAD at one voltage, A
struct CurrentPoint {
    double voltage, played, transistor;
};

// The worst current error, each point allowed limit_pct of the transistor's current or limit_ma; its
// points carry no table class, which the caller gives them
Figure current_worst(const std::vector<CurrentPoint>& points, double limit_pct, double limit_ma,
                     const std::string& label);

}  // namespace ixems::check
