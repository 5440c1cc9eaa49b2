#pragma once

#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

namespace ixems::check {

// POINTS
// One compared point: its signed error and the limit that applies there, in one unit
struct FigurePoint {
    std::string table_class, series;
    double error = 0, limit = 0;
    std::string unit;
    std::vector<std::pair<std::string, double>> at;   // coordinates, such as slew_ns and load_pf
    std::string label;                                // where coordinates cannot say it, such as "rise 50%"
};

// What a figure judges, as the report groups it; an empty class stands for every class of the item
struct Subject {
    std::string model, corner, item, table_class, series;
};

nlohmann::json point_json(const FigurePoint& point);
nlohmann::json points_json(const std::vector<FigurePoint>& points);

// FIGURES
struct Figure {
    std::string name;
    double value = 0, limit = 0;
    std::string unit;
    bool pass = false;
    std::string detail;
    bool applicable = true;   // false: nothing to judge, printed N/A with the reason in detail, never a pass
    Subject subject;
    std::vector<FigurePoint> points;   // every point that the figure stands for
};

// Sets the model, corner and item of every figure's subject
void set_subject(std::vector<Figure>& figures, const std::string& model, const std::string& corner,
                 const std::string& item);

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
