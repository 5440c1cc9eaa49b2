#include <gtest/gtest.h>

#include "support.hpp"
#include "test_ibis_sample.hpp"

#include <cmath>
#include <string>

#include "ibis/reader.hpp"
#include "ibis/writer.hpp"

using namespace ixems;
using namespace ixems::ibis;
using namespace ixems::test;

namespace {

const std::string kCases = kSource + "/tests/cases/ibis/";

std::string read_error(const std::string& name)
{
    return error_of([&] { read_ibs(kCases + name); });
}

std::string text_error(const std::string& text)
{
    return error_of([&] { read_ibs_text(text, "edited.ibs"); });
}

// The sample's text with the first occurrence of old replaced
std::string sample_with(const std::string& old, const std::string& replacement)
{
    std::string text = read_text(kCases + "sample.ibs");
    const size_t at = text.find(old);
    EXPECT_NE(at, std::string::npos) << old;
    if (at != std::string::npos)
        text.replace(at, old.size(), replacement);
    return text;
}

// Rows after the [Pulldown] header line so that the table has the given count
std::string sample_with_pulldown_rows(size_t rows)
{
    std::string extra;
    for (size_t i = 8; i < rows; ++i)
        extra += std::to_string(7 + i) + "  0.07  0.05  0.09\n";
    return sample_with("6.6            0.06231        0.04698        0.07988\n",
                       "6.6            0.06231        0.04698        0.07988\n" + extra);
}

}  // namespace

// ORDINARY FILES

TEST(IbisReader, SampleReadsBackAsWritten)
{
    expect_same(ibis_sample(), read_ibs(kCases + "sample.ibs"), 0.0);
}

TEST(IbisReader, OrdinaryFileWithUnitsCommentsAndSkippedKeywords)
{
    const File file = read_ibs(kCases + "ordinary.ibs");
    EXPECT_EQ(file.ibis_version, "5.0");
    EXPECT_EQ(file.file_name, "ordinary.ibs");
    EXPECT_EQ(file.file_rev, "0.3");
    EXPECT_EQ(file.date, "a test input of the reader");
    EXPECT_EQ(file.source, "Test input of the reader on two lines.");
    EXPECT_EQ(file.notes, (std::vector<std::string>{"First note.", "", "Third note, after a blank one."}));
    EXPECT_FALSE(file.typ_only);

    ASSERT_EQ(file.components.size(), 1u);
    const Component& component = file.components[0];
    EXPECT_EQ(component.name, "ordinary_part");
    EXPECT_EQ(component.manufacturer, "nobody");
    expect_near({0.25, 0.2, 0.3}, component.r_pkg, 1e-15, "R_pkg");
    expect_near({2.5e-9, kNA, 3e-9}, component.l_pkg, 1e-15, "L_pkg");
    expect_near({0.8e-12, 0.7e-12, kNA}, component.c_pkg, 1e-15, "C_pkg");
    ASSERT_EQ(component.pins.size(), 3u);
    EXPECT_EQ(component.pins[0].name, "A1");
    EXPECT_EQ(component.pins[0].signal, "DATA");
    EXPECT_EQ(component.pins[0].model, "out_model");
    EXPECT_EQ(component.pins[2].model, "GND");

    ASSERT_EQ(file.models.size(), 1u);
    const Model& model = file.models[0];
    EXPECT_EQ(model.name, "out_model");
    EXPECT_EQ(model.model_type, "Output");
    EXPECT_EQ(model.polarity, "Non-Inverting");
    EXPECT_EQ(model.enable, "");
    EXPECT_DOUBLE_EQ(model.vinl, 0.8);
    EXPECT_DOUBLE_EQ(model.vinh, 2.0);
    EXPECT_DOUBLE_EQ(model.vmeas, 0.9);
    EXPECT_DOUBLE_EQ(model.cref, 10e-12);
    EXPECT_DOUBLE_EQ(model.rref, 1000);
    EXPECT_DOUBLE_EQ(model.vref, 0);
    expect_near({1.5e-12, 1.2e-12, 1.8e-12}, model.c_comp, 1e-15, "C_comp");
    expect_near({25, 125, -40}, model.temperature_range, 1e-15, "[Temperature Range]");
    expect_near({1.8, 1.62, 1.98}, model.voltage_range, 1e-15, "[Voltage Range]");

    ASSERT_EQ(model.iv.size(), 2u);
    EXPECT_EQ(model.iv[0].keyword, "Pulldown");
    EXPECT_EQ(model.iv[1].keyword, "Pullup");
    ASSERT_EQ(model.iv[0].voltage.size(), 5u);
    EXPECT_DOUBLE_EQ(model.iv[0].voltage[2], 0.9);
    expect_near({0.0255, 0.0181, 0.0332}, model.iv[0].current[2], 1e-15, "[Pulldown] row 3");
    expect_near({0.040, kNA, 0.051}, model.iv[0].current[3], 1e-15, "[Pulldown] row 4");
    expect_near({0.044, 0.031, 0.056}, model.iv[0].current[4], 1e-15, "[Pulldown] row 5");
    expect_near({-0.040, -0.029, -0.050}, model.iv[1].current[3], 1e-15, "[Pullup] row 4");

    expect_near({0.54, 0.49, 0.59}, model.ramp.dv_rise, 1e-15, "dV rise");
    expect_near({0.12e-9, 0.2e-9, 80e-12}, model.ramp.dt_rise, 1e-15, "dt rise");
    expect_near({0.54, kNA, 0.59}, model.ramp.dv_fall, 1e-15, "dV fall");
    expect_near({0.11e-9, kNA, 70e-12}, model.ramp.dt_fall, 1e-15, "dt fall");
    EXPECT_DOUBLE_EQ(model.ramp.r_load, 50);

    ASSERT_EQ(model.waveforms.size(), 2u);
    const Waveform& rising = model.waveforms[0];
    EXPECT_EQ(rising.keyword, "Rising Waveform");
    EXPECT_DOUBLE_EQ(rising.r_fixture, 50);
    expect_near({0.0, kNA, kNA}, rising.v_fixture, 0, "rising V_fixture");
    ASSERT_EQ(rising.time.size(), 3u);
    EXPECT_DOUBLE_EQ(rising.time[1], 0.5e-9);
    expect_near({0.6, 0.4, 0.75}, rising.voltage[1], 1e-15, "rising row 2");
    const Waveform& falling = model.waveforms[1];
    expect_near({1.8, 1.62, 1.98}, falling.v_fixture, 1e-15, "falling V_fixture");
    EXPECT_DOUBLE_EQ(falling.time[1], 1e-9);
}

