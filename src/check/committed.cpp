#include "check/committed.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include "config/error.hpp"
#include "liberty/kit.hpp"

namespace fs = std::filesystem;

namespace ixems::check {

namespace {

// The differences named in a figure's detail; the count is its value
constexpr std::size_t kNamedDifferences = 6;

bool is_capacitance(const std::string& attribute)
{
    return attribute == "capacitance" || attribute == "rise_capacitance" || attribute == "fall_capacitance";
}

// A timing group has no name, so it is keyed by the arc that it holds, and each of its lines names its arc
std::string group_key(const liberty::Group& group)
{
    std::string key = group.type + "(";
    for (std::size_t k = 0; k < group.names.size(); ++k)
        key += (k ? ", " : "") + group.names[k];
    if (group.type == "timing" && group.names.empty()) {
        key += group.value("related_pin") + " " + group.value("timing_type");
        if (!group.value("when").empty())
            key += " when " + group.value("when");
    }
    return key + ")";
}

std::string joined(const std::vector<std::string>& values)
{
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k)
        text += (k ? ", " : "") + values[k];
    return text;
}

// Walks the groups: each attribute a line, the tables' indices and values left out, and of each pin's
// capacitance only that it is given
void walk(const liberty::Group& group, const std::string& parent_path, const std::string& parent_type,
          std::vector<std::string>& lines)
{
    const std::string path = parent_path.empty() ? group_key(group) : parent_path + " / " + group_key(group);
    lines.push_back(path);
    for (const auto& attribute : group.attributes) {
        if (parent_type == "timing" &&
            (attribute.name == "index_1" || attribute.name == "index_2" || attribute.name == "values"))
            continue;
        if ((group.type == "pin" || group.type == "bus") && is_capacitance(attribute.name)) {
            lines.push_back(path + ": " + attribute.name + " given");
            continue;
        }
        lines.push_back(path + ": " + attribute.name + (attribute.complex ? " (" : " : ") + joined(attribute.values) +
                        (attribute.complex ? ")" : ""));
    }
    for (const auto& child : group.groups)
        walk(child, path, group.type, lines);
}

// Each pin's capacitance, rise_capacitance and fall_capacitance, read as the kit's pin data are (a bus
// member inherits its bus's), keyed "cell(C) / pin(P) attribute"
std::map<std::string, double> capacitances_of(const liberty::Group& library)
{
    std::map<std::string, double> capacitances;
    for (const liberty::Group* cell : library.children("cell"))
        for (const auto& pin : liberty::read_pins(*cell)) {
            const std::string where = "cell(" + cell->name() + ") / pin(" + pin.name + ") ";
            for (const auto& [name, value] : {std::pair{"capacitance", pin.capacitance},
                                              std::pair{"rise_capacitance", pin.rise_capacitance},
                                              std::pair{"fall_capacitance", pin.fall_capacitance}})
                if (value)
                    capacitances[where + name] = *value;
        }
    return capacitances;
}

// The first differences named, those nearest the library group first (a missing define before a missing
// arc, a missing arc before its tables)
std::string named(std::vector<std::string> lines)
{
    const auto depth = [](const std::string& line) {
        std::size_t count = 0;
        for (auto at = line.find(" / "); at != std::string::npos; at = line.find(" / ", at + 3))
            ++count;
        return count;
    };
    std::stable_sort(lines.begin(), lines.end(),
                     [&](const std::string& a, const std::string& b) { return depth(a) < depth(b); });
    std::string text;
    for (std::size_t k = 0; k < lines.size() && k < kNamedDifferences; ++k)
        text += (k ? "; " : "") + lines[k];
    if (lines.size() > kNamedDifferences)
        text += "; and " + std::to_string(lines.size() - kNamedDifferences) + " more";
    return text;
}

}  // namespace

std::string committed_library_path(const std::string& dir, const std::string& corner, const std::string& cell)
{
    return (fs::path(dir) / corner / (cell + ".lib")).string();
}

