#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "config/sample.hpp"
#include "deck/plan.hpp"
#include "engine/cache.hpp"
#include "flow/ibis_decks.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/model.hpp"

namespace ixems::flow {

struct Options;
struct Setup;

// Every deck that ixems ibis runs for the sample, by column's corner and then cell, for the planner;
// costs do not depend on any result
std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_ibis_decks(const Setup& setup,
                                                                                       const Options& options);

// The set-up of a command that runs the sample's [[ibis]] entries, which it needs at least one of
Setup prepare_ibis(const Options& options, std::ostream& out);

int build_ibis(const Options& options, std::ostream& out);

// One pad's VDDIO current peaks in the two V-t decks into 50 ohm (to ground and to VDDIO) of an
// [[ibis]] entry at the column of corner, through the same decks that ixems ibis runs, so the cache
// gives them back once it has run them; setup must hold the entry's cell. A failed deck throws InputError.
std::vector<double> vt_vddio_peaks(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                                   const std::string& corner, engine::Cache& cache, std::ostream& out);

// The [Notes] line of a column taken at a corner outside the models' validated temperature range,
// empty for a corner inside it
std::string extrapolation_note(const config::Corner& corner, const config::CornerFile& corners,
                               const std::string& column, const std::string& model);

// The transistor netlist's sweeps of one column of an [[ibis]] entry, high, low and tri-stated,
// through the same decks that ixems ibis runs (so the cache gives them back once it has run them),
// or the reason that a run failed
struct ColumnSweeps {
    ibis::CornerSweeps sweeps;
    std::vector<double> span;   // the points of the tables' span, which every column's sweep covers
    std::string problem;
};
ColumnSweeps column_sweeps(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                           const std::string& corner, engine::Cache& cache, std::ostream& out);
// Only the decks of one corner (--corner), into the cache; writes no file
int run_ibis_corner(const Options& options, std::ostream& out);

}  // namespace ixems::flow
