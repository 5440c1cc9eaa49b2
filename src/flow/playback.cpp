#include "flow/playback.hpp"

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

LoadTiming load_timing(double pace)
{
    if (!(pace > 0))
        throw InputError("the playback timing needs a positive pace");
    LoadTiming timing;
    timing.ramp = 0.1;
    timing.step = 0.01;
    timing.max_step = 0.05;
    timing.first_edge = 10.0 + 4.0 * pace;
    timing.second_edge = timing.first_edge + 30.0 * pace;
    timing.stop = timing.second_edge + 30.0 * pace;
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

deck::Deck playback_load_deck(const PlaybackDecks& decks, const ibis::Model& model, ibis::Column column,
                              const LoadTiming& timing, const std::string& name)
{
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
    values["title"] = "unseen load, IBIS playback, " + name;
    values["subcircuit"] = ibis::playback_subcircuit(model, column, rise, fall, edges, subcircuit_name);
    values["vdd"] = spice_number(vdd);
    values["model"] = subcircuit_name;
    values["load"] = unseen_load("pad");
    values["saved"] = "v(far)";
    values["step"] = spice_seconds(timing.step);
    values["stop"] = spice_seconds(timing.stop);
    values["max_step"] = spice_seconds(timing.max_step);
    deck::Deck deck;
    values["measures"] = crossing_measures(vdd, timing, deck.expects);
    deck.name = name;
    deck.text = deck::fill(decks.playback, values, "decks/playback.sp");
    deck.cost_ns = 0.05 * timing.stop;   // no netlist and no model load
    return deck;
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
    for (const auto& entry : setup.sample.ibis) {
        const fs::path path = fs::path(options.build) / "ibis" / (entry.cell + ".ibs");
        const ibis::File file = ibis::read_ibs(path.string());
        const ibis::Model* model = nullptr;
        for (const auto& m : file.models)
            if (m.name == entry.model)
                model = &m;
        if (!model)
            throw InputError(path.string() + " has no [Model] " + entry.model);

        const std::array<std::string, 3> corners{entry.typ, entry.min, entry.max};
        std::vector<deck::Deck> list;
        std::array<LoadTiming, 3> timing{};
        for (int c = 0; c < 3; ++c) {
            const CellContext context = context_for(setup, options, entry.cell, corners[c]);
            timing[c] = load_timing(context.corner->pace);
            auto levels = context.cell->levels(entry.mode);
            const std::string tag = entry.model + "_" + corners[c];
            list.push_back(transistor_load_deck(decks, context, levels, entry.data, entry.pad, timing[c],
                                                tag + "_load_transistor"));
            list.push_back(playback_load_deck(decks, *model, static_cast<ibis::Column>(c), timing[c],
                                              tag + "_load_playback"));
        }
        const auto runs = run_longest_first(list, options, cache, entry.cell + "/" + entry.model + " playback", out);
        for (int c = 0; c < 3; ++c) {
            const auto& transistor = runs[2 * c];
            const auto& played = runs[2 * c + 1];
            const std::string label = entry.cell + "/" + entry.model + "/" + corners[c] + "/playback";
            if (!transistor.ok || !played.ok) {
                check::Figure failed;
                failed.name = label + " crossings";
                failed.value = NAN;
                failed.unit = "%";
                failed.limit = kCrossingLimitPct;
                failed.detail = !transistor.ok ? "transistor run: " + transistor.message : "playback: " + played.message;
                figures.push_back(failed);
                continue;
            }
            figures.push_back(check::crossing_worst(crossings_of(played.values, transistor.values, timing[c]),
                                                    kCrossingLimitPct, kCrossingLimitPs, label));
        }
    }
    const auto failures =
        check::report_figures(figures, (fs::path(options.build) / "check" / "playback.json").string(), "playback", out);
    return failures == 0 ? 0 : 1;
}

}  // namespace ixems::flow
