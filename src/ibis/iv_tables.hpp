#pragma once

#include <array>
#include <string>
#include <vector>

#include "ibis/model.hpp"

namespace ixems::ibis {

// One corner's dense sweeps, each over column_range of that corner
struct CornerSweeps {
    double vddio = 0;
    Sweep high, low, tri;
};
// The four I-V tables over the widest column's -VDDIO to 2 VDDIO, each column its own corner's current
// looked up at the same voltage (the rail minus the pad voltage for [Pullup] and [POWER Clamp]), and
// rows placed as the I-V tolerance allows. [GND Clamp] ends at the typ rail and [POWER Clamp] starts
// there. A column whose sweep stops short of its column_range fails, naming the column and the voltage.
struct IvResult {
    std::vector<IvTable> tables;
    std::vector<std::string> notes;      // rows and worst error between rows of each table
};
IvResult iv_tables(const std::array<const CornerSweeps*, 3>& columns);

// The settled PAD level that the written tables give into a resistor to a fixture voltage, for
// the driver high (pull-up) or low (pull-down), found by bisection on the tables' total current
double settled_level(const Model& model, Column column, bool high, double r_fixture, double v_fixture, double vddio);

}  // namespace ixems::ibis
