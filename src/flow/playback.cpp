#include "flow/playback.hpp"

#include <array>
#include <cmath>
#include <filesystem>

#include "check/figure.hpp"
#include "check/playback.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/setup.hpp"
#include "ibis/decks.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/job.hpp"
#include "ibis/playback_decks.hpp"
#include "ibis/reader.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kCrossingLimitPct = 5.0;    // of the transistor's time, or
constexpr double kCrossingLimitPs = 2.0;
constexpr double kCurrentLimitPct = 5.0;     // of the transistor's current, or
constexpr double kCurrentLimitMa = 0.5;

// The transistor netlist's sweeps of one column of an [[ibis]] entry, high, low and tri-stated,
// through the same decks that ixems ibis runs (so the cache gives them back once it has run them),
// or the reason that a run failed
struct ColumnSweeps {
    ibis::CornerSweeps sweeps;
    std::vector<double> span;   // the points of the tables' span, which every column's sweep covers
    std::string problem;
};

ColumnSweeps column_sweeps(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                           const std::string& corner, engine::Cache& cache, std::ostream& out)
{
    const ibis::IbisJob job = ibis_job(setup, options, entry);
    const int c = job.column_of(corner);
    const ibis::IbisDecks decks = ibis::read_ibis_decks(options.decks);
    const std::array<std::string, 3> states{"high", "low", "tri"};
    const std::array<const std::map<std::string, int>*, 3> levels{&job.high, &job.driven, &job.tri};

    ColumnSweeps result;
    result.span = ibis::sweep_points(job.span);
    std::vector<deck::Deck> records;
    for (int s = 0; s < 3; ++s)
        records.push_back(ibis::power_up_deck(decks, job.contexts[c], *levels[s], entry.pad, 0.0,
                                              job.name(c, "power_up_" + states[s])));
    const auto recorded = run_longest_first(records, options, cache, job.label + " at " + corner + " power-up", out);
    std::vector<deck::Deck> sweeps;
    std::array<ibis::LatchLevels, 3> latches;
    for (int s = 0; s < 3; ++s) {
        if (!recorded[s].ok) {
            result.problem = records[s].name + ": " + recorded[s].message;
            return result;
        }
        latches[s] = ibis::read_latches(job.contexts[c], recorded[s].values);
        sweeps.push_back(ibis::iv_deck(decks, job.contexts[c], *levels[s], entry.pad, latches[s], job.ranges[c],
                                       job.name(c, "iv_" + states[s])));
    }
    const auto swept = run_longest_first(sweeps, options, cache, job.label + " at " + corner + " I-V", out);
    result.sweeps.vddio = ibis::vddio_of(job.contexts[c]);
    const std::array<ibis::Sweep*, 3> targets{&result.sweeps.high, &result.sweeps.low, &result.sweeps.tri};
    for (int s = 0; s < 3; ++s) {
        if (!swept[s].ok) {
            result.problem = sweeps[s].name + ": " + swept[s].message;
            return result;
        }
        ibis::SweepReading reading = ibis::read_iv(job.contexts[c], job.ranges[c], latches[s], swept[s].values);
        if (!reading.problem.empty()) {
            result.problem = sweeps[s].name + ": " + reading.problem;
            return result;
        }
        *targets[s] = reading.sweep;
    }
    return result;
}

}  // namespace

