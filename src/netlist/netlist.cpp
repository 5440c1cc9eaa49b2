#include "netlist/netlist.hpp"
#include "netlist/merge.hpp"
#include "netlist/spice_text.hpp"
#include "config/toml_file.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <string_view>

#include <toml++/toml.hpp>

namespace ixems::netlist {

namespace {

namespace fs = std::filesystem;

// FILE READING
std::vector<std::string> read_rows(const std::string& path, const std::string& prefix)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(prefix + "cannot open " + path);
    std::ostringstream content;
    content << in.rdbuf();
    if (in.bad())
        throw InputError(prefix + "cannot read " + path);

    std::vector<std::string> rows;
    std::string text = content.str();
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        if (end == std::string::npos)
            end = text.size();
        rows.emplace_back(text, at, end - at);
        if (!rows.back().empty() && rows.back().back() == '\r')
            rows.back().pop_back();
        at = end + 1;
    }
    return rows;
}

bool is_comment(std::string_view row)
{
    std::string_view text = trim(row);
    return text.empty() || text.front() == '*';
}

// One statement after joining its '+' continuation rows
struct Card {
    long line;                // first row, counted from 1
    std::string text;
    std::size_t first, last;  // row indices
};

std::string drop_inline_comment(std::string_view text)
{
    std::size_t cut = text.find(';');
    for (std::size_t at = text.find('$'); at != std::string_view::npos; at = text.find('$', at + 1)) {
        if (at == 0 || std::isspace(static_cast<unsigned char>(text[at - 1]))) {
            cut = std::min(cut, at);
            break;
        }
    }
    return std::string(cut == std::string_view::npos ? text : text.substr(0, cut));
}

std::vector<Card> join_cards(const std::vector<std::string>& rows, const std::string& path, bool inline_comments)
{
    std::vector<Card> cards;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (is_comment(rows[i]))
            continue;
        std::string_view text = trim(rows[i]);
        std::string body = inline_comments ? drop_inline_comment(text) : std::string(text);
        if (text.front() == '+') {
            if (cards.empty())
                throw InputError(at_line(path, static_cast<long>(i + 1)) + "continuation row with no statement before it");
            cards.back().text += ' ';
            cards.back().text.append(body, 1, std::string::npos);
            cards.back().last = i;
            continue;
        }
        cards.push_back(Card{static_cast<long>(i + 1), body, i, i});
    }
    return cards;
}

// INSTANCES
struct Instance {
    std::string name, device;
    std::vector<std::string> nodes;                           // between the name and the device
    std::map<std::string, std::string> params;                // lower-case keys
    std::vector<std::pair<std::string, std::string>> written;  // the same, in written order
};

bool is_instance(const Card& card)
{
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(card.text.front())));
    return kind == 'x' || kind == 'm';
}

Instance parse_instance(const Card& card, const std::string& path)
{
    Instance instance;
    std::vector<std::string> positional;
    for (const std::string& token : tokens(card.text)) {
        std::size_t equals = token.find('=');
        if (equals == std::string::npos) {
            positional.push_back(token);
            continue;
        }
        instance.written.emplace_back(lower(token.substr(0, equals)), token.substr(equals + 1));
        instance.params[instance.written.back().first] = instance.written.back().second;
    }
    if (positional.size() < 2)
        throw InputError(at_line(path, card.line) + "instance names no device: " + card.text);
    instance.name = positional.front();
    instance.device = positional.back();
    instance.nodes.assign(positional.begin() + 1, positional.end() - 1);
    return instance;
}

// KIT NETLIST
struct Subckt {
    std::string name;
    long line;
    std::vector<std::string> ports;
    std::size_t first, last;  // rows from .subckt to .ends
    std::vector<Card> cards;  // statements between them
};

struct Kit {
    std::string path;
    std::vector<std::string> rows;
    std::vector<Subckt> subckts;
    std::map<std::string, std::size_t> index;  // lower-case name -> subckt
};

