#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <string>

#include "check/committed.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

using namespace ixems;
using test::has;

namespace {

// A library in the written form: a define and its attribute, two pins with capacitance, and an
// enable and a disable arc from OE_N
const std::string kWritten = R"(library (pads_cold) {
  define (zstate_leak_threshold_pct, library, string);
  time_unit : "1ns";
  zstate_leak_threshold_pct : "0.1";
  nom_temperature : -55;
  cell (pad) {
    pin (OE_N) { direction : input; capacitance : 0.0200; }
    pin (OUT) { direction : input; capacitance : 0.0100; }
    pin (PAD) {
      direction : inout;
      three_state : "OE_N";
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (tmg) { index_1 ("0.01, 1.5"); index_2 ("0.01, 5"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise (tmg) { index_1 ("0.01, 1.5"); index_2 ("0.01, 5"); values ("1, 1", "2, 2"); }
      }
    }
  }
})";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

liberty::Group parsed(const std::string& text)
{
    return liberty::parse_text(text, "pads_cold.lib");
}

// The text figure of a committed library against kWritten
check::Figure text_against(const std::string& committed)
{
    return check::committed_text(parsed(kWritten), parsed(committed), "pad/cold/committed");
}

}  // namespace

// TEXT

TEST(CommittedText, SameLibraryPasses)
{
    const auto figure = text_against(kWritten);
    EXPECT_TRUE(figure.pass) << figure.detail;
    EXPECT_EQ(figure.value, 0);
    EXPECT_EQ(figure.name, "pad/cold/committed/text");
}

TEST(CommittedText, MissingDefineAndZStateShareFailNamingThem)
{
    std::string old = replaced(kWritten, "  define (zstate_leak_threshold_pct, library, string);\n", "");
    old = replaced(old, "  zstate_leak_threshold_pct : \"0.1\";\n", "");
    const auto figure = text_against(old);
    EXPECT_FALSE(figure.pass);
    EXPECT_EQ(figure.value, 2);
    EXPECT_TRUE(has(figure.detail, "2 written now but not committed")) << figure.detail;
    EXPECT_TRUE(has(figure.detail, "define (zstate_leak_threshold_pct, library, string)")) << figure.detail;
    EXPECT_TRUE(has(figure.detail, "zstate_leak_threshold_pct : 0.1")) << figure.detail;
}

TEST(CommittedText, AnotherValueFailsInBothDirections)
{
    const std::string other = replaced(kWritten, "zstate_leak_threshold_pct : \"0.1\"", "zstate_leak_threshold_pct : \"10\"");
    const auto figure = text_against(other);
    EXPECT_FALSE(figure.pass);
    EXPECT_EQ(figure.value, 2);
    EXPECT_TRUE(has(figure.detail, "written now but not committed: library(pads_cold): zstate_leak_threshold_pct : 0.1"))
        << figure.detail;
    EXPECT_TRUE(has(figure.detail, "committed but not written now: library(pads_cold): zstate_leak_threshold_pct : 10"))
        << figure.detail;
}

TEST(CommittedText, AttributeOnlyInTheCommittedLibraryFails)
{
    const std::string more = replaced(kWritten, "  nom_temperature : -55;\n", "  nom_temperature : -55;\n  nom_voltage : 1.95;\n");
    const auto figure = text_against(more);
    EXPECT_FALSE(figure.pass);
    EXPECT_EQ(figure.value, 1);
    EXPECT_TRUE(has(figure.detail, "1 committed but not written now: library(pads_cold): nom_voltage : 1.95"))
        << figure.detail;
}

TEST(CommittedText, MissingEnableArcFailsNamingItsTimingType)
{
    const std::string enable = R"(      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (tmg) { index_1 ("0.01, 1.5"); index_2 ("0.01, 5"); values ("1, 2", "3, 4"); }
      }
)";
    const auto figure = text_against(replaced(kWritten, enable, ""));
    EXPECT_FALSE(figure.pass);
    EXPECT_TRUE(has(figure.detail, "timing(OE_N three_state_enable): timing_type : three_state_enable")) << figure.detail;
    EXPECT_TRUE(has(figure.detail, "timing_sense : negative_unate")) << figure.detail;
}

TEST(CommittedText, ArcOfAnotherSenseFails)
{
    const std::string flipped = replaced(kWritten, "timing_sense : positive_unate", "timing_sense : negative_unate");
    const auto figure = text_against(flipped);
    EXPECT_FALSE(figure.pass);
    EXPECT_TRUE(has(figure.detail, "timing_sense : positive_unate")) << figure.detail;
}

