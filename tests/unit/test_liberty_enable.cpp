#include <gtest/gtest.h>

#include "deck_text.hpp"
#include "kit_setup.hpp"
#include "simulate.hpp"
#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "liberty/arc_deck.hpp"
#include "liberty/points.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using ixems::InputError;
using namespace ixems::liberty;
using namespace ixems::test;

namespace {

const std::vector<std::string> kPorts = {"PAD", "OUT", "OE_N", "VDDIO", "VSSIO"};

ArcSpec enable_arc()
{
    ArcSpec arc;
    arc.cell = kCell;
    arc.name = "oe_pad_enable";
    arc.mode = "tri_state";
    arc.input_pin = "OE_N";
    arc.output_pin = "PAD";
    arc.data_pin = "OUT";
    arc.timing_type = "three_state_enable";
    arc.timing_sense = "negative_unate";
    arc.when = "DM[2] & DM[1] & !DM[0] & !SLOW";
    return arc;
}

// A state of every saved node at one level, each direction its own
std::shared_ptr<const SavedStates> two_states(const CellContext& context, const ArcSpec& arc, double rise, double fall)
{
    auto states = std::make_shared<SavedStates>();
    for (const auto& name : saved_nodes(context, arc)) {
        states->rise.nodes[name] = rise;
        states->fall.nodes[name] = fall;
    }
    return states;
}

class FlowSavedStart : public ::testing::Test {
protected:
    void SetUp() override
    {
        if (!std::getenv("PDK_ROOT"))
            GTEST_SKIP() << "PDK_ROOT is not set";
        setup = kit_setup("tt", kPorts, "/scratch/gpiov2.spice");
        setup->context.nodes = {"n1", "xa_q0_drv[0]"};
        arc = enable_arc();
    }

    std::unique_ptr<KitSetup> setup;
    ArcSpec arc;
};

}  // namespace

// NODES OF THE NETLIST

TEST(NetlistNodes, InternalNodesLeaveOutPortsAndGround)
{
    const std::string text = ".subckt cell A Y VDD VSS\n"
                             "X1 Y A VDD VDD pfet w=1 l=0.5 m=2\n"
                             "X2 Y net_2[0] VSS VSS nfet w=1 l=0.5\n"
                             "R3 net_2[0] A res w=0.2 l=1\n"
                             "Cw4 Y 0 1.5e-15\n"
                             ".ends cell\n";
    EXPECT_EQ(ixems::netlist::internal_nodes(text, "cell"), (std::vector<std::string>{"net_2[0]"}));
    EXPECT_TRUE(has(error_of([&] { ixems::netlist::internal_nodes(text, "nocell"); }), "no subcircuit nocell"));
    EXPECT_TRUE(has(error_of([&] { ixems::netlist::internal_nodes(".subckt cell A\nQ1 A B C npn\n.ends\n", "cell"); }),
                    "device Q1"));
    EXPECT_TRUE(has(error_of([&] { ixems::netlist::internal_nodes(".subckt cell A\nX1 A\n.ends\n", "cell"); }),
                    "names no subcircuit"));
}

// TIMING

TEST(FlowTiming, SavedStartEdgeWaitsGrowWithLoadAndPace)
{
    ArcSpec enable = enable_arc();
    const double stop = state_edge_stop(enable, 1.5, 3.46, 1.5);
    EXPECT_DOUBLE_EQ(stop, state_edge(enable) + edge_spacing(1.5, 3.46, 1.5) + 0.1);
    EXPECT_LT(state_edge(enable), 1.0);
    EXPECT_GE(state_edge(enable), 0.5);   // the tie opens 0.5 ns before the edge
    EXPECT_GT(state_edge_stop(enable, 1.5, 15.6, 1.5), stop);
    EXPECT_GT(state_edge_stop(enable, 1.5, 3.46, 2.0), stop);
    EXPECT_THROW(state_edge_stop(enable, 0.01, 1.0, 0.0), InputError);

    // One transient a point and direction, each from the saved start
    const WalkTiming walk = walk_timing_of(enable, {0.01, 1.5}, 3.46, 1.5);
    ASSERT_EQ(walk.first_edge.size(), 2u);
    EXPECT_DOUBLE_EQ(walk.first_edge[1], state_edge(enable));
    EXPECT_DOUBLE_EQ(walk.second_edge[1], state_edge(enable));
    EXPECT_DOUBLE_EQ(walk.stop, state_edge_stop(enable, 0.01, 3.46, 1.5) + stop);
    EXPECT_THROW(walk_timing_of(enable, {}, 1.0, 1.0), InputError);
}

