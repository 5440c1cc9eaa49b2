#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"

#include "config/config.hpp"

using namespace ixems::test;

namespace {

using namespace ixems::config;

const std::string source_dir = kSource;
const std::string cases = source_dir + "/tests/cases/config/";

// Sets or clears one environment variable for the life of the object
class ScopedEnv {
public:
    ScopedEnv(const std::string& name, const char* value) : name_(name)
    {
        if (const char* old = std::getenv(name.c_str()))
            old_ = old;
        if (value)
            setenv(name.c_str(), value, 1);
        else
            unsetenv(name.c_str());
    }
    ~ScopedEnv()
    {
        if (old_)
            setenv(name_.c_str(), old_->c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

private:
    std::string name_;
    std::optional<std::string> old_;
};



// REAL FILES
TEST(ConfigReal, CornerFileLoads)
{
    ScopedEnv root("PDK_ROOT", "/pdk-under-test");
    CornerFile file = read_corners(source_dir + "/corners/sky130.toml");

    EXPECT_EQ(file.model_file, "/pdk-under-test/sky130A/libs.tech/combined/sky130.lib.spice");
    EXPECT_DOUBLE_EQ(file.temp_min_c, -40.0);
    EXPECT_DOUBLE_EQ(file.temp_max_c, 125.0);
    ASSERT_EQ(file.corners.size(), 6u);

    const Corner& tt = file.corner("tt");
    EXPECT_FALSE(tt.extrapolated);
    EXPECT_EQ(tt.twin, "tt_tt_025C_1v80_3v30");
    EXPECT_DOUBLE_EQ(rail_voltage("core", tt), 1.80);
    EXPECT_DOUBLE_EQ(rail_voltage("io", tt), 3.30);
    EXPECT_DOUBLE_EQ(rail_voltage("ground", tt), 0.0);

    const Corner& cold = file.corner("cold");
    EXPECT_TRUE(cold.extrapolated);
    EXPECT_EQ(cold.section, "ff");
    EXPECT_TRUE(cold.twin.empty());
    EXPECT_DOUBLE_EQ(cold.temp_c, -55.0);

    EXPECT_FALSE(file.corner("ff").extrapolated);
    EXPECT_EQ(file.corner("ff_3v6").section, "ff");
    EXPECT_DOUBLE_EQ(file.corner("ff_3v6").vddio, 3.60);
    EXPECT_DOUBLE_EQ(file.corner("ss").vccd, 1.60);
    EXPECT_EQ(file.corner("ff_hot").twin, "ff_ff_100C_1v95_5v50");
    EXPECT_DOUBLE_EQ(file.corner("ff_hot").temp_c, 100.0);
}

TEST(ConfigReal, CellFileLoads)
{
    ScopedEnv root("PDK_ROOT", "/pdk-under-test");
    CellList list = read_cells(source_dir + "/cells/pads.toml");

    EXPECT_EQ(list.kit_spice, "/pdk-under-test/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
    ASSERT_EQ(list.cells.size(), 1u);
    const Cell& cell = list.cell("sky130_fd_io__top_gpiov2");
    EXPECT_EQ(cell.supplies.size(), 10u);
    EXPECT_EQ(cell.power_up, (std::vector<std::string>{"ENABLE_H", "HLD_H_N"}));
    EXPECT_EQ(cell.open_pins.size(), 9u);
    EXPECT_EQ(cell.modes.size(), 6u);
    EXPECT_EQ(cell.input_mode_pin, "IB_MODE_SEL");
    EXPECT_EQ(cell.levels("input_vtrip").at("VTRIP_SEL"), 1);
    EXPECT_EQ(cell.levels("input_ib_mode").at("IB_MODE_SEL"), 1);
    EXPECT_EQ(cell.levels("input_ib_mode").at("VTRIP_SEL"), 0);

    std::map<std::string, int> input = cell.levels("input");
    EXPECT_EQ(input.at("DM[2]"), 0);
    EXPECT_EQ(input.at("DM[1]"), 0);
    EXPECT_EQ(input.at("DM[0]"), 1);
    EXPECT_EQ(input.at("OE_N"), 1);
    EXPECT_EQ(input.at("ENABLE_H"), 1);
    EXPECT_EQ(input.at("VTRIP_SEL"), 0);
    EXPECT_EQ(cell.mode("input").moving, (std::vector<std::string>{"PAD"}));
    EXPECT_EQ(cell.levels("push_pull_slow").at("SLOW"), 1);
    EXPECT_EQ(cell.levels("push_pull_fast").at("SLOW"), 0);

    EXPECT_EQ(list.kit_liberty(cell.name, "tt_tt_025C_1v80_3v30"),
              "/pdk-under-test/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    EXPECT_TRUE(has(error_of([&] { list.kit_liberty(cell.name, ""); }), "no Liberty twin"));
    EXPECT_TRUE(has(error_of([&] { cell.mode("bidirectional"); }), "bidirectional"));
}

TEST(ConfigReal, KitTwinsExist)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    CornerFile corners = read_corners(source_dir + "/corners/sky130.toml");
    CellList cells = read_cells(source_dir + "/cells/pads.toml");
    for (const Corner& corner : corners.corners) {
        if (corner.twin.empty())
            continue;
        std::string path = cells.kit_liberty("sky130_fd_io__top_gpiov2", corner.twin);
        EXPECT_TRUE(std::ifstream(path).good()) << path;
    }
}

TEST(ConfigReal, UnsetVariableFails)
{
    ScopedEnv root("PDK_ROOT", nullptr);
    std::string message = error_of([] { read_corners(source_dir + "/corners/sky130.toml"); });
    EXPECT_TRUE(has(message, "sky130.toml:4: ")) << message;
    EXPECT_TRUE(has(message, "PDK_ROOT")) << message;
}

// CORNER ERRORS
TEST(ConfigCorners, ValidCaseLoads)
{
    CornerFile file = read_corners(cases + "valid_corners.toml");
    ASSERT_EQ(file.corners.size(), 1u);
    EXPECT_EQ(file.corners[0].line, 5);
    EXPECT_TRUE(has(error_of([&] { file.corner("nokit"); }), "valid_corners.toml: no corner named 'nokit'"));
}

TEST(ConfigCorners, GarbledTomlFails)
{
    std::string message = error_of([] { read_corners(cases + "garbled.toml"); });
    EXPECT_TRUE(has(message, "garbled.toml:9: not valid TOML")) << message;
}

TEST(ConfigCorners, UnknownKeyFails)
{
    std::string message = error_of([] { read_corners(cases + "unknown_key.toml"); });
    EXPECT_TRUE(has(message, "unknown_key.toml:10: unknown key 'vdd_io'")) << message;
}

TEST(ConfigCorners, MissingVddioFails)
{
    std::string message = error_of([] { read_corners(cases + "missing_vddio.toml"); });
    EXPECT_TRUE(has(message, "missing_vddio.toml:5: corner tt has no vddio")) << message;
}

TEST(ConfigCorners, MissingTemperatureFails)
{
    std::string message = error_of([] { read_corners(cases + "missing_temp.toml"); });
    EXPECT_TRUE(has(message, "missing_temp.toml:5: corner tt has no temp_c")) << message;
}

TEST(ConfigCorners, MissingFileFails)
{
    std::string message = error_of([] { read_corners(cases + "no_such_file.toml"); });
    EXPECT_TRUE(has(message, "no_such_file.toml: cannot open file")) << message;
}

TEST(ConfigCorners, DuplicateCornerFails)
{
    std::string message = error_of([] { read_corners(cases + "duplicate_corner.toml"); });
    EXPECT_TRUE(has(message, "duplicate_corner.toml:13: corner tt is defined twice (first at line 5)")) << message;
}

TEST(ConfigCorners, TemperatureJustPastEachEndIsExtrapolated)
{
    CornerFile file = read_corners(cases + "temperature_range.toml");
    EXPECT_TRUE(file.corner("below_min").extrapolated);
    EXPECT_FALSE(file.corner("at_min").extrapolated);
    EXPECT_FALSE(file.corner("at_max").extrapolated);
    EXPECT_TRUE(file.corner("above_max").extrapolated);
}

TEST(ConfigCorners, UnknownRailVoltageFails)
{
    Corner corner{"tt", "tt", "", 25.0, 1.8, 3.3, false, {"liberty"}, 1};
    EXPECT_TRUE(has(error_of([&] { rail_voltage("vddio", corner); }), "unknown rail 'vddio'"));
}

// CELL ERRORS
TEST(ConfigCells, ValidCaseLoads)
{
    CellList list = read_cells(cases + "valid_cells.toml");
    const Cell& cell = list.cell("pad_cell");
    EXPECT_EQ(cell.line, 4);
    std::map<std::string, int> levels = cell.levels("output");
    EXPECT_EQ(levels.at("SLOW"), 1);  // mode overrides the static 0
    EXPECT_EQ(levels.at("OE_N"), 0);
    EXPECT_EQ(levels.at("ENABLE_H"), 1);
    EXPECT_EQ(list.kit_liberty("pad_cell", "tt_x"), "kit/lib/pad_cell_tt_x.lib");
}

TEST(ConfigCells, LevelAboveOneFails)
{
    std::string message = error_of([] { read_cells(cases + "bad_level_high.toml"); });
    EXPECT_TRUE(has(message, "bad_level_high.toml:29: level of OE_N must be 0 or 1")) << message;
}

TEST(ConfigCells, LevelBelowZeroFails)
{
    std::string message = error_of([] { read_cells(cases + "bad_level_low.toml"); });
    EXPECT_TRUE(has(message, "bad_level_low.toml:29: level of OE_N must be 0 or 1")) << message;
}

TEST(ConfigCells, UnknownRailFails)
{
    std::string message = error_of([] { read_cells(cases + "unknown_rail.toml"); });
    EXPECT_TRUE(has(message, "unknown_rail.toml:21: supply VSSIO has unknown rail 'vddio'")) << message;
}

TEST(ConfigCells, ModeWithoutMovingPinFails)
{
    std::string message = error_of([] { read_cells(cases + "no_moving.toml"); });
    EXPECT_TRUE(has(message, "no_moving.toml:28: mode output names no moving pin")) << message;
}

TEST(ConfigCells, InputModePinWithoutStaticLevelFails)
{
    std::string message = error_of([] { read_cells(cases + "input_mode_pin_unheld.toml"); });
    EXPECT_TRUE(has(message, "input_mode_pin_unheld.toml:4: cell pad_cell input_mode_pin NO_SUCH_PIN has no static level"))
        << message;
}

TEST(ConfigCells, DuplicateCellFails)
{
    std::string message = error_of([] { read_cells(cases + "duplicate_cell.toml"); });
    EXPECT_TRUE(has(message, "duplicate_cell.toml:31: cell pad_cell is defined twice (first at line 4)")) << message;
}

}  // namespace
