#pragma once

#include <string>

#include "icem/rlc_fit.hpp"

namespace ixems::icem {

// AC SWEEP
// ngspice's ac dec spreads floor(per_decade x decades) + 1 points evenly from start to stop
struct SweepSpan {
    double f_start = 0, f_stop = 0;   // Hz
    int per_decade = 20;
};
std::size_t point_count(const SweepSpan& span);

// Three decades either side of the characteristic frequency of a series network: the resonance of
// R, L and C, or the corner frequency of R and L or of R and C (L or C given as 0)
SweepSpan span_around(double r, double l, double c, int per_decade);
double resonance(double l, double c);   // Hz
double characteristic(double r, double l, double c);   // Hz
Form form_of(double l, double c);   // the series form of a network with no L or no C given as 0

// SUBCIRCUITS
// A series R, L and C between pins high and low, as a subcircuit NAME, with no L or no C where it is
// given as 0; the first line says what wrote it
std::string series_rlc_subckt(const std::string& name, const std::string& high, const std::string& low, double r,
                              double l, double c, const std::string& first_line);

// The generated network file of ixems icem-networks
std::string network_file_text(const std::string& name, double r, double l, double c);

}  // namespace ixems::icem
