#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "deck/template.hpp"
#include "ibis/playback_decks.hpp"
#include "engine/pool.hpp"
#include "engine/results.hpp"
#include "ibis/playback.hpp"

using namespace ixems::ibis;
using namespace ixems::test;
using ixems::InputError;
using ixems::deck::spice_number;
namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 3.3, kRup = 40.0, kRdown = 30.0, kC = 5e-12;
constexpr double kRiseAt = 2e-9, kFallAt = 12e-9, kDelay = 0.5e-9, kSwitch = 1e-9, kWindow = 6e-9, kSample = 10e-12;

IvTable line_table(const std::string& keyword, std::vector<double> voltage, double slope)
{
    IvTable table;
    table.keyword = keyword;
    table.voltage = voltage;
    for (double v : voltage)
        table.current.push_back({slope * v, slope * v, slope * v});
    return table;
}

// A linear buffer: Ku/40 ohm to VDD and Kd/30 ohm to ground and 5 pF at PAD, no clamp current.
// Its I-V tables are exact with two rows.
Model linear_model()
{
    Model model;
    model.name = "linear";
    model.c_comp = {kC, kC, kC};
    model.voltage_range = {kVdd, kVdd, kVdd};
    model.iv.push_back(line_table("Pulldown", {-kVdd, 2 * kVdd}, 1.0 / kRdown));
    model.iv.push_back(line_table("Pullup", {-kVdd, 2 * kVdd}, -1.0 / kRup));   // against VDD minus PAD
    model.iv.push_back(line_table("GND Clamp", {-kVdd, kVdd}, 0.0));
    model.iv.push_back(line_table("POWER Clamp", {-kVdd, 0.0}, 0.0));
    return model;
}

// The same buffer written directly, its switches ramping over 1 ns from 0.5 ns after each input crossing
std::string direct_subcircuit()
{
    auto ramp = [](double from, double to) {
        const double rise = kRiseAt + kDelay, fall = kFallAt + kDelay;
        return "pwl(0 " + spice_number(from) + " " + spice_number(rise) + " " + spice_number(from) + " " +
               spice_number(rise + kSwitch) + " " + spice_number(to) + " " + spice_number(fall) + " " +
               spice_number(to) + " " + spice_number(fall + kSwitch) + " " + spice_number(from) + ")";
    };
    return ".subckt direct pad vdd gnd\nvku ku gnd " + ramp(0, 1) + "\nvkd kd gnd " + ramp(1, 0) +
           "\nbup pad vdd i = v(ku) * (v(pad) - v(vdd)) / " + spice_number(kRup) +
           "\nbdown pad gnd i = v(kd) * v(pad) / " + spice_number(kRdown) + "\nc1 pad gnd " + spice_number(kC) +
           "\n.ends direct\n";
}

std::map<std::string, double> run(const std::string& label, const std::string& text,
                                   const std::vector<std::string>& expects)
{
    const fs::path folder = fresh_folder(label);
    std::ofstream(folder / "deck.sp") << text;
    std::ofstream(folder / ".spiceinit") << ixems::engine::kSpiceinit;
    const std::string command = "cd '" + folder.string() + "' && ngspice -b deck.sp > deck.log 2>&1";
    EXPECT_EQ(std::system(command.c_str()), 0) << read_text(folder / "deck.log");
    const auto parsed = ixems::engine::parse_results(read_text(folder / "deck.log"), expects);
    EXPECT_TRUE(parsed.problems.empty()) << (parsed.problems.empty() ? "" : parsed.problems.front());
    return parsed.values;
}

// Both fixtures in one deck, PAD sampled from each input crossing
std::map<std::string, Waveform> fixture_waveforms()
{
    std::ostringstream deck;
    std::vector<std::string> expects;
    deck << "* linear buffer into its fixtures\n" << direct_subcircuit() << "vvdd vdd 0 " << kVdd << "\n"
         << "xground a vdd 0 direct\nrground a 0 50\nxrail b vdd 0 direct\nrrail b vdd 50\n"
         << ".option reltol=1e-5\n.control\ntran 1p 20n 0 2p\n";
    const long count = std::lround(kWindow / kSample);
    for (const auto& [edge, at] : {std::pair<std::string, double>{"r", kRiseAt}, {"f", kFallAt}})
        for (const char* node : {"a", "b"})
            for (long k = 0; k <= count; ++k) {
                const std::string name = edge + node + std::to_string(k);
                deck << "meas tran " << name << " find v(" << node << ") at=" << spice_number(at + k * kSample) << "\n";
                expects.push_back(name);
            }
    deck << "quit\n.endc\n.end\n";
    const auto values = run("playback_fixtures", deck.str(), expects);

    std::map<std::string, Waveform> waves;
    for (const auto& [edge, keyword] : {std::pair<std::string, std::string>{"r", "Rising Waveform"}, {"f", "Falling Waveform"}})
        for (const auto& [node, rail] : {std::pair<std::string, double>{"a", 0.0}, {"b", kVdd}}) {
            Waveform wave;
            wave.keyword = keyword;
            wave.r_fixture = 50.0;
            wave.v_fixture = {rail, rail, rail};
            for (long k = 0; k <= count; ++k) {
                const double v = values.at(edge + node + std::to_string(k));
                wave.time.push_back(k * kSample);
                wave.voltage.push_back({v, v, v});
            }
            waves[edge + node] = wave;
        }
    return waves;
}

}  // namespace

