#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/sweep.hpp"

using ixems::InputError;
using namespace ixems::ibis;
using namespace ixems::test;
namespace ibis = ixems::ibis;

TEST(FlowIbisLatch, JustInsideTheBandPassesJustOutsideFails)
{
    const LatchLevels record{{"a", 3.3}, {"b", 0.0}};
    EXPECT_EQ(latch_problem(record, {{"a", 3.3 - 0.329}, {"b", 0.0}}, {{"a", 3.3}, {"b", 0.329}}, 3.3), "");
    const std::string low = latch_problem(record, {{"a", 3.3 - 0.331}, {"b", 0.0}}, {{"a", 3.3}, {"b", 0.0}}, 3.3);
    EXPECT_TRUE(has(low, "latch node a")) << low;
    const std::string high = latch_problem(record, {{"a", 3.3}, {"b", 0.0}}, {{"a", 3.3}, {"b", 0.331}}, 3.3);
    EXPECT_TRUE(has(high, "latch node b")) << high;
}

TEST(FlowIbisLatch, MissingRangeFails)
{
    EXPECT_TRUE(has(latch_problem({{"a", 3.3}}, {}, {}, 3.3), "has no range"));
    EXPECT_THROW(latch_problem({{"a", 3.3}}, {{"a", 3.3}}, {{"a", 3.3}}, 0.0), InputError);
}

TEST(FlowIbisSweep, RangeIsMinusRailToTwiceTheRail)
{
    const auto points = sweep_points(iv_range(3.3, 0.025));
    ASSERT_EQ(points.size(), 397u);
    EXPECT_DOUBLE_EQ(points.front(), -3.3);
    EXPECT_NEAR(points.back(), 6.6, 1e-12);
    EXPECT_THROW(sweep_points({0.0, 1.0, 0.3}), InputError);
    EXPECT_THROW(iv_range(0.0, 0.025), InputError);
}

TEST(FlowIbisSweep, RampTimesFollowEachDirection)
{
    const RampTimes times = ramp_times({-3.3, 0.0, 6.6}, -3.3, 6.6, {1000.0, 2.0});
    EXPECT_DOUBLE_EQ(times.stop, 2000.0);
    EXPECT_DOUBLE_EQ(times.up.at(0), 0.0);
    EXPECT_NEAR(times.up.at(1), 1000.0 / 3, 1e-9);
    EXPECT_NEAR(times.down.at(1), 2000.0 - 1000.0 / 3, 1e-9);
    EXPECT_DOUBLE_EQ(times.up.at(2), 1000.0);
    EXPECT_DOUBLE_EQ(times.down.at(2), 1000.0);
    EXPECT_DOUBLE_EQ(times.down.at(0), 2000.0);
    EXPECT_THROW(ramp_times({7.0}, -3.3, 6.6, {1000.0, 2.0}), InputError);
    EXPECT_THROW(ramp_times({0.0}, 1.0, 1.0, {1000.0, 2.0}), InputError);
    EXPECT_THROW(ramp_times({0.0}, -1.0, 1.0, {0.0, 2.0}), InputError);
}

TEST(FlowIbisSweep, WidestGapBetweenDirectionsIsNamedInBothOrders)
{
    const std::vector<double> levels{0.0, 1.0};
    const auto first = ramp_mean(levels, {0.0, 0.0}, {2e-3, 1e-3});
    EXPECT_EQ(first.problem, "");
    EXPECT_DOUBLE_EQ(first.widest, 2e-3);
    EXPECT_DOUBLE_EQ(first.widest_at, 0.0);
    EXPECT_DOUBLE_EQ(first.mean.y.at(0), 1e-3);
    const auto second = ramp_mean(levels, {0.0, 0.0}, {1e-3, 2e-3});
    EXPECT_DOUBLE_EQ(second.widest, 2e-3);
    EXPECT_DOUBLE_EQ(second.widest_at, 1.0);
}

TEST(FlowIbisSweep, MissingDirectionOrNumberFails)
{
    EXPECT_THROW(ramp_mean({0.0, 1.0}, {0.0, 0.0}, {0.0}), InputError);
    EXPECT_TRUE(has(ramp_mean({0.0}, {NAN}, {0.0}).problem, "not a number"));
}
