#include "check/icem.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <tuple>

#include "config/error.hpp"

namespace ixems::check {

namespace {

std::string hz(double f) { return icem::text_of(f / 1e6, 4) + " MHz"; }

Figure within(const std::string& name, double value, double limit, const std::string& detail)
{
    Figure figure;
    figure.name = name;
    figure.value = value;
    figure.limit = limit;
    figure.unit = "%";
    figure.pass = std::isfinite(value) && std::fabs(value) <= limit;
    figure.detail = detail;
    return figure;
}

}  // namespace

Figure unmeasured(const std::string& name, double limit, const std::string& reason)
{
    Figure figure;
    figure.name = name;
    figure.value = NAN;
    figure.unit = "%";
    figure.limit = limit;
    figure.detail = reason;
    return figure;
}

Figure deembedding_figure(const std::string& label, double worst_share, const std::string& detail)
{
    return within(label, 100.0 * worst_share, kDeembedLimitPct, detail);
}

std::vector<Figure> network_figures(const std::string& label, double r, double l, double c, const icem::RlcFit& fit)
{
    if (!fit.problem.empty())
        return {unmeasured(label + "/fit", kNetworkLimitPct, fit.problem)};
    std::vector<Figure> figures;
    for (auto [name, truth, fitted, unit] : {std::tuple<const char*, double, double, const char*>{"R", r, fit.r, "ohm"},
                                              {"L", l, fit.l, "H"},
                                              {"C", c, fit.c, "F"}}) {
        if (truth == 0)
            continue;   // a series R and L has no C, and a series R and C no L
        std::ostringstream detail;
        detail << fitted << " " << unit << " against " << truth << " " << unit;
        figures.push_back(within(label + "/" + name, 100.0 * (fitted - truth) / truth, kNetworkLimitPct, detail.str()));
    }
    return figures;
}

std::vector<Figure> model_figures(const std::string& label, const icem::Comparison& comparison)
{
    if (comparison.points.empty())
        throw InputError(label + ": no point to compare");
    const icem::PointError& complex = comparison.points.at(comparison.worst_complex);
    const icem::PointError& magnitude = comparison.points.at(comparison.worst_magnitude);
    const icem::PointError& phase = comparison.points.at(comparison.worst_phase);
    std::ostringstream complex_detail, magnitude_detail;
    complex_detail << "at " << hz(complex.f) << " of " << comparison.points.size() << " points";
    magnitude_detail << "at " << hz(magnitude.f) << "; phase at most " << phase.phase_difference << " degrees off, at "
                     << hz(phase.f);
    return {within(label + "/complex", 100.0 * complex.complex_error, kSupplyLimitPct, complex_detail.str()),
            within(label + "/magnitude", 100.0 * magnitude.magnitude_error, kSupplyLimitPct, magnitude_detail.str())};
}

std::string pending_row_naming(const std::string& pending_path, const std::string& key_prefix, const std::string& model)
{
    std::ifstream pending(pending_path);
    if (!pending)
        throw InputError(pending_path + ": cannot be read");
    std::string line;
    while (std::getline(pending, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key.compare(0, key_prefix.size(), key_prefix) != 0)
            continue;
        if (line.find(model) != std::string::npos)
            return key;
    }
    return "";
}

}  // namespace ixems::check
