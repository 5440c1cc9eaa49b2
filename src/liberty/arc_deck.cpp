#include "liberty/arc_deck.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "config/error.hpp"
#include "deck/latches.hpp"
#include "deck/template.hpp"
#include "liberty/classes.hpp"

namespace ixems::liberty {

using deck::deck_values;
using deck::node_name;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::spice_number;
using deck::spice_seconds;

const std::vector<std::string> kTableClasses = [] {
    std::vector<std::string> names;
    for (const liberty::Named& each : liberty::kTimingClasses)
        names.emplace_back(each.name);
    return names;
}();

namespace {

constexpr double kFirstEdge = 10.0;       // ns, after the power-up sequence, before any load wait
constexpr double kSettleBase = 6.0;       // ns after an input ramp before the next edge, at pace 1
constexpr double kSettlePerPf = 0.3;      // ns of settling per pF of load, at pace 1
constexpr double kFirstPerPf = 0.1;       // ns a pF that the first edge waits for the power-up level to go
constexpr double kStopAfterEnd = 0.1;     // ns between the last level check and the stop
constexpr double kMaxStep = 0.05;         // ns, largest transient step
constexpr double kRelease = 4.0;          // ns at pace 1 from the end of a release edge to the end of its transient
constexpr double kUntieBefore = 0.5;      // ns from the tie opening to the enable edge
constexpr double kSwitchRamp = 0.1;       // ns, the data input's, the holder's and the tie's own edges
constexpr double kDriveSettle = 1.0;      // ns before a release, where the driven current is read a second time
constexpr double kMinDrive = 0.5e-3;      // A, least driven current: the IBIS I-V tables' own floor
constexpr double kRestBefore = 0.5;       // ns before a release's transient ends, where the released current is read

}  // namespace

// EDGE TIMING

double edge_spacing(double slew, double load, double pace)
{
    if (!(pace > 0) || !std::isfinite(pace))
        throw InputError("pace " + std::to_string(pace) + " is not a positive number");
    return slew / 0.6 + pace * (kSettleBase + kSettlePerPf * load);
}

WalkTiming walk_timing(const std::vector<double>& slews, double load, double pace)
{
    if (slews.empty())
        throw InputError("a walk needs at least one input transition");
    WalkTiming timing;
    // The power-up leaves PAD near 0.76 V, a fraction of the swing, so the first wait grows more slowly with load
    double at = kFirstEdge + pace * kFirstPerPf * load;
    for (double slew : slews) {
        const double spacing = edge_spacing(slew, load, pace);
        timing.first_edge.push_back(at);
        timing.second_edge.push_back(at + spacing);
        at += 2 * spacing;
        timing.end.push_back(at);
    }
    timing.stop = at + kStopAfterEnd;
    return timing;
}

// SETTLE CHECK

std::string settle_problem(const SettleLevels& levels, bool starts_low, double swing, double share)
{
    if (!(swing > 0))
        throw InputError("settle check needs a positive swing, not " + std::to_string(swing) + " V");
    const double band = share * swing;
    const double first_rail = starts_low ? 0.0 : swing, second_rail = starts_low ? swing : 0.0;
    std::ostringstream problem;
    auto judge = [&](const char* where, double volts, double rail) {
        if (std::isfinite(volts) && std::fabs(volts - rail) <= band)
            return;
        problem << (problem.tellp() > 0 ? "; " : "") << "output " << spice_number(volts) << " V " << where << ", not within "
                << spice_number(band) << " V of " << spice_number(rail) << " V";
    };
    judge("before the first edge", levels.start, first_rail);
    judge("before the second edge", levels.middle, second_rail);
    judge("at the end", levels.end, first_rail);
    return problem.str();
}

std::string measure_name(std::size_t index, const std::string& quantity)
{
    return "p" + std::to_string(index) + "_" + quantity;
}

std::string point_settle_problem(const std::map<std::string, double>& values, std::size_t index, bool starts_low,
                                 double swing)
{
    SettleLevels levels{};
    std::string missing;
    for (auto [quantity, level] : {std::pair<const char*, double*>{"level_start", &levels.start},
                                   {"level_middle", &levels.middle},
                                   {"level_end", &levels.end}}) {
        auto found = values.find(measure_name(index, quantity));
        if (found == values.end())
            missing += (missing.empty() ? "" : ", ") + measure_name(index, quantity);
        else
            *level = found->second;
    }
    if (!missing.empty())
        return "settle measure " + missing + " is missing";
    return settle_problem(levels, starts_low, swing);
}

// ARC STATE

void check_arc_state(const config::Cell& cell, const SampleArc& entry,
                     const std::map<std::string, liberty::PinInfo>& kit_pins, const std::string& sample_path)
{
    const auto levels = cell.levels(entry.arc.mode);
    const std::string where = at_line(sample_path, entry.line) + "arc " + entry.arc.name + ": ";
    std::map<std::string, int> named;
    try {
        named = config::when_levels(entry.arc.when);
    } catch (const InputError& error) {
        throw InputError(where + error.what());
    }
    for (const auto& [pin, level] : named) {
        auto held = levels.find(pin);
        if (held == levels.end() || held->second != level)
            throw InputError(where + "its when sets " + pin + " to " + std::to_string(level) + ", which mode " +
                             entry.arc.mode +
                             (held == levels.end() ? " does not hold" : " holds at " + std::to_string(held->second)));
    }
    auto input = kit_pins.find(entry.arc.input_pin);
    if (input == kit_pins.end())
        return;
    if (input->second.max_transition &&
        config::within_transition(entry.slews, *input->second.max_transition).size() != entry.slews.size()) {
        std::ostringstream text;
        text << where << "input transition " << entry.slews.back() << " ns is over " << entry.arc.input_pin
             << "'s max_transition of " << *input->second.max_transition << " ns in the kit's Liberty";
        throw InputError(text.str());
    }
    if (input->second.direction == "inout" && !cell.input_mode_pin.empty() && !named.count(cell.input_mode_pin))
        throw InputError(where + "an arc from " + entry.arc.input_pin + " must name " + cell.input_mode_pin +
                         " in its when, since each state of the input buffer is its own arc");
}

// ARC DECK

bool output_starts_low(const ArcSpec& arc)
{
    if (is_enable(arc) || is_disable(arc))
        return true;
    if (arc.timing_sense == "positive_unate")
        return true;
    if (arc.timing_sense == "negative_unate")
        return false;
    throw InputError("arc " + arc.name + ": timing_sense " + arc.timing_sense + " has no deck");
}

namespace {

// The mode's levels with the input's overrides
std::map<std::string, int> deck_levels(const config::Cell& cell, const ArcSpec& arc, const ArcDeckInput& input)
{
    auto levels = cell.levels(arc.mode);
    for (const auto& [pin, level] : input.overrides) {
        if (!levels.count(pin))
            throw InputError("arc " + arc.name + ": pin " + pin + " has no level in mode " + arc.mode + " to change");
        levels[pin] = level;
    }
    return levels;
}

// The input's and output's thresholds of the kit's Liberty header, each on its pin's own rail
struct Thresholds {
    double vin, vout, in_mid_rise, in_mid_fall, out_mid_rise, out_mid_fall;
    double low_rise, high_rise, low_fall, high_fall, settled_high, settled_low;
};

Thresholds thresholds_of(const CellContext& context, const ArcSpec& arc)
{
    const liberty::Conventions& conv = context.conventions;
    Thresholds t{};
    t.vin = pin_voltage(context, arc.input_pin);
    t.vout = pin_voltage(context, arc.output_pin);
    t.in_mid_rise = t.vin * conv.input_threshold_rise / 100.0;
    t.in_mid_fall = t.vin * conv.input_threshold_fall / 100.0;
    t.out_mid_rise = t.vout * conv.output_threshold_rise / 100.0;
    t.out_mid_fall = t.vout * conv.output_threshold_fall / 100.0;
    t.low_rise = t.vout * conv.slew_lower_rise / 100.0;
    t.high_rise = t.vout * conv.slew_upper_rise / 100.0;
    t.low_fall = t.vout * conv.slew_lower_fall / 100.0;
    t.high_fall = t.vout * conv.slew_upper_fall / 100.0;
    t.settled_high = t.vout * (1.0 - kSettleShare);
    t.settled_low = t.vout * kSettleShare;
    return t;
}

// The loads in the order they first appear in points, each with the indices of its points
std::vector<std::pair<double, std::vector<std::size_t>>> points_by_load(const std::vector<Point>& points)
{
    std::vector<std::pair<double, std::vector<std::size_t>>> groups;
    for (std::size_t i = 0; i < points.size(); ++i) {
        auto found = std::find_if(groups.begin(), groups.end(), [&](const auto& g) { return g.first == points[i].load; });
        if (found == groups.end())
            groups.push_back({points[i].load, {i}});
        else
            found->second.push_back(i);
    }
    return groups;
}

// The measures of one point, written into the control block, their names into expects
class PointMeasures {
public:
    PointMeasures(std::ostringstream& block, std::vector<std::string>& expects, std::size_t index, const std::string& in,
                  const std::string& out, const Thresholds& t)
        : block_(block), expects_(expects), index_(index), in_(in), out_(out), t_(t)
    {
    }
    void delay(const std::string& table, double td, const std::string& in_edge, double in_level,
               const std::string& out_edge)
    {
        const double out_level = out_edge == "rise" ? t_.out_mid_rise : t_.out_mid_fall;
        block_ << "meas tran " << name(table) << " trig v(" << in_ << ") val=" << spice_number(in_level)
               << " td=" << spice_seconds(td) << " " << in_edge << "=1 targ v(" << out_ << ") val=" << spice_number(out_level)
               << " td=" << spice_seconds(td) << " " << out_edge << "=1\n";
    }
    void transition(double td, const std::string& edge)
    {
        const bool rise = edge == "rise";
        const double from = rise ? t_.low_rise : t_.high_fall, to = rise ? t_.high_rise : t_.low_fall;
        block_ << "meas tran " << name(rise ? "rise_transition" : "fall_transition") << " trig v(" << out_
               << ") val=" << spice_number(from) << " td=" << spice_seconds(td) << " " << edge << "=1 targ v(" << out_
               << ") val=" << spice_number(to) << " td=" << spice_seconds(td) << " " << edge << "=1\n";
    }
    void level(const std::string& quantity, double at)
    {
        block_ << "meas tran " << name(quantity) << " find v(" << out_ << ") at=" << spice_seconds(at) << "\n";
    }
    void settle(const std::string& quantity, double td, const std::string& edge)
    {
        block_ << "meas tran " << name(quantity) << " trig at=" << spice_seconds(td) << " targ v(" << out_
               << ") val=" << spice_number(edge == "rise" ? t_.settled_high : t_.settled_low) << " td=" << spice_seconds(td)
               << " " << edge << "=1\n";
    }

private:
    std::string name(const std::string& quantity)
    {
        expects_.push_back(measure_name(index_, quantity));
        return measure_name(index_, quantity);
    }
    std::ostringstream& block_;
    std::vector<std::string>& expects_;
    std::size_t index_;
    std::string in_, out_;
    Thresholds t_;
};

void load_header(std::ostringstream& block, double load, const std::vector<double>& slews)
{
    block << "* load " << spice_number(load) << " pF, input transitions";
    for (double slew : slews)
        block << " " << spice_number(slew);
    block << " ns\n";
    block << "alter cload = " << spice_number(load * 1e-12) << "\n";
}

}  // namespace

deck::Deck arc_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                    const std::string& deck_name, const ArcDeckInput& input)
{
    const config::Cell& cell = *context.cell;
    const config::Corner& corner = *context.corner;
    const bool positive = output_starts_low(arc);
    if (points.empty())
        throw InputError("deck " + deck_name + " has no points");
    const auto levels = deck_levels(cell, arc, input);

    // SOURCES
    std::vector<std::string> skip = cell.mode(arc.mode).moving;
    skip.push_back(arc.input_pin);
    const PinSources sources = pin_sources(context, levels, skip);
    const std::string in = node_name(arc.input_pin);
    const std::string out = node_name(arc.output_pin);
    const Thresholds t = thresholds_of(context, arc);

    // The first edge of the input is a rise; it drives the output's rise when the arc is positive
    const std::string first_out = positive ? "rise" : "fall";
    const std::string second_out = positive ? "fall" : "rise";

    std::ostringstream block;
    std::vector<std::string> expects;
    std::vector<double> stops;
    for (const auto& [load, members] : points_by_load(points)) {
        std::vector<double> slews;
        for (std::size_t i : members)
            slews.push_back(points[i].slew);
        const WalkTiming walk = walk_timing(slews, load, input.pace);

        load_header(block, load, slews);
        block << "alter @vstim[pwl] = [ 0 0";
        for (std::size_t k = 0; k < slews.size(); ++k) {
            const double ramp = slews[k] / 0.6;
            block << " " << spice_seconds(walk.first_edge[k]) << " 0 " << spice_seconds(walk.first_edge[k] + ramp) << " "
                  << spice_number(t.vin) << " " << spice_seconds(walk.second_edge[k]) << " " << spice_number(t.vin) << " "
                  << spice_seconds(walk.second_edge[k] + ramp) << " 0";
        }
        block << " ]\n";
        block << "tran " << spice_seconds(kMaxStep) << " " << spice_seconds(walk.stop) << "\n";

        for (std::size_t k = 0; k < members.size(); ++k) {
            const std::size_t i = members[k];
            const double first = walk.first_edge[k], second = walk.second_edge[k];
            PointMeasures m(block, expects, i, in, out, t);
            block << "* point " << i << ": input transition " << spice_number(points[i].slew) << " ns\n";
            m.delay("cell_" + first_out, first, "rise", t.in_mid_rise, first_out);
            m.delay("cell_" + second_out, second, "fall", t.in_mid_fall, second_out);
            m.transition(first, first_out);
            m.transition(second, second_out);
            m.level("level_start", first);
            m.level("level_middle", second);
            m.level("level_end", walk.end[k]);
            m.settle("settle_first", first, first_out);
            m.settle("settle_second", second, second_out);
        }
        block << "destroy all\n";
        stops.push_back(walk.stop);
    }

    auto values = deck_values(context, sources);
    values["title"] = "arc " + arc.name + " of " + cell.name + " at " + corner.name;
    values["input_node"] = in;
    values["input_start"] = "0";
    values["output_node"] = out;
    values["points"] = block.str();

    deck::Deck result;
    result.name = deck_name;
    result.about = {context.cell->name, "liberty", arc.name, context.corner->name, "points"};
    result.text = deck::fill(context.arc_template, values, "decks/arc.sp");
    result.cost_ns = deck::transient_cost_ns(stops);
    result.expects = expects;
    return result;
}

