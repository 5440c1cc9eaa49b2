#include "config/config.hpp"
#include "config/toml_file.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <initializer_list>
#include <set>
#include <sstream>
#include <string_view>

#include <toml++/toml.hpp>

namespace ixems::config {

namespace {

const std::set<std::string> known_uses = {
    "liberty", "ibis_typ", "ibis_min", "ibis_max", "icem", "liberty_extra", "ibis_extra", "icem_extra"};

const std::set<std::string> known_rails = {"core", "io", "ground"};

long line_of(const toml::node& node)
{
    return static_cast<long>(node.source().begin.line);
}

// TOML ACCESS
class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    const std::string& path() const { return path_; }

    [[noreturn]] void fail(long line, const std::string& cause) const
    {
        throw InputError(at_line(path_, line) + cause);
    }

    toml::table parse() const { return read_toml(path_); }

    void check_keys(const toml::table& table, std::initializer_list<std::string_view> allowed,
                    const std::string& where) const
    {
        for (auto&& [key, node] : table) {
            bool known = false;
            for (auto name : allowed)
                known = known || key.str() == name;
            if (!known)
                fail(line_of(node), "unknown key '" + std::string(key.str()) + "' in " + where);
        }
    }

    const toml::node& require(const toml::table& table, std::string_view key, const std::string& where) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            fail(line_of(table), where + " has no " + std::string(key));
        return *node;
    }

    std::string text(const toml::node& node, std::string_view key) const
    {
        auto value = node.value<std::string>();
        if (!node.is_string() || !value)
            fail(line_of(node), std::string(key) + " must be a string");
        if (value->empty())
            fail(line_of(node), std::string(key) + " is empty");
        return *value;
    }

    std::string text(const toml::table& table, std::string_view key, const std::string& where) const
    {
        return text(require(table, key, where), key);
    }

    double number(const toml::node& node, std::string_view key) const
    {
        if (!node.is_integer() && !node.is_floating_point())
            fail(line_of(node), std::string(key) + " must be a number");
        double value = *node.value<double>();
        if (!std::isfinite(value))
            fail(line_of(node), std::string(key) + " is not finite");
        return value;
    }

    double number(const toml::table& table, std::string_view key, const std::string& where) const
    {
        return number(require(table, key, where), key);
    }

    std::vector<std::string> names(const toml::node& node, std::string_view key) const
    {
        const toml::array* array = node.as_array();
        if (!array)
            fail(line_of(node), std::string(key) + " must be an array of strings");
        std::vector<std::string> result;
        std::set<std::string> seen;
        for (const toml::node& item : *array) {
            std::string name = text(item, key);
            if (!seen.insert(name).second)
                fail(line_of(item), std::string(key) + " lists '" + name + "' twice");
            result.push_back(name);
        }
        return result;
    }

    const toml::array& tables(const toml::node& node, std::string_view key) const
    {
        const toml::array* array = node.as_array();
        if (!array || !array->is_array_of_tables())
            fail(line_of(node), std::string(key) + " must be an array of tables ([[" + std::string(key) + "]])");
        return *array;
    }

    int level(const toml::node& node, const std::string& pin) const
    {
        auto value = node.value_exact<int64_t>();
        if (!node.is_integer() || !value || (*value != 0 && *value != 1))
            fail(line_of(node), "level of " + pin + " must be 0 or 1");
        return static_cast<int>(*value);
    }

    std::map<std::string, int> levels(const toml::node& node, std::string_view key) const
    {
        const toml::table* table = node.as_table();
        if (!table)
            fail(line_of(node), std::string(key) + " must be a table of pin = 0 or 1");
        std::map<std::string, int> result;
        for (auto&& [pin, value] : *table)
            result[std::string(pin.str())] = level(value, std::string(pin.str()));
        return result;
    }

    // $NAME and ${NAME} are taken from the environment
    std::string expand(const std::string& value, long line) const
    {
        std::string result;
        for (std::size_t i = 0; i < value.size(); ++i) {
            if (value[i] != '$') {
                result += value[i];
                continue;
            }

            std::string name;
            std::size_t next = i + 1;
            if (next < value.size() && value[next] == '{') {
                std::size_t close = value.find('}', next);
                if (close == std::string::npos)
                    fail(line, "unclosed ${ in '" + value + "'");
                name = value.substr(next + 1, close - next - 1);
                i = close;
            } else {
                while (next < value.size() && (std::isalnum(static_cast<unsigned char>(value[next])) || value[next] == '_'))
                    name += value[next++];
                i = next - 1;
            }
            if (name.empty())
                fail(line, "lone $ in '" + value + "'");

            const char* setting = std::getenv(name.c_str());
            if (!setting || !*setting)
                fail(line, "environment variable " + name + " is not set (needed by '" + value + "')");
            result += setting;
        }
        return result;
    }