int play_back(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const ibis::PlaybackDecks decks{deck::read_template((fs::path(options.decks) / "load_transistor.sp").string()),
                                    deck::read_template((fs::path(options.decks) / "playback.sp").string())};

    std::vector<check::Figure> figures;
    std::size_t columns_played = 0;
    for (const auto& entry : setup.sample.ibis) {
        const fs::path path = fs::path(options.build) / "ibis" / entry.file;
        const ibis::File file = ibis::read_ibs(path.string());
        const ibis::Model* model = nullptr;
        for (const auto& m : file.models)
            if (m.name == entry.model)
                model = &m;
        if (!model)
            throw InputError(path.string() + " has no [Model] " + entry.model);

        const std::array<std::string, 3> corners{entry.typ, entry.min, entry.max};
        for (int c = 0; c < 3; ++c) {
            if (!options.only_corner.empty() && corners[c] != options.only_corner)
                continue;
            if (entry.repeats(c))
                continue;
            ++columns_played;
            const auto column = static_cast<ibis::Column>(c);
            const std::string label = entry.cell + "/" + entry.model + "/" + corners[c] + "/playback";
            const double vddio = model->voltage_range[column];
            auto keep = [&](std::vector<check::Figure> list, const std::string& state) {
                ibis::classify_playback(list, corners[c], entry.model, state, vddio);
                figures.insert(figures.end(), list.begin(), list.end());
            };
            auto failed = [&](const std::string& what, const std::string& unit, double limit, const std::string& why) {
                check::Figure figure;
                figure.name = label + " " + what;
                figure.value = NAN;
                figure.unit = unit;
                figure.limit = limit;
                figure.detail = why;
                figure.subject.table_class = what == "crossings" ? "waveforms" : "";
                keep({figure}, "");
            };

            // The transistor's I-V sweeps from the decks of ixems ibis: the DC reference
            const ColumnSweeps reference = column_sweeps(setup, options, entry, corners[c], cache, out);
            const deck::CellContext context = context_for(setup, options, entry.cell, corners[c]);
            const ibis::LoadTiming timing = ibis::load_timing(context.corner->pace, entry.vt_window_ns);
            const auto levels = context.cell->levels(entry.mode);
            const std::string tag = entry.model + "_" + corners[c];
            const auto& dc_points = reference.span;
            ibis::PlaybackPair played;
            try {
                played = ibis::playback_decks(decks, *model, column, timing, dc_points, tag + "_playback");
            } catch (const InputError& error) {
                failed("crossings", "%", kCrossingLimitPct, std::string("the file gives no playback: ") + error.what());
                continue;
            }
            const std::vector<deck::Deck> list{ibis::transistor_load_deck(decks, context, levels, entry.data, entry.pad,
                                                                          timing, tag + "_load_transistor"),
                                               played.load, played.dc};
            const auto runs = run_longest_first(list, options, cache, label, out);
            const auto& transistor = runs[0];
            if (!transistor.ok || !runs[1].ok)
                failed("crossings", "%", kCrossingLimitPct,
                       !transistor.ok ? "transistor run: " + transistor.message : "playback: " + runs[1].message);
            else
                keep({check::crossing_worst(ibis::crossings_of(runs[1].values, transistor.values, timing),
                                            kCrossingLimitPct, kCrossingLimitPs, label)},
                     "");
            if (!runs[2].ok) {
                failed("I-V points", "mA", kCurrentLimitMa, "playback: " + runs[2].message);
                continue;
            }
            if (!reference.problem.empty()) {
                failed("I-V points", "mA", kCurrentLimitMa, "transistor sweep: " + reference.problem);
                continue;
            }
            // Each column's sweep reaches past the tables' span; the playback is held on the span
            std::array<ibis::Sweep, 3> within;
            bool covered = true;
            for (auto [s, sweep] : {std::pair<int, const ibis::Sweep*>{0, &reference.sweeps.high},
                                    {1, &reference.sweeps.low}, {2, &reference.sweeps.tri}}) {
                within[s] = ibis::within(*sweep, dc_points.front(), dc_points.back());
                covered = covered && within[s].x.size() == dc_points.size();
                for (std::size_t k = 0; covered && k < dc_points.size(); ++k)
                    covered = std::fabs(within[s].x[k] - dc_points[k]) < 1e-9;
            }
            if (!covered) {
                failed("I-V points", "mA", kCurrentLimitMa, "the transistor sweeps lie at other voltages than the playback's");
                continue;
            }
            const std::array<const ibis::Sweep*, 3> sweeps{&within[0], &within[1], &within[2]};
            for (int s = 0; s < 3; ++s) {
                const std::string& state = ibis::held_states()[s];
                try {
                    const ibis::StateRows rows = ibis::row_voltages(*model, column, state);
                    const ibis::Between between = ibis::between_rows(*sweeps[s], runs[2].values, state, rows);
                    check::Figure figure =
                        check::current_worst(between.points, kCurrentLimitPct, kCurrentLimitMa, label + " " + state);
                    figure.detail += "; tables from " + deck::spice_number(rows.from) + " to " +
                                     deck::spice_number(rows.to) + " V, " + std::to_string(between.outside) +
                                     " sweep points beyond them not compared";
                    keep({figure}, state);
                } catch (const InputError& error) {
                    failed(state + " I-V points", "mA", kCurrentLimitMa, error.what());
                }
            }
        }
    }
    if (columns_played == 0)
        throw InputError("corner " + options.only_corner + " is no column of an [[ibis]] entry of " + options.sample);
    const auto failures =
        check::report_figures(figures,
                              (fs::path(options.build) / "check" /
                               (options.only_corner.empty() ? "playback.json" : "playback." + options.only_corner + ".json"))
                                  .string(),
                              "playback", out);
    return failures == 0 ? 0 : 1;
}

}  // namespace ixems::flow