TEST(IbisPlayback, SwitchingOfALinearBufferIsItsRamp)
{
    const auto waves = fixture_waveforms();
    const Model model = linear_model();
    const Switching rise = solve_switching(model, typ, waves.at("ra"), waves.at("rb"), kSample);
    // Ku ramps 0 to 1 over a nanosecond from 0.5 ns and Kd 1 to 0
    for (double t : {0.0, 0.25e-9, 0.75e-9, 1.0e-9, 1.25e-9, 3e-9}) {
        const std::size_t k = static_cast<std::size_t>(std::lround(t / kSample));
        const double share = std::clamp((t - kDelay) / kSwitch, 0.0, 1.0);
        EXPECT_NEAR(rise.ku.at(k), share, 2e-3) << t;
        EXPECT_NEAR(rise.kd.at(k), 1 - share, 2e-3) << t;
    }
    const Switching fall = solve_switching(model, typ, waves.at("fa"), waves.at("fb"), kSample);
    EXPECT_NEAR(fall.ku.at(100), 0.5, 2e-3);
    EXPECT_NEAR(fall.kd.at(100), 0.5, 2e-3);
}

// The playback of the written tables and the solved Ku and Kd into an unseen load (33 ohm, a
// 50 ohm line of 0.5 ns, 5 pF), against the direct buffer into the same load: the 20%, 50% and
// 80% crossings at the far end agree to 0.1% of their time from the input crossing
TEST(IbisPlayback, LinearBufferPlaysBackItsDirectRun)
{
    const auto waves = fixture_waveforms();
    const Model model = linear_model();
    const Switching rise = solve_switching(model, typ, waves.at("ra"), waves.at("rb"), kSample);
    const Switching fall = solve_switching(model, typ, waves.at("fa"), waves.at("fb"), kSample);
    const std::string played = playback_subcircuit(model, typ, rise, fall, {kRiseAt, kFallAt}, "played");
    EXPECT_TRUE(has(played, "ccomp pad gnd 5e-12")) << played;

    std::ostringstream deck;
    std::vector<std::string> expects;
    deck << "* linear buffer and its playback into the unseen load\n" << direct_subcircuit() << played
         << "vvdd vdd 0 " << kVdd << "\n";
    for (const std::string which : {"direct", "played"})
        deck << "x" << which << " " << which << "_pad vdd 0 " << which << "\n"
             << "rs" << which << " " << which << "_pad " << which << "_near 33\n"
             << "t" << which << " " << which << "_near 0 " << which << "_far 0 z0=50 td=0.5n\n"
             << "cl" << which << " " << which << "_far 0 5p\n";
    deck << ".option reltol=1e-5\n.control\ntran 1p 22n 0 2p\n";
    for (const std::string which : {"direct", "played"})
        for (const auto& [share, tag] : {std::pair<double, std::string>{0.2, "20"}, {0.5, "50"}, {0.8, "80"}}) {
            const std::string level = spice_number(share * kVdd);
            deck << "meas tran " << which << "_rise" << tag << " when v(" << which << "_far)=" << level << " rise=1\n"
                 << "meas tran " << which << "_fall" << tag << " when v(" << which << "_far)=" << level << " fall=1\n";
            expects.push_back(which + "_rise" + tag);
            expects.push_back(which + "_fall" + tag);
        }
    deck << "quit\n.endc\n.end\n";
    const auto values = run("playback_load", deck.str(), expects);
    for (const std::string edge : {"rise", "fall"})
        for (const std::string tag : {"20", "50", "80"}) {
            const double from = edge == "rise" ? kRiseAt : kFallAt;
            const double direct = values.at("direct_" + edge + tag) - from;
            const double played_time = values.at("played_" + edge + tag) - from;
            EXPECT_NEAR(played_time, direct, 1e-3 * direct) << edge << " " << tag << "%";
        }
}

