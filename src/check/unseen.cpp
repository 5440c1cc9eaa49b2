#include "check/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "liberty/library.hpp"
#include "liberty/points.hpp"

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

void record_unseen_unrun(const deck::CellContext& context, const config::SampleArc& entry, const std::string& build,
                         double bound_ns, const std::string& reason)
{
    const std::string corner = context.corner->name;
    const std::string record = liberty::record_path(build, corner);
    const auto [slews, loads] = liberty::recorded_grid(record, entry, corner);
    std::vector<liberty::Point> points;
    for (const auto& p : unseen_points(slews, loads))
        points.push_back({p.slew, p.load});
    liberty::record_unrun(context, entry.arc, points, "unseen", bound_ns,
                          liberty::recorded_input(record, entry, corner), reason);
}

void record_moved_unseen(const deck::CellContext& context, const config::SampleArc& entry,
                         const std::vector<Point>& points, const std::string& build, double bound_ns)
{
    std::vector<liberty::Point> moved;
    for (const auto& planned : unseen_points(entry.slews, entry.loads))
        if (std::none_of(points.begin(), points.end(),
                         [&](const Point& p) { return same(p.slew, planned.slew) && same(p.load, planned.load); }))
            moved.push_back({planned.slew, planned.load});
    const std::string corner = context.corner->name;
    liberty::record_unrun(context, entry.arc, moved, "unseen", bound_ns,
                          liberty::recorded_input(liberty::record_path(build, corner), entry, corner),
                          "refinement moved the unseen points of the first grid");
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
        std::vector<FigurePoint> points;
        double worst_ratio = -1;
        double worst_error = 0, worst_allowed = 0, worst_direct = 0;
        Point worst_point{0, 0};
        for (const Direct& run : runs) {
            auto direct = run.values.find(table_class);
            if (direct == run.values.end() || !std::isfinite(direct->second))
                throw InputError(label + ": run at " + describe(run.at) + " has no " + table_class + " value");

            const double signed_error = table->second.lookup(run.at.slew, run.at.load) - direct->second;
            double error = std::fabs(signed_error);
            double allowed = std::max(limit_pct / 100.0 * std::fabs(direct->second), limit_ps * 1e-3);
            points.push_back({table_class, "unseen", signed_error, allowed, "ns",
                              {{"slew_ns", run.at.slew}, {"load_pf", run.at.load}}, ""});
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
        figure.subject.table_class = table_class;
        figure.subject.series = "unseen";
        figure.points = points;
        figures.push_back(figure);
    }
    return figures;
}

}  // namespace ixems::check
