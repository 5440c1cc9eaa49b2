#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "report/svg_plot.hpp"

using namespace ixems;
using namespace ixems::report;
using namespace ixems::test;

namespace {

const Axis kFrequency{"Frequency (Hz)", true};

Series series(const std::string& label, std::vector<double> x, std::vector<double> y, bool dashed = false)
{
    return Series{label, dashed ? "#d62728" : "#1f77b4", std::move(x), std::move(y), dashed};
}

// |Z| and phase of a supply pair, sweep and model, from 1 MHz to 20 GHz
std::vector<Panel> impedance_panels()
{
    const std::vector<double> f = {1e6, 1e8, 2e9, 2e10};
    Panel magnitude{{"|Z| (ohm)", true},
                    {series("transistor level", f, {40, 0.5, 0.08, 3}),
                     series("RLC model", f, {42, 0.45, 0.07, 3.3}, true)}};
    Panel phase{{"Phase (deg)", false},
                {series("transistor level", f, {-89, -60, 10, 85}),
                 series("RLC model", f, {-90, -65, 5, 88}, true)}};
    return {magnitude, phase};
}

int count(const std::string& text, const std::string& part)
{
    int n = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++n;
    return n;
}

// The points attribute of the n-th polyline
std::string points(const std::string& svg, int n)
{
    auto at = svg.find("<polyline");
    for (int i = 0; i < n; ++i)
        at = svg.find("<polyline", at + 1);
    const auto begin = svg.find("points=\"", at) + 8;
    return svg.substr(begin, svg.find('"', begin) - begin);
}

std::string plot_of(const Axis& y, const Series& one)
{
    return svg_plot("one", kFrequency, {Panel{y, {one}}});
}

}  // namespace

TEST(ReportSvg, ImpedancePlotHoldsPanelsSeriesAndLegend)
{
    const std::string svg = svg_plot("Supply pair VDDIO/VSSIO", kFrequency, impedance_panels());

    EXPECT_EQ(svg.rfind("<?xml", 0), 0u);
    EXPECT_TRUE(has(svg, "version=\"1.1\""));
    EXPECT_FALSE(has(svg, "<script"));
    EXPECT_TRUE(has(svg, ">Supply pair VDDIO/VSSIO</text>"));
    EXPECT_TRUE(has(svg, ">|Z| (ohm)</text>"));
    EXPECT_TRUE(has(svg, ">Phase (deg)</text>"));
    EXPECT_TRUE(has(svg, ">Frequency (Hz)</text>"));
    EXPECT_EQ(count(svg, "<polyline"), 4);
    EXPECT_EQ(count(svg, "<polyline fill=\"none\" stroke=\"#d62728\" stroke-width=\"1.5\" stroke-dasharray"), 2);
    EXPECT_EQ(count(svg, ">transistor level</text>"), 1);
    EXPECT_EQ(count(svg, ">RLC model</text>"), 1);
    EXPECT_EQ(svg, svg_plot("Supply pair VDDIO/VSSIO", kFrequency, impedance_panels()));
}

TEST(ReportSvg, LogarithmicAxisTicksEveryDecade)
{
    const std::string svg = svg_plot("Z", kFrequency, impedance_panels());
    for (const char* decade : {">1e6<", ">1e7<", ">1e8<", ">1e9<", ">1e10<", ">0.1<", ">1<", ">10<"})
        EXPECT_TRUE(has(svg, decade)) << decade;
    EXPECT_FALSE(has(svg, ">1e11<"));

    const std::string narrow = plot_of({"y", false}, series("sweep", {2e6, 8e6}, {1, 2}));
    EXPECT_TRUE(has(narrow, ">2e6<") && has(narrow, ">5e6<"));
}

TEST(ReportSvg, LinearAxisTicksAtRoundValues)
{
    const std::string svg = svg_plot("I(VDDIO)", {"Time (s)", false},
                                     {Panel{{"Current (A)", false},
                                            {series("transistor level", {0, 1e-9}, {-0.013, 0.021}),
                                             series("model", {0, 1e-9}, {-0.012, 0.02}, true)}}});
    for (const char* tick : {">0<", ">2e-10<", ">1e-9<", ">-0.02<", ">0.03<"})
        EXPECT_TRUE(has(svg, tick)) << tick;
}

