#include "ibis/decks.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "config/error.hpp"
#include "deck/latches.hpp"
#include "deck/template.hpp"
#include "ibis/readings.hpp"

namespace fs = std::filesystem;

namespace ixems::ibis {

using deck::deck_values;
using deck::latch_node;
using deck::latch_op_measures;
using deck::node_name;
using deck::nodeset_text;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::saved_latches;
using deck::spice_seconds;
using deck::static_text;

namespace {

// Simulated-ns equivalents at the cell's rate of 1.6 core-seconds a ns, from separate runs on the
// extraction at ff_3v6: a ramped sweep of 2 x 1000 ns took about 85 s of one core after the load
constexpr double kDcPointNs = 6.0;        // one operating point with gmin stepping, about 10 s of one core
constexpr double kRampCostShare = 0.03;   // of a ramped sweep's simulated time, which takes large steps
constexpr double kAcNs = 10.0;            // one op and AC sweep
constexpr double kPowerUpStop = 12.0;     // ns; the latches reach their rails by about 9 ns
constexpr double kPowerUpStep = 0.05;     // ns
constexpr double kFixtureRise = 9.0;      // ns, when a fixture to a rail starts to rise, after the power-up

// Each direction of a ramped sweep. With 1000 ns a direction, against operating points, the mean
// of the two directions was within 0.09% at nine voltages of the driven-high sweep at ff_3v6, but
// 1.25% (85 uA) off on the tri-stated sweep at tt 1 V above VDDIO; the error of the mean fell about
// as the square of the ramp rate (0.41% at 500 ns against 0.08% at 1000 ns), so 2000 ns are used
constexpr RampTiming kIvRamp{2000.0, 2.0};
constexpr RampTiming kThresholdRamp{500.0, 2.0};

std::map<std::string, std::string> dc_values(const CellContext& context, const std::map<std::string, int>& levels,
                                             const std::string& pad, const LatchLevels& latches)
{
    const PinSources sources = pin_sources(context, levels, {pad});
    auto values = deck_values(context, sources);
    values.erase("power_up");
    values["static_pins"] = static_text(context, levels, {pad});
    values["nodeset"] = nodeset_text(latches);
    values["pad_node"] = node_name(pad);
    return values;
}

// The fixture deck's values, less the fixture's source, the stimulus and the measures
std::map<std::string, std::string> fixture_values(const CellContext& context, const std::map<std::string, int>& levels,
                                                  const std::string& data, const std::string& pad, double r_fixture,
                                                  const VtTiming& timing)
{
    std::map<std::string, int> held = levels;
    held.erase(data);
    const PinSources sources = pin_sources(context, held, {pad, data});
    auto values = deck_values(context, sources);
    values["saved"] = "v(" + node_name(pad) + ") i(v" + node_name("VDDIO") + ")";
    values["input_node"] = node_name(data);
    values["pad_node"] = node_name(pad);
    values["r_fixture"] = number(r_fixture);
    values["vddio_source"] = "v" + node_name("VDDIO");
    values["step"] = spice_seconds(timing.sample_step);
    values["max_step"] = spice_seconds(timing.max_step);
    values["stop"] = spice_seconds(timing.stop);
    return values;
}

}  // namespace

// TEMPLATES

IbisDecks read_ibis_decks(const std::string& folder)
{
    IbisDecks decks;
    decks.power_up = deck::read_template((fs::path(folder) / "power_up.sp").string());
    decks.iv_sweep = deck::read_template((fs::path(folder) / "iv_sweep.sp").string());
    decks.dc_point = deck::read_template((fs::path(folder) / "dc_point.sp").string());
    decks.pad_ac = deck::read_template((fs::path(folder) / "pad_ac.sp").string());
    decks.vt_fixture = deck::read_template((fs::path(folder) / "vt_fixture.sp").string());
    decks.pad_charge = deck::read_template((fs::path(folder) / "pad_charge.sp").string());
    return decks;
}

double vddio_of(const CellContext& context) { return config::rail_voltage("io", *context.corner); }

// LATCH RECORD

deck::Deck power_up_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                         const std::string& pad, double pad_bias, const std::string& name)
{
    if (context.cell->latch_nodes.empty())
        throw InputError(at_line(context.cells_path, context.cell->line) + "cell " + context.cell->name +
                         " names no latch_nodes, which its DC and AC decks need");
    const PinSources sources = pin_sources(context, levels, {pad});
    auto values = deck_values(context, sources);
    values["title"] = "power-up record " + name;
    values["pad_node"] = node_name(pad);
    values["pad_bias"] = number(pad_bias);
    values["step"] = spice_seconds(kPowerUpStep);
    values["stop"] = spice_seconds(kPowerUpStop);
    values["saved"] = saved_latches(context.cell->latch_nodes).substr(1);

    std::ostringstream measures;
    deck::Deck deck;
    for (std::size_t k = 0; k < context.cell->latch_nodes.size(); ++k) {
        const std::string measure = "latch_" + std::to_string(k);
        measures << "meas tran " << measure << " find " << latch_node(context.cell->latch_nodes[k])
                 << " at=" << spice_seconds(kPowerUpStop - kPowerUpStep) << "\n";
        deck.expects.push_back(measure);
    }
    values["measures"] = measures.str();
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "power-up record"};
    deck.text = deck::fill(decks.power_up, values, "decks/power_up.sp");
    deck.cost_ns = deck::transient_cost_ns({kPowerUpStop});
    return deck;
}

