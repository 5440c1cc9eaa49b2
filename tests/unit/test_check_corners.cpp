#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>

#include "check/liberty.hpp"
#include "check/standin.hpp"
#include "config/config.hpp"
#include "config/error.hpp"
#include "config/sample.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

using namespace ixems;

using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/";

}  // namespace

// CORNER FILE

TEST(FlowCorners, PaceIsReadAndMustBePositive)
{
    const auto corners = config::read_corners(kSource + "/corners/sky130.toml");
    EXPECT_DOUBLE_EQ(corners.corner("tt").pace, 1.0);
    EXPECT_GT(corners.corner("ss").pace, corners.corner("tt").pace);
    EXPECT_LT(corners.corner("ff").pace, corners.corner("tt").pace);
    const std::string message = error_of([] { config::read_corners(kCases + "corners/bad_pace.toml"); });
    EXPECT_TRUE(has(message, "pace must be a positive number")) << message;
    EXPECT_TRUE(has(message, "bad_pace.toml:11")) << message;
}

// EXTRAPOLATED CORNERS

TEST(FlowCorners, FlaggedJustOutsideTheRangeOnly)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    const auto cells = config::read_cells(kSource + "/cells/pads.toml");
    const std::string kit_path = cells.kit_liberty("sky130_fd_io__top_gpiov2", "tt_tt_025C_1v80_3v30");
    const auto corners = config::read_corners(kCases + "config/temperature_range.toml");
    for (const auto& [name, outside] : std::map<std::string, bool>{
             {"below_min", true}, {"at_min", false}, {"at_max", false}, {"above_max", true}}) {
        const auto& corner = corners.corner(name);
        const std::string flag = check::corner_flag(corner, corners);
        EXPECT_EQ(!flag.empty(), outside) << name << ": " << flag;
        if (outside) {
            EXPECT_TRUE(has(flag, "extrapolated")) << flag;
        }

        // The library header says so too
        liberty::CornerInfo info;
        info.name = name;
        info.temp_c = corner.temp_c;
        info.voltage = corner.vccd;
        info.extrapolated = corner.extrapolated;
        if (corner.extrapolated)
            info.note = "corner " + name + " is extrapolated";
        for (const auto& supply : cells.cell("sky130_fd_io__top_gpiov2").supplies)
            info.voltage_map.push_back({supply.pin, config::rail_voltage(supply.rail, corner)});
        const liberty::Conventions conventions = liberty::read_conventions(liberty::parse_file(kit_path));
        const std::string text = liberty::write_library("lib_" + name, conventions, info, {});
        EXPECT_EQ(has(text, "extrapolated"), outside) << name;
    }
}

// KIT MEDIAN WITHOUT A TWIN

namespace {

struct MedianCase {
    config::CellList cells;
    config::CornerFile corners;
    config::SampleArc entry;
    liberty::Group library;
    liberty::Arc ours;
};

MedianCase median_case(const std::string& corners_path)
{
    MedianCase c;
    c.cells = config::read_cells(kSource + "/cells/pads.toml");
    c.corners = config::read_corners(corners_path);
    c.entry = config::read_sample(kSource + "/cells/sample_ci.toml").arcs.at(0);
    c.library = liberty::parse_text("library (x) { cell (sky130_fd_io__top_gpiov2) { } }", "ours.lib");
    liberty::Table table;
    table.index_1 = {0.01, 1.5};
    table.index_2 = {1.18, 15.6};
    table.values = {{3.6, 5.0}, {3.9, 5.3}};
    c.ours.tables["cell_rise"] = table;
    return c;
}

}  // namespace

TEST(FlowKitMedian, CornerWithoutTwinIsNotApplicable)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto c = median_case(kCases + "corners/no_twin_file.toml");
    const auto figures =
        check::kit_median_figures(c.cells, c.entry, c.corners.corner("cold"), c.library, c.ours, "cold arc");
    ASSERT_EQ(figures.size(), 1u);
    EXPECT_FALSE(figures.front().applicable);
    EXPECT_FALSE(figures.front().pass);
    EXPECT_TRUE(has(figures.front().detail, "ships no Liberty at corner cold")) << figures.front().detail;
}

TEST(FlowKitMedian, MissingOrGarbledTwinFails)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    // The corner file names a twin that the kit does not ship, and then a garbled file as the kit
    for (const std::string& pattern : {std::string(), kCases + "corners/garbled_twin.lib"}) {
        auto c = median_case(kCases + "corners/no_twin_file.toml");
        if (!pattern.empty())
            c.cells.kit_liberty_pattern = pattern;
        const auto figures =
            check::kit_median_figures(c.cells, c.entry, c.corners.corner("tt"), c.library, c.ours, "tt arc");
        ASSERT_EQ(figures.size(), 1u);
        EXPECT_TRUE(figures.front().applicable);
        EXPECT_FALSE(figures.front().pass);
        const std::string named = pattern.empty() ? "nokit_tt_025C_1v80_3v30" : "garbled_twin.lib";
        EXPECT_TRUE(has(figures.front().detail, named)) << figures.front().detail;
    }
}

// LOGIC STAND-IN

TEST(FlowStandin, EveryWalkedStateAtBothDataLevels)
{
    const auto windows = check::standin_windows({"INP_DIS", "SLOW"});
    ASSERT_EQ(windows.size(), 8u);
    std::map<std::string, int> seen;
    for (std::size_t k = 0; k < windows.size(); ++k) {
        const auto& w = windows[k];
        seen[check::standin_measure(w, "pad")] += 1;
        EXPECT_EQ(w.data, static_cast<int>(k % 2));
        if (k > 0) {
            EXPECT_GT(w.start, windows[k - 1].start);
        }
        if (k % 2 == 1) {
            EXPECT_EQ(w.levels, windows[k - 1].levels);
        }
    }
    EXPECT_EQ(seen.size(), 8u);
    EXPECT_TRUE(seen.count("pad_pulled_high_inp_dis1_slow0"));
    EXPECT_TRUE(seen.count("pad_pulled_low_inp_dis0_slow1"));
    EXPECT_EQ(check::standin_windows({}).size(), 2u);
}
