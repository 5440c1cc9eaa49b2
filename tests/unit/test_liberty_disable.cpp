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
    // The behavioural driver has no latch, so each transient's own operating point is its start
    const std::map<std::string, double> no_latches;
    std::vector<PointDeck> decks;
    std::vector<ixems::engine::Outcome> outcomes;
    std::string log;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const ixems::deck::Deck deck =
            disable_deck(setup->context, arc, {point}, label + "_" + edge_name(edge), {}, edge, 0.0, &no_latches);
        fs::create_directories(folder / edge_name(edge));
        const PointRun run = simulate(folder / edge_name(edge), deck.text, deck.expects);
        decks.push_back({deck, {point}, edge == Edge::fall});
        outcomes.push_back(outcome_of(deck.name, run));
        log += run.log;
    }
    return {read_points(setup->context, arc, decks, outcomes, {}), log};
}

}  // namespace

// TIMING

TEST(FlowDisable, ReleaseIsReadWithinItsTransientAndWaitsLongerAtASlowerCorner)
{
    const ArcSpec arc = disable_arc();
    const double stop = state_edge_stop(arc, 0.76, 3.46, 1.0);
    EXPECT_LT(state_edge(arc) + release_wait(0.76, 1.0), stop);
    EXPECT_GT(state_edge(arc) + release_wait(0.76, 1.0), state_edge(arc) + 0.76 / 0.6);
    EXPECT_GT(release_wait(0.76, 1.5), release_wait(0.76, 1.0));
    EXPECT_DOUBLE_EQ(state_edge_stop(arc, 0.76, 15.6, 1.0), stop);   // the load changes nothing
    EXPECT_THROW(release_wait(0.01, 0.0), InputError);
    EXPECT_GE(state_edge(arc), 1.0);   // the driven current is read a second time 1 ns before the edge
    const WalkTiming walk = walk_timing_of(arc, {0.01, 1.5}, 3.46, 1.5);
    EXPECT_DOUBLE_EQ(walk.stop, state_edge_stop(arc, 0.01, 3.46, 1.5) + state_edge_stop(arc, 1.5, 3.46, 1.5));
}

// DECK

