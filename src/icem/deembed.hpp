#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace ixems::icem {

// SENSE RESISTOR
// Rm is sized so that the drop over it stays under the limit: first from one pad's VDDIO peak times the
// bank's count, then from the peak of the measured external current, at most kMostBankRuns runs in all
constexpr double kTargetDrop = 0.090;   // V
constexpr double kDropLimit = 0.100;    // V
constexpr int kMostBankRuns = 3;

// 90 mV over pads times the largest of the peaks; a peak that is not positive or an empty list throws
double first_rm(const std::vector<double>& one_pad_peaks, int pads);

struct RmStep {
    bool held = false;        // the drop of this run stayed under the limit
    double drop = 0;          // V
    double next_rm = 0;       // ohm, for the next run where it did not
    std::string problem;      // the run that would come after the last allowed one
};
// After bank run number run (1 for the first) with Rm and the peak of its external current
RmStep after_bank_run(double rm, double external_peak, int run);

// RESAMPLING
// The last whole number of periods of a transient after it has settled, at a fixed step: the window
// ends at the last sample, and values between the transient's own samples are interpolated linearly
struct Window {
    double start = 0, step = 0, period = 0;   // s
    int periods = 0;
    std::vector<double> values;               // at start + k step, one window of periods x period / step
};
// Throws InputError when the period is not a whole number of steps, when less than one whole period
// follows settled, or on samples that are empty, of unequal counts, not finite or not rising in time
Window last_periods(const std::vector<double>& times, const std::vector<double>& values, double settled,
                    double period, double step);

// TRANSFER FUNCTION
// Kz = 1 + (Rm + Z1) Y2, which is (Rm + Z1 + Z2) / Z2 written to stay finite where Z2 is open at DC
std::complex<double> kz(double rm, std::complex<double> z1, std::complex<double> y2);

// The sampled signal's frequency components above bandwidth set to zero, through our FFT
std::vector<double> band_limited(const std::vector<double>& signal, double step, double bandwidth);

// The external current times transfer(f) at every frequency up to bandwidth, and zero above it, back in
// time: the internal current. Negative frequencies take the conjugate, so the result is real.
std::vector<double> deembed(const std::vector<double>& external, double step, double bandwidth,
                            const std::function<std::complex<double>(double)>& transfer);

double peak_magnitude(const std::vector<double>& values);   // the largest magnitude, 0 for none

// The worst difference of two currents over the window, over the probe's peak magnitude; NaN where a
// de-embedded value is not finite
struct CurrentError {
    double worst = 0;          // of the peak
    std::size_t at = 0;        // sample index
    double probe_peak = 0;     // A, the largest magnitude of the probe
};
CurrentError current_error(const std::vector<double>& deembedded, const std::vector<double>& probe);

}  // namespace ixems::icem
