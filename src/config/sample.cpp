#include "config/sample.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include <toml++/toml.hpp>

#include "config/error.hpp"
#include "config/toml_file.hpp"

namespace ixems::config {

namespace {

long line_of(const toml::node& node) { return static_cast<long>(node.source().begin.line); }

std::string text(const toml::table& table, const std::string& key, const std::string& path)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw InputError(at_line(path, line_of(table)) + "entry needs a string '" + key + "'");
    return *value;
}

std::vector<std::string> names(const toml::table& table, const std::string& key, const std::string& path)
{
    const toml::array* array = table[key].as_array();
    if (!array || array->empty())
        throw InputError(at_line(path, line_of(table)) + "needs a non-empty list '" + key + "'");
    std::vector<std::string> result;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value)
            throw InputError(at_line(path, line_of(item)) + "'" + key + "' must hold strings");
        result.push_back(*value);
    }
    return result;
}

void known_keys(const toml::table& table, const std::set<std::string>& known, const std::string& path)
{
    for (const auto& [key, value] : table) {
        if (!known.count(std::string(key.str())))
            throw InputError(at_line(path, line_of(value)) + "unknown key '" + std::string(key.str()) + "'");
    }
}

std::vector<double> numbers(const toml::table& table, const std::string& key, const std::string& path)
{
    const toml::array* array = table[key].as_array();
    if (!array || array->empty())
        throw InputError(at_line(path, line_of(table)) + "entry needs a non-empty list '" + key + "'");
    std::vector<double> result;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value || *value <= 0)
            throw InputError(at_line(path, line_of(item)) + "'" + key + "' holds a value that is not a positive number");
        result.push_back(*value);
    }
    if (!std::is_sorted(result.begin(), result.end()) ||
        std::adjacent_find(result.begin(), result.end()) != result.end())
        throw InputError(at_line(path, line_of(*table.get(key))) + "'" + key + "' must rise strictly");
    return result;
}

}  // namespace

std::map<std::string, int> when_levels(const std::string& when)
{
    std::map<std::string, int> levels;
    std::string term;
    auto take = [&] {
        std::string text;
        for (char c : term)
            if (!std::isspace(static_cast<unsigned char>(c)))
                text += c;
        term.clear();
        const bool inverted = !text.empty() && text.front() == '!';
        const std::string pin = inverted ? text.substr(1) : text;
        const bool plain = !pin.empty() && std::all_of(pin.begin(), pin.end(), [](char c) {
            return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
        });
        if (!plain)
            throw InputError("when \"" + when + "\" is not a conjunction of pins (term \"" + text + "\")");
        if (levels.count(pin) && levels[pin] != (inverted ? 0 : 1))
            throw InputError("when \"" + when + "\" names " + pin + " at both levels");
        levels[pin] = inverted ? 0 : 1;
    };
    for (char c : when) {
        if (c == '&')
            take();
        else
            term += c;
    }
    take();
    return levels;
}

std::vector<double> within_transition(const std::vector<double>& axis, double max_transition)
{
    std::vector<double> kept;
    for (double slew : axis)
        if (slew <= max_transition)
            kept.push_back(slew);
    return kept;
}