Kit read_kit(const std::string& path)
{
    Kit kit;
    kit.path = path;
    kit.rows = read_rows(path, at_line(path, 0));

    Subckt* open = nullptr;
    for (const Card& card : join_cards(kit.rows, path, false)) {
        std::vector<std::string> words = tokens(card.text);
        std::string keyword = lower(words.front());

        if (keyword == ".subckt") {
            if (open)
                throw InputError(at_line(path, card.line) + ".subckt inside " + open->name + " (line " +
                                 std::to_string(open->line) + ")");
            if (words.size() < 2)
                throw InputError(at_line(path, card.line) + ".subckt with no name");
            Subckt subckt;
            subckt.name = words[1];
            subckt.line = card.line;
            subckt.first = card.first;
            for (std::size_t i = 2; i < words.size(); ++i)
                if (words[i].find('=') == std::string::npos && lower(words[i]) != "params:")
                    subckt.ports.push_back(words[i]);

            auto [found, fresh] = kit.index.emplace(lower(subckt.name), kit.subckts.size());
            if (!fresh)
                throw InputError(at_line(path, card.line) + "subckt " + subckt.name + " is defined twice (first at line " +
                                 std::to_string(kit.subckts[found->second].line) + ")");
            kit.subckts.push_back(std::move(subckt));
            open = &kit.subckts.back();
        } else if (keyword == ".ends") {
            if (!open)
                throw InputError(at_line(path, card.line) + ".ends with no open .subckt");
            open->last = card.last;
            open = nullptr;
        } else if (open) {
            open->cards.push_back(card);
        }
    }
    if (open)
        throw InputError(at_line(path, open->line) + "subckt " + open->name + " has no .ends");
    return kit;
}

// SUBSTITUTION CONDITIONS
struct Condition {
    std::string key;  // w or l
    bool below;
    double limit;
};

bool parse_condition(const std::string& text, Condition& condition)
{
    std::string spaced;
    for (char c : text)
        spaced += (c == '<' || c == '>') ? std::string(" ") + c + " " : std::string(1, c);
    std::vector<std::string> words = split(spaced);
    if (words.size() != 3)
        return false;

    condition.key = lower(words[0]);
    if (condition.key != "w" && condition.key != "l")
        return false;
    if (words[1] != "<" && words[1] != ">")
        return false;
    condition.below = words[1] == "<";

    const char* begin = words[2].c_str();
    char* end = nullptr;
    condition.limit = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(condition.limit);
}

// MODEL FILES
class ModelReader {
public:
    ModelBins bins;
    double scale = 1.0;

    void read(const std::string& path, const std::string& section, const std::string& prefix)
    {
        std::error_code error;
        fs::path canonical = fs::weakly_canonical(path, error);
        std::string key = (error ? path : canonical.string()) + "|" + lower(section);
        if (!done_.insert(key).second)
            return;

        std::vector<std::string> rows = read_rows(path, prefix);
        fs::path folder = fs::path(path).parent_path();

        // Only the wanted section of a library is read; other sections are skipped.
        enum class Place { top, wanted, other } place = Place::top;
        bool found = false;
        std::string scope;  // open .subckt

        for (const Card& card : join_cards(rows, path, true)) {
            if (card.text.empty() || card.text.front() != '.')
                continue;
            std::vector<std::string> words = tokens(card.text);
            std::string keyword = lower(words.front());

            if (keyword == ".lib" && words.size() == 2) {
                if (place != Place::top)
                    throw InputError(at_line(path, card.line) + ".lib section inside another section");
                bool wanted = !section.empty() && !found && lower(words[1]) == lower(section);
                place = wanted ? Place::wanted : Place::other;
                found = found || wanted;
                continue;
            }
            if (keyword == ".endl") {
                if (place == Place::top)
                    throw InputError(at_line(path, card.line) + ".endl with no open section");
                if (place == Place::wanted)
                    return;
                place = Place::top;
                continue;
            }

            bool reading = place == Place::wanted || (place == Place::top && section.empty());
            if (!reading)
                continue;

            if (keyword == ".include" || keyword == ".inc") {
                if (words.size() < 2)
                    throw InputError(at_line(path, card.line) + ".include with no file");
                read((folder / unquote(words[1])).string(), "", at_line(path, card.line));
            } else if (keyword == ".lib") {
                if (words.size() < 3)
                    throw InputError(at_line(path, card.line) + ".lib with no section");
                read((folder / unquote(words[1])).string(), words[2], at_line(path, card.line));
            } else if (keyword == ".subckt") {
                scope = words.size() > 1 ? words[1] : "";
            } else if (keyword == ".ends") {
                scope.clear();
            } else if (keyword == ".model") {
                add_model(words, scope, path, card.line);
            } else if (keyword == ".option" || keyword == ".options") {
                read_scale(words, path, card.line);
            }
        }

        if (!section.empty() && !found)
            throw InputError(prefix + "no .lib section '" + section + "' in " + path);
        if (place == Place::wanted)
            throw InputError(prefix + "section '" + section + "' of " + path + " has no .endl");
    }

private:
    std::set<std::string> done_;

