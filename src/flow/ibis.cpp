#include "flow/ibis.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "check/figure.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/characterise.hpp"
#include "ibis/lookup.hpp"
#include "ibis/rows.hpp"
#include "ibis/writer.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

// Simulated-ns equivalents at the cell's rate of 1.6 core-seconds a ns, from separate runs on the
// extraction at ff_3v6: a ramped sweep of 2 x 1000 ns took about 85 s of one core after the load
constexpr double kDcPointNs = 6.0;        // one operating point with gmin stepping, about 10 s of one core
constexpr double kRampCostShare = 0.03;   // of a ramped sweep's simulated time, which takes large steps
constexpr double kAcNs = 10.0;            // one op and AC sweep
constexpr double kPowerUpStop = 12.0;     // ns; the latches reach their rails by about 9 ns
constexpr double kPowerUpStep = 0.05;     // ns
constexpr double kFirstSettleGap = 1.0;   // ns before the first V-t edge over which a settled PAD may move by kSettleShare of the swing
constexpr double kSettleGap = 10.0;       // ns, the same before the second edge and at the end, after the slow tail
constexpr double kFixtureRise = 9.0;      // ns, when a fixture to a rail starts to rise, after the power-up

// Each direction of a ramped sweep. With 1000 ns a direction, against operating points, the mean
// of the two directions was within 0.09% at nine voltages of the driven-high sweep at ff_3v6, but
// 1.25% (85 uA) off on the tri-stated sweep at tt 1 V above VDDIO; the error of the mean fell about
// as the square of the ramp rate (0.41% at 500 ns against 0.08% at 1000 ns), so 2000 ns are used
constexpr RampTiming kIvRamp{2000.0, 2.0};
constexpr RampTiming kThresholdRamp{500.0, 2.0};
constexpr double kSpotRelative = 0.005;   // of the current, or
constexpr double kSpotAbsolute = 50e-6;   // A, between a ramped sweep and an operating point

ibis::Dense dense_of(const std::vector<double>& x, const std::vector<ibis::Triple>& rows)
{
    ibis::Dense dense;
    dense.x = x;
    for (const auto& row : rows)
        for (int c = 0; c < 3; ++c)
            dense.y[c].push_back(row[c]);
    return dense;
}

std::string latch_node(const std::string& node) { return "v(xdut." + node + ")"; }

std::string number(double value) { return spice_number(value); }

// Every pin a fixed source, the power-up pins included, for decks without a power-up
std::string static_text(const CellContext& context, const std::map<std::string, int>& levels,
                        const std::vector<std::string>& skip)
{
    std::ostringstream text;
    for (const auto& [pin, level] : levels) {
        if (std::find(skip.begin(), skip.end(), pin) != skip.end())
            continue;
        text << "v" << node_name(pin) << " " << node_name(pin) << " 0 " << number(level * pin_voltage(context, pin))
             << "\n";
    }
    return text.str();
}

// Only what the measures read is kept: a meas over a plot of every node of the extraction took
// minutes each, so 400 of them held one sweep for over 25 minutes
std::string saved_latches(const std::vector<std::string>& nodes)
{
    std::string text;
    for (const auto& node : nodes)
        text += " " + latch_node(node);
    return text;
}

std::string saved_latches(const LatchLevels& latches)
{
    std::vector<std::string> nodes;
    for (const auto& [node, level] : latches)
        nodes.push_back(node);
    return saved_latches(nodes);
}

std::string nodeset_text(const LatchLevels& latches)
{
    if (latches.empty())
        return "";
    std::ostringstream text;
    text << ".nodeset";
    for (const auto& [node, level] : latches)
        text << " " << latch_node(node) << "=" << number(level);
    return text.str() + "\n";
}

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

double vddio_of(const CellContext& context) { return config::rail_voltage("io", *context.corner); }

double value_of(const std::map<std::string, double>& values, const std::string& name, std::string& missing)
{
    auto found = values.find(name);
    if (found == values.end()) {
        missing += (missing.empty() ? "" : ", ") + name;
        return NAN;
    }
    return found->second;
}

}  // namespace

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

std::string latch_problem(const LatchLevels& record, const std::map<std::string, double>& lowest,
                          const std::map<std::string, double>& highest, double swing)
{
    if (!(swing > 0))
        throw InputError("latch check needs a positive swing");
    std::ostringstream problem;
    for (const auto& [node, level] : record) {
        auto low = lowest.find(node), high = highest.find(node);
        if (low == lowest.end() || high == highest.end()) {
            problem << (problem.tellp() > 0 ? "; " : "") << "latch node " << node << " has no range";
            continue;
        }
        const double band = kLatchShare * swing;
        const double worst = std::max(std::fabs(low->second - level), std::fabs(high->second - level));
        if (!(worst <= band))
            problem << (problem.tellp() > 0 ? "; " : "") << "latch node " << node << " went from " << number(low->second)
                    << " V to " << number(high->second) << " V, more than " << number(band) << " V off the "
                    << number(level) << " V of its power-up";
    }
    return problem.str();
}

// I-V SWEEP

SweepRange iv_range(double vddio, double step)
{
    if (!(vddio > 0) || !(step > 0))
        throw InputError("an I-V sweep needs a positive VDDIO and step");
    return {-vddio, 2 * vddio, step};
}

std::vector<double> sweep_points(const SweepRange& range)
{
    const long count = std::lround((range.stop - range.start) / range.step);
    if (count < 1 || std::fabs(range.start + count * range.step - range.stop) > 1e-9 * std::fabs(range.step) * count)
        throw InputError("sweep from " + number(range.start) + " V to " + number(range.stop) + " V is not a whole number of " +
                         number(range.step) + " V steps");
    std::vector<double> points;
    for (long k = 0; k <= count; ++k)
        points.push_back(range.start + k * range.step);
    return points;
}

RampTimes ramp_times(const std::vector<double>& levels, double from, double to, const RampTiming& timing)
{
    if (!(timing.ramp > 0) || !(timing.max_step > 0) || !(to != from))
        throw InputError("a ramped sweep needs a positive time and two different ends");
    RampTimes times;
    times.stop = 2 * timing.ramp;
    for (double level : levels) {
        const double share = (level - from) / (to - from);
        if (share < -1e-9 || share > 1 + 1e-9)
            throw InputError("level " + number(level) + " V lies outside the ramp from " + number(from) + " V to " +
                             number(to) + " V");
        times.up.push_back(share * timing.ramp);
        times.down.push_back(times.stop - share * timing.ramp);
    }
    return times;
}

