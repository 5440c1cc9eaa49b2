#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace ixems::liberty {

struct Conventions {
    double input_threshold_rise = 0, input_threshold_fall = 0;  // percent
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0, slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;  // as given
    double zstate_leak_threshold_pct = 0;  // share of the driven current, in percent, where a three-state output is off
    std::string time_unit, voltage_unit, current_unit, resistance_unit, pulling_resistance_unit, leakage_power_unit;
    double cap_unit_value = 0;
    std::string cap_unit_name;

    struct VoltageGroup {
        std::string kind;  // input_voltage or output_voltage
        std::string name, supply;
        std::map<std::string, double> ratio;  // each value over its supply
    };
    std::vector<VoltageGroup> voltage_groups;
};

Conventions read_conventions(const Group& library);

struct PinInfo {
    std::string name, direction, related_power, related_ground, function, three_state;
    std::optional<double> capacitance, rise_capacitance, fall_capacitance, max_capacitance, max_transition;
};

// Pins inside bus groups are named as in the kit ("DM[2]") and inherit the bus attributes.
std::vector<PinInfo> read_pins(const Group& cell);

struct Arc {
    std::string pin, related_pin, timing_type, timing_sense, when;
    std::map<std::string, Table> tables;  // cell_rise, cell_fall, rise_transition, fall_transition
};

std::optional<Arc> find_arc(const Group& library, const std::string& cell, const std::string& pin,
                            const std::string& related_pin, const std::string& timing_type, const std::string& when);

std::string normalise_when(const std::string& when);

}  // namespace ixems::liberty
