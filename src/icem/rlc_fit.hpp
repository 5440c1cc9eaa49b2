#pragma once

#include <complex>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace ixems::icem {

// One point of an AC sweep of a supply pair
struct ZPoint {
    double f = 0;                  // Hz
    std::complex<double> z;        // ohm
};
using ZSweep = std::vector<ZPoint>;

// AC RESULT
// The points 0 to count-1 of a supply_ac deck's values (f_K, zre_K, zim_K for point K). A missing
// point, a value that is not finite or a frequency that does not rise throws InputError naming the
// point and its values.
ZSweep read_sweep(const std::map<std::string, double>& values, std::size_t count);

double phase_deg(std::complex<double> z);

// A number as messages and reports write it, with digits significant digits
std::string text_of(double value, int digits = 6);
std::complex<double> series_rlc(double r, double l, double c, double f);

// THREE-BAND FIT
// Capacitive where the phase lies below -phase_deg, inductive above +phase_deg, each band the points
// that meet it (they need not be contiguous); the resistive minimum is the point of least |Z|, the
// lower frequency of two equal ones, and must lie inside the sweep, not at its first or last point.
// A series R and L has no capacitive band and a series R and C no inductive one: each is fitted from
// the band it has, with R the real part at the least |Z|, which may then lie at an end of the sweep.
enum class Form { series_rlc, series_rl, series_rc };
std::string form_name(Form form);

struct FitRules {
    double phase_deg = 80.0;
    std::size_t least_points = 5;   // in each band that the form needs
    Form form = Form::series_rlc;
};

struct Band {
    std::size_t count = 0;
    double f_low = 0, f_high = 0;   // Hz, the band's lowest and highest points
};

struct RlcFit {
    Form form = Form::series_rlc;
    double r = 0, l = 0, c = 0;     // ohm, H, F; a form without L or C leaves it 0
    Band capacitive, inductive;
    double f_minimum = 0;           // Hz, the resistive minimum
    std::size_t minimum_index = 0;
    std::string problem;            // empty when the fit holds; else it names the missing band
};
// C is the median of 1/(omega |Z|) over the capacitive band, L the median of |Z|/omega over the
// inductive band and R the real part of Z at the resistive minimum
RlcFit fit_rlc(const ZSweep& sweep, const FitRules& rules = {});

// The fitted network's impedance and admittance at f, in its own form. The admittance of a form with
// a capacitor is written so that it is 0, not undefined, at f = 0.
std::complex<double> impedance(const RlcFit& fit, double f);
std::complex<double> admittance(const RlcFit& fit, double f);

// MODEL AGAINST THE SWEEP
struct PointError {
    double f = 0;
    double complex_error = 0;       // |Z_model - Z| / |Z|
    double magnitude_error = 0;     // (|Z_model| - |Z|) / |Z|, signed
    double phase_difference = 0;    // degrees, model less reference, within -180 to 180
};
struct Comparison {
    std::vector<PointError> points;
    std::size_t worst_complex = 0, worst_magnitude = 0, worst_phase = 0;   // indexes into points, by size
};
// The two sweeps must hold the same frequencies, within 1e-6 relative, else InputError
Comparison compare(const ZSweep& reference, const ZSweep& model);

}  // namespace ixems::icem