RampReading ramp_mean(const std::vector<double>& levels, const std::vector<double>& up, const std::vector<double>& down)
{
    if (up.size() != levels.size() || down.size() != levels.size())
        throw InputError("a ramped sweep needs both directions at every level");
    RampReading reading;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double apart = std::fabs(up[k] - down[k]);
        if (std::isnan(apart)) {
            reading.problem = "PAD current at " + number(levels[k]) + " V is not a number";
            return reading;
        }
        if (apart > reading.widest) {
            reading.widest = apart;
            reading.widest_at = levels[k];
        }
        reading.mean.x.push_back(levels[k]);
        reading.mean.y.push_back(0.5 * (up[k] + down[k]));
    }
    return reading;
}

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
    deck.text = deck::fill(decks.iv_sweep, values, "decks/iv_sweep.sp");
    deck.cost_ns = kRampCostShare * 2 * timing.ramp;
    deck.expects = {"vinh", "vinl"};
    return deck;
}

// AC AT PAD

namespace {

std::vector<double> band_frequencies(const AcBand& band)
{
    if (!(band.f_start > 0) || !(band.f_stop > band.f_start) || band.per_decade < 1 ||
        !(band.band_start >= band.f_start) || !(band.band_stop <= band.f_stop) ||
        !(band.band_stop > band.band_start))
        throw InputError("the AC band must lie inside the sweep, with a positive start");
    std::vector<double> frequencies;
    const double first = std::ceil(std::log10(band.band_start / band.f_start) * band.per_decade - 1e-9);
    for (long k = static_cast<long>(first);; ++k) {
        const double f = band.f_start * std::pow(10.0, static_cast<double>(k) / band.per_decade);
        if (f > band.band_stop * (1 + 1e-9))
            break;
        frequencies.push_back(f);
    }
    return frequencies;
}

}  // namespace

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
    std::ostringstream op, measures;
    std::size_t k = 0;
    for (const auto& [node, level] : latches) {
        const std::string measure = "latch_" + std::to_string(k++) + "_op";
        op << "let " << measure << " = " << latch_node(node) << "\nprint " << measure << "\n";
        deck.expects.push_back(measure);
    }
    const auto frequencies = band_frequencies(band);
    for (std::size_t j = 0; j < frequencies.size(); ++j) {
        measures << "meas ac yre_" << j << " find yre at=" << number(frequencies[j]) << "\n"
                 << "meas ac yim_" << j << " find yim at=" << number(frequencies[j]) << "\n";
        deck.expects.push_back("yre_" + std::to_string(j));
        deck.expects.push_back("yim_" + std::to_string(j));
    }
    values["op_measures"] = op.str();
    values["measures"] = measures.str();
    deck.name = name;
    deck.text = deck::fill(decks.pad_ac, values, "decks/pad_ac.sp");
    deck.cost_ns = kAcNs;
    return deck;
}

CompReading read_c_comp(const AcBand& band, const std::map<std::string, double>& values)
{
    CompReading reading;
    const auto frequencies = band_frequencies(band);
    std::vector<double> capacitances;
    std::string missing;
    std::vector<double> phases(frequencies.size(), NAN), imaginary(frequencies.size(), NAN);
    for (std::size_t j = 0; j < frequencies.size(); ++j) {
        const double re = value_of(values, "yre_" + std::to_string(j), missing);
        imaginary[j] = value_of(values, "yim_" + std::to_string(j), missing);
        // The impedance's phase is minus the admittance's
        phases[j] = -std::atan2(imaginary[j], re) * 180.0 / M_PI;
    }
    if (!missing.empty()) {
        reading.problem = "AC run lacks " + missing;
        return reading;
    }
    // The capacitive band runs up from the lowest frequency for as long as the phase stays near -90 degrees
    std::size_t top = 0;
    while (top < frequencies.size() && std::fabs(phases[top] + 90.0) <= band.phase_tolerance_deg) {
        reading.worst_phase_deg = std::max(reading.worst_phase_deg, std::fabs(phases[top] + 90.0));
        capacitances.push_back(imaginary[top] / (2 * M_PI * frequencies[top]));
        ++top;
    }
    if (top < band.least_points) {
        std::ostringstream problem;
        problem << "PAD impedance is capacitive at only " << top << " points from " << number(frequencies.front())
                << " Hz, fewer than " << band.least_points << " (" << number(phases[std::min(top, phases.size() - 1)])
                << " degrees at " << number(frequencies[std::min(top, frequencies.size() - 1)]) << " Hz; limit "
                << number(band.phase_tolerance_deg) << " degrees from -90)";
        reading.problem = problem.str();
        return reading;
    }
    reading.band_top = frequencies[top - 1];
    std::sort(capacitances.begin(), capacitances.end());
    const std::size_t n = capacitances.size();
    reading.c_comp = n % 2 ? capacitances[n / 2] : 0.5 * (capacitances[n / 2 - 1] + capacitances[n / 2]);
    if (!(reading.c_comp > 0))
        reading.problem = "C_comp " + number(reading.c_comp) + " F is not positive";
    return reading;
}

// V-T INTO A FIXTURE

VtTiming vt_timing(double pace, double window)
{
    if (!(pace > 0) || !(window > 0))
        throw InputError("V-t timing needs a positive pace and window");
    VtTiming timing;
    timing.ramp = 0.1;
    timing.sample_step = 0.01;
    timing.dense = std::min(window, 8.0 * pace);
    timing.tail_step = 0.5;
    timing.max_step = 0.1;
    timing.window = window;
    timing.first_edge = 10.0 + 4.0 * pace;
    timing.second_edge = timing.first_edge + window;
    timing.stop = timing.second_edge + window + 0.1;
    return timing;
}

std::vector<double> vt_sample_times(const VtTiming& timing)
{
    std::vector<double> times;
    const double last = timing.window - timing.ramp / 2;
    for (long k = 0;; ++k) {
        const double t = k * timing.sample_step;
        if (t > timing.dense + 1e-9 || t > last + 1e-9)
            break;
        times.push_back(t);
    }
    for (long k = 1;; ++k) {
        const double t = times.back() + timing.tail_step;
        if (t > last + 1e-9)
            break;
        times.push_back(t);
    }
    return times;
}

