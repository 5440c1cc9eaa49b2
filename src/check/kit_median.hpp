#pragma once

#include <string>
#include <vector>

#include "check/figure.hpp"
#include "liberty/kit.hpp"

namespace ixems::check {

struct KitMedian {
    std::vector<Figure> by_class;  // one figure per table class present in both arcs
    std::vector<std::string> skipped;  // our entries outside the kit index range
};

// Median of |ours - kit| / |kit| in percent over our entries inside the kit table's range
KitMedian kit_median(const liberty::Arc& ours, const liberty::Arc& kit, double limit_pct, const std::string& label);

}  // namespace ixems::check
