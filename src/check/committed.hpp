#pragma once

#include <string>
#include <vector>

#include "check/figure.hpp"
#include "liberty/parser.hpp"

namespace ixems::check {

// THE COMMITTED LIBRARY
// A library committed with the project (results/CORNER/CELL.lib) is judged against the one that this run
// wrote at the same corner: a timer that reads the committed file must get what the current code writes.

// DIR/CORNER/CELL.lib
std::string committed_library_path(const std::string& dir, const std::string& corner, const std::string& cell);

// Fails where this run wrote a library and none is committed, or where one is committed and this run
// wrote none; N/A where neither is
Figure committed_present(const std::string& written_path, const std::string& committed_path, const std::string& label);

// Every attribute and group of the two libraries, as lines "group path: attribute values", except the
// tables' indices and values and the pins' capacitances, which are measured figures and judged apart
std::vector<std::string> committed_lines(const liberty::Group& library);

// The committed library's lines against the written one's: each line of either that the other lacks is
// a difference (a missing arc, define, header attribute or pin, or one with another value); limit 0
Figure committed_text(const liberty::Group& written, const liberty::Group& committed, const std::string& label);

// The capacitance of each pin of the written library against the committed one's, the worst relative
// difference within limit_pct; a pin that carries a capacitance in one library alone fails
Figure committed_capacitance(const liberty::Group& written, const liberty::Group& committed, double limit_pct,
                             const std::string& label);

}  // namespace ixems::check
