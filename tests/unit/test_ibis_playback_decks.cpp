#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/playback_decks.hpp"

using namespace ixems::ibis;
using namespace ixems::test;
using ixems::InputError;

TEST(FlowPlayback, UnseenLoadIsTheSpecifiedLine)
{
    const std::string load = unseen_load("pad");
    EXPECT_TRUE(has(load, "sconnect pad loaded connect 0 connect_switch\n")) << load;
    EXPECT_TRUE(has(load, "vconnect connect 0 pwl(0 0 9e-09 0 9.1e-09 1)\n"));
    EXPECT_TRUE(has(load, "rseries loaded near 33\n"));
    EXPECT_TRUE(has(load, "tline near 0 far 0 z0=50 td=0.5n\n"));
    EXPECT_TRUE(has(load, "cfar far 0 5p\n"));
}

TEST(FlowPlayback, CrossingsAreMeasuredAtTheFarEndAfterEachEdge)
{
    const LoadTiming timing = load_timing(1.0);
    EXPECT_DOUBLE_EQ(timing.first_edge, 14.0);
    EXPECT_DOUBLE_EQ(timing.second_edge, 44.0);
    std::vector<std::string> expects;
    const std::string text = crossing_measures(3.3, timing, expects);
    EXPECT_EQ(expects.size(), 6u);
    EXPECT_TRUE(has(text, "meas tran rise_20 when v(far)=0.66 rise=1 td=1.4e-08\n")) << text;
    EXPECT_TRUE(has(text, "meas tran fall_80 when v(far)=2.64 fall=1 td=4.4e-08\n")) << text;
    EXPECT_THROW(load_timing(0.0), InputError);
    // A model with a 200 ns window is played back 100 ns an edge at pace 1, 150 ns at pace 1.5
    EXPECT_DOUBLE_EQ(load_timing(1.0, 200.0).second_edge, 114.0);
    EXPECT_DOUBLE_EQ(load_timing(1.5, 200.0).stop, 16.0 + 300.0);
    EXPECT_THROW(load_timing(1.0, 0.0), InputError);
}

TEST(FlowPlayback, CrossingsCountFromTheInputMidpointAndAMissingOneIsNaN)
{
    const LoadTiming timing = load_timing(1.0);
    // The input crosses its midpoint half the ramp after each edge starts: 14.05 ns and 44.05 ns
    std::map<std::string, double> played{{"rise_20", 15.05e-9}, {"rise_50", 16.05e-9}, {"rise_80", 17.05e-9},
                                         {"fall_20", 47.05e-9}, {"fall_50", 46.05e-9}, {"fall_80", 45.05e-9}};
    auto transistor = played;
    transistor.erase("fall_50");
    const auto crossings = crossings_of(played, transistor, timing);
    ASSERT_EQ(crossings.size(), 6u);
    EXPECT_EQ(crossings[0].what, "rise 20%");
    EXPECT_NEAR(crossings[0].played, 1e-9, 1e-18);
    EXPECT_NEAR(crossings[5].played, 1e-9, 1e-18);   // fall 80%
    EXPECT_TRUE(std::isnan(crossings[4].transistor));   // fall 50%
}

// Rows of a [Model] whose tables all have different voltages; the pull-up and the power clamp are
// referenced to the rail
namespace {

ixems::ibis::Model rows_model()
{
    using ixems::ibis::IvTable;
    ixems::ibis::Model model;
    model.voltage_range = {3.3, 3.0, 3.6};
    auto table = [](const std::string& keyword, std::vector<double> voltage) {
        IvTable t;
        t.keyword = keyword;
        t.voltage = voltage;
        for (std::size_t k = 0; k < voltage.size(); ++k)
            t.current.push_back({0.001 * k, 0.001 * k, 0.001 * k});
        return t;
    };
    model.iv.push_back(table("Pulldown", {-3.3, 0.5, 6.6}));
    model.iv.push_back(table("Pullup", {-3.3, 0.3, 6.6}));
    model.iv.push_back(table("GND Clamp", {-3.3, -0.7, 3.3}));
    model.iv.push_back(table("POWER Clamp", {-3.3, -0.9, 0.0}));
    model.iv[0].current[0][1] = NAN;   // the min column lacks the first pull-down row
    return model;
}

}  // namespace