// EDGE DECKS

TEST_F(FlowSavedStart, EachDirectionStartsFromItsOwnState)
{
    ArcDeckInput input;
    input.states = two_states(setup->context, arc, 0.25, 0.75);
    // Two rising and two falling edges of one load, a deck a direction
    const auto decks = point_decks(setup->context, arc, {{0.01, 3.46}, {0.76, 3.46}}, "grid", 500.0, input);
    ASSERT_EQ(decks.size(), 2u);
    EXPECT_FALSE(decks[0].joins_previous);
    EXPECT_TRUE(decks[1].joins_previous);
    const std::string& rise = decks[0].deck.text;
    const std::string& fall = decks[1].deck.text;
    EXPECT_EQ(rise.find('{'), std::string::npos);
    EXPECT_TRUE(has(decks[0].deck.name, "_rise")) << decks[0].deck.name;
    EXPECT_TRUE(has(decks[1].deck.name, "_fall")) << decks[1].deck.name;

    // Each node once, from its own direction's state, and the two edges of a deck share it
    for (const std::string node : {"xdut.n1", "xdut.xa_q0_drv[0]", "pad"}) {
        EXPECT_EQ(count_of(rise, ".ic v(" + node + ")=0.25\n"), 1u) << node;
        EXPECT_EQ(count_of(fall, ".ic v(" + node + ")=0.75\n"), 1u) << node;
    }
    EXPECT_EQ(count_of(rise, "=0.75\n"), 0u);
    EXPECT_EQ(count_of(fall, "=0.25\n"), 0u);
    EXPECT_EQ(count_of(rise, "\ntran "), 2u);
    EXPECT_EQ(count_of(fall, "\ntran "), 2u);
    EXPECT_EQ(count_of(rise, " uic"), 0u);

    // OUT high with PAD tied low before a rise, OUT low with PAD tied high before a fall; OE_N high,
    // and the power-up pins at their levels from the start
    EXPECT_TRUE(has(rise, "\nvstim oe_n 0 pwl(0 1.8 1e-9 1.8)\n"));
    EXPECT_TRUE(has(rise, "\nvdata out 0 pwl(0 1.8 1e-9 1.8)\n"));
    EXPECT_TRUE(has(rise, "\nvhold hold 0 pwl(0 0 1e-9 0)\n"));
    EXPECT_TRUE(has(fall, "\nvdata out 0 pwl(0 0 1e-9 0)\n"));
    EXPECT_TRUE(has(fall, "\nvhold hold 0 pwl(0 3.299 1e-9 3.299)\n"));   // 1 mV below VDDIO
    EXPECT_TRUE(has(rise, "\nvenable_h enable_h 0 3.3\n")) << rise;
    EXPECT_EQ(count_of(rise, "pwl(0 0 1e-09 0 1.1e-09"), 0u);

    // OE_N falls at the edge after the tie opens
    const std::string td = "td=" + seconds(state_edge(arc));
    EXPECT_TRUE(has(rise, "meas tran p1_cell_rise trig v(oe_n) val=0.9 " + td + " fall=1 targ v(pad) val=1.65 " + td +
                              " rise=1\n"))
        << rise;
    EXPECT_TRUE(has(fall, "meas tran p1_cell_fall trig v(oe_n) val=0.9 " + td + " fall=1 targ v(pad) val=1.65 " + td +
                              " fall=1\n"))
        << fall;
    const auto oe = lines_starting(rise, "alter @vstim[pwl]");
    const auto tie = lines_starting(rise, "alter @vtie[pwl]");
    ASSERT_EQ(oe.size(), 2u);
    ASSERT_EQ(tie.size(), 2u);
    const std::vector<double> edge = pwl_numbers(oe[1]);
    ASSERT_EQ(edge.size(), 6u);
    EXPECT_NEAR(edge[2], state_edge(arc) * 1e-9, 1e-16);
    EXPECT_NEAR(edge[4] - edge[2], 0.76 / 0.6 * 1e-9, 1e-16);
    EXPECT_DOUBLE_EQ(edge[5], 0.0);
    EXPECT_NEAR(pwl_numbers(tie[1])[2], (state_edge(arc) - 0.5) * 1e-9, 1e-16);
    EXPECT_EQ(decks[0].deck.expects.size(), 8u);
    EXPECT_EQ(decks[1].deck.expects.size(), 10u);
}