// SAVED OPERATING POINTS

namespace {

constexpr double kRecordStop = 12.0;   // ns of power-up; the latches reach their rails by about 9 ns
constexpr double kLatchShare = 0.1;    // of the swing, how far a latch may leave its recorded rail

// The static levels of one direction: OUT, OE_N and the holder before the edge
struct DirectionLevels {
    double input, data, hold;
};

// PAD held exactly at VDDIO before a falling enable kept ngspice at steps of a few picoseconds and some
// 20 Newton iterations each with the sky130 models, where 1 mV below it needs about two: at cold the
// quiet 0.9 ns before an edge took 2823 iterations at 3.6 V and 133 at 3.599 V
constexpr double kHoldBelowRail = 1e-3;   // V

DirectionLevels direction_levels(const CellContext& context, const ArcSpec& arc, Edge edge)
{
    const Thresholds t = thresholds_of(context, arc);
    const double vdata = pin_voltage(context, arc.data_pin);
    const bool rise = edge == Edge::rise;
    if (is_enable(arc))
        return {t.vin, rise ? vdata : 0.0, rise ? 0.0 : t.vout - kHoldBelowRail};
    return {0.0, rise ? 0.0 : vdata, rise ? kHoldShare * t.vout : (1.0 - kHoldShare) * t.vout};
}

// Sources of an enable or disable deck; the power-up pins are held at their levels unless the deck
// is a power-up record
PinSources state_sources(const CellContext& context, const ArcSpec& arc, const ArcDeckInput& input, bool power_up)
{
    if (!starts_from_state(arc))
        throw InputError("arc " + arc.name + " is neither a three_state_enable nor a three_state_disable arc");
    if (arc.data_pin.empty())
        throw InputError(std::string(is_enable(arc) ? "enable" : "disable") + " arc " + arc.name + " names no data input");
    const config::Cell& cell = *context.cell;
    const auto levels = deck_levels(cell, arc, input);
    std::vector<std::string> skip = cell.mode(arc.mode).moving;
    skip.push_back(arc.input_pin);
    skip.push_back(arc.data_pin);
    PinSources sources = pin_sources(context, levels, skip);
    if (!power_up) {
        std::ostringstream held;
        for (const auto& pin : cell.power_up) {
            const double level = levels.count(pin) ? levels.at(pin) * pin_voltage(context, pin) : 0.0;
            held << "v" << node_name(pin) << " " << node_name(pin) << " 0 " << spice_number(level) << "\n";
        }
        sources.power_up = held.str();
    }
    return sources;
}

std::string holder_text(const std::string& out, double level, double pull_ohm)
{
    const std::string pwl = "pwl(0 " + spice_number(level) + " 1e-9 " + spice_number(level) + ")";
    if (pull_ohm > 0)
        return "vhold hold 0 " + pwl + "\nrpull " + out + " hold " + spice_number(pull_ohm);
    return "vhold " + out + " 0 " + pwl;
}

// The placeholders of an enable or disable deck at one direction's static levels
std::map<std::string, std::string> state_values(const CellContext& context, const ArcSpec& arc, Edge edge,
                                                const PinSources& sources, double pull_ohm)
{
    const DirectionLevels at = direction_levels(context, arc, edge);
    auto values = deck_values(context, sources);
    values["input_node"] = node_name(arc.input_pin);
    values["input_start"] = spice_number(at.input);
    values["data_node"] = node_name(arc.data_pin);
    values["data_start"] = spice_number(at.data);
    values["output_node"] = node_name(arc.output_pin);
    if (is_enable(arc)) {
        values["holder_ohm"] = spice_number(kHolderOhm);
        values["hold_start"] = spice_number(at.hold);
    } else {
        values["holder"] = holder_text(node_name(arc.output_pin), at.hold, pull_ohm);
    }
    return values;
}

const std::string& state_template(const CellContext& context, const ArcSpec& arc, const std::string& deck_name)
{
    const std::string& text = is_enable(arc) ? context.enable_template : context.disable_template;
    if (text.empty())
        throw InputError("deck " + deck_name + ": the " + (is_enable(arc) ? "enable" : "disable") +
                         " deck template was not read");
    return text;
}

std::string state_template_name(const ArcSpec& arc) { return is_enable(arc) ? "decks/enable.sp" : "decks/disable.sp"; }

// The latch levels as the DC decks give them, without their line end, which the template's own gives
std::string nodeset_of(const std::map<std::string, double>& latches)
{
    std::string text = deck::nodeset_text(latches);
    if (!text.empty())
        text.pop_back();
    return text;
}

}  // namespace

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

