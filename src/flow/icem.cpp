#include "flow/icem.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "check/icem.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "flow/deembed.hpp"
#include "flow/ibis_decks.hpp"
#include "netlist/spice_text.hpp"
#include "report/svg_plot.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kPairAcNs = 10.0;       // one operating point and AC sweep of the extraction
constexpr double kNetworkAcNs = 0.1;     // of a subcircuit of three elements
constexpr const char* kPendingPrefix = "ixems:icem:";

using netlist::lower;

std::map<std::string, std::string> sweep_values(const icem::SweepSpan& span, const std::string& title)
{
    icem::point_count(span);
    return {{"title", title},
            {"per_decade", std::to_string(span.per_decade)},
            {"f_start", spice_number(span.f_start)},
            {"f_stop", spice_number(span.f_stop)}};
}

std::vector<std::string> sweep_expects(const icem::SweepSpan& span)
{
    std::vector<std::string> expects{"points"};
    for (std::size_t k = 0; k < icem::point_count(span); ++k)
        for (const char* what : {"f_", "zre_", "zim_"})
            expects.push_back(what + std::to_string(k));
    return expects;
}

std::string lead(const config::Supply& supply, const std::string& from, const std::string& to)
{
    const std::string pin = node_name(supply.pin);
    return "rlead_" + pin + " " + from + " lead_" + pin + " " + spice_number(supply.r_pkg_ohm) + "\n" + "llead_" + pin +
           " lead_" + pin + " " + to + " " + spice_number(supply.l_pkg_nh * 1e-9) + "\n";
}

}  // namespace

// SUPPLY AC DECKS

const config::Supply& supply_of(const CellContext& context, const std::string& pin)
{
    for (const auto& supply : context.cell->supplies)
        if (supply.pin == pin)
            return supply;
    throw InputError(at_line(context.cells_path, context.cell->line) + context.cell->name + " has no supply pin " + pin);
}

deck::Deck subckt_ac_deck(const std::string& supply_ac, const std::string& file, const std::string& subckt,
                          const icem::SweepSpan& span, const std::string& name)
{
    auto values = sweep_values(span, "supply impedance of " + subckt + " from " + file);
    values["models"] = "";
    values["temp"] = "25";
    values["options"] = "";
    values["bias"] = "0";
    values["network"] = ".include " + file + "\nxnetwork board 0 " + subckt + "\n";
    values["saved"] = "";
    values["op_measures"] = "";
    deck::Deck deck;
    deck.name = name;
    deck.text = deck::fill(supply_ac, values, "decks/supply_ac.sp");
    deck.cost_ns = kNetworkAcNs;
    deck.expects = sweep_expects(span);
    return deck;
}

deck::Deck pair_ac_deck(const std::string& supply_ac, const CellContext& context, const std::map<std::string, int>& levels,
                        const std::string& pad, const std::string& supply, const std::string& ground,
                        const ibis::LatchLevels& latches, const icem::SweepSpan& span, const std::string& name)
{
    const config::Supply& high = supply_of(context, supply);
    const config::Supply& low = supply_of(context, ground);
    if (low.rail != "ground")
        throw InputError(at_line(context.cells_path, context.cell->line) + "the return " + ground + " of " + supply +
                         " is no ground supply");
    for (const auto& each : context.cell->supplies)
        if (!(each.r_pkg_ohm > 0) || !(each.l_pkg_nh > 0))
            throw InputError(at_line(context.cells_path, context.cell->line) + "supply " + each.pin + " of " +
                             context.cell->name + " has no package lead (r_pkg_ohm and l_pkg_nh), which its ICEM sweep needs");

    auto values = sweep_values(span, "supply impedance " + name);
    values["models"] = ".lib " + context.corners->model_file + " " + context.corner->section + "\n.include " +
                       context.netlist_path;
    values["temp"] = spice_number(context.corner->temp_c);
    // A 1 Gohm shunt at every node lets the operating point converge with PAD left open
    values["options"] = ".option rshunt=1e9\n";
    values["bias"] = spice_number(config::rail_voltage(high.rail, *context.corner));

    std::ostringstream network;
    network << "* LEADS OF THE PAIR\n" << lead(high, "board", node_name(high.pin)) << lead(low, "0", node_name(low.pin))
            << "\n* EVERY OTHER SUPPLY AT ITS RAIL THROUGH ITS OWN LEAD\n";
    for (const auto& each : context.cell->supplies) {
        if (each.pin == supply || each.pin == ground)
            continue;
        const std::string pin = node_name(each.pin);
        network << "v" << pin << " board_" << pin << " 0 " << spice_number(config::rail_voltage(each.rail, *context.corner))
                << "\n"
                << lead(each, "board_" + pin, pin);
    }
    network << "\n* STATIC PINS\n"
            << static_text(context, levels, {pad}) << "\n* LATCHES AS THE POWER-UP LEFT THEM\n"
            << nodeset_text(latches) << "\nxdut " << port_nodes(context) << " " << context.cell->name
            << "\n";
    values["network"] = network.str();

    deck::Deck deck;
    values["saved"] = saved_latches(latches);
    values["op_measures"] = latch_op_measures(latches, deck.expects);
    deck.name = name;
    deck.text = deck::fill(supply_ac, values, "decks/supply_ac.sp");
    deck.cost_ns = kPairAcNs;
    const auto sweep = sweep_expects(span);
    deck.expects.insert(deck.expects.end(), sweep.begin(), sweep.end());
    return deck;
}

