#include "ibis/playback_decks.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"
#include "ibis/playback.hpp"

namespace ixems::ibis {

using deck::node_name;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::spice_number;
using deck::spice_seconds;

namespace {

constexpr double kSolveStep = 10e-12;        // s, the grid of Ku and Kd
constexpr double kOnRow = 1e-6;              // V, a sweep point this close to a row lies on it
constexpr double kLoadConnect = 9.0;         // ns, after the power-up, as the V-t decks' fixture to VDDIO
const std::vector<std::pair<double, std::string>> kShares = {{0.2, "20"}, {0.5, "50"}, {0.8, "80"}};

const ibis::Waveform& waveform_into(const ibis::Model& model, ibis::Column column, const std::string& keyword,
                                    bool to_ground)
{
    for (const auto& wave : model.waveforms)
        if (wave.keyword == keyword && (wave.v_fixture[column] == 0.0) == to_ground)
            return wave;
    throw InputError("[Model] " + model.name + " has no [" + keyword + "] into a fixture to " +
                     (to_ground ? "ground" : "the rail"));
}

}  // namespace

LoadTiming load_timing(double pace, double window_ns)
{
    if (!(pace > 0) || !(window_ns > 0))
        throw InputError("the playback timing needs a positive pace and window");
    LoadTiming timing;
    timing.ramp = 0.1;
    timing.step = 0.01;
    timing.max_step = 0.05;
    timing.first_edge = 10.0 + 4.0 * pace;
    timing.second_edge = timing.first_edge + 0.5 * window_ns * pace;
    timing.stop = timing.second_edge + 0.5 * window_ns * pace;
    return timing;
}

// The load is switched onto PAD only once the power-up has put the driver in charge of it: with the
// line on PAD from the start, the transistor run at ff_3v6 stopped at 0.5 ns with a time step too small
std::string unseen_load(const std::string& pad_node)
{
    return "sconnect " + pad_node + " loaded connect 0 connect_switch\n"
           "vconnect connect 0 pwl(0 0 " + spice_seconds(kLoadConnect) + " 0 " + spice_seconds(kLoadConnect + 0.1) +
           " 1)\n.model connect_switch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12\n"
           "rseries loaded near 33\ntline near 0 far 0 z0=50 td=0.5n\ncfar far 0 5p\n";
}

std::string crossing_measures(double vdd, const LoadTiming& timing, std::vector<std::string>& expects)
{
    std::ostringstream text;
    for (const auto& [edge, at] : {std::pair<std::string, double>{"rise", timing.first_edge}, {"fall", timing.second_edge}})
        for (const auto& [share, tag] : kShares) {
            const std::string name = edge + "_" + tag;
            text << "meas tran " << name << " when v(far)=" << spice_number(share * vdd) << " " << edge
                 << "=1 td=" << spice_seconds(at) << "\n";
            expects.push_back(name);
        }
    return text.str();
}

deck::Deck transistor_load_deck(const PlaybackDecks& decks, const deck::CellContext& context,
                                const std::map<std::string, int>& levels, const std::string& data,
                                const std::string& pad, const LoadTiming& timing, const std::string& name)
{
    std::map<std::string, int> held = levels;
    held.erase(data);
    const PinSources sources = pin_sources(context, held, {pad, data});
    auto values = deck::deck_values(context, sources);
    const double vin = pin_voltage(context, data);
    values["title"] = "unseen load, transistor netlist, " + name;
    values["input_node"] = node_name(data);
    values["stimulus"] = "0 0 " + spice_seconds(timing.first_edge) + " 0 " +
                         spice_seconds(timing.first_edge + timing.ramp) + " " + spice_number(vin) + " " +
                         spice_seconds(timing.second_edge) + " " + spice_number(vin) + " " +
                         spice_seconds(timing.second_edge + timing.ramp) + " 0";
    values["load"] = unseen_load(node_name(pad));
    values["saved"] = "v(far)";
    values["step"] = spice_seconds(timing.step);
    values["stop"] = spice_seconds(timing.stop);
    values["max_step"] = spice_seconds(timing.max_step);
    deck::Deck deck;
    values["measures"] = crossing_measures(config::rail_voltage("io", *context.corner), timing, deck.expects);
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "playback transistor load"};
    deck.text = deck::fill(decks.transistor, values, "decks/load_transistor.sp");
    deck.cost_ns = deck::transient_cost_ns({timing.stop});
    return deck;
}

