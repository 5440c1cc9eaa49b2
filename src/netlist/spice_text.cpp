#include "netlist/spice_text.hpp"

#include <cctype>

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

}  // namespace ixems::netlist
