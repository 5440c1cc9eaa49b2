#pragma once

#include <iosfwd>

#include "flow/characterise.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

namespace ixems::flow {

// The capacitance that a pin adds to its own net: its Liberty capacitance when it is bidirectional, else 0
double pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                       const std::string& path);

// Our arc with each load index moved to the kit's convention, for a lookup at the same external load
liberty::Arc at_external_load(const liberty::Arc& ours, double kit_pin, double our_pin);

// Reads the written libraries and holds them against the kit and against fresh direct runs
int run_checks(const Options& options, std::ostream& out);

}  // namespace ixems::flow
