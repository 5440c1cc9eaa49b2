#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "engine/pool.hpp"
#include "flow/arc.hpp"
#include "flow/sample.hpp"
#include "liberty/table.hpp"

namespace ixems::flow {

struct Options {
    std::string cells = "cells/pads.toml";
    std::string corners = "corners/sky130.toml";
    std::string substitutions = "netlist/substitutions.toml";
    std::string sample = "cells/sample_ci.toml";
    std::string layout_match = "netlist/layout_match.toml";
    std::string decks = "decks";
    std::string build = "build";
    std::string only_corner;            // empty: every corner of the sample
    std::string write_decks;            // plan: a folder to write every planned deck into, for reading
    double bound_ns = 400.0;            // the most one deck may simulate
    double allowance_ns = 0.0;          // the most the whole first pass may simulate; 0 for none
    engine::PoolOptions pool;
};

// State of one arc at one corner after characterisation
struct ArcResult {
    std::string cell, corner, arc;
    bool built = false;
    std::string reason;                         // why it was left out
    std::vector<double> slews, loads;
    std::map<std::string, liberty::Table> tables;
    std::vector<Point> refinement;              // centres that were run
    int passes = 0;
    double worst_centre_pct = 0.0;
};

// Shared set-up of one cell at one corner: configuration, prepared netlist, kit Liberty
struct Setup {
    config::CellList cells;
    config::CornerFile corners;
    Sample sample;
    std::map<std::string, std::string> netlists;   // cell -> prepared netlist path
    std::map<std::string, std::vector<std::string>> ports;
    std::vector<std::string> substitutions_applied;
};

Setup prepare(const Options& options, std::ostream& out);
CellContext context_for(const Setup& setup, const Options& options, const std::string& cell, const std::string& corner);

// Runs a set of points of one arc, split into decks by input transition
std::map<std::pair<double, double>, std::map<std::string, double>> run_points(
    const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points, const std::string& tag,
    const Options& options, engine::Cache& cache, std::ostream& out, std::vector<std::string>& failures);

std::pair<bool, bool> axes_to_refine(const std::map<std::string, liberty::Table>& tables, const Point& centre);

// Writes BUILD/netlist/CELL.lvs.spice for every cell characterised on an extraction, and prints the cell names
int lvs_schematics(const Options& options, std::ostream& out, std::ostream& log);

int plan(const Options& options, std::ostream& out);
int characterise(const Options& options, std::ostream& out);

}  // namespace ixems::flow
