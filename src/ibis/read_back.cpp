#include "ibis/read_back.hpp"

#include <algorithm>
#include <cmath>

#include "config/error.hpp"
#include "ibis/figures.hpp"
#include "ibis/lookup.hpp"
#include "ibis/readings.hpp"
#include "ibis/rows.hpp"
#include "ibis/waveform.hpp"

namespace ixems::ibis {

namespace {

const Waveform* rising_to_ground(const Model& model)
{
    for (const auto& w : model.waveforms)
        if (w.keyword == "Rising Waveform" && w.r_fixture == kFixtureOhm && w.v_fixture[typ] == 0.0)
            return &w;
    return nullptr;
}

// The first time the typ column crosses halfway from its first to its last level, or NaN
double half_time(const Waveform& waveform)
{
    const double half = 0.5 * (waveform.voltage.front()[typ] + waveform.voltage.back()[typ]);
    for (std::size_t k = 1; k < waveform.time.size(); ++k) {
        const double before = waveform.voltage[k - 1][typ], after = waveform.voltage[k][typ];
        if (before < half && after >= half)
            return waveform.time[k - 1] + (half - before) / (after - before) * (waveform.time[k] - waveform.time[k - 1]);
    }
    return NAN;
}

check::Figure rising_figure(const std::string& name, const Model& model, const SecondRun& run)
{
    const Waveform* found = rising_to_ground(model);
    if (!found || found->time.size() < 2)
        return failed(name, "mV", "model " + model.name + " has no [Rising Waveform] into " + number(kFixtureOhm) +
                                      " ohm to ground");
    const double at = half_time(*found);
    if (std::isnan(at))
        return failed(name, "mV", "the typ column of the [Rising Waveform] never crosses half its swing");
    Sweep written;
    written.x = found->time;
    for (const auto& row : found->voltage)
        written.y.push_back(row[typ]);
    const double ours = interpolate(written, at);
    const double theirs = interpolate(run.rising, at);
    if (std::isnan(ours) || std::isnan(theirs))
        return failed(name, "mV", "the second run has no sample at " + number(at * 1e9) + " ns");
    const double error = std::fabs(ours - theirs);
    const double allowed = kLevelShare * run.vddio;
    check::Figure made = figure(name, 1e3 * error, 1e3 * allowed, "mV", error <= allowed,
                                "typ [Rising Waveform] " + number(ours) + " V at " + number(at * 1e9) +
                                    " ns, its half swing, the second run " + number(theirs) + " V");
    made.points.push_back({"waveforms", "read back", 1e3 * (ours - theirs), 1e3 * allowed, "mV", {{"time_ns", at * 1e9}},
                           "rising, half swing"});
    return made;
}

check::Figure pulldown_figure(const std::string& name, const Model& model, const SecondRun& run)
{
    const IvTable* found = nullptr;
    for (const auto& t : model.iv)
        if (t.keyword == "Pulldown")
            found = &t;
    if (!found)
        return failed(name, "mA", "model " + model.name + " has no [Pulldown]");
    const double ours = table_current(*found, typ, run.voltage);
    if (std::isnan(ours) || std::isnan(run.current))
        return failed(name, "mA", "the typ [Pulldown] has no current at " + number(run.voltage) + " V");
    // The tri-stated current that the table leaves out is leakage at mid-rail, far below the limit
    const double error = std::fabs(ours - run.current);
    const double allowed = std::max(kIvRelative * std::fabs(run.current), kIvAbsolute);
    check::Figure made = figure(name, 1e3 * error, 1e3 * allowed, "mA", error <= allowed,
                                "typ [Pulldown] " + number(1e3 * ours) + " mA at " + number(run.voltage) +
                                    " V, the second run's operating point " + number(1e3 * run.current) + " mA");
    made.points.push_back({"pulldown", "read back", 1e3 * (ours - run.current), 1e3 * allowed, "mA",
                           {{"voltage_v", run.voltage}, {"current_ma", 1e3 * run.current}}, "operating point"});
    return made;
}

}  // namespace

namespace {

std::vector<check::Figure> read_back_of(const std::string& name, const File& file, const std::string& model,
                                        const SecondRun& run);

}  // namespace

std::vector<check::Figure> read_back_figures(const std::string& name, const File& file, const std::string& model,
                                             const SecondRun& run)
{
    auto figures = read_back_of(name, file, model, run);
    const char* classes[] = {"waveforms", "pulldown"};
    for (std::size_t k = 0; k < figures.size() && k < 2; ++k) {
        figures[k].subject.table_class = classes[k];
        figures[k].subject.series = "read back";
    }
    return figures;
}

namespace {

std::vector<check::Figure> read_back_of(const std::string& name, const File& file, const std::string& model,
                                        const SecondRun& run)
{
    const std::string rising = name + "/read_back_rising", pulldown = name + "/read_back_pulldown";
    if (!run.problem.empty())
        return {failed(rising, "mV", run.problem), failed(pulldown, "mA", run.problem)};
    for (const auto& m : file.models) {
        if (m.name != model)
            continue;
        try {
            return {rising_figure(rising, m, run), pulldown_figure(pulldown, m, run)};
        } catch (const InputError& error) {
            return {failed(rising, "mV", error.what()), failed(pulldown, "mA", error.what())};
        }
    }
    const std::string missing = file.file_name + " has no [Model] " + model;
    return {failed(rising, "mV", missing), failed(pulldown, "mA", missing)};
}

}  // namespace

}  // namespace ixems::ibis
