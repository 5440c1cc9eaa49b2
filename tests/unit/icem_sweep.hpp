#pragma once

#include <map>
#include <string>

#include "icem/rlc_fit.hpp"

namespace ixems::test {

// A sweep as the values of a supply AC deck: f_K, zre_K and zim_K for point K
inline std::map<std::string, double> ac_values(const icem::ZSweep& sweep)
{
    std::map<std::string, double> values;
    for (std::size_t k = 0; k < sweep.size(); ++k) {
        values["f_" + std::to_string(k)] = sweep[k].f;
        values["zre_" + std::to_string(k)] = sweep[k].z.real();
        values["zim_" + std::to_string(k)] = sweep[k].z.imag();
    }
    return values;
}

}  // namespace ixems::test
