#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "check/kit_median.hpp"
#include "config/error.hpp"
#include "flow/checks.hpp"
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
    EXPECT_DOUBLE_EQ(flow::pin_capacitance(library, "pad", "PAD", "pads.lib"), 1.5);
    EXPECT_DOUBLE_EQ(flow::pin_capacitance(library, "pad", "Y", "pads.lib"), 0.0);
}

TEST(FlowKitLoad, MissingPinOrCapacitanceFails)
{
    const auto library = liberty::parse_text(kLibrary, "pads.lib");
    EXPECT_THROW(flow::pin_capacitance(library, "pad", "Z", "pads.lib"), InputError);
    EXPECT_THROW(flow::pin_capacitance(library, "pad", "Q", "pads.lib"), InputError);
    EXPECT_THROW(flow::pin_capacitance(library, "nocell", "PAD", "pads.lib"), InputError);
}

TEST(FlowKitLoad, ShippedPadCapacitanceIsTheDelayIndexOffset)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        GTEST_SKIP() << "PDK_ROOT is not set";
    const std::string path = std::string(root) +
                             "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
    const auto library = liberty::parse_file(path);
    const double pad = flow::pin_capacitance(library, "sky130_fd_io__top_gpiov2", "PAD", path);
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

    const auto shifted = check::kit_median(flow::at_external_load(ours, 1.5, 0.0), kit, 25.0, "shifted");
    ASSERT_EQ(shifted.by_class.size(), 1u);
    EXPECT_NEAR(shifted.by_class.front().value, 0.0, 1e-9);

    // the two pin capacitances enter with opposite signs, in either order
    const auto both = flow::at_external_load(ours, 1.5, 0.5);
    EXPECT_DOUBLE_EQ(both.tables.at("cell_rise").index_2.front(), 1.0);
    const auto reversed = flow::at_external_load(ours, 0.5, 1.5);
    EXPECT_DOUBLE_EQ(reversed.tables.at("cell_rise").index_2.front(), -1.0);
}
