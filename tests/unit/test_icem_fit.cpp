#include <gtest/gtest.h>

#include "icem_sweep.hpp"
#include "support.hpp"

#include <cmath>
#include <complex>
#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"
#include "icem/network.hpp"
#include "icem/rlc_fit.hpp"

using ixems::InputError;
using namespace ixems::icem;
using namespace ixems::test;

namespace {

// Point k at 20 points a decade from the resonance, k from first to last
ZSweep rlc_sweep(double r, double l, double c, int first = -60, int last = 60)
{
    ZSweep sweep;
    for (int k = first; k <= last; ++k) {
        const double f = resonance(l, c) * std::pow(10.0, k / 20.0);
        sweep.push_back({f, series_rlc(r, l, c, f)});
    }
    return sweep;
}

std::complex<double> polar_deg(double magnitude, double degrees)
{
    return std::polar(magnitude, degrees * M_PI / 180);
}

// Five capacitive points (10 ohm at -89 degrees), the resistive points of the |Z| given, then five
// inductive points (10 ohm at +89 degrees); point k at k + 1 MHz
ZSweep bands_around(const std::vector<double>& middle)
{
    ZSweep sweep;
    auto add = [&](std::complex<double> z) { sweep.push_back({1e6 * (sweep.size() + 1), z}); };
    for (int k = 0; k < 5; ++k)
        add(polar_deg(10, -89));
    for (double magnitude : middle)
        add(magnitude);
    for (int k = 0; k < 5; ++k)
        add(polar_deg(10, 89));
    return sweep;
}

}  // namespace

TEST(IcemFit, GeneratedNetworksAreRecovered)
{
    struct Network {
        double r, l, c;
    };
    for (const Network& network : {Network{0.1, 1e-9, 10e-9}, Network{1, 5e-9, 100e-12}, Network{10e-3, 0.2e-9, 1e-6},
                                   Network{0.5, 1e-9, 1e-9}}) {
        const RlcFit fit = fit_rlc(rlc_sweep(network.r, network.l, network.c));
        SCOPED_TRACE(std::to_string(network.r) + " ohm");
        EXPECT_EQ(fit.problem, "");
        EXPECT_NEAR(fit.r, network.r, 0.05 * network.r);
        EXPECT_NEAR(fit.l, network.l, 0.05 * network.l);
        EXPECT_NEAR(fit.c, network.c, 0.05 * network.c);
    }
}

TEST(IcemFit, InductiveBandOfFourPointsFailsFivePasses)
{
    // 1 ohm, 5 nH, 100 pF: points 4 and up above resonance lie above +80 degrees (81.6), point 3 below (78.7)
    const RlcFit four = fit_rlc(rlc_sweep(1, 5e-9, 100e-12, -60, 7));
    EXPECT_EQ(four.inductive.count, 4u);
    EXPECT_EQ(four.problem, "inductive band: 4 points above +80 degrees, 5 needed");
    const RlcFit five = fit_rlc(rlc_sweep(1, 5e-9, 100e-12, -60, 8));
    EXPECT_EQ(five.inductive.count, 5u);
    EXPECT_EQ(five.problem, "");
}

TEST(IcemFit, CapacitiveBandStartsBelowMinus80Degrees)
{
    ZSweep sweep = bands_around({0.1});
    sweep[4].z = polar_deg(10, -79.9);
    const RlcFit outside = fit_rlc(sweep);
    EXPECT_EQ(outside.capacitive.count, 4u);
    EXPECT_EQ(outside.problem, "capacitive band: 4 points below -80 degrees, 5 needed");
    sweep[4].z = polar_deg(10, -80.1);
    EXPECT_EQ(fit_rlc(sweep).capacitive.count, 5u);
    EXPECT_EQ(fit_rlc(sweep).problem, "");
}

TEST(IcemFit, InductiveBandStartsAbovePlus80Degrees)
{
    ZSweep sweep = bands_around({0.1});
    sweep[6].z = polar_deg(10, 79.9);
    EXPECT_EQ(fit_rlc(sweep).inductive.count, 4u);
    EXPECT_TRUE(has(fit_rlc(sweep).problem, "inductive band: 4 points")) << fit_rlc(sweep).problem;
    sweep[6].z = polar_deg(10, 80.1);
    EXPECT_EQ(fit_rlc(sweep).inductive.count, 5u);
    EXPECT_EQ(fit_rlc(sweep).problem, "");
}

