#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <complex>
#include <vector>

#include "icem/deembed.hpp"
#include "icem/fft.hpp"
#include "icem/rlc_fit.hpp"

using namespace ixems::icem;
using namespace ixems::test;

namespace {

RlcFit series(Form form, double r, double l, double c)
{
    RlcFit fit;
    fit.form = form;
    fit.r = r;
    fit.l = l;
    fit.c = c;
    return fit;
}

}  // namespace

// TRANSFER FUNCTION

// Z1 = 0.1 ohm + 2 nH, Z2 = 0.2 ohm + 2 nF and Rm = 1.5 ohm at 100 MHz: Z1 = 0.1 + 1.256637j,
// Z2 = 0.2 - 0.795775j, so (Rm + Z1 + Z2) / Z2 = (1.8 + 0.460862j) / (0.2 - 0.795775j) = -0.010015 + 2.264464j
TEST(IcemDeembed, KzMatchesAHandCalculation)
{
    const RlcFit z1 = series(Form::series_rl, 0.1, 2e-9, 0);
    const RlcFit z2 = series(Form::series_rc, 0.2, 0, 2e-9);
    const std::complex<double> value = kz(1.5, impedance(z1, 1e8), admittance(z2, 1e8));
    EXPECT_NEAR(value.real(), -0.010015, 1e-5);
    EXPECT_NEAR(value.imag(), 2.264464, 1e-5);

    // Z1 and Z2 exchanged gives 0.4777 - 1.3944j, and Rm left out -0.4556 + 0.4915j
    const std::complex<double> swapped = kz(1.5, impedance(z2, 1e8), admittance(z1, 1e8));
    EXPECT_GT(std::abs(swapped - value), 1.0);
    const std::complex<double> without_rm = kz(0, impedance(z1, 1e8), admittance(z2, 1e8));
    EXPECT_GT(std::abs(without_rm - value), 1.0);
}

TEST(IcemDeembed, KzIsOneAtDcWhereZ2IsOpen)
{
    const RlcFit z2 = series(Form::series_rc, 0.5, 0, 1e-9);
    EXPECT_EQ(admittance(z2, 0), std::complex<double>(0, 0));
    EXPECT_EQ(kz(1.5, {0.15, 0}, admittance(z2, 0)), std::complex<double>(1, 0));
    const RlcFit with_l = series(Form::series_rlc, 0.5, 0.1e-9, 1e-9);
    EXPECT_EQ(admittance(with_l, 0), std::complex<double>(0, 0));
}

// SENSE RESISTOR

TEST(IcemDeembed, FirstRmComesFromTheLargerPeakInEitherOrder)
{
    EXPECT_NEAR(first_rm({0.0314, 0.0228}, 2), 0.09 / 0.0628, 1e-12);
    EXPECT_NEAR(first_rm({0.0228, 0.0314}, 2), 0.09 / 0.0628, 1e-12);
    EXPECT_TRUE(has(error_of([] { first_rm({}, 2); }), "VDDIO peak"));
    EXPECT_TRUE(has(error_of([] { first_rm({0.03, 0.0}, 2); }), "cannot size Rm"));
    EXPECT_TRUE(has(error_of([] { first_rm({0.03, NAN}, 2); }), "cannot size Rm"));
}

TEST(IcemDeembed, DropJustUnderTheLimitHoldsAndJustOverResizes)
{
    const RmStep under = after_bank_run(1.0, 0.099, 1);
    EXPECT_TRUE(under.held);
    EXPECT_NEAR(under.drop, 0.099, 1e-12);

    const RmStep over = after_bank_run(1.0, 0.101, 1);
    EXPECT_FALSE(over.held);
    EXPECT_EQ(over.problem, "");
    EXPECT_NEAR(over.next_rm, 0.09 / 0.101, 1e-12);

    // The second run may resize once more; the third would need a fourth run
    EXPECT_EQ(after_bank_run(0.9, 0.12, 2).problem, "");
    const RmStep third = after_bank_run(0.75, 0.14, 3);
    EXPECT_FALSE(third.held);
    EXPECT_TRUE(has(third.problem, "after 3 bank runs")) << third.problem;
    EXPECT_TRUE(after_bank_run(0.75, 0.13, 3).held);
    EXPECT_TRUE(has(error_of([] { after_bank_run(1.0, NAN, 1); }), "positive Rm and external current peak"));
}

// RESAMPLING

TEST(IcemDeembed, LastWholePeriodsAreResampled)
{
    // A ramp sampled every 0.03 ns to 4.51 ns; periods of 1 ns after 1.2 ns: three, from 1.51 ns
    std::vector<double> times, values;
    for (int k = 0; k <= 150; ++k) {
        times.push_back(0.03e-9 * k + 0.01e-9);
        values.push_back(2.0 * times.back() * 1e9);
    }
    const Window window = last_periods(times, values, 1.2e-9, 1e-9, 0.1e-9);
    EXPECT_EQ(window.periods, 3);
    EXPECT_NEAR(window.start, 1.51e-9, 1e-18);
    ASSERT_EQ(window.values.size(), 30u);
    EXPECT_NEAR(window.values[0], 3.02, 1e-9);
    EXPECT_NEAR(window.values[29], 2.0 * (1.51 + 2.9), 1e-9);
}