    std::string path_value(const toml::table& table, std::string_view key, const std::string& where) const
    {
        const toml::node& node = require(table, key, where);
        return expand(text(node, key), line_of(node));
    }

private:
    std::string path_;
};

// CORNER ENTRIES
Corner read_corner(const Reader& reader, const toml::table& table, double temp_min, double temp_max)
{
    const std::string where = "corner at line " + std::to_string(line_of(table));
    reader.check_keys(table, {"name", "section", "temp_c", "vccd", "vddio", "twin", "used_by", "pace"}, where);

    Corner corner;
    corner.line = line_of(table);
    corner.name = reader.text(table, "name", where);
    const std::string named = "corner " + corner.name;
    corner.section = reader.text(table, "section", named);
    corner.temp_c = reader.number(table, "temp_c", named);
    corner.vccd = reader.number(table, "vccd", named);
    corner.vddio = reader.number(table, "vddio", named);

    if (corner.temp_c < -273.15)
        reader.fail(line_of(*table.get("temp_c")), named + " temp_c is below absolute zero");
    if (corner.vccd <= 0.0)
        reader.fail(line_of(*table.get("vccd")), named + " vccd must be above 0 V");
    if (corner.vddio <= 0.0)
        reader.fail(line_of(*table.get("vddio")), named + " vddio must be above 0 V");

    if (const toml::node* twin = table.get("twin"))
        corner.twin = reader.text(*twin, "twin");
    if (table.get("pace")) {
        corner.pace = reader.number(table, "pace", named);
        if (!(corner.pace > 0.0) || !std::isfinite(corner.pace))
            reader.fail(line_of(*table.get("pace")), named + " pace must be a positive number");
    }

    corner.used_by = reader.names(reader.require(table, "used_by", named), "used_by");
    if (corner.used_by.empty())
        reader.fail(line_of(*table.get("used_by")), named + " used_by is empty");
    for (const std::string& use : corner.used_by)
        if (!known_uses.count(use))
            reader.fail(line_of(*table.get("used_by")), named + " used_by has unknown entry '" + use + "'");

    corner.extrapolated = corner.temp_c < temp_min || corner.temp_c > temp_max;
    return corner;
}

// CELL ENTRIES
Supply read_supply(const Reader& reader, const toml::table& table, const std::string& cell)
{
    const std::string where = "supply of " + cell + " at line " + std::to_string(line_of(table));
    reader.check_keys(table, {"pin", "rail", "r_pkg_ohm", "l_pkg_nh"}, where);

    Supply supply;
    supply.pin = reader.text(table, "pin", where);
    supply.rail = reader.text(table, "rail", where);
    if (!known_rails.count(supply.rail))
        reader.fail(line_of(*table.get("rail")),
                    "supply " + supply.pin + " has unknown rail '" + supply.rail + "' (core, io or ground)");
    supply.r_pkg_ohm = reader.number(table, "r_pkg_ohm", where);
    supply.l_pkg_nh = reader.number(table, "l_pkg_nh", where);
    if (supply.r_pkg_ohm < 0.0)
        reader.fail(line_of(*table.get("r_pkg_ohm")), "supply " + supply.pin + " r_pkg_ohm is negative");
    if (supply.l_pkg_nh < 0.0)
        reader.fail(line_of(*table.get("l_pkg_nh")), "supply " + supply.pin + " l_pkg_nh is negative");
    return supply;
}

Mode read_mode(const Reader& reader, const toml::table& table, const std::string& cell)
{
    const std::string where = "mode of " + cell + " at line " + std::to_string(line_of(table));
    reader.check_keys(table, {"name", "levels", "moving", "used_for"}, where);

    Mode mode;
    mode.name = reader.text(table, "name", where);
    const std::string named = "mode " + mode.name;
    mode.used_for = reader.text(table, "used_for", named);
    mode.levels = reader.levels(reader.require(table, "levels", named), "levels");

    const toml::node* moving = table.get("moving");
    if (!moving)
        reader.fail(line_of(table), named + " names no moving pin");
    mode.moving = reader.names(*moving, "moving");
    if (mode.moving.empty())
        reader.fail(line_of(*moving), named + " names no moving pin");
    return mode;
}

