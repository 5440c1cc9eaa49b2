#include "check/standin.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>

#include "config/error.hpp"
#include "deck/template.hpp"

namespace ixems::check {

using deck::deck_values;
using deck::node_name;
using deck::pin_sources;
using deck::pin_voltage;
using deck::PinSources;
using deck::spice_number;
using deck::spice_seconds;

namespace {

constexpr double kPullStart = 3.0;        // ns, after the power-up
constexpr double kWindow = 20.0;          // ns each pull is held
constexpr double kEdge = 0.1;             // ns
constexpr double kPadPullOhm = 2e3;       // 4 ns against about 2 pF at the extracted pad, so a window is 5 time constants
constexpr double kTiePullOhm = 100e3;
constexpr double kSampleBeforeEnd = 1.0;  // ns, each level is read this long before its window ends

}  // namespace

Figure level_figure(const std::string& name, double volts, double swing, bool high, double limit_pct)
{
    if (!std::isfinite(volts) || !(swing > 0))
        throw InputError(name + ": no usable level (" + std::to_string(volts) + " V over a swing of " +
                         std::to_string(swing) + " V)");
    Figure figure;
    figure.name = name;
    figure.unit = "% of swing";
    figure.value = 100.0 * volts / swing;
    figure.limit = high ? 100.0 - limit_pct : limit_pct;
    figure.pass = high ? figure.value >= figure.limit : figure.value <= figure.limit;
    figure.detail = std::string(high ? "at least" : "at most") + " the limit, " + spice_number(volts) + " V";
    return figure;
}

std::vector<StandinWindow> standin_windows(const std::vector<std::string>& walked)
{
    if (walked.size() > 8)
        throw InputError("the stand-in walks at most 8 pins, not " + std::to_string(walked.size()));
    std::vector<StandinWindow> windows;
    for (unsigned state = 0; state < (1u << walked.size()); ++state) {
        std::map<std::string, int> levels;
        for (std::size_t k = 0; k < walked.size(); ++k)
            levels[walked[k]] = static_cast<int>((state >> k) & 1u);
        for (int data : {0, 1}) {
            StandinWindow window;
            window.levels = levels;
            window.data = data;
            window.start = kPullStart + static_cast<double>(windows.size()) * kWindow;
            windows.push_back(window);
        }
    }
    return windows;
}

std::string standin_measure(const StandinWindow& window, const std::string& pad)
{
    std::string name = pad + (window.data ? "_pulled_low" : "_pulled_high");
    for (const auto& [pin, level] : window.levels)
        name += "_" + node_name(pin) + std::to_string(level);
    return name;
}

deck::Deck standin_deck(const deck::CellContext& context, const config::SampleLogic& logic,
                        const std::string& template_text, const std::string& deck_name)
{
    const config::Cell& cell = *context.cell;
    const config::Corner& corner = *context.corner;
    const auto levels = cell.levels(logic.mode);
    for (const auto& pin : logic.walked)
        if (!levels.count(pin))
            throw InputError("stand-in of " + cell.name + ": walked pin " + pin + " has no level in mode " + logic.mode);

    std::vector<std::string> skip = logic.walked;
    skip.push_back(logic.data);
    const PinSources sources = pin_sources(context, levels, skip);
    const auto windows = standin_windows(logic.walked);
    const double pad_high = pin_voltage(context, logic.pad);
    const double stop = windows.back().start + kWindow;

    // A pin wave that holds each window's level and moves in kEdge at the window's start
    auto wave = [&](const std::function<double(const StandinWindow&)>& volts) {
        std::ostringstream text;
        text << "pwl(0 " << spice_number(volts(windows.front()));
        for (std::size_t k = 1; k < windows.size(); ++k) {
            text << " " << spice_seconds(windows[k].start) << " " << spice_number(volts(windows[k - 1])) << " "
                 << spice_seconds(windows[k].start + kEdge) << " " << spice_number(volts(windows[k]));
        }
        text << ")";
        return text.str();
    };
    std::ostringstream walked;
    const double data_high = pin_voltage(context, logic.data);
    walked << "v" << node_name(logic.data) << " " << node_name(logic.data) << " 0 "
           << wave([&](const StandinWindow& w) { return w.data * data_high; }) << "\n";
    for (const auto& pin : logic.walked) {
        const double high = pin_voltage(context, pin);
        walked << "v" << node_name(pin) << " " << node_name(pin) << " 0 "
               << wave([&](const StandinWindow& w) { return w.levels.at(pin) * high; }) << "\n";
    }

    // The pull rests at the pad's low rail until the first window, then opposes the data input
    std::ostringstream pull;
    pull << "pwl(0 0 " << spice_seconds(windows.front().start) << " 0 " << spice_seconds(windows.front().start + kEdge) << " "
         << spice_number(windows.front().data ? 0.0 : pad_high);
    for (std::size_t k = 1; k < windows.size(); ++k) {
        pull << " " << spice_seconds(windows[k].start) << " " << spice_number(windows[k - 1].data ? 0.0 : pad_high) << " "
             << spice_seconds(windows[k].start + kEdge) << " " << spice_number(windows[k].data ? 0.0 : pad_high);
    }
    pull << ")";

    std::ostringstream measures;
    std::vector<std::string> expects;
    for (const auto& window : windows) {
        const std::string name = standin_measure(window, node_name(logic.pad));
        measures << "meas tran " << name << " find v(" << node_name(logic.pad)
                 << ") at=" << spice_seconds(window.start + kWindow - kSampleBeforeEnd) << "\n";
        expects.push_back(name);
    }
    measures << "meas tran tie_high find v(" << node_name(logic.tie_high) << ") at=" << spice_seconds(stop - kSampleBeforeEnd)
             << "\n";
    measures << "meas tran tie_low find v(" << node_name(logic.tie_low) << ") at=" << spice_seconds(stop - kSampleBeforeEnd)
             << "\n";
    expects.push_back("tie_high");
    expects.push_back("tie_low");

    auto values = deck_values(context, sources);
    values["title"] = "logic stand-in of " + cell.name + " at " + corner.name;
    values.insert({
        {"walked_pins", walked.str()},
        {"pull_wave", pull.str()},
        {"pad_high", spice_number(pad_high)},
        {"pad_node", node_name(logic.pad)},
        {"pad_pull_ohm", spice_number(kPadPullOhm)},
        {"tie_high_node", node_name(logic.tie_high)},
        {"tie_low_node", node_name(logic.tie_low)},
        {"tie_pull_ohm", spice_number(kTiePullOhm)},
        {"stop", spice_seconds(stop)},
        {"measures", measures.str()},
    });
    deck::Deck result;
    result.name = deck_name;
    result.about = {cell.name, "liberty", "logic stand-in", context.corner->name, "logic"};
    result.text = deck::fill(template_text, values, "decks/standin_logic.sp");
    result.cost_ns = deck::transient_cost_ns({stop});
    result.expects = expects;
    return result;
}

std::vector<Figure> standin_figures(const StandinRun& run, const engine::Outcome& outcome)
{
    std::vector<Figure> figures;
    const config::SampleLogic& logic = *run.logic;
    const std::string& corner = run.corner;
    const deck::CellContext& context = run.context;
    const std::string label = logic.cell + "/" + corner + "/logic/";
    const config::Corner& conditions = *context.corner;
    const std::string flag = conditions.extrapolated ? "; corner " + corner + " is extrapolated" : std::string();
    auto level = [&](const std::string& name, const std::string& measure, double rail_swing, bool high) {
        auto found = outcome.values.find(measure);
        if (found == outcome.values.end()) {
            Figure failed;
            failed.name = label + name;
            failed.unit = "% of swing";
            failed.value = NAN;
            failed.limit = high ? 90.0 : 10.0;
            failed.pass = false;
            failed.detail = "the stand-in run failed: " + outcome.message + flag;
            figures.push_back(failed);
            return;
        }
        figures.push_back(level_figure(label + name, found->second, rail_swing, high));
        figures.back().detail += flag;
    };
    const double swing = pin_voltage(context, logic.pad);
    for (const auto& window : standin_windows(logic.walked)) {
        const std::string measure = standin_measure(window, node_name(logic.pad));
        std::string name = logic.pad + (window.data ? "_follows_pull_low" : "_follows_pull_high");
        for (const auto& [pin, value] : window.levels)
            name += "_" + pin + "=" + std::to_string(value);
        level(name, measure, swing, !window.data);
    }
    level(logic.tie_high + "_holds_high", "tie_high", pin_voltage(context, logic.tie_high), true);
    level(logic.tie_low + "_holds_low", "tie_low", pin_voltage(context, logic.tie_low), false);
    return figures;
}

}  // namespace ixems::check
