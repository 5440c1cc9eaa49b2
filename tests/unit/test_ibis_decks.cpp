#include <gtest/gtest.h>

#include "kit_setup.hpp"
#include "support.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "ibis/decks.hpp"
#include "ibis/job.hpp"
#include "ibis/lookup.hpp"

using ixems::InputError;
using namespace ixems::deck;
using namespace ixems::ibis;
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

}  // namespace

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

TEST(FlowIbisDecks, EdgeDeckRisesOnceIntoGroundOverItsWindow)
{
    auto setup = kit_setup("tt", kPorts, "/nonexistent/netlist.spice");
    auto levels = setup->context.cell->levels("push_pull_fast");
    const VtTiming timing = vt_timing(1.0, 6.0);
    const auto deck = vt_edge_deck(kit_decks(), setup->context, levels, "OUT", "PAD", 50.0, timing, "edge");
    EXPECT_TRUE(has(deck.text, "vfixture fixture 0 0\n")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vstim out 0 pwl(0 0 1.4e-08 0 1.41e-08 1.8)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "tran 1e-11 2.01e-08 0 1e-10"));
    EXPECT_TRUE(has(deck.text, "meas tran r0 find v(pad) at=1.405e-08"));
    EXPECT_EQ(deck.expects.size(), vt_sample_times(timing).size());

    std::map<std::string, double> values;
    for (std::size_t k = 0; k < deck.expects.size(); ++k)
        values["r" + std::to_string(k)] = 0.01 * k;
    const auto edge = read_edge(timing, values);
    EXPECT_NEAR(edge.x.at(1), 1e-11, 1e-20);
    EXPECT_DOUBLE_EQ(edge.y.at(2), 0.02);
    values.erase("r5");
    EXPECT_TRUE(has(error_of([&] { read_edge(timing, values); }), "r5"));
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

// The cold corner lies below the models' -40 C, so its column says so; a corner inside the range says nothing
TEST(FlowIbisNotes, ExtrapolatedCornerAloneIsNoted)
{
    const auto corners = ixems::config::read_corners(kSource + "/corners/sky130.toml");
    const std::string cold = extrapolation_note(corners.corner("cold"), corners, "typ", "gpiov2_pp_fast");
    EXPECT_TRUE(has(cold, "extrapolated")) << cold;
    EXPECT_TRUE(has(cold, "-55 C")) << cold;
    EXPECT_TRUE(has(cold, "-40 C to 125 C")) << cold;
    EXPECT_EQ(extrapolation_note(corners.corner("ff_3v6"), corners, "max", "gpiov2_pp_fast"), "");
    EXPECT_EQ(extrapolation_note(corners.corner("tt"), corners, "typ", "gpiov2_pp_fast"), "");
}