TEST(CommittedText, TableValuesAndCapacitancesAreLeftToTheirOwnFigures)
{
    std::string moved = replaced(kWritten, "values (\"1, 1\", \"2, 2\")", "values (\"1.3, 1.3\", \"2.6, 2.6\")");
    moved = replaced(moved, "index_1 (\"0.01, 1.5\"); index_2 (\"0.01, 5\"); values (\"1, 2\"",
                     "index_1 (\"0.01, 1\"); index_2 (\"0.01, 4\"); values (\"1, 2\"");
    moved = replaced(moved, "capacitance : 0.0200", "capacitance : 0.0300");
    const auto figure = text_against(moved);
    EXPECT_TRUE(figure.pass) << figure.detail;
}

TEST(CommittedText, GarbledCommittedLibraryFailsToParse)
{
    EXPECT_THROW(parsed("library (pads_cold) {\n  cell (pad) {\n    pin (PAD) { direction : inout;\n"), InputError);
}

// CAPACITANCE

TEST(CommittedCapacitance, JustWithinAndJustPastTheLimit)
{
    // 0.0200 pF written: 0.020998 pF is 4.99% over it, 0.021002 pF 5.01%
    const auto within = check::committed_capacitance(
        parsed(kWritten), parsed(replaced(kWritten, "capacitance : 0.0200", "capacitance : 0.020998")), 5.0, "c");
    EXPECT_TRUE(within.pass) << within.detail;
    EXPECT_NEAR(within.value, 4.99, 1e-9);
    const auto past = check::committed_capacitance(
        parsed(kWritten), parsed(replaced(kWritten, "capacitance : 0.0200", "capacitance : 0.021002")), 5.0, "c");
    EXPECT_FALSE(past.pass) << past.detail;
    EXPECT_NEAR(past.value, 5.01, 1e-9);
    const auto below = check::committed_capacitance(
        parsed(kWritten), parsed(replaced(kWritten, "capacitance : 0.0200", "capacitance : 0.018998")), 5.0, "c");
    EXPECT_FALSE(below.pass) << below.detail;
}

TEST(CommittedCapacitance, WorstIsTheLargerInEitherOrder)
{
    // OE_N 2% over and OUT 4% under, then OE_N 4% over and OUT 2% under
    std::string first = replaced(kWritten, "capacitance : 0.0200", "capacitance : 0.0204");
    first = replaced(first, "capacitance : 0.0100", "capacitance : 0.0096");
    std::string second = replaced(kWritten, "capacitance : 0.0200", "capacitance : 0.0208");
    second = replaced(second, "capacitance : 0.0100", "capacitance : 0.0098");
    const auto a = check::committed_capacitance(parsed(kWritten), parsed(first), 5.0, "c");
    const auto b = check::committed_capacitance(parsed(kWritten), parsed(second), 5.0, "c");
    EXPECT_NEAR(a.value, 4.0, 1e-9);
    EXPECT_NEAR(b.value, 4.0, 1e-9);
    EXPECT_TRUE(has(a.detail, "pin(OUT) capacitance")) << a.detail;
    EXPECT_TRUE(has(b.detail, "pin(OE_N) capacitance")) << b.detail;
    EXPECT_TRUE(a.pass && b.pass);
}

TEST(CommittedCapacitance, PinWithACapacitanceInOneLibraryAloneFails)
{
    const std::string without = replaced(kWritten, " capacitance : 0.0100;", "");
    const auto fewer = check::committed_capacitance(parsed(kWritten), parsed(without), 5.0, "c");
    EXPECT_FALSE(fewer.pass);
    EXPECT_TRUE(has(fewer.detail, "pin(OUT) capacitance written now but not committed")) << fewer.detail;
    const auto more = check::committed_capacitance(parsed(without), parsed(kWritten), 5.0, "c");
    EXPECT_FALSE(more.pass);
    EXPECT_TRUE(has(more.detail, "pin(OUT) capacitance committed but not written now")) << more.detail;
}

TEST(CommittedCapacitance, NotANumberFailsWithItsPin)
{
    const std::string garbled = replaced(kWritten, "capacitance : 0.0100", "capacitance : 0.01x");
    const auto message =
        test::error_of([&] { check::committed_capacitance(parsed(kWritten), parsed(garbled), 5.0, "c"); });
    EXPECT_TRUE(has(message, "bad number '0.01x' for capacitance")) << message;
}

// PRESENCE

