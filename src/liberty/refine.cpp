#include "liberty/refine.hpp"

#include <algorithm>
#include <cmath>

#include "config/error.hpp"

namespace ixems::liberty {

std::vector<Point> grid_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<Point> points;
    for (double s : slews)
        for (double l : loads)
            points.push_back({s, l});
    return points;
}

std::vector<Point> centre_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads.size(); ++j)
            points.push_back({(slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2});
    return points;
}

double curvature_error(const std::vector<double>& x, const std::vector<double>& f, std::size_t interval)
{
    if (x.size() < 3)
        return INFINITY;
    const std::size_t a = interval + 2 < x.size() ? interval : interval - 1;
    const double h1 = x[a + 1] - x[a], h2 = x[a + 2] - x[a + 1];
    const double second = 2.0 * ((f[a + 2] - f[a + 1]) / h2 - (f[a + 1] - f[a]) / h1) / (h1 + h2);
    const double h = x[interval + 1] - x[interval];
    return std::fabs(second) * h * h / 8.0;
}

std::pair<bool, bool> axes_to_refine(const std::map<std::string, liberty::Table>& tables, const Point& centre,
                                     double observed)
{
    double slew_error = 0.0, load_error = 0.0;
    for (const auto& [table_class, table] : tables) {
        const auto& s = table.index_1;
        const auto& l = table.index_2;
        const std::size_t i = std::upper_bound(s.begin(), s.end(), centre.slew) - s.begin() - 1;
        const std::size_t j = std::upper_bound(l.begin(), l.end(), centre.load) - l.begin() - 1;
        if (i + 1 >= s.size() || j + 1 >= l.size())
            throw InputError("refinement centre lies outside the table of " + table_class);
        const double scale = std::fabs(table.lookup(centre.slew, centre.load));
        for (std::size_t jj : {j, j + 1}) {
            std::vector<double> column;
            for (const auto& row : table.values)
                column.push_back(row[jj]);
            slew_error = std::max(slew_error, curvature_error(s, column, i) / scale);
        }
        for (std::size_t ii : {i, i + 1})
            load_error = std::max(load_error, curvature_error(l, table.values[ii], j) / scale);
    }
    // An axis of two points has no curvature to estimate. The miss measured at the centre then
    // tells how much the other axis leaves unexplained, and the short axis is split only for that.
    const bool slew_known = std::isfinite(slew_error), load_known = std::isfinite(load_error);
    if (slew_known != load_known && std::isfinite(observed)) {
        const double explained = slew_known ? slew_error : load_error;
        const bool known_axis = explained >= 0.5 * observed;
        const bool short_axis = observed - explained >= 0.5 * observed;
        return slew_known ? std::pair{known_axis, short_axis} : std::pair{short_axis, known_axis};
    }
    if (!slew_known || !load_known)
        return {!slew_known, !load_known};
    const double larger = std::max(slew_error, load_error);
    return {slew_error >= 0.5 * larger, load_error >= 0.5 * larger};
}

}  // namespace ixems::liberty
