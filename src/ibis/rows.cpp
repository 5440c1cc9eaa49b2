#include "ibis/rows.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

#include "config/error.hpp"

namespace ixems::ibis {

namespace {

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

struct Range {
    bool present = false;
    size_t first = 0, last = 0;
};

// Throws unless the sweep can be placed; returns each column's range of values
std::array<Range, 3> check(const Dense& dense, const Tolerance& tolerance, size_t max_rows)
{
    const size_t n = dense.x.size();
    if (n < 2)
        throw InputError("row placement needs at least 2 dense points, got " + std::to_string(n));
    for (int c = typ; c <= max; ++c)
        if (dense.y[c].size() != n)
            throw InputError(std::string("row placement: column ") + column_name(Column(c)) + " has " +
                             std::to_string(dense.y[c].size()) + " values for " + std::to_string(n) + " x values");
    if (!(tolerance.absolute > 0) || !std::isfinite(tolerance.absolute) || !(tolerance.relative >= 0) ||
        !std::isfinite(tolerance.relative))
        throw InputError("row placement needs an absolute tolerance above 0 and a relative one of 0 or more");
    if (max_rows < 2)
        throw InputError("row placement needs room for at least 2 rows");

    for (size_t i = 0; i < n; ++i) {
        if (!std::isfinite(dense.x[i]))
            throw InputError("row placement: x[" + std::to_string(i) + "] is not a finite number");
        if (i > 0 && !(dense.x[i] > dense.x[i - 1]))
            throw InputError("row placement: x is not strictly increasing at x[" + std::to_string(i) +
                             "] = " + number(dense.x[i]));
    }

    std::array<Range, 3> ranges;
    for (int c = typ; c <= max; ++c) {
        const std::vector<double>& y = dense.y[c];
        Range& range = ranges[c];
        bool ended = false;
        for (size_t i = 0; i < n; ++i) {
            if (std::isnan(y[i])) {
                if (c == typ)
                    throw InputError("row placement: column typ has no value at x = " + number(dense.x[i]));
                ended = range.present;
                continue;
            }
            if (!std::isfinite(y[i]))
                throw InputError(std::string("row placement: column ") + column_name(Column(c)) +
                                 " is not finite at x = " + number(dense.x[i]));
            // A gap inside a column would be read back as a line across it
            if (ended)
                throw InputError(std::string("row placement: column ") + column_name(Column(c)) +
                                 " has a gap before x = " + number(dense.x[i]));
            if (!range.present)
                range.first = i;
            range.present = true;
            range.last = i;
        }
    }
    return ranges;
}

struct Scan {
    Worst worst;                  // largest ratio
    double excess = 0;            // largest error over allowance, 0 when none is over
    size_t excess_index = 0;
};

Scan scan(const Dense& dense, const Tolerance& tolerance, const std::array<Range, 3>& ranges,
          const std::vector<size_t>& rows)
{
    Scan found;
    for (int c = typ; c <= max; ++c) {
        const Range& range = ranges[c];
        if (!range.present)
            continue;
        const std::vector<double>& x = dense.x;
        const std::vector<double>& y = dense.y[c];

        std::vector<size_t> own;
        for (size_t row : rows)
            if (row >= range.first && row <= range.last)
                own.push_back(row);

        for (size_t k = 0; k + 1 < own.size(); ++k) {
            const size_t a = own[k], b = own[k + 1];
            for (size_t i = a + 1; i < b; ++i) {
                const double line = y[a] + (y[b] - y[a]) * (x[i] - x[a]) / (x[b] - x[a]);
                const double error = std::fabs(y[i] - line);
                const double allowance = std::max(tolerance.relative * std::fabs(y[i]), tolerance.absolute);
                const double ratio = error / allowance;
                if (ratio > found.worst.ratio) {
                    found.worst.absolute = error;
                    found.worst.relative = y[i] != 0 ? error / std::fabs(y[i])
                                                     : (error > 0 ? std::numeric_limits<double>::infinity() : 0);
                    found.worst.ratio = ratio;
                    found.worst.x = x[i];
                    found.worst.column = Column(c);
                }
                if (error - allowance > found.excess) {
                    found.excess = error - allowance;
                    found.excess_index = i;
                }
            }
        }
    }
    return found;
}

}  // namespace

const char* column_name(Column column)
{
    switch (column) {
    case typ:
        return "typ";
    case min:
        return "min";
    case max:
        return "max";
    }
    return "?";
}

std::string describe(const Worst& worst)
{
    const std::string share = std::isfinite(worst.relative) ? number(100 * worst.relative) + "% of the value, " : "";
    return number(worst.absolute) + " (" + share + number(worst.ratio) + " times its allowance) at x = " +
           number(worst.x) + " in column " + column_name(worst.column);
}

Placement place_rows(const Dense& dense, const Tolerance& tolerance, size_t max_rows)
{
    const std::array<Range, 3> ranges = check(dense, tolerance, max_rows);

    // Ends of the sweep and of every column
    std::vector<size_t> rows{0, dense.x.size() - 1};
    for (const Range& range : ranges)
        if (range.present) {
            rows.push_back(range.first);
            rows.push_back(range.last);
        }
    std::sort(rows.begin(), rows.end());
    rows.erase(std::unique(rows.begin(), rows.end()), rows.end());

    while (true) {
        const Scan found = scan(dense, tolerance, ranges, rows);
        if (found.excess <= 0 && rows.size() <= max_rows)
            return {rows, found.worst};
        if (rows.size() >= max_rows) {
            throw InputError("a table needs more than " + std::to_string(max_rows) + " rows: with " +
                             std::to_string(rows.size()) + " rows the worst error is " + describe(found.worst));
        }
        rows.insert(std::upper_bound(rows.begin(), rows.end(), found.excess_index), found.excess_index);
    }
}

std::vector<double> row_x(const Dense& dense, const Placement& placement)
{
    std::vector<double> x;
    for (size_t row : placement.rows)
        x.push_back(dense.x.at(row));
    return x;
}

std::vector<Triple> row_y(const Dense& dense, const Placement& placement)
{
    std::vector<Triple> y;
    for (size_t row : placement.rows)
        y.push_back({dense.y[typ].at(row), dense.y[min].at(row), dense.y[max].at(row)});
    return y;
}

}  // namespace ixems::ibis
