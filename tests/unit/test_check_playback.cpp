#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <vector>

#include "check/playback.hpp"

using namespace ixems::check;
using namespace ixems::test;
using ixems::InputError;

// 5% or 2 ps, whichever is larger
TEST(CheckPlayback, CrossingJustInsideAndJustPastTheLimit)
{
    // 1 ns: 50 ps allowed
    EXPECT_TRUE(crossing_worst({{"rise 50%", 1.0499e-9, 1e-9}}, 5.0, 2.0, "m").pass);
    EXPECT_FALSE(crossing_worst({{"rise 50%", 1.0501e-9, 1e-9}}, 5.0, 2.0, "m").pass);
    // 20 ps: 2 ps allowed, not 1 ps
    EXPECT_TRUE(crossing_worst({{"rise 20%", 21.9e-12, 20e-12}}, 5.0, 2.0, "m").pass);
    EXPECT_FALSE(crossing_worst({{"rise 20%", 22.1e-12, 20e-12}}, 5.0, 2.0, "m").pass);
}

TEST(CheckPlayback, WorstCrossingIsNamedInBothOrders)
{
    const Crossing small{"rise 20%", 1.01e-9, 1e-9}, large{"fall 80%", 2.06e-9, 2e-9};
    const Figure first = crossing_worst({small, large}, 5.0, 2.0, "m");
    const Figure second = crossing_worst({large, small}, 5.0, 2.0, "m");
    for (const Figure& f : {first, second}) {
        EXPECT_TRUE(has(f.detail, "worst at fall 80%")) << f.detail;
        EXPECT_NEAR(f.value, 3.0, 1e-9);
        EXPECT_TRUE(f.pass);
    }
}

TEST(CheckPlayback, CrossingThatNeverComesFails)
{
    const Figure f = crossing_worst({{"rise 80%", NAN, 1e-9}, {"rise 20%", 1e-9, 1e-9}}, 5.0, 2.0, "m");
    EXPECT_FALSE(f.pass);
    EXPECT_TRUE(has(f.detail, "the playback never crosses")) << f.detail;
    EXPECT_FALSE(crossing_worst({{"rise 80%", 1e-9, NAN}}, 5.0, 2.0, "m").pass);
    EXPECT_THROW(crossing_worst({}, 5.0, 2.0, "m"), InputError);
}

// I-V POINTS: 5% or 0.5 mA, whichever is larger

TEST(CheckPlayback, CurrentJustInsideAndJustPastTheLimit)
{
    // 100 mA: 5 mA allowed
    EXPECT_TRUE(current_worst({{1.0, 0.10499, 0.1}}, 5.0, 0.5, "m").pass);
    EXPECT_FALSE(current_worst({{1.0, 0.10501, 0.1}}, 5.0, 0.5, "m").pass);
    // 1 mA: 0.5 mA allowed
    EXPECT_TRUE(current_worst({{1.0, 1.49e-3, 1e-3}}, 5.0, 0.5, "m").pass);
    EXPECT_FALSE(current_worst({{1.0, 1.51e-3, 1e-3}}, 5.0, 0.5, "m").pass);
}

TEST(CheckPlayback, WorstCurrentInBothOrdersAndMissingFails)
{
    const CurrentPoint small{0.5, 10.1e-3, 10e-3}, large{2.0, 10.4e-3, 10e-3};
    for (const Figure& f : {current_worst({small, large}, 5.0, 0.5, "m"), current_worst({large, small}, 5.0, 0.5, "m")}) {
        EXPECT_TRUE(has(f.detail, "worst at 2 V")) << f.detail;
        EXPECT_NEAR(f.value, 0.4, 1e-9);
    }
    EXPECT_THROW(current_worst({{1.0, NAN, 1e-3}}, 5.0, 0.5, "m"), InputError);
    EXPECT_THROW(current_worst({}, 5.0, 0.5, "m"), InputError);
}