TEST(FlowDisable, DeckHoldsPadInsideEachDrivenRailAndReleasesIt)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto setup = kit_setup("tt", kPorts, "/scratch/gpiov2.spice");
    const ArcSpec arc = disable_arc();
    auto states = std::make_shared<SavedStates>();
    for (const auto& name : saved_nodes(setup->context, arc)) {
        states->rise.nodes[name] = 0.33;
        states->fall.nodes[name] = 2.97;
    }
    ArcDeckInput input;
    input.states = states;
    const ixems::deck::Deck rise = disable_deck(setup->context, arc, {{0.76, 3.46}}, "disable", input, Edge::rise);
    const ixems::deck::Deck fall = disable_deck(setup->context, arc, {{0.76, 3.46}}, "disable", input, Edge::fall);
    const std::string& text = rise.text;
    const std::string td = "td=" + seconds(state_edge(arc));
    EXPECT_EQ(text.find('{'), std::string::npos);
    EXPECT_TRUE(has(text, ".ic v(pad)=0.33\n")) << text;
    EXPECT_TRUE(has(fall.text, ".ic v(pad)=2.97\n"));

    // The holder a tenth of the swing above ground with OUT low for 0 to Z (cell_rise), below VDDIO with
    // OUT high for 1 to Z (cell_fall), and the driver on (OE_N low) at the start
    EXPECT_TRUE(has(text, "\nvhold pad 0 pwl(0 0.33 1e-9 0.33)\n")) << text;
    EXPECT_TRUE(has(text, "\nvdata out 0 pwl(0 0 1e-9 0)\n"));
    EXPECT_TRUE(has(fall.text, "\nvhold pad 0 pwl(0 2.97 1e-9 2.97)\n"));
    EXPECT_TRUE(has(fall.text, "\nvdata out 0 pwl(0 1.8 1e-9 1.8)\n"));
    EXPECT_TRUE(has(text, "\nvstim oe_n 0 pwl(0 0 1e-9 0)\n"));
    EXPECT_FALSE(has(text, "rpull"));

    // OE_N rises at the edge; the release ends at the header's share of the current read there
    EXPECT_DOUBLE_EQ(setup->context.conventions.zstate_leak_threshold_pct, 0.1);
    EXPECT_TRUE(has(text, "let p0_share_rise = 0.001 * p0_drive_rise\n")) << text;
    EXPECT_TRUE(has(text, "meas tran p0_cell_rise trig v(oe_n) val=0.9 " + td +
                              " rise=1 targ i(vhold) val=$&p0_share_rise " + td + " cross=1\n"))
        << text;
    EXPECT_TRUE(has(fall.text, "meas tran p0_cell_fall trig v(oe_n) val=0.9 " + td +
                                   " rise=1 targ i(vhold) val=$&p0_share_fall " + td + " cross=1\n"));
    EXPECT_TRUE(has(text, "meas tran p0_drive_early_rise find i(vhold) at=" + seconds(state_edge(arc) - 1.0) + "\n"));
    EXPECT_TRUE(has(text, "meas tran p0_rest_rise find i(vhold) at=" + seconds(state_edge(arc) + release_wait(0.76, 1.0)) +
                              "\n"))
        << text;
    const std::vector<double> oe = pwl_numbers(lines_starting(text, "alter @vstim[pwl]").at(0));
    ASSERT_EQ(oe.size(), 6u);
    EXPECT_DOUBLE_EQ(oe[1], 0.0);
    EXPECT_NEAR(oe[2], state_edge(arc) * 1e-9, 1e-16);
    EXPECT_NEAR(oe[4] - oe[2], 0.76 / 0.6 * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(oe[5], 1.8);
    EXPECT_EQ(rise.expects.size(), 4u);
    EXPECT_DOUBLE_EQ(rise.cost_ns, state_edge_stop(arc, 0.76, 3.46, 1.0));
    EXPECT_EQ(table_classes(arc), (std::vector<std::string>{"cell_rise", "cell_fall"}));

    // The second run's pull, and what a disable deck refuses
    const std::string pulled = disable_deck(setup->context, arc, {{0.76, 3.46}}, "pulled", input, Edge::rise, 10.0).text;
    EXPECT_TRUE(has(pulled, "\nvhold hold 0 pwl(0 0.33 1e-9 0.33)\nrpull pad hold 10\n")) << pulled;
    ArcSpec no_data = arc;
    no_data.data_pin.clear();
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, no_data, {{0.76, 3.46}}, "x", input, Edge::rise); }),
                    "no data input"));
    ArcSpec enable = arc;
    enable.timing_type = "three_state_enable";
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, enable, {{0.76, 3.46}}, "x", input, Edge::rise); }),
                    "no three_state_disable"));
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, arc, {{0.76, 3.46}}, "x", input, Edge::rise, -1.0); }),
                    "pull"));
    EXPECT_TRUE(has(error_of([&] { disable_deck(setup->context, arc, {{0.76, 3.46}}, "x", {}, Edge::rise); }),
                    "were not solved"));
}

// RELEASE READING

