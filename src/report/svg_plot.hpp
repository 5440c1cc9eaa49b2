#pragma once

#include <string>
#include <vector>

namespace ixems::report {

// One curve of a plot; the points are drawn joined, in the order given
struct Series {
    std::string label;
    std::string colour;            // an SVG colour, such as "#1f77b4"
    std::vector<double> x, y;
    bool dashed = false;
};

struct Axis {
    std::string label;             // with its unit, such as "|Z| (ohm)"
    bool logarithmic = false;
};

struct Panel {
    Axis y;
    std::vector<Series> series;
};

// Panels stacked above one another over one shared x axis, with a legend of every label, as a
// whole SVG document. Throws InputError on a series whose x and y differ in length, an empty plot,
// a value that is not finite, or a value at or below zero on a logarithmic axis.
std::string svg_plot(const std::string& title, const Axis& x, const std::vector<Panel>& panels);

}  // namespace ixems::report
