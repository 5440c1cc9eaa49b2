#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "engine/cache.hpp"
#include "engine/pool.hpp"
#include "ibis/job.hpp"
#include "liberty/kit.hpp"

namespace ixems::flow {

struct Options {
    std::string cells = "cells/pads.toml";
    std::string corners = "corners/sky130.toml";
    std::string substitutions = "netlist/substitutions.toml";
    std::string sample = "cells/sample_ci.toml";
    std::string layout_match = "netlist/layout_match.toml";
    std::string decks = "decks";
    std::string build = "build";
    std::string pending = "signoff/pending";
    std::string committed;              // check: the folder of the committed libraries (results); empty: none judged
    std::string only_corner;            // empty: every corner of the sample
    std::string write_decks;            // plan: a folder to write every planned deck into, for reading
    double bound_ns = 700.0;            // the most one deck may simulate (one 551 pF point at ss is about 610)
    double allowance_ns = 0.0;          // the most the whole first pass may simulate; 0 for none
    double allowance_minutes = 0.0;     // the most the first pass may take on two workers, estimated; 0 for none
    double ibis_allowance_minutes = 0.0;   // the same for each column of the IBIS model; 0 for none
    std::map<std::string, int> corner_workers;   // plan: a corner process's own worker count, where it is not --workers
    engine::PoolOptions pool;
};

// Shared set-up of one cell at one corner: configuration, prepared netlist, kit Liberty
struct Setup {
    config::CellList cells;
    config::CornerFile corners;
    config::Sample sample;
    std::map<std::string, std::string> netlists;   // cell -> prepared netlist path
    std::map<std::string, std::vector<std::string>> ports;
    std::map<std::string, std::vector<std::string>> nodes;   // cell -> the prepared netlist's own nodes
    std::vector<std::string> substitutions_applied;
    std::map<std::string, std::string> kit_paths;                            // cell -> kit Liberty of the conventions
    std::string kit_twin;                                                    // the twin of that Liberty
    std::map<std::string, liberty::Conventions> conventions;                 // by cell
    std::map<std::string, std::map<std::string, liberty::PinInfo>> kit_pins;   // by cell, then pin
    std::string arc_template;
    std::string enable_template;
    std::string disable_template;
    std::string pin_charge_template;
};

Setup prepare(const Options& options, std::ostream& out);
// The set-up of a command that runs the sample's [[ibis]] entries, which it needs at least one of
Setup prepare_ibis(const Options& options, std::ostream& out);

// The kit's pin data of a cell at one twin
std::map<std::string, liberty::PinInfo> kit_pins_at(const Setup& setup, const std::string& cell, const std::string& twin);
deck::CellContext context_for(const Setup& setup, const Options& options, const std::string& cell,
                              const std::string& corner);
// The decks of an [[ibis]] entry at its three columns
ibis::IbisJob ibis_job(const Setup& setup, const Options& options, const config::SampleIbis& entry);

// Runs the decks in one pool run, longest first so that the last to start are short, after
// checking each against the bound; prints "HEADING: N decks, T simulated ns" and returns the
// outcomes in the order of the decks given
std::vector<engine::Outcome> run_longest_first(const std::vector<deck::Deck>& decks, const Options& options,
                                               engine::Cache& cache, const std::string& heading, std::ostream& out);

struct Tally {   // decks simulated and taken from the cache
    int simulated = 0, cached = 0;
};

// The whole file, or empty where it cannot be read
std::string read_file(const std::filesystem::path& path);

// Written beside and renamed, so that a reader such as signoff never sees half a file; an equal
// file is left as it is
void write_checked(const std::filesystem::path& path, const std::string& text);

}  // namespace ixems::flow
