#include <gtest/gtest.h>

#include "deck_text.hpp"
#include "kit_setup.hpp"
#include "simulate.hpp"
#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/library.hpp"
#include "liberty/pin_capacitance.hpp"
#include "liberty/writer.hpp"

namespace fs = std::filesystem;
using ixems::InputError;
using namespace ixems::liberty;
using ixems::deck::node_name;
using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/flow/";
const std::vector<std::string> kPorts = {"PAD", "OUT", "OE_N", "VDDIO", "VSSIO"};

// A run of the stand-in, whose capacitor on OUT and DC path beside it are set here
struct ChargeRun {
    std::vector<PinCharge> plan;
    CapacitanceReading reading;
    std::string log;
};

ChargeRun run_charge(double cap_pf, double leak_ohm, const std::string& label)
{
    const fs::path folder = fresh_folder(label);
    std::string netlist = read_text(kCases + "pin_capacitor.spice");
    const std::string param = ".param cap_pf=1 leak_ohm=1e15\n";
    EXPECT_TRUE(has(netlist, param));
    netlist.replace(netlist.find(param), param.size(),
                    ".param cap_pf=" + std::to_string(cap_pf) + " leak_ohm=" + std::to_string(leak_ohm) + "\n");
    std::ofstream(folder / "standin.spice") << netlist;

    auto setup = kit_setup("tt", kPorts, (folder / "standin.spice").string());
    setup->corners.model_file = kCases + "no_models.lib";
    const std::string charge_template = ixems::deck::read_template(kSource + "/decks/pin_charge.sp");
    const ixems::deck::Deck deck = pin_charge_deck(setup->context, charge_template, label);
    const PointRun run = simulate(folder, deck.text, deck.expects);
    const ixems::engine::Outcome outcome = outcome_of(deck.name, run);
    ChargeRun result;
    result.plan = charge_plan(setup->context, capacitance_pins(setup->context));
    result.reading = read_pin_capacitance(result.plan, outcome);
    result.log = run.log;
    return result;
}

const PinCapacitance& pin_of(const CapacitanceReading& reading, const std::string& pin)
{
    for (const auto& each : reading.pins)
        if (each.pin == pin)
            return each;
    throw InputError("no reading of " + pin);
}

// The four measures of each edge of the stand-in's plan, for a given rise and fall in pF
std::map<std::string, double> edge_values(const std::vector<PinCharge>& plan, double rise_pf, double fall_pf)
{
    std::map<std::string, double> values;
    for (const PinCharge& charge : plan)
        for (const ChargeEdge& edge : {charge.first, charge.second}) {
            const double change = edge.rising ? charge.swing : -charge.swing;
            values[charge_measure(charge.pin, "charge", edge.rising)] =
                -(edge.rising ? rise_pf : fall_pf) * 1e-12 * change;
            values[charge_measure(charge.pin, "before", edge.rising)] = 0;
            values[charge_measure(charge.pin, "late", edge.rising)] = 0;
            values[charge_measure(charge.pin, "after", edge.rising)] = 0;
        }
    return values;
}

// The numbers inside a source's pwl( ... )
std::vector<double> source_points(const std::string& line)
{
    const std::size_t open = line.find("pwl("), close = line.rfind(')');
    EXPECT_NE(open, std::string::npos) << line;
    EXPECT_NE(close, std::string::npos) << line;
    std::istringstream words(line.substr(open + 4, close - open - 4));
    std::vector<double> numbers;
    double value;
    while (words >> value)
        numbers.push_back(value);
    return numbers;
}

bool has_problem(const CapacitanceReading& reading, const std::string& part)
{
    for (const auto& problem : reading.problems)
        if (has(problem, part))
            return true;
    return false;
}

}  // namespace

// PINS AND DECK

