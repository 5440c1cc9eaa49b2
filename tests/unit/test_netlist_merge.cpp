#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"

#include "netlist/merge.hpp"
#include "netlist/netlist.hpp"

using namespace ixems::test;
using namespace ixems::netlist;

namespace {

const std::string cases = kSource + "/tests/cases/netlist/";

Transistor finger(const std::string& name, const std::string& drain, const std::string& source,
                  std::vector<std::pair<std::string, std::string>> params, const std::string& device = "test_nfet",
                  const std::string& gate = "G", const std::string& bulk = "VDD")
{
    Transistor transistor;
    transistor.name = name;
    transistor.device = device;
    transistor.nodes = {drain, gate, source, bulk};
    transistor.params = std::move(params);
    transistor.line = 10;
    return transistor;
}

std::vector<std::pair<std::string, std::string>> sized(const std::string& ad, const std::string& pd,
                                                       const std::string& as, const std::string& ps,
                                                       const std::string& w = "5", const std::string& l = "0.6")
{
    return {{"ad", ad}, {"pd", pd}, {"as", as}, {"ps", ps}, {"w", w}, {"l", l}};
}

// The merged line without the instance name, which is the first member's
std::string body(const std::string& text)
{
    return text.substr(text.find(' '));
}

// MERGED GROUPS
TEST(NetlistMerge, ThreeFingersOneSwappedSumOnTheirNodes)
{
    const std::vector<Transistor> fingers = {
        finger("X1", "PAD", "VDD", sized("1", "6", "2", "7")),
        finger("X2", "PAD", "VDD", sized("1.5", "6.5", "2.5", "7.5")),
        finger("X3", "VDD", "PAD", sized("3", "8", "1.25", "6.25")),
    };
    const auto groups = merge_parallel(fingers, "cell.spice");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 1, 2}));
    EXPECT_EQ(groups[0].text, "X1 PAD G VDD VDD test_nfet ad=1.25 pd=6.25 as=2.5 ps=7.5 w=5 l=0.6 m=3");
}

TEST(NetlistMerge, UnequalAreasInBothOrdersGiveOneLine)
{
    const Transistor small = finger("X1", "PAD", "VDD", sized("1", "6", "2", "7"));
    const Transistor large = finger("X2", "PAD", "VDD", sized("3", "8", "4", "9"));
    const auto forward = merge_parallel({small, large}, "cell.spice");
    const auto backward = merge_parallel({large, small}, "cell.spice");
    ASSERT_EQ(forward.size(), 1u);
    ASSERT_EQ(backward.size(), 1u);
    EXPECT_EQ(body(forward[0].text), " PAD G VDD VDD test_nfet ad=2 pd=7 as=3 ps=8 w=5 l=0.6 m=2");
    EXPECT_EQ(body(backward[0].text), body(forward[0].text));
}

TEST(NetlistMerge, AnyOtherDifferenceKeepsDevicesApart)
{
    const Transistor base = finger("X1", "PAD", "VDD", sized("1", "6", "2", "7"));
    auto with = [&](std::function<void(Transistor&)> change) {
        Transistor other = base;
        other.name = "X2";
        change(other);
        return merge_parallel({base, other}, "cell.spice").size();
    };
    EXPECT_EQ(with([](Transistor&) {}), 1u);
    EXPECT_EQ(with([](Transistor& t) { t.params[4].second = "5.01"; }), 0u) << "W";
    EXPECT_EQ(with([](Transistor& t) { t.params[5].second = "0.5"; }), 0u) << "L";
    EXPECT_EQ(with([](Transistor& t) { t.nodes[1] = "G2"; }), 0u) << "gate";
    EXPECT_EQ(with([](Transistor& t) { t.nodes[3] = "VSS"; }), 0u) << "bulk";
    EXPECT_EQ(with([](Transistor& t) { t.nodes[2] = "VSS"; }), 0u) << "source node";
    EXPECT_EQ(with([](Transistor& t) { t.device = "test_pfet"; }), 0u) << "model";
    EXPECT_EQ(with([](Transistor& t) { t.params.emplace_back("sa", "0.265"); }), 0u) << "a parameter only one has";
    EXPECT_EQ(with([](Transistor& t) { t.params.emplace_back("nf", "2"); }), 0u) << "nf";
    EXPECT_EQ(with([](Transistor& t) { t.params.emplace_back("mult", "2"); }), 0u) << "mult";
    // Equal by value, written differently
    EXPECT_EQ(with([](Transistor& t) { t.params[4].second = "5.0"; }), 1u);
    EXPECT_EQ(with([](Transistor& t) { t.params[5].second = "0.6u"; }), 0u) << "0.6u is not 0.6";
}

TEST(NetlistMerge, OwnMultipliersAddAndWeighTheAreas)
{
    auto twice = sized("1", "6", "2", "7");
    twice.emplace_back("m", "2");
    const std::vector<Transistor> fingers = {
        finger("X1", "PAD", "VDD", twice),
        finger("X2", "PAD", "VDD", sized("4", "9", "5", "10")),
    };
    const auto groups = merge_parallel(fingers, "cell.spice");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].text, "X1 PAD G VDD VDD test_nfet ad=2 pd=7 as=3 ps=8 w=5 l=0.6 m=3");
}