Cell read_cell(const Reader& reader, const toml::table& table)
{
    const std::string where = "cell at line " + std::to_string(line_of(table));
    reader.check_keys(table, {"name", "supply", "power_up", "static_levels", "open_pins", "mode", "extracted", "rate",
                                "latch_nodes", "input_mode_pin"},
                      where);

    Cell cell;
    cell.line = line_of(table);
    cell.name = reader.text(table, "name", where);
    if (table.contains("extracted")) {
        cell.extracted = reader.text(table, "extracted", where);
        const auto at = cell.extracted.find("{cell}");
        if (at != std::string::npos)
            cell.extracted.replace(at, 6, cell.name);
    }
    const std::string named = "cell " + cell.name;
    if (const toml::node* rate = table.get("rate")) {
        const toml::table* fields = rate->as_table();
        if (!fields)
            reader.fail(line_of(*rate), named + " rate must be a table");
        reader.check_keys(*fields, {"core_seconds_per_ns", "load_seconds"}, named + " rate");
        cell.rate.core_seconds_per_ns = reader.number(*fields, "core_seconds_per_ns", named + " rate");
        cell.rate.load_seconds = reader.number(*fields, "load_seconds", named + " rate");
        if (!(cell.rate.core_seconds_per_ns > 0.0) || !(cell.rate.load_seconds >= 0.0))
            reader.fail(line_of(*rate), named + " rate needs a positive core_seconds_per_ns and a load_seconds of 0 or more");
        cell.rate.known = true;
    }

    std::map<std::string, std::string> role;  // pin -> where it is already used
    auto claim = [&](const std::string& pin, const std::string& use, long line) {
        auto [found, fresh] = role.emplace(pin, use);
        if (!fresh)
            reader.fail(line, named + " pin " + pin + " is both " + found->second + " and " + use);
    };

    for (const toml::node& node : reader.tables(reader.require(table, "supply", named), "supply")) {
        cell.supplies.push_back(read_supply(reader, *node.as_table(), cell.name));
        claim(cell.supplies.back().pin, "a supply", line_of(node));
    }
    if (cell.supplies.empty())
        reader.fail(cell.line, named + " has no supply");

    const toml::node& static_node = reader.require(table, "static_levels", named);
    cell.static_levels = reader.levels(static_node, "static_levels");
    for (const auto& [pin, value] : cell.static_levels)
        claim(pin, "a static level", line_of(static_node));

    const toml::node& open_node = reader.require(table, "open_pins", named);
    cell.open_pins = reader.names(open_node, "open_pins");
    for (const std::string& pin : cell.open_pins)
        claim(pin, "open", line_of(open_node));

    const toml::node& power_node = reader.require(table, "power_up", named);
    cell.power_up = reader.names(power_node, "power_up");
    for (const std::string& pin : cell.power_up)
        if (!cell.static_levels.count(pin))
            reader.fail(line_of(power_node), named + " power-up pin " + pin + " has no static level");

    if (const toml::node* latches = table.get("latch_nodes")) {
        cell.latch_nodes = reader.names(*latches, "latch_nodes");
        if (cell.latch_nodes.empty())
            reader.fail(line_of(*latches), named + " latch_nodes is empty");
    }

    for (const toml::node& node : reader.tables(reader.require(table, "mode", named), "mode")) {
        Mode mode = read_mode(reader, *node.as_table(), cell.name);
        for (const Mode& earlier : cell.modes)
            if (earlier.name == mode.name)
                reader.fail(line_of(node), named + " has mode " + mode.name + " twice");

        auto check_pin = [&](const std::string& pin) {
            auto found = role.find(pin);
            if (found != role.end() && found->second != "a static level")
                reader.fail(line_of(node), "mode " + mode.name + " drives pin " + pin + ", which is " + found->second);
        };
        for (const auto& [pin, value] : mode.levels)
            check_pin(pin);
        for (const std::string& pin : mode.moving)
            check_pin(pin);
        cell.modes.push_back(std::move(mode));
    }
    if (cell.modes.empty())
        reader.fail(cell.line, named + " has no mode");
    if (table.contains("input_mode_pin")) {
        cell.input_mode_pin = reader.text(table, "input_mode_pin", where);
        if (!cell.static_levels.count(cell.input_mode_pin))
            reader.fail(cell.line, named + " input_mode_pin " + cell.input_mode_pin + " has no static level");
    }
    return cell;
}

}  // namespace

