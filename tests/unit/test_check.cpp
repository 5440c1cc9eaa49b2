#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <unistd.h>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "check/kit_median.hpp"
#include "check/unseen.hpp"
#include "config/error.hpp"

using namespace ixems;
using namespace ixems::check;
using ixems::liberty::Arc;
using ixems::liberty::Table;

using namespace ixems::test;

namespace {

// Kit values are powers of two so that a 25 % error is exact in binary.
Table kit_table()
{
    Table table;
    table.index_1 = {0.01, 0.76, 1.5};
    table.index_2 = {1.0, 4.0, 16.0};
    table.values = {{1.0, 2.0, 4.0}, {2.0, 4.0, 8.0}, {4.0, 8.0, 16.0}};
    return table;
}

// Our table on the kit grid with one relative error per entry, row by row
Table ours_with_errors(const std::vector<double>& errors)
{
    Table table = kit_table();
    size_t k = 0;
    for (auto& row : table.values)
        for (double& value : row)
            value *= 1.0 + errors.at(k++);
    return table;
}

Arc arc_with(const std::string& table_class, const Table& table)
{
    Arc arc;
    arc.pin = "PAD";
    arc.related_pin = "OUT";
    arc.timing_type = "combinational";
    arc.tables[table_class] = table;
    return arc;
}



}  // namespace

// FIGURES

TEST(CheckFigure, PrintFormat)
{
    std::ostringstream out;
    print_figure({"kit_median PAD cell_rise", 3.5, 25, "%", true, "median over 49 entries"}, out);
    EXPECT_EQ(out.str(), "kit_median PAD cell_rise: 3.5 % (limit 25 %) PASS median over 49 entries\n");

    std::ostringstream failed;
    print_figure({"unseen PAD cell_fall", 7.25, 5, "%", false, ""}, failed);
    EXPECT_EQ(failed.str(), "unseen PAD cell_fall: 7.25 % (limit 5 %) FAIL\n");
}

TEST(CheckFigure, JsonCreatesFolders)
{
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("ixems_test_figures_" + std::to_string(getpid()));
    std::filesystem::path path = folder / "deeper" / "figures.json";
    write_figures_json({{"a", 1.5, 2, "%", true, "fine"}, {"b", 3, 2, "%", false, "too far"}}, path.string());

    std::ifstream in(path);
    ASSERT_TRUE(in.good());
    nlohmann::json list = nlohmann::json::parse(in);
    ASSERT_EQ(list.size(), 2u);
    EXPECT_EQ(list[0]["name"], "a");
    EXPECT_DOUBLE_EQ(list[0]["value"].get<double>(), 1.5);
    EXPECT_EQ(list[1]["pass"], false);
    EXPECT_EQ(list[1]["detail"], "too far");
    std::filesystem::remove_all(folder);
}

// KIT MEDIAN

TEST(CheckKitMedian, MedianOfUnequalErrorsInBothOrders)
{
    std::vector<double> errors = {0.01, 0.09, 0.02, 0.05, 0.07, 0.03, 0.08, 0.04, 0.06};
    std::vector<double> reversed(errors.rbegin(), errors.rend());
    std::vector<double> rotated = errors;
    std::rotate(rotated.begin(), rotated.begin() + 4, rotated.end());

    for (const auto& order : {errors, reversed, rotated}) {
        KitMedian result = kit_median(arc_with("cell_rise", ours_with_errors(order)), arc_with("cell_rise", kit_table()),
                                      25, "PAD");
        ASSERT_EQ(result.by_class.size(), 1u);
        EXPECT_NEAR(result.by_class[0].value, 5.0, 1e-9);
        EXPECT_TRUE(result.by_class[0].pass);
        EXPECT_EQ(result.by_class[0].unit, "%");
        EXPECT_TRUE(result.skipped.empty());
    }
}