deck::Deck vt_deck(const IbisDecks& decks, const CellContext& context, const std::map<std::string, int>& levels,
                   const std::string& data, const std::string& pad, double r_fixture, double v_fixture,
                   const VtTiming& timing, const std::string& name)
{
    std::map<std::string, int> held = levels;
    held.erase(data);
    const PinSources sources = pin_sources(context, held, {pad, data});
    auto values = deck_values(context, sources);
    const double vin = pin_voltage(context, data);
    const double vddio = vddio_of(context);
    const std::string out = "v(" + node_name(pad) + ")";
    values["title"] = "V-t into " + number(r_fixture) + " ohm to " + number(v_fixture) + " V, " + name;
    values["saved"] = out + " i(v" + node_name("VDDIO") + ")";
    values["input_node"] = node_name(data);
    values["pad_node"] = node_name(pad);
    values["r_fixture"] = number(r_fixture);
    // A fixture to VDDIO that pulls PAD up through the power-up stalls ngspice's time step (more than
    // 10 min of one core for the first 12 ns at tt), so that fixture rises only once the driver holds PAD
    std::ostringstream fixture;
    if (v_fixture == 0.0)
        fixture << "0";
    else
        fixture << "pwl(0 0 " << spice_seconds(kFixtureRise) << " 0 " << spice_seconds(kFixtureRise + 1.0) << " "
                << number(v_fixture) << ")";
    values["v_fixture"] = fixture.str();
    values["vddio_source"] = "v" + node_name("VDDIO");
    values["step"] = spice_seconds(timing.sample_step);
    values["max_step"] = spice_seconds(timing.max_step);
    values["stop"] = spice_seconds(timing.stop);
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
    (void)vddio;

    values["measures"] = measures.str();
    deck.name = name;
    deck.text = deck::fill(decks.vt_fixture, values, "decks/vt_fixture.sp");
    deck.cost_ns = deck::transient_cost_ns({timing.stop});
    return deck;
}

VtReading read_vt(const VtTiming& timing, double swing, const std::map<std::string, double>& values)
{
    VtReading reading;
    std::string missing;
    const auto times = vt_sample_times(timing);
    for (std::size_t k = 0; k < times.size(); ++k) {
        const double t = times[k] * 1e-9;
        reading.rising.x.push_back(t);
        reading.rising.y.push_back(value_of(values, "r" + std::to_string(k), missing));
        reading.falling.x.push_back(t);
        reading.falling.y.push_back(value_of(values, "f" + std::to_string(k), missing));
    }
    const double first_before = value_of(values, "level_first_before", missing);
    const double first = value_of(values, "level_first", missing);
    const double second_before = value_of(values, "level_second_before", missing);
    const double second = value_of(values, "level_second", missing);
    const double end_before = value_of(values, "level_end_before", missing);
    const double end = value_of(values, "level_end", missing);
    reading.vddio_peak = value_of(values, "vddio_peak", missing);
    reading.rise_20_80 = value_of(values, "rise_20_80", missing);
    reading.fall_80_20 = value_of(values, "fall_80_20", missing);
    if (!missing.empty()) {
        reading.problem = "V-t run lacks " + missing;
        return reading;
    }

    // SETTLE CHECK
    // A fixture holds PAD between the rails, so settled means still: it moves by no more than
    // kSettleShare of the swing over the last kFirstSettleGap before the first edge, which follows
    // the power-up, and over the last kSettleGap before the second edge and before the end
    std::ostringstream problem;
    const double band = kSettleShare * swing;
    for (const auto& [where, gap, before, at] :
         {std::tuple<const char*, double, double, double>{"before the first edge", kFirstSettleGap, first_before, first},
          {"before the second edge", kSettleGap, second_before, second},
          {"at the end", kSettleGap, end_before, end}}) {
        if (!(std::fabs(at - before) <= band))
            problem << (problem.tellp() > 0 ? "; " : "") << "PAD moved from " << number(before) << " V to " << number(at)
                    << " V in the " << number(gap) << " ns " << where << ", more than " << number(band) << " V";
    }
    reading.problem = problem.str();
    return reading;
}

// CHARGE OVER SWING AND THE CLAMP SPOTS

namespace {

struct ChargeTimes {
    double ramp_start, ramp_end, above_start, above_end, below_start, below_end, stop;   // ns
};

ChargeTimes charge_times(const ChargePlan& plan)
{
    ChargeTimes t{};
    t.ramp_start = 14.0;
    t.ramp_end = t.ramp_start + plan.ramp_ns;
    t.above_start = t.ramp_end + 3.0;
    t.above_end = t.above_start + 4.0;
    t.below_start = t.above_end + 1.0;
    t.below_end = t.below_start + 4.0;
    t.stop = t.below_end + 0.1;
    return t;
}

}  // namespace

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
    deck.text = deck::fill(decks.pad_charge, values, "decks/pad_charge.sp");
    deck.cost_ns = deck::transient_cost_ns({t.stop});
    deck.expects = {"i_before", "i_after", "charge", "power_clamp", "gnd_clamp"};
    return deck;
}

ChargeReading read_charge(const ChargePlan& plan, double vddio, const std::map<std::string, double>& values)
{
    ChargeReading reading;
    std::string missing;
    const double before = value_of(values, "i_before", missing);
    const double after = value_of(values, "i_after", missing);
    const double charge = value_of(values, "charge", missing);
    reading.power_clamp = value_of(values, "power_clamp", missing);
    reading.gnd_clamp = value_of(values, "gnd_clamp", missing);
    if (!missing.empty()) {
        reading.problem = "charge run lacks " + missing;
        return reading;
    }
    // The DC current through the tri-stated pad, taken as the mean of its two ends, is not charge
    const double leakage = 0.5 * (before + after) * plan.ramp_ns * 1e-9;
    const double swing = (plan.to_share - plan.from_share) * vddio;
    reading.capacitance = (charge - leakage) / swing;
    if (!(reading.capacitance > 0))
        reading.problem = "charge over swing gives " + number(reading.capacitance) + " F, not a positive capacitance";
    return reading;
}

// TABLES


namespace {

// Rows are placed at this share of the I-V limit: the playback sums a driver table and both clamp
// tables, whose errors between rows add. At the whole limit, the ss column's low state missed it
// by 0.52 mA at 0.15 V (ixems playback, outside CI)
constexpr double kRowShare = 0.5;

ibis::Sweep difference(const ibis::Sweep& driven, const ibis::Sweep& tri)
{
    if (driven.x != tri.x)
        throw InputError("driven and tri-stated sweeps were taken at different voltages");
    ibis::Sweep result = driven;
    for (std::size_t k = 0; k < result.y.size(); ++k)
        result.y[k] -= tri.y[k];
    return result;
}

// Rows of one table from the typ grid; rail_referenced tables look each column up at its own
// VDDIO minus the table voltage
ibis::IvTable table_of(const std::string& keyword, const std::vector<double>& voltages,
                       const std::array<const ibis::Sweep*, 3>& sweeps, const std::array<double, 3>& vddio,
                       bool rail_referenced, std::vector<std::string>& notes)
{
    std::vector<ibis::Triple> dense;
    for (double v : voltages) {
        ibis::Triple row{};
        for (int c = 0; c < 3; ++c)
            row[c] = ibis::interpolate(*sweeps[c], rail_referenced ? vddio[c] - v : v);
        dense.push_back(row);
    }
    const ibis::Placement placed = ibis::place_rows(dense_of(voltages, dense),
                                                    {kRowShare * ibis::kIvRelative, kRowShare * ibis::kIvAbsolute});
    ibis::IvTable table;
    table.keyword = keyword;
    for (std::size_t k : placed.rows) {
        table.voltage.push_back(voltages[k]);
        table.current.push_back(dense[k]);
    }
    std::ostringstream note;
    note << "[" << keyword << "] " << placed.rows.size() << " rows from " << voltages.size()
         << " sweep points; worst error between rows " << number(placed.worst.absolute * 1e3) << " mA ("
         << number(100 * placed.worst.relative) << "% of the current there, " << number(100 * placed.worst.ratio)
         << "% of its allowance, placed at " << number(100 * kRowShare) << "% of the I-V limit) at " << number(placed.worst.x) << " V in the " << ibis::column_name(placed.worst.column)
         << " column";
    notes.push_back(note.str());
    return table;
}

}  // namespace

