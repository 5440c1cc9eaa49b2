#pragma once

#include <map>
#include <string>

namespace ixems::deck {

std::string read_template(const std::string& path);

// A number as a deck writes it, nine significant digits
std::string spice_number(double value);

// A placeholder without a value, a value without a placeholder and any other brace are errors
std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& source);

}  // namespace ixems::deck
