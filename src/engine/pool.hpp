#pragma once

#include <map>
#include <ostream>
#include <string>
#include <string_view>
#include <vector>

#include "deck/plan.hpp"
#include "engine/cache.hpp"

namespace ixems::engine {

// Written into every worker folder and hashed into every key; sky130 needs hsa
inline constexpr std::string_view kSpiceinit =
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n";

struct PoolOptions {
    int workers = 2;
    std::string run_root = "build/run";
    std::string ngspice = "ngspice";
    std::string launcher;  // words put before ngspice, split on spaces
    int max_decks = 2000;
};

struct Outcome {
    std::string deck;
    bool ok = false;
    bool cached = false;
    std::map<std::string, double> values;  // only the values that parsed
    std::string message;                   // the problems of a failed deck
    double wall_s = 0, cpu_s = 0;          // of the ngspice run, its user and system time as wait4 gives it
};

std::vector<Outcome> run(const std::vector<deck::Deck>& decks, Cache& cache, const PoolOptions& options,
                         std::ostream& progress);

}  // namespace ixems::engine
