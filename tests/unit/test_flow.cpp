#include <gtest/gtest.h>

#include "support.hpp"
#include "kit_setup.hpp"
#include "deck_text.hpp"

#include <unistd.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "config/config.hpp"
#include "flow/characterise.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/pool.hpp"
#include "engine/results.hpp"
#include "flow/arc.hpp"
#include "config/sample.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using ixems::InputError;
using namespace ixems::flow;

using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/flow/";



ArcSpec sample_arc()
{
    return read_sample(kSource + "/cells/sample_ci.toml").arcs.at(0).arc;
}

}  // namespace

// SAMPLE FILE

TEST(FlowSample, RealSampleLoads)
{
    const Sample sample = read_sample(kSource + "/cells/sample_ci.toml");
    ASSERT_EQ(sample.arcs.size(), 5u);
    const SampleArc& entry = sample.arcs.front();
    EXPECT_EQ(entry.arc.cell, kCell);
    EXPECT_EQ(entry.arc.name, "out_pad_fast");
    EXPECT_EQ(entry.arc.mode, "push_pull_fast");
    EXPECT_EQ(entry.arc.input_pin, "OUT");
    EXPECT_EQ(entry.arc.output_pin, "PAD");
    EXPECT_EQ(entry.arc.timing_type, "combinational");
    EXPECT_EQ(entry.arc.timing_sense, "positive_unate");
    EXPECT_EQ(entry.arc.when, "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
    EXPECT_EQ(entry.corners, std::vector<std::string>{"tt"});
    EXPECT_EQ(entry.side_pins, std::vector<std::string>{"INP_DIS"});
    EXPECT_EQ(entry.slews, (std::vector<double>{0.01, 0.385, 0.76, 1.13, 1.5}));
    EXPECT_EQ(entry.loads, (std::vector<double>{0.01, 1.177604, 2.345208, 8.403829, 14.46245}));
    EXPECT_EQ(entry.line, 9);
    EXPECT_TRUE(entry.arc.data_pin.empty());
    EXPECT_EQ(sample.arcs[1].corners, (std::vector<std::string>{"ss"}));
    EXPECT_EQ(sample.arcs[1].slews, (std::vector<double>{0.01, 0.755, 1.5}));
    EXPECT_EQ(sample.arcs[2].corners, (std::vector<std::string>{"cold"}));
    EXPECT_EQ(sample.arcs[2].slews, entry.slews);
    // the disable arc at every corner and the enable arc at cold, each with its data input
    EXPECT_EQ(sample.arcs[3].corners, (std::vector<std::string>{"tt", "ss", "cold"}));
    EXPECT_EQ(sample.arcs[3].arc.input_pin, "OE_N");
    EXPECT_EQ(sample.arcs[3].arc.data_pin, "OUT");
    EXPECT_EQ(sample.arcs[3].arc.timing_type, "three_state_disable");
    EXPECT_EQ(sample.arcs[3].arc.timing_sense, "positive_unate");
    EXPECT_EQ(sample.arcs[4].corners, (std::vector<std::string>{"cold"}));
    EXPECT_EQ(sample.arcs[4].arc.data_pin, "OUT");
    EXPECT_EQ(sample.arcs[4].arc.timing_type, "three_state_enable");
    EXPECT_EQ(sample.arcs[4].arc.timing_sense, "negative_unate");
    ASSERT_EQ(sample.logic.size(), 1u);
    EXPECT_EQ(sample.logic.front().walked, (std::vector<std::string>{"INP_DIS", "SLOW"}));
    EXPECT_EQ(sample.logic.front().corners.size(), 3u);
    EXPECT_TRUE(sample.ibis.empty());
    ASSERT_EQ(sample.kit_points.size(), 1u);
    EXPECT_EQ(sample.kit_points.front().table, "cell_rise");
    EXPECT_DOUBLE_EQ(sample.kit_points.front().kit_load, 90.3044);
    EXPECT_DOUBLE_EQ(sample.kit_points.front().slew, 0.01);
    const Sample ibis_sample = read_sample(kSource + "/cells/sample_ibis.toml");
    EXPECT_TRUE(ibis_sample.arcs.empty());
    ASSERT_EQ(ibis_sample.ibis.size(), 1u);
    const Sample slow = read_sample(kSource + "/cells/sample_ibis_slow.toml");
    ASSERT_EQ(slow.ibis.size(), 1u);
    EXPECT_EQ(slow.ibis.front().model, "gpiov2_pp_slow");
    EXPECT_EQ(slow.ibis.front().mode, "push_pull_slow");
    EXPECT_EQ(slow.ibis.front().file, "sky130_fd_io__top_gpiov2_slow.ibs");
    EXPECT_DOUBLE_EQ(slow.ibis.front().vt_window_ns, 200.0);
    const auto& model = ibis_sample.ibis.front();
    EXPECT_DOUBLE_EQ(model.vt_window_ns, 60.0);
    EXPECT_EQ(model.model, "gpiov2_pp_fast");
    EXPECT_EQ(model.tri_state_mode, "tri_state");
    EXPECT_EQ(model.input_mode, "input");
    EXPECT_EQ((std::vector<std::string>{model.typ, model.min, model.max}),
              (std::vector<std::string>{"tt", "ss", "ff_3v6"}));
    EXPECT_DOUBLE_EQ(model.l_pkg_nh, 1.0);
    EXPECT_FALSE(model.typ_only);
    EXPECT_EQ(model.file, "sky130_fd_io__top_gpiov2.ibs");

    // The cold model is typ-only, in a file of its own
    const Sample cold = read_sample(kSource + "/cells/sample_ibis_cold.toml");
    ASSERT_EQ(cold.ibis.size(), 1u);
    EXPECT_TRUE(cold.ibis.front().typ_only);
    EXPECT_EQ((std::vector<std::string>{cold.ibis.front().typ, cold.ibis.front().min, cold.ibis.front().max}),
              (std::vector<std::string>{"cold", "cold", "cold"}));
    EXPECT_EQ(cold.ibis.front().file, "sky130_fd_io__top_gpiov2_cold.ibs");
    EXPECT_FALSE(cold.ibis.front().repeats(0));
    EXPECT_TRUE(cold.ibis.front().repeats(1));
    EXPECT_TRUE(cold.ibis.front().repeats(2));
    EXPECT_FALSE(model.repeats(1) || model.repeats(2));
}

TEST(FlowSample, CornersListTheIbisColumnsInCornerFileOrder)
{
    ixems::flow::Options options;
    options.corners = kSource + "/corners/sky130.toml";
    std::ostringstream out;
    options.sample = kSource + "/cells/sample_ibis.toml";
    EXPECT_EQ(ixems::flow::list_corners(options, out), 0);
    EXPECT_EQ(out.str(), "tt\nss\nff_3v6\n");
    out.str("");
    options.sample = kSource + "/cells/sample_ci.toml";
    EXPECT_EQ(ixems::flow::list_corners(options, out), 0);
    EXPECT_EQ(out.str(), "tt\nss\ncold\n");
}

TEST(FlowSample, SmallestValuesJustInsideLoad)
{
    const Sample sample = read_sample(kCases + "just_inside.toml");
    ASSERT_EQ(sample.arcs.size(), 1u);
    EXPECT_EQ(sample.arcs.front().slews, (std::vector<double>{0.01, 0.010001}));
    EXPECT_EQ(sample.arcs.front().loads, std::vector<double>{1e-06});
}

TEST(FlowSample, BadFilesNameFileLineAndCause)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"garbled.toml:5: ", ""},
        {"unknown_top_key.toml:1: ", "unknown key 'grid'"},
        {"unknown_arc_key.toml:9: ", "unknown key 'sense'"},
        {"missing_timing_sense.toml:3: ", "'timing_sense'"},
        {"slews_repeat.toml:11: ", "must rise strictly"},
        {"slews_falling.toml:11: ", "must rise strictly"},
        {"slews_text.toml:11: ", "not a positive number"},
        {"load_zero.toml:12: ", "not a positive number"},
        {"load_negative.toml:12: ", "not a positive number"},
        {"ibis_missing_input.toml:14: ", "'input'"},
        {"ibis_negative_package.toml:14: ", "'c_pkg_pf' of 0 or more"},
        {"ibis_long_name.toml:14: ", "longer than IBIS allows"},
        {"ibis_unknown_key.toml:30: ", "unknown key 'extra'"},
        {"nothing_to_build.toml: ", "no [[arc]], [[ibis]], [[icem]], [[network]] or [[deembedding]] entry"},
        {"kit_point_unbuilt.toml:14: ", "which no [[arc]] builds"},
        {"enable_without_data.toml:1: ", "'data'"},
        {"enable_positive.toml:9: ", "is negative_unate, not positive_unate"},
        {"data_on_combinational.toml:13: ", "'data' belongs to a three_state_enable or three_state_disable arc"},
        {"kit_point_negative_load.toml:14: ", "positive number 'kit_load'"},
        {"ibis_min_without_max.toml:1: ", "names min without max"},
        {"ibis_file_not_ibs.toml:1: ", "not a file name ending in .ibs"},
        {"ibis_window_zero.toml:1: ", "positive number 'vt_window_ns'"},
    };
    for (const auto& [where, cause] : cases) {
        const std::string file = where.substr(0, where.find(':'));
        const std::string message = error_of([&] { read_sample(kCases + file); });
        EXPECT_TRUE(has(message, kCases + where)) << file << ": " << message;
        EXPECT_TRUE(has(message, cause)) << file << ": " << message;
    }
}

