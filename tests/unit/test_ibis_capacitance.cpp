#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/capacitance.hpp"

using ixems::InputError;
using namespace ixems::ibis;
using namespace ixems::test;
namespace ibis = ixems::ibis;

TEST(FlowIbisComp, CapacitiveBandGivesItsCapacitance)
{
    const AcBand band;
    std::map<std::string, double> values;
    const double c = 2.5e-12;
    for (int j = 0; j < 21; ++j) {
        const double f = 1e7 * std::pow(10.0, j / 10.0);
        values["yre_" + std::to_string(j)] = 1e-6;
        values["yim_" + std::to_string(j)] = 2 * M_PI * f * c;
    }
    const CompReading reading = read_c_comp(band, values);
    EXPECT_EQ(reading.problem, "");
    EXPECT_NEAR(reading.c_comp, c, 1e-18);
    EXPECT_NEAR(reading.band_top, 1e9, 1);

    // A resistive top ends the band below it; the median comes from the points under it
    auto resistive = values;
    for (int j = 15; j < 21; ++j)
        resistive["yim_" + std::to_string(j)] = 0.1 * resistive["yre_" + std::to_string(j)];
    const CompReading lower = read_c_comp(band, resistive);
    EXPECT_EQ(lower.problem, "");
    EXPECT_NEAR(lower.c_comp, c, 1e-18);
    EXPECT_NEAR(lower.band_top, 1e7 * std::pow(10.0, 1.4), 1);

    auto missing = values;
    missing.erase("yim_3");
    EXPECT_TRUE(has(read_c_comp(band, missing).problem, "yim_3"));
}

TEST(FlowIbisComp, PhaseJustPastTheToleranceEndsTheBand)
{
    const AcBand band;
    std::map<std::string, double> values;
    for (int j = 0; j < 21; ++j) {
        values["yim_" + std::to_string(j)] = 1.0;
        values["yre_" + std::to_string(j)] = std::tan(4.9 * M_PI / 180.0);
    }
    EXPECT_EQ(read_c_comp(band, values).problem, "");
    // Just past it from the fifth point: four capacitive points are too few
    for (int j = 4; j < 21; ++j)
        values["yre_" + std::to_string(j)] = std::tan(5.1 * M_PI / 180.0);
    const std::string four = read_c_comp(band, values).problem;
    EXPECT_TRUE(has(four, "capacitive at only 4 points")) << four;
    // Five points still make a band
    values["yre_4"] = std::tan(4.9 * M_PI / 180.0);
    EXPECT_EQ(read_c_comp(band, values).problem, "");
    // Not capacitive at the lowest frequency
    values["yre_0"] = std::tan(5.1 * M_PI / 180.0);
    EXPECT_TRUE(has(read_c_comp(band, values).problem, "capacitive at only 0 points"));
}

TEST(FlowIbisCharge, HandCalculation)
{
    const ChargePlan plan;
    // 2 pF over half of 3.3 V, with 1 nA of leakage over the 20 ns ramp
    const double swing = 0.5 * 3.3;
    const double leak = 1e-9;
    std::map<std::string, double> values{{"i_before", leak},
                                         {"i_after", leak},
                                         {"charge", 2e-12 * swing + leak * plan.ramp_ns * 1e-9},
                                         {"power_clamp", 0.05},
                                         {"gnd_clamp", -0.2}};
    const ChargeReading reading = read_charge(plan, 3.3, values);
    EXPECT_EQ(reading.problem, "");
    EXPECT_NEAR(reading.capacitance, 2e-12, 1e-18);
    values["charge"] = -1e-12;
    EXPECT_TRUE(has(read_charge(plan, 3.3, values).problem, "not a positive"));
    values.erase("gnd_clamp");
    EXPECT_TRUE(has(read_charge(plan, 3.3, values).problem, "gnd_clamp"));
}
