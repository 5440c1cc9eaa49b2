#pragma once

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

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

}  // namespace ixems::test
