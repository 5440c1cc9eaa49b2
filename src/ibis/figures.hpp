#pragma once

#include <string>

#include "check/figure.hpp"
#include "ibis/model.hpp"

namespace ixems::ibis {

// Each kind of value of the model against a second simulation of the transistor netlist
constexpr double kLevelShare = 0.02;         // of VDDIO, settled level from the tables against the V-t run
constexpr double kCompAgreement = 0.20;      // C_comp by AC against charge over swing
constexpr double kRampAgreement = 0.05;      // our ramp time against ngspice's own measure
constexpr double kSpotRelative = 0.005;      // of the current, or
constexpr double kSpotAbsolute = 50e-6;      // A, between a ramped sweep and an operating point

check::Figure figure(const std::string& name, double value, double limit, const std::string& unit, bool pass,
                     const std::string& detail);
check::Figure failed(const std::string& name, const std::string& unit, const std::string& reason);

// The 20% to 80% time read from the sampled waveform against ngspice's own measure of the same edge
check::Figure ramp_figure(const std::string& name, double ours, double theirs);

// The level that the written tables settle at into kFixtureOhm to v_fixture against the V-t run's;
// a pull-up table referenced to ground instead of VDDIO misses by volts
check::Figure settled_figure(const std::string& name, const Model& model, Column column, bool high, double v_fixture,
                             double vddio, double measured);

// A clamp table's current at one voltage against a held transient
check::Figure clamp_figure(const std::string& name, const Model& model, const std::string& keyword, double voltage,
                           double measured);

// A ramped sweep at one voltage against an operating point there
check::Figure spot_figure(const std::string& name, const Sweep& held, double voltage, double op);

// C_comp by the AC method against charge over swing
check::Figure c_comp_figure(const std::string& name, double ac, double band_start, double band_top, double charge);

}  // namespace ixems::ibis
