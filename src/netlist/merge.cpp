#include "netlist/merge.hpp"
#include "netlist/spice_text.hpp"
#include "config/error.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace ixems::netlist {

namespace {

const std::set<std::string> kGeometry = {"ad", "as", "pd", "ps"};

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

double number_of(const Transistor& transistor, const std::string& key, double absent, const std::string& path)
{
    for (const auto& [name, text] : transistor.params) {
        if (name != key)
            continue;
        double value = 0.0;
        if (!spice_number(text, value))
            throw InputError(at_line(path, transistor.line) + "transistor " + transistor.name + " has " + key + "=" +
                             text + ", which is not a number");
        return value;
    }
    return absent;
}

// Areas and perimeters on the group's drain node and on its source node
struct Geometry {
    double drain_area = 0.0, drain_perimeter = 0.0, source_area = 0.0, source_perimeter = 0.0;
    bool operator<(const Geometry& other) const
    {
        return std::tie(drain_area, drain_perimeter, source_area, source_perimeter) <
               std::tie(other.drain_area, other.drain_perimeter, other.source_area, other.source_perimeter);
    }
    bool operator==(const Geometry& other) const { return !(*this < other) && !(other < *this); }
};

struct Member {
    std::size_t index;
    Geometry geometry;
    double multiplier, width;
};

// Parameters that must be equal, numbers compared by value
std::string parameter_key(const Transistor& transistor)
{
    std::map<std::string, std::string> kept;
    for (const auto& [name, text] : transistor.params) {
        if (kGeometry.count(name) || name == "m")
            continue;
        double value = 0.0;
        kept[name] = spice_number(text, value) ? number_text(value) : lower(text);
    }
    std::string key;
    for (const auto& [name, value] : kept)
        key += name + "=" + value + " ";
    return key;
}

std::string merged_text(const Transistor& first, const Geometry& sum, double multiplier)
{
    const std::map<std::string, double> values = {{"ad", sum.drain_area / multiplier},
                                                  {"pd", sum.drain_perimeter / multiplier},
                                                  {"as", sum.source_area / multiplier},
                                                  {"ps", sum.source_perimeter / multiplier}};
    std::ostringstream text;
    text << first.name;
    for (const std::string& node : first.nodes)
        text << ' ' << node;
    text << ' ' << first.device;

    std::set<std::string> written;
    for (const auto& [name, value] : first.params) {
        if (name == "m")
            text << " m=" << number_text(multiplier);
        else if (kGeometry.count(name))
            text << ' ' << name << '=' << number_text(values.at(name));
        else
            text << ' ' << name << '=' << value;
        written.insert(name);
    }
    for (const char* name : {"ad", "pd", "as", "ps"})
        if (!written.count(name) && values.at(name) != 0.0)
            text << ' ' << name << '=' << number_text(values.at(name));
    if (!written.count("m"))
        text << " m=" << number_text(multiplier);
    return text.str();
}

}  // namespace

std::vector<MergedGroup> merge_parallel(const std::vector<Transistor>& transistors, const std::string& path)
{
    // GROUPS BY CONNECTION AND PARAMETERS
    std::map<std::string, std::vector<Member>> groups;
    std::vector<std::string> order;
    for (std::size_t i = 0; i < transistors.size(); ++i) {
        const Transistor& transistor = transistors[i];
        for (const auto& [name, text] : transistor.params)
            if (name.empty() || text.empty())
                throw InputError(at_line(path, transistor.line) + "transistor " + transistor.name +
                                 " has a parameter with no name or no value");
        const auto& [drain, gate, source, bulk] = transistor.nodes;
        const std::string low = drain < source ? drain : source;
        const std::string high = drain < source ? source : drain;
        const std::string key = lower(transistor.device) + "|" + gate + "|" + bulk + "|" + low + "|" + high + "|" +
                                parameter_key(transistor);

        Member member;
        member.index = i;
        member.multiplier = number_of(transistor, "m", 1.0, path);
        if (!(member.multiplier > 0.0))
            throw InputError(at_line(path, transistor.line) + "transistor " + transistor.name +
                             " has a multiplier that is not positive");
        member.width = number_of(transistor, "w", 0.0, path);
        member.geometry = {number_of(transistor, "ad", 0.0, path), number_of(transistor, "pd", 0.0, path),
                           number_of(transistor, "as", 0.0, path), number_of(transistor, "ps", 0.0, path)};

        auto [found, fresh] = groups.try_emplace(key);
        if (fresh)
            order.push_back(key);
        else if (drain != source && drain != transistors[found->second.front().index].nodes[0]) {
            // Drawn the other way round: its drain area lies on the group's source node
            std::swap(member.geometry.drain_area, member.geometry.source_area);
            std::swap(member.geometry.drain_perimeter, member.geometry.source_perimeter);
        }
        found->second.push_back(member);
    }

    // EXACT SUBGROUPS
    // BSIM4 clamps a perimeter less the gate edge at zero, so unequal geometries are summed only
    // where every perimeter is at least the width; a device whose drain is its source is merged
    // only with devices of its own geometry
    std::vector<MergedGroup> merged;
    for (const std::string& key : order) {
        const std::vector<Member>& group = groups.at(key);
        if (group.size() < 2)
            continue;
        const Transistor& first = transistors[group.front().index];
        bool same = true, wide = first.nodes[0] != first.nodes[2];
        for (const Member& member : group) {
            same = same && member.geometry == group.front().geometry;
            const Geometry& g = member.geometry;
            wide = wide && g.drain_perimeter >= member.width && g.source_perimeter >= member.width;
        }

        std::vector<std::vector<const Member*>> parts;
        if (same || wide) {
            parts.emplace_back();
            for (const Member& member : group)
                parts.back().push_back(&member);
        } else {
            std::map<Geometry, std::size_t> by_geometry;
            for (const Member& member : group) {
                auto [at, fresh] = by_geometry.try_emplace(member.geometry, parts.size());
                if (fresh)
                    parts.emplace_back();
                parts[at->second].push_back(&member);
            }
        }

        for (const auto& part : parts) {
            if (part.size() < 2)
                continue;
            MergedGroup result;
            Geometry sum;
            double multiplier = 0.0;
            for (const Member* member : part) {
                result.members.push_back(member->index);
                multiplier += member->multiplier;
                sum.drain_area += member->multiplier * member->geometry.drain_area;
                sum.drain_perimeter += member->multiplier * member->geometry.drain_perimeter;
                sum.source_area += member->multiplier * member->geometry.source_area;
                sum.source_perimeter += member->multiplier * member->geometry.source_perimeter;
            }
            // Written in the orientation of the group's first device, to which the sums refer
            Transistor line = transistors[part.front()->index];
            line.nodes = first.nodes;
            result.text = merged_text(line, sum, multiplier);
            merged.push_back(std::move(result));
        }
    }
    return merged;
}

}  // namespace ixems::netlist