LatchLevels read_latches(const CellContext& context, const std::map<std::string, double>& values)
{
    LatchLevels latches;
    std::string missing;
    for (std::size_t k = 0; k < context.cell->latch_nodes.size(); ++k)
        latches[context.cell->latch_nodes[k]] = value_of(values, "latch_" + std::to_string(k), missing);
    if (!missing.empty())
        throw InputError("power-up record lacks " + missing);
    return latches;
}

LatchLevels read_latch_ops(const LatchLevels& latches, const std::map<std::string, double>& values)
{
    LatchLevels at_op;
    std::string missing;
    std::size_t k = 0;
    for (const auto& [node, level] : latches)
        at_op[node] = value_of(values, "latch_" + std::to_string(k++) + "_op", missing);
    if (!missing.empty())
        throw InputError("operating point lacks " + missing);
    return at_op;
}

// I-V SWEEP

deck::Deck iv_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& pad, const LatchLevels& latches, const SweepRange& range,
                   const std::string& name)
{
    auto values = dc_values(context, levels, pad, latches);
    const auto points = sweep_points(range);
    const RampTimes times = ramp_times(points, range.start, range.stop, kIvRamp);
    values["title"] = "I-V sweep " + name;
    values["saved"] = "i(vpad)" + saved_latches(latches);
    values["ramp"] = "0 " + number(range.start) + " " + spice_seconds(kIvRamp.ramp) + " " + number(range.stop) + " " +
                     spice_seconds(times.stop) + " " + number(range.start);
    values["step"] = spice_seconds(kIvRamp.max_step / 10);
    values["stop"] = spice_seconds(times.stop);
    values["max_step"] = spice_seconds(kIvRamp.max_step);

    deck::Deck deck;
    std::ostringstream measures;
    for (std::size_t k = 0; k < points.size(); ++k) {
        measures << "meas tran u_" << k << " find ipad at=" << spice_seconds(times.up[k]) << "\n"
                 << "meas tran d_" << k << " find ipad at=" << spice_seconds(times.down[k]) << "\n";
        deck.expects.push_back("u_" + std::to_string(k));
        deck.expects.push_back("d_" + std::to_string(k));
    }
    std::size_t k = 0;
    for (const auto& [node, level] : latches) {
        for (const char* end : {"min", "max"}) {
            const std::string measure = "latch_" + std::to_string(k) + "_" + end;
            measures << "meas tran " << measure << " " << end << " " << latch_node(node) << "\n";
            deck.expects.push_back(measure);
        }
        ++k;
    }
    values["measures"] = measures.str();
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "I-V sweep"};
    deck.text = deck::fill(decks.iv_sweep, values, "decks/iv_sweep.sp");
    deck.cost_ns = kRampCostShare * times.stop;
    return deck;
}

