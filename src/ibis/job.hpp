#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "config/config.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "engine/pool.hpp"
#include "ibis/decks.hpp"
#include "ibis/model.hpp"
#include "ibis/read_back.hpp"
#include "ibis/sweep.hpp"
#include "ibis/waveform.hpp"

namespace ixems::ibis {

// The decks of one [[ibis]] entry, in two stages: the second needs the first's latch records
struct IbisJob {
    const config::SampleIbis* entry = nullptr;
    std::array<std::string, 3> corners;
    std::array<CellContext, 3> contexts;
    std::map<std::string, int> driven, high, tri, input;
    VtTiming timing{};
    VtTiming second_timing{};   // the fast entry's V-t window, for the second run's one edge
    std::array<SweepRange, 3> ranges{};
    SweepRange span{};   // the tables' span, the widest column's -VDDIO to 2 VDDIO
    std::string label;

    std::string name(int c, const std::string& what) const { return entry->model + "_" + corners[c] + "_" + what; }
    bool distinct(int c) const { return !entry->repeats(c); }
    int column_of(const std::string& corner) const;

    std::vector<deck::Deck> first(const IbisDecks& decks) const;
    std::vector<deck::Deck> second(const IbisDecks& decks, const std::array<LatchLevels, 3>& at_high,
                                   const std::array<LatchLevels, 3>& at_low, const std::array<LatchLevels, 3>& at_tri,
                                   const LatchLevels& at_input) const;

    double second_voltage() const { return 0.5 * vddio_of(contexts[0]); }

    // One operating point of each sweep at each corner, on a point of its ramped sweep: the
    // pull-up at full current, the pull-down at full current and the power clamp
    struct Spot {
        const char* what;
        int sweep;                                   // 0 high, 1 low, 2 tri-state
        const std::map<std::string, int>* levels;
        double voltage;
    };
    std::vector<Spot> spots(int c) const;
};

// The job of an entry whose columns typ, min and max have these contexts
IbisJob make_job(const config::SampleIbis& entry, const std::array<CellContext, 3>& contexts);

// Every deck that ixems ibis runs for the jobs, by column's corner and then cell, with the templates of
// the folder decks; costs do not depend on any result
std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_by_column(
    const std::vector<IbisJob>& jobs, const std::string& decks);

// The second run's edge and operating point, or the reason that either failed
SecondRun second_run_of(const IbisJob& job, const std::map<std::string, engine::Outcome>& outcome);

// The [Notes] line of a column taken at a corner outside the models' validated temperature range,
// empty for a corner inside it
std::string extrapolation_note(const config::Corner& corner, const config::CornerFile& corners,
                               const std::string& column, const std::string& model);

// MODEL
// The [Model] of an entry from the runs of both stages, by deck name, and the latch records that the
// second stage started from, with the figures that hold its tables against those runs. Notes go into
// the file's own; a model that cannot be built is left out with the reason.
struct EntryModel {
    std::optional<Model> model;
    std::string left_out;
    bool extrapolated = false;   // a column was taken outside the models' validated temperature range
};
EntryModel model_of(const IbisJob& job, const config::CornerFile& corners,
                    const std::map<std::string, engine::Outcome>& outcome, const std::array<LatchLevels, 3>& at_high,
                    const std::array<LatchLevels, 3>& at_low, const std::array<LatchLevels, 3>& at_tri,
                    std::vector<std::string>& notes, std::vector<check::Figure>& figures);

// FILE
// The models of one file, all of one cell, with its component, package and pins
File file_of(const std::string& file_name, const std::vector<const config::SampleIbis*>& entries,
             const std::vector<Model>& models, const config::Cell& cell, const std::string& sample, bool extrapolated,
             const std::vector<std::string>& notes);

}  // namespace ixems::ibis
