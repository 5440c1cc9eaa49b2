#include "liberty/points.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "engine/journal.hpp"

namespace ixems::liberty {

using deck::node_name;
using deck::pin_voltage;

std::string tag_number(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    std::string s = text.str();
    std::replace(s.begin(), s.end(), '.', 'p');
    return s;
}

std::string point_label(const Point& point)
{
    std::ostringstream text;
    text << std::setprecision(6) << point.slew << " ns, " << point.load << " pF";
    return text.str();
}

std::string deck_prefix(const std::string& cell, const std::string& arc, const std::string& corner)
{
    std::string shortname = cell;
    const std::string kit = "sky130_fd_io__";
    if (shortname.rfind(kit, 0) == 0)
        shortname = shortname.substr(kit.size());
    return shortname + "_" + arc + "_" + corner;
}

std::vector<PointDeck> point_decks(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                                   const std::string& tag, double bound_ns, const ArcDeckInput& input, double pack_ns)
{
    std::map<double, std::set<double>> by_load;
    for (const Point& p : points)
        by_load[p.load].insert(p.slew);

    // WALKS
    // One walk a load, split where it would pass the bound; a single point over it is refused later
    struct Walk {
        double load;
        std::vector<double> slews;
        double cost;
        int part, parts;
    };
    std::vector<Walk> walks;
    for (const auto& [load, slew_set] : by_load) {
        std::vector<std::vector<double>> parts(1);
        for (double slew : slew_set) {
            std::vector<double> longer = parts.back();
            longer.push_back(slew);
            if (!parts.back().empty() && walk_timing_of(arc, longer, load, input.pace).stop > bound_ns)
                parts.push_back({slew});
            else
                parts.back() = longer;
        }
        for (std::size_t k = 0; k < parts.size(); ++k)
            walks.push_back({load, parts[k], walk_timing_of(arc, parts[k], load, input.pace).stop, static_cast<int>(k + 1),
                             static_cast<int>(parts.size())});
    }

    // DECKS
    // Walks share a deck, and so one load of the models and the netlist, up to pack_ns
    std::vector<std::vector<const Walk*>> groups;
    double cost = 0.0;
    for (const Walk& walk : walks) {
        if (groups.empty() || cost + walk.cost > pack_ns) {
            groups.emplace_back();
            cost = 0.0;
        }
        groups.back().push_back(&walk);
        cost += walk.cost;
    }
    std::vector<PointDeck> decks;
    for (const auto& group : groups) {
        std::string name =
            deck_prefix(context.cell->name, arc.name, context.corner->name) + "_" + tag + "_c" + tag_number(group.front()->load);
        if (group.size() > 1)
            name += "_to" + tag_number(group.back()->load);
        if (group.front()->parts > 1)
            name += "_part" + std::to_string(group.front()->part);
        std::vector<Point> members;
        for (const Walk* walk : group)
            for (double slew : walk->slews)
                members.push_back({slew, walk->load});
        auto labelled = [&](deck::Deck made, const std::string& edge = "") {
            for (const Point& p : members)
                made.points.push_back(point_label(p));
            made.about.kind = edge.empty() ? tag : tag + " " + edge;
            made.about.origin = input.origin;
            return made;
        };
        if (starts_from_state(arc)) {
            for (Edge edge : {Edge::rise, Edge::fall}) {
                const std::string named = name + "_" + edge_name(edge);
                deck::Deck made = is_enable(arc) ? enable_deck(context, arc, members, named, input, edge)
                                                 : disable_deck(context, arc, members, named, input, edge);
                decks.push_back({labelled(made, edge_name(edge)), members, edge == Edge::fall});
            }
        } else {
            decks.push_back({labelled(arc_deck(context, arc, members, name, input)), members});
        }
    }
    return decks;
}

PointReading read_points(const CellContext& context, const ArcSpec& arc, const std::vector<PointDeck>& decks,
                         const std::vector<engine::Outcome>& outcomes, const ArcDeckInput& input)
{
    if (outcomes.size() != decks.size())
        throw InputError("read_points: " + std::to_string(outcomes.size()) + " outcomes for " +
                         std::to_string(decks.size()) + " decks");
    const bool starts_low = output_starts_low(arc);
    const double swing = pin_voltage(context, arc.output_pin);

    // The two directions of a saved start read as one deck
    std::vector<std::size_t> firsts;
    std::vector<engine::Outcome> joined;
    std::vector<std::vector<std::string>> names;   // the decks of each joined group
    for (std::size_t k = 0; k < decks.size(); ++k) {
        if (!decks[k].joins_previous || joined.empty()) {
            if (decks[k].joins_previous)
                throw InputError("read_points: deck " + decks[k].deck.name + " joins no deck before it");
            firsts.push_back(k);
            joined.push_back(outcomes[k]);
            names.push_back({decks[k].deck.name});
            continue;
        }
        names.back().push_back(decks[k].deck.name);
        if (decks[k].points != decks[firsts.back()].points)
            throw InputError("read_points: deck " + decks[k].deck.name + " holds other points than the deck it joins");
        engine::Outcome& into = joined.back();
        into.deck += " and " + outcomes[k].deck;
        if (!outcomes[k].ok) {
            into.ok = false;
            into.message += (into.message.empty() ? "" : "; ") + outcomes[k].deck + ": " + outcomes[k].message;
        }
        into.values.insert(outcomes[k].values.begin(), outcomes[k].values.end());
    }

    PointReading reading;
    for (std::size_t j = 0; j < firsts.size(); ++j) {
        const auto& group = decks[firsts[j]].points;
        const auto& outcome = joined[j];
        auto failed = [&](std::size_t i, const std::string& reason) {
            reading.failures.push_back(reason);
            for (const auto& name : names[j])
                engine::journal().fail_point(name, i, reason);
        };
        if (!outcome.ok)
            reading.failures.push_back(outcome.deck + ": " + outcome.message);
        for (std::size_t i = 0; i < group.size(); ++i) {
            std::ostringstream where;
            where << outcome.deck << " at input transition " << group[i].slew << " ns, load " << group[i].load
                  << " pF: ";
            std::map<std::string, double> point;
            bool complete = true;
            for (const auto& table_class : table_classes(arc)) {
                auto found = outcome.values.find(measure_name(i, table_class));
                if (found == outcome.values.end()) {
                    complete = false;
                    continue;
                }
                point[table_class] = found->second * 1e9;
            }
            const std::string unsettled = is_disable(arc) ? release_problem(outcome.values, i, release_share(context))
                                                          : point_settle_problem(outcome.values, i, starts_low, swing);
            if (!unsettled.empty()) {
                failed(i, where.str() + unsettled);
                continue;
            }
            if (!complete)
                continue;
            // An edge must settle within its wait: an enable deck's tie, which closes after the wait,
            // would otherwise bring a slow edge to its rail
            const double spacing = edge_spacing(group[i].slew, group[i].load, input.pace);
            std::string slow;
            for (const char* quantity : {"settle_first", "settle_second"}) {
                auto found = outcome.values.find(measure_name(i, quantity));
                if (found == outcome.values.end())
                    continue;
                const double share = found->second * 1e9 / spacing;
                reading.settle_share = std::max(reading.settle_share, share);
                if (!(share <= 1.0))
                    slow += (slow.empty() ? "" : "; ") + std::string(quantity) + " took " +
                            std::to_string(found->second * 1e9) + " ns of a wait of " + std::to_string(spacing) + " ns";
            }
            // A release has no output edge to settle; its share is that of the wait before the released
            // current is read
            if (is_disable(arc))
                for (const char* table_class : {"cell_rise", "cell_fall"})
                    reading.settle_share = std::max(
                        reading.settle_share, point.at(table_class) / release_wait(group[i].slew, input.pace));
            if (!slow.empty()) {
                failed(i, where.str() + "the output did not settle within its wait: " + slow);
                continue;
            }
            reading.values[{group[i].slew, group[i].load}] = point;
        }
    }
    return reading;
}

// SAVED STARTS

std::string state_stem(const StateJob& job)
{
    std::string stem = deck_prefix(job.context->cell->name, job.arc->name, job.context->corner->name) + "_state";
    for (const auto& [pin, level] : job.input.overrides)
        stem += "_" + node_name(pin) + std::to_string(level);
    return stem;
}

std::vector<StateResult> solve_states(const std::vector<StateJob>& jobs, const DeckRunner& run)
{
    std::vector<StateResult> results(jobs.size());
    if (jobs.empty())
        return results;
    auto count = [](StateResult& result, const engine::Outcome& outcome) {
        (outcome.cached ? result.cached : result.simulated) += 1;
    };

    // POWER-UP RECORDS
    std::vector<deck::Deck> records;
    for (const auto& job : jobs)
        records.push_back(state_record_deck(*job.context, *job.arc, state_stem(job) + "_record", job.input));
    const auto recorded = run(records, "power-up records of the saved starts");
    if (recorded.size() != jobs.size())
        throw InputError("solve_states: " + std::to_string(recorded.size()) + " outcomes for " +
                         std::to_string(jobs.size()) + " records");
    std::vector<StateLatches> latches(jobs.size());
    std::vector<deck::Deck> ops;
    std::vector<std::size_t> owner;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        count(results[j], recorded[j]);
        if (!recorded[j].ok) {
            results[j].failure = recorded[j].deck + ": " + recorded[j].message;
            continue;
        }
        try {
            latches[j] = read_state_record(*jobs[j].context, recorded[j].values);
            results[j].latches = latches[j];
        } catch (const InputError& error) {
            results[j].failure = recorded[j].deck + ": " + error.what();
            continue;
        }
        for (Edge edge : {Edge::rise, Edge::fall}) {
            ops.push_back(state_op_deck(*jobs[j].context, *jobs[j].arc, edge,
                                        edge == Edge::rise ? latches[j].rise : latches[j].fall,
                                        state_stem(jobs[j]) + "_" + edge_name(edge), jobs[j].input));
            owner.push_back(j);
        }
    }