TEST(FlowSample, MissingFileThrows)
{
    const std::string path = kCases + "no_such_sample.toml";
    const std::string message = error_of([&] { read_sample(path); });
    EXPECT_TRUE(has(message, path)) << message;
    EXPECT_TRUE(has(message, "cannot open file")) << message;
}

// EDGE TIMING

TEST(FlowTiming, EdgesComeInOrder)
{
    for (double pace : {0.7, 1.0, 1.5}) {
        for (double load : {1.18, 15.6, 551.117}) {
            const WalkTiming timing = walk_timing({0.01, 0.76, 1.5}, load, pace);
            ASSERT_EQ(timing.first_edge.size(), 3u);
            EXPECT_GT(timing.first_edge[0], 0.0);
            for (std::size_t k = 0; k < 3; ++k) {
                EXPECT_GT(timing.second_edge[k], timing.first_edge[k]);
                EXPECT_GT(timing.end[k], timing.second_edge[k]);
                if (k + 1 < 3) {
                    EXPECT_DOUBLE_EQ(timing.end[k], timing.first_edge[k + 1]);
                }
            }
            EXPECT_GT(timing.stop, timing.end.back());
        }
    }
}

TEST(FlowTiming, WaitGrowsWithLoadSlewAndPaceInBothOrders)
{
    const std::vector<std::pair<std::array<double, 3>, std::array<double, 3>>> pairs = {
        {{0.76, 1.18, 1.0}, {0.76, 15.6, 1.0}}, {{0.76, 15.6, 1.0}, {0.76, 1.18, 1.0}},
        {{0.01, 3.46, 1.0}, {1.5, 3.46, 1.0}},  {{1.5, 3.46, 1.0}, {0.01, 3.46, 1.0}},
        {{0.76, 3.46, 1.0}, {0.76, 3.46, 1.5}}, {{0.76, 3.46, 1.5}, {0.76, 3.46, 1.0}},
    };
    for (const auto& [a, b] : pairs) {
        const double wait_a = edge_spacing(a[0], a[1], a[2]), wait_b = edge_spacing(b[0], b[1], b[2]);
        const bool b_larger = b[0] > a[0] || b[1] > a[1] || b[2] > a[2];
        if (b_larger)
            EXPECT_GT(wait_b, wait_a);
        else
            EXPECT_GT(wait_a, wait_b);
    }
    // The first edge also waits for the load to settle from the power-up
    EXPECT_GT(walk_timing({0.01}, 551.117, 1.0).first_edge[0], walk_timing({0.01}, 1.18, 1.0).first_edge[0] + 50.0);
    EXPECT_GT(walk_timing({0.01}, 15.6, 1.5).first_edge[0], walk_timing({0.01}, 15.6, 1.0).first_edge[0]);
}