TEST(FlowDisable, ReleaseJustInsideAndJustPastEachShare)
{
    const double share = 0.001;   // the kit header's zstate_leak_threshold_pct of 0.1
    // Driven currents of the right sense, settled and let go
    EXPECT_EQ(release_problem(release_values(-20e-3, -20e-3, -1e-6, 8e-3, 8e-3, 1e-6), 0, share), "");
    // settled: 2% of the driven value between the two reads, just inside and just past
    EXPECT_EQ(release_problem(release_values(-20e-3, -19.61e-3, 0, 8e-3, 8e-3, 0), 0, share), "");
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -19.59e-3, 0, 8e-3, 8e-3, 0), 0, share), "still moving"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8.17e-3, 0), 0, share), "still moving"));
    // let go: the share of the driven value after the release, in either sense and either order of the edges
    EXPECT_EQ(release_problem(release_values(-20e-3, -20e-3, -19.9e-6, 8e-3, 8e-3, 7.9e-6), 0, share), "");
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, -20.1e-6, 8e-3, 8e-3, 0), 0, share),
                    "0 to Z release: current"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, -8.1e-6), 0, share),
                    "1 to Z release: current"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 20.1e-6, 8e-3, 8e-3, 0), 0, share), "0.1% of the"));
    // a wider share of another header passes what this one fails
    EXPECT_EQ(release_problem(release_values(-20e-3, -20e-3, -1.99e-3, 8e-3, 8e-3, 0.79e-3), 0, 0.1), "");
    // driven: 0.5 mA or more, the pull-down sinking before 0 to Z and the pull-up sourcing before 1 to Z
    EXPECT_EQ(release_problem(release_values(-0.51e-3, -0.51e-3, 0, 0.51e-3, 0.51e-3, 0), 0, share), "");
    EXPECT_TRUE(has(release_problem(release_values(-0.49e-3, -0.49e-3, 0, 8e-3, 8e-3, 0), 0, share), "driven current"));
    EXPECT_TRUE(has(release_problem(release_values(20e-3, 20e-3, 0, 8e-3, 8e-3, 0), 0, share), "0 to Z"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, -8e-3, -8e-3, 0), 0, share), "1 to Z"));
}

TEST(FlowDisable, MissingOrNotANumberCurrentFails)
{
    auto values = release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, 0);
    values.erase("p0_rest_fall");
    EXPECT_TRUE(has(release_problem(values, 0, 0.001), "p0_rest_fall is missing"));
    values = release_values(-20e-3, std::nan(""), 0, 8e-3, 8e-3, 0);
    EXPECT_TRUE(has(release_problem(values, 0, 0.001), "p0_drive_early_rise is missing"));
    EXPECT_TRUE(has(release_problem(release_values(-20e-3, -20e-3, 0, 8e-3, 8e-3, 0), 1, 0.001), "p1_drive_rise is missing"));
}

// RELEASE MEASUREMENT
// The behavioural driver's current falls in proportion to OE_N's rise, so from OE_N's 50% point it
// reaches 0.1% of its driven value 0.499 of the way along the ramp (1.2475 ns for a 1.5 ns input
// transition, whose ramp is 2.5 ns), and with a floor of 0.09% it gets there at 0.4998999 of the ramp

TEST(FlowDisable, ReleaseOfAKnownFallIsMeasured)
{
    const ReleaseRun run = run_release(0.0, 1.5, "release_known");
    ASSERT_TRUE(run.reading.failures.empty()) << run.reading.failures.front() << "\n" << run.log;
    ASSERT_EQ(run.reading.values.size(), 1u) << run.log;
    const auto& point = run.reading.values.begin()->second;
    EXPECT_NEAR(point.at("cell_rise"), 0.499 * 2.5, 0.005);
    EXPECT_NEAR(point.at("cell_fall"), 0.499 * 2.5, 0.005);
    // the share of the wait before the released current is read
    EXPECT_NEAR(run.reading.settle_share, 0.499 * 2.5 / release_wait(1.5, 1.0), 0.005);
}

