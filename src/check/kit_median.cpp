#include "check/kit_median.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"

namespace ixems::check {

namespace {

const char* const table_classes[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// A relative margin of 1e-9 keeps an entry on the kit's end value inside despite rounding.
bool inside(const std::vector<double>& axis, double x)
{
    if (axis.size() <= 1)
        return true;
    double tolerance = 1e-9 * std::max(std::fabs(axis.front()), std::fabs(axis.back()));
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
    for (const char* table_class : table_classes) {
        auto our_table = ours.tables.find(table_class);
        auto kit_table = kit.tables.find(table_class);
        if (our_table == ours.tables.end() || kit_table == kit.tables.end())
            continue;
        const liberty::Table& mine = our_table->second;
        const liberty::Table& theirs = kit_table->second;

        std::vector<double> errors;
        size_t skipped = 0;
        for (size_t i = 0; i < mine.values.size(); ++i) {
            for (size_t j = 0; j < mine.values[i].size(); ++j) {
                double slew = i < mine.index_1.size() ? mine.index_1[i] : 0.0;
                double load = j < mine.index_2.size() ? mine.index_2[j] : 0.0;
                if (!inside(theirs.index_1, slew) || !inside(theirs.index_2, load)) {
                    std::ostringstream text;
                    text << label << ' ' << table_class << ": entry at slew " << slew << ", load " << load
                         << " is outside the kit range " << range(theirs.index_1) << " x " << range(theirs.index_2);
                    result.skipped.push_back(text.str());
                    ++skipped;
                    continue;
                }
                double reference = theirs.lookup(slew, load);
                if (reference == 0.0) {
                    std::ostringstream text;
                    text << label << ' ' << table_class << ": kit value is zero at slew " << slew << ", load " << load
                         << ", so the relative error is undefined";
                    throw InputError(text.str());
                }
                errors.push_back(std::fabs(mine.values[i][j] - reference) / std::fabs(reference) * 100.0);
            }
        }
        if (errors.empty())
            throw InputError(label + " " + table_class + ": no entry of ours lies inside the kit table range "
                             + range(theirs.index_1) + " x " + range(theirs.index_2));

        Figure figure;
        figure.name = label + " " + table_class;
        figure.value = median(errors);
        figure.limit = limit_pct;
        figure.unit = "%";
        figure.pass = figure.value <= limit_pct;
        std::ostringstream detail;
        detail << "median over " << errors.size() << " entries, largest " << *std::max_element(errors.begin(), errors.end())
               << " %";
        if (skipped)
            detail << ", " << skipped << " outside the kit range";
        figure.detail = detail.str();
        result.by_class.push_back(figure);
    }
    return result;
}

}  // namespace ixems::check
