#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "ibis/rows.hpp"

using namespace ixems;
using namespace ixems::ibis;
using namespace ixems::test;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

Dense sweep(size_t n, double from, double to, double (*curve)(double))
{
    Dense dense;
    for (size_t i = 0; i < n; ++i) {
        const double x = from + (to - from) * double(i) / double(n - 1);
        dense.x.push_back(x);
        dense.y[typ].push_back(curve(x));
        dense.y[min].push_back(kNaN);
        dense.y[max].push_back(kNaN);
    }
    return dense;
}

// Largest error over allowance of any dense point, interpolating each column between its own rows
double worst_ratio(const Dense& dense, const Placement& placement, const Tolerance& tolerance)
{
    double worst = 0;
    for (int c = typ; c <= max; ++c) {
        std::vector<size_t> own;
        for (size_t row : placement.rows)
            if (!std::isnan(dense.y[c][row]))
                own.push_back(row);
        for (size_t i = 0; i < dense.x.size(); ++i) {
            const double y = dense.y[c][i];
            if (std::isnan(y))
                continue;
            size_t k = 0;
            while (k + 1 < own.size() && own[k + 1] < i)
                ++k;
            EXPECT_LT(k + 1, own.size()) << "no row above dense point " << i;
            if (k + 1 >= own.size())
                return INFINITY;
            const size_t a = own[k], b = own[k + 1];
            EXPECT_LE(a, i);
            const double x = dense.x[i];
            const double line =
                dense.y[c][a] + (dense.y[c][b] - dense.y[c][a]) * (x - dense.x[a]) / (dense.x[b] - dense.x[a]);
            const double allowance = std::max(tolerance.relative * std::fabs(y), tolerance.absolute);
            worst = std::max(worst, std::fabs(y - line) / allowance);
        }
    }
    return worst;
}

double kink(double x) { return x < 1.0 ? 0.0 : 0.01 * (x - 1.0); }
double diode(double v) { return 1e-12 * (std::exp(v / 0.026) - 1.0); }

}  // namespace

// BENDS

TEST(IbisRows, KinkGetsOneRowAtTheBend)
{
    const Dense dense = sweep(301, 0.0, 3.0, kink);
    const Placement placement = place_rows(dense, {});

    const std::vector<double> x = row_x(dense, placement);
    ASSERT_EQ(x.size(), 3u);
    EXPECT_DOUBLE_EQ(x[0], 0.0);
    EXPECT_NEAR(x[1], 1.0, 1e-12);
    EXPECT_DOUBLE_EQ(x[2], 3.0);
    EXPECT_LE(worst_ratio(dense, placement, {}), 1.0);
}

TEST(IbisRows, DiodeRowsClusterWhereItBends)
{
    const Dense dense = sweep(801, 0.0, 0.8, diode);
    const Tolerance tolerance;
    const Placement placement = place_rows(dense, tolerance);

    size_t low = 0, high = 0;
    for (double x : row_x(dense, placement)) {
        low += x < 0.4;
        high += x >= 0.6;
    }
    EXPECT_GT(high, 3 * low) << "rows at or above 0.6 V: " << high << ", below 0.4 V: " << low;
    EXPECT_LE(placement.rows.size(), kMaxRows);
    EXPECT_LE(worst_ratio(dense, placement, tolerance), 1.0);
    EXPECT_LE(placement.worst.ratio, 1.0);
    EXPECT_NEAR(placement.worst.ratio, worst_ratio(dense, placement, tolerance), 1e-9);
}

TEST(IbisRows, WaveformToleranceIsAbsoluteOnly)
{
    const Dense dense = sweep(501, 0.0, 2e-9, [](double t) { return 1.8 / (1.0 + std::exp(-(t - 1e-9) / 1e-10)); });
    const Tolerance tolerance{0.0, 2e-3};
    const Placement placement = place_rows(dense, tolerance);
    EXPECT_LE(worst_ratio(dense, placement, tolerance), 1.0);
    EXPECT_GT(placement.rows.size(), 5u);
}

// ROW LIMIT

namespace {

Dense zigzag(size_t n)
{
    Dense dense;
    for (size_t i = 0; i < n; ++i) {
        dense.x.push_back(double(i));
        dense.y[typ].push_back(i % 2 ? 1.0 : 0.0);
        dense.y[min].push_back(kNaN);
        dense.y[max].push_back(kNaN);
    }
    return dense;
}

}  // namespace