TEST(IbisReader, ScaleLettersAndUnits)
{
    const std::pair<const char*, double> cases[] = {
        {"1.5p", 1.5e-12}, {"1.5pF", 1.5e-12}, {"2T", 2e12}, {"3G", 3e9}, {"4M", 4e6}, {"4Meg", 4e6},
        {"5k", 5e3}, {"6m", 6e-3}, {"7u", 7e-6}, {"8n", 8e-9}, {"9f", 9e-15}, {"3.3V", 3.3}, {"50Ohm", 50},
        {"-.5", -0.5}, {"+2.", 2.0}, {"1e-3", 1e-3}, {"1E+3", 1e3}, {"1e-3A", 1e-3}, {"2e", 2.0}, {"1e0m", 1.0}};
    for (const auto& [written, value] : cases) {
        const File file = read_ibs_text(sample_with("Vmeas = 1.65", std::string("Vmeas = ") + written), "units.ibs");
        EXPECT_NEAR(file.models[0].vmeas, value, 1e-12 * std::fabs(value)) << written;
    }
}

TEST(IbisReader, TypOnlyFileIsRecognised)
{
    File file = ibis_sample();
    file.typ_only = true;
    EXPECT_TRUE(read_ibs_text(write_ibs(file), "cold.ibs").typ_only);
    EXPECT_FALSE(read_ibs(kCases + "sample.ibs").typ_only);
}

// ERRORS IN tests/cases/ibis

TEST(IbisReader, GarbledNumber)
{
    const std::string message = read_error("garbled_number.ibs");
    EXPECT_TRUE(has(message, "garbled_number.ibs:51: '25.5.3mA' is not a number")) << message;
}

TEST(IbisReader, RowWithAMissingColumn)
{
    const std::string message = read_error("missing_column.ibs");
    EXPECT_TRUE(has(message, "missing_column.ibs:52: [Pulldown] row")) << message;
    EXPECT_TRUE(has(message, "has 3 columns, not 4")) << message;
}

TEST(IbisReader, NaInATypColumn)
{
    const std::string message = read_error("na_typ.ibs");
    EXPECT_TRUE(has(message, "na_typ.ibs:51: NA in the typ column of [Pulldown] row")) << message;
}

TEST(IbisReader, MissingIbisVer)
{
    const std::string message = read_error("no_ibis_ver.ibs");
    EXPECT_TRUE(has(message, "no_ibis_ver.ibs:6: the file must start with [IBIS Ver], found [Comment Char]"))
        << message;
}

TEST(IbisReader, MissingComponent)
{
    const std::string message = read_error("no_component.ibs");
    EXPECT_TRUE(has(message, "no_component.ibs: no [Component]")) << message;
}

