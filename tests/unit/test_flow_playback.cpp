#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "flow/playback.hpp"

using namespace ixems::flow;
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
