#include <gtest/gtest.h>

#include "support.hpp"

#include <sqlite3.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "config/error.hpp"
#include "deck/plan.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "engine/pool.hpp"
#include "engine/results.hpp"

namespace fs = std::filesystem;
using ixems::InputError;
using namespace ixems::engine;
using ixems::deck::Deck;

using namespace ixems::test;

namespace {

const std::string kCases = std::string(IXEMS_SOURCE_DIR) + "/tests/cases/engine/";
const std::string kVersion = "******\n** ngspice-45 : Circuit level simulation program\n******\n";



void append_text(const fs::path& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary | std::ios::app);
    out << text;
}


bool mentions(const std::vector<std::string>& problems, const std::string& text)
{
    for (const std::string& problem : problems)
        if (problem.find(text) != std::string::npos)
            return true;
    return false;
}

// Environment restored after each test
class EnvironmentGuard {
public:
    explicit EnvironmentGuard(std::vector<std::string> names) : names_(std::move(names))
    {
        for (const std::string& name : names_) {
            const char* value = std::getenv(name.c_str());
            saved_.emplace_back(value != nullptr, value ? value : "");
        }
    }
    ~EnvironmentGuard()
    {
        for (std::size_t i = 0; i < names_.size(); ++i) {
            if (saved_[i].first)
                setenv(names_[i].c_str(), saved_[i].second.c_str(), 1);
            else
                unsetenv(names_[i].c_str());
        }
    }

private:
    std::vector<std::string> names_;
    std::vector<std::pair<bool, std::string>> saved_;
};

std::string library_deck(const fs::path& models, const std::string& corner)
{
    return ixems::deck::fill(ixems::deck::read_template(kCases + "rc_library.sp"),
                             {{"models", models.string()}, {"corner", corner}}, "rc_library.sp");
}

Deck rc_deck(const std::string& name, const std::string& r, const std::string& c)
{
    std::string text = ixems::deck::fill(ixems::deck::read_template(kCases + "rc_delay.sp"),
                                         {{"r", r}, {"c", c}, {"stop", "10n"}}, "rc_delay.sp");
    return Deck{name, text, ixems::deck::transient_cost_ns({10.0}), {"tpr"}};
}

Deck file_deck(const std::string& name, const std::string& file, std::vector<std::string> expects)
{
    return Deck{name, read_text(kCases + file), 10.0, std::move(expects)};
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

}  // namespace

// HASH AND VERSION

TEST(Cache, Sha256OfKnownText)
{
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Cache, NgspiceVersionIsTheWholeOutput)
{
    std::string version = ngspice_version();
    EXPECT_EQ(version.rfind("******", 0), 0u) << version;
    EXPECT_NE(version.find("ngspice-"), std::string::npos) << version;
}

TEST(Cache, NgspiceThatCannotRunThrows)
{
    fs::path folder = fresh_folder("version");
    EXPECT_THROW(ngspice_version((folder / "ngspice").string()), InputError);
}

// DEFAULT PATH

TEST(Cache, EmptyHomeGivesBuildCache)
{
    EnvironmentGuard guard({"IXEMS_CACHE", "XDG_CACHE_HOME", "HOME"});
    unsetenv("IXEMS_CACHE");
    unsetenv("XDG_CACHE_HOME");
    setenv("HOME", "", 1);

    fs::path folder = fresh_folder("home");
    fs::path before = fs::current_path();
    fs::current_path(folder);
    std::string path = default_cache_path();
    bool made = fs::is_directory(folder / "build" / "cache");
    fs::current_path(before);

    EXPECT_EQ(path, "build/cache/results.sqlite");
    EXPECT_TRUE(made);
}

