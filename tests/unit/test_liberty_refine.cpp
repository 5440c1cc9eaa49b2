#include <gtest/gtest.h>

#include "support.hpp"

#include <string>
#include <vector>

#include "config/error.hpp"
#include "liberty/refine.hpp"

using namespace ixems;

// REFINEMENT AXIS

namespace {

// f(s, l) on a 3 by 3 grid; the centre of the first cell is (0.5, 1.5)
liberty::Table grid(double (*f)(double, double))
{
    liberty::Table t;
    t.index_1 = {0.0, 1.0, 2.0};
    t.index_2 = {1.0, 2.0, 4.0};
    for (double s : t.index_1) {
        std::vector<double> row;
        for (double l : t.index_2)
            row.push_back(f(s, l));
        t.values.push_back(row);
    }
    return t;
}

}  // namespace

TEST(FlowRefinement, CurvedLoadAxisAlone)
{
    const auto t = grid([](double s, double l) { return 1.0 + 0.1 * s + 0.5 * l * l; });
    const auto axes = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5});
    EXPECT_FALSE(axes.first);
    EXPECT_TRUE(axes.second);
}

TEST(FlowRefinement, CurvedSlewAxisAlone)
{
    const auto t = grid([](double s, double l) { return 1.0 + 0.5 * s * s + 0.1 * l; });
    const auto axes = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5});
    EXPECT_TRUE(axes.first);
    EXPECT_FALSE(axes.second);
}

TEST(FlowRefinement, LargerCurvatureWinsInBothOrders)
{
    // slew curvature 4 times the load's: only slew; and the reverse: only load
    const auto slew_heavy = grid([](double s, double l) { return 10.0 + 2.0 * s * s + 0.5 * l * l / 4.0; });
    const auto load_heavy = grid([](double s, double l) { return 10.0 + 0.5 * s * s / 4.0 + 2.0 * l * l; });
    const auto first = liberty::axes_to_refine({{"cell_rise", slew_heavy}}, {0.5, 1.5});
    const auto second = liberty::axes_to_refine({{"cell_rise", load_heavy}}, {0.5, 1.5});
    EXPECT_TRUE(first.first);
    EXPECT_FALSE(first.second);
    EXPECT_FALSE(second.first);
    EXPECT_TRUE(second.second);
}

TEST(FlowRefinement, AxisOfTwoPointsSplitOnlyForWhatTheOtherLeaves)
{
    liberty::Table t;
    t.index_1 = {0.0, 1.0};
    t.index_2 = {1.0, 2.0, 4.0};
    t.values = {{1.0, 4.0, 16.0}, {1.1, 4.1, 16.1}};
    // With no measured miss, the axis of two points is split
    EXPECT_TRUE(liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5}).first);

    // The load curvature estimates 0.25 at the centre over a lookup of 2.55, about 9.8%
    const double load_estimate = 0.25 / 2.55;
    // A miss that the load axis explains splits the load axis alone
    const auto explained = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5}, load_estimate);
    EXPECT_FALSE(explained.first);
    EXPECT_TRUE(explained.second);
    // A miss four times larger leaves three quarters unexplained, so the slew axis is split too
    const auto larger = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5}, 4 * load_estimate);
    EXPECT_TRUE(larger.first);
    EXPECT_FALSE(larger.second);
    // Just either side of half the miss explained
    const auto under_half = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5}, 2.01 * load_estimate);
    EXPECT_TRUE(under_half.first);
    EXPECT_FALSE(under_half.second);
    const auto over_half = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 1.5}, 1.99 * load_estimate);
    EXPECT_FALSE(over_half.first);
    EXPECT_TRUE(over_half.second);
}

TEST(FlowRefinement, TwoByTwoSplitsBoth)
{
    liberty::Table t;
    t.index_1 = {0.0, 1.0};
    t.index_2 = {1.0, 4.0};
    t.values = {{1.0, 16.0}, {1.1, 16.1}};
    const auto axes = liberty::axes_to_refine({{"cell_rise", t}}, {0.5, 2.5}, 0.3);
    EXPECT_TRUE(axes.first);
    EXPECT_TRUE(axes.second);
}

TEST(FlowRefinement, CentreOutsideTheTableFails)
{
    const auto t = grid([](double s, double l) { return s + l; });
    EXPECT_THROW(liberty::axes_to_refine({{"cell_rise", t}}, {2.5, 1.5}), InputError);
}

TEST(FlowRefinement, SmallerAxisSplitFromHalfTheLarger)
{
    // quadratics give the exact curvature, so the slew estimate is 0.51 and then 0.49 of the load's
    const auto just_over = grid([](double s, double l) { return 10.0 + 0.51 * s * s + l * l; });
    const auto just_under = grid([](double s, double l) { return 10.0 + 0.49 * s * s + l * l; });
    const auto over = liberty::axes_to_refine({{"cell_rise", just_over}}, {0.5, 1.5});
    const auto under = liberty::axes_to_refine({{"cell_rise", just_under}}, {0.5, 1.5});
    EXPECT_TRUE(over.first);
    EXPECT_TRUE(over.second);
    EXPECT_FALSE(under.first);
    EXPECT_TRUE(under.second);
}
