#include "icem/rlc_fit.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"

namespace ixems::icem {

namespace {

double value_of(const std::map<std::string, double>& values, const std::string& name)
{
    auto found = values.find(name);
    if (found == values.end())
        throw InputError("AC result lacks " + name);
    return found->second;
}

double omega(double f)
{
    return 2 * M_PI * f;
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

Band band_of(const ZSweep& sweep, const std::vector<std::size_t>& indexes)
{
    Band band;
    band.count = indexes.size();
    if (!indexes.empty()) {
        band.f_low = sweep[indexes.front()].f;
        band.f_high = sweep[indexes.back()].f;
    }
    return band;
}

std::string short_band(const std::string& name, std::size_t count, const std::string& side, const FitRules& rules)
{
    return name + " band: " + std::to_string(count) + (count == 1 ? " point " : " points ") + side +
           text_of(rules.phase_deg) + " degrees, " + std::to_string(rules.least_points) + " needed";
}

// The first of equal ones, so the lower frequency of a rising sweep
std::size_t least_magnitude(const ZSweep& sweep)
{
    std::size_t least = 0;
    for (std::size_t k = 1; k < sweep.size(); ++k)
        if (std::abs(sweep[k].z) < std::abs(sweep[least].z))
            least = k;
    return least;
}

std::size_t largest(const std::vector<PointError>& points, double PointError::*error)
{
    std::size_t worst = 0;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (std::fabs(points[k].*error) > std::fabs(points[worst].*error))
            worst = k;
    return worst;
}

}  // namespace

ZSweep read_sweep(const std::map<std::string, double>& values, std::size_t count)
{
    if (count == 0)
        throw InputError("AC result holds no points");
    ZSweep sweep;
    for (std::size_t k = 0; k < count; ++k) {
        const std::string index = std::to_string(k);
        const std::string point = "AC result point " + index + ": ";
        const std::string f_name = "f_" + index, re_name = "zre_" + index, im_name = "zim_" + index;
        const double f = value_of(values, f_name), re = value_of(values, re_name), im = value_of(values, im_name);
        for (const auto& [name, value] : {std::pair{f_name, f}, std::pair{re_name, re}, std::pair{im_name, im}})
            if (!std::isfinite(value))
                throw InputError(point + name + " is " + text_of(value));
        if (k == 0 && !(f > 0))
            throw InputError(point + f_name + " = " + text_of(f) + " is not above zero");
        if (k > 0 && !(f > sweep.back().f))
            throw InputError(point + f_name + " = " + text_of(f) + " does not rise above f_" + std::to_string(k - 1) +
                             " = " + text_of(sweep.back().f));
        sweep.push_back({f, {re, im}});
    }
    return sweep;
}

std::string text_of(double value, int digits)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

double phase_deg(std::complex<double> z)
{
    return std::arg(z) * 180.0 / M_PI;
}

std::complex<double> series_rlc(double r, double l, double c, double f)
{
    return {r, omega(f) * l - 1 / (omega(f) * c)};
}

RlcFit fit_rlc(const ZSweep& sweep, const FitRules& rules)
{
    RlcFit fit;
    if (sweep.empty()) {
        fit.problem = "the sweep holds no points";
        return fit;
    }

    std::vector<std::size_t> capacitive, inductive;
    std::vector<double> capacitances, inductances;
    for (std::size_t k = 0; k < sweep.size(); ++k) {
        const double phase = phase_deg(sweep[k].z), magnitude = std::abs(sweep[k].z);
        if (phase < -rules.phase_deg) {
            capacitive.push_back(k);
            capacitances.push_back(1 / (omega(sweep[k].f) * magnitude));
        } else if (phase > rules.phase_deg) {
            inductive.push_back(k);
            inductances.push_back(magnitude / omega(sweep[k].f));
        }
    }
    fit.form = rules.form;
    fit.capacitive = band_of(sweep, capacitive);
    fit.inductive = band_of(sweep, inductive);
    fit.minimum_index = least_magnitude(sweep);
    fit.f_minimum = sweep[fit.minimum_index].f;

    // A part that fails leaves its value at zero
    std::vector<std::string> problems;
    const bool needs_c = rules.form != Form::series_rl, needs_l = rules.form != Form::series_rc;
    if (needs_c && capacitive.size() < rules.least_points)
        problems.push_back(short_band("capacitive", capacitive.size(), "below -", rules));
    else if (needs_c)
        fit.c = median(capacitances);
    if (needs_l && inductive.size() < rules.least_points)
        problems.push_back(short_band("inductive", inductive.size(), "above +", rules));
    else if (needs_l)
        fit.l = median(inductances);
    const bool at_end = fit.minimum_index == 0 || fit.minimum_index == sweep.size() - 1;
    if (at_end && rules.form == Form::series_rlc) {
        const std::string end = fit.minimum_index == 0 ? "first" : "last";
        problems.push_back("|Z| is least at the sweep's " + end + " point, " + text_of(fit.f_minimum) +
                           " Hz, so no resistive minimum lies inside it");
    } else {
        fit.r = sweep[fit.minimum_index].z.real();
    }

    for (const std::string& problem : problems)
        fit.problem += (fit.problem.empty() ? "" : "; ") + problem;
    return fit;
}

std::string form_name(Form form)
{
    switch (form) {
    case Form::series_rl:
        return "series R and L";
    case Form::series_rc:
        return "series R and C";
    default:
        return "series R, L and C";
    }
}

std::complex<double> impedance(const RlcFit& fit, double f)
{
    const std::complex<double> j(0, 1);
    const double w = omega(f);
    std::complex<double> z = fit.r + j * w * fit.l;
    if (fit.form != Form::series_rl)
        z += 1.0 / (j * w * fit.c);
    return z;
}

std::complex<double> admittance(const RlcFit& fit, double f)
{
    const std::complex<double> j(0, 1);
    const double w = omega(f);
    if (fit.form == Form::series_rl)
        return 1.0 / (fit.r + j * w * fit.l);
    // j w C / (1 - w^2 L C + j w R C), which is 0 at DC
    return j * w * fit.c / (1.0 - w * w * fit.l * fit.c + j * w * fit.r * fit.c);
}

Comparison compare(const ZSweep& reference, const ZSweep& model)
{
    if (reference.size() != model.size())
        throw InputError("the model's sweep holds " + std::to_string(model.size()) + " points, the reference's " +
                         std::to_string(reference.size()));
    if (reference.empty())
        throw InputError("the sweeps to compare hold no points");
    Comparison comparison;
    for (std::size_t k = 0; k < reference.size(); ++k) {
        const ZPoint& ours = model[k];
        const ZPoint& theirs = reference[k];
        const std::string point = "point " + std::to_string(k) + ": ";
        if (std::fabs(ours.f - theirs.f) > 1e-6 * std::fabs(theirs.f))
            throw InputError(point + "the model's frequency " + text_of(ours.f) + " Hz is not the reference's " +
                             text_of(theirs.f) + " Hz");
        const double magnitude = std::abs(theirs.z);
        if (magnitude == 0)
            throw InputError(point + "the reference's Z is zero, so the relative error is undefined");
        PointError error;
        error.f = theirs.f;
        error.complex_error = std::abs(ours.z - theirs.z) / magnitude;
        error.magnitude_error = (std::abs(ours.z) - magnitude) / magnitude;
        // The phase of the quotient is the difference of the two phases, already within -180 to 180
        error.phase_difference = phase_deg(ours.z / theirs.z);
        comparison.points.push_back(error);
    }
    comparison.worst_complex = largest(comparison.points, &PointError::complex_error);
    comparison.worst_magnitude = largest(comparison.points, &PointError::magnitude_error);
    comparison.worst_phase = largest(comparison.points, &PointError::phase_difference);
    return comparison;
}

}  // namespace ixems::icem
