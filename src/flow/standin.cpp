#include "flow/standin.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"
#include "engine/pool.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

constexpr double kPullStart = 3.0;        // ns, after the power-up
constexpr double kWindow = 20.0;          // ns each pull is held
constexpr double kEdge = 0.1;             // ns
constexpr double kPadPullOhm = 2e3;       // 4 ns against about 2 pF at the extracted pad, so a window is 5 time constants
constexpr double kTiePullOhm = 100e3;

std::string number(double value) { return spice_number(value); }
std::string seconds(double ns) { return spice_seconds(ns); }

}  // namespace

check::Figure level_figure(const std::string& name, double volts, double swing, bool high, double limit_pct)
{
    if (!std::isfinite(volts) || !(swing > 0))
        throw InputError(name + ": no usable level (" + std::to_string(volts) + " V over a swing of " +
                         std::to_string(swing) + " V)");
    check::Figure figure;
    figure.name = name;
    figure.unit = "% of swing";
    figure.value = 100.0 * volts / swing;
    figure.limit = high ? 100.0 - limit_pct : limit_pct;
    figure.pass = high ? figure.value >= figure.limit : figure.value <= figure.limit;
    figure.detail = std::string(high ? "at least" : "at most") + " the limit, " + number(volts) + " V";
    return figure;
}

deck::Deck standin_deck(const CellContext& context, const SampleLogic& logic, const std::string& template_text,
                        const std::string& deck_name)
{
    const config::Cell& cell = *context.cell;
    const config::Corner& corner = *context.corner;
    const auto levels = cell.levels(logic.mode);

    const PinSources sources = pin_sources(context, levels, {logic.data});

    const double pad_high = pin_voltage(context, logic.pad);
    const std::map<std::string, std::string> values = {
        {"title", "logic stand-in of " + cell.name + " at " + corner.name},
        {"model_file", context.corners->model_file},
        {"section", corner.section},
        {"netlist", context.netlist_path},
        {"temp", number(corner.temp_c)},
        {"supplies", sources.supplies},
        {"static_pins", sources.statics},
        {"power_up", sources.power_up},
        {"data_node", node_name(logic.data)},
        {"data_high", number(pin_voltage(context, logic.data))},
        {"first_window", seconds(kPullStart)},
        {"first_window_ramp", seconds(kPullStart + kEdge)},
        {"second_window", seconds(kPullStart + kWindow)},
        {"second_window_ramp", seconds(kPullStart + kWindow + kEdge)},
        {"pad_high", number(pad_high)},
        {"pad_node", node_name(logic.pad)},
        {"pad_pull_ohm", number(kPadPullOhm)},
        {"tie_high_node", node_name(logic.tie_high)},
        {"tie_low_node", node_name(logic.tie_low)},
        {"tie_pull_ohm", number(kTiePullOhm)},
        {"ports", sources.ports},
        {"cell", cell.name},
        {"stop", seconds(kPullStart + 2 * kWindow)},
        {"first_sample", seconds(kPullStart + kWindow - 1.0)},
        {"second_sample", seconds(kPullStart + 2 * kWindow - 1.0)},
    };
    deck::Deck result;
    result.name = deck_name;
    result.text = deck::fill(template_text, values, "decks/standin_logic.sp");
    result.cost_ns = deck::transient_cost_ns({kPullStart + 2 * kWindow});
    result.expects = {"pad_pulled_high", "pad_pulled_low", "tie_high", "tie_low"};
    return result;
}

std::vector<check::Figure> standin_checks(const Setup& setup, const Options& options, engine::Cache& cache,
                                          std::ostream& out)
{
    std::vector<check::Figure> figures;
    const std::string text = deck::read_template((fs::path(options.decks) / "standin_logic.sp").string());
    for (const auto& logic : setup.sample.logic) {
        for (const auto& corner : logic.corners) {
            if (!options.only_corner.empty() && corner != options.only_corner)
                continue;
            const CellContext context = context_for(setup, options, logic.cell, corner);
            std::string shortname = logic.cell.substr(logic.cell.rfind("__") + 2);
            const auto d = standin_deck(context, logic, text, shortname + "_logic_" + corner);
            const auto outcomes = engine::run({d}, cache, options.pool, out);
            const auto& outcome = outcomes.front();
            const std::string label = logic.cell + "/" + corner + "/logic/";
            const double swing = pin_voltage(context, logic.pad);
            auto level = [&](const std::string& name, const std::string& measure, double rail_swing, bool high) {
                auto found = outcome.values.find(measure);
                if (!outcome.ok || found == outcome.values.end()) {
                    check::Figure failed;
                    failed.name = label + name;
                    failed.unit = "% of swing";
                    failed.value = NAN;
                    failed.limit = high ? 90.0 : 10.0;
                    failed.pass = false;
                    failed.detail = "the stand-in run failed: " + outcome.message;
                    figures.push_back(failed);
                    return;
                }
                figures.push_back(level_figure(label + name, found->second, rail_swing, high));
            };
            level(logic.pad + "_follows_pull_high", "pad_pulled_high", swing, true);
            level(logic.pad + "_follows_pull_low", "pad_pulled_low", swing, false);
            level(logic.tie_high + "_holds_high", "tie_high", pin_voltage(context, logic.tie_high), true);
            level(logic.tie_low + "_holds_low", "tie_low", pin_voltage(context, logic.tie_low), false);
        }
    }
    return figures;
}

}  // namespace ixems::flow
