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

SweepSpan span_around(double l, double c, int per_decade)
{
    const double f0 = resonance(l, c);
    return {f0 / 1000, f0 * 1000, per_decade};
}

std::string series_rlc_subckt(const std::string& name, const std::string& high, const std::string& low, double r,
                              double l, double c, const std::string& first_line)
{
    if (!(r > 0) || !(l > 0) || !(c > 0) || !std::isfinite(r) || !std::isfinite(l) || !std::isfinite(c))
        throw InputError("subcircuit " + name + " needs a positive, finite R, L and C");
    using deck::spice_number;
    std::ostringstream text;
    text << "* " << first_line << "\n"
         << ".subckt " << name << " " << high << " " << low << "\n"
         << "r1 " << high << " n1 " << spice_number(r) << "\n"
         << "l1 n1 n2 " << spice_number(l) << "\n"
         << "c1 n2 " << low << " " << spice_number(c) << "\n"
         << ".ends " << name << "\n";
    return text.str();
}

std::string network_file_text(const std::string& name, double r, double l, double c)
{
    std::ostringstream line;
    line << "generated network " << name << ", a series " << deck::spice_number(r) << " ohm, "
         << deck::spice_number(l) << " H and " << deck::spice_number(c)
         << " F, written by ixems icem-networks from the sample's [[network]] entry";
    return series_rlc_subckt(name, "high", "low", r, l, c, line.str());
}

}  // namespace ixems::icem