TEST(FlowTiming, BadPaceOrEmptyWalkFails)
{
    EXPECT_TRUE(has(error_of([] { edge_spacing(0.76, 3.46, 0.0); }), "pace"));
    EXPECT_TRUE(has(error_of([] { edge_spacing(0.76, 3.46, -1.0); }), "pace"));
    EXPECT_TRUE(has(error_of([] { walk_timing({}, 3.46, 1.0); }), "at least one"));
}

// SETTLE CHECK

TEST(FlowSettle, JustInsideAndJustPastTheBand)
{
    const double swing = 3.3;
    // 99% of the rail passes, 97% fails, on the middle level of a rising arc
    EXPECT_EQ(settle_problem({0.0, 0.99 * swing, 0.0}, true, swing), "");
    const std::string short_of_rail = settle_problem({0.0, 0.97 * swing, 0.0}, true, swing);
    EXPECT_TRUE(has(short_of_rail, "before the second edge")) << short_of_rail;
    EXPECT_TRUE(has(short_of_rail, "3.201 V")) << short_of_rail;
    // The same on the end level, and on a falling arc whose rails are swapped
    EXPECT_EQ(settle_problem({0.0, swing, 0.01 * swing}, true, swing), "");
    EXPECT_TRUE(has(settle_problem({0.0, swing, 0.03 * swing}, true, swing), "at the end"));
    EXPECT_EQ(settle_problem({swing, 0.01 * swing, 0.99 * swing}, false, swing), "");
    EXPECT_TRUE(has(settle_problem({swing, 0.03 * swing, swing}, false, swing), "before the second edge"));
}

