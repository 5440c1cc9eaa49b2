#include "flow/playback.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "check/figure.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/characterise.hpp"
#include "flow/ibis.hpp"
#include "ibis/playback.hpp"
#include "ibis/reader.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kSolveStep = 10e-12;        // s, the grid of Ku and Kd
constexpr double kCrossingLimitPct = 5.0;    // of the transistor's time, or
constexpr double kCrossingLimitPs = 2.0;
constexpr double kCurrentLimitPct = 5.0;     // of the transistor's current, or
constexpr double kCurrentLimitMa = 0.5;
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

deck::Deck transistor_load_deck(const PlaybackDecks& decks, const CellContext& context,
                                const std::map<std::string, int>& levels, const std::string& data,
                                const std::string& pad, const LoadTiming& timing, const std::string& name)
{
    std::map<std::string, int> held = levels;
    held.erase(data);
    const PinSources sources = pin_sources(context, held, {pad, data});
    auto values = deck_values(context, sources);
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

int play_back(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const PlaybackDecks decks{deck::read_template((fs::path(options.decks) / "load_transistor.sp").string()),
                              deck::read_template((fs::path(options.decks) / "playback.sp").string())};

    std::vector<check::Figure> figures;
    std::size_t columns_played = 0;
    for (const auto& entry : setup.sample.ibis) {
        const fs::path path = fs::path(options.build) / "ibis" / entry.file;
        const ibis::File file = ibis::read_ibs(path.string());
        const ibis::Model* model = nullptr;
        for (const auto& m : file.models)
            if (m.name == entry.model)
                model = &m;
        if (!model)
            throw InputError(path.string() + " has no [Model] " + entry.model);

        const std::array<std::string, 3> corners{entry.typ, entry.min, entry.max};
        for (int c = 0; c < 3; ++c) {
            if (!options.only_corner.empty() && corners[c] != options.only_corner)
                continue;
            if (entry.repeats(c))
                continue;
            ++columns_played;
            const auto column = static_cast<ibis::Column>(c);
            const std::string label = entry.cell + "/" + entry.model + "/" + corners[c] + "/playback";
            auto failed = [&](const std::string& what, const std::string& unit, double limit, const std::string& why) {
                check::Figure figure;
                figure.name = label + " " + what;
                figure.value = NAN;
                figure.unit = unit;
                figure.limit = limit;
                figure.detail = why;
                figures.push_back(figure);
            };

            // The transistor's I-V sweeps from the decks of ixems ibis: the DC reference
            const ColumnSweeps reference = column_sweeps(setup, options, entry, corners[c], cache, out);
            const CellContext context = context_for(setup, options, entry.cell, corners[c]);
            const LoadTiming timing = load_timing(context.corner->pace, entry.vt_window_ns);
            const auto levels = context.cell->levels(entry.mode);
            const std::string tag = entry.model + "_" + corners[c];
            const auto& dc_points = reference.span;
            PlaybackPair played;
            try {
                played = playback_decks(decks, *model, column, timing, dc_points, tag + "_playback");
            } catch (const InputError& error) {
                failed("crossings", "%", kCrossingLimitPct, std::string("the file gives no playback: ") + error.what());
                continue;
            }
            const std::vector<deck::Deck> list{
                transistor_load_deck(decks, context, levels, entry.data, entry.pad, timing, tag + "_load_transistor"),
                played.load, played.dc};
            const auto runs = run_longest_first(list, options, cache, label, out);
            const auto& transistor = runs[0];
            if (!transistor.ok || !runs[1].ok)
                failed("crossings", "%", kCrossingLimitPct,
                       !transistor.ok ? "transistor run: " + transistor.message : "playback: " + runs[1].message);
            else
                figures.push_back(check::crossing_worst(crossings_of(runs[1].values, transistor.values, timing),
                                                        kCrossingLimitPct, kCrossingLimitPs, label));
            if (!runs[2].ok) {
                failed("I-V points", "mA", kCurrentLimitMa, "playback: " + runs[2].message);
                continue;
            }
            if (!reference.problem.empty()) {
                failed("I-V points", "mA", kCurrentLimitMa, "transistor sweep: " + reference.problem);
                continue;
            }
            // Each column's sweep reaches past the tables' span; the playback is held on the span
            std::array<ibis::Sweep, 3> within;
            bool covered = true;
            for (auto [s, sweep] : {std::pair<int, const ibis::Sweep*>{0, &reference.sweeps.high},
                                    {1, &reference.sweeps.low}, {2, &reference.sweeps.tri}}) {
                within[s] = ibis::within(*sweep, dc_points.front(), dc_points.back());
                covered = covered && within[s].x.size() == dc_points.size();
                for (std::size_t k = 0; covered && k < dc_points.size(); ++k)
                    covered = std::fabs(within[s].x[k] - dc_points[k]) < 1e-9;
            }
            if (!covered) {
                failed("I-V points", "mA", kCurrentLimitMa, "the transistor sweeps lie at other voltages than the playback's");
                continue;
            }
            const std::array<const ibis::Sweep*, 3> sweeps{&within[0], &within[1], &within[2]};
            for (int s = 0; s < 3; ++s) {
                const std::string& state = held_states()[s];
                try {
                    const StateRows rows = row_voltages(*model, column, state);
                    const Between between = between_rows(*sweeps[s], runs[2].values, state, rows);
                    check::Figure figure =
                        check::current_worst(between.points, kCurrentLimitPct, kCurrentLimitMa, label + " " + state);
                    figure.detail += "; tables from " + spice_number(rows.from) + " to " + spice_number(rows.to) +
                                     " V, " + std::to_string(between.outside) + " sweep points beyond them not compared";
                    figures.push_back(figure);
                } catch (const InputError& error) {
                    failed(state + " I-V points", "mA", kCurrentLimitMa, error.what());
                }
            }
        }
    }
    if (columns_played == 0)
        throw InputError("corner " + options.only_corner + " is no column of an [[ibis]] entry of " + options.sample);
    const auto failures =
        check::report_figures(figures,
                              (fs::path(options.build) / "check" /
                               (options.only_corner.empty() ? "playback.json" : "playback." + options.only_corner + ".json"))
                                  .string(),
                              "playback", out);
    return failures == 0 ? 0 : 1;
}

}  // namespace ixems::flow