    // OPERATING POINTS
    const auto solved = ops.empty() ? std::vector<engine::Outcome>{} : run(ops, "operating points of the saved starts");
    if (solved.size() != ops.size())
        throw InputError("solve_states: " + std::to_string(solved.size()) + " outcomes for " +
                         std::to_string(ops.size()) + " operating points");
    std::vector<SavedStates> states(jobs.size());
    for (std::size_t k = 0; k < ops.size(); ++k) {
        const std::size_t j = owner[k];
        const Edge edge = k % 2 == 0 ? Edge::rise : Edge::fall;
        count(results[j], solved[k]);
        if (!results[j].failure.empty())
            continue;
        if (!solved[k].ok) {
            results[j].failure = solved[k].deck + ": " + solved[k].message;
            continue;
        }
        try {
            const auto& levels = edge == Edge::rise ? latches[j].rise : latches[j].fall;
            (edge == Edge::rise ? states[j].rise : states[j].fall) =
                read_state_op(*jobs[j].context, *jobs[j].arc, levels, solved[k].values);
        } catch (const InputError& error) {
            results[j].failure = solved[k].deck + ": " + error.what();
        }
    }
    for (std::size_t j = 0; j < jobs.size(); ++j)
        if (results[j].failure.empty())
            results[j].states = std::make_shared<const SavedStates>(states[j]);
    return results;
}