TEST(FlowSettle, OffTheRailBeforeTheFirstEdgeFails)
{
    // PAD left at 0.736 V by the power-up when the first edge came
    const std::string problem = settle_problem({0.736, 3.3, 0.0}, true, 3.3);
    EXPECT_TRUE(has(problem, "0.736 V before the first edge")) << problem;
    EXPECT_TRUE(has(problem, "within 0.066 V of 0 V")) << problem;
}

TEST(FlowSettle, MissingOrNotANumberLevelFails)
{
    std::map<std::string, double> values = {{"p2_level_start", 0.0}, {"p2_level_middle", 3.3}};
    const std::string missing = point_settle_problem(values, 2, true, 3.3);
    EXPECT_TRUE(has(missing, "p2_level_end is missing")) << missing;
    values["p2_level_end"] = 0.0;
    EXPECT_EQ(point_settle_problem(values, 2, true, 3.3), "");
    EXPECT_TRUE(has(point_settle_problem(values, 1, true, 3.3), "missing"));
    EXPECT_FALSE(settle_problem({std::nan(""), 3.3, 0.0}, true, 3.3).empty());
    EXPECT_TRUE(has(error_of([] { settle_problem({0.0, 0.0, 0.0}, true, 0.0); }), "swing"));
}

// ARC DECK

class FlowDeck : public ::testing::Test {
protected:
    void SetUp() override
    {
        if (!std::getenv("PDK_ROOT"))
            GTEST_SKIP() << "PDK_ROOT is not set";
        setup = kit_setup("tt", {"PAD", "OUT", "VDDIO", "VSSIO"}, "/scratch/gpiov2.spice");
        arc = sample_arc();
    }

    std::unique_ptr<KitSetup> setup;
    ArcSpec arc;
};