// CORNER FILE
const Corner& CornerFile::corner(const std::string& name) const
{
    for (const Corner& entry : corners)
        if (entry.name == name)
            return entry;
    throw InputError(at_line(path, 0) + "no corner named '" + name + "'");
}

CornerFile read_corners(const std::string& path)
{
    Reader reader(path);
    toml::table root = reader.parse();
    reader.check_keys(root, {"model_file", "temp_min_c", "temp_max_c", "corner"}, "the top level");

    CornerFile file;
    file.path = path;
    file.model_file = reader.path_value(root, "model_file", "the file");
    file.temp_min_c = reader.number(root, "temp_min_c", "the file");
    file.temp_max_c = reader.number(root, "temp_max_c", "the file");
    if (file.temp_min_c >= file.temp_max_c)
        reader.fail(line_of(*root.get("temp_max_c")), "temp_max_c must be above temp_min_c");

    for (const toml::node& node : reader.tables(reader.require(root, "corner", "the file"), "corner")) {
        Corner corner = read_corner(reader, *node.as_table(), file.temp_min_c, file.temp_max_c);
        for (const Corner& earlier : file.corners)
            if (earlier.name == corner.name)
                reader.fail(corner.line, "corner " + corner.name + " is defined twice (first at line " +
                                             std::to_string(earlier.line) + ")");
        file.corners.push_back(std::move(corner));
    }
    if (file.corners.empty())
        reader.fail(0, "no corner");
    return file;
}

// CELL FILE
const Mode& Cell::mode(const std::string& mode_name) const
{
    for (const Mode& entry : modes)
        if (entry.name == mode_name)
            return entry;
    throw InputError("cell " + name + " (line " + std::to_string(line) + ") has no mode '" + mode_name + "'");
}

std::map<std::string, int> Cell::levels(const std::string& mode_name) const
{
    std::map<std::string, int> result = static_levels;
    for (const auto& [pin, value] : mode(mode_name).levels)
        result[pin] = value;
    return result;
}

const Cell& CellList::cell(const std::string& name) const
{
    for (const Cell& entry : cells)
        if (entry.name == name)
            return entry;
    throw InputError(at_line(path, 0) + "no cell named '" + name + "'");
}

std::string CellList::kit_liberty(const std::string& cell, const std::string& twin) const
{
    if (twin.empty())
        throw InputError(at_line(path, 0) + "the kit ships no Liberty twin for this corner of " + cell);
    std::string result = kit_liberty_pattern;
    for (auto [field, value] : {std::pair<std::string, std::string>{"{cell}", cell}, {"{twin}", twin}}) {
        for (std::size_t at = result.find(field); at != std::string::npos; at = result.find(field, at + value.size()))
            result.replace(at, field.size(), value);
    }
    return result;
}

CellList read_cells(const std::string& path)
{
    Reader reader(path);
    toml::table root = reader.parse();
    reader.check_keys(root, {"kit_spice", "kit_liberty", "cell"}, "the top level");

    CellList list;
    list.path = path;
    list.kit_spice = reader.path_value(root, "kit_spice", "the file");
    list.kit_liberty_pattern = reader.path_value(root, "kit_liberty", "the file");
    for (const char* field : {"{cell}", "{twin}"})
        if (list.kit_liberty_pattern.find(field) == std::string::npos)
            reader.fail(line_of(*root.get("kit_liberty")), std::string("kit_liberty has no ") + field);

    for (const toml::node& node : reader.tables(reader.require(root, "cell", "the file"), "cell")) {
        Cell cell = read_cell(reader, *node.as_table());
        for (const Cell& earlier : list.cells)
            if (earlier.name == cell.name)
                reader.fail(cell.line, "cell " + cell.name + " is defined twice (first at line " +
                                           std::to_string(earlier.line) + ")");
        list.cells.push_back(std::move(cell));
    }
    if (list.cells.empty())
        reader.fail(0, "no cell");
    return list;
}

double rail_voltage(const std::string& rail, const Corner& corner)
{
    if (rail == "core")
        return corner.vccd;
    if (rail == "io")
        return corner.vddio;
    if (rail == "ground")
        return 0.0;
    throw InputError("unknown rail '" + rail + "' (core, io or ground)");
}

}  // namespace ixems::config
