#include "report/histogram_svg.hpp"

#include <algorithm>
#include <sstream>

#include "config/error.hpp"

namespace ixems::report {

namespace {

constexpr double kWidth = 760, kLeft = 60, kRight = 20, kTop = 40, kPanel = 150, kGap = 50;
constexpr int kColumns = kBins + 2;   // the underflow, the bins and the overflow

std::string escaped(const std::string& text)
{
    std::string out;
    for (char c : text) {
        if (c == '&')
            out += "&amp;";
        else if (c == '<')
            out += "&lt;";
        else if (c == '>')
            out += "&gt;";
        else
            out += c;
    }
    return out;
}

}  // namespace

std::string histogram_svg(const std::string& title, const std::vector<SeriesBars>& series)
{
    if (series.empty())
        throw InputError("histogram " + title + " has no series");
    const double plot = kWidth - kLeft - kRight;
    const double column = plot / kColumns;
    const double height = kTop + series.size() * (kPanel + kGap);
    // Column 0 is the underflow, column k + 1 the bin k and the last the overflow
    auto x_of_column = [&](int c) { return kLeft + c * column; };
    auto x_of_ratio = [&](double r) { return x_of_column(1) + (r - bin_edge(0)) * 10.0 * column; };

    std::ostringstream svg;
    svg.precision(6);
    svg << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << kWidth << "\" height=\"" << height
        << "\" font-family=\"sans-serif\" font-size=\"11\">\n"
        << "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n"
        << "<text x=\"" << kWidth / 2 << "\" y=\"20\" text-anchor=\"middle\" font-size=\"14\">" << escaped(title)
        << "</text>\n";
    for (std::size_t s = 0; s < series.size(); ++s) {
        const Histogram& h = series[s].histogram;
        const double top = kTop + s * (kPanel + kGap) + 15, bottom = top + kPanel - 15;
        std::vector<std::size_t> counts{h.underflow};
        counts.insert(counts.end(), h.bins.begin(), h.bins.end());
        counts.push_back(h.overflow);
        const double highest = std::max<std::size_t>(1, *std::max_element(counts.begin(), counts.end()));

        svg << "<text x=\"" << kLeft << "\" y=\"" << top - 4 << "\">" << escaped(series[s].label) << "</text>\n";
        svg << "<line x1=\"" << kLeft << "\" y1=\"" << bottom << "\" x2=\"" << kWidth - kRight << "\" y2=\"" << bottom
            << "\" stroke=\"black\"/>\n";
        svg << "<text x=\"" << kLeft - 6 << "\" y=\"" << top + 4 << "\" text-anchor=\"end\">" << highest << "</text>\n";
        for (int c = 0; c < kColumns; ++c) {
            if (counts[c] == 0)
                continue;
            const double bar = (bottom - top) * counts[c] / highest;
            const bool outside = c == 0 || c == kColumns - 1;
            svg << "<rect x=\"" << x_of_column(c) + 0.5 << "\" y=\"" << bottom - bar << "\" width=\"" << column - 1
                << "\" height=\"" << bar << "\" fill=\"" << (outside ? "#d62728" : "#1f77b4") << "\"/>\n";
        }
        // The limit, and the median as a dashed line
        for (double r : {-1.0, 1.0})
            svg << "<line x1=\"" << x_of_ratio(r) << "\" y1=\"" << top << "\" x2=\"" << x_of_ratio(r) << "\" y2=\""
                << bottom << "\" stroke=\"#2ca02c\" stroke-width=\"1.5\"/>\n";
        const double median = std::clamp(h.median, bin_edge(0), bin_edge(kBins));
        svg << "<line x1=\"" << x_of_ratio(median) << "\" y1=\"" << top << "\" x2=\"" << x_of_ratio(median)
            << "\" y2=\"" << bottom << "\" stroke=\"black\" stroke-dasharray=\"4,3\"/>\n";
        for (int tick = -3; tick <= 3; ++tick)
            svg << "<text x=\"" << x_of_ratio(tick) << "\" y=\"" << bottom + 14 << "\" text-anchor=\"middle\">" << tick
                << "</text>\n";
        svg << "<text x=\"" << x_of_column(0) + column / 2 << "\" y=\"" << bottom + 26
            << "\" text-anchor=\"middle\">under</text>\n"
            << "<text x=\"" << x_of_column(kColumns - 1) + column / 2 << "\" y=\"" << bottom + 26
            << "\" text-anchor=\"middle\">over</text>\n";
    }
    svg << "<text x=\"" << kWidth / 2 << "\" y=\"" << height - 8
        << "\" text-anchor=\"middle\">error over the limit at each point (limit at -1 and +1, median dashed)</text>\n"
        << "</svg>\n";
    return svg.str();
}

}  // namespace ixems::report