// The cache stores -0 as 0, so a saved start written from a fresh run and from the cache would
// otherwise differ in text, and with it in every key of its edge decks
double without_sign_of_zero(double value) { return value == 0.0 ? 0.0 : value; }

bool starts_from_state(const ArcSpec& arc) { return is_enable(arc) || is_disable(arc); }

std::vector<std::string> saved_nodes(const CellContext& context, const ArcSpec& arc)
{
    std::vector<std::string> names;
    for (const auto& node : context.nodes)
        names.push_back("xdut." + node);
    names.push_back(node_name(arc.output_pin));
    for (const auto& pin : context.cell->open_pins)
        if (std::find(context.ports.begin(), context.ports.end(), pin) != context.ports.end())
            names.push_back(node_name(pin));
    return names;
}

deck::Deck state_record_deck(const CellContext& context, const ArcSpec& arc, const std::string& deck_name,
                             const ArcDeckInput& input)
{
    const PinSources sources = state_sources(context, arc, input, true);
    const auto& latches = context.cell->latch_nodes;
    std::ostringstream block;
    std::vector<std::string> expects;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const DirectionLevels at = direction_levels(context, arc, edge);
        block << "* " << edge_name(edge) << " direction\n";
        block << "alter @vdata[pwl] = [ 0 " << spice_number(at.data) << " 1e-09 " << spice_number(at.data) << " ]\n";
        block << "alter @vhold[pwl] = [ 0 " << spice_number(at.hold) << " 1e-09 " << spice_number(at.hold) << " ]\n";
        block << "tran " << spice_seconds(kMaxStep) << " " << spice_seconds(kRecordStop) << "\n";
        for (std::size_t k = 0; k < latches.size(); ++k) {
            const std::string name = std::string("latch_") + edge_name(edge) + "_" + std::to_string(k);
            block << "meas tran " << name << " find v(xdut." << latches[k] << ") at="
                  << spice_seconds(kRecordStop - kMaxStep) << "\n";
            expects.push_back(name);
        }
        block << "destroy all\n";
    }

    // The record starts in the rise direction's levels, which the first alter repeats
    auto values = state_values(context, arc, Edge::rise, sources, 0.0);
    values["title"] = "power-up record of the saved starts of " + arc.name + " of " + context.cell->name + " at " +
                      context.corner->name;
    values["start"] = "";
    values["points"] = block.str();
    deck::Deck result;
    result.name = deck_name;
    result.about = {context.cell->name, "liberty", arc.name, context.corner->name, "saved start record"};
    result.text = deck::fill(state_template(context, arc, deck_name), values, state_template_name(arc));
    result.cost_ns = deck::transient_cost_ns({kRecordStop, kRecordStop});
    result.expects = expects;
    return result;
}

