#include <gtest/gtest.h>

#include "deck_text.hpp"
#include "kit_setup.hpp"
#include "simulate.hpp"
#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "config/sample.hpp"
#include "check/liberty.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/points.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using ixems::InputError;
using namespace ixems::liberty;
using ixems::check::required_arc;
using ixems::config::read_sample;
using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/flow/";
const std::vector<std::string> kPorts = {"PAD", "OUT", "OE_N", "VDDIO", "VSSIO"};

ArcSpec disable_arc()
{
    ArcSpec arc;
    arc.cell = kCell;
    arc.name = "oe_pad_disable";
    arc.mode = "tri_state";
    arc.input_pin = "OE_N";
    arc.output_pin = "PAD";
    arc.data_pin = "OUT";
    arc.timing_type = "three_state_disable";
    arc.timing_sense = "positive_unate";
    arc.when = "DM[2] & DM[1] & !DM[0] & !SLOW";
    return arc;
}

// The measures of one point, as the engine would have parsed them
std::map<std::string, double> release_values(double drive_rise, double early_rise, double rest_rise, double drive_fall,
                                             double early_fall, double rest_fall)
{
    return {{"p0_drive_rise", drive_rise}, {"p0_drive_early_rise", early_rise}, {"p0_rest_rise", rest_rise},
            {"p0_drive_fall", drive_fall}, {"p0_drive_early_fall", early_fall}, {"p0_rest_fall", rest_fall}};
}

// One point of the behavioural driver, whose current falls to floor_share of its driven value
struct ReleaseRun {
    PointReading reading;
    std::string log;
};

ReleaseRun run_release(double floor_share, double slew, const std::string& label)
{
    const fs::path folder = fresh_folder(label);
    std::string netlist = read_text(kCases + "release_driver.spice");
    const std::string param = ".param floor_share=0\n";
    EXPECT_TRUE(has(netlist, param));
    netlist.replace(netlist.find(param), param.size(), ".param floor_share=" + std::to_string(floor_share) + "\n");
    std::ofstream(folder / "driver.spice") << netlist;

    auto setup = kit_setup("tt", kPorts, (folder / "driver.spice").string());
    setup->corners.model_file = kCases + "no_models.lib";
    const ArcSpec arc = disable_arc();
    const Point point{slew, 0.01};
    const ixems::deck::Deck deck = disable_deck(setup->context, arc, {point}, label);
    const PointRun run = simulate(folder, deck.text, deck.expects);

    ixems::engine::Outcome outcome;
    outcome.deck = deck.name;
    outcome.values = run.parsed.values;
    outcome.ok = run.status == 0 && run.parsed.problems.empty();
    for (const auto& problem : run.parsed.problems)
        outcome.message += (outcome.message.empty() ? "" : "; ") + problem;
    return {read_points(setup->context, arc, {PointDeck{deck, {point}}}, {outcome}, {}), run.log};
}

}  // namespace

// TIMING

TEST(FlowDisable, EventsComeInOrderAndEachReleaseFollowsItsEnable)
{
    const DisableTiming timing = disable_timing({0.01, 1.5}, 1.5);
    ASSERT_EQ(timing.events.size(), 2u);
    double last = 0;
    for (std::size_t k = 0; k < 2; ++k) {
        const double ramp = (k == 0 ? 0.01 : 1.5) / 0.6;
        EXPECT_DOUBLE_EQ(timing.walk.first_edge[k], timing.events[k][0].disable);
        EXPECT_DOUBLE_EQ(timing.walk.second_edge[k], timing.events[k][1].disable);
        for (const auto& ev : timing.events[k]) {
            EXPECT_GT(ev.enable, last);
            EXPECT_GT(ev.disable, ev.enable + ramp);
            EXPECT_GT(ev.change, ev.disable + ramp);
            last = ev.change;
        }
        EXPECT_GT(timing.walk.end[k], timing.events[k][1].change);
    }
    EXPECT_DOUBLE_EQ(timing.events[1][0].enable, timing.walk.end[0]);
    EXPECT_GT(timing.walk.stop, timing.walk.end.back());
    // a slower corner waits longer for the driven current
    EXPECT_GT(disable_timing({0.01}, 1.5).walk.stop, disable_timing({0.01}, 1.0).walk.stop);
    EXPECT_THROW(disable_timing({}, 1.0), InputError);
    EXPECT_THROW(disable_timing({0.01}, 0.0), InputError);
}

