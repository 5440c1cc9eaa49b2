#include "ibis/job.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

#include "config/error.hpp"
#include "ibis/capacitance.hpp"
#include "ibis/figures.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/readings.hpp"

namespace ixems::ibis {

namespace {

std::map<std::string, int> with_pin(std::map<std::string, int> levels, const std::string& pin, int level)
{
    levels[pin] = level;
    return levels;
}

}  // namespace

// JOB

int IbisJob::column_of(const std::string& corner) const
{
    for (int c = 0; c < 3; ++c)
        if (corners[c] == corner)
            return c;
    throw InputError("corner " + corner + " is no column of " + label);
}

std::vector<deck::Deck> IbisJob::first(const IbisDecks& decks) const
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
    for (auto& d : list)
        d.about.item = entry->model;
    return list;
}

std::vector<deck::Deck> IbisJob::second(const IbisDecks& decks, const std::array<LatchLevels, 3>& at_high,
                                        const std::array<LatchLevels, 3>& at_low,
                                        const std::array<LatchLevels, 3>& at_tri, const LatchLevels& at_input) const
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
    for (auto& d : list)
        d.about.item = entry->model;
    return list;
}

std::vector<IbisJob::Spot> IbisJob::spots(int c) const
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

IbisJob make_job(const config::SampleIbis& entry, const std::array<CellContext, 3>& contexts)
{
    IbisJob job;
    job.entry = &entry;
    job.corners = {entry.typ, entry.min, entry.max};
    job.contexts = contexts;
    double widest_pace = 0, widest_rail = 0;
    for (int c = 0; c < 3; ++c) {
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

std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> planned_by_column(
    const std::vector<IbisJob>& jobs, const std::string& decks)
{
    std::map<std::string, std::map<std::string, std::vector<deck::Deck>>> by_column;
    if (jobs.empty())
        return by_column;
    const IbisDecks templates = read_ibis_decks(decks);
    for (const IbisJob& job : jobs) {
        // The second stage costs the same whatever its latch records hold
        std::array<LatchLevels, 3> none;
        for (const auto& stage : {job.first(templates), job.second(templates, none, none, none, {})})
            for (const auto& d : stage)
                for (int c = 0; c < 3; ++c)
                    if (job.distinct(c) && d.name.rfind(job.name(c, ""), 0) == 0)
                        by_column[job.corners[c]][job.entry->cell].push_back(d);
    }
    return by_column;
}

SecondRun second_run_of(const IbisJob& job, const std::map<std::string, engine::Outcome>& outcome)
{
    SecondRun run;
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

// MODEL

EntryModel model_of(const IbisJob& job, const config::CornerFile& corners,
                    const std::map<std::string, engine::Outcome>& outcome, const std::array<LatchLevels, 3>& at_high,
                    const std::array<LatchLevels, 3>& at_low, const std::array<LatchLevels, 3>& at_tri,
                    std::vector<std::string>& notes, std::vector<check::Figure>& figures)
{
    const config::SampleIbis& entry = *job.entry;
    const auto& columns = job.corners;
    const auto& contexts = job.contexts;
    const auto& timing = job.timing;
    const auto& ranges = job.ranges;
    const auto& label = job.label;
    auto name = [&](int c, const std::string& what) { return job.name(c, what); };
    const AcBand band;
    const ChargePlan charge_plan;
    EntryModel built;
    std::vector<std::string> problems;
    auto values = [&](const std::string& deck_name) -> const std::map<std::string, double>* {
        const engine::Outcome& o = outcome.at(deck_name);
        if (!o.ok) {
            problems.push_back(deck_name + ": " + o.message);
            return nullptr;
        }
        return &o.values;
    };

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
                    notes.push_back(entry.model + " " + name(c, what) + ": the ramp's two directions lie at most " +
                                    number(1e3 * reading.widest) + " mA apart, at " + number(reading.widest_at) +
                                    " V");
            }
        }
        for (auto [what, target] : {std::pair<const char*, VtReading*>{"vt_to_ground", &to_ground[c]},
                                    {"vt_to_vddio", &to_vddio[c]}}) {
            if (const auto* found = values(name(c, what))) {
                *target = read_vt(timing, vddio, deck::kSettleShare, *found);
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
        built.left_out = std::to_string(problems.size()) + " runs failed";
        return built;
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
            figures.push_back(ramp_figure(label + "/" + columns[c] + "/ramp_rise", dt_rise, to_ground[c].rise_20_80));
            figures.push_back(ramp_figure(label + "/" + columns[c] + "/ramp_fall", dt_fall, to_vddio[c].fall_80_20));
        }
    } catch (const InputError& error) {
        figures.push_back(failed(label + "/tables", "tables", error.what()));
        built.left_out = error.what();
        return built;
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
            figures.push_back(settled_figure(label + "/" + columns[c] + "/" + what, model, column, high_side,
                                             v_fixture, vddio, measured));
        }
        notes.push_back(entry.model + " at " + columns[c] + ": VDDIO current peak " +
                        number(1e3 * std::max(to_ground[c].vddio_peak, to_vddio[c].vddio_peak)) +
                        " mA over the four V-t edges");
    }
    for (auto [what, table, v, measured] :
         {std::tuple<const char*, const char*, double, double>{"gnd_clamp", "GND Clamp", charge_plan.below,
                                                                charge.gnd_clamp},
          {"power_clamp", "POWER Clamp", -charge_plan.above_rail, charge.power_clamp}}) {
        figures.push_back(clamp_figure(label + "/" + columns[0] + "/" + what, model, table, v, measured));
    }
    for (int c = 0; c < 3; ++c) {
        if (!job.distinct(c))
            continue;
        for (const auto& spot : job.spots(c)) {
            const std::string figure_name = label + "/" + columns[c] + "/sweep_against_op_" + spot.what;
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
    figures.push_back(c_comp_figure(label + "/" + columns[0] + "/c_comp", model.c_comp[0], band.band_start,
                                    comp[0].band_top, charge.capacitance));
    for (int c = 0; c < 3; ++c) {
        const std::string note = extrapolation_note(*contexts[c].corner, corners,
                                                    ibis::column_name(static_cast<ibis::Column>(c)), entry.model);
        if (!job.distinct(c) || note.empty())
            continue;
        notes.insert(notes.begin(), note);
        built.extrapolated = true;
    }
    built.model = model;
    return built;
}

// FILE

File file_of(const std::string& file_name, const std::vector<const config::SampleIbis*>& entries,
             const std::vector<Model>& models, const config::Cell& cell, const std::string& sample, bool extrapolated,
             const std::vector<std::string>& notes)
{
    const config::SampleIbis* first = entries.front();
    File file;
    file.file_name = file_name;
    file.typ_only = first->typ_only;
    for (const auto* entry : entries)
        if (entry->typ_only != file.typ_only || entry->cell != first->cell)
            throw InputError(sample + ": the models of " + file_name +
                             " must share their cell and either all be typ-only or none");
    file.source = "ixems ibis --sample " + sample + ", ngspice on the extracted netlist";
    if (extrapolated)
        file.source += "; extrapolated below the models' validated temperature range, see [Notes]";
    file.notes = notes;
    Component component;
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
    return file;
}

}  // namespace ixems::ibis
