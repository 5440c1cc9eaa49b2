#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>

#include "support.hpp"

#include "config/config.hpp"
#include "netlist/netlist.hpp"

using namespace ixems::test;

namespace {

using namespace ixems::netlist;

const std::string source_dir = kSource;
const std::string cases = source_dir + "/tests/cases/netlist/";
const std::string kit = cases + "kit.spice";



ModelBins test_bins()
{
    return read_model_bins(cases + "models.lib", "tt");
}

// MODEL BINS
TEST(NetlistBins, ReadsTheSectionWithItsScale)
{
    ModelBins bins = test_bins();
    ASSERT_EQ(bins.size(), 2u);
    ASSERT_EQ(bins.at("test_esd_nfet").size(), 1u);
    const Bin& esd = bins.at("test_esd_nfet").front();
    EXPECT_DOUBLE_EQ(esd.lmin, 5.45e-07);
    EXPECT_DOUBLE_EQ(esd.lmax, 1.05e-06);
    EXPECT_DOUBLE_EQ(esd.wmin, 17.495e-06);
    EXPECT_DOUBLE_EQ(esd.wmax, 1.05e-04);
    EXPECT_DOUBLE_EQ(esd.scale, 1e-6);
    EXPECT_DOUBLE_EQ(bins.at("test_nfet").front().wmax, 2.0e-05);
}

TEST(NetlistBins, MissingIncludeInSectionFails)
{
    std::string message = error_of([] { read_model_bins(cases + "models.lib", "ss"); });
    EXPECT_TRUE(has(message, "models.lib:9: cannot open")) << message;
    EXPECT_TRUE(has(message, "devices_missing.spice")) << message;
}

TEST(NetlistBins, UnknownSectionFails)
{
    std::string message = error_of([] { read_model_bins(cases + "models.lib", "nokit"); });
    EXPECT_TRUE(has(message, "no .lib section 'nokit'")) << message;
}

TEST(NetlistBins, MissingModelFileFails)
{
    std::string message = error_of([] { read_model_bins(cases + "no_models.lib", "tt"); });
    EXPECT_TRUE(has(message, "cannot open")) << message;
    EXPECT_TRUE(has(message, "no_models.lib")) << message;
}

// SUBSTITUTION ROWS
TEST(NetlistSubstitutions, RowsLoad)
{
    std::vector<Substitution> rows = read_substitutions(cases + "substitutions.toml");
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].device, "test_esd_nfet");
    EXPECT_EQ(rows[0].condition, "w < 17.495");
    EXPECT_EQ(rows[0].replacement, "test_nfet");
    EXPECT_EQ(rows[0].line, 1);
}

TEST(NetlistSubstitutions, UnsupportedConditionFails)
{
    std::string message = error_of([] { read_substitutions(cases + "bad_condition.toml"); });
    EXPECT_TRUE(has(message, "bad_condition.toml:1: condition 'w <= 17.495'")) << message;
    message = error_of([] { read_substitutions(cases + "bad_condition_key.toml"); });
    EXPECT_TRUE(has(message, "bad_condition_key.toml:1: condition 'nf < 2'")) << message;
}

TEST(NetlistSubstitutions, UnknownKeyFails)
{
    std::string message = error_of([] { read_substitutions(cases + "unknown_key.toml"); });
    EXPECT_TRUE(has(message, "unknown_key.toml:5: unknown key 'why'")) << message;
}

TEST(NetlistSubstitutions, MissingFileFails)
{
    std::string message = error_of([] { read_substitutions(cases + "no_rows.toml"); });
    EXPECT_TRUE(has(message, "no_rows.toml: cannot open file")) << message;
}

// PREPARATION
TEST(NetlistPrepare, ClosureHoldsNeededSubcktsChildrenFirst)
{
    Prepared prepared = prepare(kit, "top_cell", read_substitutions(cases + "substitutions.toml"), test_bins());
    EXPECT_EQ(prepared.cell, "top_cell");
    EXPECT_EQ(prepared.ports, (std::vector<std::string>{"PAD", "IN", "VDD", "VSS"}));
    EXPECT_EQ(prepared.subckts, (std::vector<std::string>{"leaf_block", "mid_block", "top_cell"}));

    const std::string& text = prepared.text;
    EXPECT_EQ(text.rfind("* prepared from " + kit + "\n* cell top_cell\n", 0), 0u);
    EXPECT_FALSE(has(text, "unused_block"));
    EXPECT_FALSE(has(text, "fingered"));
    std::size_t leaf = text.find(".SUBCKT leaf_block");
    std::size_t mid = text.find(".SUBCKT mid_block");
    std::size_t top = text.find(".SUBCKT top_cell");
    ASSERT_NE(leaf, std::string::npos);
    EXPECT_LT(leaf, mid);
    EXPECT_LT(mid, top);
    EXPECT_TRUE(has(text, "Xmid1 PAD IN VDD\n+ VSS mid_block\n"));
}