// DECK

TEST(FlowDisable, DeckHoldsPadInsideEachDrivenRailAndReleasesIt)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto setup = kit_setup("tt", kPorts, "/scratch/gpiov2.spice");
    const ArcSpec arc = disable_arc();
    const ixems::deck::Deck deck = disable_deck(setup->context, arc, {{0.76, 3.46}}, "disable");
    const std::string& text = deck.text;
    const DisableTiming timing = disable_timing({0.76}, 1.0);
    const std::string first_td = "td=" + seconds(timing.walk.first_edge[0]);
    const std::string second_td = "td=" + seconds(timing.walk.second_edge[0]);
    EXPECT_EQ(text.find('{'), std::string::npos);
    EXPECT_TRUE(has(text, "\nvhold pad 0 pwl(0 0 1e-9 0)\n")) << text;
    EXPECT_FALSE(has(text, "rpull"));
    EXPECT_TRUE(has(text, "\nvstim oe_n 0 pwl(0 1.8 1e-9 1.8)\n"));

    // OE_N rises at each release: 0 to Z first (cell_rise), then 1 to Z (cell_fall)
    EXPECT_TRUE(has(text, "let p0_share_rise = 0.1 * p0_drive_rise\n"));
    EXPECT_TRUE(has(text, "meas tran p0_cell_rise trig v(oe_n) val=0.9 " + first_td +
                              " rise=1 targ i(vhold) val=$&p0_share_rise " + first_td + " cross=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_cell_fall trig v(oe_n) val=0.9 " + second_td +
                              " rise=1 targ i(vhold) val=$&p0_share_fall " + second_td + " cross=1\n"))
        << text;
    EXPECT_TRUE(has(text, "meas tran p0_drive_early_rise find i(vhold) at=" +
                              seconds(timing.walk.first_edge[0] - 1.0) + "\n"));
    // the released current is read before OUT and the holder move to the next level
    EXPECT_TRUE(has(text, "meas tran p0_rest_rise find i(vhold) at=" +
                              seconds(timing.walk.first_edge[0] + release_wait(0.76, 1.0)) + "\n"))
        << text;
    EXPECT_LT(timing.walk.first_edge[0] + release_wait(0.76, 1.0), timing.events[0][0].change);
    EXPECT_GT(release_wait(0.76, 1.5), release_wait(0.76, 1.0));

    // The holder sits a tenth of the swing above ground for the first release and below VDDIO for the
    // second, and OUT with it; both move only while the driver is off
    const std::vector<double> hold = pwl_numbers(lines_starting(text, "alter @vhold[pwl]").at(0));
    ASSERT_EQ(hold.size(), 10u);
    EXPECT_DOUBLE_EQ(hold[1], 0.33);
    EXPECT_NEAR(hold[2], timing.events[0][0].change * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(hold[5], 2.97);
    EXPECT_NEAR(hold[6], timing.events[0][1].change * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(hold[9], 0.33);
    const std::vector<double> data = pwl_numbers(lines_starting(text, "alter @vdata[pwl]").at(0));
    ASSERT_EQ(data.size(), 10u);
    EXPECT_DOUBLE_EQ(data[1], 0.0);
    EXPECT_DOUBLE_EQ(data[5], 1.8);
    EXPECT_DOUBLE_EQ(data[9], 0.0);
    const std::vector<double> oe = pwl_numbers(lines_starting(text, "alter @vstim[pwl]").at(0));
    ASSERT_EQ(oe.size(), 18u);
    EXPECT_NEAR(oe[2], timing.events[0][0].enable * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(oe[5], 0.0);
    EXPECT_NEAR(oe[6], timing.events[0][0].disable * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(oe[9], 1.8);
    for (const auto* numbers : {&oe, &data, &hold})
        for (std::size_t k = 2; k < numbers->size(); k += 2)
            EXPECT_GT((*numbers)[k], (*numbers)[k - 2]) << k;
    EXPECT_EQ(deck.expects.size(), 8u);
    EXPECT_DOUBLE_EQ(deck.cost_ns, timing.walk.stop);
    EXPECT_EQ(table_classes(arc), (std::vector<std::string>{"cell_rise", "cell_fall"}));

    // The second run's pull, and what a disable deck refuses
    const std::string pulled = disable_deck(setup->context, arc, {{0.76, 3.46}}, "pulled", {}, 10.0).text;
    EXPECT_TRUE(has(pulled, "\nvhold hold 0 pwl(0 0 1e-9 0)\nrpull pad hold 10\n")) << pulled;
    ArcSpec no_data = arc;
    no_data.data_pin.clear();
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, no_data, {{0.76, 3.46}}, "x"); }), "no data input"));
    ArcSpec enable = arc;
    enable.timing_type = "three_state_enable";
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, enable, {{0.76, 3.46}}, "x"); }),
                    "no three_state_disable"));
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, arc, {{0.76, 3.46}}, "x", {}, -1.0); }), "pull"));
}