SweepReading read_iv(const CellContext& context, const SweepRange& range, const LatchLevels& latches,
                     const std::map<std::string, double>& values)
{
    SweepReading reading;
    std::string missing;
    const auto points = sweep_points(range);
    std::vector<double> up, down;
    for (std::size_t k = 0; k < points.size(); ++k) {
        up.push_back(value_of(values, "u_" + std::to_string(k), missing));
        down.push_back(value_of(values, "d_" + std::to_string(k), missing));
    }
    std::map<std::string, double> lowest, highest;
    std::size_t k = 0;
    for (const auto& [node, level] : latches) {
        lowest[node] = value_of(values, "latch_" + std::to_string(k) + "_min", missing);
        highest[node] = value_of(values, "latch_" + std::to_string(k) + "_max", missing);
        ++k;
    }
    if (!missing.empty()) {
        reading.problem = "sweep lacks " + missing;
        return reading;
    }
    RampReading mean = ramp_mean(points, up, down);
    reading.sweep = mean.mean;
    reading.widest = mean.widest;
    reading.widest_at = mean.widest_at;
    const std::string latch = latch_problem(latches, lowest, highest, vddio_of(context));
    reading.problem = mean.problem + (!mean.problem.empty() && !latch.empty() ? "; " : "") + latch;
    return reading;
}

// DC SPOT
// One operating point of a sweep's deck at one voltage, the second figure of the held sweep

deck::Deck dc_spot_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& pad, const LatchLevels& latches, double voltage, const std::string& name)
{
    auto values = dc_values(context, levels, pad, latches);
    values["title"] = "operating point " + name;
    values["pad_bias"] = number(voltage);
    deck::Deck deck;
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "operating point"};
    deck.text = deck::fill(decks.dc_point, values, "decks/dc_point.sp");
    deck.cost_ns = kDcPointNs;
    deck.expects = {"ipad"};
    return deck;
}

// INPUT THRESHOLDS

deck::Deck threshold_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                          const std::string& pad, const std::string& in_pin, const LatchLevels& latches,
                          const std::string& name)
{
    auto values = dc_values(context, levels, pad, latches);
    const double vddio = vddio_of(context);
    const double half = 0.5 * pin_voltage(context, in_pin);
    const RampTiming& timing = kThresholdRamp;
    values["title"] = "input thresholds " + name;
    values["saved"] = "i(vpad) v(" + node_name(in_pin) + ") v(" + node_name(pad) + ")";
    values["ramp"] = "0 0 " + spice_seconds(timing.ramp) + " " + number(vddio) + " " + spice_seconds(2 * timing.ramp) + " 0";
    values["step"] = spice_seconds(timing.max_step / 10);
    values["stop"] = spice_seconds(2 * timing.ramp);
    values["max_step"] = spice_seconds(timing.max_step);
    std::ostringstream measures;
    measures << "meas tran vinh find v(" << node_name(pad) << ") when v(" << node_name(in_pin) << ")=" << number(half)
             << " rise=1\n"
             << "meas tran vinl find v(" << node_name(pad) << ") when v(" << node_name(in_pin) << ")=" << number(half)
             << " fall=1\n";
    values["measures"] = measures.str();
    deck::Deck deck;
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "input thresholds"};
    deck.text = deck::fill(decks.iv_sweep, values, "decks/iv_sweep.sp");
    deck.cost_ns = kRampCostShare * 2 * timing.ramp;
    deck.expects = {"vinh", "vinl"};
    return deck;
}

// AC AT PAD


deck::Deck ac_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& pad, const LatchLevels& latches, const AcBand& band, const std::string& name)
{
    auto values = dc_values(context, levels, pad, latches);
    values["title"] = "PAD admittance " + name;
    values["saved"] = "i(vpad)" + saved_latches(latches);
    values["pad_bias"] = number(0.5 * vddio_of(context));
    values["per_decade"] = std::to_string(band.per_decade);
    values["f_start"] = number(band.f_start);
    values["f_stop"] = number(band.f_stop);

    deck::Deck deck;
    std::ostringstream measures;
    const std::string op = latch_op_measures(latches, deck.expects);
    const auto frequencies = band_frequencies(band);
    for (std::size_t j = 0; j < frequencies.size(); ++j) {
        measures << "meas ac yre_" << j << " find yre at=" << number(frequencies[j]) << "\n"
                 << "meas ac yim_" << j << " find yim at=" << number(frequencies[j]) << "\n";
        deck.expects.push_back("yre_" + std::to_string(j));
        deck.expects.push_back("yim_" + std::to_string(j));
    }
    values["op_measures"] = op;
    values["measures"] = measures.str();
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "PAD admittance"};
    deck.text = deck::fill(decks.pad_ac, values, "decks/pad_ac.sp");
    deck.cost_ns = kAcNs;
    return deck;
}

// V-T INTO A FIXTURE

