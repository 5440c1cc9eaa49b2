#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/error.hpp"

namespace ixems::netlist {

// SUBSTITUTIONS
struct Substitution {
    std::string device, condition, replacement, reason;  // condition is w < X, w > X, l < X or l > X (um)
    long line;
};

std::vector<Substitution> read_substitutions(const std::string& path);

// MODEL BINS
struct Bin {
    double lmin, lmax, wmin, wmax;  // metres as in the model file
    double scale = 1.0;             // metres per instance length unit (.option scale)
};

using ModelBins = std::map<std::string, std::vector<Bin>>;  // device subckt name -> its .model bins

ModelBins read_model_bins(const std::string& lib_file, const std::string& section);

// PREPARED NETLIST
struct Prepared {
    std::string cell, text;
    std::vector<std::string> ports, applied, subckts;
    std::size_t transistors_before = 0, transistors_after = 0;  // instances of a binned model, before and after the merge
};

// Parallel transistors are merged unless told otherwise (Merge::none serves only to compare the two)
enum class Merge { parallel, none };

Prepared prepare(const std::string& kit_spice, const std::string& cell, const std::vector<Substitution>& substitutions,
                 const ModelBins& bins, Merge merge = Merge::parallel);

// The cell and every subckt below it as the kit writes them, with no substitution and no bin check
Prepared closure(const std::string& kit_spice, const std::string& cell);

void write_prepared(const Prepared& prepared, const std::string& path);  // creates parent folders

// The nodes of a cell's subcircuit that are neither its ports nor ground, in lower case as ngspice
// names them, sorted; throws InputError on a device line it cannot read
std::vector<std::string> internal_nodes(const std::string& text, const std::string& cell);

}  // namespace ixems::netlist