TEST_F(FlowSavedStart, StateLackingANodeOrNotSolvedFailsTheDeck)
{
    auto states = std::make_shared<SavedStates>(*two_states(setup->context, arc, 0.25, 0.75));
    states->fall.nodes.erase("xdut.xa_q0_drv[0]");
    ArcDeckInput input;
    input.states = states;
    EXPECT_NO_THROW(enable_deck(setup->context, arc, {{0.76, 3.46}}, "x", input, Edge::rise));
    const std::string message = error_of([&] { enable_deck(setup->context, arc, {{0.76, 3.46}}, "x", input, Edge::fall); });
    EXPECT_TRUE(has(message, "lacks node xdut.xa_q0_drv[0]")) << message;
    EXPECT_TRUE(has(error_of([&] { point_decks(setup->context, arc, {{0.76, 3.46}}, "grid", 500.0, input); }),
                    "xa_q0_drv[0]"));
    states->fall.nodes["xdut.xa_q0_drv[0]"] = std::nan("");
    EXPECT_TRUE(has(error_of([&] { enable_deck(setup->context, arc, {{0.76, 3.46}}, "x", input, Edge::fall); }),
                    "lacks node xdut.xa_q0_drv[0]"));

    EXPECT_TRUE(has(error_of([&] { enable_deck(setup->context, arc, {{0.76, 3.46}}, "x", {}, Edge::rise); }),
                    "were not solved"));
    ArcDeckInput planned;
    planned.states = planned_states();
    EXPECT_TRUE(has(enable_deck(setup->context, arc, {{0.76, 3.46}}, "x", planned, Edge::fall).text,
                    "* the saved operating point of the fall direction"));

    ArcSpec no_data = arc;
    no_data.data_pin.clear();
    EXPECT_TRUE(has(error_of([&] { enable_deck(setup->context, no_data, {{0.76, 3.46}}, "x", input, Edge::rise); }),
                    "no data input"));
    ArcSpec out_pad = arc;
    out_pad.timing_type = "combinational";
    EXPECT_TRUE(has(error_of([&] { enable_deck(setup->context, out_pad, {{0.76, 3.46}}, "x", input, Edge::rise); }),
                    "no three_state_enable"));
}

// STATE DECKS