// RELEASE READING

TEST(FlowDisable, ReleaseJustInsideAndJustPastEachShare)
{
    // Driven currents of the right sense, settled and let go
    EXPECT_EQ(release_problem(release_values(-20e-3, -20e-3, -1e-6, 8e-3, 8e-3, 1e-6), 0), "");
    // settled: 2% of the driven value between the two reads, just inside and just past
    EXPECT_EQ(release_problem(release_values(-20e-3, -19.61e-3, 0, 8e-3, 8e-3, 0), 0), "");
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -19.59e-3, 0, 8e-3, 8e-3, 0), 0), "still moving"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8.17e-3, 0), 0), "still moving"));
    // let go: a tenth of the driven value after the release, in either sense
    EXPECT_EQ(release_problem(release_values(-20e-3, -20e-3, -1.99e-3, 8e-3, 8e-3, 0.79e-3), 0), "");
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, -2.01e-3, 8e-3, 8e-3, 0), 0), "after the release"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, -0.81e-3), 0), "after the release"));
    // driven: 0.5 mA or more, the pull-down sinking before 0 to Z and the pull-up sourcing before 1 to Z
    EXPECT_EQ(release_problem(release_values(-0.51e-3, -0.51e-3, 0, 0.51e-3, 0.51e-3, 0), 0), "");
    EXPECT_TRUE(has(release_problem(release_values(-0.49e-3, -0.49e-3, 0, 8e-3, 8e-3, 0), 0), "driven current"));
    EXPECT_TRUE(has(release_problem(release_values(20e-3, 20e-3, 0, 8e-3, 8e-3, 0), 0), "0 to Z"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, -8e-3, -8e-3, 0), 0), "1 to Z"));
}

TEST(FlowDisable, MissingOrNotANumberCurrentFails)
{
    auto values = release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, 0);
    values.erase("p0_rest_fall");
    EXPECT_TRUE(has(release_problem(values, 0), "p0_rest_fall is missing"));
    values = release_values(-20e-3, std::nan(""), 0, 8e-3, 8e-3, 0);
    EXPECT_TRUE(has(release_problem(values, 0), "p0_drive_early_rise is missing"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, 0), 1), "p1_drive_rise is missing"));
}

// RELEASE MEASUREMENT
// The behavioural driver's current falls in proportion to OE_N's rise, so from OE_N's 50% point it
// reaches a tenth of its driven value 0.4 of the way along the ramp (1.0 ns for a 1.5 ns input
// transition, whose ramp is 2.5 ns), and with a floor of 9% it gets there at 0.48901 of the ramp

TEST(FlowDisable, ReleaseOfAKnownFallIsMeasured)
{
    const ReleaseRun run = run_release(0.0, 1.5, "release_known");
    ASSERT_TRUE(run.reading.failures.empty()) << run.reading.failures.front() << "\n" << run.log;
    ASSERT_EQ(run.reading.values.size(), 1u) << run.log;
    const auto& point = run.reading.values.begin()->second;
    EXPECT_NEAR(point.at("cell_rise"), 1.0, 0.005);
    EXPECT_NEAR(point.at("cell_fall"), 1.0, 0.005);
    // the share of the wait before the released current is read
    EXPECT_NEAR(run.reading.settle_share, 1.0 / release_wait(1.5, 1.0), 0.005);
}

