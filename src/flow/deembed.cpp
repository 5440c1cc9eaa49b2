#include "flow/deembed.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "check/icem.hpp"
#include "config/error.hpp"
#include "deck/template.hpp"
#include "flow/ibis.hpp"
#include "flow/icem.hpp"
#include "icem/deembed.hpp"
#include "icem/network.hpp"
#include "icem/rlc_fit.hpp"
#include "report/svg_plot.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kDataRamp = 0.1e-9;       // s, each edge of the square wave
constexpr double kSourceDeckNs = 0.1;      // an ideal source and six elements
constexpr double kSweepTop = 4.0;          // Z1 and Z2 are swept from 1 MHz to this many times the bandwidth

std::string general(double value) { return icem::text_of(value, 4); }

std::size_t sample_count(const config::SampleDeembedding& entry)
{
    return static_cast<std::size_t>(std::lround(bank_timing(entry).stop / entry.step)) + 1;
}

const config::SampleNetwork& network_named(const config::Sample& sample, const std::string& name)
{
    for (const auto& network : sample.networks)
        if (network.name == name)
            return network;
    throw InputError(sample.path + ": no [[network]] named " + name);
}

// The bank's instances and sources: every pad's VDDIO pin on the probe's node, PAD and the open pins of
// each pad on nodes of its own, every other pin shared
std::string bank_text(const config::SampleDeembedding& entry, const CellContext& context)
{
    const config::Cell& cell = *context.cell;
    std::map<std::string, int> levels = cell.levels(entry.mode);
    levels.erase(entry.data);
    const PinSources sources = pin_sources(context, levels, {entry.pad, entry.data});
    supply_of(context, entry.supply);   // the bank's own supply must be one of the cell's
    std::ostringstream text;
    text << "* SUPPLIES BUT THE BANK'S OWN\n";
    for (const auto& supply : cell.supplies) {
        if (supply.pin == entry.supply)
            continue;
        text << "v" << node_name(supply.pin) << " " << node_name(supply.pin) << " 0 "
             << spice_number(config::rail_voltage(supply.rail, *context.corner)) << "\n";
    }
    const double high = pin_voltage(context, entry.data);
    const double width = 0.5 * entry.period - kDataRamp;
    text << "\n* STATIC PINS\n"
         << sources.statics << "\n* POWER-UP\n"
         << sources.power_up << "\n* DATA INPUT, A SQUARE WAVE\n"
         << "v" << node_name(entry.data) << " " << node_name(entry.data) << " 0 pulse(0 " << spice_number(high) << " "
         << spice_number(bank_timing(entry).first_edge) << " " << spice_number(kDataRamp) << " "
         << spice_number(kDataRamp) << " " << spice_number(width) << " " << spice_number(entry.period) << ")\n"
         << "\n* THE PADS\n";
    for (int k = 1; k <= entry.pads; ++k) {
        const std::string own = "_" + std::to_string(k);
        text << "xpad" << k;
        for (const std::string& port : context.ports) {
            const bool supply = std::any_of(cell.supplies.begin(), cell.supplies.end(),
                                            [&](const config::Supply& s) { return s.pin == port; });
            const bool powered = std::find(cell.power_up.begin(), cell.power_up.end(), port) != cell.power_up.end();
            if (port == entry.supply)
                text << " internal";
            else if (port == entry.pad)
                text << " " << node_name(port) << own;
            else if (supply || powered || port == entry.data || levels.count(port))
                text << " " << node_name(port);
            else
                text << " " << node_name(port) << own;
        }
        text << " " << cell.name << "\n"
             << "cload" << k << " " << node_name(entry.pad) << own << " 0 " << spice_number(entry.load) << "\n";
    }
    return text.str();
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

nlohmann::json fit_json(const icem::RlcFit& fit)
{
    return {{"form", icem::form_name(fit.form)}, {"r_ohm", fit.r}, {"l_h", fit.l}, {"c_f", fit.c}};
}

std::string fit_text(const icem::RlcFit& fit)
{
    std::string text = general(fit.r) + " ohm";
    if (fit.form != icem::Form::series_rc)
        text += ", " + general(fit.l * 1e9) + " nH";
    if (fit.form != icem::Form::series_rl)
        text += ", " + general(fit.c * 1e12) + " pF";
    return text + " (" + icem::form_name(fit.form) + ")";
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

}  // namespace

// BANK DECK

BankTiming bank_timing(const config::SampleDeembedding& entry)
{
    BankTiming timing;
    timing.settled = timing.first_edge + entry.period;
    timing.stop = timing.first_edge + entry.periods * entry.period;
    return timing;
}

deck::Deck bank_deck(const std::string& bank_switch, const config::SampleDeembedding& entry, const CellContext* context,
                     const std::string& z1_file, const std::string& z2_file, double rm, const std::string& name)
{
    const BankTiming timing = bank_timing(entry);
    std::map<std::string, std::string> values{
        {"title", "bank switching " + name + ", Rm " + spice_number(rm) + " ohm"},
        {"rm", spice_number(rm)},
        {"z1_file", z1_file},
        {"z1", entry.z1},
        {"z2_file", z2_file},
        {"z2", entry.z2},
        {"step", spice_number(entry.step)},
        {"stop", spice_number(timing.stop)},
        {"from", spice_number(timing.first_edge)},
    };
    deck::Deck deck;
    if (entry.is_bank()) {
        if (!context)
            throw InputError("bank " + entry.name + " needs its cell's context");
        values["models"] = ".lib " + context->corners->model_file + " " + context->corner->section + "\n.include " +
                           context->netlist_path;
        values["temp"] = spice_number(context->corner->temp_c);
        values["supply_voltage"] =
            spice_number(config::rail_voltage(supply_of(*context, entry.supply).rail, *context->corner));
        values["bank"] = bank_text(entry, *context);
        deck.cost_ns = entry.pads * deck::transient_cost_ns({timing.stop * 1e9});
    } else {
        values["models"] = "";
        values["temp"] = "25";
        values["supply_voltage"] = "3.3";
        values["bank"] = "iload internal 0 pulse(0 " + spice_number(entry.source_peak) + " " +
                         spice_number(timing.first_edge) + " " + spice_number(entry.source_edge) + " " +
                         spice_number(entry.source_edge) + " " + spice_number(entry.source_width) + " " +
                         spice_number(entry.period) + ")\n";
        deck.cost_ns = kSourceDeckNs;
    }
    deck.name = name;
    deck.text = deck::fill(bank_switch, values, "decks/bank_switch.sp");
    deck.expects = {"iext_max", "iext_min", "samples"};
    for (std::size_t k = 0; k < sample_count(entry); ++k)
        for (const char* what : {"t_", "iext_", "iint_"})
            deck.expects.push_back(what + std::to_string(k));
    return deck;
}

BankSamples read_bank(const config::SampleDeembedding& entry, const std::map<std::string, double>& values)
{
    const std::size_t planned = sample_count(entry);
    auto value = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw InputError("bank result lacks " + name);
        return found->second;
    };
    if (value("samples") != static_cast<double>(planned))
        throw InputError("bank result holds " + spice_number(value("samples")) + " samples where " +
                         std::to_string(planned) + " were planned");
    BankSamples samples;
    for (std::size_t k = 0; k < planned; ++k) {
        samples.times.push_back(value("t_" + std::to_string(k)));
        samples.external.push_back(value("iext_" + std::to_string(k)));
        samples.internal.push_back(value("iint_" + std::to_string(k)));
    }
    samples.external_peak = std::max(std::fabs(value("iext_max")), std::fabs(value("iext_min")));
    return samples;
}

