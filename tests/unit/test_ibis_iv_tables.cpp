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

// A linear buffer: pull-up and pull-down resistors that the driver switches, no clamp current,
// swept over the column's range beside the widest column's rail
CornerSweeps linear_buffer(double vddio, double r_up, double r_down, double widest = 3.6, double step = 0.05)
{
    CornerSweeps corner;
    corner.vddio = vddio;
    const auto x = sweep_points(column_range(vddio, widest, step));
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
    // A straight line needs only its two ends
    EXPECT_EQ(pulldown.voltage.size(), 2u);
}

// Rails 10% apart: every table reaches the widest column's -VDDIO and 2 VDDIO in every column
TEST(IbisTables, RowsSpanTheWidestColumnInEveryColumn)
{
    const CornerSweeps typ = linear_buffer(3.3, 25.0, 20.0);
    const CornerSweeps min = linear_buffer(3.0, 40.0, 30.0);
    const CornerSweeps max = linear_buffer(3.6, 15.0, 12.0);
    const IvResult result = iv_tables({&typ, &min, &max});
    for (const auto& table : result.tables) {
        SCOPED_TRACE(table.keyword);
        const bool clamp_below = table.keyword == "GND Clamp", clamp_above = table.keyword == "POWER Clamp";
        EXPECT_NEAR(table.voltage.front(), -3.6, 1e-9);
        EXPECT_NEAR(table.voltage.back(), clamp_below ? 3.3 : clamp_above ? 0.0 : 7.2, 1e-9);
        for (const auto& row : table.current)
            for (int c = 0; c < 3; ++c)
                EXPECT_FALSE(std::isnan(row[c])) << "column " << c;
    }
    // The min column's pull-up 3.6 V above its own rail, where its PAD lies at -4.2 V
    EXPECT_NEAR(ibis::table_current(result.tables[1], ibis::min, 7.2), -7.2 / 40.0, 1e-9);
    EXPECT_NEAR(ibis::table_current(result.tables[0], ibis::min, -3.6), -3.6 / 30.0, 1e-9);
}

TEST(IbisTables, SweepShortOfTheSpanFailsWithItsColumnAndVoltage)
{
    const CornerSweeps typ = linear_buffer(3.3, 25.0, 20.0);
    const CornerSweeps max = linear_buffer(3.6, 15.0, 12.0);
    // The min column swept over its own -VDDIO to 2 VDDIO only, as before the span
    CornerSweeps min = linear_buffer(3.0, 40.0, 30.0, 3.0);
    std::string message = error_of([&] { iv_tables({&typ, &min, &max}); });
    EXPECT_TRUE(has(message, "min column")) << message;
    EXPECT_TRUE(has(message, "-3 V, short of -4.2 V")) << message;

    // One step short at the top end of the typ column
    CornerSweeps cut = typ;
    for (auto* sweep : {&cut.high, &cut.low, &cut.tri}) {
        sweep->x.pop_back();
        sweep->y.pop_back();
    }
    message = error_of([&] { iv_tables({&cut, &max, &max}); });
    EXPECT_TRUE(has(message, "typ column")) << message;
    EXPECT_TRUE(has(message, "7.15 V, short of 7.2 V")) << message;
}

TEST(IbisSweep, ColumnRangeCoversBothReferences)
{
    const SweepRange tt = column_range(3.3, 3.6, 0.025);
    EXPECT_NEAR(tt.start, -3.9, 1e-12);
    EXPECT_NEAR(tt.stop, 7.2, 1e-12);
    const SweepRange widest = column_range(3.6, 3.6, 0.025);
    EXPECT_NEAR(widest.start, -3.6, 1e-12);
    EXPECT_NEAR(widest.stop, 7.2, 1e-12);
    EXPECT_THROW(column_range(3.7, 3.6, 0.025), InputError);
    const ibis::Sweep part = within({{-1.0, 0.0, 1.0, 2.0}, {1, 2, 3, 4}}, 0.0, 1.0);
    EXPECT_EQ(part.x, (std::vector<double>{0.0, 1.0}));
    EXPECT_EQ(part.y, (std::vector<double>{2, 3}));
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
