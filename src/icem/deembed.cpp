#include "icem/deembed.hpp"

#include <algorithm>
#include <cmath>

#include "config/error.hpp"
#include "icem/fft.hpp"
#include "icem/rlc_fit.hpp"

namespace ixems::icem {

namespace {

// The frequency of bin k of n samples at step, as a magnitude: bins past n/2 are the negative ones
double bin_frequency(std::size_t k, std::size_t n, double step)
{
    const std::size_t folded = k <= n / 2 ? k : n - k;
    return static_cast<double>(folded) / (static_cast<double>(n) * step);
}

bool negative_bin(std::size_t k, std::size_t n) { return k > n / 2; }

}  // namespace

// SENSE RESISTOR

double first_rm(const std::vector<double>& one_pad_peaks, int pads)
{
    if (one_pad_peaks.empty())
        throw InputError("Rm needs one pad's VDDIO peak");
    if (pads < 1)
        throw InputError("Rm needs a bank of at least one pad");
    double largest = 0;
    for (double peak : one_pad_peaks) {
        if (!(peak > 0) || !std::isfinite(peak))
            throw InputError("a VDDIO peak of " + text_of(peak) + " A cannot size Rm");
        largest = std::max(largest, peak);
    }
    return kTargetDrop / (pads * largest);
}

RmStep after_bank_run(double rm, double external_peak, int run)
{
    if (!(rm > 0) || !(external_peak > 0) || !std::isfinite(external_peak))
        throw InputError("a bank run needs a positive Rm and external current peak, not " + text_of(rm) + " ohm and " +
                         text_of(external_peak) + " A");
    RmStep step;
    step.drop = rm * external_peak;
    step.held = step.drop < kDropLimit;
    if (step.held)
        return step;
    step.next_rm = kTargetDrop / external_peak;
    if (run >= kMostBankRuns)
        step.problem = "the drop over Rm was " + text_of(1e3 * step.drop) + " mV (limit " + text_of(1e3 * kDropLimit) +
                       " mV) after " + std::to_string(run) + " bank runs, the most allowed";
    return step;
}

// RESAMPLING

Window last_periods(const std::vector<double>& times, const std::vector<double>& values, double settled,
                    double period, double step)
{
    if (times.empty() || times.size() != values.size())
        throw InputError("the transient holds " + std::to_string(times.size()) + " times and " +
                         std::to_string(values.size()) + " values");
    if (!(period > 0) || !(step > 0))
        throw InputError("resampling needs a positive period and step");
    const double per_period = period / step;
    const long steps = std::lround(per_period);
    if (steps < 1 || std::fabs(per_period - static_cast<double>(steps)) > 1e-6 * per_period)
        throw InputError("the period of " + text_of(period) + " s is not a whole number of " + text_of(step) +
                         " s steps");
    for (std::size_t k = 0; k < times.size(); ++k) {
        if (!std::isfinite(times[k]) || !std::isfinite(values[k]))
            throw InputError("transient sample " + std::to_string(k) + " is not finite: t = " + text_of(times[k]) +
                             ", value " + text_of(values[k]));
        if (k > 0 && !(times[k] > times[k - 1]))
            throw InputError("transient sample " + std::to_string(k) + " at " + text_of(times[k]) +
                             " s does not come after " + text_of(times[k - 1]) + " s");
    }

    Window window;
    window.step = step;
    window.period = period;
    const double end = times.back();
    // A tiny allowance keeps a run that ends exactly on a period from losing it to rounding
    window.periods = static_cast<int>(std::floor((end - settled) / period + 1e-9));
    if (window.periods < 1)
        throw InputError("the transient ends at " + text_of(end) + " s, before one whole period of " + text_of(period) +
                         " s after " + text_of(settled) + " s");
    window.start = end - window.periods * period;

    const std::size_t count = static_cast<std::size_t>(window.periods) * static_cast<std::size_t>(steps);
    std::size_t at = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double t = window.start + static_cast<double>(k) * step;
        // A window that starts on the first sample may land a rounding error before it
        if (t < times.front() && times.front() - t <= 1e-6 * step)
            t = times.front();
        while (at + 1 < times.size() && times[at + 1] < t)
            ++at;
        if (t < times.front())
            throw InputError("the window starts at " + text_of(t) + " s, before the first sample");
        if (at + 1 >= times.size()) {
            window.values.push_back(values.back());
            continue;
        }
        const double share = (t - times[at]) / (times[at + 1] - times[at]);
        window.values.push_back(values[at] + share * (values[at + 1] - values[at]));
    }
    return window;
}

// TRANSFER FUNCTION

std::complex<double> kz(double rm, std::complex<double> z1, std::complex<double> y2) { return 1.0 + (rm + z1) * y2; }

std::vector<double> band_limited(const std::vector<double>& signal, double step, double bandwidth)
{
    return deembed(signal, step, bandwidth, [](double) { return std::complex<double>(1.0, 0.0); });
}

std::vector<double> deembed(const std::vector<double>& external, double step, double bandwidth,
                            const std::function<std::complex<double>(double)>& transfer)
{
    if (external.empty())
        throw InputError("no samples to transform");
    if (!(step > 0) || !(bandwidth > 0))
        throw InputError("the transform needs a positive step and bandwidth");
    Spectrum spectrum(external.begin(), external.end());
    spectrum = forward(spectrum);
    const std::size_t n = spectrum.size();
    for (std::size_t k = 0; k < n; ++k) {
        const double f = bin_frequency(k, n, step);
        if (f > bandwidth) {
            spectrum[k] = 0;
            continue;
        }
        const std::complex<double> h = transfer(f);
        spectrum[k] *= negative_bin(k, n) ? std::conj(h) : h;
    }
    // The Nyquist bin of an even count is its own negative: only its real part is kept
    if (n % 2 == 0)
        spectrum[n / 2] = spectrum[n / 2].real();
    const Spectrum back = inverse(spectrum);
    std::vector<double> internal;
    internal.reserve(n);
    for (const auto& value : back)
        internal.push_back(value.real());
    return internal;
}

double peak_magnitude(const std::vector<double>& values)
{
    double peak = 0;
    for (double value : values)
        peak = std::max(peak, std::fabs(value));
    return peak;
}

CurrentError current_error(const std::vector<double>& deembedded, const std::vector<double>& probe)
{
    if (probe.empty() || deembedded.size() != probe.size())
        throw InputError("the de-embedded current holds " + std::to_string(deembedded.size()) + " samples and the probe " +
                         std::to_string(probe.size()));
    CurrentError error;
    error.probe_peak = peak_magnitude(probe);
    if (!(error.probe_peak > 0))
        throw InputError("the probed current is zero over the whole window");
    double largest = -1;
    for (std::size_t k = 0; k < probe.size(); ++k) {
        const double difference = std::fabs(deembedded[k] - probe[k]);
        // A value that is not finite is the worst there is, never a pass
        if (!std::isfinite(difference)) {
            error.worst = NAN;
            error.at = k;
            return error;
        }
        if (difference > largest) {
            largest = difference;
            error.at = k;
        }
    }
    error.worst = largest / error.probe_peak;
    return error;
}

}  // namespace ixems::icem
