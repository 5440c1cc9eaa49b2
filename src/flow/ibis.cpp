#include "flow/ibis.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <tuple>

#include "check/figure.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/setup.hpp"
#include "ibis/figures.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/lookup.hpp"
#include "ibis/read_back.hpp"
#include "ibis/reader.hpp"
#include "ibis/readings.hpp"
#include "ibis/rows.hpp"
#include "ibis/writer.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

using namespace ixems::ibis;

namespace {

std::map<std::string, int> with_pin(std::map<std::string, int> levels, const std::string& pin, int level)
{
    levels[pin] = level;
    return levels;
}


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
    int column_of(const std::string& corner) const
    {
        for (int c = 0; c < 3; ++c)
            if (corners[c] == corner)
                return c;
        throw InputError("corner " + corner + " is no column of " + label);
    }

    std::vector<deck::Deck> first(const IbisDecks& decks) const
    {
        std::vector<deck::Deck> list;
        for (int c = 0; c < 3; ++c) {
            if (!distinct(c))
                continue;
            const double vddio = vddio_of(contexts[c]);
            list.push_back(power_up_deck(decks, contexts[c], high, entry->pad, 0.0, name(c, "power_up_high")));
            list.push_back(power_up_deck(decks, contexts[c], driven, entry->pad, 0.0, name(c, "power_up_low")));
            list.push_back(power_up_deck(decks, contexts[c], tri, entry->pad, 0.0, name(c, "power_up_tri")));
            list.push_back(vt_deck(decks, contexts[c], driven, entry->data, entry->pad, kFixtureOhm, 0.0, timing,
                                   name(c, "vt_to_ground")));
            list.push_back(vt_deck(decks, contexts[c], driven, entry->data, entry->pad, kFixtureOhm, vddio, timing,
                                   name(c, "vt_to_vddio")));
        }
        list.push_back(power_up_deck(decks, contexts[0], input, entry->pad, 0.0, name(0, "power_up_input")));
        list.push_back(charge_deck(decks, contexts[0], tri, entry->pad, ChargePlan{}, name(0, "charge")));
        list.push_back(vt_edge_deck(decks, contexts[0], driven, entry->data, entry->pad, kFixtureOhm, second_timing,
                                    name(0, "second_rise")));
        return list;
    }

    std::vector<deck::Deck> second(const IbisDecks& decks, const std::array<LatchLevels, 3>& at_high,
                                   const std::array<LatchLevels, 3>& at_low, const std::array<LatchLevels, 3>& at_tri,
                                   const LatchLevels& at_input) const
    {
        std::vector<deck::Deck> list;
        for (int c = 0; c < 3; ++c) {
            if (!distinct(c))
                continue;
            list.push_back(iv_deck(decks, contexts[c], high, entry->pad, at_high[c], ranges[c], name(c, "iv_high")));
            list.push_back(iv_deck(decks, contexts[c], driven, entry->pad, at_low[c], ranges[c], name(c, "iv_low")));
            list.push_back(iv_deck(decks, contexts[c], tri, entry->pad, at_tri[c], ranges[c], name(c, "iv_tri")));
            list.push_back(ac_deck(decks, contexts[c], tri, entry->pad, at_tri[c], AcBand{}, name(c, "ac")));
        }
        list.push_back(
            threshold_deck(decks, contexts[0], input, entry->pad, entry->input, at_input, name(0, "thresholds")));
        for (int c = 0; c < 3; ++c)
            for (const auto& spot : distinct(c) ? spots(c) : std::vector<Spot>{})
                list.push_back(dc_spot_deck(
                    decks, contexts[c], *spot.levels, entry->pad,
                    *std::array<const LatchLevels*, 3>{&at_high[c], &at_low[c], &at_tri[c]}[spot.sweep], spot.voltage,
                    name(c, std::string("op_") + spot.what)));
        list.push_back(
            dc_spot_deck(decks, contexts[0], driven, entry->pad, at_low[0], second_voltage(), name(0, "second_pulldown")));
        return list;
    }

    double second_voltage() const { return 0.5 * vddio_of(contexts[0]); }