TEST(Cache, DefaultPathOrder)
{
    EnvironmentGuard guard({"IXEMS_CACHE", "XDG_CACHE_HOME", "HOME"});
    fs::path folder = fresh_folder("order");

    unsetenv("IXEMS_CACHE");
    unsetenv("XDG_CACHE_HOME");
    setenv("HOME", (folder / "home").c_str(), 1);
    EXPECT_EQ(default_cache_path(), (folder / "home/.cache/ixems/results.sqlite").string());
    EXPECT_TRUE(fs::is_directory(folder / "home/.cache/ixems"));

    setenv("XDG_CACHE_HOME", (folder / "xdg").c_str(), 1);
    EXPECT_EQ(default_cache_path(), (folder / "xdg/ixems/results.sqlite").string());

    setenv("IXEMS_CACHE", (folder / "named.sqlite").c_str(), 1);
    EXPECT_EQ(default_cache_path(), (folder / "named.sqlite").string());

    setenv("IXEMS_CACHE", folder.c_str(), 1);
    EXPECT_EQ(default_cache_path(), (folder / "results.sqlite").string());

    setenv("IXEMS_CACHE", (folder.string() + "/new/").c_str(), 1);
    EXPECT_EQ(default_cache_path(), (folder / "new/results.sqlite").string());
    EXPECT_TRUE(fs::is_directory(folder / "new"));
}

// KEY

TEST(Cache, KeyIsStableForEqualInputs)
{
    fs::path folder = fresh_folder("stable");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());
    std::string deck = library_deck(folder / "models", "tt");

    std::string first = cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion);
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion), first);
}

TEST(Cache, KeyChangesWithEachInput)
{
    fs::path folder = fresh_folder("inputs");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());
    std::string deck = library_deck(folder / "models", "tt");
    std::string base = cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion);

    EXPECT_NE(cache.key(deck + "* one more line\n", folder.string(), std::string(kSpiceinit), kVersion), base);
    EXPECT_NE(cache.key(library_deck(folder / "models", "ff"), folder.string(), std::string(kSpiceinit), kVersion),
              base);
    EXPECT_NE(cache.key(deck, folder.string(), std::string(kSpiceinit) + "set temp=85\n", kVersion), base);
    EXPECT_NE(cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion + "** patched\n"), base);
}

TEST(Cache, KeyFollowsTheCalledSectionOnly)
{
    fs::path folder = fresh_folder("nested");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());
    std::string deck = library_deck(folder / "models", "tt");
    std::string base = cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion);

    append_text(folder / "models/ff/rcnet.spice", "* fast corner note\n");
    EXPECT_EQ(cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion), base);

    append_text(folder / "models/tt/rcnet.spice", "* typical corner note\n");
    EXPECT_NE(cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion), base);
}

TEST(Cache, KeyResolvesDeckPathsAgainstDeckFolder)
{
    fs::path folder = fresh_folder("relative");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());
    std::string deck = "relative include\n.include 'models/tt/rcnet.spice'\n.end\n";
    std::string base = cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion);

    append_text(folder / "models/tt/rcnet.spice", "* note\n");
    EXPECT_NE(cache.key(deck, folder.string(), std::string(kSpiceinit), kVersion), base);
}

TEST(Cache, KeyIsTheSameForACopyAtAnotherPath)
{
    fs::path first = fresh_folder("path_a");
    fs::path second = fresh_folder("path_b");
    fs::copy(kCases + "models", first / "models", fs::copy_options::recursive);
    fs::copy(kCases + "models", second / "models", fs::copy_options::recursive);
    Cache cache((first / "results.sqlite").string());

    std::string at_first = cache.key(library_deck(first / "models", "tt"), first.string(), "", kVersion);
    EXPECT_EQ(cache.key(library_deck(second / "models", "tt"), second.string(), "", kVersion), at_first);

    // The file's contents still count, and so does which section is called
    append_text(second / "models/tt/rcnet.spice", "* note\n");
    EXPECT_NE(cache.key(library_deck(second / "models", "tt"), second.string(), "", kVersion), at_first);
    EXPECT_NE(cache.key(library_deck(first / "models", "ff"), first.string(), "", kVersion), at_first);
}

TEST(Cache, MissingIncludedFileThrows)
{
    fs::path folder = fresh_folder("missing");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());

    std::string top = error_of([&] {
        cache.key("missing model\n.INCLUDE \"no_such_models.spice\"\n", folder.string(), "", kVersion);
    });
    EXPECT_NE(top.find("no_such_models.spice"), std::string::npos) << top;
    EXPECT_NE(top.find("deck:2: "), std::string::npos) << top;

    fs::remove(folder / "models/tt/rcnet.spice");
    std::string nested = error_of([&] { cache.key(library_deck(folder / "models", "tt"), folder.string(), "", kVersion); });
    EXPECT_NE(nested.find("corners.lib:3: "), std::string::npos) << nested;
    EXPECT_NE(nested.find("tt/rcnet.spice"), std::string::npos) << nested;
}

