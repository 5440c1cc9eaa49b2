#include "check/playback.hpp"

#include <cmath>
#include <sstream>

#include "config/error.hpp"

namespace ixems::check {

namespace {

struct Worst {
    double ratio = -1, error = 0, allowed = 0, reference = 0;
    std::string where;
    bool pass = true;
};

void take(Worst& worst, double played, double reference, double allowed, const std::string& where)
{
    const double error = std::fabs(played - reference);
    const double ratio = error / allowed;
    worst.pass = worst.pass && error <= allowed;
    if (ratio > worst.ratio) {
        worst.ratio = ratio;
        worst.error = error;
        worst.allowed = allowed;
        worst.reference = reference;
        worst.where = where;
    }
}

}  // namespace

Figure crossing_worst(const std::vector<Crossing>& crossings, double limit_pct, double limit_ps,
                      const std::string& label)
{
    if (crossings.empty())
        throw InputError(label + ": no crossings to compare");
    Worst worst;
    std::vector<FigurePoint> points;
    for (const auto& c : crossings) {
        if (!std::isfinite(c.played) || !std::isfinite(c.transistor)) {
            Figure failed;
            failed.name = label + " crossings";
            failed.value = NAN;
            failed.limit = limit_pct;
            failed.unit = "%";
            failed.pass = false;
            failed.detail = c.what + ": " + (std::isfinite(c.transistor) ? "the playback" : "the transistor run") +
                            " never crosses the threshold";
            return failed;
        }
        const double allowed = std::max(limit_pct / 100.0 * std::fabs(c.transistor), limit_ps * 1e-12);
        take(worst, c.played, c.transistor, allowed, c.what);
        points.push_back({"waveforms", "playback", (c.played - c.transistor) * 1e12, allowed * 1e12, "ps",
                          {{"transistor_ns", c.transistor * 1e9}}, c.what});
    }
    Figure figure;
    figure.name = label + " crossings";
    figure.value = worst.error / std::fabs(worst.reference) * 100.0;
    figure.limit = limit_pct;
    figure.unit = "%";
    figure.pass = worst.pass;
    std::ostringstream detail;
    detail << "worst at " << worst.where << ": error " << worst.error * 1e12 << " ps, allowed " << worst.allowed * 1e12
           << " ps, over " << crossings.size() << " crossings";
    figure.detail = detail.str();
    figure.subject.table_class = "waveforms";
    figure.subject.series = "playback";
    figure.points = points;
    return figure;
}

Figure current_worst(const std::vector<CurrentPoint>& points, double limit_pct, double limit_ma,
                     const std::string& label)
{
    if (points.empty())
        throw InputError(label + ": no I-V points to compare");
    Worst worst;
    std::vector<FigurePoint> compared;
    for (const auto& p : points) {
        if (!std::isfinite(p.played) || !std::isfinite(p.transistor))
            throw InputError(label + ": no current at " + std::to_string(p.voltage) + " V");
        std::ostringstream where;
        where << p.voltage << " V";
        const double allowed = std::max(limit_pct / 100.0 * std::fabs(p.transistor), limit_ma * 1e-3);
        take(worst, p.played, p.transistor, allowed, where.str());
        compared.push_back({"", "playback", (p.played - p.transistor) * 1e3, allowed * 1e3, "mA",
                            {{"voltage_v", p.voltage}, {"current_ma", p.transistor * 1e3}}, ""});
    }
    Figure figure;
    figure.name = label + " I-V points";
    figure.value = worst.error * 1e3;
    figure.limit = worst.allowed * 1e3;
    figure.unit = "mA";
    figure.pass = worst.pass;
    std::ostringstream detail;
    detail << "worst at " << worst.where << ": " << worst.error * 1e3 << " mA off " << worst.reference * 1e3
           << " mA, allowed " << worst.allowed * 1e3 << " mA, over " << points.size() << " points";
    figure.detail = detail.str();
    figure.subject.series = "playback";
    figure.points = compared;
    return figure;
}

}  // namespace ixems::check