    // One operating point of each sweep at each corner, on a point of its ramped sweep: the
    // pull-up at full current, the pull-down at full current and the power clamp
    struct Spot {
        const char* what;
        int sweep;                                   // 0 high, 1 low, 2 tri-state
        const std::map<std::string, int>* levels;
        double voltage;
    };
    std::vector<Spot> spots(int c) const
    {
        const double vddio = vddio_of(contexts[c]);
        const auto points = sweep_points(ranges[c]);
        auto nearest = [&](double v) {
            return *std::min_element(points.begin(), points.end(),
                                     [&](double a, double b) { return std::fabs(a - v) < std::fabs(b - v); });
        };
        return {{"high", 0, &high, nearest(0.0)}, {"low", 1, &driven, nearest(vddio)},
                {"tri", 2, &tri, nearest(vddio + 1.0)}};
    }
};

IbisJob make_job(const Setup& setup, const Options& options, const config::SampleIbis& entry)
{
    IbisJob job;
    job.entry = &entry;
    job.corners = {entry.typ, entry.min, entry.max};
    double widest_pace = 0, widest_rail = 0;
    for (int c = 0; c < 3; ++c) {
        job.contexts[c] = context_for(setup, options, entry.cell, job.corners[c]);
        widest_pace = std::max(widest_pace, job.contexts[c].corner->pace);
        widest_rail = std::max(widest_rail, vddio_of(job.contexts[c]));
    }
    for (int c = 0; c < 3; ++c)
        job.ranges[c] = column_range(vddio_of(job.contexts[c]), widest_rail, kIvStep);
    job.span = span_range(widest_rail, kIvStep);
    const config::Cell& cell = *job.contexts[0].cell;
    job.driven = with_pin(cell.levels(entry.mode), entry.data, 0);
    job.high = with_pin(job.driven, entry.data, 1);
    job.tri = with_pin(cell.levels(entry.tri_state_mode), entry.data, 0);
    job.input = with_pin(cell.levels(entry.input_mode), entry.data, 0);
    job.timing = vt_timing(widest_pace, entry.vt_window_ns * widest_pace);
    // The second run is the fast entry's deck, which keeps the default window, with this model's own
    // pin levels: a slow model is checked by the fast model's deck run in slow mode
    job.second_timing = vt_timing(widest_pace, config::SampleIbis{}.vt_window_ns * widest_pace);
    job.label = entry.cell + "/" + entry.model;
    return job;
}

// The second run's edge and operating point, or the reason that either failed
ibis::SecondRun second_run_of(const IbisJob& job, const std::map<std::string, engine::Outcome>& outcome)
{
    ibis::SecondRun run;
    run.vddio = vddio_of(job.contexts[0]);
    run.voltage = job.second_voltage();
    const std::string edge_name = job.name(0, "second_rise"), point_name = job.name(0, "second_pulldown");
    const engine::Outcome& edge = outcome.at(edge_name);
    const engine::Outcome& point = outcome.at(point_name);
    try {
        if (!edge.ok)
            throw InputError(edge_name + ": " + edge.message);
        if (!point.ok)
            throw InputError(point_name + ": " + point.message);
        run.rising = read_edge(job.second_timing, edge.values);
        run.current = point.values.at("ipad");
    } catch (const InputError& error) {
        run.problem = error.what();
    }
    return run;
}

IbisDecks read_ibis_decks(const Options& options)
{
    IbisDecks decks;
    decks.power_up = deck::read_template((fs::path(options.decks) / "power_up.sp").string());
    decks.iv_sweep = deck::read_template((fs::path(options.decks) / "iv_sweep.sp").string());
    decks.dc_point = deck::read_template((fs::path(options.decks) / "dc_point.sp").string());
    decks.pad_ac = deck::read_template((fs::path(options.decks) / "pad_ac.sp").string());
    decks.vt_fixture = deck::read_template((fs::path(options.decks) / "vt_fixture.sp").string());
    decks.pad_charge = deck::read_template((fs::path(options.decks) / "pad_charge.sp").string());
    return decks;
}

}  // namespace

std::string extrapolation_note(const config::Corner& corner, const config::CornerFile& corners,
                               const std::string& column, const std::string& model)
{
    if (!corner.extrapolated)
        return "";
    std::ostringstream note;
    note << "extrapolated: the " << column << " column of " << model << " comes from corner " << corner.name << " at "
         << corner.temp_c << " C, outside the models' " << corners.temp_min_c << " C to " << corners.temp_max_c
         << " C, so its every table is extrapolated";
    return note.str();
}

