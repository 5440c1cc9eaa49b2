#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace ixems::report {

// One compared point as the report reads it from a figure file or an arcs record
struct ErrorPoint {
    std::string model, corner, item, table_class, series;
    double error = 0, limit = 0;   // signed error and the limit that applies at the point, in unit
    std::string unit;
    std::vector<std::pair<std::string, double>> at;
    std::string label;
    std::string source;   // the file that holds it

    double ratio() const { return error / limit; }
};

// BINS
// The error over its limit, from -3 to +3 in steps of 0.1. Bin k holds kBinEdge(k) <= r < kBinEdge(k + 1),
// so a value on an edge goes to the bin above it; below -3 is the underflow and at or above +3 the overflow.
constexpr int kBins = 60;
constexpr int kFirstTenth = -30;   // the lower edge of the first bin, in tenths
double bin_edge(int bin);          // the lower edge of bin, or the upper edge of the last for kBins
int bin_of(double ratio);          // -1 for the underflow, kBins for the overflow

struct Histogram {
    std::array<std::size_t, kBins> bins{};
    std::size_t underflow = 0, overflow = 0, count = 0;
    double median = 0;           // of the ratios
    std::size_t worst = 0;       // index into the points given
};

// The ratio of each point binned; the worst is the largest magnitude, and of two equal magnitudes the
// positive one, then the first in the order of model, corner, item, label and coordinates, so that it
// does not depend on the order of the points. Throws InputError on no points, or a limit that is not
// positive, or a value that is not finite.
Histogram histogram_of(const std::vector<ErrorPoint>& points);

// "slew_ns 0.01, load_pf 1.18" with the item and label in front where they are set
std::string where_of(const ErrorPoint& point);

// A bin as the report names it: "[-0.1, 0)", "below -3" or "3 and above"
std::string bin_name(int bin);

}  // namespace ixems::report
