#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "config/sample.hpp"
#include "deck/plan.hpp"
#include "engine/cache.hpp"
#include "flow/arc.hpp"
#include "flow/setup.hpp"

namespace ixems::flow {

// BANK DECK
// The first edge of the square wave comes after the power-up; the first period is the start-up's
struct BankTiming {
    double first_edge = 10e-9, settled = 0, stop = 0;   // s
};
BankTiming bank_timing(const config::SampleDeembedding& entry);

// N pads in the entry's mode, their data inputs on one square wave, each PAD into its load, every VDDIO
// pin on the probe's node; or, for an entry without a cell, the ideal source on that node. z1_file and
// z2_file hold the networks as subcircuits.
deck::Deck bank_deck(const std::string& bank_switch, const config::SampleDeembedding& entry, const CellContext* context,
                     const std::string& z1_file, const std::string& z2_file, double rm, const std::string& name);

// The samples of a bank deck: times, external and internal currents; throws InputError naming a missing
// sample or a count other than planned
struct BankSamples {
    std::vector<double> times, external, internal;
    double external_peak = 0;   // A, the largest magnitude of the external current after the first edge
};
BankSamples read_bank(const config::SampleDeembedding& entry, const std::map<std::string, double>& values);

// DE-EMBEDDING
// Z1 and Z2 fitted from their own sweeps, Rm sized and the bank run until its drop holds, and the
// de-embedded current held against the probe. Appends its figures, its JSON entry and its report part.
struct DeembedOutput {
    std::vector<check::Figure> figures;
    nlohmann::json document = nlohmann::json::array();
    std::string report;
};
void run_deembedding(const Setup& setup, const Options& options, engine::Cache& cache, const std::string& supply_ac,
                     DeembedOutput& output, std::ostream& out);

}  // namespace ixems::flow
