#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// Reads the written libraries and holds them against the kit and against fresh direct runs
int run_checks(const Options& options, std::ostream& out);

}  // namespace ixems::flow