TEST(FlowDisable, CurrentJustUnderATenthIsReleasedAndJustOverIsNot)
{
    const ReleaseRun under = run_release(0.09, 1.5, "release_under");
    ASSERT_TRUE(under.reading.failures.empty()) << under.reading.failures.front() << "\n" << under.log;
    ASSERT_EQ(under.reading.values.size(), 1u);
    const auto& point = under.reading.values.begin()->second;
    EXPECT_NEAR(point.at("cell_rise"), 0.48901 * 2.5, 0.005);
    EXPECT_NEAR(point.at("cell_fall"), 0.48901 * 2.5, 0.005);

    const ReleaseRun over = run_release(0.11, 1.5, "release_over");
    EXPECT_TRUE(over.reading.values.empty());
    ASSERT_FALSE(over.reading.failures.empty());
    EXPECT_TRUE(has(over.reading.failures.back(), "after the release")) << over.reading.failures.back();
}

TEST(FlowDisable, CurrentThatNeverFallsFails)
{
    const ReleaseRun run = run_release(1.0, 1.5, "release_never");
    EXPECT_TRUE(run.reading.values.empty());
    ASSERT_FALSE(run.reading.failures.empty());
    bool named = false;
    for (const auto& failure : run.reading.failures)
        named = named || has(failure, "after the release");
    EXPECT_TRUE(named) << run.reading.failures.front();
}

// SAMPLE

TEST(FlowDisable, SampleWantsThePositiveSenseAndTheDataInput)
{
    const std::string message = error_of([] { read_sample(kCases + "disable_negative.toml"); });
    EXPECT_TRUE(has(message, "disable_negative.toml:9: ")) << message;
    EXPECT_TRUE(has(message, "positive_unate, not negative_unate")) << message;
    EXPECT_TRUE(has(error_of([] { read_sample(kCases + "disable_without_data.toml"); }), "data")) << message;
}

// SECOND SIMULATION
// One point on the extraction at tt: the table's measure with PAD held by the source, against the same
// edges with PAD held through 10 ohm, each release computed here from the written waveform. The pull's
// time constant with the pad (about 20 ps) is far below the delay, and the two edges differ by more
// than the tolerance, so a swapped edge or sense shows.

TEST(FlowDisable, ReleaseAgreesWithASecondRunThroughTenOhm)
{
    const char* build = std::getenv("IXEMS_BUILD");
    const fs::path extracted = fs::path(build ? build : kSource + "/build") / "extracted" / (kCell + ".spice");
    ASSERT_TRUE(fs::exists(extracted)) << extracted << " is missing; make extract writes it";
    const fs::path root = fresh_folder("release_second");
    auto setup = kit_setup("tt", {}, (root / "gpiov2.spice").string());
    const auto substitutions = ixems::netlist::read_substitutions(kSource + "/netlist/substitutions.toml");
    const auto bins = ixems::netlist::read_model_bins(setup->corners.model_file, "tt");
    const auto prepared = ixems::netlist::prepare(extracted.string(), kCell, substitutions, bins);
    ixems::netlist::write_prepared(prepared, setup->context.netlist_path);
    setup->context.ports = prepared.ports;

    const ArcSpec arc = disable_arc();
    const Point point{0.01, 0.01};
    const ixems::deck::Deck held = disable_deck(setup->context, arc, {point}, "held");
    ixems::deck::Deck pulled = disable_deck(setup->context, arc, {point}, "pulled", {}, 10.0);
    const fs::path wave = root / "pulled" / "wave.txt";
    fs::create_directories(root / "held");
    fs::create_directories(root / "pulled");
    ASSERT_EQ(count_of(pulled.text, "destroy all\n"), 1u);
    pulled.text.replace(pulled.text.find("destroy all\n"), 0, "wrdata " + wave.string() + " v(oe_n) i(vhold) v(pad)\n");
    auto held_run = std::async(std::launch::async, simulate, root / "held", held.text, held.expects);
    auto pulled_run = std::async(std::launch::async, simulate, root / "pulled", pulled.text, pulled.expects);
    const PointRun stiff = held_run.get();
    const PointRun second = pulled_run.get();
    ASSERT_EQ(stiff.status, 0) << stiff.log;
    ASSERT_TRUE(stiff.parsed.problems.empty()) << stiff.parsed.problems.front();
    ASSERT_EQ(second.status, 0) << second.log;

    // Columns: time v(oe_n) time i(vhold) time v(pad)
    std::vector<double> time, oe, current, pad;
    std::ifstream rows(wave);
    ASSERT_TRUE(rows) << wave;
    std::string row;
    while (std::getline(rows, row)) {
        std::istringstream fields(row);
        double t1, v1, t2, i2, t3, v3;
        ASSERT_TRUE(static_cast<bool>(fields >> t1 >> v1 >> t2 >> i2 >> t3 >> v3)) << "garbled row: " << row;
        time.push_back(t1);
        oe.push_back(v1);
        current.push_back(i2);
        pad.push_back(v3);
    }
    ASSERT_GT(time.size(), 100u);

    // Each release from the waveform: from OE_N's 50% rise to the current's first pass through a tenth of its
    // value at the edge, named by the level PAD was held at
    const DisableTiming timing = disable_timing({point.slew}, 1.0);
    std::map<std::string, double> hand;
    for (double edge : {timing.walk.first_edge[0], timing.walk.second_edge[0]}) {
        const double td = edge * 1e-9;
        const double drive = value_at(time, current, td);
        const auto trigger = crossing(time, oe, 0.9, true, td);
        const auto target = crossing(time, current, 0.1 * drive, drive < 0, td);
        ASSERT_TRUE(trigger && target) << "edge at " << edge << " ns, driven " << drive;
        const std::string name = value_at(time, pad, td) < 1.65 ? "p0_cell_rise" : "p0_cell_fall";
        EXPECT_EQ(hand.count(name), 0u) << name << " twice";
        hand[name] = *target - *trigger;
    }
    ASSERT_EQ(hand.size(), 2u);
    EXPECT_GT(std::fabs(hand["p0_cell_rise"] - hand["p0_cell_fall"]), 0.1 * hand["p0_cell_fall"])
        << "the two releases lie too close for a swap to show";
    for (const auto& [name, value] : hand) {
        ASSERT_EQ(stiff.parsed.values.count(name), 1u) << name;
        const double measured = stiff.parsed.values.at(name);
        std::cout << name << ": held " << measured * 1e9 << " ns, through 10 ohm " << value * 1e9 << " ns, "
                  << 100.0 * (measured - value) / value << "%\n";
        EXPECT_NEAR(measured, value, 0.05 * value) << name;
    }
    std::cout << "ngspice: held " << stiff.seconds << " s, pulled " << second.seconds << " s, side by side\n";
}

