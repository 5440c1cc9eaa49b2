#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "config/error.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "liberty/writer.hpp"

using namespace ixems;
using namespace ixems::liberty;

using namespace ixems::test;

namespace {

const std::string cases = std::string(IXEMS_SOURCE_DIR) + "/tests/cases/liberty/";

std::string kit_file() { return kit_gpiov2_liberty(); }

const Group& kit_library()
{
    static const Group library = parse_file(kit_file());
    return library;
}

// Message of the InputError thrown by the call, "" when nothing was thrown
template <typename Call>
std::string input_error(Call call)
{
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}


// Interpolates along the load axis first and then along the slew axis, so the arithmetic
// differs from the product form in Table::lookup.
double by_hand(double x1, double x2, double x1_low, double x1_high, double x2_low, double x2_high, double at_low_low,
               double at_low_high, double at_high_low, double at_high_high)
{
    double t2 = (x2 - x2_low) / (x2_high - x2_low);
    double low = at_low_low + t2 * (at_low_high - at_low_low);
    double high = at_high_low + t2 * (at_high_high - at_high_low);
    double t1 = (x1 - x1_low) / (x1_high - x1_low);
    return low + t1 * (high - low);
}

Arc grid_arc()
{
    std::optional<Arc> arc = find_arc(parse_file(cases + "tables.lib"), "grid", "Y", "A", "combinational", "");
    if (!arc)
        throw std::runtime_error("grid arc missing from tables.lib");
    return *arc;
}

std::string read_whole(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

// KIT FILE

TEST(LibertyKit, ParsesTheShippedFile)
{
    ASSERT_FALSE(kit_file().empty()) << "PDK_ROOT is not set";
    const Group& library = kit_library();
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
    ASSERT_EQ(library.children("cell").size(), 1u);
    EXPECT_EQ(library.children("cell")[0]->name(), "sky130_fd_io__top_gpiov2");
    EXPECT_EQ(library.value("default_operating_conditions"), "tt_tt_1p80v_x_3p30v_025C");

    const Attribute* cap_unit = library.attribute("capacitive_load_unit");
    ASSERT_NE(cap_unit, nullptr);
    EXPECT_TRUE(cap_unit->complex);
    ASSERT_EQ(cap_unit->values.size(), 2u);
    EXPECT_EQ(cap_unit->values[1], "pf");
}

TEST(LibertyKit, BusPinsAndPad)
{
    std::vector<PinInfo> pins = read_pins(*kit_library().children("cell")[0]);
    const PinInfo* dm2 = nullptr;
    const PinInfo* pad = nullptr;
    for (const PinInfo& pin : pins) {
        if (pin.name == "DM[2]")
            dm2 = &pin;
        if (pin.name == "PAD")
            pad = &pin;
    }
    ASSERT_NE(dm2, nullptr);
    EXPECT_EQ(dm2->related_power, "VCCD");
    EXPECT_EQ(dm2->related_ground, "VSSD");
    EXPECT_EQ(dm2->direction, "input");
    ASSERT_TRUE(dm2->capacitance.has_value());
    EXPECT_DOUBLE_EQ(*dm2->capacitance, 0.006439);

    ASSERT_NE(pad, nullptr);
    EXPECT_EQ(pad->direction, "inout");
    EXPECT_EQ(pad->three_state, "OE_N");
    EXPECT_EQ(pad->function, "(OUT)");
    ASSERT_TRUE(pad->max_capacitance.has_value());
    EXPECT_DOUBLE_EQ(*pad->max_capacitance, 551.117);
}

TEST(LibertyKit, OutToPadArc)
{
    std::optional<Arc> arc = find_arc(kit_library(), "sky130_fd_io__top_gpiov2", "PAD", "OUT", "combinational",
                                      "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
    ASSERT_TRUE(arc.has_value());
    EXPECT_EQ(arc->timing_sense, "positive_unate");
    ASSERT_EQ(arc->tables.size(), 4u);
    const Table& cell_rise = arc->tables.at("cell_rise");
    ASSERT_EQ(cell_rise.index_1.size(), 7u);
    ASSERT_EQ(cell_rise.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(cell_rise.lookup(0.01, 1.12721), 3.0909335);
    EXPECT_DOUBLE_EQ(arc->tables.at("fall_transition").lookup(1.5, 551.117), 17.874388);
}

TEST(LibertyKit, ArcAbsentOrPinUnknown)
{
    EXPECT_FALSE(find_arc(kit_library(), "sky130_fd_io__top_gpiov2", "PAD", "OUT", "combinational",
                          "!OE_N & !DM[2] & !DM[1] & !DM[0] & !SLOW")
                     .has_value());
    EXPECT_TRUE(has(input_error([] {
                             find_arc(kit_library(), "sky130_fd_io__top_gpiov2", "NOPIN", "OUT", "combinational", "");
                         }),
                         "has no pin NOPIN"));
    EXPECT_TRUE(has(input_error([] { find_arc(kit_library(), "nocell", "PAD", "OUT", "combinational", ""); }),
                         "has no cell nocell"));
}

TEST(LibertyKit, Conventions)
{
    Conventions conventions = read_conventions(kit_library());
    EXPECT_DOUBLE_EQ(conventions.input_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(conventions.input_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(conventions.output_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(conventions.output_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(conventions.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(conventions.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(conventions.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(conventions.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(conventions.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(conventions.zstate_leak_threshold_pct, 0.1);
    EXPECT_EQ(conventions.time_unit, "1ns");
    EXPECT_EQ(conventions.voltage_unit, "1V");
    EXPECT_EQ(conventions.pulling_resistance_unit, "1kohm");
    EXPECT_DOUBLE_EQ(conventions.cap_unit_value, 1.0);
    EXPECT_EQ(conventions.cap_unit_name, "pf");

    ASSERT_EQ(conventions.voltage_groups.size(), 4u);
    bool io_input = false, core_input = false;
    for (const auto& group : conventions.voltage_groups) {
        if (group.kind == "input_voltage" && group.name == "GENERAL_IO_VDDIO_VOLTAGE") {
            io_input = true;
            EXPECT_EQ(group.supply, "VDDIO");
            EXPECT_NEAR(group.ratio.at("vih"), 0.75, 1e-12);
            EXPECT_NEAR(group.ratio.at("vil"), 0.25, 1e-12);
        }
        if (group.kind == "input_voltage" && group.name == "GENERAL_CORE_VOLTAGE") {
            core_input = true;
            EXPECT_EQ(group.supply, "VCCD");
            EXPECT_NEAR(group.ratio.at("vih"), 0.7, 1e-12);
        }
    }
    EXPECT_TRUE(io_input);
    EXPECT_TRUE(core_input);
}

TEST(LibertyKit, ConventionMissingOrUnknownThrows)
{
    std::string missing = input_error([] { read_conventions(parse_file(cases + "missing_derate.lib")); });
    EXPECT_TRUE(has(missing, "missing_derate.lib:1: ")) << missing;
    EXPECT_TRUE(has(missing, "slew_derate_from_library")) << missing;

    std::string unknown = input_error([] { read_conventions(parse_file(cases + "unknown_voltage_group.lib")); });
    EXPECT_TRUE(has(unknown, "unknown_voltage_group.lib:22: ")) << unknown;
    EXPECT_TRUE(has(unknown, "GENERAL_VSWITCH_VOLTAGE")) << unknown;
}

TEST(LibertyKit, ZStateThresholdIsReadAndAMissingOrGarbledOneThrows)
{
    const std::string missing = input_error([] { read_conventions(parse_file(cases + "missing_zstate.lib")); });
    EXPECT_TRUE(has(missing, "missing_zstate.lib:1: ")) << missing;
    EXPECT_TRUE(has(missing, "zstate_leak_threshold_pct")) << missing;
    const std::string garbled = input_error([] { read_conventions(parse_file(cases + "garbled_zstate.lib")); });
    EXPECT_TRUE(has(garbled, "bad number '0.1%' for zstate_leak_threshold_pct")) << garbled;
    // a share of the driven current, above 0% and below 100%
    for (const char* name : {"zero_zstate.lib", "full_zstate.lib"}) {
        const std::string out = input_error([&] { read_conventions(parse_file(cases + name)); });
        EXPECT_TRUE(has(out, "must lie between 0 and 100")) << name << ": " << out;
    }
}

TEST(LibertyKit, BusAttributesInherited)
{
    std::vector<PinInfo> pins = read_pins(*parse_file(cases + "bus_inherit.lib").children("cell")[0]);
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_EQ(pins[0].name, "SEL[1]");
    EXPECT_EQ(pins[0].direction, "input");
    EXPECT_EQ(pins[0].related_power, "VCCD");
    EXPECT_EQ(pins[0].related_ground, "VSSD");
    EXPECT_EQ(pins[1].name, "SEL[0]");
    EXPECT_EQ(pins[1].related_power, "VCCHIB");
    EXPECT_DOUBLE_EQ(*pins[1].capacitance, 0.003);
    EXPECT_EQ(pins[2].name, "Y");
    EXPECT_FALSE(pins[2].capacitance.has_value());
}

TEST(LibertyKit, NormaliseWhen)
{
    EXPECT_EQ(normalise_when("(  !OE_N & DM[2] )"), "!OE_N&DM[2]");
    EXPECT_EQ(normalise_when("((A & B))"), "A&B");
    EXPECT_EQ(normalise_when("(A) & (B)"), "(A)&(B)");
    EXPECT_EQ(normalise_when(""), "");
}

// PARSER ERRORS

TEST(LibertyParser, UnbalancedBracesThrowWithLine)
{
    std::string unclosed = input_error([] { parse_file(cases + "unclosed_brace.lib"); });
    EXPECT_TRUE(has(unclosed, "unclosed_brace.lib:1: ")) << unclosed;
    EXPECT_TRUE(has(unclosed, "not closed")) << unclosed;

    std::string extra = input_error([] { parse_file(cases + "extra_brace.lib"); });
    EXPECT_TRUE(has(extra, "extra_brace.lib:9: ")) << extra;
    EXPECT_TRUE(has(extra, "unbalanced")) << extra;
}

TEST(LibertyParser, GarbledStatementThrowsWithLine)
{
    std::string message = input_error([] { parse_file(cases + "garbled_statement.lib"); });
    EXPECT_TRUE(has(message, "garbled_statement.lib:5: ")) << message;
    EXPECT_TRUE(has(message, "direction")) << message;
}

TEST(LibertyParser, GarbledNumberThrowsWithLine)
{
    Group library = parse_file(cases + "garbled_number.lib");
    std::string message = input_error([&] { find_arc(library, "broken", "Y", "A", "combinational", ""); });
    EXPECT_TRUE(has(message, "garbled_number.lib:19: ")) << message;
    EXPECT_TRUE(has(message, "3.1x9")) << message;
}

TEST(LibertyParser, MissingFileThrows)
{
    std::string message = input_error([] { parse_file(cases + "absent.lib"); });
    EXPECT_TRUE(has(message, "absent.lib")) << message;
    EXPECT_TRUE(has(message, "cannot open")) << message;
}

TEST(LibertyParser, ContinuationsCommentsAndQuotedRows)
{
    Group library = parse_text("library (x) { /* a */ define(a, library, string);\n"
                               "  values (\"1, 2\", \\\n \"3, 4\");\n"
                               "  cap : \"0.5\" ; // trailing\n"
                               "  plain : table_lookup\n"
                               "}\n",
                               "inline");
    const Attribute* values = library.attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0], "1, 2");
    EXPECT_EQ(values->values[1], "3, 4");
    EXPECT_EQ(values->value_lines[1], 3);
    EXPECT_EQ(library.value("cap"), "0.5");
    EXPECT_EQ(library.value("plain"), "table_lookup");
    EXPECT_EQ(library.attribute("define")->values.size(), 3u);
}

// TABLES

TEST(LibertyTable, GridPointsExactly)
{
    Arc arc = grid_arc();
    const Table& table = arc.tables.at("cell_rise");
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(table.lookup(table.index_1[i], table.index_2[j]), table.values[i][j]) << i << "," << j;
}

TEST(LibertyTable, OffGridBothAxesFirstInterval)
{
    Arc arc = grid_arc();
    const Table& table = arc.tables.at("cell_rise");
    double expected = by_hand(0.3, 0.6, 0.1, 0.5, 0.2, 1.0, 1.0, 2.0, 1.5, 3.1);
    EXPECT_NEAR(table.lookup(0.3, 0.6), expected, 1e-12);
}

TEST(LibertyTable, OffGridLastIntervalOfEachAxis)
{
    Arc arc = grid_arc();
    const Table& table = arc.tables.at("cell_rise");
    EXPECT_NEAR(table.lookup(1.2, 3.0), by_hand(1.2, 3.0, 0.5, 1.5, 1.0, 5.0, 3.1, 8.6, 4.9, 12.3), 1e-12);
    // First slew interval with the last load interval, which a swapped axis order would miss
    EXPECT_NEAR(table.lookup(0.3, 3.0), by_hand(0.3, 3.0, 0.1, 0.5, 1.0, 5.0, 2.0, 7.0, 3.1, 8.6), 1e-12);
    EXPECT_NEAR(table.lookup(1.2, 0.6), by_hand(1.2, 0.6, 0.5, 1.5, 0.2, 1.0, 1.5, 3.1, 2.2, 4.9), 1e-12);
}

TEST(LibertyTable, OutsideGridExtrapolatesFromEndInterval)
{
    Arc arc = grid_arc();
    const Table& table = arc.tables.at("cell_rise");
    EXPECT_NEAR(table.lookup(2.0, 0.1), by_hand(2.0, 0.1, 0.5, 1.5, 0.2, 1.0, 1.5, 3.1, 2.2, 4.9), 1e-12);
    EXPECT_NEAR(table.lookup(0.0, 9.0), by_hand(0.0, 9.0, 0.1, 0.5, 1.0, 5.0, 2.0, 7.0, 3.1, 8.6), 1e-12);
}

TEST(LibertyTable, OneRowOneColumnAndScalar)
{
    Arc arc = grid_arc();
    const Table& row = arc.tables.at("cell_fall");
    ASSERT_EQ(row.index_1.size(), 1u);
    EXPECT_NEAR(row.lookup(7.0, 3.0), 2.0 + (3.0 - 1.0) / (5.0 - 1.0) * (7.0 - 2.0), 1e-12);

    const Table& column = arc.tables.at("rise_transition");
    ASSERT_EQ(column.index_2.size(), 1u);
    EXPECT_NEAR(column.lookup(1.2, 7.0), 1.5 + (1.2 - 0.5) / (1.5 - 0.5) * (2.2 - 1.5), 1e-12);

    EXPECT_DOUBLE_EQ(arc.tables.at("fall_transition").lookup(3.0, 3.0), 0.25);

    std::optional<Arc> slew_only =
        find_arc(parse_file(cases + "tables.lib"), "grid", "Y", "A", "combinational", "( !A )");
    ASSERT_TRUE(slew_only.has_value());
    const Table& one_axis = slew_only->tables.at("cell_rise");
    ASSERT_EQ(one_axis.values.size(), 3u);
    EXPECT_NEAR(one_axis.lookup(1.0, 0.0), 0.6 + (1.0 - 0.5) / (1.5 - 0.5) * (1.1 - 0.6), 1e-12);
}

TEST(LibertyTable, ShapeMismatchAndSwappedTemplateThrow)
{
    Group mismatch = parse_file(cases + "shape_mismatch.lib");
    std::string message = input_error([&] { find_arc(mismatch, "broken", "Y", "A", "combinational", ""); });
    EXPECT_TRUE(has(message, "shape_mismatch.lib:19: ")) << message;

    Group swapped = parse_file(cases + "swapped_template.lib");
    message = input_error([&] { find_arc(swapped, "swapped", "Y", "A", "combinational", ""); });
    EXPECT_TRUE(has(message, "swapped_template.lib:3: ")) << message;
}

// WRITER

namespace {

Table make_table(std::vector<double> index_1, std::vector<double> index_2, double base)
{
    Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    for (size_t i = 0; i < index_1.size(); ++i) {
        table.values.emplace_back();
        for (size_t j = 0; j < index_2.size(); ++j)
            table.values.back().push_back(base + 0.1234567 * static_cast<double>(i) + 0.0456789 * static_cast<double>(j * j));
    }
    return table;
}

CornerInfo typical_corner(bool extrapolated)
{
    CornerInfo corner;
    corner.name = extrapolated ? "tt_125C_1v80_3v30" : "tt_025C_1v80_3v30";
    corner.temp_c = extrapolated ? 125 : 25;
    corner.voltage = 1.8;
    corner.extrapolated = extrapolated;
    corner.note = extrapolated ? "temperature beyond the simulated 100 C" : "";
    corner.voltage_map = {{"VCCD", 1.8}, {"VDDIO", 3.3}, {"VSSD", 0.0}, {"VSSIO", 0.0}};
    return corner;
}

CellModel two_arc_cell(const std::string& name)
{
    CellModel cell;
    cell.name = name;
    cell.area = 15000;
    cell.comments = {"Characterised from the kit netlist"};
    cell.pg_pins = {{"VCCD", "primary_power", "VCCD"},
                    {"VDDIO", "primary_power", "VDDIO"},
                    {"VSSD", "primary_ground", "VSSD"},
                    {"VSSIO", "primary_ground", "VSSIO"}};

    for (const char* bit : {"DM[2]", "DM[1]", "DM[0]"}) {
        PinModel pin;
        pin.info.name = bit;
        pin.info.direction = "input";
        pin.info.related_power = "VCCD";
        pin.info.related_ground = "VSSD";
        pin.info.capacitance = 0.006439;
        cell.pins.push_back(pin);
    }
    for (const char* name_of_input : {"OUT", "OE_N"}) {
        PinModel pin;
        pin.info.name = name_of_input;
        pin.info.direction = "input";
        pin.info.related_power = "VCCD";
        pin.info.related_ground = "VSSD";
        pin.info.capacitance = 0.00412;
        pin.info.max_transition = 1.5;
        // OE_N's rise and fall lie more than 5% apart, so both are written beside their mean
        if (pin.info.name == "OE_N") {
            pin.info.rise_capacitance = 0.00433;
            pin.info.fall_capacitance = 0.00391;
        }
        cell.pins.push_back(pin);
    }

    PinModel pad;
    pad.info.name = "PAD";
    pad.info.direction = "inout";
    pad.info.related_power = "VDDIO";
    pad.info.related_ground = "VSSIO";
    pad.info.function = "OUT";
    pad.info.three_state = "OE_N";
    pad.info.capacitance = 1.117215;
    pad.info.max_capacitance = 551.117;
    pad.info.max_transition = 25;
    pad.is_pad = true;

    Arc drive;
    drive.pin = "PAD";
    drive.related_pin = "OUT";
    drive.timing_type = "combinational";
    drive.timing_sense = "positive_unate";
    drive.when = "!OE_N & DM[2] & DM[1] & !DM[0]";
    drive.tables["cell_rise"] = make_table({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6}, 3.0909335);
    drive.tables["cell_fall"] = make_table({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6}, 3.3069394);
    drive.tables["rise_transition"] = make_table({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6}, 1.2040302);
    drive.tables["fall_transition"] = make_table({0.01, 0.76, 1.5}, {1.18, 3.46, 15.6}, 0.8413479);

    Arc enable;
    enable.pin = "PAD";
    enable.related_pin = "OE_N";
    enable.timing_type = "three_state_enable";
    enable.timing_sense = "negative_unate";
    enable.when = "DM[2] & DM[1] & !DM[0]";
    enable.tables["cell_rise"] = make_table({0.01, 1.5}, {1.18, 3.46, 15.6}, 4.1);
    enable.tables["cell_fall"] = make_table({0.01, 1.5}, {1.18, 3.46, 15.6}, 4.4);
    enable.tables["rise_transition"] = make_table({0.01, 1.5}, {1.18, 3.46, 15.6}, 1.3);
    enable.tables["fall_transition"] = make_table({0.01, 1.5}, {1.18, 3.46, 15.6}, 0.9);

    pad.timing = {drive, enable};
    cell.pins.push_back(pad);
    return cell;
}

std::filesystem::path scratch_folder(const std::string& name)
{
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("ixems_test_" + name + "_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

TEST(LibertyWriter, RoundTripOfTwoArcCell)
{
    Conventions conventions = read_conventions(kit_library());
    CellModel cell = two_arc_cell("ixems_gpiov2");
    std::string text = write_library("ixems_gpiov2_tt", conventions, typical_corner(false), {cell});

    Group library = parse_text(text, "written");
    EXPECT_EQ(library.name(), "ixems_gpiov2_tt");
    EXPECT_EQ(library.value("delay_model"), "table_lookup");
    EXPECT_EQ(library.value("default_operating_conditions"), "tt_025C_1v80_3v30");
    EXPECT_EQ(library.value("nom_voltage"), "1.8");
    ASSERT_EQ(library.children("operating_conditions").size(), 1u);

    Conventions again = read_conventions(library);
    EXPECT_DOUBLE_EQ(again.slew_upper_rise, 80);
    EXPECT_EQ(again.time_unit, "1ns");
    EXPECT_EQ(again.cap_unit_name, "pf");
    for (const auto& group : again.voltage_groups) {
        if (group.kind == "input_voltage" && group.name == "GENERAL_IO_VDDIO_VOLTAGE") {
            EXPECT_NEAR(group.ratio.at("vih"), 0.75, 1e-12);
        }
    }

    const Group& cell_group = *library.children("cell")[0];
    EXPECT_EQ(cell_group.value("pad_cell"), "true");
    EXPECT_EQ(cell_group.value("dont_use"), "true");
    ASSERT_EQ(cell_group.children("bus").size(), 1u);
    EXPECT_EQ(cell_group.children("pg_pin").size(), 4u);

    std::vector<PinInfo> pins = read_pins(cell_group);
    ASSERT_EQ(pins.size(), cell.pins.size());
    for (size_t i = 0; i < pins.size(); ++i) {
        EXPECT_EQ(pins[i].name, cell.pins[i].info.name);
        EXPECT_EQ(pins[i].direction, cell.pins[i].info.direction);
        EXPECT_EQ(pins[i].related_power, cell.pins[i].info.related_power);
        EXPECT_EQ(pins[i].capacitance.has_value(), cell.pins[i].info.capacitance.has_value());
        EXPECT_EQ(pins[i].rise_capacitance, cell.pins[i].info.rise_capacitance) << pins[i].name;
        EXPECT_EQ(pins[i].fall_capacitance, cell.pins[i].info.fall_capacitance) << pins[i].name;
    }
    EXPECT_EQ(pins.back().three_state, "OE_N");
    EXPECT_DOUBLE_EQ(*pins.back().max_capacitance, 551.117);

    for (const Arc& written : cell.pins.back().timing) {
        std::optional<Arc> read =
            find_arc(library, "ixems_gpiov2", "PAD", written.related_pin, written.timing_type, written.when);
        ASSERT_TRUE(read.has_value()) << written.related_pin;
        EXPECT_EQ(read->timing_sense, written.timing_sense);
        ASSERT_EQ(read->tables.size(), 4u);
        for (const auto& [table_class, table] : written.tables) {
            const Table& back = read->tables.at(table_class);
            ASSERT_EQ(back.index_1.size(), table.index_1.size());
            ASSERT_EQ(back.index_2.size(), table.index_2.size());
            for (size_t i = 0; i < table.values.size(); ++i)
                for (size_t j = 0; j < table.values[i].size(); ++j)
                    EXPECT_NEAR(back.values[i][j], table.values[i][j], 1e-6 * std::fabs(table.values[i][j]));
        }
    }
    EXPECT_FALSE(has(text, "extrapolated"));
}

TEST(LibertyWriter, OpenStaAndYosysReadWithoutWarning)
{
    Conventions conventions = read_conventions(kit_library());
    std::filesystem::path folder = scratch_folder("writer");
    std::filesystem::path lib = folder / "ixems_gpiov2.lib";
    {
        std::ofstream out(lib);
        out << write_library("ixems_gpiov2_tt", conventions, typical_corner(false),
                             {two_arc_cell("ixems_gpiov2")});
    }

    std::filesystem::path script = folder / "read.tcl";
    {
        std::ofstream out(script);
        out << "read_liberty " << lib.string() << "\n"
            << "puts \"pins [llength [get_lib_pins ixems_gpiov2_tt/ixems_gpiov2/*]]\"\n"
            << "puts \"bit [get_full_name [get_lib_pins ixems_gpiov2_tt/ixems_gpiov2/DM\\[2\\]]]\"\n";
    }
    std::filesystem::path sta_log = folder / "sta.log";
    int sta = std::system(("sta -no_init -exit " + script.string() + " > " + sta_log.string() + " 2>&1").c_str());
    std::string sta_output = read_whole(sta_log.string());
    ASSERT_EQ(sta, 0) << sta_output;
    EXPECT_FALSE(has(sta_output, "Warning")) << sta_output;
    EXPECT_FALSE(has(sta_output, "Error")) << sta_output;
    EXPECT_TRUE(has(sta_output, "pins 7")) << sta_output;
    EXPECT_TRUE(has(sta_output, "bit DM[2]")) << sta_output;

    std::filesystem::path yosys_log = folder / "yosys.log";
    int yosys = std::system(
        ("yosys -p \"read_liberty -lib " + lib.string() + "\" > " + yosys_log.string() + " 2>&1").c_str());
    std::string yosys_output = read_whole(yosys_log.string());
    ASSERT_EQ(yosys, 0) << yosys_output;
    EXPECT_FALSE(has(yosys_output, "Warning")) << yosys_output;
    EXPECT_FALSE(has(yosys_output, "ERROR")) << yosys_output;
    EXPECT_TRUE(has(yosys_output, "ixems_gpiov2")) << yosys_output;

    std::filesystem::remove_all(folder);
}

TEST(LibertyWriter, ExtrapolatedCornerCarriesComment)
{
    Conventions conventions = read_conventions(kit_library());
    std::string text = write_library("ixems_gpiov2_hot", conventions, typical_corner(true),
                                     {two_arc_cell("ixems_gpiov2_a"), two_arc_cell("ixems_gpiov2_b")});

    std::string marker = "/* Corner tt_125C_1v80_3v30 is extrapolated";
    size_t first = text.find(marker);
    ASSERT_NE(first, std::string::npos) << text.substr(0, 400);
    EXPECT_LT(first, text.find("delay_model"));
    size_t count = 0;
    for (size_t at = first; at != std::string::npos; at = text.find(marker, at + 1))
        ++count;
    EXPECT_EQ(count, 3u);
    EXPECT_TRUE(has(text, "temperature beyond the simulated 100 C"));
    EXPECT_NO_THROW(parse_text(text, "extrapolated"));
}

TEST(LibertyWriter, MissingSupplyVoltageThrows)
{
    Conventions conventions = read_conventions(kit_library());
    CornerInfo corner = typical_corner(false);
    corner.voltage_map = {{"VCCD", 1.8}, {"VSSD", 0.0}};
    std::string message =
        input_error([&] { write_library("x", conventions, corner, {two_arc_cell("ixems_gpiov2")}); });
    EXPECT_TRUE(has(message, "VDDIO")) << message;
}

TEST(LibertyWriter, TablesScaledToLibraryUnits)
{
    Conventions conventions = read_conventions(kit_library());
    conventions.time_unit = "1ps";
    conventions.cap_unit_name = "ff";
    CellModel cell = two_arc_cell("ixems_gpiov2");
    Group library = parse_text(write_library("scaled", conventions, typical_corner(false), {cell}), "scaled");

    const Arc& written = cell.pins.back().timing.front();
    std::optional<Arc> read = find_arc(library, "ixems_gpiov2", "PAD", "OUT", "combinational", written.when);
    ASSERT_TRUE(read.has_value());
    const Table& back = read->tables.at("cell_rise");
    const Table& table = written.tables.at("cell_rise");
    EXPECT_NEAR(back.index_1[1], table.index_1[1] * 1000, 1e-9);
    EXPECT_NEAR(back.index_2[2], table.index_2[2] * 1000, 1e-9);
    EXPECT_NEAR(back.values[2][1], table.values[2][1] * 1000, 1e-6 * table.values[2][1] * 1000);
    EXPECT_NEAR(*read_pins(*library.children("cell")[0]).back().capacitance, 1117.215, 1e-9);

    conventions.time_unit = "1fortnight";
    EXPECT_THROW(write_library("scaled", conventions, typical_corner(false), {cell}), InputError);
}

// UNIT OF EACH QUANTITY

TEST(LibertyUnits, EachQuantityInTheHeadersOwnUnit)
{
    if (kit_file().empty())
        GTEST_SKIP() << "PDK_ROOT is not set";
    Conventions conventions = read_conventions(kit_library());
    conventions.time_unit = "1ps";
    conventions.cap_unit_value = 1.0;
    conventions.cap_unit_name = "ff";
    conventions.current_unit = "1uA";
    conventions.voltage_unit = "1mV";

    Table table;
    table.index_1 = {0.01, 1.5};        // ns
    table.index_2 = {1.18, 15.6};       // pF
    table.values = {{2.0, 3.0}, {4.0, 5.0}};

    // Indexes are always input transition (time) and output capacitance
    const std::string indexes = "index_1 (\"10, 1500\");\n  index_2 (\"1180, 15600\");";
    const std::map<Quantity, std::string> expected = {
        {Quantity::time, "values (\"2000, 3000\", \\\n    \"4000, 5000\");"},           // ps
        {Quantity::capacitance, "values (\"2000, 3000\", \\\n    \"4000, 5000\");"},    // fF
        {Quantity::current, "values (\"2000, 3000\", \\\n    \"4000, 5000\");"},        // uA
        {Quantity::energy, "values (\"2e+09, 3e+09\", \\\n    \"4e+09, 5e+09\");"},      // fF mV2
    };
    for (const auto& [quantity, values] : expected) {
        const std::string text = write_table_text({"some_table", quantity}, table, conventions);
        EXPECT_TRUE(has(text, indexes)) << text;
        EXPECT_TRUE(has(text, values)) << text;
    }

    // The default units leave every number as it is
    const Conventions kit = read_conventions(kit_library());
    const std::string plain = write_table_text(kTimingClasses[0], table, kit);
    EXPECT_TRUE(has(plain, "cell_rise (delay_template_2x2) {")) << plain;
    EXPECT_TRUE(has(plain, "values (\"2, 3\", \\\n    \"4, 5\");")) << plain;
}

TEST(LibertyUnits, UnknownCurrentUnitFails)
{
    if (kit_file().empty())
        GTEST_SKIP() << "PDK_ROOT is not set";
    Conventions conventions = read_conventions(kit_library());
    conventions.current_unit = "1kA";
    Table table;
    table.index_1 = {0.01};
    table.values = {{1.0}};
    EXPECT_TRUE(has(error_of([&] { write_table_text({"x", Quantity::current}, table, conventions); }), "current_unit"));
}