TEST(ReportSvg, RangeEndsSitOnTheFrame)
{
    const std::string rising = svg_plot("Z", kFrequency, impedance_panels());
    EXPECT_EQ(points(rising, 0).rfind("80,", 0), 0u);
    EXPECT_TRUE(has(points(rising, 0), " 700,"));

    auto panels = impedance_panels();
    for (auto& panel : panels)
        for (auto& one : panel.series) {
            std::reverse(one.x.begin(), one.x.end());
            std::reverse(one.y.begin(), one.y.end());
        }
    const std::string falling = svg_plot("Z", kFrequency, panels);
    EXPECT_EQ(points(falling, 0).rfind("700,", 0), 0u);
    EXPECT_TRUE(has(points(falling, 0), " 80,"));
}

TEST(ReportSvg, SingleValueRangesStillDraw)
{
    const std::string svg = plot_of({"|Z| (ohm)", true}, series("flat", {1e9, 1e9}, {2, 2}));
    EXPECT_EQ(count(svg, "<polyline"), 1);
    EXPECT_TRUE(has(svg, ">1e8<") && has(svg, ">1e10<"));
    EXPECT_FALSE(has(svg, "nan"));
    EXPECT_FALSE(has(svg, "inf"));

    const std::string zero =
        svg_plot("zero", {"Time (s)", false}, {Panel{{"I (A)", false}, {series("flat", {0}, {0})}}});
    EXPECT_EQ(count(zero, "<polyline"), 1);
    EXPECT_FALSE(has(zero, "nan"));
}

TEST(ReportSvg, EscapesLabels)
{
    const std::string svg = plot_of({"y <a> & 'b'", false}, series("R<1\"", {1e6, 1e7}, {1, 2}));
    EXPECT_TRUE(has(svg, ">R&lt;1&quot;</text>"));
    EXPECT_TRUE(has(svg, ">y &lt;a&gt; &amp; &apos;b&apos;</text>"));
    EXPECT_FALSE(has(svg, "R<1"));
}

TEST(ReportSvg, RejectsEmptyOrMismatchedInput)
{
    EXPECT_TRUE(has(error_of([] { svg_plot("Z", kFrequency, {}); }), "has no panel"));
    EXPECT_TRUE(has(error_of([] { svg_plot("Z", kFrequency, {Panel{{"|Z| (ohm)", true}, {}}}); }),
                    "panel 1 (|Z| (ohm)) has no series"));
    EXPECT_TRUE(has(error_of([] { plot_of({"y", false}, series("sweep", {}, {})); }), "\"sweep\" has no points"));
    EXPECT_TRUE(has(error_of([] { plot_of({"y", false}, series("sweep", {1e6, 1e7}, {1})); }),
                    "\"sweep\" has 2 x values but 1 y values"));
}

TEST(ReportSvg, RejectsValuesThatCannotBePlotted)
{
    const Axis log_y{"|Z| (ohm)", true};
    const std::string nan = error_of([&] { plot_of(log_y, series("RLC model", {1e6, 1e7, 1e8}, {1, 2, NAN})); });
    EXPECT_TRUE(has(nan, "series \"RLC model\", point 2: y is not finite")) << nan;
    EXPECT_TRUE(has(error_of([&] { plot_of(log_y, series("sweep", {1e6, HUGE_VAL}, {1, 2})); }),
                    "point 1: x is not finite"));

    const std::string zero = error_of([&] { plot_of(log_y, series("RLC model", {1e6, 1e7}, {1, 0})); });
    EXPECT_TRUE(has(zero, "series \"RLC model\", point 1: y = 0 is at or below zero on the logarithmic axis "
                          "\"|Z| (ohm)\""))
        << zero;
    EXPECT_TRUE(has(error_of([&] { plot_of(log_y, series("sweep", {-1e6, 1e7}, {1, 2})); }),
                    "point 0: x = -1e6 is at or below zero"));

    // Just above zero is drawn, and zero itself is fine on a linear axis
    EXPECT_TRUE(has(plot_of(log_y, series("sweep", {1e6, 1e7}, {1e-300, 1})), "<polyline"));
    EXPECT_TRUE(has(plot_of({"Phase (deg)", false}, series("sweep", {1e6, 1e7}, {0, -90})), "<polyline"));
}