deck::Deck vt_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& data, const std::string& pad, double r_fixture, double v_fixture,
                   const VtTiming& timing, const std::string& name)
{
    auto values = fixture_values(context, levels, data, pad, r_fixture, timing);
    const double vin = pin_voltage(context, data);
    const std::string out = "v(" + node_name(pad) + ")";
    values["title"] = "V-t into " + number(r_fixture) + " ohm to " + number(v_fixture) + " V, " + name;
    // A fixture to VDDIO that pulls PAD up through the power-up stalls ngspice's time step (more than
    // 10 min of one core for the first 12 ns at tt), so that fixture rises only once the driver holds PAD
    std::ostringstream fixture;
    if (v_fixture == 0.0)
        fixture << "0";
    else
        fixture << "pwl(0 0 " << spice_seconds(kFixtureRise) << " 0 " << spice_seconds(kFixtureRise + 1.0) << " "
                << number(v_fixture) << ")";
    values["v_fixture"] = fixture.str();
    // Into a fixture to VDDIO the falling edge comes first: PAD then starts at the rail that both the
    // pull-up and the fixture hold, where the pull-down against the fixture would still be settling
    // from the power-up
    const bool falling_first = v_fixture != 0.0;
    const double rise_at = falling_first ? timing.second_edge : timing.first_edge;
    const double fall_at = falling_first ? timing.first_edge : timing.second_edge;
    const double start = falling_first ? vin : 0.0;
    std::ostringstream stimulus;
    stimulus << "0 " << number(start) << " " << spice_seconds(timing.first_edge) << " " << number(start) << " "
             << spice_seconds(timing.first_edge + timing.ramp) << " " << number(vin - start) << " "
             << spice_seconds(timing.second_edge) << " " << number(vin - start) << " "
             << spice_seconds(timing.second_edge + timing.ramp) << " " << number(start);
    values["stimulus"] = stimulus.str();

    deck::Deck deck;
    std::ostringstream measures;
    auto find = [&](const std::string& measure, double at_ns) {
        measures << "meas tran " << measure << " find " << out << " at=" << spice_seconds(at_ns) << "\n";
        deck.expects.push_back(measure);
    };
    const auto times = vt_sample_times(timing);
    for (const auto& [edge, at] : {std::pair<std::string, double>{"r", rise_at}, {"f", fall_at}})
        for (std::size_t k = 0; k < times.size(); ++k)
            find(edge + std::to_string(k), at + timing.ramp / 2 + times[k]);

    // SETTLE LEVELS
    const double end = timing.second_edge + timing.window;
    find("level_first_before", timing.first_edge - kFirstSettleGap);
    find("level_first", timing.first_edge);
    find("level_second_before", timing.second_edge - kSettleGap);
    find("level_second", timing.second_edge);
    find("level_end_before", end - kSettleGap);
    find("level_end", end);

    // VDDIO PEAK AND NGSPICE'S OWN 20% TO 80%
    measures << "meas tran vddio_peak max ivddio from=" << spice_seconds(timing.first_edge) << " to=" << spice_seconds(end)
             << "\n";
    // The low and high levels around each edge
    const std::string rise_low = falling_first ? "level_second" : "level_first";
    const std::string rise_high = falling_first ? "level_end" : "level_second";
    const std::string fall_high = falling_first ? "level_first" : "level_second";
    const std::string fall_low = falling_first ? "level_second" : "level_end";
    measures << "let v_rise_20 = " << rise_low << " + 0.2 * (" << rise_high << " - " << rise_low << ")\n"
             << "let v_rise_80 = " << rise_low << " + 0.8 * (" << rise_high << " - " << rise_low << ")\n"
             << "let v_fall_80 = " << fall_low << " + 0.8 * (" << fall_high << " - " << fall_low << ")\n"
             << "let v_fall_20 = " << fall_low << " + 0.2 * (" << fall_high << " - " << fall_low << ")\n"
             << "meas tran rise_20_80 trig " << out << " val=$&v_rise_20 td=" << spice_seconds(rise_at)
             << " rise=1 targ " << out << " val=$&v_rise_80 td=" << spice_seconds(rise_at) << " rise=1\n"
             << "meas tran fall_80_20 trig " << out << " val=$&v_fall_80 td=" << spice_seconds(fall_at)
             << " fall=1 targ " << out << " val=$&v_fall_20 td=" << spice_seconds(fall_at) << " fall=1\n";
    deck.expects.insert(deck.expects.end(), {"vddio_peak", "rise_20_80", "fall_80_20"});

    values["measures"] = measures.str();
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "V-t"};
    deck.text = deck::fill(decks.vt_fixture, values, "decks/vt_fixture.sp");
    deck.cost_ns = deck::transient_cost_ns({timing.stop});
    return deck;
}