TEST(IbisRows, ZigzagOfExactly100PointsTakesEveryPoint)
{
    const Dense dense = zigzag(100);
    const Placement placement = place_rows(dense, {});
    EXPECT_EQ(placement.rows.size(), 100u);
    EXPECT_EQ(placement.worst.ratio, 0.0);
}

TEST(IbisRows, ZigzagOf101PointsIsRefused)
{
    const std::string message = error_of([] { place_rows(zigzag(101), {}); });
    EXPECT_TRUE(has(message, "more than 100 rows")) << message;
    EXPECT_TRUE(has(message, "with 100 rows")) << message;
    EXPECT_TRUE(has(message, "the worst error is 1 ")) << message;
    EXPECT_TRUE(has(message, "column typ")) << message;
}

// WORST POINT

namespace {

Dense flat(size_t n)
{
    Dense dense;
    for (size_t i = 0; i < n; ++i) {
        dense.x.push_back(double(i));
        for (int c = typ; c <= max; ++c)
            dense.y[c].push_back(0.0);
    }
    return dense;
}

}  // namespace

TEST(IbisRows, LargerOfTwoSpikesIsNamedInBothOrders)
{
    for (const bool larger_first : {true, false}) {
        Dense dense = flat(9);
        dense.y[typ][2] = larger_first ? 2.0 : 1.0;
        dense.y[typ][6] = larger_first ? 1.0 : 2.0;
        const std::string message = error_of([&] { place_rows(dense, {0.0, 5e-4}, 2); });
        EXPECT_TRUE(has(message, "with 2 rows the worst error is 2 ")) << message;
        EXPECT_TRUE(has(message, larger_first ? "at x = 2 " : "at x = 6 ")) << message;
        EXPECT_TRUE(has(message, "4000 times its allowance")) << message;
    }
}

TEST(IbisRows, WorstWithinToleranceIsReportedInBothOrders)
{
    const Tolerance loose{0.0, 0.5};
    for (const bool larger_first : {true, false}) {
        Dense dense = flat(5);
        dense.y[typ][1] = larger_first ? 0.2 : 0.1;
        dense.y[typ][3] = larger_first ? 0.1 : 0.2;
        const Placement placement = place_rows(dense, loose);
        EXPECT_EQ(placement.rows.size(), 2u);
        EXPECT_DOUBLE_EQ(placement.worst.absolute, 0.2);
        EXPECT_DOUBLE_EQ(placement.worst.x, larger_first ? 1.0 : 3.0);
        EXPECT_EQ(placement.worst.column, typ);
        EXPECT_DOUBLE_EQ(placement.worst.ratio, 0.4);
        EXPECT_EQ(describe(placement.worst), std::string("0.2 (100% of the value, 0.4 times its allowance) at x = ") +
                                                 (larger_first ? "1" : "3") + " in column typ");
    }
}

TEST(IbisRows, WorstColumnIsReportedInBothOrders)
{
    const Tolerance loose{0.0, 0.5};
    for (const bool min_larger : {true, false}) {
        Dense dense = flat(5);
        dense.y[min][2] = min_larger ? 0.3 : 0.1;
        dense.y[max][2] = min_larger ? 0.1 : 0.3;
        const Placement placement = place_rows(dense, loose);
        EXPECT_EQ(placement.worst.column, min_larger ? min : max);
        EXPECT_DOUBLE_EQ(placement.worst.absolute, 0.3);
        EXPECT_DOUBLE_EQ(placement.worst.x, 2.0);
    }
}

TEST(IbisRows, RelativeErrorOfTheWorstPoint)
{
    Dense dense = flat(3);
    dense.y[typ] = {1.0, 1.02, 1.0};
    const Placement placement = place_rows(dense, {0.05, 1e-6});
    EXPECT_NEAR(placement.worst.absolute, 0.02, 1e-12);
    EXPECT_NEAR(placement.worst.relative, 0.02 / 1.02, 1e-12);
    EXPECT_NEAR(placement.worst.ratio, 0.02 / (0.05 * 1.02), 1e-12);

    dense.y[typ] = {1.0, 1.06, 1.0};
    EXPECT_EQ(place_rows(dense, {0.05, 1e-6}).rows.size(), 3u);
}

// ABSENT VALUES

