#include "config/sample.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <ostream>
#include <set>

#include <toml++/toml.hpp>

#include "config/config.hpp"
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


// A positive number of a table, or its default where the key is absent
double positive(const toml::table& table, const std::string& key, double fallback, const std::string& path,
                const std::string& entry)
{
    if (!table.contains(key))
        return fallback;
    auto value = table[key].value<double>();
    if (!value || !(*value > 0) || !std::isfinite(*value))
        throw InputError(at_line(path, line_of(*table.get(key))) + entry + " needs a positive number '" + key + "'");
    return *value;
}

int per_decade_of(const toml::table& table, const std::string& path, const std::string& entry)
{
    if (!table.contains("per_decade"))
        return 20;
    auto value = table["per_decade"].value<int64_t>();
    if (!value || *value < 5 || *value > 1000)
        throw InputError(at_line(path, line_of(*table.get("per_decade"))) + entry +
                         " needs a whole number 'per_decade' from 5 to 1000");
    return static_cast<int>(*value);
}

void read_icem(const toml::table& root, const std::string& path, Sample& sample)
{
    static const toml::array none;
    const toml::array* entries = root["icem"].as_array();
    static const std::set<std::string> icem_keys = {"cell", "data", "pad", "corners", "pairs", "states",
                                                    "f_start_hz", "f_stop_hz", "per_decade"};
    for (const auto& node : entries ? *entries : none) {
        const toml::table* table = node.as_table();
        if (!table)
            throw InputError(at_line(path, line_of(node)) + "[[icem]] must be a table");
        known_keys(*table, icem_keys, path);
        SampleIcem entry;
        entry.line = line_of(*table);
        entry.cell = text(*table, "cell", path);
        entry.data = text(*table, "data", path);
        entry.pad = text(*table, "pad", path);
        entry.corners = names(*table, "corners", path);
        for (const std::string& pair : names(*table, "pairs", path)) {
            const auto slash = pair.find('/');
            if (slash == std::string::npos || slash == 0 || slash + 1 == pair.size() ||
                pair.find('/', slash + 1) != std::string::npos)
                throw InputError(at_line(path, entry.line) + "[[icem]] pair '" + pair +
                                 "' is not SUPPLY/RETURN, such as VDDIO/VSSIO");
            entry.pairs.emplace_back(pair.substr(0, slash), pair.substr(slash + 1));
        }
        const toml::array* states = (*table)["states"].as_array();
        if (!states || states->empty())
            throw InputError(at_line(path, entry.line) + "[[icem]] needs a non-empty list 'states'");
        for (const auto& item : *states) {
            const toml::table* state = item.as_table();
            if (!state)
                throw InputError(at_line(path, line_of(item)) + "each of 'states' is a table of name, mode and data_level");
            known_keys(*state, {"name", "mode", "data_level"}, path);
            IcemState read;
            read.name = text(*state, "name", path);
            read.mode = text(*state, "mode", path);
            auto level = (*state)["data_level"].value<int64_t>();
            if (!level || (*level != 0 && *level != 1))
                throw InputError(at_line(path, line_of(item)) + "state " + read.name + " needs a 'data_level' of 0 or 1");
            read.data_level = static_cast<int>(*level);
            entry.states.push_back(read);
        }
        entry.f_start = positive(*table, "f_start_hz", entry.f_start, path, "[[icem]]");
        entry.f_stop = positive(*table, "f_stop_hz", entry.f_stop, path, "[[icem]]");
        if (!(entry.f_stop > 10 * entry.f_start))
            throw InputError(at_line(path, entry.line) + "[[icem]] sweeps less than a decade: f_stop_hz must exceed 10 f_start_hz");
        entry.per_decade = per_decade_of(*table, path, "[[icem]]");
        sample.icem.push_back(entry);
    }

    const toml::array* networks = root["network"].as_array();
    static const std::set<std::string> network_keys = {"name", "file", "r_ohm", "l_nh", "c_pf", "per_decade"};
    for (const auto& node : networks ? *networks : none) {
        const toml::table* table = node.as_table();
        if (!table)
            throw InputError(at_line(path, line_of(node)) + "[[network]] must be a table");
        known_keys(*table, network_keys, path);
        SampleNetwork network;
        network.line = line_of(*table);
        network.name = text(*table, "name", path);
        network.file = text(*table, "file", path);
        for (char c : network.name)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                throw InputError(at_line(path, network.line) + "network name '" + network.name +
                                 "' holds a character other than a letter, digit or underscore");
        for (const SampleNetwork& other : sample.networks)
            if (other.name == network.name)
                throw InputError(at_line(path, network.line) + "network " + network.name + " is named twice");
        network.r = positive(*table, "r_ohm", 0, path, "[[network]]");
        network.l = positive(*table, "l_nh", 0, path, "[[network]]") * 1e-9;
        network.c = positive(*table, "c_pf", 0, path, "[[network]]") * 1e-12;
        if (network.r == 0 || (network.l == 0 && network.c == 0))
            throw InputError(at_line(path, network.line) + "[[network]] " + network.name +
                             " needs r_ohm and l_nh, c_pf or both");
        network.per_decade = per_decade_of(*table, path, "[[network]]");
        sample.networks.push_back(network);
    }

    const toml::array* deembedding = root["deembedding"].as_array();
    static const std::set<std::string> bank_keys = {"name", "z1", "z2", "cell", "corner", "mode", "data", "pad",
                                                    "supply", "pads", "load_pf", "ibis_sample", "ibis_model",
                                                    "period_ns", "periods", "bandwidth_ghz", "step_ps"};
    static const std::set<std::string> source_keys = {"name", "z1", "z2", "source_peak_ma", "source_edge_ns",
                                                      "source_width_ns", "period_ns", "periods", "bandwidth_ghz",
                                                      "step_ps"};
    for (const auto& node : deembedding ? *deembedding : none) {
        const toml::table* table = node.as_table();
        if (!table)
            throw InputError(at_line(path, line_of(node)) + "[[deembedding]] must be a table");
        SampleDeembedding entry;
        entry.line = line_of(*table);
        const bool bank = table->contains("cell");
        known_keys(*table, bank ? bank_keys : source_keys, path);
        entry.name = text(*table, "name", path);
        entry.z1 = text(*table, "z1", path);
        entry.z2 = text(*table, "z2", path);
        for (const std::string& network : {entry.z1, entry.z2}) {
            const bool found = std::any_of(sample.networks.begin(), sample.networks.end(),
                                           [&](const SampleNetwork& n) { return n.name == network; });
            if (!found)
                throw InputError(at_line(path, entry.line) + "[[deembedding]] " + entry.name + " names network " +
                                 network + ", which no [[network]] of the sample defines");
        }
        const std::string label = "[[deembedding]] " + entry.name;
        if (bank) {
            entry.cell = text(*table, "cell", path);
            entry.corner = text(*table, "corner", path);
            entry.mode = text(*table, "mode", path);
            entry.data = text(*table, "data", path);
            entry.pad = text(*table, "pad", path);
            entry.supply = text(*table, "supply", path);
            entry.ibis_sample = text(*table, "ibis_sample", path);
            entry.ibis_model = text(*table, "ibis_model", path);
            auto pads = (*table)["pads"].value<int64_t>();
            if (!pads || *pads < 1 || *pads > 64)
                throw InputError(at_line(path, entry.line) + label + " needs a whole number 'pads' from 1 to 64");
            entry.pads = static_cast<int>(*pads);
            entry.load = positive(*table, "load_pf", 0, path, label) * 1e-12;
            if (entry.load == 0)
                throw InputError(at_line(path, entry.line) + label + " needs 'load_pf'");
        } else {
            entry.source_peak = positive(*table, "source_peak_ma", 0, path, label) * 1e-3;
            entry.source_edge = positive(*table, "source_edge_ns", 0, path, label) * 1e-9;
            entry.source_width = positive(*table, "source_width_ns", 0, path, label) * 1e-9;
            if (entry.source_peak == 0 || entry.source_edge == 0 || entry.source_width == 0)
                throw InputError(at_line(path, entry.line) + label +
                                 " needs either 'cell' for a bank or source_peak_ma, source_edge_ns and source_width_ns");
        }
        entry.period = positive(*table, "period_ns", 20.0, path, label) * 1e-9;
        entry.bandwidth = positive(*table, "bandwidth_ghz", 5.0, path, label) * 1e9;
        entry.step = positive(*table, "step_ps", 50.0, path, label) * 1e-12;
        if (table->contains("periods")) {
            auto periods = (*table)["periods"].value<int64_t>();
            if (!periods || *periods < 2 || *periods > 100)
                throw InputError(at_line(path, entry.line) + label + " needs a whole number 'periods' from 2 to 100");
            entry.periods = static_cast<int>(*periods);
        }
        if (!entry.is_bank() && 2 * entry.source_edge + entry.source_width >= entry.period)
            throw InputError(at_line(path, entry.line) + label + "'s source pulse does not fit in its period");
        sample.deembedding.push_back(entry);
    }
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
        if (key.str() != "arc" && key.str() != "logic" && key.str() != "ibis" && key.str() != "kit_point" &&
            key.str() != "icem" && key.str() != "network" && key.str() != "deembedding")
            throw InputError(at_line(path, line_of(node)) + "unknown key '" + std::string(key.str()) + "'");
    }
    const toml::array* arcs = root["arc"].as_array();
    if ((!arcs || arcs->empty()) && !root["ibis"].as_array() && !root["icem"].as_array() && !root["network"].as_array() &&
        !root["deembedding"].as_array())
        throw InputError(at_line(path, 0) + "no [[arc]], [[ibis]], [[icem]], [[network]] or [[deembedding]] entry");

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
    read_icem(root, path, sample);
    return sample;
}

int list_corners(const std::string& corners_path, const std::string& sample_path, std::ostream& out)
{
    const auto corners = read_corners(corners_path);
    const auto sample = read_sample(sample_path);
    for (const auto& corner : corners.corners) {
        bool used = false;
        for (const auto& entry : sample.arcs)
            used = used || std::find(entry.corners.begin(), entry.corners.end(), corner.name) != entry.corners.end();
        for (const auto& entry : sample.ibis)
            used = used || entry.typ == corner.name || entry.min == corner.name || entry.max == corner.name;
        if (used)
            out << corner.name << "\n";
    }
    return 0;
}

}  // namespace ixems::config