Sample read_sample(const std::string& path)
{
    const toml::table root = read_toml(path);

    Sample sample;
    sample.path = path;
    for (const auto& [key, node] : root) {
        if (key.str() != "arc" && key.str() != "logic" && key.str() != "ibis" && key.str() != "kit_point")
            throw InputError(at_line(path, line_of(node)) + "unknown key '" + std::string(key.str()) + "'");
    }
    const toml::array* arcs = root["arc"].as_array();
    if ((!arcs || arcs->empty()) && !root["ibis"].as_array())
        throw InputError(at_line(path, 0) + "no [[arc]] or [[ibis]] entry");

    static const std::set<std::string> known = {"cell", "name", "mode", "input", "output", "timing_type",
                                                "timing_sense", "when", "corners", "slews", "loads",
                                                "side_pins", "data"};
    static const toml::array no_arcs;
    for (const auto& node : arcs ? *arcs : no_arcs) {
        const toml::table* table = node.as_table();
        if (!table)
            throw InputError(at_line(path, line_of(node)) + "[[arc]] must be a table");
        known_keys(*table, known, path);
        SampleArc entry;
        entry.line = line_of(*table);
        entry.arc.cell = text(*table, "cell", path);
        entry.arc.name = text(*table, "name", path);
        entry.arc.mode = text(*table, "mode", path);
        entry.arc.input_pin = text(*table, "input", path);
        entry.arc.output_pin = text(*table, "output", path);
        entry.arc.timing_type = text(*table, "timing_type", path);
        entry.arc.timing_sense = text(*table, "timing_sense", path);
        entry.arc.when = text(*table, "when", path);
        const std::string& type = entry.arc.timing_type;
        if (type != "combinational" && type != "three_state_enable" && type != "three_state_disable")
            throw InputError(at_line(path, line_of(*table->get("timing_type"))) + "timing_type " + type +
                             " has no deck (combinational, three_state_enable or three_state_disable)");
        // OE_N is active low: its fall enables the driver and its rise lets go
        if (type != "combinational") {
            entry.arc.data_pin = text(*table, "data", path);
            const std::string sense = type == "three_state_enable" ? "negative_unate" : "positive_unate";
            if (entry.arc.timing_sense != sense)
                throw InputError(at_line(path, line_of(*table->get("timing_sense"))) + "a " + type +
                                 " arc from an active-low enable is " + sense + ", not " + entry.arc.timing_sense);
        } else if (table->get("data")) {
            throw InputError(at_line(path, line_of(*table->get("data"))) +
                             "'data' belongs to a three_state_enable or three_state_disable arc");
        }
        if (entry.arc.timing_sense != "positive_unate" && entry.arc.timing_sense != "negative_unate")
            throw InputError(at_line(path, line_of(*table->get("timing_sense"))) + "timing_sense " +
                             entry.arc.timing_sense + " has no deck (positive_unate or negative_unate)");
        entry.corners = names(*table, "corners", path);
        entry.slews = numbers(*table, "slews", path);
        entry.loads = numbers(*table, "loads", path);
        if (table->get("side_pins"))
            entry.side_pins = names(*table, "side_pins", path);
        sample.arcs.push_back(entry);
    }

    if (const toml::array* logic = root["logic"].as_array()) {
        static const std::set<std::string> logic_keys = {"cell", "mode", "data", "pad", "tie_high", "tie_low",
                                                         "corners", "walked"};
        for (const auto& node : *logic) {
            const toml::table* table = node.as_table();
            if (!table)
                throw InputError(at_line(path, line_of(node)) + "[[logic]] must be a table");
            known_keys(*table, logic_keys, path);
            SampleLogic entry;
            entry.line = line_of(*table);
            entry.cell = text(*table, "cell", path);
            entry.mode = text(*table, "mode", path);
            entry.data = text(*table, "data", path);
            entry.pad = text(*table, "pad", path);
            entry.tie_high = text(*table, "tie_high", path);
            entry.tie_low = text(*table, "tie_low", path);
            entry.corners = names(*table, "corners", path);
            if (table->get("walked"))
                entry.walked = names(*table, "walked", path);
            sample.logic.push_back(entry);
        }
    }
    if (const toml::array* points = root["kit_point"].as_array()) {
        static const std::set<std::string> point_keys = {"cell", "arc", "corner", "table", "slew", "kit_load"};
        for (const auto& node : *points) {
            const toml::table* table = node.as_table();
            if (!table)
                throw InputError(at_line(path, line_of(node)) + "[[kit_point]] must be a table");
            known_keys(*table, point_keys, path);
            SampleKitPoint entry;
            entry.line = line_of(*table);
            entry.cell = text(*table, "cell", path);
            entry.arc = text(*table, "arc", path);
            entry.corner = text(*table, "corner", path);
            entry.table = text(*table, "table", path);
            for (auto [key, field] : {std::pair<const char*, double*>{"slew", &entry.slew}, {"kit_load", &entry.kit_load}}) {
                auto value = (*table)[key].value<double>();
                if (!value || !(*value > 0))
                    throw InputError(at_line(path, entry.line) + "[[kit_point]] needs a positive number '" + key + "'");
                *field = *value;
            }
            const bool known_arc = std::any_of(sample.arcs.begin(), sample.arcs.end(), [&](const SampleArc& arc) {
                return arc.arc.cell == entry.cell && arc.arc.name == entry.arc &&
                       std::find(arc.corners.begin(), arc.corners.end(), entry.corner) != arc.corners.end();
            });
            if (!known_arc)
                throw InputError(at_line(path, entry.line) + "[[kit_point]] names arc " + entry.arc + " of " +
                                 entry.cell + " at " + entry.corner + ", which no [[arc]] builds");
            sample.kit_points.push_back(entry);
        }
    }
    if (const toml::array* ibis = root["ibis"].as_array()) {
        static const std::set<std::string> ibis_keys = {"cell", "model", "mode", "tri_state_mode", "input_mode",
                                                        "data", "enable", "pad", "input", "typ", "min", "max",
                                                        "r_pkg_ohm", "l_pkg_nh", "c_pkg_pf", "file",
                                                        "vt_window_ns"};
        for (const auto& node : *ibis) {
            const toml::table* table = node.as_table();
            if (!table)
                throw InputError(at_line(path, line_of(node)) + "[[ibis]] must be a table");
            known_keys(*table, ibis_keys, path);
            SampleIbis entry;
            entry.line = line_of(*table);
            entry.cell = text(*table, "cell", path);
            entry.model = text(*table, "model", path);
            entry.mode = text(*table, "mode", path);
            entry.tri_state_mode = text(*table, "tri_state_mode", path);
            entry.input_mode = text(*table, "input_mode", path);
            entry.input = text(*table, "input", path);
            entry.data = text(*table, "data", path);
            entry.enable = text(*table, "enable", path);
            entry.pad = text(*table, "pad", path);
            entry.typ = text(*table, "typ", path);
            // A model with a typ column alone, such as the extrapolated cold run, names neither min nor max
            const bool has_min = table->contains("min"), has_max = table->contains("max");
            if (has_min != has_max)
                throw InputError(at_line(path, entry.line) + "[[ibis]] names " + (has_min ? "min" : "max") +
                                 " without " + (has_min ? "max" : "min") + "; a typ-only model names neither");
            entry.min = has_min ? text(*table, "min", path) : entry.typ;
            entry.max = has_max ? text(*table, "max", path) : entry.typ;
            entry.typ_only = !has_min;
            entry.file = table->contains("file") ? text(*table, "file", path) : entry.cell + ".ibs";
            if (entry.file.size() < 5 || entry.file.compare(entry.file.size() - 4, 4, ".ibs") != 0 ||
                entry.file.find('/') != std::string::npos)
                throw InputError(at_line(path, entry.line) + "[[ibis]] file '" + entry.file +
                                 "' is not a file name ending in .ibs");
            for (auto [key, field] : {std::pair<const char*, double*>{"r_pkg_ohm", &entry.r_pkg_ohm},
                                      {"l_pkg_nh", &entry.l_pkg_nh},
                                      {"c_pkg_pf", &entry.c_pkg_pf}}) {
                auto value = (*table)[key].value<double>();
                if (!value || !(*value >= 0))
                    throw InputError(at_line(path, entry.line) + "[[ibis]] needs a number '" + key + "' of 0 or more");
                *field = *value;
            }
            if (table->contains("vt_window_ns")) {
                auto window = (*table)["vt_window_ns"].value<double>();
                if (!window || !(*window > 0))
                    throw InputError(at_line(path, entry.line) + "[[ibis]] needs a positive number 'vt_window_ns'");
                entry.vt_window_ns = *window;
            }
            if (entry.model.size() > 40)
                throw InputError(at_line(path, entry.line) + "IBIS model name " + entry.model +
                                 " is longer than IBIS allows (40 characters)");
            sample.ibis.push_back(entry);
        }
    }
    return sample;
}

}  // namespace ixems::config
