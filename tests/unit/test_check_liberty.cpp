#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <string>

#include "check/kit_median.hpp"
#include "check/liberty.hpp"
#include "config/config.hpp"
#include "config/error.hpp"
#include "config/sample.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

using namespace ixems;

namespace {

const char* kLibrary = R"(library (pads) {
  cell (pad) {
    pin (PAD) { direction : inout; capacitance : 1.5; }
    pin (Y) { direction : output; capacitance : 0.2; }
    pin (Z) { direction : inout; }
  }
})";

liberty::Table table(std::vector<double> loads, std::vector<std::vector<double>> values)
{
    liberty::Table t;
    t.index_1 = {0.1, 1.0};
    t.index_2 = std::move(loads);
    t.values = std::move(values);
    return t;
}

}  // namespace

// PIN CAPACITANCE

TEST(FlowKitLoad, BidirectionalPinAddsItsCapacitance)
{
    const auto library = liberty::parse_text(kLibrary, "pads.lib");
    EXPECT_DOUBLE_EQ(check::pin_capacitance(library, "pad", "PAD", "pads.lib"), 1.5);
    EXPECT_DOUBLE_EQ(check::pin_capacitance(library, "pad", "Y", "pads.lib"), 0.0);
}

TEST(FlowKitLoad, MissingPinOrCapacitanceFails)
{
    const auto library = liberty::parse_text(kLibrary, "pads.lib");
    EXPECT_THROW(check::pin_capacitance(library, "pad", "Z", "pads.lib"), InputError);
    EXPECT_THROW(check::pin_capacitance(library, "pad", "Q", "pads.lib"), InputError);
    EXPECT_THROW(check::pin_capacitance(library, "nocell", "PAD", "pads.lib"), InputError);
}

TEST(FlowKitLoad, CapacitanceNotRequiredCountsAsZeroButThePinMustExist)
{
    const auto library = liberty::parse_text(kLibrary, "pads.lib");
    EXPECT_DOUBLE_EQ(check::pin_capacitance(library, "pad", "Z", "pads.lib", false), 0.0);
    EXPECT_DOUBLE_EQ(check::pin_capacitance(library, "pad", "PAD", "pads.lib", false), 1.5);
    EXPECT_THROW(check::pin_capacitance(library, "pad", "Q", "pads.lib", false), InputError);
}

