#include "flow/library.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <sstream>

#include "config/error.hpp"

namespace ixems::flow {

liberty::CellModel cell_model(const CellContext& context, const std::vector<BuiltArc>& arcs)
{
    liberty::CellModel model;
    model.name = context.cell->name;
    model.area = 16000.0;   // um2, the kit LEF's SIZE 80 BY 200
    for (const auto& supply : context.cell->supplies) {
        model.pg_pins.push_back(
            {supply.pin, supply.rail == "ground" ? "primary_ground" : "primary_power", supply.pin});
    }
    for (const auto& port : context.ports) {
        if (std::any_of(context.cell->supplies.begin(), context.cell->supplies.end(),
                        [&](const config::Supply& s) { return s.pin == port; }))
            continue;
        auto found = context.pins.find(port);
        if (found == context.pins.end())
            throw InputError("port " + port + " of " + context.cell->name + " is not in the kit's Liberty");
        liberty::PinModel pin;
        pin.info = found->second;
        // No figure is taken from the kit's tables; the measured capacitances come later
        pin.info.capacitance.reset();
        pin.info.rise_capacitance.reset();
        pin.info.fall_capacitance.reset();
        pin.info.max_capacitance.reset();
        pin.info.max_transition.reset();
        pin.is_pad = port == "PAD";
        for (const auto& [spec_pointer, result_pointer] : arcs) {
            const ArcResult& result = *result_pointer;
            const ArcSpec& spec = *spec_pointer;
            if (!result.built || spec.output_pin != port)
                continue;
            liberty::Arc arc;
            arc.pin = port;
            arc.related_pin = spec.input_pin;
            arc.timing_type = spec.timing_type;
            arc.timing_sense = spec.timing_sense;
            arc.when = spec.when;
            arc.tables = result.tables;
            // A released driver gives PAD no edge of its own, so a disable arc's transitions are
            // written as zero, the Liberty form that OpenSTA reads for a Z transition
            if (is_disable(spec))
                for (const char* table_class : {"rise_transition", "fall_transition"})
                    arc.tables[table_class] = liberty::Table{{}, {}, {{0.0}}};
            pin.timing.push_back(arc);
            pin.info.max_capacitance = result.loads.back();
        }
        for (const auto& [spec, result] : arcs) {
            if (result->built && spec->input_pin == port)
                pin.info.max_transition = result->slews.back();
        }
        model.pins.push_back(pin);
    }
    return model;
}

liberty::CornerInfo corner_info(const config::Corner& corner, const config::CornerFile& corners,
                                const config::Cell& cell)
{
    liberty::CornerInfo info;
    info.name = corner.name;
    info.temp_c = corner.temp_c;
    info.voltage = corner.vccd;
    info.extrapolated = corner.extrapolated;
    if (corner.extrapolated) {
        std::ostringstream note;
        note << corner.temp_c << " C lies " << (corner.temp_c < corners.temp_min_c ? "below" : "above")
             << " the models' limit of " << (corner.temp_c < corners.temp_min_c ? corners.temp_min_c : corners.temp_max_c)
             << " C, so every table here is extrapolated";
        info.note = note.str();
    }
    for (const auto& supply : cell.supplies)
        info.voltage_map.push_back({supply.pin, config::rail_voltage(supply.rail, corner)});
    return info;
}


nlohmann::json record_of(const ArcResult& result)
{
    nlohmann::json item;
    item["cell"] = result.cell;
    item["corner"] = result.corner;
    item["arc"] = result.arc;
    item["built"] = result.built;
    item["reason"] = result.reason;
    if (result.kit_miss)
        item["left_out"] = "kit median";
    if (!result.held_back.empty())
        item["held_back"] = result.held_back;
    item["slews"] = result.slews;
    item["loads"] = result.loads;
    item["passes"] = result.passes;
    item["worst_centre_pct"] = result.worst_centre_pct;
    item["pace"] = result.pace;
    item["settle_share"] = result.settle_share;
    nlohmann::json centres = nlohmann::json::array();
    for (const auto& p : result.refinement)
        centres.push_back({p.slew, p.load});
    item["refinement"] = centres;
    nlohmann::json levels = nlohmann::json::object();
    for (const auto& [pin, level] : result.overrides)
        levels[pin] = level;
    item["levels"] = levels;
    nlohmann::json sides = nlohmann::json::array();
    for (const auto& side : result.sides) {
        nlohmann::json s;
        s["pin"] = side.pin;
        s["level"] = side.level;
        s["other"] = side.other;
        s["at"] = {side.at.slew, side.at.load};
        s["other_against_held_pct"] = side.difference_pct;
        sides.push_back(s);
    }
    item["sides"] = sides;
    return item;
}


// FUNCTION ARC

namespace {

// "(OUT)" as OUT; empty where the function is more than one pin
std::string single_pin(const std::string& function)
{
    std::string name;
    for (char c : function)
        if (!std::isspace(static_cast<unsigned char>(c)) && c != '(' && c != ')')
            name += c;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']'))
            return "";
    return name;
}

}  // namespace

FunctionArc function_arc(const CellContext& context)
{
    for (const auto& [name, pin] : context.pins)
        if (!pin.three_state.empty() && !single_pin(pin.function).empty())
            return {single_pin(pin.function), name};
    for (const auto& [name, pin] : context.pins)
        if (pin.direction == "output" && !single_pin(pin.function).empty() && context.pins.count(single_pin(pin.function)))
            return {single_pin(pin.function), name};
    throw InputError(context.kit_liberty_path + ": no output of " + context.cell->name +
                     " has a function of one pin, so its library has no function arc");
}

bool holds_function_arc(const FunctionArc& function, const std::vector<BuiltArc>& arcs)
{
    for (const auto& [spec, result] : arcs)
        if (result->built && result->held_back.empty() && spec->timing_type == "combinational" &&
            spec->input_pin == function.input && spec->output_pin == function.output)
            return true;
    return false;
}

std::string held_library_path(const std::string& build, const std::string& corner, const std::string& cell)
{
    return (std::filesystem::path(build) / "lib" / corner / "held" / (cell + ".lib")).string();
}

}  // namespace ixems::flow