TEST(Cache, MissingSectionThrows)
{
    fs::path folder = fresh_folder("section");
    fs::copy(kCases + "models", folder / "models", fs::copy_options::recursive);
    Cache cache((folder / "results.sqlite").string());
    std::string message =
        error_of([&] { cache.key(library_deck(folder / "models", "ss"), folder.string(), "", kVersion); });
    EXPECT_NE(message.find("section ss"), std::string::npos) << message;
}

TEST(Cache, UnclosedSectionThrows)
{
    fs::path folder = fresh_folder("unclosed");
    append_text(folder / "broken.lib", "* library\n.lib tt\n.param a=1\n");
    Cache cache((folder / "results.sqlite").string());
    std::string message = error_of([&] { cache.key("t\n.lib broken.lib tt\n", folder.string(), "", kVersion); });
    EXPECT_NE(message.find("broken.lib:2: "), std::string::npos) << message;
}

// STORE

TEST(Cache, PutThenGetRoundTrips)
{
    fs::path folder = fresh_folder("store");
    Cache cache((folder / "results.sqlite").string());
    std::map<std::string, double> values{{"tpr", 6.931423e-10}, {"tpf", 1.0 / 3.0 * 1e-9}, {"slew", -2.5e-12}};

    EXPECT_FALSE(cache.get("k1").has_value());
    cache.put("k1", "arc_tt", values);
    cache.put("k2", "arc_empty", {});
    EXPECT_EQ(cache.count(), 2);

    std::optional<std::map<std::string, double>> stored = cache.get("k1");
    ASSERT_TRUE(stored.has_value());
    EXPECT_EQ(*stored, values);
    ASSERT_TRUE(cache.get("k2").has_value());
    EXPECT_TRUE(cache.get("k2")->empty());

    Cache reopened((folder / "results.sqlite").string());
    EXPECT_EQ(reopened.get("k1"), values);
}

TEST(Cache, NonFiniteValueIsNotStored)
{
    fs::path folder = fresh_folder("finite");
    Cache cache((folder / "results.sqlite").string());
    EXPECT_THROW(cache.put("k1", "arc_nan", {{"tpr", std::nan("")}}), InputError);
    EXPECT_EQ(cache.count(), 0);
    EXPECT_FALSE(cache.get("k1").has_value());
}

TEST(Cache, UnusableDatabasePathThrows)
{
    fs::path folder = fresh_folder("unusable");
    std::string message = error_of([&] { Cache cache(folder.string()); });
    EXPECT_NE(message.find(folder.string()), std::string::npos) << message;
}

TEST(Cache, LockHeldByAnotherConnectionFailsAfterItsTries)
{
    fs::path folder = fresh_folder("locked");
    std::string path = (folder / "results.sqlite").string();
    sqlite3* holder = nullptr;
    ASSERT_EQ(sqlite3_open(path.c_str(), &holder), SQLITE_OK);
    ASSERT_EQ(sqlite3_exec(holder, "BEGIN EXCLUSIVE", nullptr, nullptr, nullptr), SQLITE_OK);

    std::string message = error_of([&] { Cache cache(path, 5); });
    EXPECT_NE(message.find("stayed locked by another process through 5 tries"), std::string::npos) << message;
    EXPECT_NE(message.find(path), std::string::npos) << message;

    // Released while a second cache waits: that one opens
    std::thread release([&] {
        std::this_thread::sleep_for(std::chrono::milliseconds(200));
        sqlite3_exec(holder, "COMMIT", nullptr, nullptr, nullptr);
    });
    EXPECT_NO_THROW({
        Cache cache(path, 1000);
        cache.put("k", "arc", {{"tpr", 1e-9}});
    });
    release.join();
    sqlite3_close(holder);
    EXPECT_THROW(Cache(path, 0), InputError);
}