Figure committed_present(const std::string& written_path, const std::string& committed_path, const std::string& label)
{
    const bool written = fs::exists(written_path), committed = fs::exists(committed_path);
    if (!written && !committed)
        return not_applicable(label + "/present", "this run wrote no library here and none is committed at " +
                                                      committed_path);
    Figure figure;
    figure.name = label + "/present";
    figure.unit = "libraries missing";
    figure.limit = 0;
    figure.value = written == committed ? 0 : 1;
    figure.pass = written == committed;
    if (written && committed)
        figure.detail = committed_path + " beside the written " + written_path;
    else if (written)
        figure.detail = "this run wrote " + written_path + " and no library is committed at " + committed_path;
    else
        figure.detail = committed_path + " is committed, and this run wrote no library at " + written_path;
    return figure;
}

std::vector<std::string> committed_lines(const liberty::Group& library)
{
    std::vector<std::string> lines;
    walk(library, "", "", lines);
    return lines;
}

Figure committed_text(const liberty::Group& written, const liberty::Group& committed, const std::string& label)
{
    std::map<std::string, int> count;
    for (const auto& line : committed_lines(written))
        ++count[line];
    for (const auto& line : committed_lines(committed))
        --count[line];
    std::vector<std::string> missing, extra;
    for (const auto& [line, n] : count) {
        for (int k = 0; k < n; ++k)
            missing.push_back(line);
        for (int k = 0; k > n; --k)
            extra.push_back(line);
    }
    Figure figure;
    figure.name = label + "/text";
    figure.unit = "lines differ";
    figure.limit = 0;
    figure.value = static_cast<double>(missing.size() + extra.size());
    figure.pass = missing.empty() && extra.empty();
    if (figure.pass) {
        figure.detail = "every arc, pin, attribute and define the same, tables and capacitances apart";
    } else {
        if (!missing.empty())
            figure.detail = std::to_string(missing.size()) + " written now but not committed: " + named(missing);
        if (!extra.empty())
            figure.detail += (figure.detail.empty() ? "" : "; ") + std::to_string(extra.size()) +
                             " committed but not written now: " + named(extra);
    }
    return figure;
}

Figure committed_capacitance(const liberty::Group& written, const liberty::Group& committed, double limit_pct,
                             const std::string& label)
{
    const auto ours = capacitances_of(written);
    const auto theirs = capacitances_of(committed);
    Figure figure;
    figure.name = label + "/capacitance";
    figure.unit = "%";
    figure.limit = limit_pct;
    std::vector<std::string> alone;
    for (const auto& [where, value] : ours)
        if (!theirs.count(where))
            alone.push_back(where + " written now but not committed");
    for (const auto& [where, value] : theirs)
        if (!ours.count(where))
            alone.push_back(where + " committed but not written now");
    double worst = -1;
    std::string worst_where;
    double worst_ours = 0, worst_theirs = 0;
    for (const auto& [where, value] : ours) {
        auto found = theirs.find(where);
        if (found == theirs.end())
            continue;
        if (value == 0)
            throw InputError(label + ": " + where + " is 0 in the written library, so no share can be taken of it");
        const double difference = std::fabs(found->second - value) / std::fabs(value) * 100.0;
        if (difference > worst) {
            worst = difference;
            worst_where = where;
            worst_ours = value;
            worst_theirs = found->second;
        }
    }
    if (worst < 0 && alone.empty())
        throw InputError(label + ": neither library gives a pin capacitance");
    figure.value = worst < 0 ? NAN : worst;
    figure.pass = alone.empty() && worst >= 0 && worst <= limit_pct;
    std::ostringstream detail;
    if (worst >= 0)
        detail << "worst " << worst_where << ": committed " << worst_theirs << " pF against " << worst_ours
               << " pF written, over " << ours.size() << " capacitances";
    if (!alone.empty())
        detail << (worst >= 0 ? "; " : "") << named(alone);
    figure.detail = detail.str();
    return figure;
}

}  // namespace ixems::check