StateLatches read_state_record(const CellContext& context, const std::map<std::string, double>& values)
{
    StateLatches latches;
    std::string missing;
    const auto& nodes = context.cell->latch_nodes;
    for (Edge edge : {Edge::rise, Edge::fall})
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            const std::string name = std::string("latch_") + edge_name(edge) + "_" + std::to_string(k);
            auto found = values.find(name);
            if (found == values.end() || !std::isfinite(found->second))
                missing += (missing.empty() ? "" : ", ") + name;
            else
                (edge == Edge::rise ? latches.rise : latches.fall)[nodes[k]] = without_sign_of_zero(found->second);
        }
    if (!missing.empty())
        throw InputError("power-up record lacks " + missing);
    return latches;
}

deck::Deck state_op_deck(const CellContext& context, const ArcSpec& arc, Edge edge,
                         const std::map<std::string, double>& latches, const std::string& deck_name,
                         const ArcDeckInput& input)
{
    const PinSources sources = state_sources(context, arc, input, false);
    std::ostringstream block;
    std::vector<std::string> expects;
    // Node names may hold brackets, which a print of one vector would read as an index, so every vector
    // is printed and the saved nodes are read from among them
    block << "op\nprint all\n";
    for (const auto& name : saved_nodes(context, arc))
        expects.push_back(name);
    auto values = state_values(context, arc, edge, sources, 0.0);
    values["title"] = std::string("saved start of the ") + edge_name(edge) + " direction of " + arc.name + " of " +
                      context.cell->name + " at " + context.corner->name;
    values["start"] = nodeset_of(latches);
    values["points"] = block.str();
    deck::Deck result;
    result.name = deck_name;
    result.about = {context.cell->name, "liberty", arc.name, context.corner->name, "saved start"};
    result.text = deck::fill(state_template(context, arc, deck_name), values, state_template_name(arc));
    result.cost_ns = deck::kDcCostNs;
    result.expects = expects;
    return result;
}

