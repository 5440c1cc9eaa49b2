#pragma once

#include <vector>

#include "liberty/parser.hpp"

namespace ixems::liberty {

// Index and values are in the units of the file the table came from. An empty index_2 means a
// one-dimensional table (values[i][0]) and two empty indexes mean a scalar (values[0][0]).
struct Table {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]

    double lookup(double x1, double x2) const;
};

Table read_table(const Group& table_group, const Group* template_group);

// Numbers from one index or values string, "0.01, 0.26, 0.51"
std::vector<double> parse_numbers(const std::string& text, const std::string& source, long line);

}  // namespace ixems::liberty
