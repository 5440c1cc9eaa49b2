#pragma once

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace ixems::test {

// Seconds as the deck prints them
inline std::string seconds(double ns)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", ns * 1e-9);
    return text;
}

inline std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++count;
    return count;
}

// Lines of the deck that start with the given text
inline std::vector<std::string> lines_starting(const std::string& text, const std::string& start)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) == 0)
            found.push_back(line);
    return found;
}

inline std::vector<double> pwl_numbers(const std::string& line)
{
    std::size_t open = line.find("= ["), close = line.rfind(']');
    EXPECT_NE(open, std::string::npos) << line;
    EXPECT_NE(close, std::string::npos) << line;
    std::istringstream words(line.substr(open + 3, close - open - 3));
    std::vector<double> numbers;
    double value;
    while (words >> value)
        numbers.push_back(value);
    return numbers;
}

// Time at which a piecewise-linear signal passes level in the given direction, first after start
inline std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                               bool rising, double start)
{
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < start)
            continue;
        const double before = value[i - 1], after = value[i];
        const bool passes = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (!passes)
            continue;
        const double at = time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before);
        if (at >= start)
            return at;
    }
    return std::nullopt;
}

inline double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return value[i - 1] + (at - time[i - 1]) * (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
}

}  // namespace ixems::test
