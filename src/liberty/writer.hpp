#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/classes.hpp"
#include "liberty/kit.hpp"

namespace ixems::liberty {

struct CornerInfo {
    std::string name;
    double temp_c = 0;
    double voltage = 0;  // core supply, for nom_voltage and operating_conditions
    bool extrapolated = false;
    std::string note;
    std::vector<std::pair<std::string, double>> voltage_map;  // supply name to volts, in order
};

struct PgPin {
    std::string name, pg_type /* primary_power or primary_ground */, voltage_name;
};

struct PinModel {
    PinInfo info;
    bool is_pad = false;
    std::vector<Arc> timing;
};

struct CellModel {
    std::string name;
    double area = 0;
    std::vector<PgPin> pg_pins;
    std::vector<PinModel> pins;
    std::vector<std::string> comments;
};

// Tables, capacitances and transitions come in ns and pF and are written in the library's units.
std::string write_library(const std::string& library_name, const Conventions& conventions, const CornerInfo& corner,
                          const std::vector<CellModel>& cells);

// One table group as the library would write it, its values in the unit of the class's quantity
std::string write_table_text(const Named& table_class, const Table& table, const Conventions& conventions);

}  // namespace ixems::liberty
