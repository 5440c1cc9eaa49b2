#include "ibis/readings.hpp"

#include <cmath>

#include "deck/template.hpp"

namespace ixems::ibis {

double value_of(const std::map<std::string, double>& values, const std::string& name, std::string& missing)
{
    auto found = values.find(name);
    if (found == values.end()) {
        missing += (missing.empty() ? "" : ", ") + name;
        return NAN;
    }
    return found->second;
}

std::string number(double value) { return deck::spice_number(value); }

ibis::Dense dense_of(const std::vector<double>& x, const std::vector<ibis::Triple>& rows)
{
    ibis::Dense dense;
    dense.x = x;
    for (const auto& row : rows)
        for (int c = 0; c < 3; ++c)
            dense.y[c].push_back(row[c]);
    return dense;
}

}  // namespace ixems::ibis
