#include <gtest/gtest.h>

#include "support.hpp"

#include <filesystem>
#include <string>
#include <vector>

#include "check/playback.hpp"
#include "report/accuracy.hpp"
#include "report/figure_file.hpp"
#include "report/histogram.hpp"

namespace fs = std::filesystem;
using namespace ixems;
using namespace ixems::report;
using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/report/";

ErrorPoint point(double error, double limit, const std::string& label = "")
{
    ErrorPoint p;
    p.model = "liberty";
    p.corner = "tt";
    p.item = "out_pad_fast";
    p.table_class = "cell_rise";
    p.series = "kit";
    p.error = error;
    p.limit = limit;
    p.unit = "%";
    p.label = label;
    return p;
}

// The bin that holds a lone point
int bin_holding(const ErrorPoint& p)
{
    const Histogram h = histogram_of({p});
    if (h.underflow)
        return -1;
    if (h.overflow)
        return kBins;
    for (int bin = 0; bin < kBins; ++bin)
        if (h.bins[bin])
            return bin;
    return -2;
}

int bin_at(double lower_edge) { return static_cast<int>(std::lround(lower_edge * 10)) - kFirstTenth; }

}  // namespace

// BINS

TEST(ReportBins, JustUnderAtAndJustOverAnEdge)
{
    // The edge at +0.5 of the limit, and the one at -0.2, in units of a 10% limit
    EXPECT_EQ(bin_holding(point(5.0 - 1e-9, 10.0)), bin_at(0.4));
    EXPECT_EQ(bin_holding(point(5.0, 10.0)), bin_at(0.5));
    EXPECT_EQ(bin_holding(point(5.0 + 1e-9, 10.0)), bin_at(0.5));
    EXPECT_EQ(bin_holding(point(-2.0 - 1e-9, 10.0)), bin_at(-0.3));
    EXPECT_EQ(bin_holding(point(-2.0, 10.0)), bin_at(-0.2));
    EXPECT_EQ(bin_holding(point(-2.0 + 1e-9, 10.0)), bin_at(-0.2));
    // Zero opens the bin above it
    EXPECT_EQ(bin_holding(point(-1e-12, 1.0)), bin_at(-0.1));
    EXPECT_EQ(bin_holding(point(0.0, 1.0)), bin_at(0.0));
}

TEST(ReportBins, UnderflowAndOverflowTakeThePointsPastTheEnds)
{
    EXPECT_EQ(bin_holding(point(-3.0 - 1e-9, 1.0)), -1);
    EXPECT_EQ(bin_holding(point(-3.0, 1.0)), 0);
    EXPECT_EQ(bin_holding(point(3.0 - 1e-9, 1.0)), kBins - 1);
    EXPECT_EQ(bin_holding(point(3.0, 1.0)), kBins);
    EXPECT_EQ(bin_holding(point(-250.0, 1.0)), -1);
    EXPECT_EQ(bin_holding(point(22.0, 1.0)), kBins);
    EXPECT_EQ(bin_name(-1), "below -3");
    EXPECT_EQ(bin_name(kBins), "3 and above");
    EXPECT_EQ(bin_name(bin_at(-0.1)), "[-0.1, 0)");
}

TEST(ReportBins, CountsSumToThePoints)
{
    std::vector<ErrorPoint> points;
    for (int k = -45; k <= 45; ++k)
        points.push_back(point(0.7 * k, 10.0, std::to_string(k)));
    const Histogram h = histogram_of(points);
    std::size_t sum = h.underflow + h.overflow;
    for (std::size_t count : h.bins)
        sum += count;
    EXPECT_EQ(h.count, points.size());
    EXPECT_EQ(sum, points.size());
    EXPECT_EQ(h.underflow, 3u);   // -31.5, -30.8 and -30.1, below -3 of a 10% limit
    EXPECT_EQ(h.overflow, 3u);    // 30.1, 30.8 and 31.5, from +3 up
}

TEST(ReportBins, IvPointAboveTenMilliampsUsesFivePercentAndBelowHalfAMilliamp)
{
    // 0.44 mA off 20 mA is 0.44 of 5% of it; 0.22 mA off 2 mA is 0.44 of 0.5 mA. Against the other
    // limit each would land at 0.88 and 2.2.
    const check::Figure figure = check::current_worst({{1.0, 20.44e-3, 20e-3}, {2.0, 2.22e-3, 2e-3}}, 5.0, 0.5, "iv");
    ASSERT_EQ(figure.points.size(), 2u);
    EXPECT_NEAR(figure.points[0].limit, 1.0, 1e-12);
    EXPECT_NEAR(figure.points[1].limit, 0.5, 1e-12);
    for (const auto& p : figure.points) {
        ErrorPoint e = point(p.error, p.limit);
        EXPECT_EQ(bin_holding(e), bin_at(0.4)) << p.error << " mA against " << p.limit << " mA";
    }
}

