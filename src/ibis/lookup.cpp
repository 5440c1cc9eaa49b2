#include "ibis/lookup.hpp"

#include <algorithm>
#include <cmath>

#include "config/error.hpp"

namespace ixems::ibis {

double interpolate(const Sweep& sweep, double x)
{
    const auto& xs = sweep.x;
    if (xs.size() < 2 || xs.size() != sweep.y.size())
        throw InputError("interpolation needs at least two points and one value a point");
    if (!(x >= xs.front() - 1e-12 * std::fabs(xs.front())) || !(x <= xs.back() + 1e-12 * std::fabs(xs.back())))
        return NAN;
    auto upper = std::upper_bound(xs.begin(), xs.end(), x);
    std::size_t hi = std::min<std::size_t>(static_cast<std::size_t>(upper - xs.begin()), xs.size() - 1);
    std::size_t lo = hi - 1;
    const double share = (x - xs[lo]) / (xs[hi] - xs[lo]);
    return sweep.y[lo] + share * (sweep.y[hi] - sweep.y[lo]);
}

double table_current(const IvTable& table, Column column, double voltage)
{
    Sweep sweep;
    sweep.x = table.voltage;
    for (const auto& row : table.current)
        sweep.y.push_back(row[column]);
    return interpolate(sweep, voltage);
}

const IvTable& table_of(const Model& model, const std::string& keyword)
{
    for (const auto& table : model.iv)
        if (table.keyword == keyword)
            return table;
    throw InputError("[Model] " + model.name + " has no [" + keyword + "]");
}

}  // namespace ixems::ibis