SavedState read_state_op(const CellContext& context, const ArcSpec& arc, const std::map<std::string, double>& latches,
                         const std::map<std::string, double>& values)
{
    SavedState state;
    std::string missing;
    for (const auto& name : saved_nodes(context, arc)) {
        auto found = values.find(name);
        if (found == values.end() || !std::isfinite(found->second))
            missing += (missing.empty() ? "" : ", ") + name;
        else
            state.nodes[name] = without_sign_of_zero(found->second);
    }
    if (!missing.empty())
        throw InputError("saved operating point lacks node " + missing);
    const double swing = pin_voltage(context, arc.output_pin);
    for (const auto& [node, level] : latches) {
        const double at = state.nodes.at("xdut." + node);
        if (!(std::fabs(at - level) <= kLatchShare * swing))
            throw InputError("saved operating point has latch node " + node + " at " + spice_number(at) +
                             " V, where its power-up record left it at " + spice_number(level) + " V");
    }
    return state;
}

std::string initial_text(const CellContext& context, const ArcSpec& arc, const SavedState& state)
{
    std::ostringstream text;
    for (const auto& name : saved_nodes(context, arc)) {
        auto found = state.nodes.find(name);
        if (found == state.nodes.end() || !std::isfinite(found->second))
            throw InputError("saved operating point lacks node " + name);
        text << ".ic v(" << name << ")=" << spice_number(found->second) << "\n";
    }
    return text.str();
}