TEST(IbisRows, MinAndMaxAbsentOverPartOfTheRange)
{
    Dense dense = sweep(201, -1.0, 1.0, [](double x) { return x * x * x; });
    for (size_t i = 0; i < dense.x.size(); ++i) {
        const double x = dense.x[i];
        dense.y[min][i] = x >= -0.5 ? 0.8 * x * x * x : kNaN;
        dense.y[max][i] = x <= 0.25 ? 1.2 * x * x * x + 0.1 * std::sin(20 * x) : kNaN;
    }
    const Tolerance tolerance{0.05, 1e-3};
    const Placement placement = place_rows(dense, tolerance);
    EXPECT_LE(worst_ratio(dense, placement, tolerance), 1.0);

    // Each column's own ends are rows, so its range survives in the table
    const std::vector<double> x = row_x(dense, placement);
    const std::vector<Triple> y = row_y(dense, placement);
    bool min_start = false, max_end = false;
    for (size_t k = 0; k < x.size(); ++k) {
        min_start |= std::fabs(x[k] + 0.5) < 1e-9 && !std::isnan(y[k][min]);
        max_end |= std::fabs(x[k] - 0.25) < 1e-9 && !std::isnan(y[k][max]);
        if (x[k] < -0.5 - 1e-9) {
            EXPECT_TRUE(std::isnan(y[k][min]));
        }
        if (x[k] > 0.25 + 1e-9) {
            EXPECT_TRUE(std::isnan(y[k][max]));
        }
    }
    EXPECT_TRUE(min_start);
    EXPECT_TRUE(max_end);
}

// INPUT ERRORS

TEST(IbisRows, UnusableSweepsAreRefused)
{
    const Dense good = sweep(5, 0.0, 1.0, kink);

    Dense equal = good;
    equal.x[2] = equal.x[1];
    EXPECT_TRUE(has(error_of([&] { place_rows(equal, {}); }), "not strictly increasing at x[2]"));

    Dense falling = good;
    std::swap(falling.x[3], falling.x[4]);
    EXPECT_TRUE(has(error_of([&] { place_rows(falling, {}); }), "not strictly increasing at x[4]"));

    Dense short_min = good;
    short_min.y[min].pop_back();
    EXPECT_TRUE(has(error_of([&] { place_rows(short_min, {}); }), "column min has 4 values for 5 x values"));

    Dense long_typ = good;
    long_typ.y[typ].push_back(0.0);
    EXPECT_TRUE(has(error_of([&] { place_rows(long_typ, {}); }), "column typ has 6 values"));

    const Dense one = sweep(1, 0.0, 0.0, kink);
    EXPECT_TRUE(has(error_of([&] { place_rows(one, {}); }), "at least 2 dense points, got 1"));
    EXPECT_TRUE(has(error_of([&] { place_rows(Dense{}, {}); }), "got 0"));

    Dense typ_hole = good;
    typ_hole.y[typ][3] = kNaN;
    EXPECT_TRUE(has(error_of([&] { place_rows(typ_hole, {}); }), "column typ has no value at x = 0.75"));

    Dense typ_absent = good;
    for (double& y : typ_absent.y[typ])
        y = kNaN;
    EXPECT_TRUE(has(error_of([&] { place_rows(typ_absent, {}); }), "column typ has no value at x = 0"));

    Dense infinite_typ = good;
    infinite_typ.y[typ][1] = INFINITY;
    EXPECT_TRUE(has(error_of([&] { place_rows(infinite_typ, {}); }), "column typ is not finite at x = 0.25"));

    Dense infinite_max = good;
    infinite_max.y[max][2] = -INFINITY;
    EXPECT_TRUE(has(error_of([&] { place_rows(infinite_max, {}); }), "column max is not finite at x = 0.5"));

    Dense infinite_x = good;
    infinite_x.x[4] = INFINITY;
    EXPECT_TRUE(has(error_of([&] { place_rows(infinite_x, {}); }), "x[4] is not a finite number"));

    Dense gap = good;
    gap.y[min] = {1.0, 1.0, kNaN, 1.0, 1.0};
    EXPECT_TRUE(has(error_of([&] { place_rows(gap, {}); }), "column min has a gap before x = 0.75"));

    EXPECT_TRUE(has(error_of([&] { place_rows(good, {0.05, 0.0}); }), "absolute tolerance above 0"));
    EXPECT_TRUE(has(error_of([&] { place_rows(good, {-0.1, 1e-3}); }), "relative one of 0 or more"));
    EXPECT_TRUE(has(error_of([&] { place_rows(good, {}, 1); }), "at least 2 rows"));
}
