#include "flow/icem.hpp"

#include <algorithm>
#include <filesystem>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "check/icem.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/setup.hpp"
#include "ibis/decks.hpp"
#include "ibis/job.hpp"
#include "icem/bank.hpp"
#include "icem/decks.hpp"
#include "icem/network.hpp"
#include "icem/report.hpp"
#include "icem/rlc_fit.hpp"
#include "netlist/spice_text.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr const char* kPendingPrefix = "ixems:icem:";
constexpr double kSweepTop = 4.0;          // Z1 and Z2 are swept from 1 MHz to this many times the bandwidth

using netlist::lower;

std::string general(double value) { return icem::text_of(value, 4); }

// The outcome's values, or the reason the deck gave none
bool usable(const engine::Outcome& outcome, const std::string& deck, std::string& problem)
{
    if (outcome.ok)
        return true;
    problem = deck + " failed: " + outcome.message;
    return false;
}

const config::SampleNetwork& network_named(const config::Sample& sample, const std::string& name)
{
    for (const auto& network : sample.networks)
        if (network.name == name)
            return network;
    throw InputError(sample.path + ": no [[network]] named " + name);
}

icem::RlcFit fitted(const icem::ZSweep& sweep, icem::Form form, const std::string& what)
{
    icem::FitRules rules;
    rules.form = form;
    icem::RlcFit fit = icem::fit_rlc(sweep, rules);
    if (!fit.problem.empty())
        throw InputError(what + " (" + icem::form_name(form) + "): " + fit.problem);
    return fit;
}

// The [[ibis]] entry whose V-t decks give one pad's VDDIO peak
config::SampleIbis ibis_entry(const config::SampleDeembedding& entry)
{
    const config::Sample sample = config::read_sample(entry.ibis_sample);
    for (const auto& model : sample.ibis)
        if (model.model == entry.ibis_model && model.cell == entry.cell)
            return model;
    throw InputError(entry.ibis_sample + ": no [[ibis]] entry of model " + entry.ibis_model + " for " + entry.cell);
}

