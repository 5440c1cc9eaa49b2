#pragma once

#include <map>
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
std::string tag_number(double value);   // 0.76 as 0p76, for deck names

}  // namespace ixems::liberty