TEST(FlowKitLoad, ShippedPadCapacitanceIsTheDelayIndexOffset)
{
    const std::string path = test::kit_gpiov2_liberty();
    if (path.empty())
        GTEST_SKIP() << "PDK_ROOT is not set";
    const auto library = liberty::parse_file(path);
    const double pad = check::pin_capacitance(library, "sky130_fd_io__top_gpiov2", "PAD", path);
    EXPECT_NEAR(pad, 1.117215, 1e-9);

    // the delay tables start at the power tables' 0.01 pF plus the pad's own capacitance
    auto arc = liberty::find_arc(library, "sky130_fd_io__top_gpiov2", "PAD", "OUT", "combinational",
                                 "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
    ASSERT_TRUE(arc);
    EXPECT_NEAR(arc->tables.at("cell_rise").index_2.front(), 0.01 + pad, 1e-4);
    EXPECT_NEAR(arc->tables.at("cell_rise").index_2.back(), 550.0 + pad, 1e-3);
}

// THE SAME EXTERNAL LOAD

TEST(FlowKitLoad, ShiftedTablesMatchAKitThatIncludesItsPin)
{
    // kit: 1.5 pF of its own pin on the net; ours: no pin capacitance written, same physics
    liberty::Arc kit, ours;
    kit.tables["cell_rise"] = table({1.5, 3.5, 11.5}, {{1.0, 2.0, 4.0}, {1.5, 2.7, 5.1}});
    ours.tables["cell_rise"] = table({0.0, 2.0, 10.0}, {{1.0, 2.0, 4.0}, {1.5, 2.7, 5.1}});

    const auto unshifted = check::kit_median(ours, kit, 25.0, "unshifted");
    ASSERT_EQ(unshifted.by_class.size(), 1u);
    EXPECT_GT(unshifted.by_class.front().value, 1.0);

    const auto shifted = check::kit_median(check::at_external_load(ours, 1.5, 0.0), kit, 25.0, "shifted");
    ASSERT_EQ(shifted.by_class.size(), 1u);
    EXPECT_NEAR(shifted.by_class.front().value, 0.0, 1e-9);

    // the two pin capacitances enter with opposite signs, in either order
    const auto both = check::at_external_load(ours, 1.5, 0.5);
    EXPECT_DOUBLE_EQ(both.tables.at("cell_rise").index_2.front(), 1.0);
    const auto reversed = check::at_external_load(ours, 0.5, 1.5);
    EXPECT_DOUBLE_EQ(reversed.tables.at("cell_rise").index_2.front(), -1.0);
}

// KIT MEDIAN AT EACH CORNER'S OWN PIN CAPACITANCE

namespace {

// Two kit twins whose PAD pins differ (1.117 pF at tt, 1.163 pF at ss); each table is a plane in the
// slew and the external load, 1 + 0.5 L + 0.2 s at tt and 2 + 0.8 L + 0.3 s at ss, indexed by the
// external load plus that corner's pin
struct TwinCase {
    config::CellList cells;
    config::SampleArc entry;
    liberty::Group ours_library;

    TwinCase()
    {
        cells.path = "cells.toml";
        cells.kit_liberty_pattern = test::kSource + "/tests/cases/flow/kit_twins/kit_{cell}_{twin}.lib";
        config::Cell cell;
        cell.name = "pad";
        cell.extracted = "pad.spice";
        cell.line = 1;
        cells.cells.push_back(cell);
        entry.arc.cell = "pad";
        entry.arc.input_pin = "OUT";
        entry.arc.output_pin = "PAD";
        entry.arc.timing_type = "combinational";
        ours_library = liberty::parse_text("library (ours) { cell (pad) { pin (PAD) { direction : inout; } } }", "ours");
    }

    static config::Corner corner(const std::string& twin)
    {
        config::Corner corner;
        corner.name = twin;
        corner.twin = twin;
        return corner;
    }

    // Our table on its own external-load grid, none of whose columns is a kit point
    static liberty::Arc ours(double a, double b, double c)
    {
        liberty::Arc arc;
        liberty::Table& t = arc.tables["cell_rise"];
        t.index_1 = {0.05, 1.2};
        t.index_2 = {0.0, 5.0, 12.0};
        for (double s : t.index_1) {
            t.values.emplace_back();
            for (double l : t.index_2)
                t.values.back().push_back(a + b * l + c * s);
        }
        return arc;
    }

    double median(const std::string& twin, const liberty::Arc& arc)
    {
        const auto figures = check::kit_median_figures(cells, entry, corner(twin), ours_library, arc, twin);
        EXPECT_EQ(figures.size(), 1u);
        return figures.empty() ? NAN : figures.front().value;
    }
};

}  // namespace

TEST(FlowKitLoad, EachCornerReadsTheKitAtItsOwnPinCapacitance)
{
    TwinCase twins;
    const liberty::Arc tt = TwinCase::ours(1.0, 0.5, 0.2);
    const liberty::Arc ss = TwinCase::ours(2.0, 0.8, 0.3);
    EXPECT_NEAR(twins.median("tt", tt), 0.0, 1e-6);
    EXPECT_NEAR(twins.median("ss", ss), 0.0, 1e-6);

    // The offset dropped: ours read at the kit's whole-net number
    liberty::Arc dropped = tt;
    for (double& load : dropped.tables["cell_rise"].index_2)
        load -= 1.117;
    EXPECT_GT(twins.median("tt", dropped), 5.0);

    // The other corner's pin: 46 fF too little at ss and too much at tt, in both orders
    EXPECT_GT(check::kit_median(check::at_external_load(ss, 1.117, 0.0), *liberty::find_arc(
        liberty::parse_file(twins.cells.kit_liberty("pad", "ss")), "pad", "PAD", "OUT", "combinational", ""),
        10.0, "ss").by_class.front().value, 0.3);
    EXPECT_GT(check::kit_median(check::at_external_load(tt, 1.163, 0.0), *liberty::find_arc(
        liberty::parse_file(twins.cells.kit_liberty("pad", "tt")), "pad", "PAD", "OUT", "combinational", ""),
        10.0, "tt").by_class.front().value, 0.3);
}

// ARCS LEFT OUT FOR THE KIT MEDIAN

TEST(FlowKitMiss, OnlyFailedFiguresAreListedInEitherOrder)
{
    check::Figure pass, miss, none;
    pass.name = "pad/tt/out cell_rise";
    pass.value = 9.99;
    pass.limit = 10;
    pass.pass = true;
    miss.name = "pad/tt/out fall_transition";
    miss.value = 10.01;
    miss.limit = 10;
    miss.pass = false;
    miss.detail = "median over 35 kit points";
    none = check::not_applicable("pad/cold/out kit median", "no twin");
    EXPECT_EQ(check::kit_misses({pass, none}), "");
    const std::string one = check::kit_misses({pass, miss, none});
    EXPECT_EQ(one, "pad/tt/out fall_transition 10.01 % (limit 10 %), median over 35 kit points");
    EXPECT_EQ(check::kit_misses({miss, pass}), one);

    // A kit that could not be read leaves a failed figure, which is a miss too
    check::Figure unread = miss;
    unread.value = NAN;
    unread.detail = "cannot be compared";
    EXPECT_TRUE(test::has(check::kit_misses({unread}), "cannot be compared"));
}

TEST(FlowKitMiss, PendingRowNamesTheCornerOrTheArc)
{
    const auto folder = test::fresh_folder("kit_miss");
    const std::string pending = (folder / "pending").string();
    std::ofstream(pending) << "pads:liberty:ff/present          left out\n"
                              "pads:liberty:tt/present          left out: fall_transition 14.1%\n"
                              "ixems:liberty:out_pad_fast/ss    left out\n"
                              "\n";
    EXPECT_EQ(check::pending_row_for(pending, "out_pad_fast", "tt", false), "pads:liberty:tt/present");
    EXPECT_EQ(check::pending_row_for(pending, "out_pad_fast", "ss", true), "ixems:liberty:out_pad_fast/ss");
    // a written library needs the arc's own row, and a corner left out its corner's row
    EXPECT_EQ(check::pending_row_for(pending, "out_pad_fast", "tt", true), "");
    EXPECT_EQ(check::pending_row_for(pending, "out_pad_fast", "ss", false), "");
    EXPECT_EQ(check::pending_row_for(pending, "out_pad_fast", "cold", false), "");
    EXPECT_EQ(check::pending_row_for(pending, "enable", "ss", true), "");
    EXPECT_THROW(check::pending_row_for((folder / "nothing").string(), "out_pad_fast", "tt", false), InputError);
}

TEST(CheckHeldBack, FigureNeedsTheCornerRowOfThePendingList)
{
    const auto folder = test::fresh_folder("held_back");
    const std::string pending = (folder / "pending").string();
    std::ofstream(pending) << "pads:liberty:ss/present          held back\n";
    config::SampleArc entry;
    entry.arc.name = "oe_pad_disable";
    const std::string why = "its function arc OUT to PAD is not built at ss";

    const check::Figure listed = check::held_back_figure(pending, entry, "ss", why, "pad/ss/oe_pad_disable");
    EXPECT_TRUE(listed.pass);
    EXPECT_EQ(listed.name, "pad/ss/oe_pad_disable/listed");
    EXPECT_DOUBLE_EQ(listed.value, 0);
    EXPECT_TRUE(test::has(listed.detail, why)) << listed.detail;
    EXPECT_TRUE(test::has(listed.detail, "listed as pads:liberty:ss/present")) << listed.detail;

    // the arc's own row does not stand for a corner whose library is not written
    std::ofstream(pending) << "ixems:liberty:oe_pad_disable/tt    held back\n";
    const check::Figure missing = check::held_back_figure(pending, entry, "tt", why, "pad/tt/oe_pad_disable");
    EXPECT_FALSE(missing.pass);
    EXPECT_DOUBLE_EQ(missing.value, 1);
    EXPECT_TRUE(test::has(missing.detail, "names the corner")) << missing.detail;
}