IvResult iv_tables(const std::array<const CornerSweeps*, 3>& columns)
{
    for (const CornerSweeps* corner : columns)
        if (!corner || corner->high.x.empty() || corner->high.x != corner->low.x || corner->high.x != corner->tri.x)
            throw InputError("every column needs its high, low and tri-state sweeps at the same voltages");
    std::array<double, 3> vddio{};
    std::array<ibis::Sweep, 3> pulldown, pullup;
    std::array<const ibis::Sweep*, 3> down{}, up{}, tri{};
    for (int c = 0; c < 3; ++c) {
        vddio[c] = columns[c]->vddio;
        pulldown[c] = difference(columns[c]->low, columns[c]->tri);
        pullup[c] = difference(columns[c]->high, columns[c]->tri);
        down[c] = &pulldown[c];
        up[c] = &pullup[c];
        tri[c] = &columns[c]->tri;
    }

    // GRIDS OF THE TYP COLUMN
    const auto& sweep = columns[ibis::typ]->high.x;
    const double vt = vddio[ibis::typ];
    std::vector<double> whole = sweep, below_rail, above_rail_from_rail;
    std::vector<double> from_rail;   // VDDIO minus each sweep voltage, rising
    for (auto it = sweep.rbegin(); it != sweep.rend(); ++it)
        from_rail.push_back(vt - *it);
    for (double v : sweep)
        if (v <= vt + 1e-9)
            below_rail.push_back(v);
    for (double x : from_rail)
        if (x <= 1e-9)
            above_rail_from_rail.push_back(x);

    IvResult result;
    result.tables.push_back(table_of("Pulldown", whole, down, vddio, false, result.notes));
    result.tables.push_back(table_of("Pullup", from_rail, up, vddio, true, result.notes));
    result.tables.push_back(table_of("GND Clamp", below_rail, tri, vddio, false, result.notes));
    result.tables.push_back(table_of("POWER Clamp", above_rail_from_rail, tri, vddio, true, result.notes));
    return result;
}


double settled_level(const ibis::Model& model, ibis::Column column, bool high, double r_fixture, double v_fixture,
                     double vddio)
{
    const ibis::IvTable *pulldown = nullptr, *pullup = nullptr, *gnd = nullptr, *power = nullptr;
    for (const auto& table : model.iv) {
        if (table.keyword == "Pulldown")
            pulldown = &table;
        else if (table.keyword == "Pullup")
            pullup = &table;
        else if (table.keyword == "GND Clamp")
            gnd = &table;
        else if (table.keyword == "POWER Clamp")
            power = &table;
    }
    if (!pulldown || !pullup || !gnd || !power)
        throw InputError("model " + model.name + " lacks one of its four I-V tables");
    if (!(r_fixture > 0))
        throw InputError("a fixture needs a positive resistance");

    // Each clamp carries the tri-state current on its own side of the rail only, as the tables were split
    auto clamp = [&](const ibis::IvTable& table, double v) {
        const double i = ibis::table_current(table, column, v);
        return std::isnan(i) ? 0.0 : i;
    };
    auto excess = [&](double v) {
        const double driver = high ? ibis::table_current(*pullup, column, vddio - v) : ibis::table_current(*pulldown, column, v);
        if (std::isnan(driver))
            throw InputError("model " + model.name + ": the driver table does not reach " + number(v) + " V");
        return driver + clamp(*gnd, v) + clamp(*power, vddio - v) - (v_fixture - v) / r_fixture;
    };
    double lo = 0.0, hi = vddio;
    double f_lo = excess(lo), f_hi = excess(hi);
    if (!(f_lo <= 0 && f_hi >= 0))
        throw InputError("model " + model.name + ": the tables give no settled level between 0 V and " + number(vddio) +
                         " V into " + number(r_fixture) + " ohm to " + number(v_fixture) + " V");
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        if (excess(mid) <= 0)
            lo = mid;
        else
            hi = mid;
    }
    return 0.5 * (lo + hi);
}

// BUILD

namespace {

constexpr double kFixtureOhm = 50.0;
// ns that each V-t edge is sampled for, at pace 1. Into 50 ohm to ground at tt the rising edge
// reached 1.16 V by 6 ns and then crept to 1.431 V by 149 ns (1.368 V at 50 ns, 1.409 V at 80 ns)
// as a slow pull-up segment turned on, so the window holds the tail: 90 ns at the slowest pace
constexpr double kWindowAtPaceOne = 60.0;
constexpr double kLevelShare = 0.02;         // of VDDIO, settled level from the tables against the V-t run
constexpr double kCompAgreement = 0.20;      // C_comp by AC against charge over swing
constexpr double kRampAgreement = 0.05;      // our ramp time against ngspice's own measure

check::Figure figure(const std::string& name, double value, double limit, const std::string& unit, bool pass,
                     const std::string& detail)
{
    check::Figure f;
    f.name = name;
    f.value = value;
    f.limit = limit;
    f.unit = unit;
    f.pass = pass;
    f.detail = detail;
    return f;
}

check::Figure failed(const std::string& name, const std::string& unit, const std::string& reason)
{
    return figure(name, NAN, 0, unit, false, reason);
}

// 20% to 80% of a sampled edge, read between samples; NaN when the edge never crosses
std::pair<double, double> ramp_of(const ibis::Sweep& edge, bool rising)
{
    const double start = edge.y.front(), end = edge.y.back();
    const double v20 = start + 0.2 * (end - start), v80 = start + 0.8 * (end - start);
    auto crossing = [&](double level) {
        for (std::size_t k = 1; k < edge.y.size(); ++k) {
            const double a = edge.y[k - 1] - level, b = edge.y[k] - level;
            if ((rising && a < 0 && b >= 0) || (!rising && a > 0 && b <= 0))
                return edge.x[k - 1] + (edge.x[k] - edge.x[k - 1]) * a / (a - b);
        }
        return static_cast<double>(NAN);
    };
    return {std::fabs(v80 - v20), crossing(v80) - crossing(v20)};
}

ibis::Waveform waveform_of(const std::string& keyword, const std::array<const ibis::Sweep*, 3>& edges,
                           const ibis::Triple& v_fixture, double swing, std::vector<std::string>& notes,
                           const std::string& label)
{
    std::vector<ibis::Triple> dense;
    for (std::size_t k = 0; k < edges[0]->x.size(); ++k) {
        ibis::Triple row{};
        for (int c = 0; c < 3; ++c)
            row[c] = ibis::interpolate(*edges[c], edges[0]->x[k]);
        dense.push_back(row);
    }
    const ibis::Placement placed = ibis::place_rows(dense_of(edges[0]->x, dense), {0.0, kVtShare * swing});
    ibis::Waveform waveform;
    waveform.keyword = keyword;
    waveform.r_fixture = kFixtureOhm;
    waveform.v_fixture = v_fixture;
    for (std::size_t k : placed.rows) {
        waveform.time.push_back(edges[0]->x[k]);
        waveform.voltage.push_back(dense[k]);
    }
    std::ostringstream note;
    note << keyword << " " << label << ": " << placed.rows.size() << " points from " << edges[0]->x.size()
         << " samples; worst error between points " << number(placed.worst.absolute * 1e3) << " mV at "
         << number(placed.worst.x * 1e9) << " ns in the " << ibis::column_name(placed.worst.column) << " column";
    notes.push_back(note.str());
    return waveform;
}

std::map<std::string, int> with_pin(std::map<std::string, int> levels, const std::string& pin, int level)
{
    levels[pin] = level;
    return levels;
}


// The decks of one [[ibis]] entry, in two stages: the second needs the first's latch records
struct IbisJob {
    const config::SampleIbis* entry = nullptr;
    std::array<std::string, 3> corners;
    std::array<CellContext, 3> contexts;
    std::map<std::string, int> driven, high, tri, input;
    VtTiming timing{};
    std::array<SweepRange, 3> ranges{};
    std::string label;

