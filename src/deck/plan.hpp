#pragma once

#include <limits>
#include <ostream>
#include <string>
#include <vector>

namespace ixems::deck {

// Costs are simulated nanoseconds, a count of work and not a wall-clock time
struct Deck {
    std::string name;
    std::string text;
    double cost_ns = std::numeric_limits<double>::quiet_NaN();  // absent until set
    std::vector<std::string> expects;                            // measure names the deck must print
};

struct Plan {
    std::vector<Deck> decks;
    double total_ns() const;
};

constexpr double kDcCostNs = 5.0;  // fixed equivalent of one DC analysis
constexpr double kAcCostNs = 5.0;  // fixed equivalent of one AC analysis

double transient_cost_ns(const std::vector<double>& stop_times_ns);
void check_bound(const Plan& plan, double bound_ns);
void print_plan(const Plan& plan, std::ostream& out);

}  // namespace ixems::deck
