#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "engine/pool.hpp"
#include "flow/setup.hpp"
#include "flow/arc.hpp"
#include "flow/build.hpp"
#include "flow/points.hpp"
#include "config/sample.hpp"
#include "liberty/table.hpp"

namespace ixems::flow {

// build/lib/CORNER/arcs.json, the record of every arc at one corner
std::string record_path(const std::string& build, const std::string& corner);
// build/lib/CORNER/pin_capacitance.json, each written pin's capacitance beside the kit's
std::string capacitance_record_path(const std::string& build, const std::string& corner);

// The corners of a sample that hold an arc, one a line, in the corner file's order
int list_corners(const Options& options, std::ostream& out);

// The side levels and pace that an arc's tables were run at, from build/lib/arcs.json, so that
// direct runs of the checks hold the same conditions
ArcDeckInput recorded_input(const std::string& record_path, const SampleArc& entry, const std::string& corner);

// Why the builder left an arc out for missing the kit's medians, from its record; empty when it did not
std::string recorded_kit_miss(const std::string& record_path, const SampleArc& entry, const std::string& corner);
// The reason a built arc was held back with its cell, or empty
std::string recorded_held_back(const std::string& record_path, const SampleArc& entry, const std::string& corner);
std::vector<Point> recorded_refinement(const std::string& record_path, const SampleArc& entry,
                                       const std::string& corner);

// Estimated minutes on two workers from the cell's measured rate
double estimated_minutes(const deck::Plan& plan, const config::Rate& rate, int workers = 2);

// Writes BUILD/netlist/CELL.lvs.spice for every cell characterised on an extraction, and prints the cell names
int lvs_schematics(const Options& options, std::ostream& out, std::ostream& log);

// Empty within the allowance or with none (0), else the line that plan prints
std::string over_allowance(const std::string& what, double minutes, double allowance);
int plan(const Options& options, std::ostream& out);
int characterise(const Options& options, std::ostream& out);

}  // namespace ixems::flow
