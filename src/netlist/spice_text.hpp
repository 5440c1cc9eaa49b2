#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace ixems::netlist {

std::string lower(std::string_view text);
std::string_view trim(std::string_view text);
std::vector<std::string> split(std::string_view text);

// Whitespace tokens with "key = value" written as one "key=value" token
std::vector<std::string> tokens(std::string_view text);

// SPICE number with an optional scale suffix (5.4, 17.495e-6, 1.0u, 2meg)
bool spice_number(const std::string& text, double& value);

}  // namespace ixems::netlist