    static std::string unquote(std::string text)
    {
        if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
            return text.substr(1, text.size() - 2);
        return text;
    }

    void read_scale(const std::vector<std::string>& words, const std::string& path, long line)
    {
        for (const std::string& word : words) {
            std::size_t equals = word.find('=');
            if (equals == std::string::npos || lower(word.substr(0, equals)) != "scale")
                continue;
            if (!spice_number(word.substr(equals + 1), scale) || scale <= 0.0)
                throw InputError(at_line(path, line) + "scale option '" + word + "' is not a positive number");
        }
    }

    void add_model(const std::vector<std::string>& words, const std::string& scope, const std::string& path, long line)
    {
        if (words.size() < 3)
            throw InputError(at_line(path, line) + ".model with no type");
        std::string type = lower(words[2]);
        if (type != "nmos" && type != "pmos")
            return;

        // Bins are named base.N; ngspice takes a model without that suffix as it is, at any size.
        const std::string& name = words[1];
        std::size_t dot = name.rfind('.');
        bool numbered = dot != std::string::npos && dot + 1 < name.size() &&
                        name.find_first_not_of("0123456789", dot + 1) == std::string::npos;
        std::string device = !scope.empty() ? scope : numbered ? name.substr(0, dot) : name;

        if (!numbered) {
            const double any = std::numeric_limits<double>::infinity();
            bins[device].push_back(Bin{0.0, any, 0.0, any});
            return;
        }

        std::map<std::string, std::string> limits;
        for (std::size_t i = 3; i < words.size(); ++i) {
            std::size_t equals = words[i].find('=');
            if (equals == std::string::npos)
                continue;
            std::string key = lower(words[i].substr(0, equals));
            if (key == "lmin" || key == "lmax" || key == "wmin" || key == "wmax")
                limits[key] = words[i].substr(equals + 1);
        }
        // ngspice never selects a numbered model that lacks any of the four limits
        if (limits.size() < 4)
            return;

        double value[4];
        const char* keys[4] = {"lmin", "lmax", "wmin", "wmax"};
        for (int i = 0; i < 4; ++i)
            if (!spice_number(limits[keys[i]], value[i]))
                throw InputError(at_line(path, line) + "model " + name + " " + keys[i] + " '" + limits[keys[i]] +
                                 "' is not a number");
        bins[device].push_back(Bin{value[0], value[1], value[2], value[3]});
    }
};

// ngspice takes a size within 1e-9 m of a bin limit as inside the bin
bool fits(const Bin& bin, double l, double w)
{
    const double slack = 1e-9;
    double l_m = l * bin.scale;
    double w_m = w * bin.scale;
    return l_m > bin.lmin - slack && l_m < bin.lmax + slack && w_m > bin.wmin - slack && w_m < bin.wmax + slack;
}

// Replaces the last whitespace-delimited token equal to from, ignoring case
bool replace_token(std::string& text, const std::string& from, const std::string& to)
{
    std::string folded = lower(text);
    std::string wanted = lower(from);
    for (std::size_t search = folded.size(); search > 0;) {
        std::size_t found = folded.rfind(wanted, search - 1);
        if (found == std::string::npos)
            return false;
        std::size_t end = found + wanted.size();
        bool starts = found == 0 || std::isspace(static_cast<unsigned char>(text[found - 1]));
        bool ends = end == text.size() || std::isspace(static_cast<unsigned char>(text[end]));
        if (starts && ends) {
            text.replace(found, from.size(), to);
            return true;
        }
        if (found == 0)
            return false;
        search = found;
    }
    return false;
}

