#include "liberty/kit.hpp"
#include "liberty/classes.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "config/error.hpp"

namespace ixems::liberty {

namespace {

const std::map<std::string, std::string> voltage_group_supplies = {
    {"GENERAL_IO_VDDIO_VOLTAGE", "VDDIO"},
    {"GENERAL_CORE_VOLTAGE", "VCCD"},
};


double to_number(const std::string& text, const std::string& source, long line, const std::string& name)
{
    errno = 0;
    char* stop = nullptr;
    double number = std::strtod(text.c_str(), &stop);
    while (stop && *stop && std::isspace(static_cast<unsigned char>(*stop)))
        ++stop;
    if (text.empty() || stop == text.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(number))
        throw InputError(at_line(source, line) + "bad number '" + text + "' for " + name);
    return number;
}

const Attribute& required(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute || attribute->values.empty() || attribute->values.front().empty())
        throw InputError(at_line(group.source, group.line) + group.type + " " + group.name() + " has no attribute "
                         + name);
    return *attribute;
}

double required_number(const Group& group, const std::string& name)
{
    const Attribute& attribute = required(group, name);
    return to_number(attribute.values.front(), group.source, attribute.line, name);
}

std::optional<double> optional_number(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        return std::nullopt;
    if (attribute->values.empty())
        throw InputError(at_line(group.source, attribute->line) + name + " has no value");
    return to_number(attribute->values.front(), group.source, attribute->line, name);
}

void apply_pin_attributes(const Group& group, PinInfo& pin)
{
    auto take = [&](const char* name, std::string& field) {
        if (group.attribute(name))
            field = group.value(name);
    };
    take("direction", pin.direction);
    take("related_power_pin", pin.related_power);
    take("related_ground_pin", pin.related_ground);
    take("function", pin.function);
    take("three_state", pin.three_state);
    if (auto value = optional_number(group, "capacitance"))
        pin.capacitance = value;
    if (auto value = optional_number(group, "rise_capacitance"))
        pin.rise_capacitance = value;
    if (auto value = optional_number(group, "fall_capacitance"))
        pin.fall_capacitance = value;
    if (auto value = optional_number(group, "max_capacitance"))
        pin.max_capacitance = value;
    if (auto value = optional_number(group, "max_transition"))
        pin.max_transition = value;
}

const Group* find_cell(const Group& library, const std::string& cell)
{
    for (const Group* group : library.children("cell"))
        for (const std::string& name : group->names)
            if (name == cell)
                return group;
    return nullptr;
}

bool names_include(const Group& group, const std::string& name)
{
    for (const std::string& each : group.names)
        if (each == name)
            return true;
    return false;
}

std::vector<std::string> split_words(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

}  // namespace

std::string normalise_when(const std::string& when)
{
    std::string text;
    for (char c : when)
        if (!std::isspace(static_cast<unsigned char>(c)))
            text += c;

    // Strip parentheses only while they enclose the whole expression, "(A)&(B)" keeps its own.
    while (text.size() >= 2 && text.front() == '(' && text.back() == ')') {
        int depth = 0;
        bool encloses = true;
        for (size_t i = 0; i < text.size(); ++i) {
            if (text[i] == '(')
                ++depth;
            else if (text[i] == ')')
                --depth;
            if (depth == 0 && i + 1 < text.size()) {
                encloses = false;
                break;
            }
        }
        if (!encloses)
            break;
        text = text.substr(1, text.size() - 2);
    }
    return text;
}

Conventions read_conventions(const Group& library)
{
    Conventions conventions;

    // THRESHOLDS
    conventions.input_threshold_rise = required_number(library, "input_threshold_pct_rise");
    conventions.input_threshold_fall = required_number(library, "input_threshold_pct_fall");
    conventions.output_threshold_rise = required_number(library, "output_threshold_pct_rise");
    conventions.output_threshold_fall = required_number(library, "output_threshold_pct_fall");
    conventions.slew_lower_rise = required_number(library, "slew_lower_threshold_pct_rise");
    conventions.slew_lower_fall = required_number(library, "slew_lower_threshold_pct_fall");
    conventions.slew_upper_rise = required_number(library, "slew_upper_threshold_pct_rise");
    conventions.slew_upper_fall = required_number(library, "slew_upper_threshold_pct_fall");
    conventions.slew_derate = required_number(library, "slew_derate_from_library");
    conventions.zstate_leak_threshold_pct = required_number(library, "zstate_leak_threshold_pct");
    if (!(conventions.zstate_leak_threshold_pct > 0 && conventions.zstate_leak_threshold_pct < 100))
        throw InputError(at_line(library.source, required(library, "zstate_leak_threshold_pct").line) +
                         "zstate_leak_threshold_pct must lie between 0 and 100 (percent), not " +
                         required(library, "zstate_leak_threshold_pct").values.front());

    // UNITS
    conventions.time_unit = required(library, "time_unit").values.front();
    conventions.voltage_unit = required(library, "voltage_unit").values.front();
    conventions.current_unit = required(library, "current_unit").values.front();
    conventions.resistance_unit = required(library, "resistance_unit").values.front();
    conventions.pulling_resistance_unit = required(library, "pulling_resistance_unit").values.front();
    conventions.leakage_power_unit = required(library, "leakage_power_unit").values.front();

    const Attribute& cap_unit = required(library, "capacitive_load_unit");
    if (cap_unit.values.size() != 2 || cap_unit.values[1].empty())
        throw InputError(at_line(library.source, cap_unit.line) + "capacitive_load_unit needs a value and a unit name");
    conventions.cap_unit_value = to_number(cap_unit.values[0], library.source, cap_unit.line, "capacitive_load_unit");
    conventions.cap_unit_name = cap_unit.values[1];

    // SUPPLIES
    std::map<std::string, double> supplies;
    for (const Attribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw InputError(at_line(library.source, attribute.line) + "voltage_map needs a supply name and a voltage");
        supplies[attribute.values[0]] = to_number(attribute.values[1], library.source, attribute.line, "voltage_map");
    }

    // VOLTAGE GROUPS
    for (const Group& group : library.groups) {
        if (group.type != "input_voltage" && group.type != "output_voltage")
            continue;
        Conventions::VoltageGroup voltage_group;
        voltage_group.kind = group.type;
        voltage_group.name = group.name();

        auto supply = voltage_group_supplies.find(voltage_group.name);
        if (supply == voltage_group_supplies.end())
            throw InputError(at_line(group.source, group.line) + "no supply known for " + group.type + " group '"
                             + voltage_group.name + "'");
        voltage_group.supply = supply->second;

        auto volts = supplies.find(voltage_group.supply);
        if (volts == supplies.end())
            throw InputError(at_line(group.source, group.line) + "no voltage_map for supply " + voltage_group.supply
                             + " of " + group.type + " " + voltage_group.name);
        if (volts->second <= 0)
            throw InputError(at_line(group.source, group.line) + "voltage_map of supply " + voltage_group.supply
                             + " is not positive");

        for (const Attribute& attribute : group.attributes) {
            if (attribute.values.size() != 1)
                throw InputError(at_line(group.source, attribute.line) + attribute.name + " needs one value");
            double value = to_number(attribute.values.front(), group.source, attribute.line, attribute.name);
            voltage_group.ratio[attribute.name] = value / volts->second;
        }
        if (voltage_group.ratio.empty())
            throw InputError(at_line(group.source, group.line) + group.type + " " + voltage_group.name + " is empty");
        conventions.voltage_groups.push_back(std::move(voltage_group));
    }
    return conventions;
}

std::vector<PinInfo> read_pins(const Group& cell)
{
    std::vector<PinInfo> pins;
    for (const Group& group : cell.groups) {
        if (group.type == "pin") {
            for (const std::string& name : group.names) {
                PinInfo pin;
                pin.name = name;
                apply_pin_attributes(group, pin);
                pins.push_back(pin);
            }
        } else if (group.type == "bus") {
            PinInfo bus;
            apply_pin_attributes(group, bus);
            std::vector<const Group*> members = group.children("pin");
            if (members.empty())
                throw InputError(at_line(group.source, group.line) + "bus " + group.name() + " has no pin groups");
            for (const Group* member : members) {
                for (const std::string& name : member->names) {
                    PinInfo pin = bus;
                    pin.name = name;
                    apply_pin_attributes(*member, pin);
                    pins.push_back(pin);
                }
            }
        }
    }
    return pins;
}

std::optional<Arc> find_arc(const Group& library, const std::string& cell, const std::string& pin,
                            const std::string& related_pin, const std::string& timing_type, const std::string& when)
{
    const Group* cell_group = find_cell(library, cell);
    if (!cell_group)
        throw InputError(at_line(library.source, library.line) + "library " + library.name() + " has no cell " + cell);

    // PIN, DIRECT OR IN A BUS
    const Group* pin_group = nullptr;
    const Group* bus_group = nullptr;
    for (const Group& group : cell_group->groups) {
        if (group.type == "pin" && names_include(group, pin)) {
            pin_group = &group;
        } else if (group.type == "bus") {
            for (const Group* member : group.children("pin"))
                if (names_include(*member, pin)) {
                    pin_group = member;
                    bus_group = &group;
                }
        }
        if (pin_group)
            break;
    }
    if (!pin_group)
        throw InputError(at_line(cell_group->source, cell_group->line) + "cell " + cell + " has no pin " + pin);

    std::vector<const Group*> timings = pin_group->children("timing");
    if (bus_group)
        for (const Group* timing : bus_group->children("timing"))
            timings.push_back(timing);

    // MATCHING TIMING GROUP
    std::string wanted_when = normalise_when(when);
    const Group* match = nullptr;
    for (const Group* timing : timings) {
        std::vector<std::string> related = split_words(timing->value("related_pin"));
        bool related_matches = false;
        for (const std::string& name : related)
            related_matches = related_matches || name == related_pin;
        std::string type = timing->attribute("timing_type") ? timing->value("timing_type") : "combinational";
        if (!related_matches || type != timing_type || normalise_when(timing->value("when")) != wanted_when)
            continue;
        if (match)
            throw InputError(at_line(timing->source, timing->line) + "timing group repeats the arc " + related_pin + " to "
                             + pin + " (" + timing_type + ", when \"" + when + "\") of line "
                             + std::to_string(match->line));
        match = timing;
    }
    if (!match)
        return std::nullopt;

    Arc arc;
    arc.pin = pin;
    arc.related_pin = related_pin;
    arc.timing_type = timing_type;
    arc.timing_sense = match->value("timing_sense");
    arc.when = match->value("when");

    // TABLES
    for (const Named& each : kTimingClasses) {
        const std::string table_class(each.name);
        std::vector<const Group*> found = match->children(table_class);
        if (found.empty())
            continue;
        if (found.size() > 1)
            throw InputError(at_line(match->source, found[1]->line) + "second " + table_class + " in one timing group");
        const Group* table_group = found.front();

        const Group* template_group = nullptr;
        std::string template_name = table_group->name();
        if (template_name != "scalar") {
            for (const Group* candidate : library.children("lu_table_template"))
                if (candidate->name() == template_name)
                    template_group = candidate;
            if (!template_group)
                throw InputError(at_line(table_group->source, table_group->line) + "no lu_table_template "
                                 + template_name);
            // Lookups take slew first and load second, so a template in the other order is refused.
            std::string variable_1 = template_group->value("variable_1");
            std::string variable_2 = template_group->value("variable_2");
            if (variable_1 != kInputNetTransition.name
                || (!variable_2.empty() && variable_2 != kTotalOutputNetCapacitance.name))
                throw InputError(at_line(template_group->source, template_group->line) + "template " + template_name
                                 + " has variables '" + variable_1 + "', '" + variable_2
                                 + "', expected input_net_transition and total_output_net_capacitance");
        }
        arc.tables[table_class] = read_table(*table_group, template_group);
    }
    return arc;
}

}  // namespace ixems::liberty
