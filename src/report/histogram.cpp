#include "report/histogram.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

#include "config/error.hpp"

namespace ixems::report {

double bin_edge(int bin) { return (kFirstTenth + bin) / 10.0; }

int bin_of(double ratio)
{
    if (ratio < bin_edge(0))
        return -1;
    if (ratio >= bin_edge(kBins))
        return kBins;
    // A first guess from the tenths, moved onto the edges as they are written, so that a value that
    // equals an edge as a double always opens its bin
    int bin = static_cast<int>(std::floor(ratio * 10.0)) - kFirstTenth;
    bin = std::clamp(bin, 0, kBins - 1);
    while (bin > 0 && ratio < bin_edge(bin))
        --bin;
    while (bin < kBins - 1 && ratio >= bin_edge(bin + 1))
        ++bin;
    return bin;
}

std::string bin_name(int bin)
{
    std::ostringstream text;
    if (bin < 0)
        text << "below " << bin_edge(0);
    else if (bin >= kBins)
        text << bin_edge(kBins) << " and above";
    else
        text << "[" << bin_edge(bin) << ", " << bin_edge(bin + 1) << ")";
    return text.str();
}

std::string where_of(const ErrorPoint& point)
{
    std::ostringstream text;
    text.precision(6);
    const char* separator = "";
    if (!point.item.empty()) {
        text << point.item;
        separator = ", ";
    }
    if (!point.label.empty()) {
        text << separator << point.label;
        separator = ", ";
    }
    for (const auto& [name, value] : point.at) {
        text << separator << name << " " << value;
        separator = ", ";
    }
    return text.str();
}

Histogram histogram_of(const std::vector<ErrorPoint>& points)
{
    if (points.empty())
        throw InputError("a histogram of no points");
    Histogram histogram;
    std::vector<double> ratios;
    for (const auto& p : points) {
        if (!std::isfinite(p.error) || !std::isfinite(p.limit) || !(p.limit > 0))
            throw InputError(p.source + ": a point of " + p.table_class + " (" + where_of(p) + ") has error " +
                             std::to_string(p.error) + " against limit " + std::to_string(p.limit));
        const double r = p.ratio();
        ratios.push_back(r);
        const int bin = bin_of(r);
        if (bin < 0)
            ++histogram.underflow;
        else if (bin >= kBins)
            ++histogram.overflow;
        else
            ++histogram.bins[bin];
        ++histogram.count;
    }

    std::vector<double> sorted = ratios;
    std::sort(sorted.begin(), sorted.end());
    const std::size_t middle = sorted.size() / 2;
    histogram.median = sorted.size() % 2 == 1 ? sorted[middle] : (sorted[middle - 1] + sorted[middle]) / 2;

    // WORST POINT
    auto key = [&](std::size_t k) {
        const ErrorPoint& p = points[k];
        return std::make_tuple(-std::fabs(ratios[k]), -ratios[k], p.model, p.corner, p.item, p.label, p.at);
    };
    for (std::size_t k = 1; k < points.size(); ++k)
        if (key(k) < key(histogram.worst))
            histogram.worst = k;
    return histogram;
}

}  // namespace ixems::report