// Eight processes wait on one pipe and open a new cache the moment it closes, twenty
// times over, as the corners of make check do on a fresh build
TEST(Cache, ProcessesOpeningANewCacheAtOnceAllStore)
{
    const int kProcesses = 8;
    const int kRounds = 20;
    int failed = 0;
    int stored = 0;
    for (int round = 0; round < kRounds; ++round) {
        fs::path folder = fresh_folder("together");
        std::string path = (folder / "results.sqlite").string();
        int start[2];
        ASSERT_EQ(pipe(start), 0);
        std::vector<pid_t> children;
        for (int i = 0; i < kProcesses; ++i) {
            pid_t child = fork();
            ASSERT_GE(child, 0);
            if (child == 0) {
                close(start[1]);
                char byte;
                (void)!read(start[0], &byte, 1);
                try {
                    Cache cache(path);
                    cache.put("k" + std::to_string(i), "arc", {{"tpr", i * 1e-9}});
                    _exit(cache.get("k" + std::to_string(i)) ? 0 : 1);
                } catch (...) {
                    _exit(1);
                }
            }
            children.push_back(child);
        }
        close(start[0]);
        close(start[1]);
        for (pid_t child : children) {
            int status = 0;
            waitpid(child, &status, 0);
            failed += !(WIFEXITED(status) && WEXITSTATUS(status) == 0);
        }
        stored += static_cast<int>(Cache(path).count());
    }
    EXPECT_EQ(failed, 0);
    EXPECT_EQ(stored, kProcesses * kRounds);
}

// RESULTS

TEST(Results, CleanOutputGivesValues)
{
    Parsed parsed = parse_results(read_text(kCases + "outputs/rc_ok.out"), {"TPR", "x"});
    EXPECT_TRUE(parsed.problems.empty()) << parsed.problems.front();
    EXPECT_DOUBLE_EQ(parsed.values.at("TPR"), 6.931423e-10);
    EXPECT_DOUBLE_EQ(parsed.values.at("x"), 1.0e-09);
}

TEST(Results, FailedMeasureIsAProblem)
{
    Parsed parsed = parse_results(read_text(kCases + "outputs/meas_failed.out"), {"tpr", "tbad"});
    EXPECT_DOUBLE_EQ(parsed.values.at("tpr"), 6.931423e-10);
    EXPECT_EQ(parsed.values.count("tbad"), 0u);
    EXPECT_TRUE(mentions(parsed.problems, "measure tbad failed"));
    EXPECT_TRUE(mentions(parsed.problems, "Error: measure  tbad"));
}

TEST(Results, MissingNameIsAProblem)
{
    Parsed parsed = parse_results(read_text(kCases + "outputs/rc_ok.out"), {"tpr", "tpf"});
    EXPECT_EQ(parsed.values.count("tpf"), 0u);
    ASSERT_EQ(parsed.problems.size(), 1u);
    EXPECT_NE(parsed.problems[0].find("tpf"), std::string::npos);
}

TEST(Results, GarbledValueIsAProblem)
{
    Parsed parsed = parse_results("tpr = 6.9e-1x0 targ= 1e-9\ntpf =\ntsl = nan\nok = 2e-9\n",
                                  {"tpr", "tpf", "tsl", "ok"});
    EXPECT_TRUE(mentions(parsed.problems, "tpr"));
    EXPECT_TRUE(mentions(parsed.problems, "tpf"));
    EXPECT_TRUE(mentions(parsed.problems, "tsl"));
    EXPECT_EQ(parsed.problems.size(), 3u);
    EXPECT_EQ(parsed.values.size(), 1u);
    EXPECT_DOUBLE_EQ(parsed.values.at("ok"), 2e-9);
}

TEST(Results, ErrorLinesAreProblems)
{
    Parsed timestep = parse_results(read_text(kCases + "outputs/timestep.out"), {});
    EXPECT_TRUE(mentions(timestep.problems, "Timestep too small"));

    Parsed model = parse_results(read_text(kCases + "outputs/no_model.out"), {});
    EXPECT_TRUE(mentions(model.problems, "could not find a valid modelname"));

    Parsed subckt = parse_results(read_text(kCases + "outputs/unknown_subckt.out"), {});
    EXPECT_TRUE(mentions(subckt.problems, "unknown subckt"));

    Parsed plain = parse_results("tpr = 1e-9\nsim: error: out of memory\n", {"tpr"});
    EXPECT_EQ(plain.problems.size(), 1u);
    EXPECT_DOUBLE_EQ(plain.values.at("tpr"), 1e-9);
}