const std::array<std::string, 3>& held_states()
{
    static const std::array<std::string, 3> states{"high", "low", "tri"};
    return states;
}

PlaybackPair playback_decks(const PlaybackDecks& decks, const ibis::Model& model, ibis::Column column,
                            const LoadTiming& timing, const std::vector<double>& dc_points, const std::string& name)
{
    if (dc_points.size() < 2)
        throw InputError("the playback's DC sweep needs at least two points");
    // The DC sweep steps evenly from the first point to the last, and each point is read where it lies
    const double step = (dc_points.back() - dc_points.front()) / static_cast<double>(dc_points.size() - 1);
    if (!(step > 0))
        throw InputError("the playback's DC points must rise");
    const ibis::Switching rise =
        ibis::solve_switching(model, column, waveform_into(model, column, "Rising Waveform", true),
                              waveform_into(model, column, "Rising Waveform", false), kSolveStep);
    const ibis::Switching fall =
        ibis::solve_switching(model, column, waveform_into(model, column, "Falling Waveform", true),
                              waveform_into(model, column, "Falling Waveform", false), kSolveStep);
    const ibis::PlaybackEdges edges{(timing.first_edge + timing.ramp / 2) * 1e-9,
                                    (timing.second_edge + timing.ramp / 2) * 1e-9};
    const std::string subcircuit_name = "ibis_" + model.name;
    const double vdd = model.voltage_range[column];
    std::map<std::string, std::string> values;
    values["subcircuit"] = ibis::playback_subcircuit(model, column, rise, fall, edges, subcircuit_name);
    values["vdd"] = spice_number(vdd);
    values["model"] = subcircuit_name;
    values["tables"] = subcircuit_name + "_tables";
    values["load"] = unseen_load("pad");

    PlaybackPair pair;
    values["title"] = "unseen load, IBIS playback, " + name;
    values["saved"] = "v(far)";
    values["analysis"] = "tran " + spice_seconds(timing.step) + " " + spice_seconds(timing.stop) + " 0 " +
                         spice_seconds(timing.max_step);
    values["measures"] = crossing_measures(vdd, timing, pair.load.expects);
    pair.load.name = name + "_load";
    pair.load.about = {"", "ibis", model.name, "", "playback load"};
    pair.load.text = deck::fill(decks.playback, values, "decks/playback.sp");
    pair.load.cost_ns = 0.05 * timing.stop;   // no netlist and no model load

    values["title"] = "I-V points, IBIS playback, " + name;
    values["saved"] = "i(vhigh) i(vlow) i(vtri)";
    values["analysis"] = "dc vsweep " + spice_number(dc_points.front()) + " " + spice_number(dc_points.back()) + " " +
                         spice_number(step);
    std::ostringstream dc;
    for (const auto& state : held_states())
        for (std::size_t k = 0; k < dc_points.size(); ++k) {
            const std::string measure = "dc_" + state + "_" + std::to_string(k);
            dc << "meas dc " << measure << " find i(v" << state << ") at=" << spice_number(dc_points[k]) << "\n";
            pair.dc.expects.push_back(measure);
        }
    values["measures"] = dc.str();
    pair.dc.name = name + "_dc";
    pair.dc.about = {"", "ibis", model.name, "", "playback I-V"};
    pair.dc.text = deck::fill(decks.playback, values, "decks/playback.sp");
    pair.dc.cost_ns = 1.0;
    return pair;
}

