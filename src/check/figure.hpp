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
    bool applicable = true;   // false: nothing to judge, printed N/A with the reason in detail, never a pass
};

// A figure with nothing to judge, such as the kit median at a corner that the kit ships no Liberty for
Figure not_applicable(const std::string& name, const std::string& reason);

// "name: value unit (limit limit unit) PASS|FAIL detail", or "name: N/A reason"
void print_figure(const Figure& figure, std::ostream& out);

// Creates the folders on the way
void write_figures_json(const std::vector<Figure>& figures, const std::string& path);

// Prints every figure and a last line "label: N passed, M failed", writes them all to json_path,
// and returns M; a figure with nothing to judge counts as neither
std::size_t report_figures(const std::vector<Figure>& figures, const std::string& json_path, const std::string& label,
                           std::ostream& out);

}  // namespace ixems::check
