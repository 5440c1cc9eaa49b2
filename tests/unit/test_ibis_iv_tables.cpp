#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/lookup.hpp"
#include "ibis/sweep.hpp"

using ixems::InputError;
using namespace ixems::ibis;
using namespace ixems::test;
namespace ibis = ixems::ibis;

namespace {

ibis::Sweep line(const std::vector<double>& x, double slope, double offset)
{
    ibis::Sweep sweep;
    sweep.x = x;
    for (double v : x)
        sweep.y.push_back(slope * v + offset);
    return sweep;
}

// A linear buffer: pull-up and pull-down resistors that the driver switches, no clamp current
CornerSweeps linear_buffer(double vddio, double r_up, double r_down, double step = 0.05)
{
    CornerSweeps corner;
    corner.vddio = vddio;
    const auto x = sweep_points(iv_range(vddio, step));
    corner.tri = line(x, 0.0, 0.0);
    corner.high = line(x, 1.0 / r_up, -vddio / r_up);   // (V - VDDIO) / R into the pad
    corner.low = line(x, 1.0 / r_down, 0.0);
    return corner;
}

}  // namespace

TEST(FlowIbisInterpolate, OffGridLastIntervalAndOutside)
{
    const ibis::Sweep sweep{{0.0, 1.0, 3.0}, {1.0, 3.0, 4.0}};
    EXPECT_DOUBLE_EQ(ibis::interpolate(sweep, 0.25), 1.5);
    EXPECT_DOUBLE_EQ(ibis::interpolate(sweep, 2.5), 3.75);   // last interval
    EXPECT_DOUBLE_EQ(ibis::interpolate(sweep, 3.0), 4.0);
    EXPECT_TRUE(std::isnan(ibis::interpolate(sweep, 3.1)));
    EXPECT_TRUE(std::isnan(ibis::interpolate(sweep, -0.1)));
    EXPECT_THROW(ibis::interpolate({{0.0}, {1.0}}, 0.0), InputError);
}

TEST(FlowIbisTables, PullupIsReferencedToEachColumnsOwnRail)
{
    const CornerSweeps typ = linear_buffer(3.3, 25.0, 20.0);
    const CornerSweeps min = linear_buffer(3.0, 40.0, 30.0);
    const CornerSweeps max = linear_buffer(3.6, 15.0, 12.0);
    const IvResult result = iv_tables({&typ, &min, &max});
    ASSERT_EQ(result.tables.size(), 4u);
    const ibis::IvTable& pulldown = result.tables[0];
    const ibis::IvTable& pullup = result.tables[1];
    EXPECT_EQ(pullup.keyword, "Pullup");

    // One volt below each rail, the pull-up sources 1 V over its own resistance
    EXPECT_NEAR(ibis::table_current(pullup, ibis::typ, 1.0), -1.0 / 25.0, 1e-9);
    EXPECT_NEAR(ibis::table_current(pullup, ibis::min, 1.0), -1.0 / 40.0, 1e-9);
    EXPECT_NEAR(ibis::table_current(pullup, ibis::max, 1.0), -1.0 / 15.0, 1e-9);
    EXPECT_NEAR(ibis::table_current(pulldown, ibis::max, 1.0), 1.0 / 12.0, 1e-9);
    // A straight line needs only its two ends and the ends of the narrower min column
    EXPECT_EQ(pulldown.voltage.size(), 4u);
    // The min column was swept only from -3.0 V
    EXPECT_TRUE(std::isnan(pulldown.current.front()[ibis::min]));
}

TEST(FlowIbisTables, SettledLevelsOfALinearBufferByHand)
{
    const CornerSweeps typ = linear_buffer(3.3, 25.0, 20.0);
    const CornerSweeps min = linear_buffer(3.0, 40.0, 30.0);
    const CornerSweeps max = linear_buffer(3.6, 15.0, 12.0);
    ibis::Model model;
    model.name = "linear";
    model.iv = iv_tables({&typ, &min, &max}).tables;

    // Pull-up of 25 ohm into 50 ohm to ground: 3.3 V * 50 / 75
    EXPECT_NEAR(settled_level(model, ibis::typ, true, 50.0, 0.0, 3.3), 2.2, 1e-6);
    // Pull-down of 30 ohm into 50 ohm to 3.0 V: 3.0 V * 30 / 80
    EXPECT_NEAR(settled_level(model, ibis::min, false, 50.0, 3.0, 3.0), 1.125, 1e-6);

    // With the pull-up written against ground instead of the rail, the tables give no settled level at all
    ibis::Model wrong = model;
    for (auto& table : wrong.iv)
        if (table.keyword == "Pullup")
            for (double& v : table.voltage)
                v = 3.3 - v;
    for (auto& table : wrong.iv)
        if (table.keyword == "Pullup") {
            std::reverse(table.voltage.begin(), table.voltage.end());
            std::reverse(table.current.begin(), table.current.end());
        }
    EXPECT_THROW(settled_level(wrong, ibis::typ, true, 50.0, 0.0, 3.3), InputError);
}