// The playback deck of the flow on the linear buffer: each driver state held at DC gives the hand
// current into PAD, (V - VDD) / 40 ohm high, V / 30 ohm low and none tri-stated, and the crossings
// into the unseen load are measured
TEST(IbisPlayback, DeckHoldsEachStateAtTheHandCurrent)
{
    Model model = linear_model();
    const auto waves = fixture_waveforms();
    for (const char* name : {"ra", "rb", "fa", "fb"})
        model.waveforms.push_back(waves.at(name));
    const ixems::ibis::PlaybackDecks decks{"", ixems::deck::read_template(kSource + "/decks/playback.sp")};
    const auto timing = ixems::ibis::load_timing(0.5);
    const std::vector<double> points{-1.0, 0.0, 1.0, 2.0};
    const auto pair = ixems::ibis::playback_decks(decks, model, typ, timing, points, "linear_playback");
    const auto values = run("playback_dc", pair.dc.text, pair.dc.expects);
    for (std::size_t k = 0; k < points.size(); ++k) {
        const double v = points[k];
        // the tables are written with seven digits
        EXPECT_NEAR(values.at("dc_high_" + std::to_string(k)), (v - kVdd) / kRup, 1e-6 * std::fabs(v - kVdd) / kRup) << v;
        EXPECT_NEAR(values.at("dc_low_" + std::to_string(k)), v / kRdown, 1e-6 * std::fabs(v) / kRdown + 1e-12) << v;
        EXPECT_NEAR(values.at("dc_tri_" + std::to_string(k)), 0.0, 1e-9) << v;
    }
    const auto crossings = run("playback_crossings", pair.load.text, pair.load.expects);
    EXPECT_GT(crossings.at("fall_80"), crossings.at("rise_80"));
    EXPECT_THROW(ixems::ibis::playback_decks(decks, model, typ, timing, {1.0}, "one"), InputError);
    EXPECT_THROW(ixems::ibis::playback_decks(decks, model, typ, timing, {1.0, 0.0}, "falling"), InputError);
}

TEST(IbisPlayback, FixturesThatGiveOneEquationFail)
{
    const Model model = linear_model();
    Waveform wave;
    wave.keyword = "Rising Waveform";
    wave.v_fixture = {0, 0, 0};
    wave.time = {0, 1e-9, 2e-9};
    wave.voltage = {{0, 0, 0}, {1, 1, 1}, {2, 2, 2}};
    // The same fixture twice: the two equations are one
    EXPECT_TRUE(has(error_of([&] { solve_switching(model, typ, wave, wave, 1e-10); }), "no independent equations"));
    Waveform falling = wave;
    falling.keyword = "Falling Waveform";
    EXPECT_TRUE(has(error_of([&] { solve_switching(model, typ, wave, falling, 1e-10); }), "two waveforms of one edge"));
    Model without = model;
    without.iv.pop_back();
    Waveform rail = wave;
    rail.v_fixture = {kVdd, kVdd, kVdd};
    EXPECT_TRUE(has(error_of([&] { solve_switching(without, typ, wave, rail, 1e-10); }), "no [POWER Clamp]"));
}

// A column whose corner swept a narrower range holds NA at the table's ends; its pwl starts and
// ends at its own values, held flat beyond them
TEST(IbisPlayback, ColumnWithNaEndsHoldsItsOwnEnds)
{
    Model model = linear_model();
    IvTable& pulldown = model.iv.at(0);
    pulldown.voltage = {-3.3, -3.0, 0.0, 6.0, 6.6};
    pulldown.current = {{-0.11, NAN, -0.11}, {-0.1, -0.1, -0.1}, {0, 0, 0}, {0.2, 0.2, 0.2}, {0.22, NAN, 0.22}};
    Switching edge;
    edge.time = {0, 1e-9};
    edge.ku = {0, 1};
    edge.kd = {1, 0};
    Switching fall = edge;
    fall.ku = {1, 0};
    fall.kd = {0, 1};
    const std::string text = playback_subcircuit(model, min, edge, fall, {2e-9, 12e-9}, "m");
    EXPECT_TRUE(has(text, "pwl(v(pad), -93, -0.1, -3, -0.1, 0, 0, 6, 0.2, 96, 0.2)")) << text;
    pulldown.current[1][min] = NAN;
    pulldown.current[2][min] = NAN;
    pulldown.current[3][min] = NAN;
    EXPECT_TRUE(has(error_of([&] { playback_subcircuit(model, min, edge, fall, {2e-9, 12e-9}, "m"); }),
                    "fewer than two values"));
}