StateRows row_voltages(const ibis::Model& model, ibis::Column column, const std::string& state)
{
    const double vdd = model.voltage_range[column];
    StateRows result;
    // The clamps split the tri-state current at the rail, each held at its end value beyond it, so
    // together they span from the lower end of one to the upper end of the other; a driver table
    // narrows that span to its own
    double clamp_from = INFINITY, clamp_to = -INFINITY, driver_from = -INFINITY, driver_to = INFINITY;
    for (const auto& table : model.iv) {
        const bool driver = table.keyword == "Pullup" || table.keyword == "Pulldown";
        if (driver && !((state == "high" && table.keyword == "Pullup") || (state == "low" && table.keyword == "Pulldown")))
            continue;
        const bool from_rail = table.keyword == "Pullup" || table.keyword == "POWER Clamp";
        double lowest = INFINITY, highest = -INFINITY;
        for (std::size_t k = 0; k < table.voltage.size(); ++k)
            if (!std::isnan(table.current[k][column])) {
                const double v = from_rail ? vdd - table.voltage[k] : table.voltage[k];
                result.rows.push_back(v);
                lowest = std::min(lowest, v);
                highest = std::max(highest, v);
            }
        if (driver) {
            driver_from = lowest;
            driver_to = highest;
        } else {
            clamp_from = std::min(clamp_from, lowest);
            clamp_to = std::max(clamp_to, highest);
        }
    }
    result.from = std::max(clamp_from, driver_from);
    result.to = std::min(clamp_to, driver_to);
    if (result.rows.empty() || !(result.from < result.to))
        throw InputError("[Model] " + model.name + ": the tables of the " + state + " state share no span of voltage");
    std::sort(result.rows.begin(), result.rows.end());
    return result;
}

Between between_rows(const ibis::Sweep& transistor, const std::map<std::string, double>& played,
                     const std::string& state, const StateRows& rows)
{
    if (transistor.x.size() != transistor.y.size() || transistor.x.size() < 2)
        throw InputError("the transistor's " + state + " sweep has fewer than two points");
    Between result;
    for (std::size_t k = 0; k < transistor.x.size(); ++k) {
        const double v = transistor.x[k];
        if (v < rows.from - kOnRow || v > rows.to + kOnRow) {
            ++result.outside;   // beyond a table's last row: no interpolation there
            continue;
        }
        const auto near = std::lower_bound(rows.rows.begin(), rows.rows.end(), v - kOnRow);
        if (near != rows.rows.end() && *near <= v + kOnRow)
            continue;   // a row of a table: the interpolation is not tried there
        const auto found = played.find("dc_" + state + "_" + std::to_string(k));
        if (found == played.end())
            throw InputError("the playback run lacks dc_" + state + "_" + std::to_string(k));
        result.points.push_back({v, found->second, transistor.y[k]});
    }
    if (result.points.empty())
        throw InputError("no point of the " + state + " sweep lies between the table rows");
    return result;
}

std::string iv_class(const std::string& state, double voltage, double vddio)
{
    if (state == "high")
        return "pullup";
    if (state == "low")
        return "pulldown";
    return voltage < vddio ? "ground clamp" : "power clamp";
}

void classify_playback(std::vector<check::Figure>& figures, const std::string& corner, const std::string& model,
                       const std::string& state, double vddio)
{
    check::set_subject(figures, "ibis", corner, model);
    for (auto& figure : figures) {
        figure.subject.series = "playback";
        if (state.empty())
            continue;
        if (state != "tri")
            figure.subject.table_class = iv_class(state, 0.0, vddio);
        for (auto& point : figure.points)
            for (const auto& [name, value] : point.at)
                if (name == "voltage_v")
                    point.table_class = iv_class(state, value, vddio);
    }
}

std::vector<check::Crossing> crossings_of(const std::map<std::string, double>& played,
                                          const std::map<std::string, double>& transistor, const LoadTiming& timing)
{
    std::vector<check::Crossing> crossings;
    for (const auto& [edge, at] : {std::pair<std::string, double>{"rise", timing.first_edge}, {"fall", timing.second_edge}})
        for (const auto& [share, tag] : kShares) {
            const std::string name = edge + "_" + tag;
            const double from = (at + timing.ramp / 2) * 1e-9;
            auto time = [&](const std::map<std::string, double>& values) {
                auto found = values.find(name);
                return found == values.end() ? NAN : found->second - from;
            };
            crossings.push_back({edge + " " + tag + "%", time(played), time(transistor)});
        }
    return crossings;
}

}  // namespace ixems::ibis