// REQUIRED ARC
// The enable and the disable arc each once in the kit's form of the mode's when state

TEST(FlowDisable, LibraryLackingEitherArcOrAClassFailsTheRequiredArc)
{
    SampleArc enable, disable;
    disable.arc = disable_arc();
    enable.arc = disable_arc();
    enable.arc.name = "oe_pad_enable";
    enable.arc.timing_type = "three_state_enable";
    enable.arc.timing_sense = "negative_unate";
    auto figure_of = [&](const std::string& file, const SampleArc& entry) {
        return required_arc(kCases + file, entry, "tt/" + entry.arc.name).figure;
    };
    for (const SampleArc* entry : {&enable, &disable}) {
        const auto both = required_arc(kCases + "required_both.lib", *entry, "both");
        EXPECT_TRUE(both.figure.pass) << both.figure.detail;
        EXPECT_EQ(both.figure.value, 0.0);
        ASSERT_TRUE(both.arc.has_value());
        EXPECT_EQ(both.arc->tables.size(), table_classes(entry->arc).size());
    }
    const auto lacking = figure_of("required_no_disable.lib", disable);
    EXPECT_FALSE(lacking.pass);
    EXPECT_TRUE(has(lacking.detail, "arc not in")) << lacking.detail;
    EXPECT_TRUE(figure_of("required_no_disable.lib", enable).pass);
    const auto repeated = figure_of("required_disable_repeated.lib", disable);
    EXPECT_FALSE(repeated.pass);
    EXPECT_TRUE(has(repeated.detail, "repeats the arc")) << repeated.detail;
    const auto short_of = figure_of("required_disable_without_fall.lib", disable);
    EXPECT_FALSE(short_of.pass);
    EXPECT_EQ(short_of.value, 1.0);
    EXPECT_TRUE(has(short_of.detail, "without cell_fall")) << short_of.detail;
    const auto none = figure_of("no_such.lib", enable);
    EXPECT_FALSE(none.pass);
    EXPECT_TRUE(has(none.detail, "no library")) << none.detail;
}