// A parabola sampled every 0.03 ns, resampled every 0.02 ns: the last value lies in the last interval
TEST(IcemDeembed, ResamplingInterpolatesInTheLastInterval)
{
    std::vector<double> times, values;
    for (int k = 0; k <= 100; ++k) {
        times.push_back(0.03e-9 * k);
        values.push_back(std::pow(0.03 * k, 2));
    }
    const Window window = last_periods(times, values, 0.5e-9, 1e-9, 0.02e-9);
    EXPECT_EQ(window.periods, 2);
    ASSERT_EQ(window.values.size(), 100u);
    // 2.98 ns, between 2.97 ns (8.8209) and 3.00 ns (9.0), a third of the way: 8.8806
    EXPECT_NEAR(window.values.back(), 8.8209 + (9.0 - 8.8209) / 3, 1e-9);
    // The window starts two periods before the end, at 1.00 ns, between 0.99 ns (0.9801) and 1.02 ns
    // (1.0404), a third of the way: 1.0002
    EXPECT_NEAR(window.values.front(), 0.9801 + (1.0404 - 0.9801) / 3, 1e-9);
}

TEST(IcemDeembed, PeriodOfNoWholeNumberOfStepsFails)
{
    const std::vector<double> times{0, 1e-9, 2e-9, 3e-9}, values{0, 1, 2, 3};
    EXPECT_TRUE(has(error_of([&] { last_periods(times, values, 0, 1.0005e-9, 0.1e-9); }), "not a whole number"));
    EXPECT_EQ(last_periods(times, values, 0, 1e-9, 0.1e-9).periods, 3);
}

TEST(IcemDeembed, TransientEndingBeforeOneWholePeriodFails)
{
    const std::vector<double> times{0, 1e-9, 2e-9, 3e-9}, values{0, 1, 2, 3};
    EXPECT_TRUE(has(error_of([&] { last_periods(times, values, 1.5e-9, 2e-9, 0.1e-9); }), "before one whole period"));
    EXPECT_EQ(last_periods(times, values, 1.0e-9, 2e-9, 0.1e-9).periods, 1);
}

TEST(IcemDeembed, GarbledTransientFailsWithItsSample)
{
    const std::vector<double> times{0, 1e-9, 2e-9, 3e-9};
    EXPECT_TRUE(has(error_of([&] { last_periods(times, {0, 1, NAN, 3}, 0, 1e-9, 0.1e-9); }), "sample 2 is not finite"));
    EXPECT_TRUE(has(error_of([&] { last_periods({0, 2e-9, 2e-9, 3e-9}, {0, 1, 2, 3}, 0, 1e-9, 0.1e-9); }),
                    "sample 2 at 2e-09 s does not come after"));
    EXPECT_TRUE(has(error_of([&] { last_periods(times, {0, 1, 2}, 0, 1e-9, 0.1e-9); }), "4 times and 3 values"));
    EXPECT_TRUE(has(error_of([&] { last_periods({}, {}, 0, 1e-9, 0.1e-9); }), "0 times"));
}

// DE-EMBEDDING

// An internal current of three harmonics under the bandwidth, taken to the external side by 1 / Kz in
// the frequency domain, comes back through Kz; the one above the bandwidth is removed from both
TEST(IcemDeembed, KnownInternalCurrentComesBack)
{
    const std::size_t n = 400;
    const double step = 50e-12, period = n * step;   // 20 ns
    const RlcFit z1 = series(Form::series_rl, 0.15, 3e-9, 0);
    const RlcFit z2 = series(Form::series_rc, 0.5, 0, 1e-9);
    auto transfer = [&](double f) { return kz(1.4, impedance(z1, f), admittance(z2, f)); };
    std::vector<double> internal(n), inside(n);
    for (std::size_t k = 0; k < n; ++k) {
        const double t = k * step;
        inside[k] = 0.02 + 0.03 * std::sin(2 * M_PI * t / period) + 0.01 * std::cos(2 * M_PI * 7 * t / period) +
                    0.005 * std::sin(2 * M_PI * 60 * t / period);   // 3 GHz
        internal[k] = inside[k] + 0.004 * std::cos(2 * M_PI * 150 * t / period);   // 7.5 GHz
    }
    const std::vector<double> external = deembed(internal, step, 1e12, [&](double f) { return 1.0 / transfer(f); });
    const std::vector<double> back = deembed(external, step, 5e9, transfer);
    const CurrentError error = current_error(back, inside);
    EXPECT_LT(error.worst, 1e-9);
    EXPECT_NEAR(error.probe_peak, 0.02 + 0.03 + 0.01 + 0.005, 0.002);

    // The same external current through Z1 and Z2 exchanged misses by far more than 5%
    auto swapped = [&](double f) { return kz(1.4, impedance(z2, f), admittance(z1, f)); };
    const CurrentError wrong = current_error(deembed(external, step, 5e9, swapped), inside);
    EXPECT_FALSE(wrong.worst <= 0.05);
}

TEST(IcemDeembed, CurrentErrorPicksTheWorstInBothOrders)
{
    const std::vector<double> probe{0.1, -0.2, 0.05};
    const CurrentError first = current_error({0.11, -0.2, 0.05}, probe);
    EXPECT_EQ(first.at, 0u);
    EXPECT_NEAR(first.worst, 0.01 / 0.2, 1e-12);
    const CurrentError last = current_error({0.1, -0.2, 0.08}, probe);
    EXPECT_EQ(last.at, 2u);
    EXPECT_NEAR(last.worst, 0.03 / 0.2, 1e-12);
    EXPECT_TRUE(std::isnan(current_error({0.1, NAN, 0.05}, probe).worst));
    EXPECT_TRUE(has(error_of([&] { current_error({0.1}, probe); }), "1 samples and the probe 3"));
    EXPECT_TRUE(has(error_of([] { current_error({0, 0}, {0, 0}); }), "zero over the whole window"));
}
