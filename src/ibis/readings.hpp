#pragma once

#include <map>
#include <string>
#include <vector>

#include "ibis/model.hpp"
#include "ibis/rows.hpp"

namespace ixems::ibis {

// The named value of a run, or NaN with the name added to missing
double value_of(const std::map<std::string, double>& values, const std::string& name, std::string& missing);

// A number as the decks write it
std::string number(double value);

// Rows of three columns as one dense table for the row placement
Dense dense_of(const std::vector<double>& x, const std::vector<Triple>& rows);

}  // namespace ixems::ibis