TEST(FlowCapacitance, EveryKitInputInItsOwnDomainWithThePowerUpPinsLast)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto setup = kit_setup("cold", {}, "/scratch/gpiov2.spice");
    // Every pin of the kit's cell and every supply, as the prepared netlist's ports would list them
    for (const auto& [name, pin] : setup->context.pins)
        setup->context.ports.push_back(name);
    for (const auto& supply : setup->context.cell->supplies)
        setup->context.ports.push_back(supply.pin);
    const auto pins = capacitance_pins(setup->context);
    ASSERT_EQ(pins.size(), 19u);
    EXPECT_EQ(pins[17], "HLD_H_N");
    EXPECT_EQ(pins[18], "ENABLE_H");
    for (const char* left_out : {"PAD", "VDDIO", "IN", "AMUXBUS_A", "TIE_HI_ESD"})
        EXPECT_EQ(std::count(pins.begin(), pins.end(), left_out), 0) << left_out;

    const std::string charge_template = ixems::deck::read_template(kSource + "/decks/pin_charge.sp");
    const ixems::deck::Deck deck = pin_charge_deck(setup->context, charge_template, "charge");
    const std::string& text = deck.text;
    EXPECT_EQ(text.find('{'), std::string::npos);
    EXPECT_TRUE(has(text, "\nvpad pad 0 0\n")) << text;
    EXPECT_FALSE(has(text, "\nvin "));
    // OUT has no level in the mode, so it is held low and rises first; OE_N is held high and falls first
    const auto plan = charge_plan(setup->context, pins);
    for (const PinCharge& charge : plan) {
        const auto lines = lines_starting(text, "v" + node_name(charge.pin) + " ");
        ASSERT_EQ(lines.size(), 1u) << charge.pin;
        // Each edge is four points: its start, 1 ps on, its end and 1 ps after
        const std::vector<double> points = source_points(lines.front());
        ASSERT_GE(points.size(), 18u) << lines.front();
        const std::vector<double> edges(points.end() - 16, points.end());
        const double held = charge.level * charge.swing, other = charge.swing - held;
        EXPECT_NEAR(edges[0], charge.first.start * 1e-9, 1e-18) << charge.pin;
        EXPECT_NEAR(edges[2] - edges[0], 1e-12, 1e-18) << charge.pin;
        EXPECT_NEAR(edges[4] - edges[0], kChargeRamp * 1e-9, 1e-18) << charge.pin;
        EXPECT_NEAR(edges[6] - edges[4], 1e-12, 1e-18) << charge.pin;
        EXPECT_NEAR(edges[8], charge.second.start * 1e-9, 1e-18) << charge.pin;
        const double step = 0.001 / kChargeRamp;
        const std::vector<double> volts = {held,  held + (other - held) * step, other, other,
                                           other, other + (held - other) * step, held,  held};
        for (std::size_t k = 0; k < volts.size(); ++k)
            EXPECT_NEAR(edges[2 * k + 1], volts[k], 1e-9) << charge.pin << " point " << k;
        EXPECT_EQ(charge.first.rising, charge.level == 0) << charge.pin;
        EXPECT_NE(charge.first.rising, charge.second.rising) << charge.pin;
    }
    const auto& out = plan[std::find(pins.begin(), pins.end(), "OUT") - pins.begin()];
    EXPECT_EQ(out.level, 0);
    EXPECT_DOUBLE_EQ(out.swing, 1.95);
    const auto& enable = plan.back();
    EXPECT_EQ(enable.level, 1);
    EXPECT_DOUBLE_EQ(enable.swing, 3.6);
    // The power-up pins rise in their turn first and are lowered only at the end
    EXPECT_TRUE(has(text, "venable_h enable_h 0 pwl(0 0 1e-09 0 1.1e-09 3.6 ")) << text;
    EXPECT_TRUE(has(text, "vhld_h_n hld_h_n 0 pwl(0 0 2e-09 0 2.1e-09 3.6 ")) << text;
    EXPECT_EQ(deck.expects.size(), 19u * 2 * 4);
    EXPECT_DOUBLE_EQ(deck.cost_ns, charge_stop(plan));
    // 38 edges of 3.3 ns at cold, the first window opening just before 10 ns
    EXPECT_NEAR(deck.cost_ns, 10.0 - kChargeLead + 38 * (kChargeLead + kChargeRamp + 0.8 * kChargeSettle + kChargeGap),
                1e-9);
    EXPECT_LT(deck.cost_ns, 140.0);
    // Each window closes before the next one opens, and a slower corner settles longer
    for (std::size_t k = 0; k < plan.size(); ++k) {
        EXPECT_LT(plan[k].first.to, plan[k].second.from) << plan[k].pin;
        if (k + 1 < plan.size()) {
            EXPECT_LT(plan[k].second.to, plan[k + 1].first.from) << plan[k].pin;
        }
        EXPECT_NEAR(plan[k].first.to - plan[k].first.start, kChargeRamp + 0.8 * kChargeSettle, 1e-12);
    }
    auto slow = kit_setup("ss", setup->context.ports, "/scratch/gpiov2.spice");
    const auto slow_plan = charge_plan(slow->context, pins);
    EXPECT_NEAR(slow_plan[0].first.to - slow_plan[0].first.start, kChargeRamp + 1.5 * kChargeSettle, 1e-12);
}

