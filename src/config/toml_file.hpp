#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include <toml++/toml.hpp>

#include "config/error.hpp"

namespace ixems {

// A whole TOML file, or an InputError with the file, the line and the parser's cause
inline toml::table read_toml(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(at_line(path, 0) + "cannot open file");
    std::ostringstream content;
    content << in.rdbuf();
    if (in.bad())
        throw InputError(at_line(path, 0) + "cannot read file");
    try {
        return toml::parse(content.str(), path);
    } catch (const toml::parse_error& error) {
        throw InputError(at_line(path, static_cast<long>(error.source().begin.line)) + "not valid TOML (" +
                         std::string(error.description()) + ")");
    }
}

}  // namespace ixems
