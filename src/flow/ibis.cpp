#include "flow/ibis.hpp"

#include <algorithm>
#include <array>
#include <filesystem>
#include <map>

#include "check/figure.hpp"
#include "config/error.hpp"
#include "engine/cache.hpp"
#include "engine/journal.hpp"
#include "flow/setup.hpp"
#include "ibis/decks.hpp"
#include "ibis/figures.hpp"
#include "ibis/job.hpp"
#include "ibis/read_back.hpp"
#include "ibis/reader.hpp"
#include "ibis/writer.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

using namespace ixems::ibis;

// One corner's decks of every [[ibis]] entry, into the cache, so that the corners of a model can
// run as processes side by side; a later ixems ibis without --corner writes the file from the cache
int run_ibis_corner(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options.decks);
    std::size_t failures = 0, columns = 0;
    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = ibis_job(setup, options, entry);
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
                for (const auto& d : mine(job.second(decks, {}, {}, {}, {})))
                    engine::journal().not_run(d, std::string("a stage after a failure: ") + error.what());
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

int build_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare_ibis(options, out);
    engine::Cache cache(engine::default_cache_path());
    const IbisDecks decks = read_ibis_decks(options.decks);

    std::vector<check::Figure> figures;
    std::map<std::string, std::vector<ibis::Model>> models_of;   // by file
    std::map<std::string, std::vector<const config::SampleIbis*>> entries_of;
    std::map<std::string, std::vector<std::string>> notes_of;
    std::map<std::string, bool> extrapolated_of;
    std::map<const config::SampleIbis*, std::pair<std::string, ibis::SecondRun>> second_of;   // figure name and run

    for (const auto& entry : setup.sample.ibis) {
        const IbisJob job = ibis_job(setup, options, entry);
        const auto& corners = job.corners;
        const auto& contexts = job.contexts;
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
            for (const auto& d : job.second(decks, {}, {}, {}, {}))
                engine::journal().not_run(d, "a stage after a failure: " + problems.front());
            for (const auto& problem : problems)
                figures.push_back(failed(label + "/power_up", "runs failed", problem));
            out << "left out: " << label << ": a power-up record failed\n";
            continue;
        }
        const std::vector<deck::Deck> second = job.second(decks, at_high, at_low, at_tri, at_input);
        const auto second_run = run_longest_first(second, options, cache, label + " stage 2", out);
        for (std::size_t k = 0; k < second.size(); ++k)
            outcome[second[k].name] = second_run[k];
        second_of[&entry] = {label + "/" + corners[0], second_run_of(job, outcome)};

        // MODEL
        const EntryModel built =
            model_of(job, setup.corners, outcome, at_high, at_low, at_tri, notes_of[entry.file], figures);
        if (!built.model) {
            out << "left out: " << label << ": " << built.left_out << "\n";
            continue;
        }
        if (built.extrapolated)
            extrapolated_of[entry.file] = true;
        models_of[entry.file].push_back(*built.model);
        entries_of[entry.file].push_back(&entry);
    }

    // FILES
    for (const auto& [file_name, models] : models_of) {
        const config::Cell& cell = setup.cells.cell(entries_of[file_name].front()->cell);
        const ibis::File file = file_of(file_name, entries_of[file_name], models, cell, options.sample,
                                        extrapolated_of[file_name], notes_of[file_name]);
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
            auto back = read_back_figures(figure_name, written, entry->model, run);
            check::set_subject(back, "ibis", entry->typ, entry->model);
            figures.insert(figures.end(), back.begin(), back.end());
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
