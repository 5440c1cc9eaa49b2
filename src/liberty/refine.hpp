#pragma once

#include <cmath>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/arc_deck.hpp"
#include "liberty/table.hpp"

namespace ixems::liberty {

constexpr int kMaxPasses = 3;
constexpr double kHalfLimitPct = 2.5;     // refinement threshold, half the 5% limit
constexpr double kHalfLimitNs = 0.001;    // and half of 2 ps

std::vector<Point> grid_points(const std::vector<double>& slews, const std::vector<double>& loads);
std::vector<Point> centre_points(const std::vector<double>& slews, const std::vector<double>& loads);

// Midpoint error of linear interpolation estimated from the curvature of three neighbouring grid values
double curvature_error(const std::vector<double>& x, const std::vector<double>& f, std::size_t interval);

// Which axes a missed centre should gain a row or column on: each axis whose estimated
// interpolation error is at least half the larger of the two. Where one axis has only two points,
// observed (the centre's measured relative error) decides how much the other axis explains;
// when it is unknown, an axis of two points is split.
std::pair<bool, bool> axes_to_refine(const std::map<std::string, liberty::Table>& tables, const Point& centre,
                                     double observed = INFINITY);

}  // namespace ixems::liberty
