#include "ibis/figures.hpp"

#include <algorithm>
#include <cmath>

#include "config/error.hpp"
#include "ibis/iv_tables.hpp"
#include "ibis/lookup.hpp"
#include "ibis/readings.hpp"
#include "ibis/rows.hpp"
#include "ibis/waveform.hpp"

namespace ixems::ibis {

check::Figure figure(const std::string& name, double value, double limit, const std::string& unit, bool pass,
                     const std::string& detail)
{
    check::Figure f;
    f.name = name;
    f.value = value;
    f.limit = limit;
    f.unit = unit;
    f.pass = pass;
    f.detail = detail;
    return f;
}

check::Figure failed(const std::string& name, const std::string& unit, const std::string& reason)
{
    return figure(name, NAN, 0, unit, false, reason);
}

check::Figure ramp_figure(const std::string& name, double ours, double theirs)
{
    const double error = std::fabs(ours - theirs) / theirs;
    return figure(name, 100 * error, 100 * kRampAgreement, "%", error <= kRampAgreement,
                  "20% to 80% in " + number(ours * 1e12) + " ps from the sampled waveform, " + number(theirs * 1e12) +
                      " ps by ngspice's own measure");
}

check::Figure settled_figure(const std::string& name, const Model& model, Column column, bool high, double v_fixture,
                             double vddio, double measured)
{
    try {
        const double level = settled_level(model, column, high, kFixtureOhm, v_fixture, vddio);
        const double error = std::fabs(level - measured);
        return figure(name, 1e3 * error, 1e3 * kLevelShare * vddio, "mV", error <= kLevelShare * vddio,
                      "tables give " + number(level) + " V, the V-t run settled at " + number(measured) + " V");
    } catch (const InputError& error) {
        return failed(name, "mV", error.what());
    }
}

check::Figure clamp_figure(const std::string& name, const Model& model, const std::string& keyword, double voltage,
                           double measured)
{
    const IvTable* found = nullptr;
    for (const auto& t : model.iv)
        if (t.keyword == keyword)
            found = &t;
    if (!found)
        return failed(name, "mA", "model " + model.name + " has no [" + keyword + "]");
    const double ours = table_current(*found, typ, voltage);
    const double error = std::fabs(ours - measured);
    const double allowed = std::max(kIvRelative * std::fabs(measured), kIvAbsolute);
    return figure(name, 1e3 * error, 1e3 * allowed, "mA", error <= allowed,
                  "table gives " + number(1e3 * ours) + " mA at " + number(voltage) + " V, a held transient " +
                      number(1e3 * measured) + " mA");
}

check::Figure spot_figure(const std::string& name, const Sweep& held, double voltage, double op)
{
    const double ours = interpolate(held, voltage);
    const double error = std::fabs(ours - op);
    const double allowed = std::max(kSpotRelative * std::fabs(op), kSpotAbsolute);
    return figure(name, 1e3 * error, 1e3 * allowed, "mA", error <= allowed,
                  "ramped sweep " + number(1e3 * ours) + " mA at " + number(voltage) + " V, an operating point " +
                      number(1e3 * op) + " mA");
}

check::Figure c_comp_figure(const std::string& name, double ac, double band_start, double band_top, double charge)
{
    const double error = std::fabs(ac - charge) / charge;
    return figure(name, 100 * error, 100 * kCompAgreement, "%", error <= kCompAgreement,
                  "AC " + number(ac * 1e12) + " pF (capacitive from " + number(band_start) + " Hz to " +
                      number(band_top) + " Hz), charge over swing " + number(charge * 1e12) + " pF");
}

}  // namespace ixems::ibis