std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_ibis_decks(const Setup& setup,
                                                                                       const Options& options)
{
    std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> by_column;
    if (setup.sample.ibis.empty())
        return by_column;
    const IbisDecks decks = read_ibis_decks(options);
    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        // The second stage costs the same whatever its latch records hold
        std::array<LatchLevels, 3> none;
        for (const auto& stage : {job.first(decks), job.second(decks, none, none, none, {})})
            for (const auto& d : stage)
                for (int c = 0; c < 3; ++c)
                    if (job.distinct(c) && d.name.rfind(job.name(c, ""), 0) == 0)
                        by_column[job.corners[c]][entry.cell].push_back(d);
    }
    return by_column;
}

// One corner's decks of every [[ibis]] entry, into the cache, so that the corners of a model can
// run as processes side by side; a later ixems ibis without --corner writes the file from the cache
Setup prepare_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    if (setup.sample.ibis.empty())
        throw InputError(options.sample + ": no [[ibis]] entry");
    out << "cache " << engine::default_cache_path() << "\n";
    return setup;
}

ColumnSweeps column_sweeps(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                           const std::string& corner, engine::Cache& cache, std::ostream& out)
{
    const IbisJob job = make_job(setup, options, entry);
    const int c = job.column_of(corner);
    const IbisDecks decks = read_ibis_decks(options);
    const std::array<std::string, 3> states{"high", "low", "tri"};
    const std::array<const std::map<std::string, int>*, 3> levels{&job.high, &job.driven, &job.tri};

    ColumnSweeps result;
    result.span = sweep_points(job.span);
    std::vector<deck::Deck> records;
    for (int s = 0; s < 3; ++s)
        records.push_back(power_up_deck(decks, job.contexts[c], *levels[s], entry.pad, 0.0, job.name(c, "power_up_" + states[s])));
    const auto recorded = run_longest_first(records, options, cache, job.label + " at " + corner + " power-up", out);
    std::vector<deck::Deck> sweeps;
    std::array<LatchLevels, 3> latches;
    for (int s = 0; s < 3; ++s) {
        if (!recorded[s].ok) {
            result.problem = records[s].name + ": " + recorded[s].message;
            return result;
        }
        latches[s] = read_latches(job.contexts[c], recorded[s].values);
        sweeps.push_back(iv_deck(decks, job.contexts[c], *levels[s], entry.pad, latches[s], job.ranges[c],
                                 job.name(c, "iv_" + states[s])));
    }
    const auto swept = run_longest_first(sweeps, options, cache, job.label + " at " + corner + " I-V", out);
    result.sweeps.vddio = vddio_of(job.contexts[c]);
    const std::array<ibis::Sweep*, 3> targets{&result.sweeps.high, &result.sweeps.low, &result.sweeps.tri};
    for (int s = 0; s < 3; ++s) {
        if (!swept[s].ok) {
            result.problem = sweeps[s].name + ": " + swept[s].message;
            return result;
        }
        SweepReading reading = read_iv(job.contexts[c], job.ranges[c], latches[s], swept[s].values);
        if (!reading.problem.empty()) {
            result.problem = sweeps[s].name + ": " + reading.problem;
            return result;
        }
        *targets[s] = reading.sweep;
    }
    return result;
}