    std::string name(int c, const std::string& what) const { return entry->model + "_" + corners[c] + "_" + what; }

    std::vector<deck::Deck> first(const IbisDecks& decks) const
    {
        std::vector<deck::Deck> list;
        for (int c = 0; c < 3; ++c) {
            const double vddio = vddio_of(contexts[c]);
            list.push_back(power_up_deck(decks, contexts[c], high, entry->pad, 0.0, name(c, "power_up_high")));
            list.push_back(power_up_deck(decks, contexts[c], driven, entry->pad, 0.0, name(c, "power_up_low")));
            list.push_back(power_up_deck(decks, contexts[c], tri, entry->pad, 0.0, name(c, "power_up_tri")));
            list.push_back(vt_deck(decks, contexts[c], driven, entry->data, entry->pad, kFixtureOhm, 0.0, timing,
                                   name(c, "vt_to_ground")));
            list.push_back(vt_deck(decks, contexts[c], driven, entry->data, entry->pad, kFixtureOhm, vddio, timing,
                                   name(c, "vt_to_vddio")));
        }
        list.push_back(power_up_deck(decks, contexts[0], input, entry->pad, 0.0, name(0, "power_up_input")));
        list.push_back(charge_deck(decks, contexts[0], tri, entry->pad, ChargePlan{}, name(0, "charge")));
        return list;
    }

    std::vector<deck::Deck> second(const IbisDecks& decks, const std::array<LatchLevels, 3>& at_high,
                                   const std::array<LatchLevels, 3>& at_low, const std::array<LatchLevels, 3>& at_tri,
                                   const LatchLevels& at_input) const
    {
        std::vector<deck::Deck> list;
        for (int c = 0; c < 3; ++c) {
            list.push_back(iv_deck(decks, contexts[c], high, entry->pad, at_high[c], ranges[c], name(c, "iv_high")));
            list.push_back(iv_deck(decks, contexts[c], driven, entry->pad, at_low[c], ranges[c], name(c, "iv_low")));
            list.push_back(iv_deck(decks, contexts[c], tri, entry->pad, at_tri[c], ranges[c], name(c, "iv_tri")));
            list.push_back(ac_deck(decks, contexts[c], tri, entry->pad, at_tri[c], AcBand{}, name(c, "ac")));
        }
        list.push_back(
            threshold_deck(decks, contexts[0], input, entry->pad, entry->input, at_input, name(0, "thresholds")));
        for (int c = 0; c < 3; ++c)
            for (const auto& spot : spots(c))
                list.push_back(dc_spot_deck(
                    decks, contexts[c], *spot.levels, entry->pad,
                    *std::array<const LatchLevels*, 3>{&at_high[c], &at_low[c], &at_tri[c]}[spot.sweep], spot.voltage,
                    name(c, std::string("op_") + spot.what)));
        return list;
    }

    // One operating point of each sweep at each corner, on a point of its ramped sweep: the
    // pull-up at full current, the pull-down at full current and the power clamp
    struct Spot {
        const char* what;
        int sweep;                                   // 0 high, 1 low, 2 tri-state
        const std::map<std::string, int>* levels;
        double voltage;
    };
    std::vector<Spot> spots(int c) const
    {
        const double vddio = vddio_of(contexts[c]);
        const auto points = sweep_points(ranges[c]);
        auto nearest = [&](double v) {
            return *std::min_element(points.begin(), points.end(),
                                     [&](double a, double b) { return std::fabs(a - v) < std::fabs(b - v); });
        };
        return {{"high", 0, &high, nearest(0.0)}, {"low", 1, &driven, nearest(vddio)},
                {"tri", 2, &tri, nearest(vddio + 1.0)}};
    }
};

IbisJob make_job(const Setup& setup, const Options& options, const config::SampleIbis& entry)
{
    IbisJob job;
    job.entry = &entry;
    job.corners = {entry.typ, entry.min, entry.max};
    double widest_pace = 0;
    for (int c = 0; c < 3; ++c) {
        job.contexts[c] = context_for(setup, options, entry.cell, job.corners[c]);
        widest_pace = std::max(widest_pace, job.contexts[c].corner->pace);
        job.ranges[c] = iv_range(vddio_of(job.contexts[c]), kIvStep);
    }
    const config::Cell& cell = *job.contexts[0].cell;
    job.driven = with_pin(cell.levels(entry.mode), entry.data, 0);
    job.high = with_pin(job.driven, entry.data, 1);
    job.tri = with_pin(cell.levels(entry.tri_state_mode), entry.data, 0);
    job.input = with_pin(cell.levels(entry.input_mode), entry.data, 0);
    job.timing = vt_timing(widest_pace, kWindowAtPaceOne * widest_pace);
    job.label = entry.cell + "/" + entry.model;
    return job;
}

IbisDecks read_ibis_decks(const Options& options)
{
    IbisDecks decks;
    decks.power_up = deck::read_template((fs::path(options.decks) / "power_up.sp").string());
    decks.iv_sweep = deck::read_template((fs::path(options.decks) / "iv_sweep.sp").string());
    decks.dc_point = deck::read_template((fs::path(options.decks) / "dc_point.sp").string());
    decks.pad_ac = deck::read_template((fs::path(options.decks) / "pad_ac.sp").string());
    decks.vt_fixture = deck::read_template((fs::path(options.decks) / "vt_fixture.sp").string());
    decks.pad_charge = deck::read_template((fs::path(options.decks) / "pad_charge.sp").string());
    return decks;
}

}  // namespace