TEST(CheckKitMedian, EvenCountTakesMeanOfMiddleTwo)
{
    // Our last row sits at slew 1.2, short of the kit's 1.5, so 6 kit points remain.
    Table ours = ours_with_errors({0.01, 0.10, 0.03, 0.07, 0.02, 0.20, 0.5, 0.5, 0.5});
    ours.index_1 = {0.01, 0.76, 1.2};
    KitMedian result = kit_median(arc_with("cell_fall", ours), arc_with("cell_fall", kit_table()), 25, "PAD");
    ASSERT_EQ(result.by_class.size(), 1u);
    EXPECT_NEAR(result.by_class[0].value, (3.0 + 7.0) / 2, 1e-9);
    ASSERT_EQ(result.skipped.size(), 3u);
    EXPECT_TRUE(has(result.skipped[0], "cell_fall")) << result.skipped[0];
    EXPECT_TRUE(has(result.skipped[0], "slew 1.5")) << result.skipped[0];
    EXPECT_TRUE(has(result.by_class[0].detail, "6 kit points inside")) << result.by_class[0].detail;
    EXPECT_TRUE(has(result.by_class[0].detail, "3 kit points outside it (kit slews 1.5)")) << result.by_class[0].detail;
}

TEST(CheckKitMedian, AtLimitPassesJustPastFails)
{
    KitMedian at = kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.25))),
                              arc_with("cell_rise", kit_table()), 25, "PAD");
    EXPECT_DOUBLE_EQ(at.by_class[0].value, 25.0);
    EXPECT_TRUE(at.by_class[0].pass);

    KitMedian past = kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.2501))),
                                arc_with("cell_rise", kit_table()), 25, "PAD");
    EXPECT_NEAR(past.by_class[0].value, 25.01, 1e-9);
    EXPECT_FALSE(past.by_class[0].pass);

    KitMedian below = kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, -0.2501))),
                                 arc_with("cell_rise", kit_table()), 25, "PAD");
    EXPECT_FALSE(below.by_class[0].pass);
}

TEST(CheckKitMedian, KitPointsBetweenOurGridUseOurLookup)
{
    // Ours is a plane on a finer grid, so bilinear lookup is exact between its points
    auto plane = [](double s, double l) { return 1.0 + 2.0 * s + 0.5 * l; };
    Table ours;
    ours.index_1 = {0.0, 0.5, 2.0};
    ours.index_2 = {0.5, 3.0, 20.0};
    for (double s : ours.index_1) {
        ours.values.emplace_back();
        for (double l : ours.index_2)
            ours.values.back().push_back(plane(s, l));
    }
    Table kit = kit_table();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            kit.values[i][j] = plane(kit.index_1[i], kit.index_2[j]) / 1.1;
    KitMedian result = kit_median(arc_with("rise_transition", ours), arc_with("rise_transition", kit), 25, "PAD");
    ASSERT_EQ(result.by_class.size(), 1u);
    EXPECT_NEAR(result.by_class[0].value, 10.0, 1e-9);
    EXPECT_TRUE(result.skipped.empty());
}

TEST(CheckKitMedian, ComparedAtTheKitsPointsNotAcrossItsInterval)
{
    // The kit has a coarse interval from 1 to 16 pF; ours follows a curve on a finer grid and
    // agrees with the kit wherever the kit holds data. At our middle columns the kit's straight
    // line lies 30% under the curve, so a comparison at our points would miss.
    auto curve = [](double l) { return 1.0 + 4.0 * std::sqrt(l - 1.0); };
    Table kit;
    kit.index_1 = {0.01, 1.5};
    kit.index_2 = {1.0, 16.0};
    kit.values = {{curve(1.0), curve(16.0)}, {curve(1.0), curve(16.0)}};
    Table ours;
    ours.index_1 = {0.01, 1.5};
    ours.index_2 = {1.0, 2.0, 4.0, 8.0, 16.0};
    for (int row = 0; row < 2; ++row) {
        ours.values.emplace_back();
        for (double l : ours.index_2)
            ours.values.back().push_back(curve(l));
    }
    for (double l : {2.0, 4.0, 8.0})
        EXPECT_GT(std::fabs(kit.lookup(0.01, l) - curve(l)) / kit.lookup(0.01, l), 0.25) << l;
    KitMedian passes = kit_median(arc_with("cell_rise", ours), arc_with("cell_rise", kit), 10, "PAD");
    ASSERT_EQ(passes.by_class.size(), 1u);
    EXPECT_NEAR(passes.by_class[0].value, 0.0, 1e-12);
    EXPECT_TRUE(passes.by_class[0].pass);

    // The reverse: a wrong value of ours at a kit point fails
    Table wrong = ours;
    wrong.values[0][0] *= 1.3;
    wrong.values[0][4] *= 1.3;
    wrong.values[1][0] *= 1.3;
    KitMedian fails = kit_median(arc_with("cell_rise", wrong), arc_with("cell_rise", kit), 10, "PAD");
    ASSERT_EQ(fails.by_class.size(), 1u);
    EXPECT_NEAR(fails.by_class[0].value, 30.0, 1e-9);
    EXPECT_FALSE(fails.by_class[0].pass);
}

