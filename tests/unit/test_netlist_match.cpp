#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "support.hpp"

#include "netlist/layout_match.hpp"
#include "netlist/netlist.hpp"

using namespace ixems::test;

namespace {

using namespace ixems::netlist;

const std::string source_dir = kSource;
const std::string cases = source_dir + "/tests/cases/netlist_match/";
const std::string gpiov2 = "sky130_fd_io__top_gpiov2";



// Rows of one subckt from its .SUBCKT row to its .ENDS row, empty when absent
std::string block(const std::string& text, const std::string& name)
{
    std::size_t begin = text.find(".SUBCKT " + name + " ");
    if (begin == std::string::npos)
        return "";
    std::size_t end = text.find(".ENDS " + name + "\n", begin);
    return end == std::string::npos ? "" : text.substr(begin, end - begin);
}

std::string schematic(const std::string& table)
{
    return lvs_schematic(closure(cases + "kit.spice", "top_cell"), read_layout_match(cases + table));
}

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

// TABLE READING
TEST(NetlistMatchTable, RowsLoad)
{
    LayoutMatch table = read_layout_match(cases + "table.toml");
    EXPECT_EQ(table.path, cases + "table.toml");
    EXPECT_EQ(table.reason, "Small kit drawn with other sizes");
    ASSERT_EQ(table.sizes.size(), 2u);
    EXPECT_EQ(table.sizes[0].path, "Xa/Xs/RI1");
    EXPECT_DOUBLE_EQ(table.sizes[0].w, 0.26);
    EXPECT_DOUBLE_EQ(table.sizes[0].l, 0.01);
    EXPECT_EQ(table.sizes[0].line, 3);
    EXPECT_DOUBLE_EQ(table.sizes[1].w, 1.0);
    EXPECT_EQ(table.sizes[1].line, 8);
    ASSERT_EQ(table.nodes.size(), 1u);
    const NodeEdit& node = table.nodes[0];
    EXPECT_EQ(node.subckt, "single_block");
    EXPECT_EQ(node.instance, "RI9");
    EXPECT_EQ(node.terminal, 1);
    EXPECT_EQ(node.node, "ri9_open");
    EXPECT_EQ(node.reason, "drawn with one end unconnected");
    EXPECT_EQ(node.line, 13);
}

TEST(NetlistMatchTable, MissingFileFails)
{
    std::string message = error_of([] { read_layout_match(cases + "no_table.toml"); });
    EXPECT_TRUE(has(message, "no_table.toml: cannot open file")) << message;
}

TEST(NetlistMatchTable, GarbledFails)
{
    std::string message = error_of([] { read_layout_match(cases + "garbled.toml"); });
    EXPECT_TRUE(has(message, "garbled.toml:3: not valid TOML")) << message;
}

TEST(NetlistMatchTable, UnknownKeyFails)
{
    std::string message = error_of([] { read_layout_match(cases + "unknown_key.toml"); });
    EXPECT_TRUE(has(message, "unknown_key.toml:5: unknown key 'width' in size row")) << message;
}

TEST(NetlistMatchTable, BadValuesFail)
{
    std::string message = error_of([] { read_layout_match(cases + "zero_width.toml"); });
    EXPECT_TRUE(has(message, "zero_width.toml:5: w must be a positive number")) << message;
    message = error_of([] { read_layout_match(cases + "text_width.toml"); });
    EXPECT_TRUE(has(message, "text_width.toml:5: w must be a positive number")) << message;
    message = error_of([] { read_layout_match(cases + "negative_terminal.toml"); });
    EXPECT_TRUE(has(message, "negative_terminal.toml:6: terminal must be a whole number from 0")) << message;
    message = error_of([] { read_layout_match(cases + "empty_element.toml"); });
    EXPECT_TRUE(has(message, "empty_element.toml:3: path 'Xa//RI1'")) << message;
}

TEST(NetlistMatchTable, MissingFieldsFail)
{
    std::string message = error_of([] { read_layout_match(cases + "no_length.toml"); });
    EXPECT_TRUE(has(message, "no_length.toml:3: no l given")) << message;
    message = error_of([] { read_layout_match(cases + "no_reason.toml"); });
    EXPECT_TRUE(has(message, "no_reason.toml: no reason given")) << message;
}

// CLOSURE
TEST(NetlistMatchClosure, KeepsUnbinnedDevicesAndDropsUnusedSubckts)
{
    Prepared kit = closure(cases + "kit.spice", "top_cell");
    EXPECT_TRUE(kit.applied.empty());
    EXPECT_EQ(kit.subckts, (std::vector<std::string>{"short_block", "mid_block", "single_block", "top_cell"}));
    EXPECT_TRUE(has(kit.text, "sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6"));
}

// SIZE EDITS
TEST(NetlistMatchSchematic, SharedSubcktIsCopiedForTheEditedPathOnly)
{
    std::string text = schematic("one_path.toml");
    std::string top = block(text, "top_cell");
    EXPECT_TRUE(has(top, "Xa PAD VDD mid_block__u0\n")) << top;
    EXPECT_TRUE(has(top, "Xb PAD VSS mid_block\n")) << top;

    std::string copied_mid = block(text, "mid_block__u0");
    EXPECT_TRUE(has(copied_mid, "Xs A net1 short_block__u0\n")) << copied_mid;
    EXPECT_TRUE(has(copied_mid, "Xt net1 B short_block\n")) << copied_mid;
    std::string mid = block(text, "mid_block");
    EXPECT_TRUE(has(mid, "Xs A net1 short_block\n")) << mid;

    std::string copied = block(text, "short_block__u0");
    EXPECT_TRUE(has(copied, "* layout match (one_path.toml:3): W=0.66 L=0.01 drawn as W=0.26 L=0.01\n"
                            "RI1 A n1 sky130_fd_pr__res_generic_m1 W=0.26 L=0.01\n"))
        << copied;
    EXPECT_TRUE(has(copied, "RI2 B n1 sky130_fd_pr__res_generic_m1 w=0.66 l=0.01\n")) << copied;
    std::string original = block(text, "short_block");
    EXPECT_TRUE(has(original, "RI1 A n1 sky130_fd_pr__res_generic_m1 W=0.66 L=0.01\n")) << original;
    EXPECT_EQ(count(text, "drawn as"), 1u);
    EXPECT_FALSE(has(text, "unused_block"));
}

TEST(NetlistMatchSchematic, EditsOnOnePathShareOneCopy)
{
    std::string text = schematic("one_copy.toml");
    std::string top = block(text, "top_cell");
    EXPECT_TRUE(has(top, "Xa PAD VDD mid_block__u0\n")) << top;
    EXPECT_TRUE(has(top, "Xb PAD VSS mid_block__u1\n")) << top;
    EXPECT_EQ(block(text, "mid_block"), "") << "the kit's mid_block is no longer used";

    std::string first = block(text, "short_block__u0");
    EXPECT_TRUE(has(first, "RI1 A n1 sky130_fd_pr__res_generic_m1 W=0.26 L=0.01\n")) << first;
    EXPECT_TRUE(has(first, "RI2 B n1 sky130_fd_pr__res_generic_m1 w=0.3 l=0.02\n")) << first;
    std::string second = block(text, "short_block__u1");
    EXPECT_TRUE(has(second, "RI1 A n1 sky130_fd_pr__res_generic_m1 W=0.4 L=0.01\n")) << second;
    EXPECT_TRUE(has(second, "RI2 B n1 sky130_fd_pr__res_generic_m1 w=0.66 l=0.01\n")) << second;
    EXPECT_TRUE(has(block(text, "mid_block__u1"), "Xs A net1 short_block__u1\n"));
    EXPECT_TRUE(has(block(text, "mid_block__u1"), "Xt net1 B short_block\n"));
    EXPECT_EQ(count(text, ".SUBCKT short_block"), 3u);
    EXPECT_EQ(count(text, "drawn as"), 3u);
}

TEST(NetlistMatchSchematic, SubcktUsedOnceIsEditedInPlace)
{
    std::string text = schematic("in_place.toml");
    EXPECT_FALSE(has(text, "__u"));
    EXPECT_TRUE(has(block(text, "single_block"), "RI8 A B sky130_fd_pr__res_generic_m1 W=0.03 L=0.005\n"));
    EXPECT_TRUE(has(block(text, "top_cell"), "Xone PAD VSS single_block\n"));
}

TEST(NetlistMatchSchematic, ContinuationRowsAreJoinedOnEdit)
{
    std::string text = schematic("continued.toml");
    std::string copied = block(text, "short_block__u0");
    EXPECT_TRUE(has(copied, "RI3 A B sky130_fd_pr__res_generic_m2 W=0.65 L=0.02\n* comment between continuation rows\n"))
        << copied;
    EXPECT_TRUE(has(block(text, "short_block"), "RI3 A\n+ B sky130_fd_pr__res_generic_m2 W=0.26\n"));
    EXPECT_TRUE(has(block(text, "mid_block__u0"), "Xt net1 B short_block__u0\n"));
    EXPECT_TRUE(has(block(text, "top_cell"), "Xb PAD VSS mid_block__u0\n"));
}

TEST(NetlistMatchSchematic, BadPathsFailWithTheirLine)
{
    std::string message = error_of([] { schematic("missing_path.toml"); });
    EXPECT_TRUE(has(message, "missing_path.toml:8: path Xa/Xq/RI1: no subckt instance Xq in subckt mid_block")) << message;
    message = error_of([] { schematic("missing_device.toml"); });
    EXPECT_TRUE(has(message, "missing_device.toml:3: path Xa/Xs/RI7: no instance RI7 in subckt short_block__u0"))
        << message;
    message = error_of([] { schematic("not_device.toml"); });
    EXPECT_TRUE(has(message, "not_device.toml:3: path Xa/Xs ends at a subckt instance, not a device")) << message;
    message = error_of([] { schematic("no_size.toml"); });
    EXPECT_TRUE(has(message, "no_size.toml:3: path Xone/Xdiode: the device has no W and L")) << message;
    message = error_of([] { schematic("duplicate.toml"); });
    EXPECT_TRUE(has(message, "duplicate.toml:8: path xa/xs/ri1 is edited already at line 3")) << message;
}

// NODE EDITS
TEST(NetlistMatchSchematic, NodeEditGivesTheTerminalANewNode)
{
    std::string text = schematic("node.toml");
    std::string single = block(text, "single_block");
    EXPECT_TRUE(has(single, "* layout match (node.toml:3): terminal 1 moved from B to ri8_open, drawn with one end "
                            "unconnected\nRI8 A ri8_open sky130_fd_pr__res_generic_m1 W=0.02 L=0.005\n"))
        << single;
    EXPECT_TRUE(has(single, "RI9 n2 B sky130_fd_pr__res_generic_m1 W=0.02 L=0.005\n")) << single;
}

TEST(NetlistMatchSchematic, NodeEditReachesEveryCopy)
{
    std::string text = schematic("node_in_copies.toml");
    for (const std::string name : {"short_block", "short_block__u0"})
        EXPECT_TRUE(has(block(text, name), "RI2 ri2_open n1 sky130_fd_pr__res_generic_m1 w=0.66 l=0.01\n")) << name;
    EXPECT_EQ(count(text, "ri2_open, drawn with one end unconnected"), 2u);
}

TEST(NetlistMatchSchematic, BadNodeRowsFailWithTheirLine)
{
    std::string message = error_of([] { schematic("terminal_past.toml"); });
    EXPECT_TRUE(has(message, "terminal_past.toml:3: terminal 2 is past the last of the 2 nodes of RI8")) << message;
    message = error_of([] { schematic("node_used.toml"); });
    EXPECT_TRUE(has(message, "node_used.toml:3: node n2 is already used in subckt single_block by RI9")) << message;
    message = error_of([] { schematic("node_port.toml"); });
    EXPECT_TRUE(has(message, "node_port.toml:3: node A is a port of subckt single_block")) << message;
    message = error_of([] { schematic("node_missing.toml"); });
    EXPECT_TRUE(has(message, "node_missing.toml:3: no instance RI7 in subckt single_block")) << message;
}

// REAL KIT
std::string kit_spice()
{
    return std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice";
}

TEST(NetlistMatchKit, Gpiov2TableEditsOneDevicePerRow)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    LayoutMatch table = read_layout_match(source_dir + "/netlist/layout_match.toml");
    ASSERT_FALSE(table.sizes.empty());
    ASSERT_FALSE(table.nodes.empty());
    std::string text = lvs_schematic(closure(kit_spice(), gpiov2), table);

    EXPECT_EQ(count(text, " drawn as W="), table.sizes.size());
    std::set<std::string> rows;
    for (std::size_t at = text.find("* layout match (layout_match.toml:"); at != std::string::npos;
         at = text.find("* layout match (layout_match.toml:", at + 1))
        rows.insert(text.substr(at, text.find(')', at) - at));
    EXPECT_EQ(rows.size(), table.sizes.size() + table.nodes.size());
    EXPECT_TRUE(has(text, "w=5.57 l=0.6"));
    EXPECT_FALSE(has(text, "w=5.4 l=0.6"));
}

}  // namespace
