#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "deck/plan.hpp"
#include "engine/pool.hpp"

namespace ixems::check {

// A node that must sit within limit_pct of the swing from its rail
Figure level_figure(const std::string& name, double volts, double swing, bool high, double limit_pct = 10.0);

// One pull window of the stand-in: the walked pins' levels, the data input's level and the start (ns)
struct StandinWindow {
    std::map<std::string, int> levels;
    int data = 0;
    double start = 0;
};

// Every state of the walked pins, each at both data levels, the pull opposing the data input
std::vector<StandinWindow> standin_windows(const std::vector<std::string>& walked);
std::string standin_measure(const StandinWindow& window, const std::string& pad);

deck::Deck standin_deck(const deck::CellContext& context, const config::SampleLogic& logic,
                        const std::string& template_text, const std::string& deck_name);

// One stand-in deck a logic entry and corner, to run in the same pool run as the other checks
struct StandinRun {
    const config::SampleLogic* logic;
    std::string corner;
    deck::CellContext context;
    deck::Deck deck;
};
std::vector<Figure> standin_figures(const StandinRun& run, const engine::Outcome& outcome);

}  // namespace ixems::check