std::string one_line(std::string text)
{
    for (char& c : text)
        if (c == '\n' || c == '\r')
            c = ' ';
    return text;
}

// A transistor line as written, with its device after substitution; it must name four nodes
Transistor transistor_of(const Card& card, const std::string& device, const std::string& path, const std::string& where)
{
    const Instance instance = parse_instance(card, path);
    if (instance.nodes.size() != 4)
        throw InputError(at_line(path, card.line) + where + " names " + std::to_string(instance.nodes.size()) +
                         " nodes; a transistor has four (drain, gate, source, bulk)");
    Transistor transistor;
    transistor.name = instance.name;
    transistor.device = device;
    transistor.line = card.line;
    transistor.params = instance.written;
    for (std::size_t i = 0; i < 4; ++i)
        transistor.nodes[i] = instance.nodes[i];
    return transistor;
}

}  // namespace

// SUBSTITUTION FILE
std::vector<Substitution> read_substitutions(const std::string& path)
{
    const toml::table root = read_toml(path);

    for (auto&& [key, node] : root)
        if (key.str() != "substitution")
            throw InputError(at_line(path, static_cast<long>(node.source().begin.line)) + "unknown key '" +
                             std::string(key.str()) + "' at the top level");

    std::vector<Substitution> rows;
    const toml::node* list = root.get("substitution");
    if (!list)
        return rows;
    const toml::array* array = list->as_array();
    if (!array || !array->is_array_of_tables())
        throw InputError(at_line(path, static_cast<long>(list->source().begin.line)) +
                         "substitution must be an array of tables ([[substitution]])");

    for (const toml::node& node : *array) {
        const toml::table& table = *node.as_table();
        long line = static_cast<long>(table.source().begin.line);
        for (auto&& [key, value] : table) {
            std::string name(key.str());
            if (name != "device" && name != "condition" && name != "replacement" && name != "reason")
                throw InputError(at_line(path, static_cast<long>(value.source().begin.line)) + "unknown key '" + name +
                                 "' in substitution row");
        }

        Substitution row;
        row.line = line;
        for (auto [field, target] : {std::pair<const char*, std::string*>{"device", &row.device},
                                     {"condition", &row.condition},
                                     {"replacement", &row.replacement},
                                     {"reason", &row.reason}}) {
            const toml::node* value = table.get(field);
            if (!value)
                throw InputError(at_line(path, line) + "substitution row has no " + field);
            if (!value->is_string() || value->value<std::string>()->empty())
                throw InputError(at_line(path, static_cast<long>(value->source().begin.line)) + field +
                                 " must be a non-empty string");
            *target = *value->value<std::string>();
        }

        Condition condition;
        if (!parse_condition(row.condition, condition))
            throw InputError(at_line(path, line) + "condition '" + row.condition +
                             "' is not one of w < X, w > X, l < X, l > X (um)");
        rows.push_back(std::move(row));
    }
    return rows;
}

// MODEL BINS
ModelBins read_model_bins(const std::string& lib_file, const std::string& section)
{
    if (section.empty())
        throw InputError(at_line(lib_file, 0) + "no model section given");
    ModelReader reader;
    reader.read(lib_file, section, at_line(lib_file, 0));
    for (auto& [device, list] : reader.bins)
        for (Bin& bin : list)
            bin.scale = reader.scale;
    return reader.bins;
}

