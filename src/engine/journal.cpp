#include "engine/journal.hpp"

#include <chrono>
#include <cmath>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "config/error.hpp"
#include "config/files.hpp"
#include "engine/pool.hpp"

namespace fs = std::filesystem;

namespace ixems::engine {

namespace {

std::string utc_now()
{
    const auto now = std::chrono::system_clock::now();
    const std::time_t seconds = std::chrono::system_clock::to_time_t(now);
    const auto millis =
        std::chrono::duration_cast<std::chrono::milliseconds>(now.time_since_epoch()).count() % 1000;
    std::tm parts{};
    gmtime_r(&seconds, &parts);
    std::ostringstream text;
    text << std::put_time(&parts, "%Y-%m-%dT%H:%M:%S") << '.' << std::setw(3) << std::setfill('0') << millis << 'Z';
    return text.str();
}

nlohmann::json about_json(const deck::DeckAbout& about)
{
    return {{"cell", about.cell},   {"model", about.model}, {"item", about.item},
            {"corner", about.corner}, {"kind", about.kind},   {"origin", about.origin}};
}

std::vector<std::string> labels_of(const deck::Deck& deck)
{
    return deck.points.empty() ? std::vector<std::string>{""} : deck.points;
}

}  // namespace

std::vector<PointRun> point_runs(const deck::Deck& deck, const Outcome& outcome)
{
    std::vector<PointRun> points;
    const auto labels = labels_of(deck);
    for (std::size_t k = 0; k < labels.size(); ++k) {
        PointRun point{labels[k], outcome.cached ? kCached : kSimulated, ""};
        if (!outcome.ok) {
            bool complete = !deck.points.empty();
            std::size_t own = 0;
            const std::string prefix = deck::point_prefix(k);
            for (const auto& name : deck.expects) {
                if (name.compare(0, prefix.size(), prefix) != 0)
                    continue;
                ++own;
                complete = complete && outcome.values.count(name) > 0;
            }
            if (!complete || own == 0) {
                point.state = kFailed;
                point.reason = outcome.message.empty() ? "the deck failed" : outcome.message;
            }
        }
        points.push_back(point);
    }
    return points;
}

// JOURNAL

void Journal::open(const std::string& path, const std::string& command, const std::string& sample,
                   const std::string& corner)
{
    std::lock_guard<std::mutex> lock(mutex_);
    path_ = path;
    command_ = command;
    sample_ = sample;
    corner_ = corner;
    started_ = utc_now();
    runs_.clear();
    wrote_.clear();
    finished_ = false;
}

void Journal::close()
{
    std::lock_guard<std::mutex> lock(mutex_);
    path_.clear();
    runs_.clear();
    wrote_.clear();
}

void Journal::stage(const std::string& heading)
{
    std::lock_guard<std::mutex> lock(mutex_);
    stage_ = heading;
}

void Journal::add(DeckRun run)
{
    std::lock_guard<std::mutex> lock(mutex_);
    if (path_.empty())
        return;
    run.stage = stage_;
    runs_.push_back(std::move(run));
}

void Journal::ran(const deck::Deck& deck, const Outcome& outcome)
{
    if (!active())
        return;
    DeckRun run;
    run.deck = deck.name;
    run.about = deck.about;
    run.cost_ns = deck.cost_ns;
    run.wall_s = outcome.wall_s;
    run.cpu_s = outcome.cpu_s;
    run.points = point_runs(deck, outcome);
    add(std::move(run));
}

void Journal::not_run(const deck::Deck& deck, const std::string& reason)
{
    if (!active())
        return;
    DeckRun run;
    run.deck = deck.name;
    run.about = deck.about;
    run.cost_ns = deck.cost_ns;
    for (const auto& label : labels_of(deck))
        run.points.push_back({label, kNotRun, reason});
    add(std::move(run));
}

void Journal::fail_point(const std::string& deck, std::size_t index, const std::string& reason)
{
    std::lock_guard<std::mutex> lock(mutex_);
    if (path_.empty())
        return;
    for (auto run = runs_.rbegin(); run != runs_.rend(); ++run) {
        if (run->deck != deck)
            continue;
        if (index >= run->points.size())
            throw InputError("journal: deck " + deck + " has no point " + std::to_string(index));
        PointRun& point = run->points[index];
        if (point.state != kFailed) {
            point.state = kFailed;
            point.reason = reason;
        }
        return;
    }
    throw InputError("journal: no deck " + deck + " has run");
}

void Journal::wrote(const std::string& path)
{
    std::lock_guard<std::mutex> lock(mutex_);
    if (!path_.empty())
        wrote_.push_back(path);
}

nlohmann::json Journal::document() const
{
    std::lock_guard<std::mutex> lock(mutex_);
    nlohmann::json decks = nlohmann::json::array();
    for (const auto& run : runs_) {
        nlohmann::json points = nlohmann::json::array();
        for (const auto& p : run.points)
            points.push_back({{"at", p.at}, {"state", p.state}, {"reason", p.reason}});
        decks.push_back({{"deck", run.deck},
                         {"stage", run.stage},
                         {"about", about_json(run.about)},
                         {"cost_ns", std::isfinite(run.cost_ns) ? run.cost_ns : 0.0},
                         {"wall_s", run.wall_s},
                         {"cpu_s", run.cpu_s},
                         {"points", points}});
    }
    return {{"command", command_}, {"sample", sample_},   {"corner", corner_}, {"started", started_},
            {"finished", finished_}, {"status", status_}, {"wrote", wrote_},   {"decks", decks}};
}

void Journal::flush()
{
    if (!active())
        return;
    // The pin charge run flushes from its own thread beside the arcs' pool runs, and two writers of
    // one partial file would lose it between the write and the rename
    static std::mutex writing;
    std::lock_guard<std::mutex> lock(writing);
    config::write_atomically(path_, document().dump(1) + "\n");
}

void Journal::finish(int status)
{
    {
        std::lock_guard<std::mutex> lock(mutex_);
        status_ = status;
        finished_ = true;
    }
    flush();
}

Journal& journal()
{
    static Journal one;
    return one;
}

std::string journal_path(const std::string& build, const std::string& command, const std::string& corner,
                         const std::string& sample)
{
    std::string name = command;
    if (!corner.empty())
        name += "." + corner;
    name += "." + fs::path(sample).stem().string() + ".json";
    return (fs::path(build) / "runs" / name).string();
}

nlohmann::json plan_record(const std::vector<deck::Deck>& decks, const std::string& sample, const std::string& corner)
{
    nlohmann::json list = nlohmann::json::array();
    for (const auto& d : decks)
        list.push_back({{"deck", d.name},
                        {"about", about_json(d.about)},
                        {"cost_ns", std::isfinite(d.cost_ns) ? d.cost_ns : 0.0},
                        {"points", labels_of(d)}});
    return {{"command", "plan"}, {"sample", sample}, {"corner", corner}, {"started", utc_now()}, {"decks", list}};
}

}  // namespace ixems::engine