std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_ibis_decks(const Setup& setup,
                                                                                       const Options& options)
{
    std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> by_column;
    if (setup.sample.ibis.empty())
        return by_column;
    const IbisDecks decks = read_ibis_decks(options);
    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        // The second stage costs the same whatever its latch records hold
        std::array<LatchLevels, 3> none;
        for (const auto& stage : {job.first(decks), job.second(decks, none, none, none, {})})
            for (const auto& d : stage)
                for (int c = 0; c < 3; ++c)
                    if (d.name.rfind(job.name(c, ""), 0) == 0)
                        by_column[job.corners[c]][entry.cell].push_back(d);
    }
    return by_column;
}

// One corner's decks of every [[ibis]] entry, into the cache, so that the corners of a model can
// run as processes side by side; a later ixems ibis without --corner writes the file from the cache
Setup prepare_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    if (setup.sample.ibis.empty())
        throw InputError(options.sample + ": no [[ibis]] entry");
    out << "cache " << engine::default_cache_path() << "\n";
    return setup;
}

ColumnSweeps column_sweeps(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                           const std::string& corner, engine::Cache& cache, std::ostream& out)
{
    const IbisJob job = make_job(setup, options, entry);
    int c = 0;
    while (c < 3 && job.corners[c] != corner)
        ++c;
    if (c == 3)
        throw InputError("corner " + corner + " is no column of " + job.label);
    const IbisDecks decks = read_ibis_decks(options);
    const std::array<std::string, 3> states{"high", "low", "tri"};
    const std::array<const std::map<std::string, int>*, 3> levels{&job.high, &job.driven, &job.tri};

    ColumnSweeps result;
    std::vector<deck::Deck> records;
    for (int s = 0; s < 3; ++s)
        records.push_back(power_up_deck(decks, job.contexts[c], *levels[s], entry.pad, 0.0, job.name(c, "power_up_" + states[s])));
    const auto recorded = run_longest_first(records, options, cache, job.label + " at " + corner + " power-up", out);
    std::vector<deck::Deck> sweeps;
    std::array<LatchLevels, 3> latches;
    for (int s = 0; s < 3; ++s) {
        if (!recorded[s].ok) {
            result.problem = records[s].name + ": " + recorded[s].message;
            return result;
        }
        latches[s] = read_latches(job.contexts[c], recorded[s].values);
        sweeps.push_back(iv_deck(decks, job.contexts[c], *levels[s], entry.pad, latches[s], job.ranges[c],
                                 job.name(c, "iv_" + states[s])));
    }
    const auto swept = run_longest_first(sweeps, options, cache, job.label + " at " + corner + " I-V", out);
    result.sweeps.vddio = vddio_of(job.contexts[c]);
    const std::array<ibis::Sweep*, 3> targets{&result.sweeps.high, &result.sweeps.low, &result.sweeps.tri};
    for (int s = 0; s < 3; ++s) {
        if (!swept[s].ok) {
            result.problem = sweeps[s].name + ": " + swept[s].message;
            return result;
        }
        SweepReading reading = read_iv(job.contexts[c], job.ranges[c], latches[s], swept[s].values);
        if (!reading.problem.empty()) {
            result.problem = sweeps[s].name + ": " + reading.problem;
            return result;
        }
        *targets[s] = reading.sweep;
    }
    return result;
}

int run_ibis_corner(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options);
    std::size_t failures = 0, columns = 0;
    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        for (int c = 0; c < 3; ++c) {
            if (job.corners[c] != options.only_corner)
                continue;
            ++columns;
            const std::string prefix = job.name(c, "");
            auto mine = [&](std::vector<deck::Deck> list) {
                list.erase(std::remove_if(list.begin(), list.end(),
                                          [&](const deck::Deck& d) { return d.name.rfind(prefix, 0) != 0; }),
                           list.end());
                return list;
            };
            auto failed_of = [&](const std::vector<deck::Deck>& list, const std::vector<engine::Outcome>& run,
                                 std::map<std::string, engine::Outcome>& outcome) {
                for (std::size_t k = 0; k < list.size(); ++k) {
                    outcome[list[k].name] = run[k];
                    if (!run[k].ok) {
                        ++failures;
                        out << "failed: " << list[k].name << ": " << run[k].message << "\n";
                    }
                }
            };
            std::map<std::string, engine::Outcome> outcome;
            const auto first = mine(job.first(decks));
            failed_of(first, run_longest_first(first, options, cache, job.label + " at " + job.corners[c] + " stage 1", out),
                      outcome);
            std::array<LatchLevels, 3> at_high, at_low, at_tri;
            LatchLevels at_input;
            try {
                auto record = [&](const std::string& what) {
                    const engine::Outcome& o = outcome.at(job.name(c, what));
                    if (!o.ok)
                        throw InputError("no power-up record " + job.name(c, what));
                    return read_latches(job.contexts[c], o.values);
                };
                at_high[c] = record("power_up_high");
                at_low[c] = record("power_up_low");
                at_tri[c] = record("power_up_tri");
                if (c == 0)
                    at_input = record("power_up_input");
            } catch (const InputError& error) {
                out << "left out: the second stage at " << job.corners[c] << ": " << error.what() << "\n";
                ++failures;
                continue;
            }
            const auto second = mine(job.second(decks, at_high, at_low, at_tri, at_input));
            failed_of(second,
                      run_longest_first(second, options, cache, job.label + " at " + job.corners[c] + " stage 2", out),
                      outcome);
        }
    }
    if (columns == 0)
        throw InputError("corner " + options.only_corner + " is no column of an [[ibis]] entry of " + options.sample);
    out << "ibis decks at " << options.only_corner << ": " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}

