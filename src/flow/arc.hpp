#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "deck/plan.hpp"
#include "liberty/kit.hpp"

namespace ixems::flow {

struct ArcSpec {
    std::string name;           // short name used in deck and measure names
    std::string cell, mode;
    std::string input_pin, output_pin;
    std::string timing_type, timing_sense, when;
};

struct Point {
    double slew;                // ns, 20% to 80% of the input ramp
    double load;                // pF, lumped at the output pin
};

// Everything a deck of one cell at one corner needs
struct CellContext {
    const config::Cell* cell = nullptr;
    const config::CornerFile* corners = nullptr;
    const config::Corner* corner = nullptr;
    std::string cells_path;                          // the cell list, for messages
    std::string kit_liberty_path;                    // where the pin data came from, for messages
    std::string netlist_path;
    std::vector<std::string> ports;
    std::map<std::string, liberty::PinInfo> pins;   // kit pin data by name
    liberty::Conventions conventions;
    std::string arc_template;
};

std::string node_name(const std::string& pin);
std::string spice_number(double value);
std::string spice_seconds(double ns);

// Voltage sources of a deck: every supply, the power-up pins rising in turn, and each held pin but those skipped
struct PinSources {
    std::string supplies, power_up, statics, ports;
};
PinSources pin_sources(const CellContext& context, const std::map<std::string, int>& levels,
                       const std::vector<std::string>& skip);
double pin_voltage(const CellContext& context, const std::string& pin);   // the pin's related power rail at the corner

// Timing of one point inside its transient
struct PointTiming {
    double rise_edge, fall_edge, stop;   // ns
};
PointTiming point_timing(const Point& point);

// Measure names of one point and class, such as p3_cell_rise
std::string measure_name(std::size_t index, const std::string& table_class);
extern const std::vector<std::string> kTableClasses;

deck::Deck arc_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                    const std::string& deck_name);

}  // namespace ixems::flow
