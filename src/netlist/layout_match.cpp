#include "netlist/layout_match.hpp"
#include "netlist/spice_text.hpp"
#include "config/toml_file.hpp"

#include <cctype>
#include <climits>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string_view>

#include <toml++/toml.hpp>

namespace ixems::netlist {

namespace {

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string number(double value)
{
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

bool keyword_is(std::string_view row, const char* keyword)
{
    std::vector<std::string> words = tokens(row);
    return !words.empty() && lower(words.front()) == keyword;
}

// CLOSURE TEXT
struct Statement {
    std::vector<std::string> rows;   // as written, continuation rows included
    std::vector<std::string> notes;  // comment rows written before it
    std::string text;                // the card joined, empty for a comment or blank row
    bool edited = false;

    bool is_card() const { return !text.empty() && std::isalpha(static_cast<unsigned char>(text.front())); }
    std::string name() const { return tokens(text).front(); }

    std::vector<std::size_t> positional() const  // token indices without '='
    {
        std::vector<std::size_t> result;
        std::vector<std::string> words = tokens(text);
        for (std::size_t i = 0; i < words.size(); ++i)
            if (words[i].find('=') == std::string::npos)
                result.push_back(i);
        return result;
    }

    std::string model() const { return tokens(text)[positional().back()]; }

    void rewrite(const std::vector<std::string>& words)
    {
        text = joined(words);
        edited = true;
    }

    void write(std::ostream& out) const
    {
        for (const std::string& note : notes)
            out << note << "\n";
        if (!edited) {
            for (const std::string& row : rows)
                out << row << "\n";
            return;
        }
        out << text << "\n";
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (trim(rows[i]).substr(0, 1) != "+")
                out << rows[i] << "\n";
    }
};

struct Block {
    std::string name;
    std::vector<std::string> header;  // rows of the .subckt card
    std::vector<std::string> ports;
    std::vector<Statement> body;
    std::string ends;

    Statement* find(const std::string& instance)
    {
        for (Statement& statement : body)
            if (statement.is_card() && lower(statement.name()) == lower(instance))
                return &statement;
        return nullptr;
    }
};

// Replaces the first whitespace-delimited token after the keyword
std::string renamed(const std::string& row, const std::string& name)
{
    std::size_t keyword = row.find_first_not_of(" \t");
    std::size_t gap = row.find_first_of(" \t", keyword);
    if (gap == std::string::npos)
        return row;
    std::size_t begin = row.find_first_not_of(" \t", gap);
    if (begin == std::string::npos)
        return row;
    std::size_t end = row.find_first_of(" \t\r", begin);
    return row.substr(0, begin) + name + (end == std::string::npos ? "" : row.substr(end));
}

class Closure {
public:
    std::vector<Block> blocks;
    std::vector<std::size_t> order;
    std::map<std::string, std::size_t> index;  // lower-case name -> block

    explicit Closure(const std::string& text)
    {
        std::vector<std::string> rows;
        std::istringstream in(text);
        for (std::string row; std::getline(in, row);)
            rows.push_back(row);

        for (std::size_t i = 0; i < rows.size();) {
            if (!keyword_is(rows[i], ".subckt")) {
                ++i;
                continue;
            }
            Block block;
            block.header.push_back(rows[i++]);
            while (i < rows.size() && trim(rows[i]).substr(0, 1) == "+")
                block.header.push_back(rows[i++]);
            std::string card;
            for (const std::string& row : block.header)
                card += " " + std::string(trim(row).front() == '+' ? trim(row).substr(1) : trim(row));
            std::vector<std::string> words = tokens(card);
            if (words.size() < 2)
                throw InputError("closure: .subckt with no name: " + block.header.front());
            block.name = words[1];
            for (std::size_t w = 2; w < words.size(); ++w)
                if (words[w].find('=') == std::string::npos && lower(words[w]) != "params:")
                    block.ports.push_back(words[w]);

            std::size_t last = SIZE_MAX;  // body index of the open card
            for (; i < rows.size() && !keyword_is(rows[i], ".ends"); ++i) {
                std::string_view row = trim(rows[i]);
                bool comment = row.empty() || row.front() == '*';
                bool continued = i + 1 < rows.size() && trim(rows[i + 1]).substr(0, 1) == "+";
                if (last != SIZE_MAX && ((!row.empty() && row.front() == '+') || (comment && continued))) {
                    block.body[last].rows.push_back(rows[i]);
                    if (!comment)
                        block.body[last].text += " " + std::string(row.substr(1));
                    continue;
                }
                Statement statement;
                statement.rows.push_back(rows[i]);
                if (!comment) {
                    statement.text = std::string(row);
                    last = block.body.size();
                }
                block.body.push_back(statement);
            }
            if (i == rows.size())
                throw InputError("closure: subckt " + block.name + " has no .ends");
            block.ends = rows[i++];
            add(std::move(block), order.size());
        }
    }

    std::size_t add(Block block, std::size_t position)
    {
        index[lower(block.name)] = blocks.size();
        order.insert(order.begin() + static_cast<long>(position), blocks.size());
        blocks.push_back(std::move(block));
        return blocks.size() - 1;
    }

    // The block a card instantiates, or none for a device
    bool child(const Statement& statement, std::size_t& at) const
    {
        if (std::tolower(static_cast<unsigned char>(statement.text.front())) != 'x')
            return false;
        auto found = index.find(lower(statement.model()));
        if (found == index.end())
            return false;
        at = found->second;
        return true;
    }

    std::size_t copy_of(std::size_t original)
    {
        const std::string& base = blocks[original].name;
        std::string name;
        for (int k = 0; name.empty() || index.count(lower(name)); ++k)
            name = base + "__u" + std::to_string(k);

        Block twin = blocks[original];
        twin.name = name;
        twin.header.front() = renamed(twin.header.front(), name);
        if (tokens(twin.ends).size() > 1)
            twin.ends = renamed(twin.ends, name);
        std::size_t position = 0;
        while (order[position] != original)
            ++position;
        return add(std::move(twin), position + 1);
    }

    // Number of instance paths from the top to every block
    std::map<std::size_t, long> path_counts(std::size_t top) const
    {
        std::map<std::size_t, std::vector<std::size_t>> parents;  // one entry per instance
        for (std::size_t at = 0; at < blocks.size(); ++at)
            for (const Statement& statement : blocks[at].body) {
                std::size_t below = 0;
                if (statement.is_card() && child(statement, below))
                    parents[below].push_back(at);
            }

        std::map<std::size_t, long> counts;
        std::function<long(std::size_t)> count = [&](std::size_t at) -> long {
            auto known = counts.find(at);
            if (known != counts.end())
                return known->second;
            long total = at == top ? 1 : 0;
            for (std::size_t parent : parents[at])
                total += count(parent);
            return counts[at] = total;
        };
        for (std::size_t at = 0; at < blocks.size(); ++at)
            count(at);
        return counts;
    }

    std::set<std::size_t> reachable(std::size_t top) const
    {
        std::set<std::size_t> seen{top};
        std::vector<std::size_t> stack{top};
        while (!stack.empty()) {
            std::size_t at = stack.back();
            stack.pop_back();
            for (const Statement& statement : blocks[at].body) {
                std::size_t below = 0;
                if (statement.is_card() && child(statement, below) && seen.insert(below).second)
                    stack.push_back(below);
            }
        }
        return seen;
    }
};

// TABLE READING
long line_of(const toml::node& node)
{
    return static_cast<long>(node.source().begin.line);
}

std::string text_field(const toml::table& table, const char* field, const std::string& path, long line)
{
    const toml::node* value = table.get(field);
    if (!value)
        throw InputError(at_line(path, line) + "no " + field + " given");
    if (!value->is_string() || value->value<std::string>()->empty())
        throw InputError(at_line(path, line_of(*value)) + field + " must be a non-empty string");
    return *value->value<std::string>();
}

double size_field(const toml::table& table, const char* field, const std::string& path, long line)
{
    const toml::node* value = table.get(field);
    if (!value)
        throw InputError(at_line(path, line) + "no " + field + " given");
    std::optional<double> number = value->is_number() ? value->value<double>() : std::nullopt;
    if (!number || !std::isfinite(*number) || *number <= 0.0)
        throw InputError(at_line(path, line_of(*value)) + field + " must be a positive number");
    return *number;
}

void check_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path,
                const std::string& where)
{
    for (auto&& [key, value] : table)
        if (!allowed.count(std::string(key.str())))
            throw InputError(at_line(path, line_of(value)) + "unknown key '" + std::string(key.str()) + "' " + where);
}

const toml::array* rows_of(const toml::table& root, const char* name, const std::string& path)
{
    const toml::node* list = root.get(name);
    if (!list)
        return nullptr;
    const toml::array* array = list->as_array();
    if (!array || !array->is_array_of_tables())
        throw InputError(at_line(path, line_of(*list)) + name + " must be an array of tables ([[" + name + "]])");
    return array;
}

}  // namespace

// LAYOUT MATCH TABLE
LayoutMatch read_layout_match(const std::string& path)
{
    const toml::table root = read_toml(path);
    check_keys(root, {"reason", "size", "node"}, path, "at the top level");

    LayoutMatch table;
    table.path = path;
    table.reason = text_field(root, "reason", path, 0);

    if (const toml::array* sizes = rows_of(root, "size", path)) {
        for (const toml::node& node : *sizes) {
            const toml::table& row = *node.as_table();
            long line = line_of(row);
            check_keys(row, {"path", "w", "l"}, path, "in size row");
            SizeEdit edit{text_field(row, "path", path, line), size_field(row, "w", path, line),
                          size_field(row, "l", path, line), line};
            std::istringstream parts(edit.path + "/");
            for (std::string part; std::getline(parts, part, '/');)
                if (part.empty() || part.find_first_of(" \t") != std::string::npos)
                    throw InputError(at_line(path, line) + "path '" + edit.path +
                                     "' must be instance names joined by '/', with no blank or empty name");
            table.sizes.push_back(edit);
        }
    }

    if (const toml::array* nodes = rows_of(root, "node", path)) {
        for (const toml::node& node : *nodes) {
            const toml::table& row = *node.as_table();
            long line = line_of(row);
            check_keys(row, {"subckt", "instance", "terminal", "node", "reason"}, path, "in node row");
            NodeEdit edit;
            edit.line = line;
            edit.subckt = text_field(row, "subckt", path, line);
            edit.instance = text_field(row, "instance", path, line);
            edit.node = text_field(row, "node", path, line);
            edit.reason = text_field(row, "reason", path, line);
            if (edit.node.find_first_of(" \t=") != std::string::npos)
                throw InputError(at_line(path, line) + "node '" + edit.node + "' is not a node name");

            const toml::node* terminal = row.get("terminal");
            if (!terminal)
                throw InputError(at_line(path, line) + "no terminal given");
            std::optional<int64_t> position = terminal->is_integer() ? terminal->value<int64_t>() : std::nullopt;
            if (!position || *position < 0 || *position > INT_MAX)
                throw InputError(at_line(path, line_of(*terminal)) + "terminal must be a whole number from 0");
            edit.terminal = static_cast<int>(*position);
            table.nodes.push_back(edit);
        }
    }
    return table;
}

// LVS SCHEMATIC
std::string lvs_schematic(const Prepared& closure, const LayoutMatch& edits)
{
    Closure netlist(closure.text);
    auto found = netlist.index.find(lower(closure.cell));
    if (found == netlist.index.end())
        throw InputError("closure: no subckt named " + closure.cell);
    const std::size_t top = found->second;
    const std::map<std::size_t, long> counts = netlist.path_counts(top);
    const std::string table = std::filesystem::path(edits.path).filename().string();
    auto note = [&](long line) { return "* layout match (" + table + ":" + std::to_string(line) + "): "; };

    // NODE EDITS
    std::map<std::string, long> node_rows;
    for (const NodeEdit& edit : edits.nodes) {
        std::string where = at_line(edits.path, edit.line);
        std::string key = lower(edit.subckt + "/" + edit.instance) + "/" + std::to_string(edit.terminal);
        auto [earlier, fresh] = node_rows.emplace(key, edit.line);
        if (!fresh)
            throw InputError(where + "terminal " + std::to_string(edit.terminal) + " of " + edit.instance +
                             " is edited already at line " + std::to_string(earlier->second));

        auto block = netlist.index.find(lower(edit.subckt));
        if (block == netlist.index.end())
            throw InputError(where + "no subckt " + edit.subckt + " in the closure of " + closure.cell);
        Block& subckt = netlist.blocks[block->second];
        Statement* card = subckt.find(edit.instance);
        std::size_t below = 0;
        if (!card)
            throw InputError(where + "no instance " + edit.instance + " in subckt " + subckt.name);
        if (netlist.child(*card, below))
            throw InputError(where + edit.instance + " in subckt " + subckt.name + " is a subckt instance, not a device");

        std::vector<std::size_t> nodes = card->positional();
        std::size_t count = nodes.size() > 2 ? nodes.size() - 2 : 0;
        if (static_cast<std::size_t>(edit.terminal) >= count)
            throw InputError(where + "terminal " + std::to_string(edit.terminal) + " is past the last of the " +
                             std::to_string(count) + " nodes of " + edit.instance);

        for (const std::string& port : subckt.ports)
            if (port == edit.node)
                throw InputError(where + "node " + edit.node + " is a port of subckt " + subckt.name);
        for (const Statement& other : subckt.body)
            if (other.is_card())
                for (std::size_t i : other.positional())
                    if (tokens(other.text)[i] == edit.node)
                        throw InputError(where + "node " + edit.node + " is already used in subckt " + subckt.name +
                                         " by " + other.name());

        std::vector<std::string> words = tokens(card->text);
        std::string old = words[nodes[static_cast<std::size_t>(edit.terminal) + 1]];
        words[nodes[static_cast<std::size_t>(edit.terminal) + 1]] = edit.node;
        card->rewrite(words);
        card->notes.push_back(note(edit.line) + "terminal " + std::to_string(edit.terminal) + " moved from " + old +
                              " to " + edit.node + ", " + edit.reason);
    }

    // SIZE EDITS
    std::map<std::string, std::size_t> copies{{"", top}};  // path prefix -> block used there
    std::map<std::string, long> size_rows;
    for (const SizeEdit& edit : edits.sizes) {
        std::string where = at_line(edits.path, edit.line);
        auto [earlier, fresh] = size_rows.emplace(lower(edit.path), edit.line);
        if (!fresh)
            throw InputError(where + "path " + edit.path + " is edited already at line " + std::to_string(earlier->second));

        std::vector<std::string> parts;
        std::istringstream split(edit.path);
        for (std::string part; std::getline(split, part, '/');)
            parts.push_back(part);

        std::string prefix;
        for (std::size_t i = 0; i + 1 < parts.size(); ++i) {
            std::size_t parent = copies.at(prefix);
            prefix += (prefix.empty() ? "" : "/") + lower(parts[i]);
            Statement* card = netlist.blocks[parent].find(parts[i]);
            std::size_t below = 0;
            if (!card || !netlist.child(*card, below))
                throw InputError(where + "path " + edit.path + ": no subckt instance " + parts[i] + " in subckt " +
                                 netlist.blocks[parent].name);
            if (copies.count(prefix))
                continue;

            auto shared = counts.find(below);
            if (shared != counts.end() && shared->second > 1) {
                std::size_t twin = netlist.copy_of(below);
                card = netlist.blocks[parent].find(parts[i]);
                std::vector<std::string> words = tokens(card->text);
                words[card->positional().back()] = netlist.blocks[twin].name;
                card->rewrite(words);
                below = twin;
            }
            copies[prefix] = below;
        }

        Block& subckt = netlist.blocks[copies.at(prefix)];
        Statement* card = subckt.find(parts.back());
        std::size_t below = 0;
        if (!card)
            throw InputError(where + "path " + edit.path + ": no instance " + parts.back() + " in subckt " + subckt.name);
        if (netlist.child(*card, below))
            throw InputError(where + "path " + edit.path + " ends at a subckt instance, not a device");

        std::vector<std::string> words = tokens(card->text);
        std::string old_w, old_l;
        for (std::string& word : words) {
            std::size_t equals = word.find('=');
            if (equals == std::string::npos)
                continue;
            std::string key = lower(word.substr(0, equals));
            if (key == "w" || key == "l") {
                (key == "w" ? old_w : old_l) = word.substr(equals + 1);
                word = word.substr(0, equals + 1) + number(key == "w" ? edit.w : edit.l);
            }
        }
        if (old_w.empty() || old_l.empty())
            throw InputError(where + "path " + edit.path + ": the device has no W and L to set");
        card->rewrite(words);
        card->notes.push_back(note(edit.line) + "W=" + old_w + " L=" + old_l + " drawn as W=" + number(edit.w) +
                              " L=" + number(edit.l));
    }

    // TEXT
    std::set<std::size_t> used = netlist.reachable(top);
    std::ostringstream text;
    text << "* " << closure.cell << " for the extractor's layout match only, never simulated\n";
    text << "* " << edits.sizes.size() << " size and " << edits.nodes.size() << " node edits from " << edits.path
         << "\n";
    for (std::size_t at : netlist.order) {
        if (!used.count(at))
            continue;
        const Block& block = netlist.blocks[at];
        text << "\n";
        for (const std::string& row : block.header)
            text << row << "\n";
        for (const Statement& statement : block.body)
            statement.write(text);
        text << block.ends << "\n";
    }
    return text.str();
}

}  // namespace ixems::netlist