// One pad's VDDIO current peaks in the two V-t decks into 50 ohm (to ground and to VDDIO) of an
// [[ibis]] entry at the column of corner, through the same decks that ixems ibis runs, so the cache
// gives them back once it has run them; setup must hold the entry's cell. A failed deck throws InputError.
std::vector<double> vt_vddio_peaks(const Setup& setup, const Options& options, const config::SampleIbis& entry,
                                   const std::string& corner, engine::Cache& cache, std::ostream& out)
{
    const ibis::IbisJob job = ibis_job(setup, options, entry);
    const int c = job.column_of(corner);
    std::vector<deck::Deck> decks;
    for (const auto& d : job.first(ibis::read_ibis_decks(options.decks)))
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

// DE-EMBEDDING
// Z1 and Z2 fitted from their own sweeps, Rm sized and the bank run until its drop holds, and the
// de-embedded current held against the probe. Appends its figures, its JSON entry and its report part.
struct DeembedOutput {
    std::vector<check::Figure> figures;
    nlohmann::json document = nlohmann::json::array();
    std::string report;
};

void run_deembedding(const Setup& setup, const Options& options, engine::Cache& cache, const std::string& supply_ac,
                     DeembedOutput& output, std::ostream& out)
{
    if (setup.sample.deembedding.empty())
        return;
    const std::string bank_switch = deck::read_template((fs::path(options.decks) / "bank_switch.sp").string());
    const fs::path folder = fs::path(options.build) / "icem";
    for (const auto& entry : setup.sample.deembedding) {
        const std::string label = "icem/deembedding/" + entry.name;
        nlohmann::json document = {{"name", entry.name}, {"bandwidth_hz", entry.bandwidth}, {"step_s", entry.step}};
        try {
            // Z1 AND Z2, EACH FITTED FROM ITS OWN SWEEP
            // Z1 from the supply end with the die node shorted, Z2 from the die node with the external path open
            const auto& z1 = network_named(setup.sample, entry.z1);
            const auto& z2 = network_named(setup.sample, entry.z2);
            const std::string z1_file = fs::absolute(z1.file).string(), z2_file = fs::absolute(z2.file).string();
            const icem::SweepSpan span{1e6, kSweepTop * entry.bandwidth, 20};
            const std::vector<deck::Deck> sweeps{
                icem::subckt_ac_deck(supply_ac, z1_file, z1.name, span, "deembed_" + entry.name + "_z1"),
                icem::subckt_ac_deck(supply_ac, z2_file, z2.name, span, "deembed_" + entry.name + "_z2")};
            const auto swept = run_longest_first(sweeps, options, cache, "de-embedding " + entry.name + ": Z1 and Z2", out);
            for (std::size_t k = 0; k < sweeps.size(); ++k)
                if (!swept[k].ok)
                    throw InputError(sweeps[k].name + " failed: " + swept[k].message);
            const icem::RlcFit z1_fit = fitted(icem::read_ac(span, swept[0].values), icem::Form::series_rl, "Z1");
            const icem::ZSweep z2_sweep = icem::read_ac(span, swept[1].values);
            icem::RlcFit z2_fit = fitted(z2_sweep, icem::Form::series_rc, "Z2");
            if (z2_fit.inductive.count >= icem::FitRules{}.least_points)
                z2_fit = fitted(z2_sweep, icem::Form::series_rlc, "Z2");
            document["z1"] = icem::fit_json(z1_fit);
            document["z2"] = icem::fit_json(z2_fit);

            // SENSE RESISTOR
            std::vector<double> peaks{entry.source_peak};
            const deck::CellContext* context = nullptr;
            deck::CellContext bank_context;
            if (entry.is_bank()) {
                peaks = vt_vddio_peaks(setup, options, ibis_entry(entry), entry.corner, cache, out);
                bank_context = context_for(setup, options, entry.cell, entry.corner);
                context = &bank_context;
            }
            double rm = icem::first_rm(peaks, entry.is_bank() ? entry.pads : 1);
            document["one_pad_peaks_a"] = peaks;

            // BANK RUNS, UNTIL THE DROP OVER RM HOLDS
            icem::BankSamples samples;
            nlohmann::json runs = nlohmann::json::array();
            for (int run = 1;; ++run) {
                const deck::Deck deck = icem::bank_deck(bank_switch, entry, context, z1_file, z2_file, rm,
                                                        "deembed_" + entry.name + "_run" + std::to_string(run), run);
                const auto outcome = run_longest_first({deck}, options, cache, "de-embedding " + entry.name + ": bank run " +
                                                                                   std::to_string(run), out);
                if (!outcome[0].ok)
                    throw InputError(deck.name + " failed: " + outcome[0].message);
                samples = icem::read_bank(entry, outcome[0].values);
                const icem::RmStep step = icem::after_bank_run(rm, samples.external_peak, run);
                runs.push_back({{"rm_ohm", rm}, {"drop_v", step.drop}});
                out << "bank run " << run << ": Rm " << general(rm) << " ohm, drop " << general(1e3 * step.drop) << " mV\n";
                if (step.held)
                    break;
                if (!step.problem.empty())
                    throw InputError(step.problem);
                rm = step.next_rm;
            }
            document["bank_runs"] = runs;
            document["rm_ohm"] = rm;

            // THE WINDOW, DE-EMBEDDED THROUGH KZ
            const icem::BankDeembedding result = icem::deembed_bank(entry, samples, rm, z1_fit, z2_fit);

            // PLOT AND REPORT
            const icem::DeembeddingReport reported =
                icem::deembedding_report(label, entry, z1_fit, z2_fit, rm, runs, result, document);
            fs::create_directories(folder);
            if (!reported.plot.empty())
                write_checked(folder / ("deembedding_" + entry.name + ".svg"), reported.plot);
            output.report += reported.report;
            output.figures.push_back(reported.figure);
        } catch (const InputError& error) {
            output.figures.push_back(check::unmeasured(label, check::kDeembedLimitPct, error.what(),
                                                       {"icem", entry.is_bank() ? entry.corner : "", entry.name,
                                                        "internal current", "de-embedding"}));
            document["problem"] = error.what();
            output.report += "\n## De-embedding " + entry.name + "\n\nNo result: " + std::string(error.what()) + "\n";
        }
        output.document.push_back(document);
    }
}

}  // namespace