// WORST POINT

TEST(ReportWorst, EqualMagnitudesOfOppositeSignGiveOneWorstInEitherOrder)
{
    const ErrorPoint low = point(-8.0, 10.0, "low"), high = point(8.0, 10.0, "high");
    const std::vector<ErrorPoint> one{low, high}, other{high, low};
    EXPECT_EQ(one[histogram_of(one).worst].label, "high");
    EXPECT_EQ(other[histogram_of(other).worst].label, "high");
}

TEST(ReportWorst, UnequalValuesGiveTheLargerInEitherOrder)
{
    const ErrorPoint small = point(5.0, 10.0, "small"), large = point(-9.0, 10.0, "large");
    const std::vector<ErrorPoint> one{small, large}, other{large, small};
    EXPECT_EQ(one[histogram_of(one).worst].label, "large");
    EXPECT_EQ(other[histogram_of(other).worst].label, "large");
}

// FILES

TEST(ReportFiles, MissingFileFailsWithItsName)
{
    const fs::path build = fresh_folder("report_missing");
    fs::create_directories(build / "check");
    const std::string missing = (build / "check" / "kit_median.json").string();
    const std::string message = error_of([&] { read_build(build.string(), {missing}); });
    EXPECT_TRUE(has(message, missing + ": missing")) << message;
}

TEST(ReportFiles, EmptyFileFailsWithItsName)
{
    Readings readings;
    const std::string message = error_of([&] { read_figure_file(kCases + "empty.json", readings); });
    EXPECT_TRUE(has(message, kCases + "empty.json: empty")) << message;
    EXPECT_TRUE(readings.points.empty());
}

TEST(ReportFiles, GarbledLineFailsWithTheFileAndLine)
{
    Readings readings;
    const std::string message = error_of([&] { read_figure_file(kCases + "garbled_line.json", readings); });
    EXPECT_TRUE(has(message, kCases + "garbled_line.json:9: not parsed")) << message;
    EXPECT_TRUE(readings.points.empty());
}

TEST(ReportFiles, NanWhereANumberBelongsFailsWithTheFileAndLine)
{
    Readings readings;
    const std::string message = error_of([&] { read_figure_file(kCases + "nan_point.json", readings); });
    EXPECT_TRUE(has(message, kCases + "nan_point.json:20: \"error\" is NaN where a number belongs")) << message;
}

// HAND CALCULATION

TEST(ReportHand, TenPointsGiveTheCountsMedianAndWorstOfAReading)
{
    Readings readings;
    read_figure_file(kCases + "ten_points.json", readings);
    ASSERT_EQ(readings.points.size(), 10u);
    const Histogram h = histogram_of(readings.points);

    // Over the 10% limit the errors are -3.1, -1.25, -0.4, -0.05, 0.1, 0.25, 0.7, 0.95, 1.4 and 3.3
    EXPECT_EQ(h.count, 10u);
    EXPECT_EQ(h.underflow, 1u);
    EXPECT_EQ(h.overflow, 1u);
    std::vector<int> filled;
    for (int bin = 0; bin < kBins; ++bin) {
        EXPECT_LE(h.bins[bin], 1u) << bin_name(bin);
        if (h.bins[bin])
            filled.push_back(bin);
    }
    EXPECT_EQ(filled, (std::vector<int>{bin_at(-1.3), bin_at(-0.4), bin_at(-0.1), bin_at(0.1), bin_at(0.2), bin_at(0.7),
                                        bin_at(0.9), bin_at(1.4)}));
    // The middle two of ten, 0.1 and 0.25
    EXPECT_NEAR(h.median, 0.175, 1e-12);
    const ErrorPoint& worst = readings.points[h.worst];
    EXPECT_DOUBLE_EQ(worst.error, 33.0);
    EXPECT_EQ(where_of(worst), "out_pad_fast, load_pf 8.4, slew_ns 1.5");

    // The report's own table gives the same
    const AccuracyReport report = accuracy_report(readings);
    EXPECT_TRUE(has(report.markdown, "| kit | 10 | +0.17 | +3.30 | out_pad_fast, load_pf 8.4, slew_ns 1.5 |"))
        << report.markdown;
    EXPECT_TRUE(has(report.markdown, "| below -3 | 1 |")) << report.markdown;
    EXPECT_TRUE(has(report.markdown, "| 3 and above | 1 |")) << report.markdown;
    EXPECT_EQ(report.plots.size(), 1u);
}