icem::ZSweep read_ac(const icem::SweepSpan& span, const std::map<std::string, double>& values)
{
    const std::size_t planned = icem::point_count(span);
    const auto points = values.find("points");
    if (points == values.end())
        throw InputError("AC result lacks its point count");
    if (points->second != static_cast<double>(planned))
        throw InputError("AC result holds " + spice_number(points->second) + " points where " +
                         std::to_string(planned) + " were planned");
    return icem::read_sweep(values, planned);
}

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

namespace {

// One supply pair of a cell at one corner and driver state
struct PairJob {
    const config::SampleIcem* entry = nullptr;
    std::string corner, supply, ground;
    const config::IcemState* state = nullptr;
    CellContext context;
    std::map<std::string, int> levels;
    icem::SweepSpan span;
    std::string model, label;
    // Results
    std::string problem;
    icem::ZSweep sweep, fitted;
    icem::RlcFit fit;
    icem::Comparison comparison;
    std::vector<check::Figure> figures;
    bool written = false;
    std::string listed;          // the pending row that names a model left out
};

nlohmann::json band_json(const icem::Band& band)
{
    return {{"points", band.count}, {"f_low_hz", band.f_low}, {"f_high_hz", band.f_high}};
}

nlohmann::json job_json(const PairJob& job, const std::string& model_file)
{
    nlohmann::json entry = {{"model", job.model},
                            {"cell", job.entry->cell},
                            {"corner", job.corner},
                            {"supply", job.supply},
                            {"return", job.ground},
                            {"state", job.state->name},
                            {"mode", job.state->mode},
                            {"sweep", {{"f_start_hz", job.span.f_start},
                                       {"f_stop_hz", job.span.f_stop},
                                       {"per_decade", job.span.per_decade}}},
                            {"written", job.written}};
    if (!job.problem.empty()) {
        entry["problem"] = job.problem;
        return entry;
    }
    entry["file"] = job.written ? model_file : "";
    entry["r_ohm"] = job.fit.r;
    entry["l_h"] = job.fit.l;
    entry["c_f"] = job.fit.c;
    entry["capacitive_band"] = band_json(job.fit.capacitive);
    entry["inductive_band"] = band_json(job.fit.inductive);
    entry["resistive_minimum_hz"] = job.fit.f_minimum;
    const auto& points = job.comparison.points;
    entry["worst_complex_pct"] = 100 * points.at(job.comparison.worst_complex).complex_error;
    entry["worst_complex_at_hz"] = points.at(job.comparison.worst_complex).f;
    entry["worst_magnitude_pct"] = 100 * points.at(job.comparison.worst_magnitude).magnitude_error;
    entry["worst_magnitude_at_hz"] = points.at(job.comparison.worst_magnitude).f;
    entry["worst_phase_deg"] = points.at(job.comparison.worst_phase).phase_difference;
    entry["worst_phase_at_hz"] = points.at(job.comparison.worst_phase).f;
    if (!job.listed.empty())
        entry["pending_row"] = job.listed;
    nlohmann::json list = nlohmann::json::array();
    for (std::size_t k = 0; k < points.size(); ++k)
        list.push_back({{"f_hz", points[k].f},
                        {"z_re", job.sweep[k].z.real()},
                        {"z_im", job.sweep[k].z.imag()},
                        {"model_re", job.fitted[k].z.real()},
                        {"model_im", job.fitted[k].z.imag()},
                        {"complex_pct", 100 * points[k].complex_error},
                        {"magnitude_pct", 100 * points[k].magnitude_error},
                        {"phase_deg", points[k].phase_difference}});
    entry["points"] = list;
    return entry;
}

std::string plot_of(const PairJob& job)
{
    report::Series measured{"transistor netlist (ngspice)", "#1f77b4", {}, {}, false};
    report::Series model{"series R, L and C as written", "#d62728", {}, {}, true};
    report::Series measured_phase = measured, model_phase = model;
    for (std::size_t k = 0; k < job.sweep.size(); ++k) {
        const double f = job.sweep[k].f;
        for (auto* series : {&measured, &measured_phase, &model, &model_phase})
            series->x.push_back(f);
        measured.y.push_back(std::abs(job.sweep[k].z));
        model.y.push_back(std::abs(job.fitted[k].z));
        measured_phase.y.push_back(icem::phase_deg(job.sweep[k].z));
        model_phase.y.push_back(icem::phase_deg(job.fitted[k].z));
    }
    return report::svg_plot(job.model + ": Z(f) of " + job.supply + " to " + job.ground + ", " + job.state->name,
                            {"frequency (Hz)", true},
                            {{{"|Z| (ohm)", true}, {measured, model}}, {{"phase (degrees)", false}, {measured_phase, model_phase}}});
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

std::string general(double value) { return icem::text_of(value, 4); }

std::string report_text(const std::vector<PairJob>& jobs, const std::vector<check::Figure>& network_figures,
                        const std::string& sample)
{
    std::ostringstream text;
    text << "# ICEM model\n\nWritten by ixems icem --sample " << sample << ".\n";
    if (!jobs.empty())
        text << "\nEach supply pair is swept with 1 A of AC current at the board side of the supply's package lead, "
             << "with the return's lead to ground and every other supply at its rail through its own lead, so that the "
             << "return paths are those of a package. PAD is left open. The series R, L and C fitted from the three "
             << "bands is written as a subcircuit, swept by ngspice from its file and compared with the transistor sweep "
             << "at every point (limit 10% in complex impedance and in magnitude). A model that misses is left out of "
             << "the written netlist and stands on signoff/pending.\n";
    if (!network_figures.empty()) {
        text << "\n## Networks fitted back\n\n| figure | error (%) | limit (%) | result | values |\n"
             << "| --- | --- | --- | --- | --- |\n";
        for (const auto& figure : network_figures)
            text << "| " << figure.name << " | " << general(figure.value) << " | " << general(figure.limit) << " | "
                 << (figure.pass ? "PASS" : "FAIL") << " | " << figure.detail << " |\n";
    }
    for (const PairJob& job : jobs) {
        text << "\n## " << job.model << "\n\n";
        if (!job.problem.empty()) {
            text << "No model: " << job.problem << "\n";
            continue;
        }
        const auto& points = job.comparison.points;
        const auto& complex = points.at(job.comparison.worst_complex);
        const auto& magnitude = points.at(job.comparison.worst_magnitude);
        const auto& phase = points.at(job.comparison.worst_phase);
        text << (job.written ? "Written into the model netlist.\n\n"
                             : "Left out of the model netlist (" + (job.listed.empty() ? std::string("not listed")
                                                                                       : "listed as " + job.listed) +
                                   ").\n\n")
             << "| quantity | value |\n| --- | --- |\n"
             << "| R | " << general(job.fit.r) << " ohm, the real part at the resistive minimum, "
             << general(job.fit.f_minimum / 1e9) << " GHz |\n"
             << "| L | " << general(job.fit.l * 1e9) << " nH, inductive band " << general(job.fit.inductive.f_low / 1e9)
             << " to " << general(job.fit.inductive.f_high / 1e9) << " GHz (" << job.fit.inductive.count << " points) |\n"
             << "| C | " << general(job.fit.c * 1e12) << " pF, capacitive band " << general(job.fit.capacitive.f_low / 1e6)
             << " to " << general(job.fit.capacitive.f_high / 1e6) << " MHz (" << job.fit.capacitive.count << " points) |\n"
             << "| sweep | " << general(job.span.f_start / 1e6) << " MHz to " << general(job.span.f_stop / 1e9) << " GHz, "
             << job.span.per_decade << " points a decade |\n"
             << "| worst complex error | " << fixed(100 * complex.complex_error, 2) << "% at "
             << general(complex.f / 1e6) << " MHz |\n"
             << "| worst magnitude error | " << fixed(100 * magnitude.magnitude_error, 2) << "% at "
             << general(magnitude.f / 1e6) << " MHz |\n"
             << "| worst phase difference | " << fixed(phase.phase_difference, 2) << " degrees at "
             << general(phase.f / 1e6) << " MHz |\n\n"
             << "![Z(f) of " << job.model << "](" << job.model << ".svg)\n\n"
             << "| f (MHz) | Z (ohm) | phase (degrees) | model Z (ohm) | model phase | complex error (%) | magnitude error (%) |\n"
             << "| --- | --- | --- | --- | --- | --- | --- |\n";
        for (std::size_t k = 0; k < points.size(); ++k)
            text << "| " << general(points[k].f / 1e6) << " | " << general(std::abs(job.sweep[k].z)) << " | "
                 << fixed(icem::phase_deg(job.sweep[k].z), 2) << " | " << general(std::abs(job.fitted[k].z)) << " | "
                 << fixed(icem::phase_deg(job.fitted[k].z), 2) << " | " << fixed(100 * points[k].complex_error, 2)
                 << " | " << fixed(100 * points[k].magnitude_error, 2) << " |\n";
    }
    return text.str();
}

// The outcome's values, or the reason the deck gave none
bool usable(const engine::Outcome& outcome, const std::string& deck, std::string& problem)
{
    if (outcome.ok)
        return true;
    problem = deck + " failed: " + outcome.message;
    return false;
}


}  // namespace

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
        network_decks.push_back(subckt_ac_deck(supply_ac, fs::absolute(network.file).string(), network.name,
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
            const icem::RlcFit fit = icem::fit_rlc(read_ac(spans[k], network_runs[k].values), rules);
            const auto each = check::network_figures(label, swept[k]->r, swept[k]->l, swept[k]->c, fit);
            network_figures.insert(network_figures.end(), each.begin(), each.end());
        } catch (const InputError& error) {
            network_figures.push_back(check::unmeasured(label + "/fit", check::kNetworkLimitPct, error.what()));
        }
    }
    figures = network_figures;

