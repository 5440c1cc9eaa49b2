#pragma once

#include <iosfwd>

#include "flow/characterise.hpp"

namespace ixems::flow {

// Reads the written libraries and holds them against the kit and against fresh direct runs
int run_checks(const Options& options, double kit_limit_pct, std::ostream& out);

}  // namespace ixems::flow