TEST(CheckKitMedian, OnlyClassesInBothArcs)
{
    Arc ours = arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.1)));
    ours.tables["fall_transition"] = ours_with_errors(std::vector<double>(9, 0.3));
    Arc kit = arc_with("cell_rise", kit_table());
    kit.tables["cell_fall"] = kit_table();
    kit.tables["fall_transition"] = kit_table();
    KitMedian result = kit_median(ours, kit, 25, "PAD");
    ASSERT_EQ(result.by_class.size(), 2u);
    EXPECT_EQ(result.by_class[0].name, "PAD cell_rise");
    EXPECT_TRUE(result.by_class[0].pass);
    EXPECT_EQ(result.by_class[1].name, "PAD fall_transition");
    EXPECT_FALSE(result.by_class[1].pass);
}

TEST(CheckKitMedian, NoEntryInsideRangeThrows)
{
    Table ours = ours_with_errors(std::vector<double>(9, 0.1));
    ours.index_2 = {20.0, 40.0, 80.0};
    std::string message = error_of(
        [&] { kit_median(arc_with("cell_rise", ours), arc_with("cell_rise", kit_table()), 25, "PAD"); });
    EXPECT_TRUE(has(message, "PAD cell_rise")) << message;
    EXPECT_TRUE(has(message, "no kit point")) << message;
}

// The kit's six printed digits put its end columns a few 1e-5 pF past ours; a point 1e-3 of the
// axis past our end stays outside
TEST(CheckKitMedian, KitIndexRoundedJustPastOurEndCounts)
{
    Table kit = kit_table();
    kit.index_2 = {1.0 - 5e-6, 4.0, 16.0 + 1e-4};
    auto result = kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.1))),
                             arc_with("cell_rise", kit), 25, "PAD");
    EXPECT_TRUE(result.skipped.empty());
    EXPECT_TRUE(has(result.by_class[0].detail, "9 kit points inside")) << result.by_class[0].detail;

    kit.index_2 = {1.0, 4.0, 16.016};
    result = kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.1))),
                        arc_with("cell_rise", kit), 25, "PAD");
    EXPECT_EQ(result.skipped.size(), 3u);
    EXPECT_TRUE(has(result.by_class[0].detail, "6 kit points inside")) << result.by_class[0].detail;
}

TEST(CheckKitMedian, ZeroKitValueThrows)
{
    Table kit = kit_table();
    kit.values[1][1] = 0.0;
    std::string message = error_of([&] {
        kit_median(arc_with("cell_rise", ours_with_errors(std::vector<double>(9, 0.1))), arc_with("cell_rise", kit), 25,
                   "PAD");
    });
    EXPECT_TRUE(has(message, "zero")) << message;
}

// UNSEEN POINTS

// One direct run against one kit entry: 10% of the kit's value, on either side
TEST(CheckKitMedian, KitPointJustInsideAndJustPastTheLimit)
{
    EXPECT_TRUE(kit_point(10.999, 10.0, 10.0, "m", "here").pass);
    EXPECT_FALSE(kit_point(11.001, 10.0, 10.0, "m", "here").pass);
    EXPECT_TRUE(kit_point(9.001, 10.0, 10.0, "m", "here").pass);
    EXPECT_FALSE(kit_point(8.999, 10.0, 10.0, "m", "here").pass);
    const auto f = kit_point(14.5, 10.0, 10.0, "arc", "0.01 ns");
    EXPECT_NEAR(f.value, 45.0, 1e-9);
    EXPECT_EQ(f.name, "arc kit point");
    EXPECT_TRUE(f.detail.find("0.01 ns") != std::string::npos) << f.detail;
    // a failed run or a missing kit value fails
    EXPECT_FALSE(kit_point(NAN, 10.0, 10.0, "m", "here").pass);
    EXPECT_FALSE(kit_point(10.0, NAN, 10.0, "m", "here").pass);
    EXPECT_FALSE(kit_point(10.0, 0.0, 10.0, "m", "here").pass);
}