int write_networks(const Options& options, std::ostream& out)
{
    const config::Sample sample = config::read_sample(options.sample);
    if (sample.networks.empty())
        throw InputError(options.sample + ": no [[network]] entry");
    for (const auto& network : sample.networks) {
        write_checked(network.file, icem::network_file_text(network.name, network.r, network.l, network.c));
        out << "wrote " << network.file << "\n";
    }
    return 0;
}

// ICEM MODEL

int build_icem(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    if (setup.sample.icem.empty() && setup.sample.networks.empty() && setup.sample.deembedding.empty())
        throw InputError(options.sample + ": no [[icem]], [[network]] or [[deembedding]] entry");
    engine::Cache cache(engine::default_cache_path());
    out << "cache " << engine::default_cache_path() << "\n";
    const std::string supply_ac = deck::read_template((fs::path(options.decks) / "supply_ac.sp").string());
    const fs::path folder = fs::path(options.build) / "icem";
    std::vector<check::Figure> figures, network_figures;

    // GENERATED NETWORKS
    // Each is swept from its committed file, which must be what ixems icem-networks writes
    std::vector<deck::Deck> network_decks;
    std::vector<const config::SampleNetwork*> swept;
    std::vector<icem::SweepSpan> spans;
    for (const auto& network : setup.sample.networks) {
        const std::string label = "icem/network/" + network.name;
        const std::string expected = icem::network_file_text(network.name, network.r, network.l, network.c);
        if (!fs::exists(network.file) || read_file(network.file) != expected) {
            network_figures.push_back(check::unmeasured(
                label + "/file", check::kNetworkLimitPct, network.file + (fs::exists(network.file) ? " differs from" : " is missing, not") +
                                     " what ixems icem-networks writes from " + options.sample));
            continue;
        }
        spans.push_back(icem::span_around(network.r, network.l, network.c, network.per_decade));
        network_decks.push_back(icem::subckt_ac_deck(supply_ac, fs::absolute(network.file).string(), network.name,
                                                     spans.back(), "icem_network_" + network.name));
        swept.push_back(&network);
    }
    const auto network_runs = run_longest_first(network_decks, options, cache, "generated networks", out);
    for (std::size_t k = 0; k < swept.size(); ++k) {
        const std::string label = "icem/network/" + swept[k]->name;
        std::string problem;
        if (!usable(network_runs[k], network_decks[k].name, problem)) {
            network_figures.push_back(check::unmeasured(label + "/fit", check::kNetworkLimitPct, problem));
            continue;
        }
        try {
            icem::FitRules rules;
            rules.form = icem::form_of(swept[k]->l, swept[k]->c);
            const icem::RlcFit fit = icem::fit_rlc(icem::read_ac(spans[k], network_runs[k].values), rules);
            const auto each = check::network_figures(label, swept[k]->r, swept[k]->l, swept[k]->c, fit);
            network_figures.insert(network_figures.end(), each.begin(), each.end());
        } catch (const InputError& error) {
            network_figures.push_back(check::unmeasured(label + "/fit", check::kNetworkLimitPct, error.what()));
        }
    }
    figures = network_figures;

    // SUPPLY PAIRS: POWER-UP RECORDS
    ibis::IbisDecks ibis_decks;
    ibis_decks.power_up = deck::read_template((fs::path(options.decks) / "power_up.sp").string());
    std::vector<icem::PairJob> jobs;
    std::map<std::string, deck::Deck> power_ups;   // by name, one for each corner and state of a cell
    for (const auto& entry : setup.sample.icem) {
        const config::Cell& cell = setup.cells.cell(entry.cell);
        for (const auto& corner : entry.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            for (const auto& state : entry.states) {
                icem::PairJob job;
                job.entry = &entry;
                job.corner = corner;
                job.state = &state;
                job.context = context_for(setup, options, entry.cell, corner);
                job.levels = cell.levels(state.mode);
                job.levels[entry.data] = state.data_level;
                job.span = {entry.f_start, entry.f_stop, entry.per_decade};
                const std::string record = "icem_" + entry.cell + "_" + corner + "_" + state.name + "_power_up";
                if (!power_ups.count(record))
                    power_ups.emplace(record,
                                      ibis::power_up_deck(ibis_decks, job.context, job.levels, entry.pad, 0.0, record));
                for (const auto& [supply, ground] : entry.pairs) {
                    job.supply = supply;
                    job.ground = ground;
                    job.model = entry.cell + "_" + corner + "_" + lower(supply) + "_" + lower(ground) + "_" + state.name;
                    job.label = "icem/" + entry.cell + "/" + corner + "/" + supply + "_" + ground + "/" + state.name;
                    jobs.push_back(job);
                }
            }
        }
    }
    if (!setup.sample.icem.empty() && jobs.empty())
        throw InputError("corner " + options.only_corner + " is no corner of an [[icem]] entry of " + options.sample);
    std::vector<deck::Deck> records;
    for (const auto& [name, deck] : power_ups)
        records.push_back(deck);
    const auto recorded = run_longest_first(records, options, cache, "ICEM power-up records", out);
    std::map<std::string, const engine::Outcome*> record_of;
    for (std::size_t k = 0; k < records.size(); ++k)
        record_of[records[k].name] = &recorded[k];

    // SUPPLY PAIRS: TRANSISTOR SWEEPS
    std::vector<deck::Deck> pair_decks;
    std::vector<icem::PairJob*> pair_jobs;
    std::map<std::string, ibis::LatchLevels> latches_of;
    for (icem::PairJob& job : jobs) {
        const std::string record = "icem_" + job.entry->cell + "_" + job.corner + "_" + job.state->name + "_power_up";
        if (!usable(*record_of.at(record), record, job.problem))
            continue;
        try {
            latches_of[job.model] = ibis::read_latches(job.context, record_of.at(record)->values);
            pair_decks.push_back(icem::pair_ac_deck(supply_ac, job.context, job.levels, job.entry->pad, job.supply,
                                                    job.ground, latches_of[job.model], job.span, job.model + "_sweep"));
            pair_jobs.push_back(&job);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }
    const auto pair_runs = run_longest_first(pair_decks, options, cache, "ICEM supply sweeps", out);

    // SUPPLY PAIRS: FIT, WRITTEN AS A SUBCIRCUIT
    fs::create_directories(folder / "fit");
    std::vector<deck::Deck> model_decks;
    std::vector<icem::PairJob*> model_jobs;
    for (std::size_t k = 0; k < pair_jobs.size(); ++k) {
        icem::PairJob& job = *pair_jobs[k];
        if (!usable(pair_runs[k], pair_decks[k].name, job.problem))
            continue;
        try {
            const auto& values = pair_runs[k].values;
            const ibis::LatchLevels at_op = ibis::read_latch_ops(latches_of.at(job.model), values);
            const std::string latch =
                ibis::latch_problem(latches_of.at(job.model), at_op, at_op, ibis::vddio_of(job.context));
            if (!latch.empty())
                throw InputError(latch);
            job.sweep = icem::read_ac(job.span, values);
            job.fit = icem::fit_rlc(job.sweep);
            if (!job.fit.problem.empty())
                throw InputError("three-band fit: " + job.fit.problem);
            const fs::path candidate = fs::absolute(folder / "fit" / (job.model + ".sp"));
            write_checked(candidate, icem::series_rlc_subckt(job.model, lower(job.supply), lower(job.ground), job.fit.r,
                                                             job.fit.l, job.fit.c,
                                                             "series R, L and C of " + job.label + ", written by ixems icem"));
            model_decks.push_back(
                icem::subckt_ac_deck(supply_ac, candidate.string(), job.model, job.span, job.model + "_model"));
            model_jobs.push_back(&job);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }

    // SUPPLY PAIRS: THE WRITTEN SUBCIRCUIT SWEPT BY NGSPICE AGAINST THE TRANSISTOR SWEEP
    const auto model_runs = run_longest_first(model_decks, options, cache, "ICEM models swept from their files", out);
    for (std::size_t k = 0; k < model_jobs.size(); ++k) {
        icem::PairJob& job = *model_jobs[k];
        if (!usable(model_runs[k], model_decks[k].name, job.problem))
            continue;
        try {
            job.fitted = icem::read_ac(job.span, model_runs[k].values);
            job.comparison = icem::compare(job.sweep, job.fitted);
            job.figures = check::model_figures(job.label, job.comparison, icem::pair_class(job));
            check::set_subject(job.figures, "icem", job.corner, job.entry->cell);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }

    // WRITTEN OR LEFT OUT
    std::map<std::string, std::string> netlists;   // by cell
    for (icem::PairJob& job : jobs) {
        if (!job.problem.empty()) {
            figures.push_back(check::unmeasured(job.label + "/fit", check::kSupplyLimitPct, job.problem, icem::pair_subject(job)));
            continue;
        }
        const bool held = std::all_of(job.figures.begin(), job.figures.end(), [](const check::Figure& f) { return f.pass; });
        if (held) {
            job.written = true;
            figures.insert(figures.end(), job.figures.begin(), job.figures.end());
            netlists[job.entry->cell] += "\n" + read_file(folder / "fit" / (job.model + ".sp"));
            continue;
        }
        // A model that misses stands on the pending list by name, with its measured errors
        job.listed = check::pending_row_naming(options.pending, kPendingPrefix, job.model);
        figures.push_back(icem::listed_figure(job, options.pending));
    }

    // INTERNAL CURRENT DE-EMBEDDED
    DeembedOutput deembedded;
    run_deembedding(setup, options, cache, supply_ac, deembedded, out);
    figures.insert(figures.end(), deembedded.figures.begin(), deembedded.figures.end());

    // FILES
    fs::create_directories(folder);
    std::map<std::string, nlohmann::json> documents;
    for (const auto& entry : setup.sample.icem)
        documents[entry.cell] = {{"cell", entry.cell},
                                 {"written_by", "ixems icem --sample " + options.sample},
                                 {"limit_pct", check::kSupplyLimitPct},
                                 {"pairs", nlohmann::json::array()}};
    for (const icem::PairJob& job : jobs) {
        const std::string model_file = (folder / (job.entry->cell + ".sp")).string();
        documents[job.entry->cell]["pairs"].push_back(icem::job_json(job, model_file));
        if (job.problem.empty())
            write_checked(folder / (job.model + ".svg"), icem::plot_of(job));
    }
    for (const auto& [cell, document] : documents) {
        std::string netlist = "* ICEM supply-network model of " + cell + ", written by ixems icem --sample " +
                              options.sample + "\n* Each subcircuit is the series R, L and C of one supply pair through " +
                              "its package leads, in one driver state at one corner\n";
        netlist += netlists.count(cell) ? netlists.at(cell)
                                        : "* No supply pair's model held within 10% of its transistor sweep; " + cell +
                                              ".json lists each with its errors\n";
        write_checked(folder / (cell + ".sp"), netlist);
        write_checked(folder / (cell + ".json"), document.dump(1) + "\n");
    }
    // Each sample has files of its own, named by its stem, so that two samples can share the folder
    const std::string stem = fs::path(options.sample).stem().string();
    if (!setup.sample.deembedding.empty())
        write_checked(folder / (stem + ".deembedding.json"), deembedded.document.dump(1) + "\n");
    write_checked(folder / (stem + ".md"), icem::report_text(jobs, network_figures, options.sample) + deembedded.report);
    out << "wrote " << (folder / (stem + ".md")).string() << "\n";
    return check::report_figures(figures, (folder / (stem + ".figures.json")).string(), "icem", out) == 0 ? 0 : 1;
}

}  // namespace ixems::flow
