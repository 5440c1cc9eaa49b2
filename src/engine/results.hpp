#pragma once

#include <map>
#include <string>
#include <vector>

namespace ixems::engine {

struct Parsed {
    std::map<std::string, double> values;  // by expected name, as the caller spelled it
    std::vector<std::string> problems;
};

// A missing, failed or garbled measure and every ngspice error line is a problem
Parsed parse_results(const std::string& output, const std::vector<std::string>& expects);

}  // namespace ixems::engine
