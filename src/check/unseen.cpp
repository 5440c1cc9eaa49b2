#include "check/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "config/error.hpp"

namespace ixems::check {

namespace {

std::vector<double> thirds(const std::vector<double>& axis, const std::string& name)
{
    if (axis.size() < 2)
        throw InputError(name + " has " + std::to_string(axis.size()) + " entries, unseen points need at least 2");
    double first = axis[0] + (axis[1] - axis[0]) / 3;
    if (axis.size() == 2)
        return {first};
    size_t n = axis.size();
    return {first, axis[n - 2] + (axis[n - 1] - axis[n - 2]) / 3};
}

bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

std::string describe(const Point& point)
{
    std::ostringstream text;
    text << "(slew " << point.slew << " ns, load " << point.load << " pF)";
    return text.str();
}

}  // namespace

std::vector<Point> unseen_points(const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    std::vector<Point> points;
    for (double slew : thirds(index_1, "index_1"))
        for (double load : thirds(index_2, "index_2"))
            points.push_back({slew, load});
    return points;
}

void assert_not_refinement(const std::vector<Point>& unseen, const std::vector<Point>& refinement)
{
    for (const Point& point : unseen)
        for (const Point& refined : refinement)
            if (same(point.slew, refined.slew) && same(point.load, refined.load))
                throw InputError("unseen point " + describe(point) + " is also a refinement point");
}

std::vector<Figure> unseen_worst(const liberty::Arc& table_arc, const std::vector<Direct>& runs, double limit_pct,
                                 double limit_ps, const std::string& label)
{
    if (runs.empty())
        throw InputError(label + ": no direct runs at unseen points");

    std::set<std::string> classes;
    for (const auto& [table_class, table] : table_arc.tables)
        classes.insert(table_class);
    for (const Direct& run : runs)
        for (const auto& [table_class, value] : run.values)
            classes.insert(table_class);

    std::vector<Figure> figures;
    for (const std::string& table_class : classes) {
        auto table = table_arc.tables.find(table_class);
        if (table == table_arc.tables.end())
            throw InputError(label + ": no " + table_class + " table for the direct runs to compare with");

        bool pass = true;
        double worst_ratio = -1;
        double worst_error = 0, worst_allowed = 0, worst_direct = 0;
        Point worst_point{0, 0};
        for (const Direct& run : runs) {
            auto direct = run.values.find(table_class);
            if (direct == run.values.end() || !std::isfinite(direct->second))
                throw InputError(label + ": run at " + describe(run.at) + " has no " + table_class + " value");

            double error = std::fabs(table->second.lookup(run.at.slew, run.at.load) - direct->second);
            double allowed = std::max(limit_pct / 100.0 * std::fabs(direct->second), limit_ps * 1e-3);
            pass = pass && error <= allowed;
            double ratio = error / allowed;
            if (ratio > worst_ratio) {
                worst_ratio = ratio;
                worst_error = error;
                worst_allowed = allowed;
                worst_direct = direct->second;
                worst_point = run.at;
            }
        }

        Figure figure;
        figure.name = label + " " + table_class;
        figure.value = worst_error / std::fabs(worst_direct) * 100.0;
        figure.limit = limit_pct;
        figure.unit = "%";
        figure.pass = pass;
        std::ostringstream detail;
        detail << "worst at " << describe(worst_point) << ": error " << worst_error * 1e3 << " ps, allowed "
               << worst_allowed * 1e3 << " ps, over " << runs.size() << " points";
        figure.detail = detail.str();
        figures.push_back(figure);
    }
    return figures;
}

}  // namespace ixems::check