int run_ibis_corner(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options);
    std::size_t failures = 0, columns = 0;
    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        for (int c = 0; c < 3; ++c) {
            if (job.corners[c] != options.only_corner || !job.distinct(c))
                continue;
            ++columns;
            const std::string prefix = job.name(c, "");
            auto mine = [&](std::vector<deck::Deck> list) {
                list.erase(std::remove_if(list.begin(), list.end(),
                                          [&](const deck::Deck& d) { return d.name.rfind(prefix, 0) != 0; }),
                           list.end());
                return list;
            };
            auto failed_of = [&](const std::vector<deck::Deck>& list, const std::vector<engine::Outcome>& run,
                                 std::map<std::string, engine::Outcome>& outcome) {
                for (std::size_t k = 0; k < list.size(); ++k) {
                    outcome[list[k].name] = run[k];
                    if (!run[k].ok) {
                        ++failures;
                        out << "failed: " << list[k].name << ": " << run[k].message << "\n";
                    }
                }
            };
            std::map<std::string, engine::Outcome> outcome;
            const auto first = mine(job.first(decks));
            failed_of(first, run_longest_first(first, options, cache, job.label + " at " + job.corners[c] + " stage 1", out),
                      outcome);
            std::array<LatchLevels, 3> at_high, at_low, at_tri;
            LatchLevels at_input;
            try {
                auto record = [&](const std::string& what) {
                    const engine::Outcome& o = outcome.at(job.name(c, what));
                    if (!o.ok)
                        throw InputError("no power-up record " + job.name(c, what));
                    return read_latches(job.contexts[c], o.values);
                };
                at_high[c] = record("power_up_high");
                at_low[c] = record("power_up_low");
                at_tri[c] = record("power_up_tri");
                if (c == 0)
                    at_input = record("power_up_input");
            } catch (const InputError& error) {
                out << "left out: the second stage at " << job.corners[c] << ": " << error.what() << "\n";
                ++failures;
                continue;
            }
            const auto second = mine(job.second(decks, at_high, at_low, at_tri, at_input));
            failed_of(second,
                      run_longest_first(second, options, cache, job.label + " at " + job.corners[c] + " stage 2", out),
                      outcome);
        }
    }
    if (columns == 0)
        throw InputError("corner " + options.only_corner + " is no column of an [[ibis]] entry of " + options.sample);
    out << "ibis decks at " << options.only_corner << ": " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}

std::vector<double> vt_vddio_peaks(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                                   const std::string& corner, engine::Cache& cache, std::ostream& out)
{
    const IbisJob job = make_job(setup, options, entry);
    const int c = job.column_of(corner);
    std::vector<deck::Deck> decks;
    for (const auto& d : job.first(read_ibis_decks(options)))
        if (d.name == job.name(c, "vt_to_ground") || d.name == job.name(c, "vt_to_vddio"))
            decks.push_back(d);
    const auto runs = run_longest_first(decks, options, cache, job.label + " V-t decks at " + corner, out);
    std::vector<double> peaks;
    for (std::size_t k = 0; k < decks.size(); ++k) {
        if (!runs[k].ok)
            throw InputError(decks[k].name + " failed: " + runs[k].message);
        peaks.push_back(runs[k].values.at("vddio_peak"));
    }
    return peaks;
}