TEST(IbisReader, MissingModel)
{
    const std::string message = read_error("no_model.ibs");
    EXPECT_TRUE(has(message, "no_model.ibs: no [Model]")) << message;
}

TEST(IbisReader, KeywordWithoutClosingBracket)
{
    const std::string message = read_error("unclosed_keyword.ibs");
    EXPECT_TRUE(has(message, "unclosed_keyword.ibs:47: keyword '[Pulldown' has no closing ']'")) << message;
}

TEST(IbisReader, FileWithoutEnd)
{
    const std::string message = read_error("no_end.ibs");
    EXPECT_TRUE(has(message, "no_end.ibs: the file ends without [End], inside [Falling Waveform] from line 72"))
        << message;
}

TEST(IbisReader, ModelWithoutIvTable)
{
    const std::string message = read_error("model_without_iv.ibs");
    EXPECT_TRUE(has(message, "model_without_iv.ibs:34: [Model] out_model has no I-V table")) << message;
}

TEST(IbisReader, MissingFile)
{
    EXPECT_TRUE(has(read_error("absent.ibs"), "absent.ibs: cannot open the IBIS file"));
}

// ERRORS IN EDITED SAMPLES

TEST(IbisReader, TableOf100RowsReadsAnd101IsRefused)
{
    EXPECT_EQ(read_ibs_text(sample_with_pulldown_rows(100), "hundred.ibs").models[0].iv[0].voltage.size(), 100u);
    const std::string message = text_error(sample_with_pulldown_rows(101));
    EXPECT_TRUE(has(message, "edited.ibs:137: [Pulldown] has more than 100 rows")) << message;
}

TEST(IbisReader, EveryLineOfAKnownTableMustParse)
{
    const std::string waveform_row = "1e-10          0.1811         0.0624         0.3577\n";
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "1e-10          0.1811         0.0624\n")),
                    "[Rising Waveform] row '1e-10          0.1811         0.0624' has 3 columns"));
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "1e-10 0.1811 0.0624 0.3577 0.4\n")), "has 5 columns"));
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "1e-10 NA 0.0624 0.3577\n")),
                    "NA in the typ column of [Rising Waveform] row"));
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "NA 0.1 0.0624 0.3577\n")),
                    "time of [Rising Waveform] row is NA, which it may not be"));
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "x1e-10 0.1 0.0624 0.3577\n")),
                    "'x1e-10' is not a number"));
    EXPECT_TRUE(has(text_error(sample_with("R_fixture = 50\nV_fixture = 0\n", "R_fixture = 50\nV_fixture = 0V0\n")),
                    "'0V0' is not a number"));
    EXPECT_TRUE(has(text_error(sample_with(waveform_row, "1e-10 0.1 0.0624 0.3577\nR_dut = 0\n")),
                    "[Rising Waveform] row 'R_dut = 0' has 3 columns"));
    EXPECT_TRUE(has(text_error(sample_with("V_fixture = 0\n", "Q_fixture = 0\nV_fixture = 0\n")),
                    "'Q_fixture' is not a subparameter that ixems reads"));
    EXPECT_TRUE(has(text_error(sample_with("V_fixture = 0\n", "C_fixture = 5p\nV_fixture = 0\n")),
                    "C_fixture other than 0 is not read by ixems"));
    EXPECT_TRUE(has(text_error(sample_with("V_fixture = 0\n", "V_fixture = 0\nV_fixture = 0\n")),
                    "a second V_fixture"));
    EXPECT_TRUE(has(text_error(sample_with("R_fixture = 50\nV_fixture = 0\n", "V_fixture = 0\n")),
                    "[Rising Waveform] needs R_fixture and V_fixture"));

    EXPECT_TRUE(has(text_error(sample_with("dV/dt_r    1.98/3.12e-10", "dV/dt_r    1.98")),
                    "dV/dt_r typ '1.98' is not a ratio dV/dt"));
    EXPECT_TRUE(has(text_error(sample_with("dV/dt_r    1.98/3.12e-10", "dV/dt_r    NA")),
                    "NA in the typ column of dV/dt_r"));
    EXPECT_TRUE(has(text_error(sample_with("dV/dt_f    1.98/2.87e-10          1.8/3.95e-10           2.16/2.19e-10\n",
                                           "")),
                    "[Ramp] needs both dV/dt_r and dV/dt_f"));
    EXPECT_TRUE(has(text_error(sample_with("R_load = 50", "R_load = 50 60")), "R_load needs one value, found 2"));

    EXPECT_TRUE(has(text_error(sample_with("C_comp         1.8e-12        1.6e-12        2.05e-12",
                                           "C_comp         1.8e-12        1.6e-12")),
                    "C_comp needs typ, min and max columns, found 2"));
    EXPECT_TRUE(has(text_error(sample_with("Vinl = 0.8", "Vinl = low")), "'low' is not a number (Vinl)"));
    EXPECT_TRUE(has(text_error(sample_with("Vinl = 0.8", "Vinl_typ = 0.8")),
                    "'Vinl_typ' is not a parameter that ixems reads"));
    EXPECT_TRUE(has(text_error(sample_with("R_pkg          0.2 ", "R_pkg          0.2.1 ")), "'0.2.1' is not a number"));
    EXPECT_TRUE(has(text_error(sample_with("1      PAD             gpiov2_out      NA        NA        NA",
                                           "1      PAD             gpiov2_out")),
                    "pin line '1      PAD             gpiov2_out' has 3 columns, the [Pin] header 6"));
    EXPECT_TRUE(has(text_error(sample_with("1      PAD             gpiov2_out      NA", "1      PAD             gpiov2_out      0.1")),
                    "pin 1 has its own R_pin, L_pin or C_pin, which ixems does not read"));
    EXPECT_TRUE(has(text_error(sample_with("[Voltage Range]      3.3            3              3.6",
                                           "[Voltage Range]      NA             3              3.6")),
                    "NA in the typ column of [Voltage Range]"));
}

