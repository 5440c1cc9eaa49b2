#include "report/svg_plot.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "config/error.hpp"

namespace ixems::report {

namespace {

// LAYOUT
constexpr double kWidth = 720;
constexpr double kFrameLeft = 80;
constexpr double kFrameRight = 700;
constexpr double kTitleHeight = 40;
constexpr double kLegendRow = 18;
constexpr double kPanelHeight = 260;
constexpr double kFrameTop = 12;        // from the top of its panel
constexpr double kFrameBottom = 230;    // from the top of its panel
constexpr double kFooter = 24;
constexpr double kCharWidth = 7;        // rough mean width of a 12 px sans-serif character
constexpr const char* kDash = "6 4";

struct Scale {
    bool logarithmic = false;
    double low = 0, high = 1;           // plotted values, log10 of the value on a logarithmic axis
    std::vector<double> ticks;
};

// TEXT
std::string escaped(const std::string& text)
{
    std::string out;
    for (char c : text) {
        switch (c) {
        case '&': out += "&amp;"; break;
        case '<': out += "&lt;"; break;
        case '>': out += "&gt;"; break;
        case '"': out += "&quot;"; break;
        case '\'': out += "&apos;"; break;
        default: out += c;
        }
    }
    return out;
}

// Two decimals with the trailing zeros dropped
std::string px(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.2f", value);
    std::string text = buffer;
    while (text.back() == '0')
        text.pop_back();
    if (text.back() == '.')
        text.pop_back();
    return text == "-0" ? "0" : text;
}

// Six significant digits in %g style, with 1e6 and 1e-9 for 1e+06 and 1e-09
std::string tick_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    const std::string text = buffer;
    const auto e = text.find('e');
    if (e == std::string::npos)
        return text;
    return text.substr(0, e) + "e" + std::to_string(std::stoi(text.substr(e + 1)));
}

// CHECKS
void check_value(const std::string& where, std::size_t index, const char* name, double value, const Axis& axis)
{
    const std::string point = where + ", point " + std::to_string(index) + ": ";
    if (!std::isfinite(value))
        throw InputError(point + name + " is not finite");
    if (axis.logarithmic && value <= 0)
        throw InputError(point + name + " = " + tick_text(value) + " is at or below zero on the logarithmic axis \"" +
                         axis.label + "\"");
}

void check_series(const std::string& where, const Series& series, const Axis& x, const Axis& y)
{
    if (series.x.size() != series.y.size())
        throw InputError(where + " has " + std::to_string(series.x.size()) + " x values but " +
                         std::to_string(series.y.size()) + " y values");
    if (series.x.empty())
        throw InputError(where + " has no points");
    for (std::size_t i = 0; i < series.x.size(); ++i) {
        check_value(where, i, "x", series.x[i], x);
        check_value(where, i, "y", series.y[i], y);
    }
}

void check_plot(const std::string& title, const Axis& x, const std::vector<Panel>& panels)
{
    const std::string plot = "svg plot \"" + title + "\"";
    if (panels.empty())
        throw InputError(plot + " has no panel");
    for (std::size_t p = 0; p < panels.size(); ++p) {
        const std::string panel = plot + ", panel " + std::to_string(p + 1) + " (" + panels[p].y.label + ")";
        if (panels[p].series.empty())
            throw InputError(panel + " has no series");
        for (const auto& series : panels[p].series)
            check_series(panel + ", series \"" + series.label + "\"", series, x, panels[p].y);
    }
}

// SCALES
// The smallest of 1, 2 and 5 times a power of ten that is not below raw
double nice_step(double raw)
{
    const double magnitude = std::pow(10.0, std::floor(std::log10(raw)));
    for (double m : {1.0, 2.0, 5.0})
        if (m * magnitude >= raw * (1 - 1e-9))
            return m * magnitude;
    return 10 * magnitude;
}

// A linear axis widens to its outer ticks, which gives 4 to 8 of them. Values equal to nine digits
// are padded as one value, since their ticks would count beyond the range of a long.
Scale linear_scale(double low, double high)
{
    if (high - low <= 1e-9 * std::max(std::fabs(low), std::fabs(high))) {
        const double pad = low != 0 ? std::fabs(low) / 2 : 1;
        low -= pad;
        high += pad;
    }
    const double step = nice_step((high - low) / 6);
    const long first = std::lround(std::floor(low / step + 1e-9));
    const long last = std::lround(std::ceil(high / step - 1e-9));

    Scale scale;
    scale.low = first * step;
    scale.high = last * step;
    for (long k = first; k <= last; ++k)
        scale.ticks.push_back(k * step);
    return scale;
}

// A logarithmic axis spans the data exactly, ticked at its decades, or at 1, 2 and 5 times each
// decade when fewer than two decades fall inside
Scale log_scale(double low, double high)
{
    Scale scale;
    scale.logarithmic = true;
    scale.low = std::log10(low);
    scale.high = std::log10(high);
    if (scale.high - scale.low < 1e-9) {
        scale.low -= 1;
        scale.high += 1;
    }

    const long first = std::lround(std::floor(scale.low - 1e-9));
    const long last = std::lround(std::ceil(scale.high + 1e-9));
    const auto inside = [&](double value) {
        return std::log10(value) >= scale.low - 1e-9 && std::log10(value) <= scale.high + 1e-9;
    };
    for (long k = first; k <= last; ++k)
        if (inside(std::pow(10.0, k)))
            scale.ticks.push_back(std::pow(10.0, k));
    if (scale.ticks.size() >= 2)
        return scale;

    scale.ticks.clear();
    for (long k = first; k <= last; ++k)
        for (double m : {1.0, 2.0, 5.0})
            if (inside(m * std::pow(10.0, k)))
                scale.ticks.push_back(m * std::pow(10.0, k));
    return scale;
}

Scale scale_of(const std::vector<const std::vector<double>*>& columns, bool logarithmic)
{
    double low = HUGE_VAL, high = -HUGE_VAL;
    for (const auto* column : columns) {
        const auto [least, greatest] = std::minmax_element(column->begin(), column->end());
        low = std::min(low, *least);
        high = std::max(high, *greatest);
    }
    return logarithmic ? log_scale(low, high) : linear_scale(low, high);
}

// From pixel_low at the scale's low end to pixel_high at its high end
double position(const Scale& scale, double value, double pixel_low, double pixel_high)
{
    const double plotted = scale.logarithmic ? std::log10(value) : value;
    return pixel_low + (plotted - scale.low) / (scale.high - scale.low) * (pixel_high - pixel_low);
}

// DRAWING
std::string stroke(const Series& series, double width)
{
    std::string text = " stroke=\"" + escaped(series.colour) + "\" stroke-width=\"" + px(width) + "\"";
    if (series.dashed)
        text += std::string(" stroke-dasharray=\"") + kDash + "\"";
    return text;
}

// One entry a label, in the order first met, wrapped onto more rows when the width is used up;
// returns the height taken
double draw_legend(std::ostream& out, const std::vector<Panel>& panels, double top)
{
    std::vector<const Series*> entries;
    for (const auto& panel : panels)
        for (const auto& series : panel.series) {
            const bool known = std::any_of(entries.begin(), entries.end(),
                                           [&](const Series* entry) { return entry->label == series.label; });
            if (!known && !series.label.empty())
                entries.push_back(&series);
        }

    double x = kFrameLeft, y = top + kLegendRow / 2;
    for (const Series* entry : entries) {
        const double width = 40 + kCharWidth * entry->label.size();
        if (x > kFrameLeft && x + width > kFrameRight) {
            x = kFrameLeft;
            y += kLegendRow;
        }
        out << "<line x1=\"" << px(x) << "\" y1=\"" << px(y) << "\" x2=\"" << px(x + 28) << "\" y2=\"" << px(y)
            << "\"" << stroke(*entry, 2) << "/>\n";
        out << "<text x=\"" << px(x + 34) << "\" y=\"" << px(y + 4) << "\">" << escaped(entry->label) << "</text>\n";
        x += width + 16;
    }
    return entries.empty() ? 0 : y + kLegendRow / 2 - top;
}

void draw_x_ticks(std::ostream& out, const Scale& scale, double top, double bottom)
{
    for (double tick : scale.ticks) {
        const std::string x = px(position(scale, tick, kFrameLeft, kFrameRight));
        out << "<line x1=\"" << x << "\" y1=\"" << px(top) << "\" x2=\"" << x << "\" y2=\"" << px(bottom)
            << "\" stroke=\"#dddddd\"/>\n";
        out << "<line x1=\"" << x << "\" y1=\"" << px(bottom) << "\" x2=\"" << x << "\" y2=\"" << px(bottom + 5)
            << "\" stroke=\"black\"/>\n";
        out << "<text x=\"" << x << "\" y=\"" << px(bottom + 18) << "\" text-anchor=\"middle\">" << tick_text(tick)
            << "</text>\n";
    }
}

void draw_y_ticks(std::ostream& out, const Scale& scale, double top, double bottom)
{
    for (double tick : scale.ticks) {
        const double at = position(scale, tick, bottom, top);
        const std::string y = px(at);
        out << "<line x1=\"" << px(kFrameLeft) << "\" y1=\"" << y << "\" x2=\"" << px(kFrameRight) << "\" y2=\"" << y
            << "\" stroke=\"#dddddd\"/>\n";
        out << "<line x1=\"" << px(kFrameLeft - 5) << "\" y1=\"" << y << "\" x2=\"" << px(kFrameLeft) << "\" y2=\""
            << y << "\" stroke=\"black\"/>\n";
        out << "<text x=\"" << px(kFrameLeft - 8) << "\" y=\"" << px(at + 4)
            << "\" text-anchor=\"end\">" << tick_text(tick) << "</text>\n";
    }
}

void draw_panel(std::ostream& out, const Panel& panel, const Scale& x, double panel_top)
{
    const double top = panel_top + kFrameTop, bottom = panel_top + kFrameBottom;
    std::vector<const std::vector<double>*> columns;
    for (const auto& series : panel.series)
        columns.push_back(&series.y);
    const Scale y = scale_of(columns, panel.y.logarithmic);

    draw_x_ticks(out, x, top, bottom);
    draw_y_ticks(out, y, top, bottom);
    out << "<rect x=\"" << px(kFrameLeft) << "\" y=\"" << px(top) << "\" width=\"" << px(kFrameRight - kFrameLeft)
        << "\" height=\"" << px(bottom - top) << "\" fill=\"none\" stroke=\"black\"/>\n";
    const std::string middle = px((top + bottom) / 2);
    out << "<text x=\"20\" y=\"" << middle << "\" transform=\"rotate(-90 20 " << middle
        << ")\" text-anchor=\"middle\">" << escaped(panel.y.label) << "</text>\n";

    for (const auto& series : panel.series) {
        out << "<polyline fill=\"none\"" << stroke(series, 1.5) << " points=\"";
        for (std::size_t i = 0; i < series.x.size(); ++i)
            out << (i ? " " : "") << px(position(x, series.x[i], kFrameLeft, kFrameRight)) << ","
                << px(position(y, series.y[i], bottom, top));
        out << "\"/>\n";
    }
}

}  // namespace