// PREPARATION
Prepared prepare(const std::string& kit_spice, const std::string& cell, const std::vector<Substitution>& substitutions,
                 const ModelBins& bins, Merge merge)
{
    Kit kit = read_kit(kit_spice);
    auto top = kit.index.find(lower(cell));
    if (top == kit.index.end())
        throw InputError(at_line(kit_spice, 0) + "the kit holds no subckt named " + cell);

    std::vector<Condition> conditions;
    for (const Substitution& row : substitutions) {
        Condition condition;
        if (!parse_condition(row.condition, condition))
            throw InputError("substitution row at line " + std::to_string(row.line) + ": condition '" + row.condition +
                             "' is not one of w < X, w > X, l < X, l > X (um)");
        conditions.push_back(condition);
    }

    // CLOSURE, CHILDREN FIRST
    std::vector<std::size_t> order;
    std::vector<int> state(kit.subckts.size(), 0);  // 0 unseen, 1 on the stack, 2 written
    std::map<std::size_t, std::vector<std::pair<std::size_t, std::string>>> parents;
    std::function<void(std::size_t)> visit = [&](std::size_t at) {
        state[at] = 1;
        const Subckt& subckt = kit.subckts[at];
        for (const Card& card : subckt.cards) {
            if (std::tolower(static_cast<unsigned char>(card.text.front())) != 'x')
                continue;
            Instance instance = parse_instance(card, kit_spice);
            auto child = kit.index.find(lower(instance.device));
            if (child == kit.index.end())
                continue;
            parents[child->second].emplace_back(at, instance.name);
            if (state[child->second] == 1)
                throw InputError(at_line(kit_spice, card.line) + "subckt " + kit.subckts[child->second].name +
                                 " instantiates itself through " + subckt.name);
            if (state[child->second] == 0)
                visit(child->second);
        }
        state[at] = 2;
        order.push_back(at);
    };
    visit(top->second);

    std::map<std::size_t, std::vector<std::string>> path_memo;
    std::function<const std::vector<std::string>&(std::size_t)> paths = [&](std::size_t at)
        -> const std::vector<std::string>& {
        auto known = path_memo.find(at);
        if (known != path_memo.end())
            return known->second;
        std::vector<std::string> result;
        if (at == top->second)
            result.push_back("");
        for (const auto& [parent, name] : parents[at])
            for (const std::string& prefix : paths(parent))
                result.push_back(prefix.empty() ? name : prefix + "/" + name);
        return path_memo[at] = result;
    };

    Prepared prepared;
    prepared.cell = kit.subckts[top->second].name;
    prepared.ports = kit.subckts[top->second].ports;

    std::map<std::size_t, std::string> replaced_rows;      // row index -> new text
    std::map<std::size_t, std::string> notes_before_rows;  // row index -> comment row
    std::vector<std::string> misfits;
    std::map<std::size_t, std::vector<std::pair<Transistor, const Card*>>> transistors;  // subckt -> its own
    std::map<std::string, const std::vector<Bin>*> bins_by_name;
    for (const auto& [device, list] : bins)
        bins_by_name[lower(device)] = &list;

    for (std::size_t at : order) {
        const Subckt& subckt = kit.subckts[at];
        for (const Card& card : subckt.cards) {
            if (!is_instance(card))
                continue;
            Instance instance = parse_instance(card, kit_spice);
            if (kit.index.count(lower(instance.device)))
                continue;
            std::string where = "instance " + instance.name + " of " + instance.device + " in subckt " + subckt.name;

            // SUBSTITUTION
            std::string device = instance.device;
            for (std::size_t r = 0; r < substitutions.size(); ++r) {
                const Substitution& row = substitutions[r];
                if (lower(row.device) != lower(device))
                    continue;
                const Condition& condition = conditions[r];
                auto given = instance.params.find(condition.key);
                double value = 0.0;
                if (given == instance.params.end() || !spice_number(given->second, value))
                    throw InputError(at_line(kit_spice, card.line) + where + " has no numeric " + condition.key +
                                     ", so substitution row at line " + std::to_string(row.line) + " cannot be decided");
                if (condition.below ? !(value < condition.limit) : !(value > condition.limit))
                    continue;

                bool edited = false;
                for (std::size_t i = card.last + 1; i-- > card.first && !edited;) {
                    if (is_comment(kit.rows[i]))
                        continue;
                    auto earlier = replaced_rows.find(i);
                    std::string text = earlier != replaced_rows.end() ? earlier->second : kit.rows[i];
                    edited = replace_token(text, device, row.replacement);
                    if (edited)
                        replaced_rows[i] = text;
                }
                if (!edited)
                    throw InputError(at_line(kit_spice, card.line) + "cannot find " + device + " in the rows of " + where);

                std::string sizes = "W=" + instance.params["w"] + " L=" + instance.params["l"];
                notes_before_rows[card.first] = "* " + device + " replaced by " + row.replacement + " (" + row.condition + ")";
                for (const std::string& path : paths(at)) {
                    std::string full = path.empty() ? instance.name : path + "/" + instance.name;
                    prepared.applied.push_back(full + " (" + subckt.name + "/" + instance.name + "): " + device + " " +
                                               sizes + " -> " + row.replacement + ". " + one_line(row.reason));
                }
                device = row.replacement;
                break;
            }

            // BIN CHECK
            auto known = bins_by_name.find(lower(device));
            if (known == bins_by_name.end())
                continue;
            double w = 0.0, l = 0.0, nf = 1.0;
            if (!instance.params.count("w") || !spice_number(instance.params["w"], w) || !instance.params.count("l") ||
                !spice_number(instance.params["l"], l))
                throw InputError(at_line(kit_spice, card.line) + where + " has no numeric w and l, so its model bin cannot be checked");
            if (instance.params.count("nf") && (!spice_number(instance.params["nf"], nf) || nf <= 0.0))
                throw InputError(at_line(kit_spice, card.line) + where + " has nf '" + instance.params["nf"] +
                                 "', which is not a positive number");

            transistors[at].push_back({transistor_of(card, device, kit_spice, where), &card});

            bool inside = false;
            for (const Bin& bin : *known->second)
                inside = inside || fits(bin, l, w / nf);
            if (!inside)
                misfits.push_back(at_line(kit_spice, card.line) + device + " instance " + instance.name + " in subckt " +
                                  subckt.name + " has W=" + instance.params["w"] + " L=" + instance.params["l"] +
                                  (nf != 1.0 ? " nf=" + instance.params["nf"] : std::string()) +
                                  ", outside every model bin, and no substitution row covers it");
        }
    }

    if (!misfits.empty()) {
        std::string message = misfits.front();
        for (std::size_t i = 1; i < misfits.size(); ++i)
            message += "\n" + misfits[i];
        throw InputError(message);
    }

    // PARALLEL TRANSISTORS
    std::set<std::size_t> dropped_rows;
    for (const auto& [at, list] : transistors) {
        std::vector<Transistor> own;
        for (const auto& entry : list)
            own.push_back(entry.first);
        prepared.transistors_before += own.size();
        prepared.transistors_after += own.size();
        const auto groups = merge == Merge::parallel ? merge_parallel(own, kit_spice) : std::vector<MergedGroup>{};
        for (const MergedGroup& group : groups) {
            prepared.transistors_after -= group.members.size() - 1;
            const Card& kept = *list[group.members.front()].second;
            replaced_rows[kept.first] = group.text;
            for (std::size_t i = kept.first + 1; i <= kept.last; ++i)
                dropped_rows.insert(i);
            for (std::size_t m = 1; m < group.members.size(); ++m) {
                const Card& gone = *list[group.members[m]].second;
                for (std::size_t i = gone.first; i <= gone.last; ++i)
                    dropped_rows.insert(i);
            }
        }
    }

    // TEXT
    std::ostringstream text;
    text << "* prepared from " << kit_spice << "\n";
    text << "* cell " << prepared.cell << "\n";
    if (merge == Merge::parallel)
        text << "* transistors: " << prepared.transistors_before << " as read, " << prepared.transistors_after
             << " after merging parallel devices (m = N, areas and perimeters summed on each node)\n";
    else
        text << "* transistors: " << prepared.transistors_before << " as read, not merged\n";
    for (const std::string& line : prepared.applied)
        text << "* substitution " << line << "\n";
    for (std::size_t at : order) {
        const Subckt& subckt = kit.subckts[at];
        text << "\n";
        for (std::size_t i = subckt.first; i <= subckt.last; ++i) {
            if (dropped_rows.count(i))
                continue;
            auto note = notes_before_rows.find(i);
            if (note != notes_before_rows.end())
                text << note->second << "\n";
            auto replaced = replaced_rows.find(i);
            text << (replaced != replaced_rows.end() ? replaced->second : kit.rows[i]) << "\n";
        }
        prepared.subckts.push_back(subckt.name);
    }
    prepared.text = text.str();
    return prepared;
}

