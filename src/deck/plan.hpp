#pragma once

#include <limits>
#include <ostream>
#include <string>
#include <vector>

#include "config/config.hpp"

namespace ixems::deck {

// What a deck is for, as the runs report groups it; an empty field is filled from the command
struct DeckAbout {
    std::string cell, model, item, corner, kind;
    std::string origin = "plan";   // or the refinement pass, side-pin probe or Rm rerun that added it
};

// Costs are simulated nanoseconds, a count of work and not a wall-clock time
struct Deck {
    std::string name;
    std::string text;
    double cost_ns = std::numeric_limits<double>::quiet_NaN();  // absent until set
    std::vector<std::string> expects;                            // measure names the deck must print
    std::vector<std::string> points;   // each point's label, whose measures start pK_; empty: one point
    DeckAbout about;
};

// The measures of point index of a deck with points: those named pINDEX_...
std::string point_prefix(std::size_t index);

struct Plan {
    std::vector<Deck> decks;
    double total_ns() const;
};

constexpr double kDcCostNs = 5.0;  // fixed equivalent of one DC analysis
constexpr double kAcCostNs = 5.0;  // fixed equivalent of one AC analysis

double transient_cost_ns(const std::vector<double>& stop_times_ns);
void check_bound(const Plan& plan, double bound_ns);
void print_plan(const Plan& plan, std::ostream& out);

// ALLOWANCE
// Estimated minutes on two workers from the cell's measured rate
double estimated_minutes(const Plan& plan, const config::Rate& rate, int workers = 2);
// Empty within the allowance or with none (0), else the line that plan prints
std::string over_allowance(const std::string& what, double minutes, double allowance);

}  // namespace ixems::deck