double state_edge(const ArcSpec& arc) { return is_disable(arc) ? 1.5 : 0.6; }

double state_edge_stop(const ArcSpec& arc, double slew, double load, double pace)
{
    if (is_disable(arc))
        return state_edge(arc) + release_wait(slew, pace) + kRestBefore + kStopAfterEnd;
    return state_edge(arc) + edge_spacing(slew, load, pace) + kStopAfterEnd;
}

namespace {

// The start of an edge deck: the saved state's .ic lines, the latch levels as a nodeset for a fresh
// start, or a note in a plan
std::string start_text(const CellContext& context, const ArcSpec& arc, const ArcDeckInput& input, Edge edge,
                       const std::map<std::string, double>* fresh_latches, const std::string& deck_name)
{
    if (fresh_latches)
        return nodeset_of(*fresh_latches);
    if (!input.states)
        throw InputError("deck " + deck_name + ": the saved operating points of " + arc.name + " were not solved");
    if (input.states->planned)
        return "* the saved operating point of the " + std::string(edge_name(edge)) +
               " direction, which its state decks solve before this deck runs";
    try {
        return initial_text(context, arc, input.states->of(edge));
    } catch (const InputError& error) {
        throw InputError("deck " + deck_name + ": " + error.what());
    }
}

void check_points(const std::vector<Point>& points, const std::string& deck_name)
{
    if (points.empty())
        throw InputError("deck " + deck_name + " has no points");
}

// What an enable or disable edge deck has made before its template is filled
struct EdgeDeckParts {
    PinSources sources;
    double pull_ohm;
    std::string title;   // after the arc's kind, name, cell and corner
    std::string start, points;
    std::vector<double> stops;
    std::vector<std::string> expects;
};

deck::Deck edge_deck_of(const CellContext& context, const ArcSpec& arc, Edge edge, const std::string& deck_name,
                        const EdgeDeckParts& parts)
{
    auto values = state_values(context, arc, edge, parts.sources, parts.pull_ohm);
    values["title"] = std::string(is_enable(arc) ? "enable" : "disable") + " arc " + arc.name + " of " +
                      context.cell->name + " at " + context.corner->name + ", " + parts.title;
    values["start"] = parts.start;
    values["points"] = parts.points;

    deck::Deck result;
    result.name = deck_name;
    result.about = {context.cell->name, "liberty", arc.name, context.corner->name, "points"};
    result.text = deck::fill(state_template(context, arc, deck_name), values, state_template_name(arc));
    result.cost_ns = deck::transient_cost_ns(parts.stops);
    result.expects = parts.expects;
    return result;
}

}  // namespace

// ENABLE DECK

