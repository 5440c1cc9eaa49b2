#include <gtest/gtest.h>

#include "deck_text.hpp"
#include "kit_setup.hpp"
#include "support.hpp"

#include <algorithm>
#include <cstdlib>
#include <string>
#include <vector>

#include "config/sample.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/parser.hpp"

using ixems::InputError;
using namespace ixems::liberty;
using namespace ixems::test;

namespace {

SampleArc pad_in(const std::string& mode, const std::string& when)
{
    SampleArc entry;
    entry.line = 7;
    entry.arc.cell = kCell;
    entry.arc.name = "pad_in";
    entry.arc.mode = mode;
    entry.arc.input_pin = "PAD";
    entry.arc.output_pin = "IN";
    entry.arc.timing_type = "combinational";
    entry.arc.timing_sense = "positive_unate";
    entry.arc.when = when;
    entry.corners = {"tt"};
    entry.slews = {0.01, 4.17, 25};
    entry.loads = {0.01, 0.0519797, 0.270188};
    return entry;
}

// The kit's three states of the input buffer, each run in a mode of its own
const std::vector<std::pair<std::string, std::string>> kStates = {
    {"input", "!IB_MODE_SEL & !VTRIP_SEL"},
    {"input_vtrip", "!IB_MODE_SEL & VTRIP_SEL"},
    {"input_ib_mode", "IB_MODE_SEL"},
};

}  // namespace

// WHEN

TEST(FlowPadIn, WhenIsReadAsPinLevels)
{
    using ixems::config::when_levels;
    EXPECT_EQ(when_levels("!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"),
              (std::map<std::string, int>{{"OE_N", 0}, {"DM[2]", 1}, {"DM[1]", 1}, {"DM[0]", 0}, {"SLOW", 0}}));
    EXPECT_EQ(when_levels("  IB_MODE_SEL "), (std::map<std::string, int>{{"IB_MODE_SEL", 1}}));
    EXPECT_TRUE(has(error_of([] { when_levels("IB_MODE_SEL | VTRIP_SEL"); }), "not a conjunction"));
    EXPECT_TRUE(has(error_of([] { when_levels("(A & B)"); }), "not a conjunction"));
    EXPECT_TRUE(has(error_of([] { when_levels("A & & B"); }), "not a conjunction"));
    EXPECT_TRUE(has(error_of([] { when_levels("A & !A"); }), "both levels"));
    EXPECT_TRUE(has(error_of([] { when_levels(""); }), "not a conjunction"));
}

// CAP

TEST(FlowPadIn, KitAxisKeepsExactlyTheTransitionsUpToTheCap)
{
    using ixems::config::within_transition;
    const std::vector<double> kit = {0.01, 4.17, 24.999, 25.0, 25.001, 31, 1500};
    EXPECT_EQ(within_transition(kit, 25.0), (std::vector<double>{0.01, 4.17, 24.999, 25.0}));
    EXPECT_EQ(within_transition({25.001, 31}, 25.0), std::vector<double>{});
    EXPECT_EQ(within_transition({0.01, 1.5}, 1.5), (std::vector<double>{0.01, 1.5}));
}

// STATES

class FlowPadInState : public ::testing::Test {
protected:
    void SetUp() override
    {
        if (!std::getenv("PDK_ROOT"))
            GTEST_SKIP() << "PDK_ROOT is not set";
        setup = kit_setup("tt", {"PAD", "IN", "IB_MODE_SEL", "VTRIP_SEL", "VDDIO", "VCCHIB", "VSSD"},
                          "/scratch/gpiov2.spice");
    }
    std::unique_ptr<KitSetup> setup;
};

