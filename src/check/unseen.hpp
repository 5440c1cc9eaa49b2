#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "liberty/kit.hpp"

namespace ixems::check {

// Limits of our tables against the direct runs, in percent and in ps
constexpr double kUnseenLimitPct = 5.0;
constexpr double kUnseenLimitPs = 2.0;

struct Point {
    double slew, load;
};

// One third into the first and the last interval of each axis, both axes at once
std::vector<Point> unseen_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

// Throws naming the point when an unseen point equals a refinement point (relative 1e-9)
void assert_not_refinement(const std::vector<Point>& unseen, const std::vector<Point>& refinement);

struct Direct {
    Point at;
    std::map<std::string, double> values;  // class to directly simulated value (ns)
};

// RUNS NOT MADE
// The unseen decks of an arc that the check leaves before its direct runs, on the grid that its record
// gives, recorded as not run with the reason
void record_unseen_unrun(const deck::CellContext& context, const config::SampleArc& entry, const std::string& build,
                         double bound_ns, const std::string& reason);
// The unseen points of the sample's first grid that refinement moved away, recorded as not run
void record_moved_unseen(const deck::CellContext& context, const config::SampleArc& entry,
                         const std::vector<Point>& points, const std::string& build, double bound_ns);

std::vector<Figure> unseen_worst(const liberty::Arc& table_arc, const std::vector<Direct>& runs, double limit_pct,
                                 double limit_ps, const std::string& label);

}  // namespace ixems::check