bool is_enable(const ArcSpec& arc) { return arc.timing_type == "three_state_enable"; }

WalkTiming walk_timing_of(const ArcSpec& arc, const std::vector<double>& slews, double load, double pace)
{
    if (!starts_from_state(arc))
        return walk_timing(slews, load, pace);
    if (slews.empty())
        throw InputError("a walk needs at least one input transition");
    WalkTiming walk;
    for (double slew : slews) {
        const double stop = state_edge_stop(arc, slew, load, pace);
        walk.first_edge.push_back(state_edge(arc));
        walk.second_edge.push_back(state_edge(arc));
        walk.end.push_back(stop - kStopAfterEnd);
        walk.stop += stop;
    }
    return walk;
}

deck::Deck enable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                       const std::string& deck_name, const ArcDeckInput& input, Edge edge,
                       const std::map<std::string, double>* fresh_latches)
{
    if (!is_enable(arc))
        throw InputError("arc " + arc.name + " is no three_state_enable arc");
    check_points(points, deck_name);
    const double edge_at = state_edge(arc);
    const PinSources sources = state_sources(context, arc, input, false);
    const std::string start = start_text(context, arc, input, edge, fresh_latches, deck_name);
    const std::string in = node_name(arc.input_pin);
    const std::string out = node_name(arc.output_pin);
    const Thresholds t = thresholds_of(context, arc);
    const bool rising = edge == Edge::rise;
    const double untie = edge_at - kUntieBefore;

    std::ostringstream block;
    std::vector<std::string> expects;
    std::vector<double> stops;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const double ramp = points[i].slew / 0.6;
        const double stop = state_edge_stop(arc, points[i].slew, points[i].load, input.pace);
        PointMeasures m(block, expects, i, in, out, t);
        block << "* point " << i << ": input transition " << spice_number(points[i].slew) << " ns, load "
              << spice_number(points[i].load) << " pF\n";
        block << "alter cload = " << spice_number(points[i].load * 1e-12) << "\n";
        block << "alter @vstim[pwl] = [ 0 " << spice_number(t.vin) << " " << spice_seconds(edge_at) << " "
              << spice_number(t.vin) << " " << spice_seconds(edge_at + ramp) << " 0 ]\n";
        block << "alter @vtie[pwl] = [ 0 1 " << spice_seconds(untie) << " 1 " << spice_seconds(untie + kSwitchRamp)
              << " 0 ]\n";
        block << "tran " << spice_seconds(kMaxStep) << " " << spice_seconds(stop) << "\n";
        if (rising) {
            m.delay("cell_rise", edge_at, "fall", t.in_mid_fall, "rise");
            m.transition(edge_at, "rise");
            m.level("level_start", edge_at);
            m.settle("settle_first", edge_at, "rise");
        } else {
            m.delay("cell_fall", edge_at, "fall", t.in_mid_fall, "fall");
            m.transition(edge_at, "fall");
            m.level("level_middle", edge_at);
            m.level("level_end", stop - kStopAfterEnd);
            m.settle("settle_second", edge_at, "fall");
        }
        block << "destroy all\n";
        stops.push_back(stop);
    }

    const std::string title = std::string(rising ? "PAD rising" : "PAD falling") +
                              (fresh_latches ? ", each from its own operating point" : "");
    return edge_deck_of(context, arc, edge, deck_name, {sources, 0.0, title, start, block.str(), stops, expects});
}

// DISABLE DECK

bool is_disable(const ArcSpec& arc) { return arc.timing_type == "three_state_disable"; }

std::vector<std::string> table_classes(const ArcSpec& arc)
{
    if (is_disable(arc))
        return {"cell_rise", "cell_fall"};
    return kTableClasses;
}

double release_wait(double slew, double pace)
{
    if (!(pace > 0) || !std::isfinite(pace))
        throw InputError("pace " + std::to_string(pace) + " is not a positive number");
    return slew / 0.6 + pace * kRelease - kRestBefore;
}

double release_share(const CellContext& context) { return context.conventions.zstate_leak_threshold_pct / 100.0; }

