#include "icem/decks.hpp"

#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"

namespace ixems::icem {

using deck::node_name;
using deck::spice_number;

namespace {

constexpr double kPairAcNs = 10.0;       // one operating point and AC sweep of the extraction
constexpr double kNetworkAcNs = 0.1;     // of a subcircuit of three elements

std::map<std::string, std::string> sweep_values(const SweepSpan& span, const std::string& title)
{
    point_count(span);
    return {{"title", title},
            {"per_decade", std::to_string(span.per_decade)},
            {"f_start", spice_number(span.f_start)},
            {"f_stop", spice_number(span.f_stop)}};
}

std::vector<std::string> sweep_expects(const SweepSpan& span)
{
    std::vector<std::string> expects{"points"};
    for (std::size_t k = 0; k < point_count(span); ++k)
        for (const char* what : {"f_", "zre_", "zim_"})
            expects.push_back(what + std::to_string(k));
    return expects;
}

std::string lead(const config::Supply& supply, const std::string& from, const std::string& to)
{
    const std::string pin = node_name(supply.pin);
    return "rlead_" + pin + " " + from + " lead_" + pin + " " + spice_number(supply.r_pkg_ohm) + "\n" + "llead_" + pin +
           " lead_" + pin + " " + to + " " + spice_number(supply.l_pkg_nh * 1e-9) + "\n";
}

}  // namespace

// SUPPLY AC DECKS

const config::Supply& supply_of(const deck::CellContext& context, const std::string& pin)
{
    for (const auto& supply : context.cell->supplies)
        if (supply.pin == pin)
            return supply;
    throw InputError(at_line(context.cells_path, context.cell->line) + context.cell->name + " has no supply pin " + pin);
}

deck::Deck subckt_ac_deck(const std::string& supply_ac, const std::string& file, const std::string& subckt,
                          const SweepSpan& span, const std::string& name)
{
    auto values = sweep_values(span, "supply impedance of " + subckt + " from " + file);
    values["models"] = "";
    values["temp"] = "25";
    values["options"] = "";
    values["bias"] = "0";
    values["network"] = ".include " + file + "\nxnetwork board 0 " + subckt + "\n";
    values["saved"] = "";
    values["op_measures"] = "";
    deck::Deck deck;
    deck.name = name;
    deck.about = {"", "icem", subckt, "", "network sweep"};
    deck.text = deck::fill(supply_ac, values, "decks/supply_ac.sp");
    deck.cost_ns = kNetworkAcNs;
    deck.expects = sweep_expects(span);
    return deck;
}

deck::Deck pair_ac_deck(const std::string& supply_ac, const deck::CellContext& context,
                        const std::map<std::string, int>& levels, const std::string& pad, const std::string& supply,
                        const std::string& ground, const deck::LatchLevels& latches, const SweepSpan& span,
                        const std::string& name)
{
    const config::Supply& high = supply_of(context, supply);
    const config::Supply& low = supply_of(context, ground);
    if (low.rail != "ground")
        throw InputError(at_line(context.cells_path, context.cell->line) + "the return " + ground + " of " + supply +
                         " is no ground supply");
    for (const auto& each : context.cell->supplies)
        if (!(each.r_pkg_ohm > 0) || !(each.l_pkg_nh > 0))
            throw InputError(at_line(context.cells_path, context.cell->line) + "supply " + each.pin + " of " +
                             context.cell->name + " has no package lead (r_pkg_ohm and l_pkg_nh), which its ICEM sweep needs");

    auto values = sweep_values(span, "supply impedance " + name);
    values["models"] = ".lib " + context.corners->model_file + " " + context.corner->section + "\n.include " +
                       context.netlist_path;
    values["temp"] = spice_number(context.corner->temp_c);
    // A 1 Gohm shunt at every node lets the operating point converge with PAD left open
    values["options"] = ".option rshunt=1e9\n";
    values["bias"] = spice_number(config::rail_voltage(high.rail, *context.corner));

    std::ostringstream network;
    network << "* LEADS OF THE PAIR\n" << lead(high, "board", node_name(high.pin)) << lead(low, "0", node_name(low.pin))
            << "\n* EVERY OTHER SUPPLY AT ITS RAIL THROUGH ITS OWN LEAD\n";
    for (const auto& each : context.cell->supplies) {
        if (each.pin == supply || each.pin == ground)
            continue;
        const std::string pin = node_name(each.pin);
        network << "v" << pin << " board_" << pin << " 0 " << spice_number(config::rail_voltage(each.rail, *context.corner))
                << "\n"
                << lead(each, "board_" + pin, pin);
    }
    network << "\n* STATIC PINS\n"
            << deck::static_text(context, levels, {pad}) << "\n* LATCHES AS THE POWER-UP LEFT THEM\n"
            << deck::nodeset_text(latches) << "\nxdut " << deck::port_nodes(context) << " " << context.cell->name
            << "\n";
    values["network"] = network.str();

    deck::Deck deck;
    values["saved"] = deck::saved_latches(latches);
    values["op_measures"] = deck::latch_op_measures(latches, deck.expects);
    deck.name = name;
    deck.about = {context.cell->name, "icem", supply + "/" + ground, context.corner->name, "supply sweep"};
    deck.text = deck::fill(supply_ac, values, "decks/supply_ac.sp");
    deck.cost_ns = kPairAcNs;
    const auto sweep = sweep_expects(span);
    deck.expects.insert(deck.expects.end(), sweep.begin(), sweep.end());
    return deck;
}

ZSweep read_ac(const SweepSpan& span, const std::map<std::string, double>& values)
{
    const std::size_t planned = point_count(span);
    const auto points = values.find("points");
    if (points == values.end())
        throw InputError("AC result lacks its point count");
    if (points->second != static_cast<double>(planned))
        throw InputError("AC result holds " + spice_number(points->second) + " points where " +
                         std::to_string(planned) + " were planned");
    return read_sweep(values, planned);
}

}  // namespace ixems::icem
