#include "netlist/spice_text.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace ixems::netlist {

std::string lower(std::string_view text)
{
    std::string result(text);
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::string_view trim(std::string_view text)
{
    std::size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string_view::npos)
        return {};
    std::size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

std::vector<std::string> split(std::string_view text)
{
    std::vector<std::string> result;
    std::size_t at = 0;
    while (at < text.size()) {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
        std::size_t begin = at;
        while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
        if (at > begin)
            result.emplace_back(text.substr(begin, at - begin));
    }
    return result;
}

// Whitespace tokens with "key = value" written as one "key=value" token
std::vector<std::string> tokens(std::string_view text)
{
    std::vector<std::string> raw = split(text);
    std::vector<std::string> result;
    for (std::size_t i = 0; i < raw.size(); ++i) {
        std::string token = raw[i];
        if (token == "=" && !result.empty() && i + 1 < raw.size()) {
            result.back() += "=" + raw[++i];
            continue;
        }
        if (token.size() > 1 && token.front() == '=' && !result.empty()) {
            result.back() += token;
            continue;
        }
        if (token.size() > 1 && token.back() == '=' && i + 1 < raw.size())
            token += raw[++i];
        result.push_back(token);
    }
    return result;
}

// SPICE number with an optional scale suffix (5.4, 17.495e-6, 1.0u, 2meg)
bool spice_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(number))
        return false;

    std::string suffix = lower(end);
    for (char c : suffix)
        if (!std::isalpha(static_cast<unsigned char>(c)))
            return false;

    double factor = 1.0;
    if (suffix.rfind("meg", 0) == 0)
        factor = 1e6;
    else if (suffix.rfind("mil", 0) == 0)
        factor = 25.4e-6;
    else if (!suffix.empty()) {
        switch (suffix.front()) {
        case 't': factor = 1e12; break;
        case 'g': factor = 1e9; break;
        case 'k': factor = 1e3; break;
        case 'm': factor = 1e-3; break;
        case 'u': factor = 1e-6; break;
        case 'n': factor = 1e-9; break;
        case 'p': factor = 1e-12; break;
        case 'f': factor = 1e-15; break;
        case 'a': factor = 1e-18; break;
        default: break;
        }
    }
    value = number * factor;
    return true;
}

}  // namespace ixems::netlist
