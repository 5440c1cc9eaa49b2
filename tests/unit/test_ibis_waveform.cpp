#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/waveform.hpp"

using ixems::InputError;
using namespace ixems::ibis;
using namespace ixems::test;
namespace ibis = ixems::ibis;

TEST(FlowIbisDecks, FixtureSamplesAreDenseOverTheEdgeAndSparseOverTheTail)
{
    const VtTiming timing = vt_timing(1.0, 100.0);
    const auto times = vt_sample_times(timing);
    EXPECT_DOUBLE_EQ(times.at(0), 0.0);
    EXPECT_NEAR(times.at(1), 0.01, 1e-12);
    EXPECT_NEAR(times.at(800), 8.0, 1e-9);
    EXPECT_NEAR(times.at(801), 8.5, 1e-9);
    EXPECT_LE(times.back(), 100.0 - 0.05 + 1e-9);
    EXPECT_GT(times.back(), 100.0 - 0.05 - 0.5);
    EXPECT_EQ(times.size(), 801u + 183u);
    // A window shorter than the dense part is sampled densely to its end
    EXPECT_EQ(vt_sample_times(vt_timing(1.0, 6.0)).size(), 596u);
}

TEST(FlowIbisVt, SettledWithinTwoPercentPassesJustPastFails)
{
    const VtTiming timing = vt_timing(1.0, 6.0);
    std::map<std::string, double> values;
    for (std::size_t k = 0; k < vt_sample_times(timing).size(); ++k) {
        values["r" + std::to_string(k)] = 2.0;
        values["f" + std::to_string(k)] = 0.1;
    }
    values.insert({{"level_first_before", 0.1}, {"level_first", 0.1}, {"level_second_before", 2.0},
                   {"level_second", 2.0}, {"level_end_before", 0.1}, {"level_end", 0.1}, {"vddio_peak", 0.05},
                   {"rise_20_80", 3e-10}, {"fall_80_20", 2e-10}});
    EXPECT_EQ(read_vt(timing, 3.3, 0.02, values).problem, "");

    auto moving = values;
    moving["level_end_before"] = 0.1 + 0.067;   // 2% of 3.3 V is 0.066 V
    EXPECT_TRUE(has(read_vt(timing, 3.3, 0.02, moving).problem, "at the end"));
    auto inside = values;
    inside["level_first_before"] = 0.1 + 0.065;
    EXPECT_EQ(read_vt(timing, 3.3, 0.02, inside).problem, "");

    auto missing = values;
    missing.erase("f7");
    EXPECT_TRUE(has(read_vt(timing, 3.3, 0.02, missing).problem, "f7"));
}