TEST(IcemFit, BothShortBandsAreNamed)
{
    const RlcFit fit = fit_rlc(rlc_sweep(1, 5e-9, 100e-12, -7, 7));
    EXPECT_TRUE(has(fit.problem, "capacitive band: 4 points below -80 degrees")) << fit.problem;
    EXPECT_TRUE(has(fit.problem, "inductive band: 4 points above +80 degrees")) << fit.problem;
}

TEST(IcemFit, EqualMinimaPickTheLowerFrequency)
{
    const RlcFit fit = fit_rlc(bands_around({1, 0.2, 0.5, 0.2, 1}));
    EXPECT_EQ(fit.problem, "");
    EXPECT_EQ(fit.minimum_index, 6u);
    EXPECT_DOUBLE_EQ(fit.f_minimum, 7e6);
}

TEST(IcemFit, UnequalMinimaPickTheLeastInBothOrders)
{
    const RlcFit first = fit_rlc(bands_around({1, 0.2, 0.5, 0.3, 1}));
    EXPECT_EQ(first.minimum_index, 6u);
    EXPECT_DOUBLE_EQ(first.r, 0.2);
    const RlcFit last = fit_rlc(bands_around({1, 0.3, 0.5, 0.2, 1}));
    EXPECT_EQ(last.minimum_index, 8u);
    EXPECT_DOUBLE_EQ(last.r, 0.2);
}

TEST(IcemFit, ResistanceIsTheRealPartAtTheMinimum)
{
    ZSweep sweep = bands_around({1, 1, 1});
    sweep[6].z = polar_deg(0.2, 30);
    const RlcFit fit = fit_rlc(sweep);
    EXPECT_EQ(fit.minimum_index, 6u);
    EXPECT_NEAR(fit.r, 0.2 * std::cos(30 * M_PI / 180), 1e-12);
}

TEST(IcemFit, MedianOfAnEvenCountIsTheMeanOfTheMiddleTwo)
{
    // The capacitive points at 1 to 5 MHz hold 10 ohm each, so their C falls as the frequency rises
    ZSweep sweep = bands_around({0.1, 0.1});
    EXPECT_NEAR(fit_rlc(sweep).c, 1 / (2 * M_PI * 3e6 * 10), 1e-15);
    sweep[5].z = polar_deg(10, -89);
    EXPECT_NEAR(fit_rlc(sweep).c, (1 / (2 * M_PI * 3e6 * 10) + 1 / (2 * M_PI * 4e6 * 10)) / 2, 1e-15);
}

TEST(IcemFit, MinimumAtEitherEndFails)
{
    ZSweep sweep = bands_around({1});
    sweep.front().z = polar_deg(0.1, -89);
    EXPECT_TRUE(has(fit_rlc(sweep).problem, "least at the sweep's first point")) << fit_rlc(sweep).problem;
    sweep = bands_around({1});
    sweep.back().z = polar_deg(0.1, 89);
    EXPECT_TRUE(has(fit_rlc(sweep).problem, "least at the sweep's last point")) << fit_rlc(sweep).problem;
}

TEST(IcemFit, EmptyAndOnePointSweepsFail)
{
    EXPECT_NE(fit_rlc({}).problem, "");
    EXPECT_NE(fit_rlc({{1e6, {1, 0}}}).problem, "");
}

TEST(IcemFit, ReadSweepTakesEveryPoint)
{
    const ZSweep sweep = read_sweep(ac_values(bands_around({1})), 11);
    ASSERT_EQ(sweep.size(), 11u);
    EXPECT_DOUBLE_EQ(sweep[5].f, 6e6);
    EXPECT_DOUBLE_EQ(sweep[5].z.real(), 1);
    EXPECT_TRUE(has(error_of([] { read_sweep({}, 0); }), "no points"));
}

TEST(IcemFit, ReadSweepNamesTheBadPoint)
{
    const auto good = ac_values(bands_around({1}));
    auto missing = good;
    missing.erase("zim_7");
    EXPECT_EQ(error_of([&] { read_sweep(missing, 11); }), "AC result lacks zim_7");
    auto nan = good;
    nan["zre_7"] = NAN;
    EXPECT_EQ(error_of([&] { read_sweep(nan, 11); }), "AC result point 7: zre_7 is nan");
    auto order = good;
    order["f_7"] = 6e6;
    EXPECT_EQ(error_of([&] { read_sweep(order, 11); }), "AC result point 7: f_7 = 6e+06 does not rise above f_6 = 7e+06");
}

