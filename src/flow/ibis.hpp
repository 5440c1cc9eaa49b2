#pragma once

#include <iosfwd>

namespace ixems::flow {

struct Options;

int build_ibis(const Options& options, std::ostream& out);

// Only the decks of one corner (--corner), into the cache; writes no file
int run_ibis_corner(const Options& options, std::ostream& out);

}  // namespace ixems::flow
