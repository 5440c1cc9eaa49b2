#pragma once

#include <string>
#include <vector>

#include "check/figure.hpp"
#include "liberty/kit.hpp"

namespace ixems::check {

struct KitMedian {
    std::vector<Figure> by_class;  // one figure per table class present in both arcs
    std::vector<std::string> skipped;  // kit points outside our table, which are not compared
};

// Median of |ours - kit| / |kit| in percent at every kit grid point inside our table, with our
// table looked up there by the bilinear lookup that OpenSTA uses. The kit's straight line across
// its own coarse intervals is never compared with our points.
KitMedian kit_median(const liberty::Arc& ours, const liberty::Arc& kit, double limit_pct, const std::string& label);

// One direct run against one entry of the kit's table: |ours - kit| / |kit| in percent, within
// limit_pct; a missing value on either side fails
Figure kit_point(double ours, double kit, double limit_pct, const std::string& label, const std::string& where);

}  // namespace ixems::check
