#include <gtest/gtest.h>

#include "support.hpp"

#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <string>

#include "config/config.hpp"
#include "config/error.hpp"
#include "deck/plan.hpp"
#include "deck/template.hpp"

using ixems::InputError;
using namespace ixems;
using namespace ixems::deck;

using namespace ixems::test;

namespace {

const std::string kCases = std::string(IXEMS_SOURCE_DIR) + "/tests/cases/deck/";

std::map<std::string, std::string> rc_step_values()
{
    return {{"label", "typical"}, {"vdd", "1.8"}, {"width", "40n"}, {"period", "80n"},
            {"r", "1k"},          {"c", "1p"},    {"stop", "10n"},  {"half", "0.9"}};
}


}  // namespace

// TEMPLATES

TEST(DeckTemplate, FillsEveryOccurrence)
{
    std::string text = read_template(kCases + "rc_step.sp");
    std::string deck = fill(text, rc_step_values(), "rc_step.sp");

    EXPECT_EQ(deck.find('{'), std::string::npos);
    EXPECT_NE(deck.find("rc step typical\n"), std::string::npos);
    EXPECT_NE(deck.find("val=0.9 rise=1 targ v(out) val=0.9 rise=1"), std::string::npos);
    EXPECT_NE(deck.find("pulse(0 1.8 1n 1p 1p 40n 80n)"), std::string::npos);
}

TEST(DeckTemplate, MissingValueNamesLineAndPlaceholder)
{
    std::map<std::string, std::string> values = rc_step_values();
    values.erase("half");
    std::string message = error_of([&] { fill(read_template(kCases + "rc_step.sp"), values, "rc_step.sp"); });
    EXPECT_EQ(message, "rc_step.sp:7: placeholder {half} has no value");
}