TEST(CheckUnseen, FourPointsOneThirdIntoEndIntervals)
{
    std::vector<Point> points = unseen_points({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6});
    ASSERT_EQ(points.size(), 4u);
    double slew_first = 0.01 + (0.76 - 0.01) / 3;
    double slew_last = 0.76 + (1.5 - 0.76) / 3;
    double load_first = 1.18 + (3.46 - 1.18) / 3;
    double load_last = 3.46 + (15.6 - 3.46) / 3;
    EXPECT_DOUBLE_EQ(points[0].slew, slew_first);
    EXPECT_DOUBLE_EQ(points[0].load, load_first);
    EXPECT_DOUBLE_EQ(points[1].slew, slew_first);
    EXPECT_DOUBLE_EQ(points[1].load, load_last);
    EXPECT_DOUBLE_EQ(points[2].slew, slew_last);
    EXPECT_DOUBLE_EQ(points[2].load, load_first);
    EXPECT_DOUBLE_EQ(points[3].slew, slew_last);
    EXPECT_DOUBLE_EQ(points[3].load, load_last);
}

TEST(CheckUnseen, SingleIntervalAxisGivesOnePoint)
{
    std::vector<Point> points = unseen_points({0.01, 1.5}, {1.18, 3.46, 15.6});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].slew, 0.01 + (1.5 - 0.01) / 3);
    EXPECT_DOUBLE_EQ(points[1].slew, 0.01 + (1.5 - 0.01) / 3);

    EXPECT_EQ(unseen_points({0.01, 1.5}, {1.18, 15.6}).size(), 1u);
}

TEST(CheckUnseen, AxisWithOneEntryThrows)
{
    EXPECT_THROW(unseen_points({0.01}, {1.18, 3.46}), InputError);
    EXPECT_THROW(unseen_points({0.01, 0.76}, {}), InputError);
}

TEST(CheckUnseen, RefinementCollisionThrows)
{
    std::vector<Point> unseen = unseen_points({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6});
    std::vector<Point> centres = {{(0.01 + 0.76) / 2, (1.18 + 3.46) / 2}, {(0.76 + 1.5) / 2, (3.46 + 15.6) / 2}};
    EXPECT_NO_THROW(assert_not_refinement(unseen, centres));

    // A centre that lands on an unseen point within the relative tolerance
    centres.push_back({unseen[2].slew * (1 + 1e-12), unseen[2].load});
    std::string message = error_of([&] { assert_not_refinement(unseen, centres); });
    EXPECT_TRUE(has(message, "unseen point")) << message;

    // Just outside the tolerance on one axis only
    centres.back() = {unseen[2].slew * (1 + 1e-8), unseen[2].load};
    EXPECT_NO_THROW(assert_not_refinement(unseen, centres));
}

// UNSEEN WORST

namespace {

Arc delay_arc()
{
    Table table;
    table.index_1 = {0.01, 0.76, 1.5};
    table.index_2 = {1.18, 3.46, 15.6};
    table.values = {{3.09, 3.72, 10.3}, {3.29, 3.92, 10.5}, {3.36, 3.99, 10.6}};
    return arc_with("cell_rise", table);
}

std::vector<Direct> runs_with_offsets(const std::vector<double>& offsets_ns)
{
    Arc arc = delay_arc();
    std::vector<Point> points = unseen_points(arc.tables.at("cell_rise").index_1, arc.tables.at("cell_rise").index_2);
    std::vector<Direct> runs;
    for (size_t k = 0; k < points.size(); ++k) {
        double table_value = arc.tables.at("cell_rise").lookup(points[k].slew, points[k].load);
        runs.push_back({points[k], {{"cell_rise", table_value - offsets_ns.at(k)}}});
    }
    return runs;
}

}  // namespace

TEST(CheckUnseenWorst, WorstPickedInBothOrders)
{
    std::vector<Direct> runs = runs_with_offsets({0.010, -0.120, 0.040, 0.030});
    std::vector<Direct> reversed(runs.rbegin(), runs.rend());

    std::vector<Figure> forward = unseen_worst(delay_arc(), runs, 5, 2, "PAD");
    std::vector<Figure> backward = unseen_worst(delay_arc(), reversed, 5, 2, "PAD");
    ASSERT_EQ(forward.size(), 1u);
    ASSERT_EQ(backward.size(), 1u);
    double direct = runs[1].values.at("cell_rise");
    EXPECT_NEAR(forward[0].value, 0.120 / direct * 100, 1e-9);
    EXPECT_NEAR(backward[0].value, forward[0].value, 1e-12);
    EXPECT_EQ(forward[0].detail, backward[0].detail);
    EXPECT_TRUE(has(forward[0].detail, "error 120 ps")) << forward[0].detail;
    EXPECT_TRUE(forward[0].pass);
}

