#include "deck/template.hpp"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "config/error.hpp"

namespace ixems::deck {

std::string spice_number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}


namespace {

bool starts_name(char c)
{
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_';
}

bool continues_name(char c)
{
    return starts_name(c) || (c >= '0' && c <= '9');
}

bool is_name(const std::string& text)
{
    if (text.empty() || !starts_name(text[0]))
        return false;
    for (char c : text)
        if (!continues_name(c))
            return false;
    return true;
}

}  // namespace

std::string read_template(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(at_line(path, 0) + "cannot open deck template");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad())
        throw InputError(at_line(path, 0) + "cannot read deck template");
    std::string text = buffer.str();
    if (text.empty())
        throw InputError(at_line(path, 0) + "deck template is empty, a deck needs a title line");

    // ngspice drops the first line as the title, so a statement there would be lost
    std::string title = text.substr(0, text.find('\n'));
    std::size_t first = title.find_first_not_of(" \t\r");
    if (first != std::string::npos && title[first] == '.')
        throw InputError(at_line(path, 1) + "the title line holds a statement (" + title.substr(first) +
                         "), which ngspice would ignore");
    return text;
}

std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& source)
{
    std::string result;
    result.reserve(text.size());
    std::set<std::string> used;
    long line = 1;

    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (c == '\n')
            ++line;
        if (c == '}')
            throw InputError(at_line(source, line) + "'}' without a matching '{'");
        if (c != '{') {
            result += c;
            continue;
        }

        std::size_t close = text.find_first_of("}\n", i + 1);
        if (close == std::string::npos || text[close] != '}')
            throw InputError(at_line(source, line) + "'{' is not closed on its line");
        std::string name = text.substr(i + 1, close - i - 1);
        if (!is_name(name))
            throw InputError(at_line(source, line) + "{" + name +
                             "} is not a placeholder name; templates hold no brace expressions");
        auto found = values.find(name);
        if (found == values.end())
            throw InputError(at_line(source, line) + "placeholder {" + name + "} has no value");
        result += found->second;
        used.insert(name);
        i = close;
    }

    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw InputError(at_line(source, 0) + "value " + name + " has no placeholder {" + name + "}");
    return result;
}

}  // namespace ixems::deck