Prepared closure(const std::string& kit_spice, const std::string& cell)
{
    return prepare(kit_spice, cell, {}, {});
}

void write_prepared(const Prepared& prepared, const std::string& path)
{
    fs::path target(path);
    std::error_code error;
    if (target.has_parent_path())
        fs::create_directories(target.parent_path(), error);
    if (error)
        throw InputError(at_line(path, 0) + "cannot create folder " + target.parent_path().string() + " (" +
                         error.message() + ")");

    // An equal file is left alone, because signoff may be reading it while our checks run
    {
        std::ifstream existing(path, std::ios::binary);
        if (existing) {
            std::ostringstream text;
            text << existing.rdbuf();
            if (text.str() == prepared.text)
                return;
        }
    }

    // Written beside and renamed, so that a reader never sees half a netlist
    const std::string partial = path + ".partial";
    std::ofstream out(partial, std::ios::binary | std::ios::trunc);
    out << prepared.text;
    out.close();
    if (!out)
        throw InputError(at_line(path, 0) + "cannot write the prepared netlist");
    fs::rename(partial, path, error);
    if (error)
        throw InputError(at_line(path, 0) + "cannot move the prepared netlist into place (" + error.message() + ")");
}

}  // namespace ixems::netlist

namespace ixems::netlist {

std::vector<std::string> internal_nodes(const std::string& text, const std::string& cell)
{
    // Terminals a device letter takes before its value or model; X takes every word before its first
    // parameter, less the subcircuit's name
    static const std::map<char, std::size_t> kTerminals = {{'r', 2}, {'c', 2}, {'l', 2}, {'d', 2}, {'b', 2},
                                                           {'v', 2}, {'i', 2}, {'m', 4}, {'e', 4}, {'g', 4}};
    std::istringstream lines(text);
    std::string line;
    std::set<std::string> ports, nodes;
    bool inside = false, found = false;
    long number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::vector<std::string> words = tokens(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        const std::string first = lower(words[0]);
        if (first == ".subckt") {
            inside = words.size() > 1 && lower(words[1]) == lower(cell);
            if (inside) {
                found = true;
                for (std::size_t k = 2; k < words.size() && words[k].find('=') == std::string::npos; ++k)
                    ports.insert(lower(words[k]));
            }
            continue;
        }
        if (first == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || first[0] == '.')
            continue;
        if (first[0] == '+')
            throw InputError("netlist of " + cell + ", line " + std::to_string(number) +
                             ": a continuation line, which the node list does not read");
        std::vector<std::string> terminals;
        if (first[0] == 'x') {
            for (std::size_t k = 1; k < words.size() && words[k].find('=') == std::string::npos; ++k)
                terminals.push_back(words[k]);
            if (terminals.size() < 2)
                throw InputError("netlist of " + cell + ", line " + std::to_string(number) + ": instance " + words[0] +
                                 " names no subcircuit");
            terminals.pop_back();
        } else {
            auto count = kTerminals.find(first[0]);
            if (count == kTerminals.end() || words.size() < count->second + 1)
                throw InputError("netlist of " + cell + ", line " + std::to_string(number) + ": device " + words[0] +
                                 " is of no kind whose nodes are known");
            terminals.assign(words.begin() + 1, words.begin() + 1 + static_cast<long>(count->second));
        }
        for (const auto& terminal : terminals)
            nodes.insert(lower(terminal));
    }
    if (!found)
        throw InputError("netlist holds no subcircuit " + cell);
    std::vector<std::string> internal;
    for (const auto& node : nodes)
        if (!ports.count(node) && node != "0" && node != "gnd")
            internal.push_back(node);
    return internal;
}

}  // namespace ixems::netlist
