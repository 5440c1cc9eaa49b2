#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace ixems::check {

struct Figure {
    std::string name;
    double value = 0, limit = 0;
    std::string unit;
    bool pass = false;
    std::string detail;
};

// "name: value unit (limit limit unit) PASS|FAIL detail"
void print_figure(const Figure& figure, std::ostream& out);

// Creates the folders on the way
void write_figures_json(const std::vector<Figure>& figures, const std::string& path);

}  // namespace ixems::check
