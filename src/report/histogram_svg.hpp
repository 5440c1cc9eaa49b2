#pragma once

#include <string>
#include <vector>

#include "report/histogram.hpp"

namespace ixems::report {

struct SeriesBars {
    std::string label;   // the series and its count, such as "kit (35 points)"
    Histogram histogram;
};

// One panel of bars a series over the axis from -3 to +3 of the limit, with the underflow and overflow
// bins at its ends and the limit marked at -1 and +1, as a whole SVG document
std::string histogram_svg(const std::string& title, const std::vector<SeriesBars>& series);

}  // namespace ixems::report
