#pragma once

#include "ibis/model.hpp"

namespace ixems::ibis {

// Linear interpolation on a rising x; NaN outside
double interpolate(const Sweep& sweep, double x);

// The current that an I-V table gives at a voltage, linear between rows; NaN outside
double table_current(const IvTable& table, Column column, double voltage);

// The model's table of that keyword; throws when the model has none
const IvTable& table_of(const Model& model, const std::string& keyword);

}  // namespace ixems::ibis
