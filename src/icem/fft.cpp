#include "icem/fft.hpp"

#include <cmath>
#include <string>
#include <utility>

#include "config/error.hpp"

namespace ixems::icem {

namespace {

using Complex = std::complex<double>;

bool is_power_of_two(std::size_t n)
{
    return (n & (n - 1)) == 0;
}

// In place and unscaled; sign is -1 for the forward transform and +1 for the inverse
void radix2(Spectrum& a, int sign)
{
    const std::size_t n = a.size();

    // BIT REVERSAL
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(a[i], a[j]);
    }

    // Every twiddle comes from its own angle rather than a running product, so the rounding
    // of one never reaches the next
    std::vector<Complex> twiddle(n / 2);
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddle[k] = std::polar(1.0, sign * 2 * M_PI * static_cast<double>(k) / static_cast<double>(n));

    // BUTTERFLIES
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::size_t half = length / 2;
        const std::size_t stride = n / length;
        for (std::size_t start = 0; start < n; start += length) {
            for (std::size_t j = 0; j < half; ++j) {
                const Complex u = a[start + j];
                const Complex v = a[start + j + half] * twiddle[j * stride];
                a[start + j] = u + v;
                a[start + j + half] = u - v;
            }
        }
    }
}

// Bluestein: X[k] = w[k] sum over n of (x[n] w[n]) conj(w[k - n]), with w[n] = exp(sign i pi n^2 / N),
// the sum being a circular convolution of length M >= 2N - 1
Spectrum bluestein(const Spectrum& x, int sign)
{
    const std::size_t n = x.size();
    std::size_t m = 1;
    while (m < 2 * n - 1)
        m <<= 1;

    // CHIRP
    // The chirp has period 2N in k^2, so k^2 is kept reduced mod 2N in integers. A large k^2
    // taken to double before the angle would lose the low digits that set the phase.
    std::vector<Complex> chirp(n);
    std::size_t square = 0;  // k^2 mod 2N
    for (std::size_t k = 0; k < n; ++k) {
        chirp[k] = std::polar(1.0, sign * M_PI * static_cast<double>(square) / static_cast<double>(n));
        square = (square + 2 * k + 1) % (2 * n);
    }

    // CONVOLUTION
    Spectrum a(m), b(m);
    for (std::size_t k = 0; k < n; ++k)
        a[k] = x[k] * chirp[k];
    b[0] = std::conj(chirp[0]);
    for (std::size_t k = 1; k < n; ++k)
        b[k] = b[m - k] = std::conj(chirp[k]);

    radix2(a, -1);
    radix2(b, -1);
    for (std::size_t k = 0; k < m; ++k)
        a[k] *= b[k];
    radix2(a, +1);

    Spectrum result(n);
    for (std::size_t k = 0; k < n; ++k)
        result[k] = chirp[k] * a[k] / static_cast<double>(m);
    return result;
}

Spectrum transform(const Spectrum& x, int sign, const std::string& name)
{
    if (x.empty())
        throw InputError("the " + name + " FFT needs at least one sample, and the signal is empty");
    if (x.size() == 1)
        return x;
    if (!is_power_of_two(x.size()))
        return bluestein(x, sign);

    Spectrum result = x;
    radix2(result, sign);
    return result;
}

}  // namespace

Spectrum forward(const Spectrum& x)
{
    return transform(x, -1, "forward");
}

Spectrum inverse(const Spectrum& x)
{
    Spectrum result = transform(x, +1, "inverse");
    const double n = static_cast<double>(result.size());
    for (auto& value : result)
        value /= n;
    return result;
}

}  // namespace ixems::icem
