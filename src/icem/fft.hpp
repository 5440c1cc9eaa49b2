#pragma once

#include <complex>
#include <vector>

namespace ixems::icem {

using Spectrum = std::vector<std::complex<double>>;

// Forward: X[k] = sum over n of x[n] exp(-2 pi i k n / N). Inverse: x[n] = (1/N) sum over k of
// X[k] exp(+2 pi i k n / N), so that inverse(forward(x)) returns x. Radix-2 for a power of two,
// Bluestein's chirp transform through a power of two for any other length. An empty input throws.
Spectrum forward(const Spectrum& x);
Spectrum inverse(const Spectrum& x);

}  // namespace ixems::icem
