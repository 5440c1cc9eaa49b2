#include "icem/network.hpp"

#include <cmath>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"

namespace ixems::icem {

std::size_t point_count(const SweepSpan& span)
{
    if (!(span.f_start > 0) || !(span.f_stop > span.f_start) || span.per_decade < 1)
        throw InputError("an AC sweep needs 0 < f_start < f_stop and a positive count a decade");
    // The small allowance keeps a whole number of decades from losing its last point to rounding
    const double steps = span.per_decade * std::log10(span.f_stop / span.f_start);
    return static_cast<std::size_t>(std::floor(steps + 1e-6)) + 1;
}

double resonance(double l, double c) { return 1.0 / (2 * M_PI * std::sqrt(l * c)); }

double characteristic(double r, double l, double c)
{
    if (l > 0 && c > 0)
        return resonance(l, c);
    if (l > 0)
        return r / (2 * M_PI * l);
    if (c > 0)
        return 1.0 / (2 * M_PI * r * c);
    throw InputError("a network of R alone has no characteristic frequency");
}

Form form_of(double l, double c)
{
    if (l > 0 && c > 0)
        return Form::series_rlc;
    if (l > 0)
        return Form::series_rl;
    if (c > 0)
        return Form::series_rc;
    throw InputError("a network of R alone has no series form");
}

SweepSpan span_around(double r, double l, double c, int per_decade)
{
    const double f0 = characteristic(r, l, c);
    return {f0 / 1000, f0 * 1000, per_decade};
}

std::string series_rlc_subckt(const std::string& name, const std::string& high, const std::string& low, double r,
                              double l, double c, const std::string& first_line)
{
    const bool finite = std::isfinite(r) && std::isfinite(l) && std::isfinite(c);
    if (!finite || !(r > 0) || l < 0 || c < 0 || (l == 0 && c == 0))
        throw InputError("subcircuit " + name + " needs a positive R and a positive L, C or both");
    using deck::spice_number;
    std::ostringstream text;
    text << "* " << first_line << "\n"
         << ".subckt " << name << " " << high << " " << low << "\n";
    // A chain from high to low: R, then L where there is one, then C where there is one
    std::string from = "n1";
    text << "r1 " << high << " " << (l > 0 || c > 0 ? from : low) << " " << spice_number(r) << "\n";
    if (l > 0) {
        const std::string to = c > 0 ? "n2" : low;
        text << "l1 " << from << " " << to << " " << spice_number(l) << "\n";
        from = to;
    }
    if (c > 0)
        text << "c1 " << from << " " << low << " " << spice_number(c) << "\n";
    text << ".ends " << name << "\n";
    return text.str();
}

std::string network_file_text(const std::string& name, double r, double l, double c)
{
    std::ostringstream line;
    line << "generated network " << name << ", a series " << deck::spice_number(r) << " ohm";
    if (l > 0)
        line << (c > 0 ? ", " : " and ") << deck::spice_number(l) << " H";
    if (c > 0)
        line << " and " << deck::spice_number(c) << " F";
    line << ", written by ixems icem-networks from the sample's [[network]] entry";
    return series_rlc_subckt(name, "high", "low", r, l, c, line.str());
}

}  // namespace ixems::icem