// CHARGE OVER SWING
// A 1.00 pF capacitor on OUT, ramped by 1.8 V at tt, must read 1.00 pF within 1%, and the
// comparison with that figure must fail for a capacitor half or twice as large

TEST(FlowCapacitance, KnownCapacitorGivesItsValue)
{
    const ChargeRun run = run_charge(1.00, 1e15, "charge_known");
    ASSERT_TRUE(run.reading.problems.empty()) << run.reading.problems.front() << "\n" << run.log;
    ASSERT_EQ(run.reading.pins.size(), 2u);
    const PinCapacitance& out = pin_of(run.reading, "OUT");
    EXPECT_DOUBLE_EQ(out.swing, 1.8);
    EXPECT_EQ(capacitance_problem(out.rise, 1.00, 0.01), "") << out.rise;
    EXPECT_EQ(capacitance_problem(out.fall, 1.00, 0.01), "") << out.fall;
    const PinCapacitance& enable = pin_of(run.reading, "OE_N");
    EXPECT_EQ(capacitance_problem(enable.rise, 0.25, 0.01), "") << enable.rise;
    EXPECT_EQ(capacitance_problem(enable.fall, 0.25, 0.01), "") << enable.fall;
    std::cout << "OUT: rise " << out.rise << " pF, fall " << out.fall << " pF; OE_N: rise " << enable.rise
              << " pF, fall " << enable.fall << " pF\n";
}

TEST(FlowCapacitance, HalfOrTwiceTheCapacitorFails)
{
    for (double cap_pf : {0.5, 2.0}) {
        const ChargeRun run = run_charge(cap_pf, 1e15, "charge_" + std::to_string(cap_pf));
        ASSERT_TRUE(run.reading.problems.empty()) << run.reading.problems.front() << "\n" << run.log;
        const PinCapacitance& out = pin_of(run.reading, "OUT");
        EXPECT_EQ(capacitance_problem(out.rise, cap_pf, 0.01), "") << out.rise;
        for (double measured : {out.rise, out.fall}) {
            const std::string problem = capacitance_problem(measured, 1.00, 0.01);
            EXPECT_TRUE(has(problem, "against 1 pF expected")) << cap_pf << " pF: " << problem;
        }
    }
    // Just inside and just past the 1% of the comparison itself
    EXPECT_EQ(capacitance_problem(1.0099, 1.00, 0.01), "");
    EXPECT_EQ(capacitance_problem(0.9901, 1.00, 0.01), "");
    EXPECT_NE(capacitance_problem(1.0101, 1.00, 0.01), "");
    EXPECT_NE(capacitance_problem(0.9899, 1.00, 0.01), "");
    EXPECT_NE(capacitance_problem(std::nan(""), 1.00, 0.01), "");
    EXPECT_THROW(capacitance_problem(1.0, 0.0, 0.01), InputError);
}

TEST(FlowCapacitance, DirectCurrentPathDoesNotCount)
{
    // 100 kohm beside the capacitor carries 18 uA at the rail, 2.8% of the edge's charge over the window
    const ChargeRun run = run_charge(1.00, 1e5, "charge_leak");
    ASSERT_TRUE(run.reading.problems.empty()) << run.reading.problems.front() << "\n" << run.log;
    const PinCapacitance& out = pin_of(run.reading, "OUT");
    EXPECT_EQ(capacitance_problem(out.rise, 1.00, 0.01), "") << out.rise;
    EXPECT_EQ(capacitance_problem(out.fall, 1.00, 0.01), "") << out.fall;
}

// READING