TEST(IcemFit, CapacitanceMatchesAHandCalculation)
{
    // 0.1 ohm, 1 nH, 10 nF: resonance 50.329 MHz; the point two decades below it, at 503.29 kHz,
    // holds |Z| = 31.6198 ohm, so C = 1 / (2 pi 503292 31.6198) = 1.00009e-8 F
    const ZSweep sweep = rlc_sweep(0.1, 1e-9, 10e-9);
    const ZPoint& point = sweep[20];
    ASSERT_NEAR(point.f, 503292, 1);
    ASSERT_NEAR(std::abs(point.z), 31.6198, 1e-4);
    ASSERT_LT(phase_deg(point.z), -80);
    const double hand = 1 / (2 * 3.14159265 * 503292 * 31.6198);
    EXPECT_NEAR(fit_rlc(sweep).c, hand, 0.01 * hand);
}

TEST(IcemFit, CompareFindsTheWorstInBothOrders)
{
    const ZSweep reference{{1e6, 1}, {2e6, 1}, {3e6, 1}};
    const ZSweep larger_first{{1e6, polar_deg(0.7, -10)}, {2e6, polar_deg(1.1, 5)}, {3e6, 1}};
    const Comparison first = compare(reference, larger_first);
    EXPECT_EQ(first.worst_complex, 0u);
    EXPECT_EQ(first.worst_magnitude, 0u);
    EXPECT_EQ(first.worst_phase, 0u);
    EXPECT_NEAR(first.points[0].magnitude_error, -0.3, 1e-12);
    const ZSweep larger_last{{1e6, 1}, {2e6, polar_deg(1.1, 5)}, {3e6, polar_deg(0.7, -10)}};
    const Comparison last = compare(reference, larger_last);
    EXPECT_EQ(last.worst_complex, 2u);
    EXPECT_EQ(last.worst_magnitude, 2u);
    EXPECT_EQ(last.worst_phase, 2u);
    const ZSweep equal{{1e6, 1.1}, {2e6, 1.1}, {3e6, 1}};
    EXPECT_EQ(compare(reference, equal).worst_magnitude, 0u);
}

TEST(IcemFit, CompareNeedsTheSameFrequencies)
{
    const ZSweep reference{{1e6, 1}, {2e6, 1}};
    EXPECT_THROW(compare(reference, {{1e6, 1}}), InputError);
    EXPECT_TRUE(has(error_of([&] { compare(reference, {{1e6, 1}, {2e6 * (1 + 1e-5), 1}}); }), "point 1"));
    EXPECT_NO_THROW(compare(reference, {{1e6, 1}, {2e6 * (1 + 1e-7), 1}}));
}

TEST(IcemFit, ComparePointErrorsMatchAHandValue)
{
    // Reference 3 + 4j (|Z| 5), model 3 + 5j (|Z| sqrt(34) = 5.830952): the difference is 1j
    const PointError error = compare({{1e6, {3, 4}}}, {{1e6, {3, 5}}}).points.at(0);
    EXPECT_NEAR(error.complex_error, 0.2, 1e-12);
    EXPECT_NEAR(error.magnitude_error, (5.830952 - 5) / 5, 1e-6);
    EXPECT_NEAR(error.phase_difference, 59.036243 - 53.130102, 1e-6);
    // +170 less -170 degrees is -20, not 340
    EXPECT_NEAR(compare({{1e6, polar_deg(1, -170)}}, {{1e6, polar_deg(1, 170)}}).points.at(0).phase_difference, -20, 1e-9);
}

TEST(IcemFit, SeriesRcHasNoInductiveBand)
{
    ZSweep sweep;
    for (int k = 0; k <= 120; ++k) {
        const double f = 1e3 * std::pow(10.0, k / 20.0);
        sweep.push_back({f, series_rlc(0.1, 0, 10e-9, f)});
    }
    const RlcFit fit = fit_rlc(sweep);
    EXPECT_TRUE(has(fit.problem, "inductive band: 0 points above +80 degrees")) << fit.problem;
}
