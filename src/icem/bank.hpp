#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "icem/deembed.hpp"
#include "icem/rlc_fit.hpp"

namespace ixems::icem {

// BANK DECK
// The first edge of the square wave comes after the power-up; the first period is the start-up's
struct BankTiming {
    double first_edge = 10e-9, settled = 0, stop = 0;   // s
};
BankTiming bank_timing(const config::SampleDeembedding& entry);

// N pads in the entry's mode, their data inputs on one square wave, each PAD into its load, every VDDIO
// pin on the probe's node; or, for an entry without a cell, the ideal source on that node. z1_file and
// z2_file hold the networks as subcircuits. A run after the first is an Rm rerun.
deck::Deck bank_deck(const std::string& bank_switch, const config::SampleDeembedding& entry,
                     const deck::CellContext* context, const std::string& z1_file, const std::string& z2_file, double rm,
                     const std::string& name, int run = 1);

// The samples of a bank deck: times, external and internal currents; throws InputError naming a missing
// sample or a count other than planned
struct BankSamples {
    std::vector<double> times, external, internal;
    double external_peak = 0;   // A, the largest magnitude of the external current after the first edge
};
BankSamples read_bank(const config::SampleDeembedding& entry, const std::map<std::string, double>& values);

// DE-EMBEDDING
// The last whole periods of a bank run's external current, de-embedded through Kz of Rm and the fitted
// Z1 and Z2, beside the probed internal current, both limited to the entry's bandwidth
struct BankDeembedding {
    Window external, internal;
    std::vector<double> deembedded, probe;
    CurrentError error;
};
BankDeembedding deembed_bank(const config::SampleDeembedding& entry, const BankSamples& samples, double rm,
                             const RlcFit& z1_fit, const RlcFit& z2_fit);

}  // namespace ixems::icem