TEST(FlowDisable, CurrentFallingTo0p09PercentIsReleasedAndOneStoppingAt0p11IsNot)
{
    const ReleaseRun under = run_release(0.0009, 1.5, "release_under");
    ASSERT_TRUE(under.reading.failures.empty()) << under.reading.failures.front() << "\n" << under.log;
    ASSERT_EQ(under.reading.values.size(), 1u);
    const auto& point = under.reading.values.begin()->second;
    EXPECT_NEAR(point.at("cell_rise"), 0.4998999 * 2.5, 0.005);
    EXPECT_NEAR(point.at("cell_fall"), 0.4998999 * 2.5, 0.005);

    const ReleaseRun over = run_release(0.0011, 1.5, "release_over");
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
// edges with PAD held through 0.1 ohm, each transient from its own operating point and each release
// computed here from the written waveform. At the header's 0.1% a pull must stay small: through
// 10 ohm PAD moves by 0.28 V as the driver lets go, and the current that charges its 2 pF passes the
// threshold for up to 0.34 ns longer. The two edges lie 3.5% apart, over twice the tolerance, so a
// swapped edge or sense shows.

TEST(FlowDisable, ReleaseAgreesWithASecondRunThroughATenthOfAnOhm)
{
    const fs::path extracted = extracted_netlist();
    ASSERT_TRUE(fs::exists(extracted)) << extracted << " is missing; make extract writes it";
    const fs::path root = fresh_folder("release_second");
    auto setup = kit_setup("tt", {}, (root / "gpiov2.spice").string());
    prepare_extraction(*setup, extracted.string());

    const ArcSpec arc = disable_arc();
    const Point point{0.01, 0.01};
    const double kPull = 0.1, kTolerance = 0.015;
    const DeckRunner runner = [&](const std::vector<ixems::deck::Deck>& decks, const std::string&) {
        return simulate_all(root, decks);
    };
    ArcDeckInput input;
    const auto solved = solve_states({{&setup->context, &arc, input}}, runner);
    ASSERT_TRUE(solved[0].states) << solved[0].failure;
    input.states = solved[0].states;

    // The held edges from the saved start, the pulled ones each from its own operating point
    std::vector<ixems::deck::Deck> decks;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        decks.push_back(disable_deck(setup->context, arc, {point}, std::string("held_") + edge_name(edge), input, edge));
        const auto& latches = edge == Edge::rise ? solved[0].latches.rise : solved[0].latches.fall;
        ixems::deck::Deck pulled = disable_deck(setup->context, arc, {point}, std::string("pulled_") + edge_name(edge),
                                                input, edge, kPull, &latches);
        const fs::path wave = root / pulled.name / "wave.txt";
        ASSERT_EQ(count_of(pulled.text, "destroy all\n"), 1u);
        pulled.text.replace(pulled.text.find("destroy all\n"), 0,
                            "wrdata " + wave.string() + " v(oe_n) i(vhold) v(pad)\n");
        decks.push_back(pulled);
    }
    const auto outcomes = simulate_all(root, decks);
    std::map<std::string, double> stiff;
    for (std::size_t k : {0u, 2u}) {
        ASSERT_TRUE(outcomes[k].ok) << outcomes[k].deck << ": " << outcomes[k].message;
        stiff.insert(outcomes[k].values.begin(), outcomes[k].values.end());
    }

    // Each release from the waveform: from OE_N's 50% rise to the current's first pass through the header's
    // share of its value at the edge, named by the level PAD was held at
    const double share = release_share(setup->context);
    std::map<std::string, double> hand;
    for (std::size_t k : {1u, 3u}) {
        std::vector<double> time, oe, current, pad;
        const fs::path wave = root / decks[k].name / "wave.txt";
        std::ifstream rows(wave);
        ASSERT_TRUE(rows) << wave << "\n" << outcomes[k].message;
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
        ASSERT_GT(time.size(), 20u);
        const double td = state_edge(arc) * 1e-9;
        const double drive = value_at(time, current, td);
        const auto trigger = crossing(time, oe, 0.9, true, td);
        const auto target = crossing(time, current, share * drive, drive < 0, td);
        ASSERT_TRUE(trigger && target) << decks[k].name << ", driven " << drive;
        const std::string name = value_at(time, pad, td) < 1.65 ? "p0_cell_rise" : "p0_cell_fall";
        EXPECT_EQ(hand.count(name), 0u) << name << " twice";
        hand[name] = *target - *trigger;
    }
    ASSERT_EQ(hand.size(), 2u);
    EXPECT_GT(std::fabs(hand["p0_cell_rise"] - hand["p0_cell_fall"]), 2 * kTolerance * hand["p0_cell_fall"])
        << "the two releases lie too close for a swap to show";
    for (const auto& [name, value] : hand) {
        ASSERT_EQ(stiff.count(name), 1u) << name;
        const double measured = stiff.at(name);
        std::cout << name << ": held " << measured * 1e9 << " ns, through " << kPull << " ohm " << value * 1e9 << " ns, "
                  << 100.0 * (measured - value) / value << "%\n";
        EXPECT_NEAR(measured, value, kTolerance * value) << name;
    }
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
