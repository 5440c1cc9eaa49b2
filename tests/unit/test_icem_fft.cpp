#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstddef>
#include <random>
#include <vector>

#include "config/error.hpp"
#include "icem/fft.hpp"

using namespace ixems::icem;
using namespace ixems::test;

namespace {

const std::vector<std::size_t> kLengths = {1, 2, 3, 8, 12, 17, 1024};
constexpr unsigned kSeed = 1729;

// X[k] = sum over n of x[n] exp(sign 2 pi i k n / N), k n reduced mod N before the angle
Spectrum direct_sum(const Spectrum& x, int sign)
{
    const std::size_t n = x.size();
    Spectrum result(n);
    for (std::size_t k = 0; k < n; ++k)
        for (std::size_t j = 0; j < n; ++j)
            result[k] += x[j] * std::polar(1.0, sign * 2 * M_PI * static_cast<double>(k * j % n) / n);
    return result;
}

Spectrum direct_forward(const Spectrum& x)
{
    return direct_sum(x, -1);
}

Spectrum direct_inverse(const Spectrum& x)
{
    Spectrum result = direct_sum(x, +1);
    for (auto& value : result)
        value /= static_cast<double>(x.size());
    return result;
}

// Values in -1..1, with a zero imaginary part unless complex
Spectrum random_signal(std::size_t n, bool complex, std::mt19937& generator)
{
    std::uniform_real_distribution<double> uniform(-1.0, 1.0);
    Spectrum signal(n);
    for (auto& value : signal) {
        const double real = uniform(generator);
        value = {real, complex ? uniform(generator) : 0.0};
    }
    return signal;
}

double largest(const Spectrum& x)
{
    double most = 0;
    for (const auto& value : x)
        most = std::max(most, std::abs(value));
    return most;
}

void expect_near(const Spectrum& got, const Spectrum& want, double tolerance)
{
    ASSERT_EQ(got.size(), want.size());
    for (std::size_t k = 0; k < got.size(); ++k)
        EXPECT_LE(std::abs(got[k] - want[k]), tolerance) << "N = " << got.size() << ", bin " << k;
}

void compare_with_direct_sum(bool complex)
{
    std::mt19937 generator(kSeed);
    for (std::size_t n : kLengths) {
        const Spectrum x = random_signal(n, complex, generator);

        const Spectrum spectrum = direct_forward(x);
        expect_near(forward(x), spectrum, 1e-9 * largest(spectrum));

        const Spectrum back = direct_inverse(x);
        expect_near(inverse(x), back, 1e-9 * largest(back));
    }
}

}  // namespace

// DIRECT SUM
TEST(IcemFft, MatchesDirectSumOnRealData)
{
    compare_with_direct_sum(false);
}

TEST(IcemFft, MatchesDirectSumOnComplexData)
{
    compare_with_direct_sum(true);
}

// ROUND TRIP
TEST(IcemFft, InverseOfForwardReturnsInput)
{
    std::vector<std::size_t> lengths = kLengths;
    lengths.push_back(800);
    std::mt19937 generator(kSeed);
    for (bool complex : {false, true}) {
        for (std::size_t n : lengths) {
            const Spectrum x = random_signal(n, complex, generator);
            expect_near(inverse(forward(x)), x, 1e-9 * largest(x));
        }
    }
}

// KNOWN TRANSFORM
TEST(IcemFft, CosineOfThreeCyclesInTwelveSamples)
{
    const std::size_t n = 12;
    Spectrum x(n);
    for (std::size_t k = 0; k < n; ++k)
        x[k] = std::cos(2 * M_PI * 3 * k / n);

    const Spectrum spectrum = forward(x);
    ASSERT_EQ(spectrum.size(), n);
    for (std::size_t k = 0; k < n; ++k) {
        const double want = (k == 3 || k == 9) ? n / 2.0 : 0.0;
        EXPECT_LE(std::abs(spectrum[k] - want), 1e-12 * n) << "bin " << k;
    }
}

// ERRORS
TEST(IcemFft, EmptyInputFails)
{
    EXPECT_TRUE(has(error_of([] { forward({}); }), "the forward FFT needs at least one sample"));
    EXPECT_TRUE(has(error_of([] { inverse({}); }), "the inverse FFT needs at least one sample"));
}