TEST(CommittedPresent, WrittenWithoutCommittedAndCommittedWithoutWrittenFail)
{
    const auto folder = test::fresh_folder("committed_present");
    const auto written = folder / "build" / "pad.lib";
    const auto committed = folder / "results" / "cold" / "pad.lib";
    EXPECT_EQ(check::committed_library_path((folder / "results").string(), "cold", "pad"), committed.string());
    EXPECT_FALSE(check::committed_present(written.string(), committed.string(), "pad/cold/committed").applicable);

    std::filesystem::create_directories(written.parent_path());
    std::ofstream(written) << kWritten;
    const auto missing = check::committed_present(written.string(), committed.string(), "pad/cold/committed");
    EXPECT_TRUE(missing.applicable);
    EXPECT_FALSE(missing.pass);
    EXPECT_TRUE(has(missing.detail, "no library is committed at")) << missing.detail;

    std::filesystem::create_directories(committed.parent_path());
    std::ofstream(committed) << kWritten;
    EXPECT_TRUE(check::committed_present(written.string(), committed.string(), "pad/cold/committed").pass);

    std::filesystem::remove(written);
    const auto stale = check::committed_present(written.string(), committed.string(), "pad/cold/committed");
    EXPECT_FALSE(stale.pass);
    EXPECT_TRUE(has(stale.detail, "is committed, and this run wrote no library")) << stale.detail;
}

// THE LIBRARY WRITTEN BEFORE THE Z-STATE SHARE

namespace {

const std::string kCell = "sky130_fd_io__top_gpiov2";

liberty::Group case_library(const std::string& name)
{
    return liberty::parse_file(test::kSource + "/tests/cases/committed/" + name);
}

// The disable arc's cell_rise and cell_fall, the classes that its decks measure
liberty::Arc disable_arc(const liberty::Group& library)
{
    auto arc = liberty::find_arc(library, kCell, "PAD", "OE_N", "three_state_disable", "DM[2] & DM[1] & !DM[0] & !SLOW");
    EXPECT_TRUE(arc.has_value());
    if (!arc)
        return {};
    arc->tables.erase("rise_transition");
    arc->tables.erase("fall_transition");
    return *arc;
}

// The direct releases at the disable arc's two unseen points (4.827 pF, where the tables are flat in load),
// from ixems check at cold on the code of commit beaaaf5, ending at the header's 0.1% share
std::vector<check::Direct> direct_releases()
{
    return {{{0.2583333, 4.827483}, {{"cell_rise", 1.807882}, {"cell_fall", 1.878575}}},
            {{1.0033333, 4.827483}, {{"cell_rise", 1.885339}, {"cell_fall", 1.956214}}}};
}

}  // namespace

TEST(CommittedCase, LibraryBeforeTheShareLacksTheEnableArcAndTheShare)
{
    const auto figure = check::committed_text(case_library("cold_written.lib"), case_library("cold_before_share.lib"),
                                              kCell + "/cold/committed");
    EXPECT_FALSE(figure.pass);
    EXPECT_TRUE(has(figure.detail, "define (zstate_leak_threshold_pct, library, string)")) << figure.detail;
    EXPECT_TRUE(has(figure.detail, "zstate_leak_threshold_pct : 0.1")) << figure.detail;
    EXPECT_TRUE(has(figure.detail, "timing(OE_N three_state_enable when DM[2] & DM[1] & !DM[0] & !SLOW)"))
        << figure.detail;
    const auto capacitance = check::committed_capacitance(case_library("cold_written.lib"),
                                                          case_library("cold_before_share.lib"), 5.0, "c");
    EXPECT_TRUE(capacitance.pass) << capacitance.detail;
}

TEST(CommittedCase, DisableTablesBeforeTheShareMissTheDirectReleasesAndTheWrittenOnesHold)
{
    const auto before = check::unseen_worst(disable_arc(case_library("cold_before_share.lib")), direct_releases(),
                                            check::kUnseenLimitPct, check::kUnseenLimitPs, "before");
    ASSERT_EQ(before.size(), 2u);
    for (const auto& figure : before)
        EXPECT_FALSE(figure.pass) << figure.name;
    EXPECT_NEAR(before[0].value, 30.68, 0.01);   // cell_fall at 0.258 ns
    EXPECT_NEAR(before[1].value, 15.84, 0.01);   // cell_rise
    const auto written = check::unseen_worst(disable_arc(case_library("cold_written.lib")), direct_releases(),
                                             check::kUnseenLimitPct, check::kUnseenLimitPs, "written");
    ASSERT_EQ(written.size(), 2u);
    for (const auto& figure : written)
        EXPECT_TRUE(figure.pass) << figure.name << " " << figure.value;
    EXPECT_NEAR(written[0].value, 1.52, 0.01);
    EXPECT_NEAR(written[1].value, 1.38, 0.01);
}