TEST(FlowCapacitance, MissingMeasureOrFailedRunFails)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto setup = kit_setup("tt", kPorts, "/scratch/standin.spice");
    const auto plan = charge_plan(setup->context, capacitance_pins(setup->context));
    auto values = edge_values(plan, 1.0, 1.0);
    CapacitanceReading whole = read_pin_capacitance(plan, values);
    ASSERT_TRUE(whole.problems.empty()) << whole.problems.front();
    EXPECT_NEAR(pin_of(whole, "OUT").rise, 1.0, 1e-9);

    values.erase(charge_measure("OUT", "after", false));
    values[charge_measure("OE_N", "charge", true)] = std::nan("");
    const CapacitanceReading lacking = read_pin_capacitance(plan, values);
    EXPECT_TRUE(has_problem(lacking, "OUT fall: measure out_after_fall is missing"));
    EXPECT_TRUE(has_problem(lacking, "OE_N rise: measure oe_n_charge_rise is missing"));
    EXPECT_TRUE(lacking.pins.empty());

    ixems::engine::Outcome failed;
    failed.deck = "charge";
    failed.ok = false;
    failed.message = "measure out_charge_rise failed";
    failed.values = edge_values(plan, 1.0, 1.0);
    const CapacitanceReading run = read_pin_capacitance(plan, failed);
    ASSERT_FALSE(run.problems.empty());
    EXPECT_TRUE(has(run.problems.front(), "deck charge failed: measure out_charge_rise failed"));

    // A current still moving at the window's end, and a charge of the wrong sense
    values = edge_values(plan, 1.0, 1.0);
    // 250 uA over the span of 0.5 ns before the last is 0.125 pC, 6.9% of the 1.8 pC edge, and 150 uA is 4.2%
    values[charge_measure("OUT", "late", true)] = -250e-6;
    EXPECT_TRUE(has_problem(read_pin_capacitance(plan, values), "OUT rise: current still moving"));
    values[charge_measure("OUT", "late", true)] = -150e-6;
    EXPECT_TRUE(read_pin_capacitance(plan, values).problems.empty());
    values = edge_values(plan, 1.0, -1.0);
    EXPECT_TRUE(has_problem(read_pin_capacitance(plan, values), "not a positive capacitance"));
}

// WRITTEN VALUES
// Rise and fall are written apart when they differ by more than 5% of their mean

TEST(FlowCapacitance, RiseAndFallJustUnderFivePercentApartWriteOneValueAndJustOverAllThree)
{
    const WrittenCapacitance under = written_capacitance(1.0245, 0.9755);
    EXPECT_DOUBLE_EQ(under.capacitance, 1.0);
    EXPECT_FALSE(under.rise.has_value());
    EXPECT_FALSE(under.fall.has_value());
    const WrittenCapacitance over = written_capacitance(1.0255, 0.9745);
    EXPECT_DOUBLE_EQ(over.capacitance, 1.0);
    ASSERT_TRUE(over.rise.has_value() && over.fall.has_value());
    EXPECT_DOUBLE_EQ(*over.rise, 1.0255);
    EXPECT_DOUBLE_EQ(*over.fall, 0.9745);
    EXPECT_THROW(written_capacitance(1.0, 0.0), InputError);

    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    auto setup = kit_setup("tt", kPorts, "/scratch/standin.spice");
    ixems::liberty::CellModel model = cell_model(setup->context, {});
    apply_capacitance(model, {{"OUT", 1.8, 0.0102451, 0.0097551}, {"OE_N", 1.8, 0.0102551, 0.0097451}});
    ixems::liberty::CornerInfo corner;
    corner.name = "tt";
    corner.temp_c = 25;
    corner.voltage = 1.8;
    for (const auto& supply : setup->context.cell->supplies)
        corner.voltage_map.push_back({supply.pin, 1.8});
    const std::string text = ixems::liberty::write_library("written", setup->context.conventions, corner, {model});
    const auto block = [&](const std::string& pin) {
        const std::size_t at = text.find("pin (\"" + pin + "\")");
        EXPECT_NE(at, std::string::npos) << pin;
        return text.substr(at, text.find('}', at) - at);
    };
    const std::string out = block("OUT"), enable = block("OE_N");
    EXPECT_TRUE(has(out, "capacitance : 0.0100001;")) << out;
    EXPECT_FALSE(has(out, "rise_capacitance")) << out;
    EXPECT_FALSE(has(out, "fall_capacitance")) << out;
    EXPECT_TRUE(has(enable, "capacitance : 0.0100001;")) << enable;
    EXPECT_TRUE(has(enable, "rise_capacitance : 0.0102551;")) << enable;
    EXPECT_TRUE(has(enable, "fall_capacitance : 0.0097451;")) << enable;
    // PAD and the pins without a measure carry none
    EXPECT_FALSE(has(block("PAD"), "capacitance :")) << block("PAD");
    EXPECT_TRUE(has(error_of([&] { apply_capacitance(model, {{"DM[2]", 1.8, 0.01, 0.01}}); }), "no pin DM[2]"));
}