TEST(NetlistPrepare, SubstitutionAppliesJustPastItsLimitOnly)
{
    Prepared prepared = prepare(kit, "top_cell", read_substitutions(cases + "substitutions.toml"), test_bins());

    // mid_block is placed twice, so its one substituted row counts once per instance path
    ASSERT_EQ(prepared.applied.size(), 2u);
    EXPECT_EQ(prepared.applied[0].rfind("Xmid0/Xesd_narrow (mid_block/Xesd_narrow): test_esd_nfet W=17.49 L=0.6 -> test_nfet", 0), 0u)
        << prepared.applied[0];
    EXPECT_EQ(prepared.applied[1].rfind("Xmid1/Xesd_narrow (mid_block/Xesd_narrow)", 0), 0u) << prepared.applied[1];
    EXPECT_TRUE(has(prepared.applied[0], "binned only from W = 17.495 um"));

    EXPECT_TRUE(has(prepared.text, "Xesd_narrow A B VSS VSS test_nfet m=1 w=17.49\n"));
    EXPECT_TRUE(has(prepared.text, "Xesd_wide A B VSS VSS test_esd_nfet m=1 w=17.5 l=0.6"));
    EXPECT_TRUE(has(prepared.text, "* substitution Xmid0/Xesd_narrow"));
}

TEST(NetlistPrepare, ConditionDirectionIsKept)
{
    // w > 17.495 takes the wide device and leaves the narrow one unbinned
    std::string message = error_of(
        [] { prepare(kit, "top_cell", read_substitutions(cases + "substitutions_above.toml"), test_bins()); });
    EXPECT_TRUE(has(message, "instance Xesd_narrow in subckt mid_block")) << message;
    EXPECT_FALSE(has(message, "Xesd_wide")) << message;
}

TEST(NetlistPrepare, UnbinnedDeviceWithoutRowFails)
{
    std::string message = error_of([] { prepare(kit, "top_cell", {}, test_bins()); });
    EXPECT_TRUE(has(message, "kit.spice:17: test_esd_nfet instance Xesd_narrow in subckt mid_block has W=17.49 L=0.6"))
        << message;
    EXPECT_FALSE(has(message, "Xesd_wide")) << message;
}

TEST(NetlistPrepare, FingersDivideWidthBeforeTheBinCheck)
{
    // leaf_block passes only as 2 fingers of 15 um; fingered fails as 4 fingers of 10 um
    EXPECT_NO_THROW(prepare(kit, "leaf_block", {}, test_bins()));
    std::string message = error_of([] { prepare(kit, "fingered", {}, test_bins()); });
    EXPECT_TRUE(has(message, "Xfingers in subckt fingered has W=40 L=0.6 nf=4")) << message;
}

TEST(NetlistPrepare, MissingKitFileFails)
{
    std::string message = error_of([] { prepare(cases + "nokit.spice", "top_cell", {}, test_bins()); });
    EXPECT_TRUE(has(message, "nokit.spice")) << message;
    EXPECT_TRUE(has(message, "cannot open")) << message;
}

TEST(NetlistPrepare, CellMissingFromKitFails)
{
    std::string message = error_of([] { prepare(kit, "no_such_cell", {}, test_bins()); });
    EXPECT_TRUE(has(message, "kit.spice: the kit holds no subckt named no_such_cell")) << message;
}

TEST(NetlistPrepare, WriteCreatesParentFolders)
{
    Prepared prepared = prepare(kit, "leaf_block", {}, test_bins());
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("ixems_netlist_" + std::to_string(::getpid()));
    std::filesystem::path target = folder / "deep" / "leaf_block.spice";
    write_prepared(prepared, target.string());

    std::ifstream in(target);
    std::stringstream back;
    back << in.rdbuf();
    EXPECT_EQ(back.str(), prepared.text);
    std::filesystem::remove_all(folder);
}

// REAL KIT
TEST(NetlistKit, Gpiov2PreparesWithTwoSubstitutions)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    ixems::config::CellList cells = ixems::config::read_cells(source_dir + "/cells/pads.toml");
    ixems::config::CornerFile corners = ixems::config::read_corners(source_dir + "/corners/sky130.toml");
    ModelBins bins = read_model_bins(corners.model_file, corners.corner("tt").section);
    std::vector<Substitution> rows = read_substitutions(source_dir + "/netlist/substitutions.toml");

    Prepared prepared = prepare(cells.kit_spice, "sky130_fd_io__top_gpiov2", rows, bins);
    ASSERT_EQ(prepared.applied.size(), 2u);
    for (const std::string& line : prepared.applied) {
        EXPECT_TRUE(has(line, "(sky130_fd_io__signal_5_sym_hv_local_5term/XI1): sky130_fd_pr__esd_nfet_g5v0d10v5 "
                              "W=5.4 L=0.6 -> sky130_fd_pr__nfet_g5v0d10v5"))
            << line;
    }
    EXPECT_EQ(prepared.subckts.back(), "sky130_fd_io__top_gpiov2");
    EXPECT_EQ(prepared.ports.size(), 39u);

    // every pin the cell file names is a port of the kit subckt
    const ixems::config::Cell& cell = cells.cell("sky130_fd_io__top_gpiov2");
    std::vector<std::string> pins = cell.open_pins;
    for (const auto& supply : cell.supplies)
        pins.push_back(supply.pin);
    for (const auto& mode : cell.modes) {
        for (const auto& [pin, level] : cell.levels(mode.name))
            pins.push_back(pin);
        pins.insert(pins.end(), mode.moving.begin(), mode.moving.end());
    }
    for (const std::string& pin : pins)
        EXPECT_NE(std::find(prepared.ports.begin(), prepared.ports.end(), pin), prepared.ports.end()) << pin;

    std::string message = error_of([&] { prepare(cells.kit_spice, "sky130_fd_io__top_gpiov2", {}, bins); });
    EXPECT_TRUE(has(message, "instance XI1 in subckt sky130_fd_io__signal_5_sym_hv_local_5term has W=5.4 L=0.6"))
        << message;
}

}  // namespace