    // SUPPLY PAIRS: POWER-UP RECORDS
    IbisDecks ibis_decks;
    ibis_decks.power_up = deck::read_template((fs::path(options.decks) / "power_up.sp").string());
    std::vector<PairJob> jobs;
    std::map<std::string, deck::Deck> power_ups;   // by name, one for each corner and state of a cell
    for (const auto& entry : setup.sample.icem) {
        const config::Cell& cell = setup.cells.cell(entry.cell);
        for (const auto& corner : entry.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            for (const auto& state : entry.states) {
                PairJob job;
                job.entry = &entry;
                job.corner = corner;
                job.state = &state;
                job.context = context_for(setup, options, entry.cell, corner);
                job.levels = cell.levels(state.mode);
                job.levels[entry.data] = state.data_level;
                job.span = {entry.f_start, entry.f_stop, entry.per_decade};
                const std::string record = "icem_" + entry.cell + "_" + corner + "_" + state.name + "_power_up";
                if (!power_ups.count(record))
                    power_ups.emplace(record, power_up_deck(ibis_decks, job.context, job.levels, entry.pad, 0.0, record));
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
    std::vector<PairJob*> pair_jobs;
    std::map<std::string, ibis::LatchLevels> latches_of;
    for (PairJob& job : jobs) {
        const std::string record = "icem_" + job.entry->cell + "_" + job.corner + "_" + job.state->name + "_power_up";
        if (!usable(*record_of.at(record), record, job.problem))
            continue;
        try {
            latches_of[job.model] = read_latches(job.context, record_of.at(record)->values);
            pair_decks.push_back(pair_ac_deck(supply_ac, job.context, job.levels, job.entry->pad, job.supply, job.ground,
                                              latches_of[job.model], job.span, job.model + "_sweep"));
            pair_jobs.push_back(&job);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }
    const auto pair_runs = run_longest_first(pair_decks, options, cache, "ICEM supply sweeps", out);

    // SUPPLY PAIRS: FIT, WRITTEN AS A SUBCIRCUIT
    fs::create_directories(folder / "fit");
    std::vector<deck::Deck> model_decks;
    std::vector<PairJob*> model_jobs;
    for (std::size_t k = 0; k < pair_jobs.size(); ++k) {
        PairJob& job = *pair_jobs[k];
        if (!usable(pair_runs[k], pair_decks[k].name, job.problem))
            continue;
        try {
            const auto& values = pair_runs[k].values;
            const ibis::LatchLevels at_op = read_latch_ops(latches_of.at(job.model), values);
            const std::string latch = ibis::latch_problem(latches_of.at(job.model), at_op, at_op, vddio_of(job.context));
            if (!latch.empty())
                throw InputError(latch);
            job.sweep = read_ac(job.span, values);
            job.fit = icem::fit_rlc(job.sweep);
            if (!job.fit.problem.empty())
                throw InputError("three-band fit: " + job.fit.problem);
            const fs::path candidate = fs::absolute(folder / "fit" / (job.model + ".sp"));
            write_checked(candidate, icem::series_rlc_subckt(job.model, lower(job.supply), lower(job.ground), job.fit.r,
                                                             job.fit.l, job.fit.c,
                                                             "series R, L and C of " + job.label + ", written by ixems icem"));
            model_decks.push_back(subckt_ac_deck(supply_ac, candidate.string(), job.model, job.span, job.model + "_model"));
            model_jobs.push_back(&job);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }

    // SUPPLY PAIRS: THE WRITTEN SUBCIRCUIT SWEPT BY NGSPICE AGAINST THE TRANSISTOR SWEEP
    const auto model_runs = run_longest_first(model_decks, options, cache, "ICEM models swept from their files", out);
    for (std::size_t k = 0; k < model_jobs.size(); ++k) {
        PairJob& job = *model_jobs[k];
        if (!usable(model_runs[k], model_decks[k].name, job.problem))
            continue;
        try {
            job.fitted = read_ac(job.span, model_runs[k].values);
            job.comparison = icem::compare(job.sweep, job.fitted);
            job.figures = check::model_figures(job.label, job.comparison);
        } catch (const InputError& error) {
            job.problem = error.what();
        }
    }

    // WRITTEN OR LEFT OUT
    std::map<std::string, std::string> netlists;   // by cell
    for (PairJob& job : jobs) {
        if (!job.problem.empty()) {
            figures.push_back(check::unmeasured(job.label + "/fit", check::kSupplyLimitPct, job.problem));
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
        check::Figure listed;
        listed.name = job.label + "/listed";
        listed.unit = "rows missing";
        listed.value = job.listed.empty() ? 1 : 0;
        listed.pass = !job.listed.empty();
        std::ostringstream detail;
        detail << "left out of the model netlist:";
        for (const auto& figure : job.figures)
            detail << " " << figure.name.substr(job.label.size() + 1) << " " << general(figure.value) << " % (limit "
                   << general(figure.limit) << " %) " << figure.detail << ";";
        detail << " " << (job.listed.empty() ? "no row of " + options.pending + " names " + job.model
                                             : "listed as " + job.listed + " in " + options.pending);
        listed.detail = detail.str();
        figures.push_back(listed);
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
    for (const PairJob& job : jobs) {
        const std::string model_file = (folder / (job.entry->cell + ".sp")).string();
        documents[job.entry->cell]["pairs"].push_back(job_json(job, model_file));
        if (job.problem.empty())
            write_checked(folder / (job.model + ".svg"), plot_of(job));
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
    write_checked(folder / (stem + ".md"), report_text(jobs, network_figures, options.sample) + deembedded.report);
    out << "wrote " << (folder / (stem + ".md")).string() << "\n";
    return check::report_figures(figures, (folder / (stem + ".figures.json")).string(), "icem", out) == 0 ? 0 : 1;
}

}  // namespace ixems::flow
