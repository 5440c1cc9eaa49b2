#include <gtest/gtest.h>

#include "support.hpp"
#include "kit_setup.hpp"

#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "config/sample.hpp"

using namespace ixems::config;
using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/flow/";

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
    const std::string corners = kSource + "/corners/sky130.toml";
    std::ostringstream out;
    EXPECT_EQ(list_corners(corners, kSource + "/cells/sample_ibis.toml", out), 0);
    EXPECT_EQ(out.str(), "tt\nss\nff_3v6\n");
    out.str("");
    EXPECT_EQ(list_corners(corners, kSource + "/cells/sample_ci.toml", out), 0);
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

TEST(FlowSample, NonUnateSampleNamesFileAndLine)
{
    const std::string path = kCases + "non_unate.toml";
    const std::string message = error_of([&] { read_sample(path); });
    EXPECT_TRUE(has(message, "non_unate")) << message;
    EXPECT_TRUE(has(message, path + ":8: ")) << message;
}