std::string svg_plot(const std::string& title, const Axis& x, const std::vector<Panel>& panels)
{
    check_plot(title, x, panels);

    std::vector<const std::vector<double>*> columns;
    for (const auto& panel : panels)
        for (const auto& series : panel.series)
            columns.push_back(&series.x);
    const Scale x_scale = scale_of(columns, x.logarithmic);

    // Body first, since the legend's rows set the height
    std::ostringstream body;
    const double header = kTitleHeight + draw_legend(body, panels, kTitleHeight);
    for (std::size_t p = 0; p < panels.size(); ++p)
        draw_panel(body, panels[p], x_scale, header + p * kPanelHeight);
    const double height = header + panels.size() * kPanelHeight + kFooter;
    body << "<text x=\"" << px((kFrameLeft + kFrameRight) / 2) << "\" y=\"" << px(height - 10)
         << "\" text-anchor=\"middle\">" << escaped(x.label) << "</text>\n";

    std::ostringstream out;
    out << "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n";
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"" << px(kWidth) << "\" height=\""
        << px(height) << "\" viewBox=\"0 0 " << px(kWidth) << " " << px(height)
        << "\" font-family=\"sans-serif\" font-size=\"12\">\n";
    out << "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n";
    out << "<text x=\"" << px(kWidth / 2) << "\" y=\"26\" text-anchor=\"middle\" font-size=\"16\">" << escaped(title)
        << "</text>\n";
    out << body.str() << "</svg>\n";
    return out.str();
}

}  // namespace ixems::report