TEST(CheckUnseenWorst, PercentLimitJustPastFails)
{
    Arc arc = delay_arc();
    std::vector<Direct> runs = runs_with_offsets({0, 0, 0, 0});
    double table_value = runs[3].values.at("cell_rise");

    runs[3].values["cell_rise"] = table_value / 1.0499;
    EXPECT_TRUE(unseen_worst(arc, runs, 5, 2, "PAD")[0].pass);

    runs[3].values["cell_rise"] = table_value / 1.0501;
    std::vector<Figure> past = unseen_worst(arc, runs, 5, 2, "PAD");
    EXPECT_FALSE(past[0].pass);
    EXPECT_NEAR(past[0].value, 5.01, 1e-9);
}

TEST(CheckUnseenWorst, PicosecondFloorWherePercentIsSmaller)
{
    Table table;
    table.index_1 = {0.01, 0.76, 1.5};
    table.index_2 = {0.01, 0.1, 1.0};
    table.values = {{0.010, 0.020, 0.050}, {0.012, 0.022, 0.052}, {0.014, 0.025, 0.060}};
    Arc arc = arc_with("fall_transition", table);
    std::vector<Point> points = unseen_points(table.index_1, table.index_2);

    std::vector<Direct> runs;
    for (const Point& point : points)
        runs.push_back({point, {{"fall_transition", table.lookup(point.slew, point.load)}}});

    // 1.9 ps on about 15 ps is near 13 %, far above 5 %, yet inside the 2 ps floor
    runs[0].values["fall_transition"] -= 0.0019;
    std::vector<Figure> inside = unseen_worst(arc, runs, 5, 2, "PAD");
    EXPECT_TRUE(inside[0].pass) << inside[0].detail;
    EXPECT_GT(inside[0].value, 5.0);
    EXPECT_TRUE(has(inside[0].detail, "allowed 2 ps")) << inside[0].detail;

    runs[0].values["fall_transition"] -= 0.0002;
    EXPECT_FALSE(unseen_worst(arc, runs, 5, 2, "PAD")[0].pass);
}

TEST(CheckUnseenWorst, MissingTableOrRunValueThrows)
{
    std::vector<Direct> runs = runs_with_offsets({0, 0, 0, 0});
    runs[2].values["cell_fall"] = 3.3;
    std::string message = error_of([&] { unseen_worst(delay_arc(), runs, 5, 2, "PAD"); });
    EXPECT_TRUE(has(message, "no cell_fall table")) << message;

    Arc both = delay_arc();
    both.tables["cell_fall"] = both.tables.at("cell_rise");
    message = error_of([&] { unseen_worst(both, runs, 5, 2, "PAD"); });
    EXPECT_TRUE(has(message, "has no cell_fall value")) << message;

    runs = runs_with_offsets({0, 0, 0, 0});
    runs[1].values["cell_rise"] = std::nan("");
    EXPECT_THROW(unseen_worst(delay_arc(), runs, 5, 2, "PAD"), InputError);
    EXPECT_THROW(unseen_worst(delay_arc(), {}, 5, 2, "PAD"), InputError);
}

TEST(CheckFigure, ReportCountsPassedAndFailedAndWritesEvery)
{
    using namespace ixems::check;
    Figure good{"a", 1.0, 2.0, "%", true, "", true};
    Figure bad{"b", 3.0, 2.0, "%", false, "", true};
    const Figure none = not_applicable("c", "no twin");
    const std::string path = (ixems::test::fresh_folder("report") / "figures.json").string();
    std::ostringstream out;
    EXPECT_EQ(report_figures({bad, good, none}, path, "model", out), 1u);
    EXPECT_TRUE(ixems::test::has(out.str(), "model: 1 passed, 1 failed\n")) << out.str();
    EXPECT_TRUE(ixems::test::has(out.str(), "c: N/A no twin"));
    const std::string json = ixems::test::read_text(path);
    EXPECT_TRUE(ixems::test::has(json, "\"name\":\"b\"") || ixems::test::has(json, "\"name\": \"b\"")) << json;
}
