#include "report/runs.hpp"

#include <algorithm>
#include <filesystem>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "engine/journal.hpp"

namespace fs = std::filesystem;

namespace ixems::report {

namespace {

const std::vector<std::string> kStates{engine::kSimulated, engine::kCached, engine::kFailed, engine::kNotRun};

std::string family_of(const std::string& command)
{
    if (command == "characterise" || command == "check" || command == "kit-point")
        return "liberty";
    if (command == "ibis" || command == "playback")
        return "ibis";
    if (command == "icem")
        return "icem";
    return "";
}

std::string state_title(const std::string& state)
{
    return state == engine::kCached ? "taken from the cache" : state;
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

// A point of an arc deck is its arc, corner, kind and coordinates, whichever deck grouped it; a deck of
// one point is its name
std::string key_of(const RunPoint& p)
{
    if (p.at.empty())
        return p.sample + "|deck|" + p.deck;
    return p.sample + "|" + p.cell + "|" + p.item + "|" + p.corner + "|" + p.kind + "|" + p.at;
}

struct Strict {
    const std::string& text;
    const std::string& path;

    [[noreturn]] void fail(const std::string& key, std::size_t occurrence, const std::string& message) const
    {
        throw InputError(where_in(text, path, key, occurrence) + message);
    }
    std::string text_of(const nlohmann::json& object, const char* name, const std::string& key, std::size_t k) const
    {
        if (!object.is_object() || !object.contains(name) || !object.at(name).is_string())
            fail(key, k, std::string("no text \"") + name + "\"");
        return object.at(name).get<std::string>();
    }
    double number_of(const nlohmann::json& object, const char* name, const std::string& key, std::size_t k) const
    {
        if (!object.is_object() || !object.contains(name) || !object.at(name).is_number())
            fail(key, k, std::string("\"") + name + "\" is not a number");
        const double value = object.at(name).get<double>();
        if (!std::isfinite(value) || value < 0)
            fail(key, k, std::string("\"") + name + "\" is not a number of zero or more");
        return value;
    }
};

}  // namespace

RunRecord read_run_record(const std::string& path)
{
    const std::string text = read_required(path);
    const nlohmann::json document = parse_located(text, path);
    const Strict strict{text, path};
    RunRecord record;
    record.path = path;
    if (!document.is_object())
        strict.fail("command", 0, "not a record of runs");
    record.command = strict.text_of(document, "command", "command", 0);
    record.sample = fs::path(strict.text_of(document, "sample", "sample", 0)).lexically_normal().string();
    record.corner = strict.text_of(document, "corner", "corner", 0);
    record.started = strict.text_of(document, "started", "started", 0);
    if (record.command != "plan") {
        if (!document.contains("finished") || !document.at("finished").is_boolean() || !document.contains("status") ||
            !document.at("status").is_number_integer())
            strict.fail("finished", 0, "no \"finished\" and \"status\"");
        record.finished = document.at("finished").get<bool>();
        record.status = document.at("status").get<int>();
        if (!document.contains("wrote") || !document.at("wrote").is_array())
            strict.fail("wrote", 0, "no list \"wrote\"");
        for (const auto& w : document.at("wrote")) {
            if (!w.is_string())
                strict.fail("wrote", 0, "a written file that is not text");
            record.wrote.push_back(w.get<std::string>());
        }
    }
    if (!document.contains("decks") || !document.at("decks").is_array())
        strict.fail("decks", 0, "no list \"decks\"");
    const bool plan = record.command == "plan";
    std::size_t k = 0;
    for (const auto& entry : document.at("decks")) {
        RunPoint base;
        base.sample = record.sample;
        base.record = path;
        base.deck = strict.text_of(entry, "deck", "deck", k);
        if (!entry.contains("about"))
            strict.fail("deck", k, "deck " + base.deck + " has no \"about\"");
        const auto& about = entry.at("about");
        base.cell = strict.text_of(about, "cell", "deck", k);
        base.model = strict.text_of(about, "model", "deck", k);
        base.item = strict.text_of(about, "item", "deck", k);
        base.corner = strict.text_of(about, "corner", "deck", k);
        base.kind = strict.text_of(about, "kind", "deck", k);
        base.origin = strict.text_of(about, "origin", "deck", k);
        // A deck serves the model of the command that ran it, as the IBIS V-t decks that size ICEM's Rm do
        if (!plan || base.model.empty())
            base.model = family_of(record.command);
        if (base.corner.empty())
            base.corner = record.corner;
        const double cost = strict.number_of(entry, "cost_ns", "deck", k);
        const double cpu = plan ? 0.0 : strict.number_of(entry, "cpu_s", "deck", k);
        const double wall = plan ? 0.0 : strict.number_of(entry, "wall_s", "deck", k);
        if (!entry.contains("points") || !entry.at("points").is_array() || entry.at("points").empty())
            strict.fail("deck", k, "deck " + base.deck + " has no points");
        const auto& list = entry.at("points");
        std::vector<RunPoint> points;
        for (const auto& p : list) {
            RunPoint point = base;
            if (plan) {
                if (!p.is_string())
                    strict.fail("deck", k, "a planned point of " + base.deck + " that is not text");
                point.at = p.get<std::string>();
                point.state = "planned";
            } else {
                point.at = strict.text_of(p, "at", "deck", k);
                point.state = strict.text_of(p, "state", "deck", k);
                point.reason = strict.text_of(p, "reason", "deck", k);
                if (std::find(kStates.begin(), kStates.end(), point.state) == kStates.end())
                    strict.fail("deck", k, "a point of " + base.deck + " in no known state: " + point.state);
                if ((point.state == engine::kFailed || point.state == engine::kNotRun) && point.reason.empty())
                    strict.fail("deck", k, "a " + point.state + " point of " + base.deck + " without its reason");
            }
            point.cost_ns = cost / list.size();
            point.cpu_s = cpu / list.size();
            point.wall_s = wall / list.size();
            points.push_back(point);
        }
        record.decks.push_back(points);
        ++k;
    }
    return record;
}

std::vector<RunRecord> read_runs(const std::string& build)
{
    const fs::path folder = fs::path(build) / "runs";
    std::vector<std::string> paths;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.is_regular_file() && entry.path().extension() == ".json")
                paths.push_back(entry.path().string());
    if (paths.empty())
        throw InputError(folder.string() + ": no record of runs; every command that runs decks writes one");
    std::sort(paths.begin(), paths.end());
    std::vector<RunRecord> records;
    for (const auto& path : paths)
        records.push_back(read_run_record(path));
    std::stable_sort(records.begin(), records.end(),
                     [](const RunRecord& a, const RunRecord& b) { return a.started < b.started; });
    return records;
}

std::vector<std::string> required_files(const std::vector<RunRecord>& records, const std::string& build)
{
    std::vector<std::string> files;
    auto add = [&](const fs::path& path) {
        const std::string name = path.lexically_normal().string();
        if (std::find(files.begin(), files.end(), name) == files.end())
            files.push_back(name);
    };
    const fs::path check = fs::path(build) / "check";
    for (const auto& record : records) {
        if (record.command == "plan")
            continue;
        for (const auto& w : record.wrote) {
            const std::string name = fs::path(w).filename().string();
            const std::string parent = fs::path(w).parent_path().filename().string();
            if ((parent == "check" && fs::path(w).extension() == ".json") || name == "arcs.json" ||
                (name.size() > 13 && name.compare(name.size() - 13, 13, ".figures.json") == 0))
                add(w);
        }
        // What each command writes when it reaches its end, whether or not its record says so
        const std::string stem = fs::path(record.sample).stem().string();
        if (record.command == "check")
            for (const char* name : {"required.json", "kit_median.json", "unseen.json", "logic.json"})
                add(check / name);
        else if (record.command == "kit-point")
            add(check / "kit_point.json");
        else if (record.command == "playback")
            add(check / (record.corner.empty() ? "playback.json" : "playback." + record.corner + ".json"));
        else if (record.command == "icem")
            add(fs::path(build) / "icem" / (stem + ".figures.json"));
        else if (record.command == "characterise" && !record.corner.empty())
            add(fs::path(build) / "lib" / record.corner / "arcs.json");
    }
    return files;
}

RunsReport runs_report(const std::vector<RunRecord>& records, const std::vector<ArcRecord>& arcs)
{
    RunsReport report;
    std::map<std::string, std::size_t> primary;   // key to its index in report.points

    // RECORDS OF THE COMMANDS, IN THE ORDER THEY STARTED
    for (const auto& record : records) {
        if (record.command == "plan")
            continue;
        if (!record.finished)
            report.problems.push_back(record.path + ": ixems " + record.command + " did not reach its end");
        for (const auto& deck : record.decks) {
            std::set<std::string> seen;
            for (const auto& point : deck) {
                const std::string key = key_of(point);
                if (!seen.insert(key).second) {
                    report.problems.push_back(record.path + ": point " + (point.at.empty() ? "of" : point.at + " of") +
                                              " deck " + point.deck + " is counted twice");
                    continue;
                }
                auto found = primary.find(key);
                if (found == primary.end()) {
                    primary[key] = report.points.size();
                    report.points.push_back(point);
                } else if (report.points[found->second].state == engine::kNotRun && point.state != engine::kNotRun) {
                    // A point left unrun by one command and run by a later one is counted as run
                    report.repeats.push_back(report.points[found->second]);
                    report.points[found->second] = point;
                } else {
                    report.repeats.push_back(point);
                }
            }
        }
    }

    // THE PLANS
    std::map<std::string, std::set<std::string>> corners_run;   // by sample; an empty corner stands for all
    for (const auto& record : records)
        if (record.command != "plan")
            corners_run[record.sample].insert(record.corner);
    auto arc_of = [&](const RunPoint& p) -> const ArcRecord* {
        for (const auto& arc : arcs)
            if (arc.cell == p.cell && arc.arc == p.item && arc.corner == p.corner)
                return &arc;
        return nullptr;
    };
    for (const auto& record : records) {
        if (record.command != "plan")
            continue;
        std::set<std::string> planned;
        for (const auto& deck : record.decks)
            for (RunPoint point : deck) {
                const std::string key = key_of(point);
                if (!planned.insert(key).second) {
                    report.problems.push_back(record.path + ": planned point " + point.at + " of deck " + point.deck +
                                              " is counted twice");
                    continue;
                }
                if (primary.count(key))
                    continue;
                const auto& ran = corners_run[point.sample];
                point.state = engine::kNotRun;
                const ArcRecord* arc = point.model == "liberty" ? arc_of(point) : nullptr;
                if (!ran.count("") && !ran.count(point.corner))
                    point.reason = "no command of this build ran corner " + point.corner + " of " + point.sample;
                else if (arc && !arc->built && arc->left_out == "kit median")
                    point.reason = "left out for the kit median before this stage: " + arc->reason;
                else if (arc && !arc->built)
                    point.reason = "a stage after a failure: " + arc->reason;
                else if (point.kind == "charge" &&
                         std::none_of(arcs.begin(), arcs.end(), [&](const ArcRecord& a) {
                             return a.cell == point.cell && a.corner == point.corner && a.built;
                         }))
                    point.reason = "no arc of " + point.cell + " is built at " + point.corner;
                else {
                    report.problems.push_back(record.path + ": planned point " +
                                              (point.at.empty() ? "" : point.at + " of ") + "deck " + point.deck +
                                              " of " + point.sample + " is in no state");
                    continue;
                }
                primary[key] = report.points.size();
                report.points.push_back(point);
            }
    }

    // TOTALS
    struct Total {
        std::size_t points = 0;
        std::set<std::string> decks;
        double ns = 0, cpu = 0, wall = 0;
    };
    std::map<std::string, Total> totals;
    for (const auto& p : report.points)
        for (const std::string& state : {p.state, std::string("all")}) {
            Total& t = totals[state];
            ++t.points;
            t.decks.insert(p.record + "|" + p.sample + "|" + p.deck);
            t.ns += p.cost_ns;
            t.cpu += p.cpu_s;
            t.wall += p.wall_s;
        }
    std::map<std::string, std::size_t> repeated;
    for (const auto& p : report.repeats)
        ++repeated[p.state];

    // RUNS.MD
    std::ostringstream md;
    md << "# Runs\n\nWritten by `ixems report` from the records of build/runs, one a command and part:\n\n"
       << "| record | command | sample | corner | started | status |\n| --- | --- | --- | --- | --- | --- |\n";
    for (const auto& record : records)
        md << "| " << fs::path(record.path).filename().string() << " | " << record.command << " | " << record.sample
           << " | " << (record.corner.empty() ? "all" : record.corner) << " | " << record.started << " | "
           << (record.command == "plan" ? "plan" : record.finished ? std::to_string(record.status) : "did not end")
           << " |\n";
    md << "\n## Totals\n\n"
       << "Every point of every planned deck, and of every deck that a command added (refinement passes, side-pin "
          "probes, Rm reruns, the checks' own runs), is counted once, in the state of the first command that ran it. "
          "A deck's simulated ns and its ngspice CPU and wall seconds (user and system time of the ngspice process, "
          "from wait4) are shared equally among its points, and a deck whose points lie in two states counts in both "
          "rows. A point taken from the cache used no CPU time in this build.\n\n"
       << "| state | points | decks | simulated ns | CPU s | wall s |\n| --- | --- | --- | --- | --- | --- |\n";
    for (const std::string& state : {std::string(engine::kSimulated), std::string(engine::kCached),
                                     std::string(engine::kFailed), std::string(engine::kNotRun), std::string("all")}) {
        const Total& t = totals[state];
        md << "| " << state_title(state) << " | " << t.points << " | " << t.decks.size() << " | " << fixed(t.ns, 1)
           << " | " << fixed(t.cpu, 1) << " | " << fixed(t.wall, 1) << " |\n";
    }
    md << "\nA later command met " << report.repeats.size() << " points again (";
    {
        const char* separator = "";
        for (const auto& [state, count] : repeated) {
            md << separator << count << " " << state_title(state);
            separator = ", ";
        }
        if (repeated.empty())
            md << "none";
    }
    md << "), such as a check's saved starts taken from the cache; they are not counted above.\n";
    if (!report.problems.empty()) {
        md << "\n## Problems\n\n";
        for (const auto& problem : report.problems)
            md << "- " << problem << "\n";
    }
    md << "\n## Failed and not run\n\n| sample | deck | point | state | reason |\n| --- | --- | --- | --- | --- |\n";
    for (const auto& p : report.points)
        if (p.state == engine::kFailed || p.state == engine::kNotRun)
            md << "| " << p.sample << " | " << p.deck << " | " << (p.at.empty() ? "whole deck" : p.at) << " | "
               << p.state << " | " << p.reason << " |\n";
    md << "\n## Decks\n\n| sample | deck | model | cell | item | corner | kind | origin | simulated | cached | failed | "
          "not run | CPU s |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    std::vector<std::string> order;
    std::map<std::string, std::map<std::string, std::size_t>> counts;
    std::map<std::string, double> cpu;
    std::map<std::string, const RunPoint*> first;
    for (const auto& p : report.points) {
        const std::string deck = p.sample + "|" + p.deck + "|" + p.kind + "|" + p.origin;
        if (!first.count(deck)) {
            order.push_back(deck);
            first[deck] = &p;
        }
        ++counts[deck][p.state];
        cpu[deck] += p.cpu_s;
    }
    for (const auto& deck : order) {
        const RunPoint& p = *first[deck];
        md << "| " << p.sample << " | " << p.deck << " | " << p.model << " | " << p.cell << " | " << p.item << " | "
           << p.corner << " | " << p.kind << " | " << p.origin;
        for (const auto& state : kStates)
            md << " | " << counts[deck][state];
        md << " | " << fixed(cpu[deck], 1) << " |\n";
    }
    report.markdown = md.str();

    // RUNS.JSON
    nlohmann::json totals_json = nlohmann::json::object();
    for (const auto& [state, t] : totals)
        totals_json[state] = {{"points", t.points}, {"decks", t.decks.size()}, {"simulated_ns", t.ns},
                              {"cpu_s", t.cpu},     {"wall_s", t.wall}};
    auto point_json = [](const RunPoint& p) {
        return nlohmann::json{{"sample", p.sample}, {"deck", p.deck},     {"at", p.at},         {"state", p.state},
                              {"reason", p.reason}, {"cell", p.cell},     {"model", p.model},   {"item", p.item},
                              {"corner", p.corner}, {"kind", p.kind},     {"origin", p.origin}, {"record", p.record},
                              {"simulated_ns", p.cost_ns}, {"cpu_s", p.cpu_s}, {"wall_s", p.wall_s}};
    };
    nlohmann::json points = nlohmann::json::array(), repeats = nlohmann::json::array();
    for (const auto& p : report.points)
        points.push_back(point_json(p));
    for (const auto& p : report.repeats)
        repeats.push_back(point_json(p));
    report.document = {{"totals", totals_json}, {"problems", report.problems}, {"points", points}, {"repeats", repeats}};
    return report;
}

}  // namespace ixems::report