TEST_F(FlowSavedStart, RecordPowersUpEachDirectionAndTheOperatingPointPrintsEveryNode)
{
    const std::string record = state_record_deck(setup->context, arc, "record", {}).text;
    EXPECT_EQ(count_of(record, "\ntran "), 2u);
    EXPECT_TRUE(has(record, "\nvenable_h enable_h 0 pwl(0 0 1e-09 0 1.1e-09 3.3)\n")) << record;
    const auto data = lines_starting(record, "alter @vdata[pwl]");
    const auto hold = lines_starting(record, "alter @vhold[pwl]");
    ASSERT_EQ(data.size(), 2u);
    ASSERT_EQ(hold.size(), 2u);
    EXPECT_DOUBLE_EQ(pwl_numbers(data[0])[1], 1.8);
    EXPECT_DOUBLE_EQ(pwl_numbers(hold[0])[1], 0.0);
    EXPECT_DOUBLE_EQ(pwl_numbers(data[1])[1], 0.0);
    EXPECT_DOUBLE_EQ(pwl_numbers(hold[1])[1], 3.299);
    const auto& latches = setup->context.cell->latch_nodes;
    ASSERT_FALSE(latches.empty());
    EXPECT_TRUE(has(record, "meas tran latch_fall_0 find v(xdut." + latches[0] + ") at="));

    const std::map<std::string, double> levels{{latches[0], 3.3}};
    const auto op = state_op_deck(setup->context, arc, Edge::fall, levels, "op", {});
    EXPECT_TRUE(has(op.text, ".nodeset v(xdut." + latches[0] + ")=3.3\n")) << op.text;
    EXPECT_TRUE(has(op.text, "\nop\n"));
    EXPECT_TRUE(has(op.text, "\nvdata out 0 pwl(0 0 1e-9 0)\n"));
    EXPECT_TRUE(has(op.text, "\nop\nprint all\n"));
    EXPECT_EQ(op.expects, (std::vector<std::string>{"xdut.n1", "xdut.xa_q0_drv[0]", "pad"}));
}

TEST_F(FlowSavedStart, OperatingPointLackingANodeOrWithALatchOffItsRailFails)
{
    const std::string latch = setup->context.cell->latch_nodes.front();
    setup->context.nodes = {"n1", latch};
    const std::map<std::string, double> levels{{latch, 3.3}};
    // 10% of the 3.3 V swing either way from the record, just inside and just past
    std::map<std::string, double> values{{"xdut.n1", 1.0}, {"xdut." + latch, 3.3 - 0.329}, {"pad", 0.0}};
    EXPECT_NO_THROW(read_state_op(setup->context, arc, levels, values));
    values["xdut." + latch] = 3.3 - 0.331;
    EXPECT_TRUE(has(error_of([&] { read_state_op(setup->context, arc, levels, values); }), "latch node " + latch));
    values["xdut." + latch] = 3.3 + 0.331;
    EXPECT_TRUE(has(error_of([&] { read_state_op(setup->context, arc, levels, values); }), "latch node " + latch));
    values.erase("xdut.n1");
    EXPECT_TRUE(has(error_of([&] { read_state_op(setup->context, arc, levels, values); }), "lacks node xdut.n1"));

    EXPECT_TRUE(has(error_of([&] { read_state_record(setup->context, {{"latch_rise_0", 3.3}}); }), "latch_fall_0"));
}

TEST_F(FlowSavedStart, NegativeZeroReadsAsTheCacheReturnsIt)
{
    // The cache hands -0 back as 0, so a state read from a fresh run must write the same text
    setup->context.nodes = {"n1"};
    const SavedState fresh = read_state_op(setup->context, arc, {}, {{"xdut.n1", -0.0}, {"pad", 1e-9}});
    const SavedState cached = read_state_op(setup->context, arc, {}, {{"xdut.n1", 0.0}, {"pad", 1e-9}});
    EXPECT_EQ(initial_text(setup->context, arc, fresh), initial_text(setup->context, arc, cached));
    EXPECT_TRUE(has(initial_text(setup->context, arc, fresh), ".ic v(xdut.n1)=0\n"));
    const auto& latches = setup->context.cell->latch_nodes;
    const std::map<std::string, double> values{{"latch_rise_0", -0.0}, {"latch_fall_0", 3.3}};
    std::map<std::string, double> all = values;
    for (std::size_t k = 1; k < latches.size(); ++k) {
        all["latch_rise_" + std::to_string(k)] = 0.0;
        all["latch_fall_" + std::to_string(k)] = 0.0;
    }
    EXPECT_FALSE(std::signbit(read_state_record(setup->context, all).rise.at(latches[0])));
}