// POOL

class Pool : public ::testing::Test {
protected:
    void SetUp() override
    {
        folder_ = fresh_folder("pool");
        options_.run_root = (folder_ / "run").string();
        cache_ = std::make_unique<Cache>((folder_ / "results.sqlite").string());
    }

    fs::path folder_;
    PoolOptions options_;
    std::unique_ptr<Cache> cache_;
};

TEST_F(Pool, FourRcDecksInInputOrder)
{
    std::vector<Deck> decks{rc_deck("rc_1ns", "1k", "1p"), rc_deck("rc_2ns", "2k", "1p"),
                            rc_deck("rc_0p5ns", "500", "1p"), rc_deck("rc_3ns", "1k", "3p")};
    const double rc_ns[] = {1.0, 2.0, 0.5, 3.0};
    options_.max_decks = 4;
    std::ostringstream progress;
    std::vector<Outcome> outcomes = run(decks, *cache_, options_, progress);

    ASSERT_EQ(outcomes.size(), 4u);
    for (std::size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(outcomes[i].deck, decks[i].name);
        EXPECT_TRUE(outcomes[i].ok) << outcomes[i].message;
        EXPECT_FALSE(outcomes[i].cached);
        double expected = std::log(2.0) * rc_ns[i] * 1e-9;
        EXPECT_NEAR(outcomes[i].values.at("tpr"), expected, 1e-3 * expected) << decks[i].name;
    }
    EXPECT_EQ(cache_->count(), 4);
    std::vector<std::string> lines = lines_of(progress.str());
    ASSERT_EQ(lines.size(), 4u);
    EXPECT_EQ(lines[3].rfind("[4/4] ", 0), 0u) << lines[3];
    EXPECT_NE(lines[3].find("ok (cached 0, 0 ns left)"), std::string::npos) << lines[3];

    for (int k = 0; k < 2; ++k)
        EXPECT_EQ(read_text(folder_ / "run" / ("w" + std::to_string(k)) / ".spiceinit"), std::string(kSpiceinit));
}

TEST_F(Pool, SecondRunIsAllCached)
{
    std::vector<Deck> decks{rc_deck("rc_1ns", "1k", "1p"), rc_deck("rc_2ns", "2k", "1p"),
                            rc_deck("rc_0p5ns", "500", "1p"), rc_deck("rc_3ns", "1k", "3p")};
    std::ostringstream first;
    std::vector<Outcome> ran = run(decks, *cache_, options_, first);
    fs::remove_all(folder_ / "run");

    std::ostringstream second;
    std::vector<Outcome> again = run(decks, *cache_, options_, second);
    ASSERT_EQ(again.size(), 4u);
    for (std::size_t i = 0; i < 4; ++i) {
        EXPECT_TRUE(again[i].ok);
        EXPECT_TRUE(again[i].cached);
        EXPECT_EQ(again[i].values, ran[i].values);
        EXPECT_FALSE(fs::exists(folder_ / "run/w0" / (decks[i].name + ".out")));
        EXPECT_FALSE(fs::exists(folder_ / "run/w1" / (decks[i].name + ".out")));
    }
    EXPECT_NE(second.str().find("[4/4] "), std::string::npos);
    EXPECT_NE(second.str().find("(cached 4, 0 ns left)"), std::string::npos) << second.str();
    EXPECT_EQ(cache_->count(), 4);
}

