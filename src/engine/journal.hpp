#pragma once

#include <cstddef>
#include <mutex>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "deck/plan.hpp"

namespace ixems::engine {

struct Outcome;

// STATES OF A POINT
inline constexpr const char* kSimulated = "simulated";
inline constexpr const char* kCached = "cached";
inline constexpr const char* kFailed = "failed";
inline constexpr const char* kNotRun = "not run";

struct PointRun {
    std::string at;       // the deck's label of the point, empty for a deck of one point
    std::string state;
    std::string reason;   // of a failed point or one not run
};

// One deck as one command met it: run by the pool, or left unrun with the reason
struct DeckRun {
    std::string deck, stage;
    deck::DeckAbout about;
    double cost_ns = 0;
    double wall_s = 0, cpu_s = 0;   // of the ngspice run; 0 for a deck taken from the cache or not run
    std::vector<PointRun> points;
};

// Each point's state from the pool's outcome: a failed deck's point whose own measures all came is
// simulated, the others fail with the deck's message
std::vector<PointRun> point_runs(const deck::Deck& deck, const Outcome& outcome);

// The record of one command's decks, written to build/runs as it goes, one file a process, so that
// processes side by side never share a file. It records nothing until opened.
class Journal {
public:
    void open(const std::string& path, const std::string& command, const std::string& sample,
              const std::string& corner);
    bool active() const { return !path_.empty(); }
    void close();   // records nothing more, and writes nothing

    void stage(const std::string& heading);   // the pool run that the next decks belong to
    void ran(const deck::Deck& deck, const Outcome& outcome);
    void not_run(const deck::Deck& deck, const std::string& reason);
    // A point of the latest deck of that name that failed a check after its measures came
    void fail_point(const std::string& deck, std::size_t index, const std::string& reason);
    void wrote(const std::string& path);   // a figure or record file that the report reads

    // Rewrites the file; finished with the command's exit status at its end
    void flush();
    void finish(int status);

    nlohmann::json document() const;

private:
    void add(DeckRun run);

    mutable std::mutex mutex_;
    std::string path_, command_, sample_, corner_, started_, stage_;
    std::vector<DeckRun> runs_;
    std::vector<std::string> wrote_;
    int status_ = -1;
    bool finished_ = false;
};

// The journal of this process
Journal& journal();

// build/runs/COMMAND[.CORNER].SAMPLE.json, by the sample file's stem
std::string journal_path(const std::string& build, const std::string& command, const std::string& corner,
                         const std::string& sample);

// The plan of a sample as `ixems plan` lists it, every deck with its points
nlohmann::json plan_record(const std::vector<deck::Deck>& decks, const std::string& sample,
                           const std::string& corner);

}  // namespace ixems::engine
