#include "icem/bank.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"
#include "icem/decks.hpp"

namespace ixems::icem {

using deck::node_name;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::spice_number;

namespace {

constexpr double kDataRamp = 0.1e-9;       // s, each edge of the square wave
constexpr double kSourceDeckNs = 0.1;      // an ideal source and six elements

std::size_t sample_count(const config::SampleDeembedding& entry)
{
    return static_cast<std::size_t>(std::lround(bank_timing(entry).stop / entry.step)) + 1;
}

// The bank's instances and sources: every pad's VDDIO pin on the probe's node, PAD and the open pins of
// each pad on nodes of its own, every other pin shared
std::string bank_text(const config::SampleDeembedding& entry, const deck::CellContext& context)
{
    const config::Cell& cell = *context.cell;
    std::map<std::string, int> levels = cell.levels(entry.mode);
    levels.erase(entry.data);
    const PinSources sources = pin_sources(context, levels, {entry.pad, entry.data});
    supply_of(context, entry.supply);   // the bank's own supply must be one of the cell's
    std::ostringstream text;
    text << "* SUPPLIES BUT THE BANK'S OWN\n";
    for (const auto& supply : cell.supplies) {
        if (supply.pin == entry.supply)
            continue;
        text << "v" << node_name(supply.pin) << " " << node_name(supply.pin) << " 0 "
             << spice_number(config::rail_voltage(supply.rail, *context.corner)) << "\n";
    }
    const double high = pin_voltage(context, entry.data);
    const double width = 0.5 * entry.period - kDataRamp;
    text << "\n* STATIC PINS\n"
         << sources.statics << "\n* POWER-UP\n"
         << sources.power_up << "\n* DATA INPUT, A SQUARE WAVE\n"
         << "v" << node_name(entry.data) << " " << node_name(entry.data) << " 0 pulse(0 " << spice_number(high) << " "
         << spice_number(bank_timing(entry).first_edge) << " " << spice_number(kDataRamp) << " "
         << spice_number(kDataRamp) << " " << spice_number(width) << " " << spice_number(entry.period) << ")\n"
         << "\n* THE PADS\n";
    for (int k = 1; k <= entry.pads; ++k) {
        const std::string own = "_" + std::to_string(k);
        text << "xpad" << k;
        for (const std::string& port : context.ports) {
            const bool supply = std::any_of(cell.supplies.begin(), cell.supplies.end(),
                                            [&](const config::Supply& s) { return s.pin == port; });
            const bool powered = std::find(cell.power_up.begin(), cell.power_up.end(), port) != cell.power_up.end();
            if (port == entry.supply)
                text << " internal";
            else if (port == entry.pad)
                text << " " << node_name(port) << own;
            else if (supply || powered || port == entry.data || levels.count(port))
                text << " " << node_name(port);
            else
                text << " " << node_name(port) << own;
        }
        text << " " << cell.name << "\n"
             << "cload" << k << " " << node_name(entry.pad) << own << " 0 " << spice_number(entry.load) << "\n";
    }
    return text.str();
}

}  // namespace

// BANK DECK

BankTiming bank_timing(const config::SampleDeembedding& entry)
{
    BankTiming timing;
    timing.settled = timing.first_edge + entry.period;
    timing.stop = timing.first_edge + entry.periods * entry.period;
    return timing;
}

deck::Deck bank_deck(const std::string& bank_switch, const config::SampleDeembedding& entry,
                     const deck::CellContext* context, const std::string& z1_file, const std::string& z2_file, double rm,
                     const std::string& name, int run)
{
    const BankTiming timing = bank_timing(entry);
    std::map<std::string, std::string> values{
        {"title", "bank switching " + name + ", Rm " + spice_number(rm) + " ohm"},
        {"rm", spice_number(rm)},
        {"z1_file", z1_file},
        {"z1", entry.z1},
        {"z2_file", z2_file},
        {"z2", entry.z2},
        {"step", spice_number(entry.step)},
        {"stop", spice_number(timing.stop)},
        {"from", spice_number(timing.first_edge)},
    };
    deck::Deck deck;
    if (entry.is_bank()) {
        if (!context)
            throw InputError("bank " + entry.name + " needs its cell's context");
        values["models"] = ".lib " + context->corners->model_file + " " + context->corner->section + "\n.include " +
                           context->netlist_path;
        values["temp"] = spice_number(context->corner->temp_c);
        values["supply_voltage"] =
            spice_number(config::rail_voltage(supply_of(*context, entry.supply).rail, *context->corner));
        values["bank"] = bank_text(entry, *context);
        deck.cost_ns = entry.pads * deck::transient_cost_ns({timing.stop * 1e9});
    } else {
        values["models"] = "";
        values["temp"] = "25";
        values["supply_voltage"] = "3.3";
        values["bank"] = "iload internal 0 pulse(0 " + spice_number(entry.source_peak) + " " +
                         spice_number(timing.first_edge) + " " + spice_number(entry.source_edge) + " " +
                         spice_number(entry.source_edge) + " " + spice_number(entry.source_width) + " " +
                         spice_number(entry.period) + ")\n";
        deck.cost_ns = kSourceDeckNs;
    }
    deck.name = name;
    deck.about = {entry.cell, "icem", entry.name, entry.corner, "bank", run > 1 ? "Rm rerun " + std::to_string(run - 1) : "plan"};
    deck.text = deck::fill(bank_switch, values, "decks/bank_switch.sp");
    deck.expects = {"iext_max", "iext_min", "samples"};
    for (std::size_t k = 0; k < sample_count(entry); ++k)
        for (const char* what : {"t_", "iext_", "iint_"})
            deck.expects.push_back(what + std::to_string(k));
    return deck;
}

BankSamples read_bank(const config::SampleDeembedding& entry, const std::map<std::string, double>& values)
{
    const std::size_t planned = sample_count(entry);
    auto value = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw InputError("bank result lacks " + name);
        return found->second;
    };
    if (value("samples") != static_cast<double>(planned))
        throw InputError("bank result holds " + spice_number(value("samples")) + " samples where " +
                         std::to_string(planned) + " were planned");
    BankSamples samples;
    for (std::size_t k = 0; k < planned; ++k) {
        samples.times.push_back(value("t_" + std::to_string(k)));
        samples.external.push_back(value("iext_" + std::to_string(k)));
        samples.internal.push_back(value("iint_" + std::to_string(k)));
    }
    samples.external_peak = std::max(std::fabs(value("iext_max")), std::fabs(value("iext_min")));
    return samples;
}

// DE-EMBEDDING

BankDeembedding deembed_bank(const config::SampleDeembedding& entry, const BankSamples& samples, double rm,
                             const RlcFit& z1_fit, const RlcFit& z2_fit)
{
    const BankTiming timing = bank_timing(entry);
    BankDeembedding result;
    result.external = last_periods(samples.times, samples.external, timing.settled, entry.period, entry.step);
    result.internal = last_periods(samples.times, samples.internal, timing.settled, entry.period, entry.step);
    auto transfer = [&](double f) {
        return kz(rm, impedance(z1_fit, f), admittance(z2_fit, f));
    };
    result.deembedded = deembed(result.external.values, entry.step, entry.bandwidth, transfer);
    result.probe = band_limited(result.internal.values, entry.step, entry.bandwidth);
    result.error = current_error(result.deembedded, result.probe);
    return result;
}

}  // namespace ixems::icem