// ONE EDGE INTO A FIXTURE TO GROUND

deck::Deck vt_edge_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& data, const std::string& pad, double r_fixture, const VtTiming& timing,
                        const std::string& name)
{
    auto values = fixture_values(context, levels, data, pad, r_fixture, timing);
    const double vin = pin_voltage(context, data);
    const double stop = timing.first_edge + timing.window + 0.1;
    values["title"] = "V-t edge into " + number(r_fixture) + " ohm to 0 V, " + name;
    values["v_fixture"] = "0";
    values["stop"] = spice_seconds(stop);
    values["stimulus"] = "0 0 " + spice_seconds(timing.first_edge) + " 0 " +
                         spice_seconds(timing.first_edge + timing.ramp) + " " + number(vin);

    deck::Deck deck;
    std::ostringstream measures;
    const auto times = vt_sample_times(timing);
    for (std::size_t k = 0; k < times.size(); ++k) {
        measures << "meas tran r" << k << " find v(" << node_name(pad)
                 << ") at=" << spice_seconds(timing.first_edge + timing.ramp / 2 + times[k]) << "\n";
        deck.expects.push_back("r" + std::to_string(k));
    }
    values["measures"] = measures.str();
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "V-t edge"};
    deck.text = deck::fill(decks.vt_fixture, values, "decks/vt_fixture.sp");
    deck.cost_ns = deck::transient_cost_ns({stop});
    return deck;
}

Sweep read_edge(const VtTiming& timing, const std::map<std::string, double>& values)
{
    Sweep edge;
    std::string missing;
    const auto times = vt_sample_times(timing);
    for (std::size_t k = 0; k < times.size(); ++k) {
        edge.x.push_back(times[k] * 1e-9);
        edge.y.push_back(value_of(values, "r" + std::to_string(k), missing));
    }
    if (!missing.empty())
        throw InputError("edge lacks " + missing);
    return edge;
}

// CHARGE OVER SWING AND THE CLAMP SPOTS


deck::Deck charge_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                       const std::string& pad, const ChargePlan& plan, const std::string& name)
{
    const PinSources sources = pin_sources(context, levels, {pad});
    auto values = deck_values(context, sources);
    const double vddio = vddio_of(context);
    const ChargeTimes t = charge_times(plan);
    const double from = plan.from_share * vddio, to = plan.to_share * vddio;
    const double above = vddio + plan.above_rail, below = plan.below;
    values["title"] = "PAD charge over swing and clamp spots " + name;
    values["saved"] = "i(vpad)";
    values["pad_node"] = node_name(pad);
    values["step"] = spice_seconds(0.05);
    values["stop"] = spice_seconds(t.stop);
    std::ostringstream ramp;
    ramp << "0 " << number(from) << " " << spice_seconds(t.ramp_start) << " " << number(from) << " "
         << spice_seconds(t.ramp_end) << " " << number(to) << " " << spice_seconds(t.above_start - 1.0) << " "
         << number(to) << " " << spice_seconds(t.above_start) << " " << number(above) << " "
         << spice_seconds(t.below_start - 1.0) << " " << number(above) << " " << spice_seconds(t.below_start) << " "
         << number(below);
    values["ramp"] = ramp.str();

    std::ostringstream measures;
    measures << "meas tran i_before find ipad at=" << spice_seconds(t.ramp_start) << "\n"
             << "meas tran i_after find ipad at=" << spice_seconds(t.above_start - 1.0) << "\n"
             << "meas tran charge integ ipad from=" << spice_seconds(t.ramp_start) << " to=" << spice_seconds(t.ramp_end)
             << "\n"
             << "meas tran power_clamp find ipad at=" << spice_seconds(t.above_end) << "\n"
             << "meas tran gnd_clamp find ipad at=" << spice_seconds(t.below_end) << "\n";
    values["measures"] = measures.str();
    deck::Deck deck;
    deck.name = name;
    deck.about = {context.cell->name, "ibis", "", context.corner->name, "PAD charge"};
    deck.text = deck::fill(decks.pad_charge, values, "decks/pad_charge.sp");
    deck.cost_ns = deck::transient_cost_ns({t.stop});
    deck.expects = {"i_before", "i_after", "charge", "power_clamp", "gnd_clamp"};
    return deck;
}

}  // namespace ixems::ibis