deck::Deck disable_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                        const std::string& deck_name, const ArcDeckInput& input, Edge edge, double pull_ohm,
                        const std::map<std::string, double>* fresh_latches)
{
    if (!is_disable(arc))
        throw InputError("arc " + arc.name + " is no three_state_disable arc");
    check_points(points, deck_name);
    const double edge_at = state_edge(arc);
    if (!(pull_ohm >= 0) || !std::isfinite(pull_ohm))
        throw InputError("deck " + deck_name + ": pull of " + std::to_string(pull_ohm) + " ohm");
    const PinSources sources = state_sources(context, arc, input, false);
    const std::string start = start_text(context, arc, input, edge, fresh_latches, deck_name);
    const std::string in = node_name(arc.input_pin);
    const Thresholds t = thresholds_of(context, arc);
    const std::string name = edge_name(edge);

    // The release ends at the header's share of the current read at the edge, so each threshold is set
    // in the run
    std::ostringstream block;
    std::vector<std::string> expects;
    std::vector<double> stops;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const double ramp = points[i].slew / 0.6;
        const double stop = state_edge_stop(arc, points[i].slew, points[i].load, input.pace);
        block << "* point " << i << ": input transition " << spice_number(points[i].slew) << " ns, load "
              << spice_number(points[i].load) << " pF\n";
        block << "alter cload = " << spice_number(points[i].load * 1e-12) << "\n";
        block << "alter @vstim[pwl] = [ 0 0 " << spice_seconds(edge_at) << " 0 " << spice_seconds(edge_at + ramp)
              << " " << spice_number(t.vin) << " ]\n";
        block << "tran " << spice_seconds(kMaxStep) << " " << spice_seconds(stop) << "\n";
        const std::string drive = measure_name(i, "drive_" + name);
        const std::string early = measure_name(i, "drive_early_" + name);
        const std::string rest = measure_name(i, "rest_" + name);
        const std::string delay = measure_name(i, "cell_" + name);
        const std::string share = measure_name(i, "share_" + name);
        block << "meas tran " << early << " find i(vhold) at=" << spice_seconds(edge_at - kDriveSettle) << "\n";
        block << "meas tran " << drive << " find i(vhold) at=" << spice_seconds(edge_at) << "\n";
        block << "let " << share << " = " << spice_number(release_share(context)) << " * " << drive << "\n";
        block << "meas tran " << delay << " trig v(" << in << ") val=" << spice_number(t.in_mid_rise)
              << " td=" << spice_seconds(edge_at) << " rise=1 targ i(vhold) val=$&" << share
              << " td=" << spice_seconds(edge_at) << " cross=1\n";
        block << "meas tran " << rest << " find i(vhold) at="
              << spice_seconds(edge_at + release_wait(points[i].slew, input.pace)) << "\n";
        for (const std::string& measure : {early, drive, delay, rest})
            expects.push_back(measure);
        block << "destroy all\n";
        stops.push_back(stop);
    }

    const std::string title = std::string(edge == Edge::rise ? "0 to Z" : "1 to Z") +
                              (pull_ohm > 0 ? ", held through " + spice_number(pull_ohm) + " ohm" : "") +
                              (fresh_latches ? ", each from its own operating point" : "");
    return edge_deck_of(context, arc, edge, deck_name, {sources, pull_ohm, title, start, block.str(), stops, expects});
}

std::string release_problem(const std::map<std::string, double>& values, std::size_t index, double share)
{
    std::ostringstream problem;
    auto value = [&](const std::string& quantity) {
        auto found = values.find(measure_name(index, quantity));
        if (found == values.end() || !std::isfinite(found->second)) {
            problem << (problem.tellp() > 0 ? "; " : "") << "measure " << measure_name(index, quantity) << " is missing";
            return std::nan("");
        }
        return found->second;
    };
    // The pull-down sinks the holder's current before a 0 to Z release, the pull-up sources it before 1 to Z
    for (auto [edge, sign] : {std::pair<const char*, double>{"rise", -1.0}, {"fall", 1.0}}) {
        const double drive = value(std::string("drive_") + edge);
        const double early = value(std::string("drive_early_") + edge);
        const double rest = value(std::string("rest_") + edge);
        if (std::isnan(drive) || std::isnan(early) || std::isnan(rest))
            continue;
        const std::string what = std::string(edge == std::string("rise") ? "0 to Z" : "1 to Z") + " release: ";
        if (!(sign * drive >= kMinDrive))
            problem << (problem.tellp() > 0 ? "; " : "") << what << "driven current " << spice_number(1e3 * drive)
                    << " mA, not " << (sign > 0 ? "" : "-") << spice_number(1e3 * kMinDrive) << " mA or more in that sense";
        else if (!(std::fabs(drive - early) <= kSettleShare * std::fabs(drive)))
            problem << (problem.tellp() > 0 ? "; " : "") << what << "driven current " << spice_number(1e3 * drive)
                    << " mA still moving, " << spice_number(1e3 * early) << " mA " << spice_number(kDriveSettle)
                    << " ns before";
        else if (!(std::fabs(rest) <= share * std::fabs(drive)))
            problem << (problem.tellp() > 0 ? "; " : "") << what << "current " << spice_number(1e3 * rest)
                    << " mA after the release, over " << spice_number(100 * share) << "% of the driven "
                    << spice_number(1e3 * drive) << " mA";
    }
    return problem.str();
}

}  // namespace ixems::liberty