TEST(FlowPlayback, RowsOfEachStateInPadVoltage)
{
    const auto model = rows_model();
    // high: the pull-up at 3.3 - x and both clamps; the pull-down's rows are not summed
    const auto rows = row_voltages(model, ixems::ibis::typ, "high");
    const auto& high = rows.rows;
    EXPECT_DOUBLE_EQ(rows.from, -3.3);   // the clamps together from -3.3 to 6.6, and the pull-up too
    EXPECT_DOUBLE_EQ(rows.to, 6.6);
    const std::vector<double> expected{-3.3, -3.3, -0.7, 3.0, 3.3, 3.3, 4.2, 6.6, 6.6};
    ASSERT_EQ(high.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(high[k], expected[k], 1e-12) << k;
    const auto low = row_voltages(model, ixems::ibis::min, "low").rows;   // rail 3.0; NaN rows are no rows
    EXPECT_EQ(low.size(), 8u);
    EXPECT_DOUBLE_EQ(low.front(), -3.3);
    auto holds = [&](double v) {
        return std::any_of(low.begin(), low.end(), [&](double x) { return std::fabs(x - v) < 1e-12; });
    };
    EXPECT_TRUE(holds(0.5));
    EXPECT_TRUE(holds(3.9));    // 3.0 - (-0.9), at the min column's own rail
    EXPECT_FALSE(holds(2.7));   // 3.0 - 0.3: the pull-up's rows are not summed when low
    // the min column: the pull-down from 0.5 (its first row is NA) and the power clamp to 3.0 + 3.3
    const auto low_span = row_voltages(model, ixems::ibis::min, "low");
    EXPECT_DOUBLE_EQ(low_span.from, 0.5);
    EXPECT_DOUBLE_EQ(low_span.to, 6.3);
    const auto tri = row_voltages(model, ixems::ibis::min, "tri");
    EXPECT_DOUBLE_EQ(tri.from, -3.3);
    EXPECT_DOUBLE_EQ(tri.to, 6.3);
    ixems::ibis::Model apart = model;
    apart.iv[0].voltage = {7.0, 8.0, 9.0};   // a pull-down beyond both clamps shares no span with them
    EXPECT_TRUE(has(error_of([&] { row_voltages(apart, ixems::ibis::typ, "low"); }), "share no span"));
    EXPECT_EQ(row_voltages(model, ixems::ibis::typ, "tri").rows.size(), 6u);
}

TEST(FlowPlayback, PointsOnARowAreNotCompared)
{
    ixems::ibis::Sweep sweep;
    sweep.x = {0.0, 0.025, 0.05, 0.075};
    sweep.y = {1e-3, 2e-3, 3e-3, 4e-3};
    const std::map<std::string, double> played{{"dc_low_0", 1e-3}, {"dc_low_1", 2.1e-3}, {"dc_low_2", 3e-3}, {"dc_low_3", 4.2e-3}};
    const StateRows rows{{0.0, 0.05}, -1.0, 1.0};
    const auto between = between_rows(sweep, played, "low", rows);
    const auto& points = between.points;
    EXPECT_EQ(between.outside, 0u);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].voltage, 0.025);
    EXPECT_DOUBLE_EQ(points[0].played, 2.1e-3);
    EXPECT_DOUBLE_EQ(points[1].transistor, 4e-3);
    // a point that the run lacks, a sweep with every point on a row, and a garbled sweep fail
    // a span that ends just past a point keeps it, one that ends just short of it leaves it out
    const auto cut = between_rows(sweep, played, "low", StateRows{{0.0, 0.05}, 0.0, 0.075 - 1e-5});
    EXPECT_EQ(cut.outside, 1u);
    EXPECT_EQ(cut.points.size(), 1u);
    EXPECT_EQ(between_rows(sweep, played, "low", StateRows{{0.0, 0.05}, 0.0, 0.075 + 1e-7}).points.size(), 2u);
    // a point that the run lacks, a sweep with every point on a row, and a garbled sweep fail
    EXPECT_TRUE(has(error_of([&] { between_rows(sweep, {{"dc_low_1", 1.0}}, "low", rows); }), "dc_low_3"));
    EXPECT_TRUE(has(error_of([&] { between_rows(sweep, played, "low", StateRows{sweep.x, -1.0, 1.0}); }),
                    "between the table rows"));
    ixems::ibis::Sweep garbled = sweep;
    garbled.y.pop_back();
    EXPECT_THROW(between_rows(garbled, played, "low", rows), InputError);
}
