#include "liberty/pin_capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <ostream>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"
#include "liberty/points.hpp"

namespace ixems::liberty {

using deck::deck_values;
using deck::node_name;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::power_up_points;
using deck::spice_number;
using deck::spice_seconds;

namespace {

constexpr double kCornerStep = 0.001;   // ns

bool listed(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

bool is_supply(const config::Cell& cell, const std::string& pin)
{
    return std::any_of(cell.supplies.begin(), cell.supplies.end(), [&](const config::Supply& s) { return s.pin == pin; });
}

std::string source_of(const std::string& pin) { return "v" + node_name(pin); }

// The ramp with a point kCornerStep after each of its corners. After a breakpoint ngspice steps a tenth
// of the smaller of its last step and the gap to the next breakpoint, so the step across the current's
// jump at a corner stays a fraction of a picosecond; with the next breakpoint far off it was 5 ps, and
// the integral's trapezoid across that jump put a 1.00 pF capacitor 0.8% high on the rise and as much
// low on the fall.
std::string edge_points(double start, double from, double to)
{
    const double end = start + kChargeRamp;
    const double early = from + (to - from) * kCornerStep / kChargeRamp;
    std::ostringstream text;
    text << " " << spice_seconds(start) << " " << spice_number(from) << " " << spice_seconds(start + kCornerStep) << " "
         << spice_number(early) << " " << spice_seconds(end) << " " << spice_number(to) << " "
         << spice_seconds(end + kCornerStep) << " " << spice_number(to);
    return text.str();
}

std::string pico(double value)
{
    std::ostringstream text;
    text << value * 1e12;
    return text.str();
}

}  // namespace

// PINS

std::vector<std::string> capacitance_pins(const CellContext& context)
{
    const config::Cell& cell = *context.cell;
    std::vector<std::string> pins, power_up;
    for (const auto& port : context.ports) {
        if (is_supply(cell, port))
            continue;
        auto found = context.pins.find(port);
        if (found == context.pins.end() || found->second.direction != "input" || !found->second.capacitance)
            continue;
        if (listed(cell.power_up, port))
            power_up.push_back(port);
        else
            pins.push_back(port);
    }
    // Lowering a power-up pin resets the cell, so those come after every other pin
    for (auto pin = cell.power_up.rbegin(); pin != cell.power_up.rend(); ++pin)
        if (listed(power_up, *pin))
            pins.push_back(*pin);
    return pins;
}

// DECK

std::vector<PinCharge> charge_plan(const CellContext& context, const std::vector<std::string>& pins)
{
    const auto levels = context.cell->levels(kCapacitanceMode);
    const double pace = context.corner->pace;
    if (!(pace > 0) || !std::isfinite(pace))
        throw InputError("pace " + std::to_string(pace) + " is not a positive number");
    const double window = kChargeRamp + pace * kChargeSettle;
    const double spacing = kChargeLead + window + kChargeGap;
    std::vector<PinCharge> plan;
    double at = kChargeFirstEdge;
    for (const auto& pin : pins) {
        PinCharge charge;
        charge.pin = pin;
        charge.swing = pin_voltage(context, pin);
        auto found = levels.find(pin);
        // A pin that the mode leaves free, such as the data input, is held low
        charge.level = found == levels.end() ? 0 : found->second;
        if (charge.level != 0 && charge.level != 1)
            throw InputError("pin " + pin + " of " + context.cell->name + " is held at level " +
                             std::to_string(charge.level) + " in mode " + kCapacitanceMode);
        charge.first = {at, charge.level == 0, at - kChargeLead, at + window};
        at += spacing;
        charge.second = {at, charge.level != 0, at - kChargeLead, at + window};
        at += spacing;
        plan.push_back(charge);
    }
    return plan;
}

double charge_stop(const std::vector<PinCharge>& plan)
{
    if (plan.empty())
        throw InputError("a charge deck needs at least one pin");
    return plan.back().second.to + kChargeGap;
}

std::string charge_measure(const std::string& pin, const std::string& quantity, bool rising)
{
    return node_name(pin) + "_" + quantity + (rising ? "_rise" : "_fall");
}

deck::Deck pin_charge_deck(const CellContext& context, const std::string& template_text, const std::string& deck_name)
{
    const config::Cell& cell = *context.cell;
    if (template_text.empty())
        throw InputError("deck " + deck_name + ": the charge deck template was not read");
    const std::vector<std::string> pins = capacitance_pins(context);
    if (pins.empty())
        throw InputError("deck " + deck_name + ": " + cell.name + " has no input pin with a kit capacitance");
    const std::vector<PinCharge> plan = charge_plan(context, pins);
    const double stop = charge_stop(plan);

    const auto levels = cell.levels(kCapacitanceMode);
    const PinSources sources = pin_sources(context, levels, pins);

    // Ports that nothing else drives and that are not left open, PAD among them
    std::ostringstream held_low;
    for (const auto& port : context.ports) {
        if (is_supply(cell, port) || levels.count(port) || listed(pins, port) || listed(cell.open_pins, port))
            continue;
        held_low << source_of(port) << " " << node_name(port) << " 0 0\n";
    }

    std::ostringstream ramps, measures, saved;
    for (const PinCharge& charge : plan) {
        const std::string node = node_name(charge.pin);
        const double held = charge.level * charge.swing, other = charge.swing - held;
        ramps << source_of(charge.pin) << " " << node << " 0 pwl(";
        if (listed(cell.power_up, charge.pin))
            ramps << power_up_points(context, levels, charge.pin);
        else
            ramps << "0 " << spice_number(held);
        ramps << edge_points(charge.first.start, held, other) << edge_points(charge.second.start, other, held) << ")\n";
        saved << " i(" << source_of(charge.pin) << ")";

        measures << "* " << charge.pin << "\n";
        for (const ChargeEdge& edge : {charge.first, charge.second}) {
            const std::string current = "i(" + source_of(charge.pin) + ")";
            const double from = edge.from, to = edge.to;
            measures << "meas tran " << charge_measure(charge.pin, "charge", edge.rising) << " integ " << current
                     << " from=" << spice_seconds(from) << " to=" << spice_seconds(to) << "\n";
            measures << "meas tran " << charge_measure(charge.pin, "before", edge.rising) << " avg " << current
                     << " from=" << spice_seconds(from - kChargeRest) << " to=" << spice_seconds(from) << "\n";
            measures << "meas tran " << charge_measure(charge.pin, "late", edge.rising) << " avg " << current
                     << " from=" << spice_seconds(to - 2 * kChargeRest) << " to=" << spice_seconds(to - kChargeRest)
                     << "\n";
            measures << "meas tran " << charge_measure(charge.pin, "after", edge.rising) << " avg " << current
                     << " from=" << spice_seconds(to - kChargeRest) << " to=" << spice_seconds(to) << "\n";
        }
    }

    auto values = deck_values(context, sources);
    values["title"] = "input pin capacitance of " + cell.name + " at " + context.corner->name + ", charge over swing";
    values["held_low"] = held_low.str();
    values["ramps"] = ramps.str();
    values["saved"] = saved.str().substr(1);
    values["step"] = spice_seconds(0.05);
    values["stop"] = spice_seconds(stop);
    values["measures"] = measures.str();

    deck::Deck deck;
    deck.name = deck_name;
    deck.about = {cell.name, "liberty", "pin capacitance", context.corner->name, "charge"};
    deck.text = deck::fill(template_text, values, "decks/pin_charge.sp");
    deck.cost_ns = deck::transient_cost_ns({stop});
    for (const PinCharge& charge : plan)
        for (const ChargeEdge& edge : {charge.first, charge.second})
            for (const char* quantity : {"charge", "before", "late", "after"})
                deck.expects.push_back(charge_measure(charge.pin, quantity, edge.rising));
    return deck;
}

// READING

CapacitanceReading read_pin_capacitance(const std::vector<PinCharge>& plan, const std::map<std::string, double>& values)
{
    CapacitanceReading reading;
    for (const PinCharge& charge : plan) {
        PinCapacitance pin;
        pin.pin = charge.pin;
        pin.swing = charge.swing;
        bool complete = true;
        for (const ChargeEdge& edge : {charge.first, charge.second}) {
            const std::string what = charge.pin + (edge.rising ? " rise" : " fall");
            std::map<std::string, double> read;
            for (const char* quantity : {"charge", "before", "late", "after"}) {
                const std::string name = charge_measure(charge.pin, quantity, edge.rising);
                auto found = values.find(name);
                if (found == values.end() || !std::isfinite(found->second)) {
                    reading.problems.push_back(what + ": measure " + name + " is missing");
                    complete = false;
                    continue;
                }
                read[quantity] = found->second;
            }
            if (read.size() < 4)
                continue;
            // The steady current before the edge runs to the ramp's middle, the one after it from there on
            const double from = edge.from * 1e-9, to = edge.to * 1e-9;
            const double middle = (edge.start + kChargeRamp / 2) * 1e-9;
            const double steady = read["before"] * (middle - from) + read["after"] * (to - middle);
            // A source's current is positive into its plus node, so the charge it delivers is minus its integral
            const double delivered = -(read["charge"] - steady);
            const double change = edge.rising ? charge.swing : -charge.swing;
            const double capacitance = delivered / change;
            const double moving = std::fabs(read["after"] - read["late"]) * kChargeRest * 1e-9;
            if (!(moving <= kSettledShare * std::fabs(delivered))) {
                std::ostringstream problem;
                problem << what << ": current still moving at the window's end, " << read["late"] * 1e6 << " uA then "
                        << read["after"] * 1e6 << " uA over the last two spans of " << kChargeRest << " ns, "
                        << pico(moving) << " pC apart against the edge's " << pico(delivered) << " pC (limit "
                        << kSettledShare * 100 << "%)";
                reading.problems.push_back(problem.str());
                complete = false;
            } else if (!(capacitance > 0)) {
                reading.problems.push_back(what + ": charge over swing gives " + pico(capacitance) +
                                           " pF, not a positive capacitance");
                complete = false;
            }
            (edge.rising ? pin.rise : pin.fall) = capacitance * 1e12;
        }
        if (complete)
            reading.pins.push_back(pin);
    }
    return reading;
}

CapacitanceReading read_pin_capacitance(const std::vector<PinCharge>& plan, const engine::Outcome& outcome)
{
    CapacitanceReading reading = read_pin_capacitance(plan, outcome.values);
    if (!outcome.ok)
        reading.problems.insert(reading.problems.begin(),
                                "deck " + outcome.deck + " failed" + (outcome.message.empty() ? "" : ": " + outcome.message));
    return reading;
}

// LIBRARY

WrittenCapacitance written_capacitance(double rise, double fall)
{
    if (!(rise > 0) || !(fall > 0))
        throw InputError("pin capacitance needs a positive rise and fall, not " + std::to_string(rise) + " and " +
                         std::to_string(fall) + " pF");
    WrittenCapacitance written;
    written.capacitance = 0.5 * (rise + fall);
    if (std::fabs(rise - fall) > kSplitShare * written.capacitance) {
        written.rise = rise;
        written.fall = fall;
    }
    return written;
}

void apply_capacitance(liberty::CellModel& model, const std::vector<PinCapacitance>& pins)
{
    for (const PinCapacitance& measured : pins) {
        auto found = std::find_if(model.pins.begin(), model.pins.end(),
                                  [&](const liberty::PinModel& p) { return p.info.name == measured.pin; });
        if (found == model.pins.end())
            throw InputError("cell " + model.name + " has no pin " + measured.pin + " to give a capacitance");
        const WrittenCapacitance written = written_capacitance(measured.rise, measured.fall);
        found->info.capacitance = written.capacitance;
        found->info.rise_capacitance = written.rise;
        found->info.fall_capacitance = written.fall;
    }
}

std::string capacitance_problem(double measured, double expected, double share)
{
    if (!(expected > 0) || !(share > 0))
        throw InputError("a capacitance comparison needs a positive expectation and share");
    if (std::isfinite(measured) && std::fabs(measured - expected) <= share * expected)
        return "";
    std::ostringstream problem;
    problem << "measured " << measured << " pF against " << expected << " pF expected, "
            << 100.0 * (measured - expected) / expected << "% (limit " << 100.0 * share << "%)";
    return problem.str();
}

// RECORD

nlohmann::json capacitance_record(const std::string& cell, const std::string& corner,
                                  const std::vector<PinCapacitance>& pins, const KitCapacitance& kit,
                                  const std::map<std::string, std::string>& domains)
{
    nlohmann::json list = nlohmann::json::array();
    for (const PinCapacitance& pin : pins) {
        const WrittenCapacitance written = written_capacitance(pin.rise, pin.fall);
        nlohmann::json item;
        item["cell"] = cell;
        item["corner"] = corner;
        item["pin"] = pin.pin;
        auto domain = domains.find(pin.pin);
        item["related_power"] = domain == domains.end() ? "" : domain->second;
        item["swing_v"] = pin.swing;
        item["rise_pf"] = pin.rise;
        item["fall_pf"] = pin.fall;
        item["capacitance_pf"] = written.capacitance;
        item["written_apart"] = written.rise.has_value();
        const auto& source = kit.twin.empty() ? kit.reference : kit.pins;
        item["kit_twin"] = kit.twin.empty() ? kit.reference_twin : kit.twin;
        item["kit_at_corner"] = !kit.twin.empty();
        auto found = source.find(pin.pin);
        if (found != source.end() && found->second.capacitance) {
            item["kit_pf"] = *found->second.capacitance;
            item["kit_rise_pf"] = found->second.rise_capacitance ? nlohmann::json(*found->second.rise_capacitance)
                                                                 : nlohmann::json(nullptr);
            item["kit_fall_pf"] = found->second.fall_capacitance ? nlohmann::json(*found->second.fall_capacitance)
                                                                 : nlohmann::json(nullptr);
        } else {
            item["kit_pf"] = nullptr;
        }
        list.push_back(item);
    }
    return list;
}

void print_capacitance(const nlohmann::json& item, const std::string& corner, std::ostream& out)
{
    out << "pin capacitance of " << item["pin"].get<std::string>() << " at " << corner << ": rise "
        << std::setprecision(4) << item["rise_pf"].get<double>() << " pF, fall " << item["fall_pf"].get<double>()
        << " pF, written " << item["capacitance_pf"].get<double>() << " pF"
        << (item["written_apart"].get<bool>() ? " with rise and fall" : "") << "; kit "
        << item["kit_twin"].get<std::string>()
        << (item["kit_at_corner"].get<bool>() ? " " : " (no kit library at this corner) ");
    if (item["kit_pf"].is_null())
        out << "gives none\n";
    else
        out << item["kit_pf"].get<double>() << " pF\n";
}

// CHARGE RUN BESIDE THE ARCS

PinChargeRun start_charges(const std::vector<const CellContext*>& contexts, const std::string& template_text,
                        engine::Cache& cache, engine::PoolOptions pool)
{
    PinChargeRun run;
    std::vector<deck::Deck> decks;
    for (const CellContext* context : contexts) {
        run.keys.push_back({context->corner->name, context->cell->name});
        run.plans.push_back(charge_plan(*context, capacitance_pins(*context)));
        decks.push_back(pin_charge_deck(*context, template_text,
                                        deck_prefix(context->cell->name, "pin_capacitance", context->corner->name)));
    }
    pool.workers = 1;
    pool.run_root += "/charge";
    run.progress = std::make_shared<std::ostringstream>();
    auto progress = run.progress;
    run.outcomes = std::async(std::launch::async, [decks, &cache, pool, progress] {
        *progress << "pin capacitance, beside the arcs: " << decks.size() << " decks\n";
        return engine::run(decks, cache, pool, *progress);
    });
    return run;
}

std::map<std::pair<std::string, std::string>, CapacitanceReading> finish_charges(PinChargeRun& run, std::ostream& out,
                                                                               int& simulated, int& cached)
{
    const auto outcomes = run.outcomes.get();
    out << run.progress->str();
    std::map<std::pair<std::string, std::string>, CapacitanceReading> readings;
    for (std::size_t k = 0; k < run.keys.size(); ++k) {
        (outcomes.at(k).cached ? cached : simulated) += 1;
        readings[run.keys[k]] = read_pin_capacitance(run.plans[k], outcomes.at(k));
    }
    return readings;
}

}  // namespace ixems::liberty