TEST_F(FlowPadInState, EachKitStateReadsAndAWhenWithoutTheSelectorFails)
{
    const auto& cell = setup->cells.cell(kCell);
    for (const auto& [mode, when] : kStates)
        EXPECT_NO_THROW(check_arc_state(cell, pad_in(mode, when), setup->context.pins, "sample.toml")) << when;

    const std::string unnamed = error_of([&] {
        check_arc_state(cell, pad_in("input_vtrip", "VTRIP_SEL"), setup->context.pins, "sample.toml");
    });
    EXPECT_TRUE(has(unnamed, "sample.toml:7: ")) << unnamed;
    EXPECT_TRUE(has(unnamed, "must name IB_MODE_SEL")) << unnamed;

    // A when that the mode does not hold, either way round
    const std::string other = error_of([&] {
        check_arc_state(cell, pad_in("input", "!IB_MODE_SEL & VTRIP_SEL"), setup->context.pins, "sample.toml");
    });
    EXPECT_TRUE(has(other, "sets VTRIP_SEL to 1, which mode input holds at 0")) << other;
    const std::string back = error_of([&] {
        check_arc_state(cell, pad_in("input_vtrip", "!IB_MODE_SEL & !VTRIP_SEL"), setup->context.pins, "sample.toml");
    });
    EXPECT_TRUE(has(back, "sets VTRIP_SEL to 0, which mode input_vtrip holds at 1")) << back;

    // An arc from OUT need not name the selector
    SampleArc out_pad = pad_in("push_pull_fast", "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
    out_pad.arc.input_pin = "OUT";
    out_pad.arc.output_pin = "PAD";
    out_pad.slews = {0.01, 1.5};
    EXPECT_NO_THROW(check_arc_state(cell, out_pad, setup->context.pins, "sample.toml"));
}

TEST_F(FlowPadInState, TransitionOverPadsMaxTransitionFails)
{
    const auto& cell = setup->cells.cell(kCell);
    SampleArc entry = pad_in("input", "!IB_MODE_SEL & !VTRIP_SEL");
    entry.slews = {0.01, 4.17, 25.001};
    const std::string message = error_of([&] { check_arc_state(cell, entry, setup->context.pins, "sample.toml"); });
    EXPECT_TRUE(has(message, "25.001 ns is over PAD's max_transition of 25 ns")) << message;
    entry.slews = {0.01, 4.17, 25.0};
    EXPECT_NO_THROW(check_arc_state(cell, entry, setup->context.pins, "sample.toml"));
}

// RAMP
// PAD swings from ground to VDDIO in every state, across the kit's thresholds of PAD's input_voltage
// group and inside its limits

TEST_F(FlowPadInState, PadRampOfEachStateSwingsBetweenTheKitsInputRails)
{
    const std::string kit_path = kit_gpiov2_liberty();
    const ixems::liberty::Group library = ixems::liberty::parse_file(kit_path);
    std::string group_name;
    for (const auto* cell : library.children("cell"))
        if (cell->name() == kCell)
            for (const auto* pin : cell->children("pin"))
                if (pin->name() == "PAD")
                    group_name = pin->value("input_voltage");
    ASSERT_FALSE(group_name.empty()) << kit_path;
    const auto& groups = setup->context.conventions.voltage_groups;
    auto group = std::find_if(groups.begin(), groups.end(), [&](const auto& g) {
        return g.kind == "input_voltage" && g.name == group_name;
    });
    ASSERT_NE(group, groups.end()) << group_name;
    const double vddio = 3.3;
    for (const char* key : {"vil", "vih", "vimin", "vimax"})
        ASSERT_EQ(group->ratio.count(key), 1u) << key;
    const double vil = group->ratio.at("vil") * vddio, vih = group->ratio.at("vih") * vddio;
    const double vimin = group->ratio.at("vimin") * vddio, vimax = group->ratio.at("vimax") * vddio;

    for (const auto& [mode, when] : kStates) {
        const SampleArc entry = pad_in(mode, when);
        const ixems::deck::Deck deck = arc_deck(setup->context, entry.arc, {{4.17, 0.0519797}}, "pad_in");
        const std::vector<double> pad = pwl_numbers(lines_starting(deck.text, "alter @vstim[pwl]").at(0));
        ASSERT_GE(pad.size(), 8u);
        double low = pad[1], high = pad[1];
        for (std::size_t k = 1; k < pad.size(); k += 2) {
            low = std::min(low, pad[k]);
            high = std::max(high, pad[k]);
        }
        EXPECT_TRUE(has(deck.text, "\nvstim pad 0 pwl(")) << mode;
        EXPECT_TRUE(has(deck.text, "\ncload in 0 ")) << mode;
        EXPECT_DOUBLE_EQ(low, 0.0) << mode;
        EXPECT_DOUBLE_EQ(high, vddio) << mode;
        EXPECT_LE(vimin, low) << mode;
        EXPECT_LT(low, vil) << mode;
        EXPECT_GT(high, vih) << mode;
        EXPECT_LE(high, vimax) << mode;
        // the state's selector pins are held as its when says
        const auto named = ixems::config::when_levels(when);
        for (const char* pin : {"IB_MODE_SEL", "VTRIP_SEL"}) {
            const int level = setup->cells.cell(kCell).levels(mode).at(pin);
            if (named.count(pin))
                EXPECT_EQ(level, named.at(pin)) << mode << " " << pin;
            const std::string source = std::string("\nv") + (pin[0] == 'I' ? "ib_mode_sel ib_mode_sel" : "vtrip_sel vtrip_sel") +
                                       " 0 " + (level ? "1.8" : "0") + "\n";
            EXPECT_TRUE(has(deck.text, source)) << mode << " " << source;
        }
    }
}
