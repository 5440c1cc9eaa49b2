#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "deck/template.hpp"
#include "liberty/kit.hpp"

namespace ixems::deck {

// Everything a deck of one cell at one corner needs
struct CellContext {
    const config::Cell* cell = nullptr;
    const config::CornerFile* corners = nullptr;
    const config::Corner* corner = nullptr;
    std::string cells_path;                          // the cell list, for messages
    std::string kit_liberty_path;                    // where the pin data came from, for messages
    std::string netlist_path;
    std::vector<std::string> ports;
    std::vector<std::string> nodes;                  // the netlist's own nodes, ports and ground left out
    std::map<std::string, liberty::PinInfo> pins;   // kit pin data by name
    liberty::Conventions conventions;
    std::string arc_template;
    std::string enable_template;                     // decks/enable.sp
    std::string disable_template;                    // decks/disable.sp
};

// The output of a transient deck must lie this close to its rail before each edge and at the end
constexpr double kSettleShare = 0.02;   // of the swing, around the rail an edge must start from

std::string node_name(const std::string& pin);
std::string spice_seconds(double ns);

// Voltage sources of a deck: every supply, the power-up pins rising in turn, and each held pin but those
// skipped, whose sources the deck writes itself
struct PinSources {
    std::string supplies, power_up, statics, ports;
};
PinSources pin_sources(const CellContext& context, const std::map<std::string, int>& levels,
                       const std::vector<std::string>& skip);
std::string port_nodes(const CellContext& context);   // the cell's ports in order, as the instance's nodes
// The PWL points of a power-up pin, from 0 V to its level in its turn
std::string power_up_points(const CellContext& context, const std::map<std::string, int>& levels,
                            const std::string& pin);
double pin_voltage(const CellContext& context, const std::string& pin);   // the pin's related power rail at the corner

// Every pin a fixed source, the power-up pins included, for decks without a power-up
std::string static_text(const CellContext& context, const std::map<std::string, int>& levels,
                        const std::vector<std::string>& skip);

// The placeholders that every transient deck of a cell fills alike: models, netlist, temperature,
// sources, ports and cell
std::map<std::string, std::string> deck_values(const CellContext& context, const PinSources& sources);

}  // namespace ixems::deck
