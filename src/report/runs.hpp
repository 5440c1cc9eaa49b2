#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "report/figure_file.hpp"

namespace ixems::report {

// One point of a deck as one record gives it
struct RunPoint {
    std::string sample, deck, at, state, reason;
    std::string cell, model, item, corner, kind, origin;
    std::string record;       // the file of build/runs that holds it
    double cost_ns = 0, cpu_s = 0, wall_s = 0;   // the deck's share for this point
};

// The record of one command, or of a sample's plan, from build/runs
struct RunRecord {
    std::string path, command, sample, corner, started;
    bool finished = false;
    int status = -1;
    std::vector<std::string> wrote;
    std::vector<std::vector<RunPoint>> decks;   // the points of each deck entry, in the order met
};

// Every record of build/runs: a garbled or empty one throws InputError with its name and line
std::vector<RunRecord> read_runs(const std::string& build);
RunRecord read_run_record(const std::string& path);

// The figure files and arcs records that the records' commands must have written
std::vector<std::string> required_files(const std::vector<RunRecord>& records, const std::string& build);

struct RunsReport {
    std::vector<RunPoint> points;    // one a point: the state it is counted in
    std::vector<RunPoint> repeats;   // a point that a later command met again, counted apart
    std::vector<std::string> problems;   // a point counted twice, or a planned point in no state
    std::string markdown;
    nlohmann::json document;
};

// Each point of every plan and record in one state. A planned point that no command met takes its
// reason from the arcs records where they give one (a corner not run, an arc left out or failed before
// the stage); otherwise it is a problem, as is a point that one deck entry lists twice.
RunsReport runs_report(const std::vector<RunRecord>& records, const std::vector<ArcRecord>& arcs);

}  // namespace ixems::report