std::vector<deck::Deck> planned_state_decks(const StateJob& job)
{
    std::vector<deck::Deck> decks{state_record_deck(*job.context, *job.arc, state_stem(job) + "_record", job.input)};
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::map<std::string, double> unknown;
        decks.push_back(state_op_deck(*job.context, *job.arc, edge, unknown, state_stem(job) + "_" + edge_name(edge),
                                      job.input));
    }
    return decks;
}

std::shared_ptr<const SavedStates> planned_states()
{
    auto states = std::make_shared<SavedStates>();
    states->planned = true;
    return states;
}

std::vector<deck::Deck> planned_decks(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                                      const std::string& tag, double bound_ns, ArcDeckInput input,
                                      std::set<std::string>& stems)
{
    std::vector<deck::Deck> made;
    if (starts_from_state(arc)) {
        // A side probe's levels may be the mode's own, whose state decks are then the same text
        for (auto& d : planned_state_decks({&context, &arc, input}))
            if (stems.insert(d.text).second)
                made.push_back(d);
        input.states = planned_states();
    }
    for (auto& d : point_decks(context, arc, points, tag, bound_ns, input))
        made.push_back(d.deck);
    return made;
}

void record_unrun(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                  const std::string& tag, double bound_ns, ArcDeckInput input, const std::string& reason)
{
    if (points.empty() || !engine::journal().active())
        return;
    if (starts_from_state(arc))
        input.states = planned_states();
    for (const auto& d : point_decks(context, arc, points, tag, bound_ns, input))
        engine::journal().not_run(d.deck, reason);
    engine::journal().flush();
}

}  // namespace ixems::liberty
