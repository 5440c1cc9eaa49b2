#include "check/kit_median.hpp"
#include "liberty/classes.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

#include "config/error.hpp"

namespace ixems::check {

namespace {


// The kit prints its indices to six significant digits, so its PAD index less its pin capacitance
// lands up to about 1e-5 of the axis off the external load it stands for (15.5797 - 1.117215 is
// 14.462485 against the 14.46245 of its power tables); such a point still counts as inside.
bool inside(const std::vector<double>& axis, double x)
{
    if (axis.size() <= 1)
        return true;
    double tolerance = 1e-5 * std::max(std::fabs(axis.front()), std::fabs(axis.back()));
    return x >= axis.front() - tolerance && x <= axis.back() + tolerance;
}

std::string range(const std::vector<double>& axis)
{
    std::ostringstream text;
    if (axis.size() <= 1)
        text << "any";
    else
        text << '[' << axis.front() << ", " << axis.back() << ']';
    return text.str();
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    if (values.size() % 2 == 1)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

}  // namespace

KitMedian kit_median(const liberty::Arc& ours, const liberty::Arc& kit, double limit_pct, const std::string& label)
{
    KitMedian result;
    for (const liberty::Named& each : liberty::kTimingClasses) {
        const std::string table_class(each.name);
        auto our_table = ours.tables.find(table_class);
        auto kit_table = kit.tables.find(table_class);
        if (our_table == ours.tables.end() || kit_table == kit.tables.end())
            continue;
        const liberty::Table& mine = our_table->second;
        const liberty::Table& theirs = kit_table->second;

        // Only where the kit holds data: each kit grid point inside our table, ours looked up there
        std::vector<double> errors;
        std::vector<FigurePoint> points;
        size_t outside = 0;
        for (size_t i = 0; i < theirs.values.size(); ++i) {
            for (size_t j = 0; j < theirs.values[i].size(); ++j) {
                double slew = i < theirs.index_1.size() ? theirs.index_1[i] : 0.0;
                double load = j < theirs.index_2.size() ? theirs.index_2[j] : 0.0;
                if (!inside(mine.index_1, slew) || !inside(mine.index_2, load)) {
                    std::ostringstream text;
                    text << label << ' ' << table_class << ": kit point at slew " << slew << ", load " << load
                         << " is outside our table " << range(mine.index_1) << " x " << range(mine.index_2);
                    result.skipped.push_back(text.str());
                    ++outside;
                    continue;
                }
                const double reference = theirs.values[i][j];
                if (reference == 0.0) {
                    std::ostringstream text;
                    text << label << ' ' << table_class << ": kit value is zero at slew " << slew << ", load " << load
                         << ", so the relative error is undefined";
                    throw InputError(text.str());
                }
                const double signed_pct = (mine.lookup(slew, load) - reference) / std::fabs(reference) * 100.0;
                errors.push_back(std::fabs(signed_pct));
                points.push_back({table_class, "kit", signed_pct, limit_pct, "%", {{"slew_ns", slew}, {"kit_load_pf", load}}, ""});
            }
        }
        if (errors.empty())
            throw InputError(label + " " + table_class + ": no kit point lies inside our table " +
                             range(mine.index_1) + " x " + range(mine.index_2));

        Figure figure;
        figure.name = label + " " + table_class;
        figure.value = median(errors);
        figure.limit = limit_pct;
        figure.unit = "%";
        figure.pass = figure.value <= limit_pct;
        std::ostringstream detail;
        detail << "median over " << errors.size() << " kit points inside our table, largest "
               << *std::max_element(errors.begin(), errors.end()) << " %";
        if (outside) {
            detail << ", " << outside << " kit points outside it (";
            const char* separator = "";
            for (auto [axis, values, name] : {std::tuple{&mine.index_1, &theirs.index_1, "slews"},
                                              std::tuple{&mine.index_2, &theirs.index_2, "loads"}}) {
                std::vector<double> beyond;
                for (double value : *values)
                    if (!inside(*axis, value))
                        beyond.push_back(value);
                if (beyond.empty())
                    continue;
                detail << separator << "kit " << name;
                for (size_t k = 0; k < beyond.size(); ++k)
                    detail << (k ? ", " : " ") << beyond[k];
                separator = "; ";
            }
            detail << ")";
        }
        figure.detail = detail.str();
        figure.subject.table_class = table_class;
        figure.subject.series = "kit";
        figure.points = points;
        result.by_class.push_back(figure);
    }
    return result;
}

Figure kit_point(double ours, double kit, double limit_pct, const std::string& label, const std::string& where)
{
    Figure figure;
    figure.name = label + " kit point";
    figure.unit = "%";
    figure.limit = limit_pct;
    std::ostringstream detail;
    if (!std::isfinite(ours) || !std::isfinite(kit) || kit == 0.0) {
        figure.value = NAN;
        figure.pass = false;
        detail << "no value to compare at " << where << ": ours " << ours << " ns, the kit's " << kit << " ns";
    } else {
        figure.value = 100.0 * std::fabs(ours - kit) / std::fabs(kit);
        figure.pass = figure.value <= limit_pct;
        detail << "ours " << ours << " ns, the kit's " << kit << " ns at " << where;
    }
    figure.detail = detail.str();
    return figure;
}

}  // namespace ixems::check
