#include "liberty/library.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "config/error.hpp"

namespace fs = std::filesystem;

namespace ixems::liberty {

namespace {

const nlohmann::json& record_item(const std::string& record_path, const SampleArc& entry, const std::string& corner,
                                  nlohmann::json& record)
{
    std::ifstream file(record_path);
    if (!file)
        throw InputError(record_path + ": missing; run ixems characterise first");
    try {
        file >> record;
    } catch (const nlohmann::json::exception& error) {
        throw InputError(record_path + ": " + error.what());
    }
    if (!record.is_array())
        throw InputError(record_path + ": not a list of arcs");
    for (const auto& item : record) {
        if (item.value("cell", "") == entry.arc.cell && item.value("arc", "") == entry.arc.name &&
            item.value("corner", "") == corner)
            return item;
    }
    throw InputError(record_path + ": no record of " + entry.arc.name + " at " + corner);
}

}  // namespace

// LIBRARY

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

// RECORD

std::string record_path(const std::string& build, const std::string& corner)
{
    return (fs::path(build) / "lib" / corner / "arcs.json").string();
}

std::string capacitance_record_path(const std::string& build, const std::string& corner)
{
    return (fs::path(build) / "lib" / corner / "pin_capacitance.json").string();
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
    item["classes"] = result.classes;
    item["centre_points"] = check::points_json(result.centre_points);
    if (result.kit_miss)
        item["kit_points"] = check::points_json(result.kit_points);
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

ArcDeckInput recorded_input(const std::string& record_path, const SampleArc& entry, const std::string& corner)
{
    nlohmann::json record;
    const auto& item = record_item(record_path, entry, corner, record);
    ArcDeckInput input;
    try {
        input.pace = item.at("pace").get<double>();
        for (const auto& [pin, level] : item.at("levels").items())
            input.overrides[pin] = level.get<int>();
    } catch (const nlohmann::json::exception& error) {
        throw InputError(record_path + ": record of " + entry.arc.name + " at " + corner + ": " + error.what());
    }
    if (!(input.pace > 0))
        throw InputError(record_path + ": record of " + entry.arc.name + " at " + corner + " has no positive pace");
    return input;
}

std::string recorded_kit_miss(const std::string& record_path, const SampleArc& entry, const std::string& corner)
{
    nlohmann::json record;
    const auto& item = record_item(record_path, entry, corner, record);
    if (item.value("left_out", "") != "kit median")
        return "";
    const std::string reason = item.value("reason", "");
    if (reason.empty())
        throw InputError(record_path + ": record of " + entry.arc.name + " at " + corner +
                         " is left out for the kit median with no reason");
    return reason;
}

std::string recorded_held_back(const std::string& record_path, const SampleArc& entry, const std::string& corner)
{
    nlohmann::json record;
    const auto& item = record_item(record_path, entry, corner, record);
    return item.value("held_back", "");
}

std::vector<Point> recorded_refinement(const std::string& record_path, const SampleArc& entry,
                                       const std::string& corner)
{
    nlohmann::json record;
    const auto& item = record_item(record_path, entry, corner, record);
    std::vector<Point> points;
    try {
        for (const auto& p : item.at("refinement"))
            points.push_back({p.at(0).get<double>(), p.at(1).get<double>()});
    } catch (const nlohmann::json::exception& error) {
        throw InputError(record_path + ": record of " + entry.arc.name + " at " + corner + ": " + error.what());
    }
    return points;
}

std::pair<std::vector<double>, std::vector<double>> recorded_grid(const std::string& record_path,
                                                                  const SampleArc& entry, const std::string& corner)
{
    nlohmann::json record;
    const auto& item = record_item(record_path, entry, corner, record);
    try {
        return {item.at("slews").get<std::vector<double>>(), item.at("loads").get<std::vector<double>>()};
    } catch (const nlohmann::json::exception& error) {
        throw InputError(record_path + ": record of " + entry.arc.name + " at " + corner + ": " + error.what());
    }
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

std::string held_back_reason(const CellContext& context, const std::vector<BuiltArc>& arcs)
{
    const FunctionArc function = function_arc(context);
    const bool any_built = std::any_of(arcs.begin(), arcs.end(), [](const BuiltArc& arc) { return arc.second->built; });
    if (!any_built || holds_function_arc(function, arcs))
        return "";
    return "its function arc " + function.input + " to " + function.output + " is not built at " +
           context.corner->name;
}

std::string held_library_path(const std::string& build, const std::string& corner, const std::string& cell)
{
    return (std::filesystem::path(build) / "lib" / corner / "held" / (cell + ".lib")).string();
}

}  // namespace ixems::liberty
