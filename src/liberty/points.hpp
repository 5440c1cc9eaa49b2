#pragma once

#include <functional>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "engine/pool.hpp"
#include "liberty/arc_deck.hpp"

namespace ixems::liberty {

// Table values of each point, by (input transition, load), in ns
using PointValues = std::map<std::pair<double, double>, std::map<std::string, double>>;

struct PointDeck {
    deck::Deck deck;
    std::vector<Point> points;   // measure index i of the deck is points[i]
    bool joins_previous = false; // the fall direction of the deck before, whose points it shares
};

constexpr double kPackNs = 150.0;   // walks of several loads share a deck up to this many simulated ns

// One walk a load, from the smallest input transition; a walk over the bound is split, and
// walks are packed into decks of at most pack_ns (a single walk may be longer)
std::vector<PointDeck> point_decks(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                                   const std::string& tag, double bound_ns, const ArcDeckInput& input,
                                   double pack_ns = kPackNs);

struct PointReading {
    PointValues values;                  // points whose four tables measured and whose output settled
    std::vector<std::string> failures;   // each failed deck or point, with the reason
    double settle_share = 0;             // the largest share of an edge wait that the output used to settle
};

// outcomes[k] belongs to decks[k]
PointReading read_points(const CellContext& context, const ArcSpec& arc, const std::vector<PointDeck>& decks,
                         const std::vector<engine::Outcome>& outcomes, const ArcDeckInput& input);

std::string deck_prefix(const std::string& cell, const std::string& arc, const std::string& corner);
std::string point_label(const Point& point);   // "0.01 ns, 1.1776 pF", as decks and the runs report name a point
std::string tag_number(double value);   // 0.76 as 0p76, for deck names

// SAVED STARTS
// The saved operating points that an enable or disable arc's decks start from, at one set of levels
struct StateJob {
    const CellContext* context = nullptr;
    const ArcSpec* arc = nullptr;
    ArcDeckInput input;
};
struct StateResult {
    std::shared_ptr<const SavedStates> states;   // null where a state deck failed
    StateLatches latches;                        // the power-up record's latch levels
    std::string failure;
    int simulated = 0, cached = 0;
};
using DeckRunner = std::function<std::vector<engine::Outcome>(const std::vector<deck::Deck>&, const std::string&)>;
// The name stem of a job's state decks: its arc, corner and side levels
std::string state_stem(const StateJob& job);
// Runs every job's power-up record, then the operating point of each direction, two pool runs in all
std::vector<StateResult> solve_states(const std::vector<StateJob>& jobs, const DeckRunner& run);
// The state decks of a job as a plan lists them, with the latch levels not yet known
std::vector<deck::Deck> planned_state_decks(const StateJob& job);
std::shared_ptr<const SavedStates> planned_states();
// The decks that a plan lists for a set of points: an enable or disable arc's state decks first, each
// text once among stems, then its edge decks with a note where the saved state goes
std::vector<deck::Deck> planned_decks(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                                      const std::string& tag, double bound_ns, ArcDeckInput input,
                                      std::set<std::string>& stems);
// Records in the journal, as not run with the reason, the edge decks that points would have taken
void record_unrun(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                  const std::string& tag, double bound_ns, ArcDeckInput input, const std::string& reason);

}  // namespace ixems::liberty