TEST_F(FlowDeck, PositiveUnateOnePoint)
{
    const Point point{0.76, 3.46};
    const ixems::deck::Deck deck = arc_deck(setup->context, arc, {point}, "one_point");
    const std::string& text = deck.text;
    const WalkTiming timing = walk_timing({point.slew}, point.load, 1.0);
    const std::string first_td = "td=" + seconds(timing.first_edge[0]);
    const std::string second_td = "td=" + seconds(timing.second_edge[0]);

    EXPECT_EQ(deck.name, "one_point");
    EXPECT_EQ(text.find('{'), std::string::npos);
    EXPECT_TRUE(has(text, ".include /scratch/gpiov2.spice\n"));
    EXPECT_TRUE(has(text, "\nxdut pad out vddio vssio sky130_fd_io__top_gpiov2\n"));
    EXPECT_TRUE(has(text, "\nvstim out 0 pwl("));
    EXPECT_TRUE(has(text, "\ncload pad 0 "));
    EXPECT_TRUE(has(text, "\nvvddio vddio 0 3.3\n"));
    EXPECT_TRUE(has(text, "\nvvcchib vcchib 0 1.8\n"));

    // Thresholds and edges
    EXPECT_TRUE(has(text, "meas tran p0_cell_rise trig v(out) val=0.9 " + first_td + " rise=1 targ v(pad) val=1.65 " +
                              first_td + " rise=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_cell_fall trig v(out) val=0.9 " + second_td + " fall=1 targ v(pad) val=1.65 " +
                              second_td + " fall=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_rise_transition trig v(pad) val=0.66 " + first_td +
                              " rise=1 targ v(pad) val=2.64 " + first_td + " rise=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_fall_transition trig v(pad) val=2.64 " + second_td +
                              " fall=1 targ v(pad) val=0.66 " + second_td + " fall=1\n"))
        << text;

    // Settle levels just before each edge and at the end, and the settle times
    EXPECT_TRUE(has(text, "meas tran p0_level_start find v(pad) at=" + seconds(timing.first_edge[0]) + "\n"));
    EXPECT_TRUE(has(text, "meas tran p0_level_middle find v(pad) at=" + seconds(timing.second_edge[0]) + "\n"));
    EXPECT_TRUE(has(text, "meas tran p0_level_end find v(pad) at=" + seconds(timing.end[0]) + "\n"));
    EXPECT_TRUE(has(text, "meas tran p0_settle_first trig at=" + seconds(timing.first_edge[0]) +
                              " targ v(pad) val=3.234 " + first_td + " rise=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_settle_second trig at=" + seconds(timing.second_edge[0]) +
                              " targ v(pad) val=0.066 " + second_td + " fall=1\n"))
        << text;

    // Load and ramp
    EXPECT_EQ(lines_starting(text, "alter cload"), std::vector<std::string>{"alter cload = 3.46e-12"});
    const auto stimulus = lines_starting(text, "alter @vstim[pwl]");
    ASSERT_EQ(stimulus.size(), 1u);
    const std::vector<double> pwl = pwl_numbers(stimulus.front());
    ASSERT_EQ(pwl.size(), 10u);
    EXPECT_NEAR(pwl[2], timing.first_edge[0] * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(pwl[5], 1.8);
    EXPECT_NEAR(pwl[6], timing.second_edge[0] * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(pwl[9], 0.0);
    EXPECT_NEAR(0.6 * (pwl[4] - pwl[2]), point.slew * 1e-9, 1e-16);
    EXPECT_NEAR(0.6 * (pwl[8] - pwl[6]), point.slew * 1e-9, 1e-16);

    EXPECT_EQ(deck.expects,
              (std::vector<std::string>{"p0_cell_rise", "p0_cell_fall", "p0_rise_transition", "p0_fall_transition",
                                        "p0_level_start", "p0_level_middle", "p0_level_end", "p0_settle_first",
                                        "p0_settle_second"}));
    EXPECT_EQ(lines_starting(text, "tran "), std::vector<std::string>{"tran 5e-11 " + seconds(timing.stop)});
    EXPECT_DOUBLE_EQ(deck.cost_ns, timing.stop);
    EXPECT_EQ(count_of(text, "destroy all\n"), 1u);
}

TEST_F(FlowDeck, OneTransientALoadWalksItsSlews)
{
    const std::vector<Point> points = {{0.01, 1.18}, {1.5, 1.18}, {0.76, 15.6}};
    const double pace = 1.5;
    const ixems::deck::Deck deck = arc_deck(setup->context, arc, points, "walk", {pace, {}});
    const std::string& text = deck.text;

    EXPECT_EQ(lines_starting(text, "alter cload"),
              (std::vector<std::string>{"alter cload = 1.18e-12", "alter cload = 1.56e-11"}));
    const auto stimulus = lines_starting(text, "alter @vstim[pwl]");
    ASSERT_EQ(stimulus.size(), 2u);

    // The first load walks two slews: two rises and two falls after one power-up
    const WalkTiming walk = walk_timing({0.01, 1.5}, 1.18, pace);
    const std::vector<double> pwl = pwl_numbers(stimulus[0]);
    ASSERT_EQ(pwl.size(), 18u);
    EXPECT_NEAR(pwl[2], walk.first_edge[0] * 1e-9, 1e-16);
    EXPECT_NEAR(pwl[6], walk.second_edge[0] * 1e-9, 1e-16);
    EXPECT_NEAR(pwl[10], walk.first_edge[1] * 1e-9, 1e-16);
    EXPECT_NEAR(pwl[14], walk.second_edge[1] * 1e-9, 1e-16);
    EXPECT_NEAR(0.6 * (pwl[12] - pwl[10]), 1.5e-9, 1e-16);
    EXPECT_NEAR(0.6 * (pwl[4] - pwl[2]), 0.01e-9, 1e-16);
    for (std::size_t k = 2; k < pwl.size(); k += 2)
        EXPECT_GT(pwl[k], pwl[k - 2]) << k;

    // Point 1 is measured from its own edges, point 2 on the second load
    EXPECT_TRUE(has(text, "meas tran p1_cell_rise trig v(out) val=0.9 td=" + seconds(walk.first_edge[1])));
    EXPECT_TRUE(has(text, "meas tran p1_level_end find v(pad) at=" + seconds(walk.end[1]) + "\n"));
    const WalkTiming second = walk_timing({0.76}, 15.6, pace);
    EXPECT_TRUE(has(text, "meas tran p2_cell_fall trig v(out) val=0.9 td=" + seconds(second.second_edge[0])));

    const auto transients = lines_starting(text, "tran ");
    ASSERT_EQ(transients.size(), 2u);
    EXPECT_EQ(transients[0], "tran 5e-11 " + seconds(walk.stop));
    ASSERT_EQ(deck.expects.size(), 27u);
    for (std::size_t i = 0; i < 3; ++i) {
        for (const std::string& table_class : kTableClasses) {
            const std::string name = measure_name(i, table_class);
            EXPECT_EQ(std::count(deck.expects.begin(), deck.expects.end(), name), 1) << name;
            EXPECT_EQ(count_of(text, "meas tran " + name + " "), 1u) << name;
        }
    }
    EXPECT_EQ(count_of(text, "destroy all\n"), 2u);
    EXPECT_DOUBLE_EQ(deck.cost_ns, walk.stop + second.stop);
}

TEST_F(FlowDeck, NegativeUnateStartsWithAFall)
{
    arc.timing_sense = "negative_unate";
    const ixems::deck::Deck deck = arc_deck(setup->context, arc, {{0.76, 3.46}}, "negative");
    const WalkTiming timing = walk_timing({0.76}, 3.46, 1.0);
    const std::string first_td = "td=" + seconds(timing.first_edge[0]);
    const std::string second_td = "td=" + seconds(timing.second_edge[0]);
    const auto measures = lines_starting(deck.text, "meas tran ");
    ASSERT_EQ(measures.size(), 9u);
    EXPECT_EQ(measures[0], "meas tran p0_cell_fall trig v(out) val=0.9 " + first_td + " rise=1 targ v(pad) val=1.65 " +
                               first_td + " fall=1");
    EXPECT_EQ(measures[1], "meas tran p0_cell_rise trig v(out) val=0.9 " + second_td + " fall=1 targ v(pad) val=1.65 " +
                               second_td + " rise=1");
    EXPECT_EQ(measures[2], "meas tran p0_fall_transition trig v(pad) val=2.64 " + first_td +
                               " fall=1 targ v(pad) val=0.66 " + first_td + " fall=1");
    EXPECT_EQ(measures[3], "meas tran p0_rise_transition trig v(pad) val=0.66 " + second_td +
                               " rise=1 targ v(pad) val=2.64 " + second_td + " rise=1");
    EXPECT_TRUE(has(measures[7], "val=0.066 " + first_td + " fall=1")) << measures[7];
    EXPECT_TRUE(has(measures[8], "val=3.234 " + second_td + " rise=1")) << measures[8];
}

TEST_F(FlowDeck, SideLevelOverrideChangesOnlyThatPin)
{
    const ixems::deck::Deck held = arc_deck(setup->context, arc, {{0.01, 1.18}}, "held");
    const ixems::deck::Deck other = arc_deck(setup->context, arc, {{0.01, 1.18}}, "other", {1.0, {{"INP_DIS", 1}}});
    EXPECT_TRUE(has(held.text, "\nvinp_dis inp_dis 0 0\n"));
    EXPECT_TRUE(has(other.text, "\nvinp_dis inp_dis 0 1.8\n"));
    std::string changed = other.text;
    changed.replace(changed.find("vinp_dis inp_dis 0 1.8"), 22, "vinp_dis inp_dis 0 0");
    EXPECT_EQ(changed, held.text);
    const std::string message =
        error_of([&] { arc_deck(setup->context, arc, {{0.01, 1.18}}, "bad", {1.0, {{"NO_SUCH_PIN", 1}}}); });
    EXPECT_TRUE(has(message, "NO_SUCH_PIN")) << message;
}

TEST_F(FlowDeck, MissingSupplyNamesTheCellFile)
{
    for (auto& cell : setup->cells.cells) {
        if (cell.name != kCell)
            continue;
        auto& supplies = cell.supplies;
        supplies.erase(std::remove_if(supplies.begin(), supplies.end(),
                                      [](const ixems::config::Supply& supply) { return supply.pin == "VDDIO"; }),
                       supplies.end());
    }
    const std::string message = error_of([&] { arc_deck(setup->context, arc, {{0.76, 3.46}}, "no_vddio"); });
    EXPECT_TRUE(has(message, "VDDIO")) << message;
    EXPECT_TRUE(has(message, kSource + "/cells/pads.toml:")) << message;
}

TEST_F(FlowDeck, NonUnateThrows)
{
    arc.timing_sense = "non_unate";
    const std::string message = error_of([&] { arc_deck(setup->context, arc, {{0.76, 3.46}}, "non_unate"); });
    EXPECT_TRUE(has(message, "non_unate")) << message;
}

TEST(FlowSample, NonUnateSampleNamesFileAndLine)
{
    const std::string path = kCases + "non_unate.toml";
    const std::string message = error_of([&] { read_sample(path); });
    EXPECT_TRUE(has(message, "non_unate")) << message;
    EXPECT_TRUE(has(message, path + ":8: ")) << message;
}

// HAND CALCULATION

TEST(FlowHand, MeasuresMatchTheWaveform)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    const fs::path folder = fresh_folder("hand");

    // Prepared netlist of the real kit
    auto setup = kit_setup("tt", {}, (folder / "gpiov2.spice").string());
    const auto substitutions = ixems::netlist::read_substitutions(kSource + "/netlist/substitutions.toml");
    const auto bins = ixems::netlist::read_model_bins(setup->corners.model_file, "tt");
    const auto prepared = ixems::netlist::prepare(setup->cells.kit_spice, kCell, substitutions, bins);
    ixems::netlist::write_prepared(prepared, setup->context.netlist_path);
    setup->context.ports = prepared.ports;

    // Deck with a waveform dump
    const Point point{0.76, 3.46};
    ixems::deck::Deck deck = arc_deck(setup->context, sample_arc(), {point}, "hand");
    const fs::path wave = folder / "wave.txt";
    ASSERT_EQ(count_of(deck.text, "destroy all\n"), 1u);
    deck.text.replace(deck.text.find("destroy all\n"), 0, "wrdata " + wave.string() + " v(out) v(pad)\n");
    std::ofstream(folder / "hand.sp") << deck.text;
    std::ofstream(folder / ".spiceinit") << ixems::engine::kSpiceinit;

    const std::string command = "cd '" + folder.string() + "' && ngspice -b hand.sp > hand.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_text(folder / "hand.log");
    const std::string log = read_text(folder / "hand.log");
    const ixems::engine::Parsed parsed = ixems::engine::parse_results(log, deck.expects);
    ASSERT_TRUE(parsed.problems.empty()) << parsed.problems.front() << "\n" << log;

    // Waveform columns: time v(out) time v(pad)
    std::vector<double> time, input, output;
    std::ifstream rows(wave);
    ASSERT_TRUE(rows) << wave;
    std::string row;
    while (std::getline(rows, row)) {
        std::istringstream fields(row);
        double t_in, v_in, t_out, v_out;
        ASSERT_TRUE(static_cast<bool>(fields >> t_in >> v_in >> t_out >> v_out)) << "garbled row: " << row;
        ASSERT_EQ(t_in, t_out) << row;
        time.push_back(t_in);
        input.push_back(v_in);
        output.push_back(v_out);
    }
    ASSERT_GT(time.size(), 100u);

    // Crossings at 50% of 1.8 V on OUT and 50%, 20%, 80% of 3.3 V on PAD
    const WalkTiming timing = walk_timing({point.slew}, point.load, 1.0);
    const double first_td = timing.first_edge[0] * 1e-9, second_td = timing.second_edge[0] * 1e-9;
    auto at = [&](const std::vector<double>& value, double level, bool rising, double start) {
        const auto found = crossing(time, value, level, rising, start);
        EXPECT_TRUE(found.has_value()) << level << (rising ? " rising" : " falling") << " after " << start;
        return found.value_or(std::nan(""));
    };
    const double in_rise = at(input, 0.9, true, first_td), in_fall = at(input, 0.9, false, second_td);
    std::map<std::string, double> hand;
    hand["p0_cell_rise"] = at(output, 1.65, true, first_td) - in_rise;
    hand["p0_cell_fall"] = at(output, 1.65, false, second_td) - in_fall;
    hand["p0_rise_transition"] = at(output, 2.64, true, first_td) - at(output, 0.66, true, first_td);
    hand["p0_fall_transition"] = at(output, 0.66, false, second_td) - at(output, 2.64, false, second_td);

    for (const auto& [name, value] : hand) {
        ASSERT_EQ(parsed.values.count(name), 1u) << name;
        const double measured = parsed.values.at(name);
        EXPECT_NEAR(measured, value, std::max(0.01 * std::fabs(value), 2e-12)) << name;
    }

    // The input ramp itself, 20% to 80% of 1.8 V
    EXPECT_NEAR(at(input, 1.44, true, first_td) - at(input, 0.36, true, first_td), 0.76e-9, 0.0076e-9);
    EXPECT_NEAR(at(input, 0.36, false, second_td) - at(input, 1.44, false, second_td), 0.76e-9, 0.0076e-9);

    EXPECT_GT(hand["p0_cell_rise"], 1e-9);
    EXPECT_LT(hand["p0_cell_rise"], 6e-9);
    EXPECT_GT(std::fabs(hand["p0_cell_rise"] - hand["p0_cell_fall"]), 2e-12);

    // The pad settles before each next edge
    EXPECT_NEAR(value_at(time, output, timing.first_edge[0] * 1e-9), 0.0, 0.033);
    EXPECT_NEAR(value_at(time, output, timing.second_edge[0] * 1e-9), 3.3, 0.033);
    EXPECT_NEAR(value_at(time, output, timing.end[0] * 1e-9), 0.0, 0.033);
    for (const char* level : {"p0_level_start", "p0_level_middle", "p0_level_end"})
        ASSERT_EQ(parsed.values.count(level), 1u) << level;
    EXPECT_NEAR(parsed.values.at("p0_level_middle"), value_at(time, output, timing.second_edge[0] * 1e-9), 0.01);

    // Settle time: the first time PAD is within 2% of its rail after each edge
    const double settled_rise = at(output, 3.234, true, first_td) - first_td;
    ASSERT_EQ(parsed.values.count("p0_settle_first"), 1u);
    EXPECT_NEAR(parsed.values.at("p0_settle_first"), settled_rise, std::max(0.01 * settled_rise, 2e-12));
}
