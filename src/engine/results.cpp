#include "engine/results.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace ixems::engine {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool is_error_line(const std::string& line)
{
    static const char* const markers[] = {
        "Error", "ERROR", "error:", "Timestep too small", "could not find a valid modelname",
        "simulation(s) aborted", "Simulation interrupted",
    };
    for (const char* marker : markers)
        if (line.find(marker) != std::string::npos)
            return true;
    return false;
}

// ngspice echoes a failed measure as "meas tran NAME ... failed!" (".meas" in the netlist)
std::string failed_measure(const std::string& line)
{
    std::string text = trim(line);
    const std::string tail = "failed!";
    if (text.size() < tail.size() || text.compare(text.size() - tail.size(), tail.size(), tail) != 0)
        return "";
    std::istringstream words(text);
    std::string command, analysis, name;
    words >> command >> analysis >> name;
    command = lower(command);
    if (command != "meas" && command != "measure" && command != ".meas" && command != ".measure")
        return "";
    return lower(name);
}

}  // namespace

Parsed parse_results(const std::string& output, const std::vector<std::string>& expects)
{
    Parsed parsed;
    std::map<std::string, std::string> printed;  // lower-case name to the text after '='
    std::set<std::string> failed;

    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (is_error_line(line)) {
            parsed.problems.push_back("ngspice: " + trim(line));
            continue;
        }
        std::string name = failed_measure(line);
        if (!name.empty()) {
            failed.insert(name);
            continue;
        }

        std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        std::string left = trim(line.substr(0, equals));
        if (left.empty() || left.find_first_of(" \t") != std::string::npos)
            continue;
        printed.emplace(lower(left), line.substr(equals + 1));
    }

    for (const std::string& expected : expects) {
        std::string name = lower(expected);
        if (failed.count(name)) {
            parsed.problems.push_back("measure " + expected + " failed");
            continue;
        }
        auto found = printed.find(name);
        if (found == printed.end()) {
            parsed.problems.push_back("measure " + expected + " is missing from the output");
            continue;
        }

        std::istringstream rest(found->second);
        std::string word;
        rest >> word;
        const char* begin = word.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
            parsed.problems.push_back("measure " + expected + " has a value that does not parse: '" + word + "'");
            continue;
        }
        parsed.values[expected] = value;
    }
    return parsed;
}

}  // namespace ixems::engine
