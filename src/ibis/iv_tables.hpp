#pragma once

#include <array>
#include <string>
#include <vector>

#include "ibis/model.hpp"

namespace ixems::ibis {

// One corner's dense sweeps, each over that corner's own -VDDIO to 2 VDDIO
struct CornerSweeps {
    double vddio = 0;
    Sweep high, low, tri;
};
// The four I-V tables on the typ corner's voltage grid, each column its own corner's current looked
// up at the same voltage (the rail minus the pad voltage for [Pullup] and [POWER Clamp]), NaN
// where that corner was not swept, and rows placed as the I-V tolerance allows
struct IvResult {
    std::vector<IvTable> tables;
    std::vector<std::string> notes;      // rows and worst error between rows of each table
};
IvResult iv_tables(const std::array<const CornerSweeps*, 3>& columns);

// The settled PAD level that the written tables give into a resistor to a fixture voltage, for
// the driver high (pull-up) or low (pull-down), found by bisection on the tables' total current
double settled_level(const Model& model, Column column, bool high, double r_fixture, double v_fixture, double vddio);

}  // namespace ixems::ibis
