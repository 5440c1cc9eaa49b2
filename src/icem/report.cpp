#include "icem/report.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "check/icem.hpp"
#include "report/svg_plot.hpp"

namespace ixems::icem {

namespace {

nlohmann::json band_json(const Band& band)
{
    return {{"points", band.count}, {"f_low_hz", band.f_low}, {"f_high_hz", band.f_high}};
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

std::string general(double value) { return text_of(value, 4); }

std::string fit_text(const RlcFit& fit)
{
    std::string text = general(fit.r) + " ohm";
    if (fit.form != Form::series_rc)
        text += ", " + general(fit.l * 1e9) + " nH";
    if (fit.form != Form::series_rl)
        text += ", " + general(fit.c * 1e12) + " pF";
    return text + " (" + form_name(fit.form) + ")";
}

}  // namespace

// SUPPLY PAIRS

std::string pair_class(const PairJob& job) { return job.supply + "/" + job.ground + ", " + job.state->name; }

check::Subject pair_subject(const PairJob& job) { return {"icem", job.corner, job.entry->cell, pair_class(job), ""}; }

check::Figure listed_figure(const PairJob& job, const std::string& pending_path)
{
    check::Figure listed;
    listed.name = job.label + "/listed";
    listed.unit = "rows missing";
    listed.value = job.listed.empty() ? 1 : 0;
    listed.pass = !job.listed.empty();
    std::ostringstream detail;
    detail << "left out of the model netlist:";
    for (const auto& figure : job.figures) {
        detail << " " << figure.name.substr(job.label.size() + 1) << " " << general(figure.value) << " % (limit "
               << general(figure.limit) << " %) " << figure.detail << ";";
        listed.points.insert(listed.points.end(), figure.points.begin(), figure.points.end());
    }
    detail << " " << (job.listed.empty() ? "no row of " + pending_path + " names " + job.model
                                         : "listed as " + job.listed + " in " + pending_path);
    listed.detail = detail.str();
    listed.subject = pair_subject(job);
    return listed;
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
        measured_phase.y.push_back(phase_deg(job.sweep[k].z));
        model_phase.y.push_back(phase_deg(job.fitted[k].z));
    }
    return report::svg_plot(job.model + ": Z(f) of " + job.supply + " to " + job.ground + ", " + job.state->name,
                            {"frequency (Hz)", true},
                            {{{"|Z| (ohm)", true}, {measured, model}}, {{"phase (degrees)", false}, {measured_phase, model_phase}}});
}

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
                 << fixed(phase_deg(job.sweep[k].z), 2) << " | " << general(std::abs(job.fitted[k].z)) << " | "
                 << fixed(phase_deg(job.fitted[k].z), 2) << " | " << fixed(100 * points[k].complex_error, 2)
                 << " | " << fixed(100 * points[k].magnitude_error, 2) << " |\n";
    }
    return text.str();
}

// DE-EMBEDDING

nlohmann::json fit_json(const RlcFit& fit)
{
    return {{"form", form_name(fit.form)}, {"r_ohm", fit.r}, {"l_h", fit.l}, {"c_f", fit.c}};
}

DeembeddingReport deembedding_report(const std::string& label, const config::SampleDeembedding& entry,
                                     const RlcFit& z1_fit, const RlcFit& z2_fit, double rm, const nlohmann::json& runs,
                                     const BankDeembedding& result, nlohmann::json& document)
{
    const Window& external = result.external;
    const Window& internal = result.internal;
    const CurrentError& error = result.error;
    const std::vector<double>& deembedded = result.deembedded;
    const std::vector<double>& probe = result.probe;
    DeembeddingReport made;

    std::ostringstream detail;
    detail << "of the probe's peak " << general(1e3 * error.probe_peak) << " mA, at "
           << general(1e9 * (external.start + error.at * entry.step)) << " ns, within " << general(entry.bandwidth / 1e9)
           << " GHz; Rm " << general(rm) << " ohm after " << runs.size() << " bank run"
           << (runs.size() == 1 ? "" : "s") << "; external peak " << general(1e3 * peak_magnitude(external.values))
           << " mA, internal peak " << general(1e3 * peak_magnitude(internal.values)) << " mA";
    std::vector<double> times_ns;
    for (std::size_t k = 0; k < probe.size(); ++k)
        times_ns.push_back(1e9 * (external.start + k * entry.step));
    made.figure = check::deembedding_figure(label, error.worst, detail.str(), deembedded, probe, error.probe_peak, times_ns);
    made.figure.subject.model = "icem";
    made.figure.subject.corner = entry.is_bank() ? entry.corner : "";
    made.figure.subject.item = entry.name;

    document["window"] = {{"start_s", external.start}, {"periods", external.periods}, {"period_s", entry.period}};
    document["worst_error_pct"] = made.figure.value;
    document["worst_at_s"] = external.start + error.at * entry.step;
    document["internal_peak_a"] = peak_magnitude(internal.values);
    document["internal_peak_band_limited_a"] = error.probe_peak;
    document["external_peak_a"] = peak_magnitude(external.values);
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
    const bool finite = std::all_of(deembedded.begin(), deembedded.end(), [](double v) { return std::isfinite(v); });
    if (finite)
        made.plot = report::svg_plot("de-embedding " + entry.name + ": Iint against the probe", {"time (ns)", false},
                                     {{{"current (mA)", false}, {probed, recovered, outside}}});
    std::ostringstream text;
    text << "\n## De-embedding " << entry.name << "\n\n"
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
         << "| internal peak | " << general(1e3 * peak_magnitude(internal.values)) << " mA ("
         << general(1e3 * error.probe_peak) << " mA within the bandwidth) |\n"
         << "| external peak | " << general(1e3 * peak_magnitude(external.values)) << " mA |\n"
         << "| worst Iint error | " << general(made.figure.value) << "% of the peak (limit 5%) at "
         << general(1e9 * (external.start + error.at * entry.step)) << " ns |\n\n"
         << (finite ? "![Iint of " + entry.name + "](deembedding_" + entry.name + ".svg)\n"
                    : std::string("No plot: the de-embedded current is not finite.\n"));
    made.report = text.str();
    return made;
}

}  // namespace ixems::icem
