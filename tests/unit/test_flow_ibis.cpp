#include <gtest/gtest.h>

#include "kit_setup.hpp"
#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "flow/characterise.hpp"
#include "flow/ibis.hpp"
#include "ibis/lookup.hpp"

using ixems::InputError;
using namespace ixems::flow;
using namespace ixems::test;
namespace ibis = ixems::ibis;

namespace {

const std::vector<std::string> kPorts = {"PAD", "OUT", "OE_N", "IN", "VDDIO", "VSSIO"};

IbisDecks kit_decks()
{
    IbisDecks decks;
    decks.power_up = ixems::deck::read_template(kSource + "/decks/power_up.sp");
    decks.iv_sweep = ixems::deck::read_template(kSource + "/decks/iv_sweep.sp");
    decks.dc_point = ixems::deck::read_template(kSource + "/decks/dc_point.sp");
    decks.pad_ac = ixems::deck::read_template(kSource + "/decks/pad_ac.sp");
    decks.vt_fixture = ixems::deck::read_template(kSource + "/decks/vt_fixture.sp");
    decks.pad_charge = ixems::deck::read_template(kSource + "/decks/pad_charge.sp");
    return decks;
}

std::map<std::string, int> driven_high(const CellContext& context)
{
    auto levels = context.cell->levels("push_pull_fast");
    levels["OUT"] = 1;
    return levels;
}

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

// LATCH CHECK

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

// SWEEP POINTS

TEST(FlowIbisSweep, RangeIsMinusRailToTwiceTheRail)
{
    const auto points = sweep_points(iv_range(3.3, 0.025));
    ASSERT_EQ(points.size(), 397u);
    EXPECT_DOUBLE_EQ(points.front(), -3.3);
    EXPECT_NEAR(points.back(), 6.6, 1e-12);
    EXPECT_THROW(sweep_points({0.0, 1.0, 0.3}), InputError);
    EXPECT_THROW(iv_range(0.0, 0.025), InputError);
}

TEST(FlowIbisSweep, ReadingNeedsEveryPointAndLatchRange)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    const SweepRange range{0.0, 1.0, 0.5};
    const LatchLevels latches{{"a", 3.3}};
    std::map<std::string, double> values{{"u_0", 1e-3}, {"d_0", 1e-3}, {"u_1", 2e-3}, {"d_1", 2.2e-3},
                                         {"u_2", 3e-3}, {"d_2", 3e-3},  {"latch_0_min", 3.2}, {"latch_0_max", 3.3}};
    const SweepReading good = read_iv(setup->context, range, latches, values);
    EXPECT_EQ(good.problem, "");
    EXPECT_DOUBLE_EQ(good.sweep.y.at(1), 2.1e-3);   // the mean of the two directions
    EXPECT_DOUBLE_EQ(good.sweep.x.at(2), 1.0);

    auto without = values;
    without.erase("d_1");
    EXPECT_TRUE(has(read_iv(setup->context, range, latches, without).problem, "d_1"));

    auto moved = values;
    moved["latch_0_min"] = 2.9;
    EXPECT_TRUE(has(read_iv(setup->context, range, latches, moved).problem, "latch node a"));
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

// DECKS

TEST(FlowIbisDecks, SweepDeckSetsTheLatchesAndRampsBothWays)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    const LatchLevels latches{{"xopath_q0_drvhi_h", 3.3}};
    const auto deck = iv_deck(kit_decks(), setup->context, driven_high(setup->context), "PAD", latches,
                              iv_range(3.3, 0.025), "sweep");
    EXPECT_TRUE(has(deck.text, ".nodeset v(xdut.xopath_q0_drvhi_h)=3.3")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vpad pad 0 pwl(0 -3.3 2e-06 6.6 4e-06 -3.3)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "tran 2e-10 4e-06 0 2e-09"));
    EXPECT_TRUE(has(deck.text, "venable_h enable_h 0 3.3"));   // power-up pins held, no power-up
    EXPECT_TRUE(has(deck.text, "vout out 0 1.8"));
    EXPECT_EQ(deck.expects.size(), 2 * 397u + 2u);
    EXPECT_TRUE(has(deck.text, "meas tran u_396 find ipad at=2e-06"));
    EXPECT_TRUE(has(deck.text, "meas tran d_0 find ipad at=4e-06"));
    EXPECT_TRUE(has(deck.text, "save i(vpad) v(xdut.xopath_q0_drvhi_h)\n"));
}

TEST(FlowIbisDecks, SpotDeckIsOneOperatingPoint)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    const LatchLevels latches{{"xopath_q0_drvhi_h", 3.3}};
    const auto deck =
        dc_spot_deck(kit_decks(), setup->context, driven_high(setup->context), "PAD", latches, 0.0, "spot");
    EXPECT_TRUE(has(deck.text, ".nodeset v(xdut.xopath_q0_drvhi_h)=3.3")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vpad pad 0 0\n"));
    EXPECT_TRUE(has(deck.text, "\nop\n"));
    EXPECT_EQ(deck.expects, std::vector<std::string>{"ipad"});
}