TEST(NetlistMerge, EqualFingerCountsMerge)
{
    auto fingered = sized("1", "12", "2", "14", "10");
    fingered.emplace_back("nf", "2");
    const auto groups =
        merge_parallel({finger("X1", "PAD", "VDD", fingered), finger("X2", "VDD", "PAD", fingered)}, "cell.spice");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].text, "X1 PAD G VDD VDD test_nfet ad=1.5 pd=13 as=1.5 ps=13 w=10 l=0.6 nf=2 m=2");
}

TEST(NetlistMerge, DrainOnSourceMergesOnlyItsOwnGeometry)
{
    const Transistor tied = finger("X1", "VSS", "VSS", sized("1.325", "10.53", "0", "0"), "test_nfet", "VSS", "VSS");
    Transistor same = tied;
    same.name = "X2";
    Transistor other = tied;
    other.name = "X3";
    other.params[0].second = "2";

    const auto groups = merge_parallel({tied, same, other}, "cell.spice");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 1}));
    EXPECT_EQ(groups[0].text, "X1 VSS VSS VSS VSS test_nfet ad=1.325 pd=10.53 as=0 ps=0 w=5 l=0.6 m=2");
}

// BSIM4 clamps a perimeter short of the gate edge, so such fingers are summed only when equal
TEST(NetlistMerge, PerimeterJustUnderTheWidthSplitsByGeometry)
{
    const std::vector<Transistor> fingers = {
        finger("X1", "PAD", "VDD", sized("1", "4.99", "2", "7")),
        finger("X2", "PAD", "VDD", sized("3", "8", "4", "9")),
        finger("X3", "PAD", "VDD", sized("1", "4.99", "2", "7")),
    };
    const auto groups = merge_parallel(fingers, "cell.spice");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 2}));

    // At the width itself every perimeter counts, so all three sum
    std::vector<Transistor> at_width = fingers;
    at_width[0].params[1].second = "5";
    at_width[2].params[1].second = "5";
    const auto summed = merge_parallel(at_width, "cell.spice");
    ASSERT_EQ(summed.size(), 1u);
    EXPECT_EQ(summed[0].members.size(), 3u);
}

TEST(NetlistMerge, GarbledParametersFailWithTheirLine)
{
    const Transistor good = finger("X1", "PAD", "VDD", sized("1", "6", "2", "7"));
    Transistor empty = good;
    empty.name = "X2";
    empty.params[0].second = "";
    empty.line = 12;
    std::string message = error_of([&] { merge_parallel({good, empty}, "cell.spice"); });
    EXPECT_TRUE(has(message, "cell.spice:12:")) << message;
    EXPECT_TRUE(has(message, "X2")) << message;

    Transistor word = good;
    word.name = "X3";
    word.params[2].second = "two";
    word.line = 13;
    message = error_of([&] { merge_parallel({good, word}, "cell.spice"); });
    EXPECT_TRUE(has(message, "cell.spice:13:")) << message;
    EXPECT_TRUE(has(message, "as=two")) << message;

    Transistor none = good;
    none.params.emplace_back("m", "0");
    message = error_of([&] { merge_parallel({none}, "cell.spice"); });
    EXPECT_TRUE(has(message, "multiplier")) << message;
}

// PREPARED NETLIST
TEST(NetlistMerge, PreparedNetlistHoldsOneLineAndBothCounts)
{
    const ModelBins bins = read_model_bins(cases + "models.lib", "tt");
    const Prepared merged = prepare(cases + "fingers.spice", "finger_cell", {}, bins);
    EXPECT_EQ(merged.transistors_before, 4u);
    EXPECT_EQ(merged.transistors_after, 2u);
    EXPECT_TRUE(has(merged.text, "* transistors: 4 as read, 2 after merging")) << merged.text;
    EXPECT_TRUE(has(merged.text, "\nX1 PAD G VDD VDD test_nfet ad=1.25 pd=6.25 as=2.5 ps=7.5 w=5 l=0.6 m=3\n"))
        << merged.text;
    EXPECT_FALSE(has(merged.text, "X2 ")) << merged.text;
    EXPECT_FALSE(has(merged.text, "X3 ")) << merged.text;
    EXPECT_FALSE(has(merged.text, "+ as=1.25")) << merged.text;
    EXPECT_TRUE(has(merged.text, "\nR1 PAD VSS")) << merged.text;
    EXPECT_TRUE(has(merged.text, "\nX4 PAD G VSS VSS test_nfet ad=1 pd=6 as=2 ps=7 w=4 l=0.6\n")) << merged.text;

    const Prepared apart = prepare(cases + "fingers.spice", "finger_cell", {}, bins, Merge::none);
    EXPECT_EQ(apart.transistors_after, 4u);
    EXPECT_TRUE(has(apart.text, "\nX2 PAD G VDD VDD")) << apart.text;
    EXPECT_TRUE(has(apart.text, "\n+ as=1.25 ps=6.25 w=5 l=0.6\n")) << apart.text;
}

TEST(NetlistMerge, GarbledTransistorLineFailsAndNothingIsWritten)
{
    const ModelBins bins = read_model_bins(cases + "models.lib", "tt");
    const std::filesystem::path target = fresh_folder("merge_garbled") / "finger_cell.spice";
    const std::string message = error_of([&] {
        write_prepared(prepare(cases + "fingers_garbled.spice", "finger_cell", {}, bins), target.string());
    });
    EXPECT_TRUE(has(message, "fingers_garbled.spice:5:")) << message;
    EXPECT_TRUE(has(message, "names 3 nodes")) << message;
    EXPECT_FALSE(std::filesystem::exists(target));
}

}  // namespace
