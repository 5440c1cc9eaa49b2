#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

// build/report: the error histograms of every figure file and arcs record that the run wrote, and the
// runs report of build/runs
int write_report(const Options& options, std::ostream& out);

}  // namespace ixems::flow