TEST(FlowIbisDecks, PowerUpNeedsLatchNodes)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    const auto deck = power_up_deck(kit_decks(), setup->context, driven_high(setup->context), "PAD", 0.0, "record");
    EXPECT_TRUE(has(deck.text, "venable_h enable_h 0 pwl("));
    EXPECT_EQ(deck.expects.size(), setup->context.cell->latch_nodes.size());

    ixems::config::Cell bare = *setup->context.cell;
    bare.latch_nodes.clear();
    CellContext context = setup->context;
    context.cell = &bare;
    EXPECT_TRUE(has(error_of([&] { power_up_deck(kit_decks(), context, driven_high(context), "PAD", 0.0, "r"); }),
                    "latch_nodes"));
}

TEST(FlowIbisDecks, FixtureDeckSamplesBothEdgesFromTheInputMidpoint)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    auto levels = setup->context.cell->levels("push_pull_fast");
    const VtTiming timing = vt_timing(1.0, 6.0);
    const auto deck = vt_deck(kit_decks(), setup->context, levels, "OUT", "PAD", 50.0, 3.3, timing, "vt");
    EXPECT_TRUE(has(deck.text, "rfixture pad fixture 50"));
    EXPECT_TRUE(has(deck.text, "vfixture fixture 0 pwl(0 0 9e-09 0 1e-08 3.3)"));
    // Into a fixture to VDDIO the input starts high and falls first. The first sample of each edge
    // sits at the input's 50% crossing, half the ramp after the edge starts
    EXPECT_TRUE(has(deck.text, "vstim out 0 pwl(0 1.8 1.4e-08 1.8 1.41e-08 0 2e-08 0 2.01e-08 1.8)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "meas tran f0 find v(pad) at=1.405e-08"));
    EXPECT_TRUE(has(deck.text, "meas tran r0 find v(pad) at=2.005e-08"));
    EXPECT_TRUE(has(deck.text, "let v_fall_80 = level_second + 0.8 * (level_first - level_second)"));
    EXPECT_TRUE(has(deck.text, "let v_rise_20 = level_second + 0.2 * (level_end - level_second)"));
    const auto to_ground = vt_deck(kit_decks(), setup->context, levels, "OUT", "PAD", 50.0, 0.0, timing, "vt");
    EXPECT_TRUE(has(to_ground.text, "vstim out 0 pwl(0 0 1.4e-08 0 1.41e-08 1.8 2e-08 1.8 2.01e-08 0)"));
    EXPECT_TRUE(has(to_ground.text, "meas tran r0 find v(pad) at=1.405e-08"));
    EXPECT_TRUE(has(to_ground.text, "let v_rise_20 = level_first + 0.2 * (level_second - level_first)"));
    EXPECT_EQ(deck.expects.size(), 2 * vt_sample_times(timing).size() + 9);
    EXPECT_TRUE(has(deck.text, "let ivddio = -i(vvddio)"));
    EXPECT_TRUE(has(deck.text, "save v(pad) i(vvddio)\n"));
    EXPECT_TRUE(has(deck.text, "meas tran vddio_peak max ivddio"));
    EXPECT_THROW(vt_timing(0.0, 6.0), InputError);
}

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

// V-T SETTLE CHECK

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
    EXPECT_EQ(read_vt(timing, 3.3, values).problem, "");

    auto moving = values;
    moving["level_end_before"] = 0.1 + 0.067;   // 2% of 3.3 V is 0.066 V
    EXPECT_TRUE(has(read_vt(timing, 3.3, moving).problem, "at the end"));
    auto inside = values;
    inside["level_first_before"] = 0.1 + 0.065;
    EXPECT_EQ(read_vt(timing, 3.3, inside).problem, "");

    auto missing = values;
    missing.erase("f7");
    EXPECT_TRUE(has(read_vt(timing, 3.3, missing).problem, "f7"));
}

// C_COMP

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

// CHARGE OVER SWING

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

// INTERPOLATION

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

// TABLES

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

// PLAN ALLOWANCE

TEST(FlowIbisPlan, AllowanceJustPastFailsJustInsidePasses)
{
    EXPECT_EQ(over_allowance("the IBIS model", 19.99, 20.0), "");
    EXPECT_EQ(over_allowance("the IBIS model", 20.0, 20.0), "");
    EXPECT_TRUE(has(over_allowance("the IBIS model", 20.01, 20.0), "the IBIS model takes about 20"));
    EXPECT_EQ(over_allowance("the IBIS model", 500.0, 0.0), "");   // no allowance set
}

TEST(FlowIbisDecks, ThresholdDeckRampsUpAndDownFromZero)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    auto levels = setup->context.cell->levels("input");
    const auto deck = threshold_deck(kit_decks(), setup->context, levels, "PAD", "IN", {}, "thresholds");
    EXPECT_TRUE(has(deck.text, "vpad pad 0 pwl(0 0 5e-07 3.3 1e-06 0)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "meas tran vinh find v(pad) when v(in)=0.9 rise=1"));
    EXPECT_TRUE(has(deck.text, "meas tran vinl find v(pad) when v(in)=0.9 fall=1"));
    EXPECT_EQ(deck.expects, (std::vector<std::string>{"vinh", "vinl"}));
}