TEST(IbisReader, StructureErrors)
{
    EXPECT_TRUE(has(text_error(sample_with("[End]\n", "[End]\n1 2 3 4\n")), "text after [End]"));
    EXPECT_TRUE(has(text_error(sample_with("[End]\n", "[End]\n[Model] again\n")), "[Model] after [End]"));
    EXPECT_TRUE(has(text_error(sample_with("[Pullup]", "[Pulldown]")), "a second [Pulldown] in [Model] gpiov2_out"));
    EXPECT_TRUE(has(text_error(sample_with("1      PAD             gpiov2_out ", "1      PAD             gpiov2_in  ")),
                    "pin 1 names model gpiov2_in, which the file does not define"));
    EXPECT_TRUE(has(text_error(sample_with("Model_type     I/O\n", "")), "[Model] gpiov2_out has no Model_type"));
    EXPECT_TRUE(has(text_error(sample_with("[File Name]          sample.ibs\n", "")), "no [File Name]"));
    EXPECT_TRUE(has(text_error(sample_with("[File Rev]", "[Comment Char] #_char\n[File Rev]")),
                    "[Comment Char] #_char is not read by ixems"));
    EXPECT_TRUE(has(text_error(sample_with("R_pkg ", "Q_pkg ")), "'Q_pkg          0.2"));
    EXPECT_TRUE(has(text_error(sample_with("C_pkg          5e-13          4e-13          6e-13\n", "")),
                    "[Package] needs R_pkg, L_pkg and C_pkg"));
    EXPECT_TRUE(has(text_error(sample_with("-3.3           1.09           0.951          NA\n"
                                           "-1             0.1208         0.1011         0.1432\n"
                                           "-0.8           0.0402         0.0321         0.0497\n"
                                           "-0.6           0.00441        0.00322        0.00597\n"
                                           "0              0              0              0\n",
                                           "")),
                    "[POWER Clamp] has fewer than 2 rows"));
}

// JSON

TEST(IbisJson, TablesAreRowsAndNaIsNull)
{
    const nlohmann::json json = to_json(read_ibs(kCases + "sample.ibs"));
    const nlohmann::json& model = json["models"][0];
    EXPECT_EQ(model["name"], "gpiov2_out");
    ASSERT_EQ(model["iv"].size(), 4u);
    EXPECT_EQ(model["iv"][2]["keyword"], "GND Clamp");
    EXPECT_EQ(model["iv"][2]["rows"][0], nlohmann::json::parse("[-3.3, -1.21, null, -1.402]"));
    EXPECT_EQ(model["iv"][0]["rows"].size(), 8u);
    EXPECT_EQ(model["c_comp"], nlohmann::json::parse("[1.8e-12, 1.6e-12, 2.05e-12]"));
    EXPECT_EQ(model["ramp"]["dt_rise"], nlohmann::json::parse("[3.12e-10, 4.21e-10, 2.38e-10]"));
    EXPECT_EQ(model["ramp"]["r_load"], 50.0);
    EXPECT_EQ(model["waveforms"][1]["keyword"], "Falling Waveform");
    EXPECT_EQ(model["waveforms"][1]["v_fixture"], nlohmann::json::parse("[3.3, 3.0, 3.6]"));
    EXPECT_EQ(model["waveforms"][1]["rows"][1], nlohmann::json::parse("[0.0, 3.2972, 3.0, 3.5851]"));
    EXPECT_EQ(json["components"][0]["pins"][1]["model"], "POWER");
    EXPECT_EQ(json["typ_only"], false);
}
