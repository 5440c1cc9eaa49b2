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

Figure unmeasured(const std::string& name, double limit, const std::string& reason, const Subject& subject)
{
    Figure figure;
    figure.subject = subject;
    figure.name = name;
    figure.value = NAN;
    figure.unit = "%";
    figure.limit = limit;
    figure.detail = reason;
    return figure;
}

Figure deembedding_figure(const std::string& label, double worst_share, const std::string& detail)
{
    Figure figure = within(label, 100.0 * worst_share, kDeembedLimitPct, detail);
    figure.subject.table_class = "internal current";
    figure.subject.series = "de-embedding";
    return figure;
}

Figure deembedding_figure(const std::string& label, double worst_share, const std::string& detail,
                          const std::vector<double>& deembedded, const std::vector<double>& probe, double probe_peak,
                          const std::vector<double>& times_ns)
{
    Figure figure = deembedding_figure(label, worst_share, detail);
    if (deembedded.size() != probe.size() || probe.size() != times_ns.size() || !(probe_peak > 0))
        return figure;
    std::vector<FigurePoint> points;
    for (std::size_t k = 0; k < probe.size(); ++k) {
        const double share = 100.0 * (deembedded[k] - probe[k]) / probe_peak;
        if (!std::isfinite(share))
            return figure;
        points.push_back({"internal current", "de-embedding", share, kDeembedLimitPct, "%", {{"time_ns", times_ns[k]}}, ""});
    }
    figure.points = points;
    return figure;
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

std::vector<Figure> model_figures(const std::string& label, const icem::Comparison& comparison,
                                  const std::string& table_class)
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
    std::vector<Figure> figures{
        within(label + "/complex", 100.0 * complex.complex_error, kSupplyLimitPct, complex_detail.str()),
        within(label + "/magnitude", 100.0 * magnitude.magnitude_error, kSupplyLimitPct, magnitude_detail.str())};
    figures[0].subject.series = "complex";
    figures[1].subject.series = "magnitude";
    for (auto& figure : figures)
        figure.subject.table_class = table_class;
    for (const auto& p : comparison.points) {
        if (!std::isfinite(p.complex_error) || !std::isfinite(p.magnitude_error))
            return figures;
    }
    for (const auto& p : comparison.points) {
        figures[0].points.push_back(
            {table_class, "complex", 100.0 * p.complex_error, kSupplyLimitPct, "%", {{"frequency_hz", p.f}}, ""});
        figures[1].points.push_back(
            {table_class, "magnitude", 100.0 * p.magnitude_error, kSupplyLimitPct, "%", {{"frequency_hz", p.f}}, ""});
    }
    return figures;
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
