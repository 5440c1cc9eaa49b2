#include "deck/cell.hpp"

#include <algorithm>
#include <cctype>
#include <sstream>

#include "config/error.hpp"

namespace ixems::deck {

namespace {

constexpr double kPowerUpStart = 1.0;     // ns, first power-up pin rises here, the next 1 ns later
constexpr double kPowerUpRamp = 0.1;      // ns

}  // namespace

std::string spice_seconds(double ns) { return spice_number(ns * 1e-9); }

PinSources pin_sources(const CellContext& context, const std::map<std::string, int>& levels,
                       const std::vector<std::string>& skip)
{
    const config::Cell& cell = *context.cell;
    std::ostringstream supplies, power_up, statics;
    for (const auto& supply : cell.supplies) {
        supplies << "v" << node_name(supply.pin) << " " << node_name(supply.pin) << " 0 "
                 << spice_number(config::rail_voltage(supply.rail, *context.corner)) << "\n";
    }
    for (const auto& pin : cell.power_up) {
        if (std::find(skip.begin(), skip.end(), pin) != skip.end())
            continue;
        power_up << "v" << node_name(pin) << " " << node_name(pin) << " 0 pwl(" << power_up_points(context, levels, pin)
                 << ")\n";
    }
    for (const auto& [pin, level] : levels) {
        if (std::find(cell.power_up.begin(), cell.power_up.end(), pin) != cell.power_up.end() ||
            std::find(skip.begin(), skip.end(), pin) != skip.end())
            continue;
        statics << "v" << node_name(pin) << " " << node_name(pin) << " 0 " << spice_number(level * pin_voltage(context, pin))
                << "\n";
    }
    return {supplies.str(), power_up.str(), statics.str(), port_nodes(context)};
}

std::string port_nodes(const CellContext& context)
{
    std::string nodes;
    for (std::size_t i = 0; i < context.ports.size(); ++i)
        nodes += (i ? " " : "") + node_name(context.ports[i]);
    return nodes;
}

std::string power_up_points(const CellContext& context, const std::map<std::string, int>& levels,
                            const std::string& pin)
{
    const auto& order = context.cell->power_up;
    const auto found = std::find(order.begin(), order.end(), pin);
    if (found == order.end())
        throw InputError("pin " + pin + " of " + context.cell->name + " is no power-up pin");
    const double start = kPowerUpStart + static_cast<double>(found - order.begin());
    const double level = levels.count(pin) ? levels.at(pin) * pin_voltage(context, pin) : 0.0;
    return "0 0 " + spice_seconds(start) + " 0 " + spice_seconds(start + kPowerUpRamp) + " " + spice_number(level);
}

std::map<std::string, std::string> deck_values(const CellContext& context, const PinSources& sources)
{
    return {
        {"model_file", context.corners->model_file},
        {"section", context.corner->section},
        {"netlist", context.netlist_path},
        {"temp", spice_number(context.corner->temp_c)},
        {"supplies", sources.supplies},
        {"static_pins", sources.statics},
        {"power_up", sources.power_up},
        {"ports", sources.ports},
        {"cell", context.cell->name},
    };
}

std::string node_name(const std::string& pin)
{
    std::string node;
    for (char c : pin) {
        if (c == '[' || c == ']')
            node += '_';
        else
            node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return node;
}

double pin_voltage(const CellContext& context, const std::string& pin)
{
    auto found = context.pins.find(pin);
    if (found == context.pins.end())
        throw InputError(context.kit_liberty_path + ": pin " + pin + " of " + context.cell->name + " is not there");
    const std::string& power = found->second.related_power;
    for (const auto& supply : context.cell->supplies) {
        if (supply.pin == power)
            return config::rail_voltage(supply.rail, *context.corner);
    }
    throw InputError(at_line(context.cells_path, context.cell->line) + "pin " + pin + " relates to supply " + power +
                     ", which " + context.cell->name + " does not list");
}

std::string static_text(const CellContext& context, const std::map<std::string, int>& levels,
                        const std::vector<std::string>& skip)
{
    std::ostringstream text;
    for (const auto& [pin, level] : levels) {
        if (std::find(skip.begin(), skip.end(), pin) != skip.end())
            continue;
        text << "v" << node_name(pin) << " " << node_name(pin) << " 0 " << spice_number(level * pin_voltage(context, pin))
             << "\n";
    }
    return text.str();
}

}  // namespace ixems::deck