TEST(DeckTemplate, UnusedValueIsNamed)
{
    std::map<std::string, std::string> values = rc_step_values();
    values["temperature"] = "27";
    std::string message = error_of([&] { fill(read_template(kCases + "rc_step.sp"), values, "rc_step.sp"); });
    EXPECT_NE(message.find("rc_step.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("temperature"), std::string::npos) << message;
}

TEST(DeckTemplate, BraceExpressionIsRefused)
{
    std::string message = error_of([] { fill("title\nr1 a b {2*rval}\n", {}, "expr.sp"); });
    EXPECT_EQ(message.rfind("expr.sp:2: ", 0), 0u) << message;
    EXPECT_FALSE(error_of([] { fill("title\nr1 a b {r\n}\n", {{"r", "1k"}}, "open.sp"); }).empty());
    EXPECT_FALSE(error_of([] { fill("title\nr1 a b r}\n", {}, "close.sp"); }).empty());
}

TEST(DeckTemplate, ValuesAreNotRescanned)
{
    EXPECT_EQ(fill("t {a} {a}\n", {{"a", "{b}"}}, "inline"), "t {b} {b}\n");
}

TEST(DeckTemplate, MissingEmptyAndTitleStatementFilesFail)
{
    std::string missing = error_of([] { read_template(kCases + "no_such_template.sp"); });
    EXPECT_NE(missing.find("no_such_template.sp"), std::string::npos) << missing;

    std::string empty = error_of([] { read_template(kCases + "empty.sp"); });
    EXPECT_NE(empty.find("empty.sp"), std::string::npos) << empty;

    std::string title = error_of([] { read_template(kCases + "title_statement.sp"); });
    EXPECT_NE(title.find("title_statement.sp:1: "), std::string::npos) << title;
}

// PLANNER

TEST(Planner, BoundJustPastFails)
{
    Plan plan{{{"arc_a", "a", 40.0, {}}, {"arc_b", "b", 100.01, {}}}};
    std::string message = error_of([&] { check_bound(plan, 100.0); });
    EXPECT_NE(message.find("arc_b"), std::string::npos) << message;
    EXPECT_NE(message.find("100.01"), std::string::npos) << message;
    EXPECT_NE(message.find("100 ns"), std::string::npos) << message;
}

TEST(Planner, BoundExactlyMetPasses)
{
    Plan plan{{{"arc_a", "a", 100.0, {}}, {"arc_b", "b", 99.0, {}}}};
    EXPECT_NO_THROW(check_bound(plan, 100.0));
}

TEST(Planner, FirstDeckOverTheBoundIsNamed)
{
    Plan plan{{{"arc_a", "a", 10.0, {}}, {"arc_b", "b", 300.0, {}}, {"arc_c", "c", 200.0, {}}}};
    std::string message = error_of([&] { check_bound(plan, 100.0); });
    EXPECT_NE(message.find("arc_b"), std::string::npos) << message;
    EXPECT_EQ(message.find("arc_c"), std::string::npos) << message;
}

TEST(Planner, DeckWithoutCostFails)
{
    Deck deck;
    deck.name = "arc_unpriced";
    std::string message = error_of([&] { check_bound(Plan{{deck}}, 100.0); });
    EXPECT_NE(message.find("arc_unpriced"), std::string::npos) << message;
}

TEST(Planner, TotalAndTransientCost)
{
    double transient = transient_cost_ns({10.0, 25.5});
    EXPECT_DOUBLE_EQ(transient, 35.5);
    Plan plan{{{"arc_a", "a", transient, {}}, {"dc_b", "b", kDcCostNs, {}}, {"ac_c", "c", kAcCostNs, {}}}};
    EXPECT_DOUBLE_EQ(plan.total_ns(), 45.5);
    EXPECT_DOUBLE_EQ(Plan{}.total_ns(), 0.0);
}

TEST(Planner, BadStopTimeFails)
{
    EXPECT_THROW(transient_cost_ns({10.0, 0.0}), InputError);
    EXPECT_THROW(transient_cost_ns({-1.0}), InputError);
    EXPECT_THROW(transient_cost_ns({std::numeric_limits<double>::infinity()}), InputError);
}

TEST(Planner, PrintsOneLinePerDeckAndTotal)
{
    Plan plan{{{"arc_tt_out_pad_s0", "a", 850.0, {"tpr"}}, {"dc_in", "b", 5.0, {}}}};
    std::ostringstream text;
    print_plan(plan, text);
    EXPECT_EQ(text.str(),
              "arc_tt_out_pad_s0             850 ns\n"
              "dc_in                           5 ns\n"
              "total                         855 ns\n");
}

// ALLOWANCE

TEST(FlowCorners, RateTiesThePlanToMinutes)
{
    config::Rate rate;
    deck::Plan plan;
    plan.decks.push_back({"a", "", 100.0, {}});
    plan.decks.push_back({"b", "", 50.0, {}});
    EXPECT_TRUE(has(error_of([&] { deck::estimated_minutes(plan, rate); }), "no measured rate"));
    rate = {true, 1.2, 12.5};
    // 150 ns at 1.2 s and two loads of 12.5 s, on two workers
    EXPECT_NEAR(deck::estimated_minutes(plan, rate, 2), (150 * 1.2 + 2 * 12.5) / 2 / 60, 1e-12);
    EXPECT_NEAR(deck::estimated_minutes(plan, rate, 1), (150 * 1.2 + 2 * 12.5) / 60, 1e-12);
    const auto cells = config::read_cells(kSource + "/cells/pads.toml");
    EXPECT_TRUE(cells.cell("sky130_fd_io__top_gpiov2").rate.known);
}

TEST(FlowIbisPlan, AllowanceJustPastFailsJustInsidePasses)
{
    EXPECT_EQ(over_allowance("the IBIS model", 19.99, 20.0), "");
    EXPECT_EQ(over_allowance("the IBIS model", 20.0, 20.0), "");
    EXPECT_TRUE(has(over_allowance("the IBIS model", 20.01, 20.0), "the IBIS model takes about 20"));
    EXPECT_EQ(over_allowance("the IBIS model", 500.0, 0.0), "");   // no allowance set
}