// SECOND SIMULATION
// One point on the extraction at cold: both edges from the saved states against the same edges, each
// transient solving its own operating point from the power-up record's latch levels. The R27 case
// runs beside them: a falling edge started from the rising state, whose PAD is then low, not high.

TEST(FlowSavedStartRun, SharedStartAgreesWithAFreshOperatingPoint)
{
    const fs::path extracted = extracted_netlist();
    ASSERT_TRUE(fs::exists(extracted)) << extracted << " is missing; make extract writes it";
    const fs::path root = fresh_folder("saved_start");
    auto setup = kit_setup("cold", {}, (root / "gpiov2.spice").string());
    prepare_extraction(*setup, extracted.string());

    const ArcSpec arc = enable_arc();
    const Point point{0.01, 0.01};
    auto run_all = [&](const std::vector<ixems::deck::Deck>& decks) { return simulate_all(root, decks); };
    const DeckRunner runner = [&](const std::vector<ixems::deck::Deck>& decks, const std::string&) {
        return run_all(decks);
    };

    ArcDeckInput input;
    input.pace = setup->context.corner->pace;
    const auto solved = solve_states({{&setup->context, &arc, input}}, runner);
    ASSERT_TRUE(solved[0].states) << solved[0].failure;
    input.states = solved[0].states;
    const StateLatches& latches = solved[0].latches;

    // The shared start, a fresh operating point of each direction, and the falling edge from the rising state
    auto crossed = std::make_shared<SavedStates>();
    crossed->fall = input.states->rise;
    ArcDeckInput wrong = input;
    wrong.states = crossed;
    const auto outcomes = run_all({enable_deck(setup->context, arc, {point}, "shared_rise", input, Edge::rise),
                                   enable_deck(setup->context, arc, {point}, "shared_fall", input, Edge::fall),
                                   enable_deck(setup->context, arc, {point}, "fresh_rise", input, Edge::rise, &latches.rise),
                                   enable_deck(setup->context, arc, {point}, "fresh_fall", input, Edge::fall, &latches.fall),
                                   enable_deck(setup->context, arc, {point}, "crossed_fall", wrong, Edge::fall)});
    for (std::size_t k = 0; k < 4; ++k)
        ASSERT_TRUE(outcomes[k].ok) << outcomes[k].deck << ": " << outcomes[k].message;

    for (const char* table : {"p0_cell_rise", "p0_rise_transition", "p0_cell_fall", "p0_fall_transition"}) {
        const bool rising = has(table, "rise");
        const double shared = outcomes[rising ? 0 : 1].values.at(table);
        const double fresh = outcomes[rising ? 2 : 3].values.at(table);
        std::cout << table << ": shared start " << shared * 1e9 << " ns, fresh operating point " << fresh * 1e9
                  << " ns, " << 100.0 * (shared - fresh) / fresh << "%\n";
        EXPECT_NEAR(shared, fresh, 0.005 * fresh) << table;
    }

    // From the rising state PAD sits low, where a falling edge must start high
    const double swing = pin_voltage(setup->context, "PAD");
    ASSERT_EQ(outcomes[4].values.count("p0_level_middle"), 1u) << outcomes[4].message;
    const std::string problem = point_settle_problem(
        {{"p0_level_start", 0.0}, {"p0_level_middle", outcomes[4].values.at("p0_level_middle")},
         {"p0_level_end", outcomes[4].values.count("p0_level_end") ? outcomes[4].values.at("p0_level_end") : 0.0}},
        0, true, swing);
    EXPECT_TRUE(has(problem, "before the second edge")) << problem;
    std::cout << "falling edge from the rising state: " << problem << "\n";
}
