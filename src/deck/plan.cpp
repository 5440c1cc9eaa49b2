#include "deck/plan.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

#include "config/error.hpp"

namespace ixems::deck {

namespace {

std::string format_ns(double value)
{
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

}  // namespace

std::string point_prefix(std::size_t index) { return "p" + std::to_string(index) + "_"; }

double Plan::total_ns() const
{
    double total = 0.0;
    for (const Deck& deck : decks)
        total += deck.cost_ns;
    return total;
}

double transient_cost_ns(const std::vector<double>& stop_times_ns)
{
    double total = 0.0;
    for (double stop : stop_times_ns) {
        if (!std::isfinite(stop) || stop <= 0.0)
            throw InputError("transient stop time " + format_ns(stop) + " ns is not a positive number");
        total += stop;
    }
    return total;
}

void check_bound(const Plan& plan, double bound_ns)
{
    for (const Deck& deck : plan.decks) {
        if (std::isnan(deck.cost_ns))
            throw InputError("deck " + deck.name + " has no cost");
        if (!(deck.cost_ns <= bound_ns))
            throw InputError("deck " + deck.name + " costs " + format_ns(deck.cost_ns) +
                             " simulated ns, over the bound of " + format_ns(bound_ns) + " ns");
    }
}

void print_plan(const Plan& plan, std::ostream& out)
{
    std::ios_base::fmtflags flags = out.flags();
    std::size_t width = 5;
    for (const Deck& deck : plan.decks)
        width = std::max(width, deck.name.size());

    for (const Deck& deck : plan.decks)
        out << std::left << std::setw(static_cast<int>(width)) << deck.name << "  " << std::right
            << std::setw(14) << format_ns(deck.cost_ns) << " ns\n";
    out << std::left << std::setw(static_cast<int>(width)) << "total" << "  " << std::right << std::setw(14)
        << format_ns(plan.total_ns()) << " ns\n";
    out.flags(flags);
}

// ALLOWANCE

double estimated_minutes(const Plan& plan, const config::Rate& rate, int workers)
{
    if (!rate.known)
        throw InputError("the cell has no measured rate, so the plan cannot be tied to time");
    if (workers < 1)
        throw InputError("worker count " + std::to_string(workers) + " is below 1");
    const double core_seconds =
        plan.total_ns() * rate.core_seconds_per_ns + static_cast<double>(plan.decks.size()) * rate.load_seconds;
    return core_seconds / workers / 60.0;
}

std::string over_allowance(const std::string& what, double minutes, double allowance)
{
    if (!(allowance > 0) || minutes <= allowance)
        return "";
    std::ostringstream text;
    text << "plan: " << what << " takes about " << std::setprecision(3) << minutes << " min, over its allowance of "
         << allowance << " min\n";
    return text.str();
}

}  // namespace ixems::deck
