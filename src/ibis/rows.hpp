#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

#include "ibis/model.hpp"

namespace ixems::ibis {

constexpr size_t kMaxRows = 100;        // rows in one IBIS table
constexpr double kIvRelative = 0.05;    // I-V tables: 5% of the current
constexpr double kIvAbsolute = 5e-4;    // or 0.5 mA, whichever is larger

// One x vector and the typ, min and max columns over it; NaN where a column has no value
struct Dense {
    std::vector<double> x;
    std::array<std::vector<double>, 3> y;
};

// A dense point may differ from the line between its neighbouring rows by max(relative * |y|, absolute)
struct Tolerance {
    double relative = kIvRelative;
    double absolute = kIvAbsolute;
};

// The dense point whose interpolation error is largest against its allowance
struct Worst {
    double absolute = 0;     // |dense y - interpolated y|, in the unit of y
    double relative = 0;     // absolute / |y|, infinite where y is 0 and the error is not
    double ratio = 0;        // absolute / allowance; at most 1 in a placement that succeeded
    double x = 0;
    Column column = typ;
};

struct Placement {
    std::vector<size_t> rows;   // indices into Dense::x, rising
    Worst worst;
};

// Rows for a table from the dense sweep: both ends, the ends of every column's own range, and
// greedily the point of largest excess over its allowance until none is left. Throws InputError
// when more than max_rows would be needed or the input is unusable.
Placement place_rows(const Dense& dense, const Tolerance& tolerance, size_t max_rows = kMaxRows);

// The chosen rows as table columns
std::vector<double> row_x(const Dense& dense, const Placement& placement);
std::vector<Triple> row_y(const Dense& dense, const Placement& placement);

const char* column_name(Column column);

// "0.0012 (4.1% of the value, 0.82 times its allowance) at x = 1.5 in column typ"
std::string describe(const Worst& worst);

}  // namespace ixems::ibis
