#pragma once

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <string>
#include <vector>

#include "deck/plan.hpp"
#include "engine/pool.hpp"
#include "engine/results.hpp"
#include "support.hpp"

namespace ixems::test {

struct PointRun {
    engine::Parsed parsed;
    std::string log;
    int status = -1;
    double seconds = 0.0;
};

// One deck run by ngspice in folder, on one thread, outside the pool and its cache
inline PointRun simulate(const std::filesystem::path& folder, const std::string& text,
                         const std::vector<std::string>& expects)
{
    std::ofstream(folder / "point.sp") << text;
    std::ofstream(folder / ".spiceinit") << engine::kSpiceinit;
    const std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b point.sp > point.log 2>&1";
    const auto start = std::chrono::steady_clock::now();
    PointRun run;
    run.status = std::system(command.c_str());
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    run.log = read_text(folder / "point.log");
    run.parsed = engine::parse_results(run.log, expects);
    return run;
}

// A run read as the pool reads it: ok when ngspice ended well and every measure came
inline engine::Outcome outcome_of(const std::string& deck, const PointRun& run)
{
    engine::Outcome outcome;
    outcome.deck = deck;
    outcome.values = run.parsed.values;
    outcome.ok = run.status == 0 && run.parsed.problems.empty();
    for (const auto& problem : run.parsed.problems)
        outcome.message += (outcome.message.empty() ? "" : "; ") + problem;
    return outcome;
}

// Decks run side by side, each in a folder of its deck's name under root, read as the pool reads them
inline std::vector<engine::Outcome> simulate_all(const std::filesystem::path& root, const std::vector<deck::Deck>& decks)
{
    std::vector<std::future<PointRun>> runs;
    for (const auto& d : decks) {
        std::filesystem::create_directories(root / d.name);
        runs.push_back(std::async(std::launch::async, simulate, root / d.name, d.text, d.expects));
    }
    std::vector<engine::Outcome> outcomes;
    for (std::size_t k = 0; k < runs.size(); ++k)
        outcomes.push_back(outcome_of(decks[k].name, runs[k].get()));
    return outcomes;
}

}  // namespace ixems::test
