#include "liberty/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "liberty/classes.hpp"

namespace ixems::liberty {

namespace {

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.7g", value);
    return buffer;
}

std::string millis(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.3f", value);
    return buffer;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

std::string comment(const std::string& text)
{
    std::string safe = text;
    for (size_t at = safe.find("*/"); at != std::string::npos; at = safe.find("*/"))
        safe.replace(at, 2, "* /");
    return "/* " + safe + " */";
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Size of one library unit in the given base unit, "10ps" is 0.01 ns
double unit_size(const std::string& text, const std::map<std::string, double>& suffixes, const std::string& what)
{
    std::string unit = lower(text);
    for (const auto& [suffix, size] : suffixes) {
        if (unit.size() <= suffix.size() || unit.compare(unit.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        std::string count = unit.substr(0, unit.size() - suffix.size());
        if (count == "1" || count == "10" || count == "100")
            return std::stod(count) * size;
    }
    throw InputError(what + " '" + text + "' is not a unit the writer knows");
}

struct Units {
    double time_ns, cap_pf, volt_v, current_ma;

    // One library unit of the quantity in the internal unit (ns, pF, mA, pJ)
    double of(Quantity quantity) const
    {
        switch (quantity) {
        case Quantity::time:
            return time_ns;
        case Quantity::capacitance:
            return cap_pf;
        case Quantity::current:
            return current_ma;
        case Quantity::energy:
            return cap_pf * volt_v * volt_v;
        }
        throw InputError("a quantity the writer has no unit for");
    }
};

Units library_units(const Conventions& conventions)
{
    Units units;
    units.time_ns = unit_size(conventions.time_unit, {{"ps", 1e-3}, {"ns", 1.0}, {"us", 1e3}}, "time_unit");
    units.volt_v = unit_size(conventions.voltage_unit, {{"mv", 1e-3}, {"v", 1.0}}, "voltage_unit");
    units.current_ma = unit_size(conventions.current_unit, {{"ua", 1e-3}, {"ma", 1.0}, {"a", 1e3}}, "current_unit");
    std::string cap_name = lower(conventions.cap_unit_name);
    if (cap_name == "ff")
        units.cap_pf = conventions.cap_unit_value * 1e-3;
    else if (cap_name == "pf")
        units.cap_pf = conventions.cap_unit_value;
    else
        throw InputError("capacitive_load_unit '" + conventions.cap_unit_name + "' is not a unit the writer knows");
    if (!(units.cap_pf > 0))
        throw InputError("capacitive_load_unit value must be positive");
    return units;
}

std::string joined(const std::vector<double>& values, double scale)
{
    std::string text;
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i] / scale);
    return text;
}

// Splits "DM[2]" into "DM" and 2
bool bus_member(const std::string& name, std::string& base, int& bit)
{
    size_t open = name.rfind('[');
    if (open == std::string::npos || open == 0 || name.back() != ']' || open + 2 >= name.size())
        return false;
    std::string digits = name.substr(open + 1, name.size() - open - 2);
    for (char c : digits)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            return false;
    base = name.substr(0, open);
    bit = std::stoi(digits);
    return true;
}

void check_shape(const Table& table, const std::string& where)
{
    size_t rows = std::max<size_t>(table.index_1.size(), 1);
    size_t columns = std::max<size_t>(table.index_2.size(), 1);
    bool good = table.values.size() == rows && !(table.index_1.empty() && !table.index_2.empty());
    for (const auto& row : table.values)
        good = good && row.size() == columns;
    if (!good)
        throw InputError(where + ": table values do not match its index");
}

std::string template_name(const Table& table)
{
    if (table.index_1.empty())
        return "scalar";
    std::string name = "delay_template_" + std::to_string(table.index_1.size());
    if (!table.index_2.empty())
        name += "x" + std::to_string(table.index_2.size());
    return name;
}

struct Bus {
    std::string base, type_name;
    int from = 0, to = 0;
    std::vector<const PinModel*> members;
};

class Writer {
public:
    Writer(const Conventions& conventions, const CornerInfo& corner)
        : conventions_(conventions), corner_(corner), units_(library_units(conventions))
    {
    }

    std::string write(const std::string& library_name, const std::vector<CellModel>& cells)
    {
        plan_buses(cells);

        line(0, "library (" + quoted(library_name) + ") {");
        if (corner_.extrapolated)
            line(1, extrapolation_comment());
        write_header();
        write_voltage_groups();
        write_templates(cells);
        for (const Bus& bus : all_buses_)
            write_bus_type(bus);
        for (const CellModel& cell : cells)
            write_cell(cell);
        line(0, "}");
        return out_.str();
    }

private:
    const Conventions& conventions_;
    const CornerInfo& corner_;
    Units units_;
    std::ostringstream out_;
    std::map<std::string, std::vector<Bus>> buses_;  // by cell
    std::vector<Bus> all_buses_;

    void line(int depth, const std::string& text) { out_ << std::string(2 * depth, ' ') << text << '\n'; }

    std::string extrapolation_comment() const
    {
        std::string text = "Corner " + corner_.name + " is extrapolated outside the models' validated range";
        if (!corner_.note.empty())
            text += ": " + corner_.note;
        return comment(text);
    }

    void plan_buses(const std::vector<CellModel>& cells)
    {
        for (const CellModel& cell : cells) {
            std::vector<Bus>& buses = buses_[cell.name];
            std::set<std::string> plain;
            for (const PinModel& pin : cell.pins) {
                std::string base;
                int bit = 0;
                if (!bus_member(pin.info.name, base, bit)) {
                    plain.insert(pin.info.name);
                    continue;
                }
                Bus* bus = nullptr;
                for (Bus& each : buses)
                    if (each.base == base)
                        bus = &each;
                if (!bus) {
                    buses.push_back(Bus{base, cell.name + "_" + lower(base) + "_bus", bit, bit, {}});
                    bus = &buses.back();
                }
                bus->from = std::max(bus->from, bit);
                bus->to = std::min(bus->to, bit);
                bus->members.push_back(&pin);
            }
            for (const Bus& bus : buses) {
                if (plain.count(bus.base))
                    throw InputError("cell " + cell.name + ": pin " + bus.base + " clashes with bus " + bus.base);
                all_buses_.push_back(bus);
            }
        }
    }

    void write_header()
    {
        const Conventions& c = conventions_;
        // The kit's own attribute, which ends our disable arcs as it ends the kit's
        line(1, "define (zstate_leak_threshold_pct, library, string);");
        line(1, "delay_model : table_lookup;");
        line(1, "bus_naming_style : \"%s[%d]\";");
        line(1, "time_unit : " + quoted(c.time_unit) + ";");
        line(1, "voltage_unit : " + quoted(c.voltage_unit) + ";");
        line(1, "current_unit : " + quoted(c.current_unit) + ";");
        line(1, "resistance_unit : " + quoted(c.resistance_unit) + ";");
        line(1, "pulling_resistance_unit : " + quoted(c.pulling_resistance_unit) + ";");
        line(1, "leakage_power_unit : " + quoted(c.leakage_power_unit) + ";");
        line(1, "capacitive_load_unit (" + number(c.cap_unit_value) + ", " + c.cap_unit_name + ");");
        line(1, "input_threshold_pct_rise : " + number(c.input_threshold_rise) + ";");
        line(1, "input_threshold_pct_fall : " + number(c.input_threshold_fall) + ";");
        line(1, "output_threshold_pct_rise : " + number(c.output_threshold_rise) + ";");
        line(1, "output_threshold_pct_fall : " + number(c.output_threshold_fall) + ";");
        line(1, "slew_lower_threshold_pct_rise : " + number(c.slew_lower_rise) + ";");
        line(1, "slew_lower_threshold_pct_fall : " + number(c.slew_lower_fall) + ";");
        line(1, "slew_upper_threshold_pct_rise : " + number(c.slew_upper_rise) + ";");
        line(1, "slew_upper_threshold_pct_fall : " + number(c.slew_upper_fall) + ";");
        line(1, "slew_derate_from_library : " + number(c.slew_derate) + ";");
        line(1, "zstate_leak_threshold_pct : " + quoted(number(c.zstate_leak_threshold_pct)) + ";");

        line(1, "nom_process : 1;");
        line(1, "nom_temperature : " + number(corner_.temp_c) + ";");
        line(1, "nom_voltage : " + number(corner_.voltage / units_.volt_v) + ";");
        for (const auto& [supply, volts] : corner_.voltage_map)
            line(1, "voltage_map (" + supply + ", " + number(volts / units_.volt_v) + ");");

        line(1, "operating_conditions (" + quoted(corner_.name) + ") {");
        line(2, "process : 1;");
        line(2, "temperature : " + number(corner_.temp_c) + ";");
        line(2, "voltage : " + number(corner_.voltage / units_.volt_v) + ";");
        line(1, "}");
        line(1, "default_operating_conditions : " + quoted(corner_.name) + ";");
    }

    double supply_volts(const std::string& supply) const
    {
        for (const auto& [name, volts] : corner_.voltage_map)
            if (name == supply)
                return volts;
        throw InputError("corner " + corner_.name + " has no voltage for supply " + supply);
    }

    void write_voltage_groups()
    {
        for (const Conventions::VoltageGroup& group : conventions_.voltage_groups) {
            double volts = supply_volts(group.supply);
            line(1, group.kind + " (" + group.name + ") {");
            for (const auto& [name, ratio] : group.ratio)
                line(2, name + " : " + millis(ratio * volts / units_.volt_v) + ";");
            line(1, "}");
        }
    }

    void write_templates(const std::vector<CellModel>& cells)
    {
        std::set<std::string> written;
        for (const CellModel& cell : cells)
            for (const PinModel& pin : cell.pins)
                for (const Arc& arc : pin.timing)
                    for (const auto& [table_class, table] : arc.tables) {
                        check_shape(table, "cell " + cell.name + " pin " + pin.info.name + " " + table_class);
                        std::string name = template_name(table);
                        if (name == "scalar" || !written.insert(name).second)
                            continue;
                        line(1, "lu_table_template (" + name + ") {");
                        line(2, "variable_1 : " + std::string(kInputNetTransition.name) + ";");
                        if (!table.index_2.empty())
                            line(2, "variable_2 : " + std::string(kTotalOutputNetCapacitance.name) + ";");
                        write_indexes(table, 2);
                        line(1, "}");
                    }
    }

    void write_bus_type(const Bus& bus)
    {
        line(1, "type (" + bus.type_name + ") {");
        line(2, "base_type : array;");
        line(2, "data_type : bit;");
        line(2, "bit_width : " + std::to_string(bus.from - bus.to + 1) + ";");
        line(2, "bit_from : " + std::to_string(bus.from) + ";");
        line(2, "bit_to : " + std::to_string(bus.to) + ";");
        line(2, "downto : true;");
        line(1, "}");
    }

    void write_cell(const CellModel& cell)
    {
        line(1, "cell (" + quoted(cell.name) + ") {");
        if (corner_.extrapolated)
            line(2, extrapolation_comment());
        for (const std::string& text : cell.comments)
            line(2, comment(text));
        line(2, "area : " + number(cell.area) + ";");
        line(2, "pad_cell : true;");
        line(2, "dont_use : true;");
        line(2, "dont_touch : true;");

        for (const PgPin& pg : cell.pg_pins) {
            line(2, "pg_pin (" + quoted(pg.name) + ") {");
            line(3, "pg_type : " + pg.pg_type + ";");
            line(3, "voltage_name : " + quoted(pg.voltage_name) + ";");
            line(2, "}");
        }

        std::set<std::string> buses_written;
        for (const PinModel& pin : cell.pins) {
            std::string base;
            int bit = 0;
            if (!bus_member(pin.info.name, base, bit)) {
                write_pin(cell, pin, 2);
                continue;
            }
            if (!buses_written.insert(base).second)
                continue;
            for (const Bus& bus : buses_[cell.name])
                if (bus.base == base)
                    write_bus(cell, bus);
        }
        line(1, "}");
    }

    void write_bus(const CellModel& cell, const Bus& bus)
    {
        line(2, "bus (" + bus.base + ") {");
        line(3, "bus_type : " + bus.type_name + ";");
        auto common = [&](std::string PinInfo::*field) {
            std::string value = bus.members.front()->info.*field;
            for (const PinModel* member : bus.members)
                if (member->info.*field != value)
                    return std::string();
            return value;
        };
        std::string direction = common(&PinInfo::direction);
        std::string power = common(&PinInfo::related_power);
        std::string ground = common(&PinInfo::related_ground);
        if (!direction.empty())
            line(3, "direction : " + direction + ";");
        if (!power.empty())
            line(3, "related_power_pin : " + quoted(power) + ";");
        if (!ground.empty())
            line(3, "related_ground_pin : " + quoted(ground) + ";");
        for (const PinModel* member : bus.members)
            write_pin(cell, *member, 3);
        line(2, "}");
    }

    const Conventions::VoltageGroup& voltage_group(const std::string& kind, const PinInfo& pin) const
    {
        for (const Conventions::VoltageGroup& group : conventions_.voltage_groups)
            if (group.kind == kind && group.supply == pin.related_power)
                return group;
        throw InputError("pad pin " + pin.name + ": no " + kind + " group for supply " + pin.related_power);
    }

    void write_pin(const CellModel& cell, const PinModel& pin, int depth)
    {
        const PinInfo& info = pin.info;
        if (info.direction.empty())
            throw InputError("cell " + cell.name + ": pin " + info.name + " has no direction");

        line(depth, "pin (" + quoted(info.name) + ") {");
        int inner = depth + 1;
        line(inner, "direction : " + info.direction + ";");
        if (!info.related_power.empty())
            line(inner, "related_power_pin : " + quoted(info.related_power) + ";");
        if (!info.related_ground.empty())
            line(inner, "related_ground_pin : " + quoted(info.related_ground) + ";");
        if (info.capacitance)
            line(inner, "capacitance : " + number(*info.capacitance / units_.cap_pf) + ";");
        if (info.rise_capacitance)
            line(inner, "rise_capacitance : " + number(*info.rise_capacitance / units_.cap_pf) + ";");
        if (info.fall_capacitance)
            line(inner, "fall_capacitance : " + number(*info.fall_capacitance / units_.cap_pf) + ";");
        if (!info.function.empty())
            line(inner, "function : " + quoted(info.function) + ";");
        if (!info.three_state.empty())
            line(inner, "three_state : " + quoted(info.three_state) + ";");
        if (pin.is_pad)
            line(inner, "is_pad : true;");
        if (info.max_capacitance)
            line(inner, "max_capacitance : " + number(*info.max_capacitance / units_.cap_pf) + ";");
        if (info.max_transition)
            line(inner, "max_transition : " + number(*info.max_transition / units_.time_ns) + ";");
        if (pin.is_pad) {
            bool input = info.direction == "input" || info.direction == "inout";
            bool output = info.direction == "output" || info.direction == "inout";
            if (input)
                line(inner, "input_voltage : " + voltage_group("input_voltage", info).name + ";");
            if (output)
                line(inner, "output_voltage : " + voltage_group("output_voltage", info).name + ";");
        }
        for (const Arc& arc : pin.timing)
            write_timing(arc, inner);
        line(depth, "}");
    }

    void write_timing(const Arc& arc, int depth)
    {
        line(depth, "timing () {");
        int inner = depth + 1;
        line(inner, "related_pin : " + quoted(arc.related_pin) + ";");
        line(inner, "timing_type : " + arc.timing_type + ";");
        if (!arc.timing_sense.empty())
            line(inner, "timing_sense : " + arc.timing_sense + ";");
        if (!arc.when.empty())
            line(inner, "when : " + quoted(arc.when) + ";");
        for (const auto& [table_class, table] : arc.tables)
            if (!timing_class(table_class))
                throw InputError("arc " + arc.related_pin + " to " + arc.pin + ": unknown table class " + table_class);
        for (const Named& table_class : kTimingClasses) {
            auto found = arc.tables.find(std::string(table_class.name));
            if (found != arc.tables.end())
                write_table(table_class, found->second, inner);
        }
        line(depth, "}");
    }

public:
    void write_indexes(const Table& table, int depth)
    {
        if (!table.index_1.empty())
            line(depth, "index_1 (" + quoted(joined(table.index_1, units_.of(kInputNetTransition.quantity))) + ");");
        if (!table.index_2.empty())
            line(depth,
                 "index_2 (" + quoted(joined(table.index_2, units_.of(kTotalOutputNetCapacitance.quantity))) + ");");
    }

    // Values in the unit of the table's own quantity
    void write_table(const Named& table_class, const Table& table, int depth)
    {
        line(depth, std::string(table_class.name) + " (" + template_name(table) + ") {");
        int inner = depth + 1;
        write_indexes(table, inner);
        const double unit = units_.of(table_class.quantity);
        std::vector<std::string> rows;
        if (!table.index_1.empty() && table.index_2.empty()) {
            std::vector<double> column;
            for (const auto& row : table.values)
                column.push_back(row.front());
            rows.push_back(joined(column, unit));
        } else {
            for (const auto& row : table.values)
                rows.push_back(joined(row, unit));
        }
        if (rows.size() == 1) {
            line(inner, "values (" + quoted(rows.front()) + ");");
        } else {
            line(inner, "values (" + quoted(rows.front()) + ", \\");
            for (size_t i = 1; i < rows.size(); ++i)
                line(inner + 1, quoted(rows[i]) + (i + 1 < rows.size() ? ", \\" : ");"));
        }
        line(depth, "}");
    }

    std::string text() const { return out_.str(); }
};

}  // namespace

std::string write_library(const std::string& library_name, const Conventions& conventions, const CornerInfo& corner,
                          const std::vector<CellModel>& cells)
{
    Writer writer(conventions, corner);
    return writer.write(library_name, cells);
}

std::string write_table_text(const Named& table_class, const Table& table, const Conventions& conventions)
{
    const CornerInfo corner;
    Writer writer(conventions, corner);
    writer.write_table(table_class, table, 0);
    return writer.text();
}

}  // namespace ixems::liberty