int build_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options);
    const AcBand band;
    const ChargePlan charge_plan;

    std::vector<check::Figure> figures;
    std::map<std::string, std::vector<ibis::Model>> models_of;   // by cell
    std::map<std::string, std::vector<std::string>> notes_of;

    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        const auto& corners = job.corners;
        const auto& contexts = job.contexts;
        const auto& timing = job.timing;
        const auto& label = job.label;
        auto name = [&](int c, const std::string& what) { return job.name(c, what); };

        // STAGE 1: POWER-UP RECORDS, V-T, CHARGE
        const std::vector<deck::Deck> first = job.first(decks);
        const auto first_run = run_longest_first(first, options, cache, label + " stage 1", out);
        std::map<std::string, engine::Outcome> outcome;
        for (std::size_t k = 0; k < first.size(); ++k)
            outcome[first[k].name] = first_run[k];

        std::vector<std::string> problems;
        auto values = [&](const std::string& deck_name) -> const std::map<std::string, double>* {
            const engine::Outcome& o = outcome.at(deck_name);
            if (!o.ok) {
                problems.push_back(deck_name + ": " + o.message);
                return nullptr;
            }
            return &o.values;
        };
        auto record = [&](int c, const std::string& what) {
            const auto* found = values(name(c, what));
            return found ? read_latches(contexts[c], *found) : LatchLevels{};
        };

        // STAGE 2: SWEEPS AND AC FROM THE RECORDS
        std::array<LatchLevels, 3> at_high, at_low, at_tri;
        for (int c = 0; c < 3; ++c) {
            at_high[c] = record(c, "power_up_high");
            at_low[c] = record(c, "power_up_low");
            at_tri[c] = record(c, "power_up_tri");
        }
        const LatchLevels at_input = record(0, "power_up_input");
        if (!problems.empty()) {
            for (const auto& problem : problems)
                figures.push_back(failed(label + "/power_up", "runs failed", problem));
            out << "left out: " << label << ": a power-up record failed\n";
            continue;
        }
        const std::vector<deck::Deck> second = job.second(decks, at_high, at_low, at_tri, at_input);
        const auto& ranges = job.ranges;
        const auto second_run = run_longest_first(second, options, cache, label + " stage 2", out);
        for (std::size_t k = 0; k < second.size(); ++k)
            outcome[second[k].name] = second_run[k];

        // READINGS
        std::array<CornerSweeps, 3> sweeps;
        std::array<VtReading, 3> to_ground, to_vddio;
        std::array<CompReading, 3> comp;
        for (int c = 0; c < 3; ++c) {
            const double vddio = vddio_of(contexts[c]);
            sweeps[c].vddio = vddio;
            for (auto [what, target, latches] :
                 {std::tuple<const char*, ibis::Sweep*, const LatchLevels*>{"iv_high", &sweeps[c].high, &at_high[c]},
                  {"iv_low", &sweeps[c].low, &at_low[c]},
                  {"iv_tri", &sweeps[c].tri, &at_tri[c]}}) {
                if (const auto* found = values(name(c, what))) {
                    SweepReading reading = read_iv(contexts[c], ranges[c], *latches, *found);
                    if (!reading.problem.empty())
                        problems.push_back(name(c, what) + ": " + reading.problem);
                    *target = reading.sweep;
                    notes_of[entry.cell].push_back(entry.model + " " + name(c, what) + ": the ramp's two directions lie at most " +
                                                   number(1e3 * reading.widest) + " mA apart, at " +
                                                   number(reading.widest_at) + " V");
                }
            }
            for (auto [what, target] : {std::pair<const char*, VtReading*>{"vt_to_ground", &to_ground[c]},
                                        {"vt_to_vddio", &to_vddio[c]}}) {
                if (const auto* found = values(name(c, what))) {
                    *target = read_vt(timing, vddio, *found);
                    if (!target->problem.empty())
                        problems.push_back(name(c, what) + ": " + target->problem);
                }
            }
            if (const auto* found = values(name(c, "ac"))) {
                comp[c] = read_c_comp(band, *found);
                if (!comp[c].problem.empty())
                    problems.push_back(name(c, "ac") + ": " + comp[c].problem);
            }
        }
        ChargeReading charge;
        if (const auto* found = values(name(0, "charge"))) {
            charge = read_charge(charge_plan, vddio_of(contexts[0]), *found);
            if (!charge.problem.empty())
                problems.push_back(name(0, "charge") + ": " + charge.problem);
        }
        double vinh = NAN, vinl = NAN;
        if (const auto* found = values(name(0, "thresholds"))) {
            vinh = found->at("vinh");
            vinl = found->at("vinl");
        }
        if (!problems.empty()) {
            for (const auto& problem : problems)
                figures.push_back(failed(label + "/runs", "runs failed", problem));
            out << "left out: " << label << ": " << problems.size() << " runs failed\n";
            continue;
        }

        // MODEL
        ibis::Model model;
        model.name = entry.model;
        model.vinl = vinl;
        model.vinh = vinh;
        model.vmeas = 0.5 * vddio_of(contexts[0]);
        model.cref = 0;
        model.rref = kFixtureOhm;
        model.vref = 0;
        std::vector<std::string>& notes = notes_of[entry.cell];
        for (int c = 0; c < 3; ++c) {
            model.c_comp[c] = comp[c].c_comp;
            model.voltage_range[c] = vddio_of(contexts[c]);
            model.temperature_range[c] = contexts[c].corner->temp_c;
        }
        try {
            IvResult iv = iv_tables({&sweeps[0], &sweeps[1], &sweeps[2]});
            model.iv = iv.tables;
            for (const auto& note : iv.notes)
                notes.push_back(entry.model + " " + note);

            ibis::Triple ground{0, 0, 0}, rail{};
            for (int c = 0; c < 3; ++c)
                rail[c] = vddio_of(contexts[c]);
            const double swing = vddio_of(contexts[0]);
            model.waveforms.push_back(waveform_of("Rising Waveform",
                                                  {&to_ground[0].rising, &to_ground[1].rising, &to_ground[2].rising},
                                                  ground, swing, notes, "to ground"));
            model.waveforms.push_back(waveform_of("Rising Waveform",
                                                  {&to_vddio[0].rising, &to_vddio[1].rising, &to_vddio[2].rising},
                                                  rail, swing, notes, "to VDDIO"));
            model.waveforms.push_back(waveform_of("Falling Waveform",
                                                  {&to_ground[0].falling, &to_ground[1].falling, &to_ground[2].falling},
                                                  ground, swing, notes, "to ground"));
            model.waveforms.push_back(waveform_of("Falling Waveform",
                                                  {&to_vddio[0].falling, &to_vddio[1].falling, &to_vddio[2].falling},
                                                  rail, swing, notes, "to VDDIO"));

            // The rising ramp is read into the fixture to ground and the falling one into the fixture
            // to VDDIO, so that the driver works against its load on each edge
            for (int c = 0; c < 3; ++c) {
                const auto [dv_rise, dt_rise] = ramp_of(to_ground[c].rising, true);
                const auto [dv_fall, dt_fall] = ramp_of(to_vddio[c].falling, false);
                model.ramp.dv_rise[c] = dv_rise;
                model.ramp.dt_rise[c] = dt_rise;
                model.ramp.dv_fall[c] = dv_fall;
                model.ramp.dt_fall[c] = dt_fall;
                for (auto [edge, ours, theirs] :
                     {std::tuple<const char*, double, double>{"rise", dt_rise, to_ground[c].rise_20_80},
                      {"fall", dt_fall, to_vddio[c].fall_80_20}}) {
                    const double error = std::fabs(ours - theirs) / theirs;
                    figures.push_back(figure(label + "/" + corners[c] + "/ramp_" + edge, 100 * error,
                                             100 * kRampAgreement, "%", error <= kRampAgreement,
                                             "20% to 80% in " + number(ours * 1e12) + " ps from the sampled waveform, " +
                                                 number(theirs * 1e12) + " ps by ngspice's own measure"));
                }
            }
        } catch (const InputError& error) {
            figures.push_back(failed(label + "/tables", "tables", error.what()));
            out << "left out: " << label << ": " << error.what() << "\n";
            continue;
        }

        // SECOND FIGURES
        // Settled levels that the written driver and clamp tables give into each fixture, against
        // the V-t runs; a pull-up table referenced to ground instead of VDDIO misses by volts
        for (int c = 0; c < 3; ++c) {
            const double vddio = vddio_of(contexts[c]);
            const auto column = static_cast<ibis::Column>(c);
            for (auto [what, high_side, v_fixture, measured] :
                 {std::tuple<const char*, bool, double, double>{"pullup_into_50_to_ground", true, 0.0,
                                                                 to_ground[c].rising.y.back()},
                  {"pulldown_into_50_to_vddio", false, vddio, to_vddio[c].falling.y.back()}}) {
                const std::string figure_name = label + "/" + corners[c] + "/" + what;
                try {
                    const double level = settled_level(model, column, high_side, kFixtureOhm, v_fixture, vddio);
                    const double error = std::fabs(level - measured);
                    figures.push_back(figure(figure_name, 1e3 * error, 1e3 * kLevelShare * vddio, "mV",
                                             error <= kLevelShare * vddio,
                                             "tables give " + number(level) + " V, the V-t run settled at " +
                                                 number(measured) + " V"));
                } catch (const InputError& error) {
                    figures.push_back(failed(figure_name, "mV", error.what()));
                }
            }
            notes.push_back(entry.model + " at " + corners[c] + ": VDDIO current peak " +
                            number(1e3 * std::max(to_ground[c].vddio_peak, to_vddio[c].vddio_peak)) +
                            " mA over the four V-t edges");
        }
        for (auto [what, table, v, measured] :
             {std::tuple<const char*, const char*, double, double>{"gnd_clamp", "GND Clamp", charge_plan.below,
                                                                    charge.gnd_clamp},
              {"power_clamp", "POWER Clamp", -charge_plan.above_rail, charge.power_clamp}}) {
            const ibis::IvTable* found = nullptr;
            for (const auto& t : model.iv)
                if (t.keyword == table)
                    found = &t;
            const double ours = ibis::table_current(*found, ibis::typ, v);
            const double error = std::fabs(ours - measured);
            const double allowed = std::max(ibis::kIvRelative * std::fabs(measured), ibis::kIvAbsolute);
            figures.push_back(figure(label + "/" + corners[0] + "/" + what, 1e3 * error, 1e3 * allowed, "mA",
                                     error <= allowed,
                                     "table gives " + number(1e3 * ours) + " mA at " + number(v) +
                                         " V, a held transient " + number(1e3 * measured) + " mA"));
        }
        for (int c = 0; c < 3; ++c) {
            for (const auto& spot : job.spots(c)) {
                const std::string figure_name = label + "/" + corners[c] + "/sweep_against_op_" + spot.what;
                const ibis::Sweep& held = *std::array<const ibis::Sweep*, 3>{&sweeps[c].high, &sweeps[c].low,
                                                                             &sweeps[c].tri}[spot.sweep];
                const auto* found = values(name(c, std::string("op_") + spot.what));
                if (!found) {
                    figures.push_back(failed(figure_name, "mA", problems.back()));
                    continue;
                }
                const double op = found->at("ipad");
                const double ours = ibis::interpolate(held, spot.voltage);
                const double error = std::fabs(ours - op);
                const double allowed = std::max(kSpotRelative * std::fabs(op), kSpotAbsolute);
                figures.push_back(figure(figure_name, 1e3 * error, 1e3 * allowed, "mA", error <= allowed,
                                         "ramped sweep " + number(1e3 * ours) + " mA at " + number(spot.voltage) +
                                             " V, an operating point " + number(1e3 * op) + " mA"));
            }
        }
        const double comp_error = std::fabs(model.c_comp[0] - charge.capacitance) / charge.capacitance;
        figures.push_back(figure(label + "/" + corners[0] + "/c_comp", 100 * comp_error, 100 * kCompAgreement, "%",
                                 comp_error <= kCompAgreement,
                                 "AC " + number(model.c_comp[0] * 1e12) + " pF (capacitive from " +
                                     number(band.band_start) + " Hz to " + number(comp[0].band_top) + " Hz), charge over swing " +
                                     number(charge.capacitance * 1e12) + " pF"));
        models_of[entry.cell].push_back(model);
    }

    // FILES
    for (const auto& [cell_name, models] : models_of) {
        const config::Cell& cell = setup.cells.cell(cell_name);
        const config::SampleIbis* first = nullptr;
        for (const auto& entry : setup.sample.ibis)
            if (entry.cell == cell_name && !first)
                first = &entry;
        ibis::File file;
        file.file_name = cell_name + ".ibs";
        file.source = "ixems ibis --sample " + options.sample + ", ngspice on the extracted netlist";
        file.notes = notes_of[cell_name];
        ibis::Component component;
        component.name = cell_name;
        component.manufacturer = "SkyWater sky130_fd_io, characterised by IXEMS";
        component.r_pkg = {first->r_pkg_ohm, first->r_pkg_ohm, first->r_pkg_ohm};
        component.l_pkg = {first->l_pkg_nh * 1e-9, first->l_pkg_nh * 1e-9, first->l_pkg_nh * 1e-9};
        component.c_pkg = {first->c_pkg_pf * 1e-12, first->c_pkg_pf * 1e-12, first->c_pkg_pf * 1e-12};
        component.pins.push_back({first->pad, first->pad, models.front().name});
        for (const auto& supply : cell.supplies)
            component.pins.push_back({supply.pin, supply.pin, supply.rail == "ground" ? "GND" : "POWER"});
        file.components.push_back(component);
        file.models = models;
        const fs::path path = fs::path(options.build) / "ibis" / file.file_name;
        write_checked(path, ibis::write_ibs(file));
        out << "wrote " << path.string() << "\n";
        for (const auto& note : file.notes)
            out << "  " << note << "\n";
    }

    const auto failures =
        check::report_figures(figures, (fs::path(options.build) / "check" / "ibis.json").string(), "ibis", out);
    return failures == 0 && !models_of.empty() ? 0 : 1;
}

}  // namespace ixems::flow