int build_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options);
    const AcBand band;
    const ChargePlan charge_plan;

    std::vector<check::Figure> figures;
    std::map<std::string, std::vector<ibis::Model>> models_of;   // by file
    std::map<std::string, std::vector<const config::SampleIbis*>> entries_of;
    std::map<std::string, std::vector<std::string>> notes_of;
    std::map<std::string, bool> extrapolated_of;
    std::map<const config::SampleIbis*, std::pair<std::string, ibis::SecondRun>> second_of;   // figure name and run

    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = make_job(setup, options, entry);
        const auto& corners = job.corners;
        const auto& contexts = job.contexts;
        const auto& timing = job.timing;
        const auto& label = job.label;
        auto name = [&](int c, const std::string& what) { return job.name(c, what); };

        // STAGE 1: POWER-UP RECORDS, V-T, CHARGE
        const std::vector<deck::Deck> first = job.first(decks);
        const auto first_run = run_longest_first(first, options, cache, label + " stage 1", out);
        std::map<std::string, engine::Outcome> outcome;
        for (std::size_t k = 0; k < first.size(); ++k)
            outcome[first[k].name] = first_run[k];

        std::vector<std::string> problems;
        auto values = [&](const std::string& deck_name) -> const std::map<std::string, double>* {
            const engine::Outcome& o = outcome.at(deck_name);
            if (!o.ok) {
                problems.push_back(deck_name + ": " + o.message);
                return nullptr;
            }
            return &o.values;
        };
        auto record = [&](int c, const std::string& what) {
            const auto* found = values(name(c, what));
            return found ? read_latches(contexts[c], *found) : LatchLevels{};
        };

        // STAGE 2: SWEEPS AND AC FROM THE RECORDS
        std::array<LatchLevels, 3> at_high, at_low, at_tri;
        for (int c = 0; c < 3; ++c) {
            at_high[c] = record(c, "power_up_high");
            at_low[c] = record(c, "power_up_low");
            at_tri[c] = record(c, "power_up_tri");
        }
        const LatchLevels at_input = record(0, "power_up_input");
        if (!problems.empty()) {
            for (const auto& problem : problems)
                figures.push_back(failed(label + "/power_up", "runs failed", problem));
            out << "left out: " << label << ": a power-up record failed\n";
            continue;
        }
        const std::vector<deck::Deck> second = job.second(decks, at_high, at_low, at_tri, at_input);
        const auto& ranges = job.ranges;
        const auto second_run = run_longest_first(second, options, cache, label + " stage 2", out);
        for (std::size_t k = 0; k < second.size(); ++k)
            outcome[second[k].name] = second_run[k];
        second_of[&entry] = {label + "/" + corners[0], second_run_of(job, outcome)};

        // READINGS
        std::array<CornerSweeps, 3> sweeps;
        std::array<VtReading, 3> to_ground, to_vddio;
        std::array<CompReading, 3> comp;
        for (int c = 0; c < 3; ++c) {
            const double vddio = vddio_of(contexts[c]);
            sweeps[c].vddio = vddio;
            for (auto [what, target, latches] :
                 {std::tuple<const char*, ibis::Sweep*, const LatchLevels*>{"iv_high", &sweeps[c].high, &at_high[c]},
                  {"iv_low", &sweeps[c].low, &at_low[c]},
                  {"iv_tri", &sweeps[c].tri, &at_tri[c]}}) {
                if (const auto* found = values(name(c, what))) {
                    SweepReading reading = read_iv(contexts[c], ranges[c], *latches, *found);
                    if (!reading.problem.empty())
                        problems.push_back(name(c, what) + ": " + reading.problem);
                    *target = reading.sweep;
                    if (job.distinct(c))
                        notes_of[entry.file].push_back(entry.model + " " + name(c, what) + ": the ramp's two directions lie at most " +
                                                   number(1e3 * reading.widest) + " mA apart, at " +
                                                   number(reading.widest_at) + " V");
                }
            }
            for (auto [what, target] : {std::pair<const char*, VtReading*>{"vt_to_ground", &to_ground[c]},
                                        {"vt_to_vddio", &to_vddio[c]}}) {
                if (const auto* found = values(name(c, what))) {
                    *target = read_vt(timing, vddio, kSettleShare, *found);
                    if (!target->problem.empty())
                        problems.push_back(name(c, what) + ": " + target->problem);
                }
            }
            if (const auto* found = values(name(c, "ac"))) {
                comp[c] = read_c_comp(band, *found);
                if (!comp[c].problem.empty())
                    problems.push_back(name(c, "ac") + ": " + comp[c].problem);
            }
        }
        ChargeReading charge;
        if (const auto* found = values(name(0, "charge"))) {
            charge = read_charge(charge_plan, vddio_of(contexts[0]), *found);
            if (!charge.problem.empty())
                problems.push_back(name(0, "charge") + ": " + charge.problem);
        }
        double vinh = NAN, vinl = NAN;
        if (const auto* found = values(name(0, "thresholds"))) {
            vinh = found->at("vinh");
            vinl = found->at("vinl");
        }
        if (!problems.empty()) {
            for (const auto& problem : problems)
                figures.push_back(failed(label + "/runs", "runs failed", problem));
            out << "left out: " << label << ": " << problems.size() << " runs failed\n";
            continue;
        }

        // MODEL
        ibis::Model model;
        model.name = entry.model;
        model.vinl = vinl;
        model.vinh = vinh;
        model.vmeas = 0.5 * vddio_of(contexts[0]);
        model.cref = 0;
        model.rref = kFixtureOhm;
        model.vref = 0;
        std::vector<std::string>& notes = notes_of[entry.file];
        for (int c = 0; c < 3; ++c) {
            model.c_comp[c] = comp[c].c_comp;
            model.voltage_range[c] = vddio_of(contexts[c]);
            model.temperature_range[c] = contexts[c].corner->temp_c;
        }
        try {
            IvResult iv = iv_tables({&sweeps[0], &sweeps[1], &sweeps[2]});
            model.iv = iv.tables;
            for (const auto& note : iv.notes)
                notes.push_back(entry.model + " " + note);

            ibis::Triple ground{0, 0, 0}, rail{};
            for (int c = 0; c < 3; ++c)
                rail[c] = vddio_of(contexts[c]);
            const double swing = vddio_of(contexts[0]);
            model.waveforms.push_back(waveform_of("Rising Waveform",
                                                  {&to_ground[0].rising, &to_ground[1].rising, &to_ground[2].rising},
                                                  ground, swing, notes, "to ground"));
            model.waveforms.push_back(waveform_of("Rising Waveform",
                                                  {&to_vddio[0].rising, &to_vddio[1].rising, &to_vddio[2].rising},
                                                  rail, swing, notes, "to VDDIO"));
            model.waveforms.push_back(waveform_of("Falling Waveform",
                                                  {&to_ground[0].falling, &to_ground[1].falling, &to_ground[2].falling},
                                                  ground, swing, notes, "to ground"));
            model.waveforms.push_back(waveform_of("Falling Waveform",
                                                  {&to_vddio[0].falling, &to_vddio[1].falling, &to_vddio[2].falling},
                                                  rail, swing, notes, "to VDDIO"));

            // The rising ramp is read into the fixture to ground and the falling one into the fixture
            // to VDDIO, so that the driver works against its load on each edge
            for (int c = 0; c < 3; ++c) {
                const auto [dv_rise, dt_rise] = ramp_of(to_ground[c].rising, true);
                const auto [dv_fall, dt_fall] = ramp_of(to_vddio[c].falling, false);
                model.ramp.dv_rise[c] = dv_rise;
                model.ramp.dt_rise[c] = dt_rise;
                model.ramp.dv_fall[c] = dv_fall;
                model.ramp.dt_fall[c] = dt_fall;
                if (!job.distinct(c))
                    continue;
                figures.push_back(ramp_figure(label + "/" + corners[c] + "/ramp_rise", dt_rise, to_ground[c].rise_20_80));
                figures.push_back(ramp_figure(label + "/" + corners[c] + "/ramp_fall", dt_fall, to_vddio[c].fall_80_20));
            }
        } catch (const InputError& error) {
            figures.push_back(failed(label + "/tables", "tables", error.what()));
            out << "left out: " << label << ": " << error.what() << "\n";
            continue;
        }

        // SECOND FIGURES
        // Settled levels that the written driver and clamp tables give into each fixture, against
        // the V-t runs; a pull-up table referenced to ground instead of VDDIO misses by volts
        for (int c = 0; c < 3; ++c) {
            if (!job.distinct(c))
                continue;
            const double vddio = vddio_of(contexts[c]);
            const auto column = static_cast<ibis::Column>(c);
            for (auto [what, high_side, v_fixture, measured] :
                 {std::tuple<const char*, bool, double, double>{"pullup_into_50_to_ground", true, 0.0,
                                                                 to_ground[c].rising.y.back()},
                  {"pulldown_into_50_to_vddio", false, vddio, to_vddio[c].falling.y.back()}}) {
                figures.push_back(settled_figure(label + "/" + corners[c] + "/" + what, model, column, high_side,
                                                 v_fixture, vddio, measured));
            }
            notes.push_back(entry.model + " at " + corners[c] + ": VDDIO current peak " +
                            number(1e3 * std::max(to_ground[c].vddio_peak, to_vddio[c].vddio_peak)) +
                            " mA over the four V-t edges");
        }
        for (auto [what, table, v, measured] :
             {std::tuple<const char*, const char*, double, double>{"gnd_clamp", "GND Clamp", charge_plan.below,
                                                                    charge.gnd_clamp},
              {"power_clamp", "POWER Clamp", -charge_plan.above_rail, charge.power_clamp}}) {
            figures.push_back(clamp_figure(label + "/" + corners[0] + "/" + what, model, table, v, measured));
        }
        for (int c = 0; c < 3; ++c) {
            if (!job.distinct(c))
                continue;
            for (const auto& spot : job.spots(c)) {
                const std::string figure_name = label + "/" + corners[c] + "/sweep_against_op_" + spot.what;
                const ibis::Sweep& held = *std::array<const ibis::Sweep*, 3>{&sweeps[c].high, &sweeps[c].low,
                                                                             &sweeps[c].tri}[spot.sweep];
                const auto* found = values(name(c, std::string("op_") + spot.what));
                if (!found) {
                    figures.push_back(failed(figure_name, "mA", problems.back()));
                    continue;
                }
                figures.push_back(spot_figure(figure_name, held, spot.voltage, found->at("ipad")));
            }
        }
        figures.push_back(c_comp_figure(label + "/" + corners[0] + "/c_comp", model.c_comp[0], band.band_start,
                                        comp[0].band_top, charge.capacitance));
        for (int c = 0; c < 3; ++c) {
            const std::string note = extrapolation_note(*contexts[c].corner, setup.corners,
                                                        ibis::column_name(static_cast<ibis::Column>(c)), entry.model);
            if (!job.distinct(c) || note.empty())
                continue;
            notes.insert(notes.begin(), note);
            extrapolated_of[entry.file] = true;
        }
        models_of[entry.file].push_back(model);
        entries_of[entry.file].push_back(&entry);
    }

    // FILES
    for (const auto& [file_name, models] : models_of) {
        const config::SampleIbis* first = entries_of[file_name].front();
        const config::Cell& cell = setup.cells.cell(first->cell);
        ibis::File file;
        file.file_name = file_name;
        file.typ_only = first->typ_only;
        for (const auto* entry : entries_of[file_name])
            if (entry->typ_only != file.typ_only || entry->cell != first->cell)
                throw InputError(options.sample + ": the models of " + file_name +
                                 " must share their cell and either all be typ-only or none");
        file.source = "ixems ibis --sample " + options.sample + ", ngspice on the extracted netlist";
        if (extrapolated_of[file_name])
            file.source += "; extrapolated below the models' validated temperature range, see [Notes]";
        file.notes = notes_of[file_name];
        ibis::Component component;
        component.name = first->cell;
        component.manufacturer = "SkyWater sky130_fd_io, characterised by IXEMS";
        component.r_pkg = {first->r_pkg_ohm, first->r_pkg_ohm, first->r_pkg_ohm};
        component.l_pkg = {first->l_pkg_nh * 1e-9, first->l_pkg_nh * 1e-9, first->l_pkg_nh * 1e-9};
        component.c_pkg = {first->c_pkg_pf * 1e-12, first->c_pkg_pf * 1e-12, first->c_pkg_pf * 1e-12};
        component.pins.push_back({first->pad, first->pad, models.front().name});
        for (const auto& supply : cell.supplies)
            component.pins.push_back({supply.pin, supply.pin, supply.rail == "ground" ? "GND" : "POWER"});
        file.components.push_back(component);
        file.models = models;
        const fs::path path = fs::path(options.build) / "ibis" / file.file_name;
        write_checked(path, ibis::write_ibs(file));
        out << "wrote " << path.string() << "\n";
        for (const auto& note : file.notes)
            out << "  " << note << "\n";

        // READ BACK
        // The file as written, from disk through our own reader, against each model's second run
        ibis::File written;
        std::string unread;
        try {
            written = ibis::read_ibs(path.string());
        } catch (const InputError& error) {
            unread = error.what();
        }
        for (const auto* entry : entries_of[file_name]) {
            auto [figure_name, run] = second_of.at(entry);
            if (!unread.empty())
                run.problem = unread;
            for (const auto& f : read_back_figures(figure_name, written, entry->model, run))
                figures.push_back(f);
        }
    }

    // The figures of the default file go to ibis.json, those of a file named otherwise beside it
    std::string json = "ibis.json";
    for (const auto& entry : setup.sample.ibis)
        if (entry.file != entry.cell + ".ibs")
            json = "ibis." + fs::path(entry.file).stem().string() + ".json";
    const auto failures =
        check::report_figures(figures, (fs::path(options.build) / "check" / json).string(), "ibis", out);
    return failures == 0 && !models_of.empty() ? 0 : 1;
}

}  // namespace ixems::flow
