#include "flow/arc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"

namespace ixems::flow {

const std::vector<std::string> kTableClasses = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

namespace {

constexpr double kFirstEdge = 10.0;       // ns, after the power-up sequence
constexpr double kPowerUpStart = 1.0;     // ns, first power-up pin rises here, the next 1 ns later
constexpr double kPowerUpRamp = 0.1;      // ns
constexpr double kSettleBase = 5.0;       // ns after an input edge before the next one
constexpr double kSettlePerPf = 0.3;      // ns of settling per pF of load
constexpr double kMaxStep = 0.05;         // ns, largest transient step

std::string number(double value) { return spice_number(value); }
std::string seconds(double ns) { return spice_seconds(ns); }

}  // namespace

std::string spice_number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string spice_seconds(double ns) { return spice_number(ns * 1e-9); }

PinSources pin_sources(const CellContext& context, const std::map<std::string, int>& levels,
                       const std::vector<std::string>& skip)
{
    const config::Cell& cell = *context.cell;
    std::ostringstream supplies, power_up, statics, ports;
    for (const auto& supply : cell.supplies) {
        supplies << "v" << node_name(supply.pin) << " " << node_name(supply.pin) << " 0 "
                 << number(config::rail_voltage(supply.rail, *context.corner)) << "\n";
    }
    double start = kPowerUpStart;
    for (const auto& pin : cell.power_up) {
        const double level = levels.count(pin) ? levels.at(pin) * pin_voltage(context, pin) : 0.0;
        power_up << "v" << node_name(pin) << " " << node_name(pin) << " 0 pwl(0 0 " << seconds(start) << " 0 "
                 << seconds(start + kPowerUpRamp) << " " << number(level) << ")\n";
        start += 1.0;
    }
    for (const auto& [pin, level] : levels) {
        if (std::find(cell.power_up.begin(), cell.power_up.end(), pin) != cell.power_up.end() ||
            std::find(skip.begin(), skip.end(), pin) != skip.end())
            continue;
        statics << "v" << node_name(pin) << " " << node_name(pin) << " 0 " << number(level * pin_voltage(context, pin))
                << "\n";
    }
    for (std::size_t i = 0; i < context.ports.size(); ++i)
        ports << (i ? " " : "") << node_name(context.ports[i]);
    return {supplies.str(), power_up.str(), statics.str(), ports.str()};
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

PointTiming point_timing(const Point& point)
{
    const double ramp = point.slew / 0.6;
    const double settle = kSettleBase + ramp + kSettlePerPf * point.load;
    PointTiming timing;
    timing.rise_edge = kFirstEdge;
    timing.fall_edge = kFirstEdge + settle;
    timing.stop = timing.fall_edge + settle;
    return timing;
}

std::string measure_name(std::size_t index, const std::string& table_class)
{
    return "p" + std::to_string(index) + "_" + table_class;
}

deck::Deck arc_deck(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                    const std::string& deck_name)
{
    const config::Cell& cell = *context.cell;
    const config::Corner& corner = *context.corner;
    const auto levels = cell.levels(arc.mode);
    const liberty::Conventions& conv = context.conventions;
    const bool positive = arc.timing_sense == "positive_unate";
    if (!positive && arc.timing_sense != "negative_unate")
        throw InputError("arc " + arc.name + ": timing_sense " + arc.timing_sense + " has no deck");

    // SOURCES
    std::vector<std::string> skip = cell.mode(arc.mode).moving;
    skip.push_back(arc.input_pin);
    const PinSources sources = pin_sources(context, levels, skip);

    // POINTS
    const std::string in = node_name(arc.input_pin);
    const std::string out = node_name(arc.output_pin);
    const double vin = pin_voltage(context, arc.input_pin);
    const double vout = pin_voltage(context, arc.output_pin);
    const double in_mid = vin * conv.input_threshold_rise / 100.0;
    const double in_mid_fall = vin * conv.input_threshold_fall / 100.0;
    const double out_mid_rise = vout * conv.output_threshold_rise / 100.0;
    const double out_mid_fall = vout * conv.output_threshold_fall / 100.0;
    const double low_rise = vout * conv.slew_lower_rise / 100.0, high_rise = vout * conv.slew_upper_rise / 100.0;
    const double low_fall = vout * conv.slew_lower_fall / 100.0, high_fall = vout * conv.slew_upper_fall / 100.0;

    std::ostringstream block;
    std::vector<std::string> expects;
    std::vector<double> stops;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& p = points[i];
        const PointTiming t = point_timing(p);
        const double ramp = p.slew / 0.6;
        // The first edge of the input is a rise; it drives the output's rise when the arc is positive
        const std::string first_out = positive ? "rise" : "fall";
        const std::string second_out = positive ? "fall" : "rise";

        block << "* point " << i << ": input transition " << number(p.slew) << " ns, load " << number(p.load) << " pF\n";
        block << "alter cload = " << number(p.load * 1e-12) << "\n";
        block << "alter @vstim[pwl] = [ 0 0 " << seconds(t.rise_edge) << " 0 " << seconds(t.rise_edge + ramp) << " "
              << number(vin) << " " << seconds(t.fall_edge) << " " << number(vin) << " " << seconds(t.fall_edge + ramp)
              << " 0 ]\n";
        block << "tran " << seconds(kMaxStep) << " " << seconds(t.stop) << "\n";

        auto delay = [&](const std::string& table, double td, const std::string& in_edge, double in_level,
                         const std::string& out_edge, double out_level) {
            block << "meas tran " << measure_name(i, table) << " trig v(" << in << ") val=" << number(in_level)
                  << " td=" << seconds(td) << " " << in_edge << "=1 targ v(" << out << ") val=" << number(out_level)
                  << " td=" << seconds(td) << " " << out_edge << "=1\n";
            expects.push_back(measure_name(i, table));
        };
        auto transition = [&](const std::string& table, double td, const std::string& edge, double from, double to) {
            block << "meas tran " << measure_name(i, table) << " trig v(" << out << ") val=" << number(from)
                  << " td=" << seconds(td) << " " << edge << "=1 targ v(" << out << ") val=" << number(to)
                  << " td=" << seconds(td) << " " << edge << "=1\n";
            expects.push_back(measure_name(i, table));
        };

        const double first_td = t.rise_edge - 0.5, second_td = t.fall_edge;
        delay("cell_" + first_out, first_td, "rise", in_mid, first_out,
              first_out == "rise" ? out_mid_rise : out_mid_fall);
        delay("cell_" + second_out, second_td, "fall", in_mid_fall, second_out,
              second_out == "rise" ? out_mid_rise : out_mid_fall);
        if (positive) {
            transition("rise_transition", first_td, "rise", low_rise, high_rise);
            transition("fall_transition", second_td, "fall", high_fall, low_fall);
        } else {
            transition("fall_transition", first_td, "fall", high_fall, low_fall);
            transition("rise_transition", second_td, "rise", low_rise, high_rise);
        }
        block << "destroy all\n";
        stops.push_back(t.stop);
    }

    const std::map<std::string, std::string> values = {
        {"title", "arc " + arc.name + " of " + cell.name + " at " + corner.name},
        {"model_file", context.corners->model_file},
        {"section", corner.section},
        {"netlist", context.netlist_path},
        {"temp", number(corner.temp_c)},
        {"supplies", sources.supplies},
        {"static_pins", sources.statics},
        {"power_up", sources.power_up},
        {"input_node", in},
        {"input_start", "0"},
        {"output_node", out},
        {"ports", sources.ports},
        {"cell", cell.name},
        {"points", block.str()},
    };

    deck::Deck result;
    result.name = deck_name;
    result.text = deck::fill(context.arc_template, values, "decks/arc.sp");
    result.cost_ns = deck::transient_cost_ns(stops);
    result.expects = expects;
    return result;
}

}  // namespace ixems::flow