TEST_F(Pool, FailingDecksAreReportedAndNotStored)
{
    std::vector<Deck> decks{rc_deck("rc_1ns", "1k", "1p"), file_deck("rc_bad_syntax", "rc_bad_syntax.sp", {"tpr"}),
                            file_deck("rc_meas_fails", "rc_meas_fails.sp", {"tpr", "tbad"}),
                            file_deck("rc_missing_include", "rc_missing_include.sp", {"tpr"})};
    std::ostringstream progress;
    std::vector<Outcome> outcomes = run(decks, *cache_, options_, progress);

    ASSERT_EQ(outcomes.size(), 4u);
    EXPECT_TRUE(outcomes[0].ok);
    EXPECT_FALSE(outcomes[1].ok);
    EXPECT_NE(outcomes[1].message.find("unknown subckt"), std::string::npos) << outcomes[1].message;
    EXPECT_TRUE(outcomes[1].values.empty());
    EXPECT_FALSE(outcomes[2].ok);
    EXPECT_NE(outcomes[2].message.find("tbad"), std::string::npos) << outcomes[2].message;
    EXPECT_NEAR(outcomes[2].values.at("tpr"), std::log(2.0) * 1e-9, 1e-12);
    EXPECT_EQ(outcomes[2].values.count("tbad"), 0u);
    EXPECT_FALSE(outcomes[3].ok);
    EXPECT_NE(outcomes[3].message.find("no_such_models.spice"), std::string::npos) << outcomes[3].message;
    EXPECT_EQ(cache_->count(), 1);
    EXPECT_NE(progress.str().find("rc_bad_syntax FAILED: "), std::string::npos) << progress.str();

    std::ostringstream again;
    std::vector<Outcome> second = run(decks, *cache_, options_, again);
    EXPECT_TRUE(second[0].cached);
    for (std::size_t i = 1; i < 4; ++i) {
        EXPECT_FALSE(second[i].ok);
        EXPECT_FALSE(second[i].cached);
    }
    EXPECT_EQ(cache_->count(), 1);
}

TEST_F(Pool, LibraryCornerDecksRun)
{
    fs::path models = fs::path(kCases) / "models";
    std::vector<Deck> decks{Deck{"rc_tt", library_deck(models, "tt"), 10.0, {"tpr"}},
                            Deck{"rc_ff", library_deck(models, "ff"), 10.0, {"tpr"}}};
    std::ostringstream progress;
    std::vector<Outcome> outcomes = run(decks, *cache_, options_, progress);

    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].message;
    ASSERT_TRUE(outcomes[1].ok) << outcomes[1].message;
    EXPECT_NEAR(outcomes[0].values.at("tpr"), std::log(2.0) * 1e-9, 1e-12);
    EXPECT_NEAR(outcomes[1].values.at("tpr"), std::log(2.0) * 0.5e-9, 1e-12);
}

TEST_F(Pool, RunsWithOneThreadAndLauncher)
{
    EnvironmentGuard guard({"OMP_NUM_THREADS"});
    setenv("OMP_NUM_THREADS", "8", 1);
    options_.workers = 1;
    options_.launcher = "nice  -n 1";
    std::ostringstream progress;
    std::vector<Outcome> outcomes =
        run({file_deck("rc_environment", "rc_environment.sp", {"tpr"})}, *cache_, options_, progress);

    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_TRUE(outcomes[0].ok) << outcomes[0].message;
    EXPECT_NE(read_text(folder_ / "run/w0/rc_environment.out").find("omp_threads=1\n"), std::string::npos);
}

TEST_F(Pool, MissingLauncherFails)
{
    options_.launcher = (folder_ / "no_launcher").string();
    std::ostringstream progress;
    std::vector<Outcome> outcomes = run({rc_deck("rc_1ns", "1k", "1p")}, *cache_, options_, progress);
    EXPECT_FALSE(outcomes[0].ok);
    EXPECT_NE(outcomes[0].message.find("no_launcher"), std::string::npos) << outcomes[0].message;
    EXPECT_EQ(cache_->count(), 0);
}

TEST_F(Pool, DeckLimitJustPastFails)
{
    options_.max_decks = 2;
    std::vector<Deck> decks{rc_deck("rc_a", "1k", "1p"), rc_deck("rc_b", "2k", "1p"), rc_deck("rc_c", "500", "1p")};
    std::ostringstream progress;
    EXPECT_THROW(run(decks, *cache_, options_, progress), InputError);
    EXPECT_TRUE(progress.str().empty());
    EXPECT_FALSE(fs::exists(folder_ / "run"));
}

TEST_F(Pool, BadDeckNamesAreRefused)
{
    std::ostringstream progress;
    EXPECT_THROW(run({rc_deck("../escape", "1k", "1p")}, *cache_, options_, progress), InputError);
    EXPECT_THROW(run({rc_deck("rc_a", "1k", "1p"), rc_deck("rc_a", "2k", "1p")}, *cache_, options_, progress),
                 InputError);
    options_.workers = 0;
    EXPECT_THROW(run({rc_deck("rc_a", "1k", "1p")}, *cache_, options_, progress), InputError);
}