// DE-EMBEDDING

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
                subckt_ac_deck(supply_ac, z1_file, z1.name, span, "deembed_" + entry.name + "_z1"),
                subckt_ac_deck(supply_ac, z2_file, z2.name, span, "deembed_" + entry.name + "_z2")};
            const auto swept = run_longest_first(sweeps, options, cache, "de-embedding " + entry.name + ": Z1 and Z2", out);
            for (std::size_t k = 0; k < sweeps.size(); ++k)
                if (!swept[k].ok)
                    throw InputError(sweeps[k].name + " failed: " + swept[k].message);
            const icem::RlcFit z1_fit = fitted(read_ac(span, swept[0].values), icem::Form::series_rl, "Z1");
            const icem::ZSweep z2_sweep = read_ac(span, swept[1].values);
            icem::RlcFit z2_fit = fitted(z2_sweep, icem::Form::series_rc, "Z2");
            if (z2_fit.inductive.count >= icem::FitRules{}.least_points)
                z2_fit = fitted(z2_sweep, icem::Form::series_rlc, "Z2");
            document["z1"] = fit_json(z1_fit);
            document["z2"] = fit_json(z2_fit);

            // SENSE RESISTOR
            std::vector<double> peaks{entry.source_peak};
            const CellContext* context = nullptr;
            CellContext bank_context;
            if (entry.is_bank()) {
                peaks = vt_vddio_peaks(setup, options, ibis_entry(entry), entry.corner, cache, out);
                bank_context = context_for(setup, options, entry.cell, entry.corner);
                context = &bank_context;
            }
            double rm = icem::first_rm(peaks, entry.is_bank() ? entry.pads : 1);
            document["one_pad_peaks_a"] = peaks;

            // BANK RUNS, UNTIL THE DROP OVER RM HOLDS
            BankSamples samples;
            nlohmann::json runs = nlohmann::json::array();
            for (int run = 1;; ++run) {
                const deck::Deck deck =
                    bank_deck(bank_switch, entry, context, z1_file, z2_file, rm, "deembed_" + entry.name + "_run" + std::to_string(run));
                const auto outcome = run_longest_first({deck}, options, cache, "de-embedding " + entry.name + ": bank run " +
                                                                                   std::to_string(run), out);
                if (!outcome[0].ok)
                    throw InputError(deck.name + " failed: " + outcome[0].message);
                samples = read_bank(entry, outcome[0].values);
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
            const BankTiming timing = bank_timing(entry);
            const icem::Window external =
                icem::last_periods(samples.times, samples.external, timing.settled, entry.period, entry.step);
            const icem::Window internal =
                icem::last_periods(samples.times, samples.internal, timing.settled, entry.period, entry.step);
            auto transfer = [&](double f) {
                return icem::kz(rm, icem::impedance(z1_fit, f), icem::admittance(z2_fit, f));
            };
            const std::vector<double> deembedded = icem::deembed(external.values, entry.step, entry.bandwidth, transfer);
            const std::vector<double> probe = icem::band_limited(internal.values, entry.step, entry.bandwidth);
            const icem::CurrentError error = icem::current_error(deembedded, probe);

            std::ostringstream detail;
            detail << "of the probe's peak " << general(1e3 * error.probe_peak) << " mA, at "
                   << general(1e9 * (external.start + error.at * entry.step)) << " ns, within " << general(entry.bandwidth / 1e9)
                   << " GHz; Rm " << general(rm) << " ohm after " << runs.size() << " bank run"
                   << (runs.size() == 1 ? "" : "s") << "; external peak " << general(1e3 * icem::peak_magnitude(external.values))
                   << " mA, internal peak " << general(1e3 * icem::peak_magnitude(internal.values)) << " mA";
            const check::Figure figure = check::deembedding_figure(label, error.worst, detail.str());

            document["window"] = {{"start_s", external.start}, {"periods", external.periods}, {"period_s", entry.period}};
            document["worst_error_pct"] = figure.value;
            document["worst_at_s"] = external.start + error.at * entry.step;
            document["internal_peak_a"] = icem::peak_magnitude(internal.values);
            document["internal_peak_band_limited_a"] = error.probe_peak;
            document["external_peak_a"] = icem::peak_magnitude(external.values);
            document["probe_a"] = probe;
            document["deembedded_a"] = deembedded;
            document["external_a"] = external.values;

            // PLOT AND REPORT
            report::Series probed{"Iint probed (band-limited)", "#1f77b4", {}, {}, false};
            report::Series recovered{"Iint de-embedded from Iext", "#d62728", {}, {}, true};
            report::Series outside{"Iext", "#7f7f7f", {}, {}, false};
            for (std::size_t k = 0; k < probe.size(); ++k) {
                const double t = 1e9 * (external.start + k * entry.step);
                for (auto* series : {&probed, &recovered, &outside})
                    series->x.push_back(t);
                probed.y.push_back(1e3 * probe[k]);
                recovered.y.push_back(1e3 * deembedded[k]);
                outside.y.push_back(1e3 * external.values[k]);
            }
            fs::create_directories(folder);
            const bool finite = std::all_of(deembedded.begin(), deembedded.end(), [](double v) { return std::isfinite(v); });
            if (finite)
                write_checked(folder / ("deembedding_" + entry.name + ".svg"),
                              report::svg_plot("de-embedding " + entry.name + ": Iint against the probe",
                                               {"time (ns)", false}, {{{"current (mA)", false}, {probed, recovered, outside}}}));
            std::ostringstream report;
            report << "\n## De-embedding " << entry.name << "\n\n"
                   << "| quantity | value |\n| --- | --- |\n"
                   << "| source | "
                   << (entry.is_bank() ? std::to_string(entry.pads) + " x " + entry.cell + " in " + entry.mode + " at " +
                                             entry.corner + ", each PAD into " + general(entry.load * 1e12) + " pF"
                                       : "an ideal trapezoid of " + general(entry.source_peak * 1e3) + " mA")
                   << ", period " << general(entry.period * 1e9) << " ns |\n"
                   << "| Z1 fitted | " << fit_text(z1_fit) << " |\n"
                   << "| Z2 fitted | " << fit_text(z2_fit) << " |\n"
                   << "| Rm | " << general(rm) << " ohm after " << runs.size() << " bank run" << (runs.size() == 1 ? "" : "s")
                   << " (drop " << general(1e3 * runs.back()["drop_v"].get<double>()) << " mV, limit 100 mV) |\n"
                   << "| window | " << external.periods << " periods from " << general(external.start * 1e9) << " ns, "
                   << general(entry.step * 1e12) << " ps steps |\n"
                   << "| bandwidth | " << general(entry.bandwidth / 1e9) << " GHz |\n"
                   << "| internal peak | " << general(1e3 * icem::peak_magnitude(internal.values)) << " mA ("
                   << general(1e3 * error.probe_peak) << " mA within the bandwidth) |\n"
                   << "| external peak | " << general(1e3 * icem::peak_magnitude(external.values)) << " mA |\n"
                   << "| worst Iint error | " << general(figure.value) << "% of the peak (limit 5%) at "
                   << general(1e9 * (external.start + error.at * entry.step)) << " ns |\n\n"
                   << (finite ? "![Iint of " + entry.name + "](deembedding_" + entry.name + ".svg)\n"
                              : std::string("No plot: the de-embedded current is not finite.\n"));
            output.report += report.str();
            output.figures.push_back(figure);
        } catch (const InputError& error) {
            output.figures.push_back(check::unmeasured(label, check::kDeembedLimitPct, error.what()));
            document["problem"] = error.what();
            output.report += "\n## De-embedding " + entry.name + "\n\nNo result: " + std::string(error.what()) + "\n";
        }
        output.document.push_back(document);
    }
}

}  // namespace ixems::flow
