#include <gtest/gtest.h>

#include "support.hpp"

#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "deck/plan.hpp"
#include "deck/template.hpp"
#include "engine/cache.hpp"
#include "engine/journal.hpp"
#include "engine/pool.hpp"
#include "report/runs.hpp"

namespace fs = std::filesystem;
using namespace ixems;
using namespace ixems::test;

namespace {

const std::string kSample = "cells/sample_runs.toml";

deck::Deck rc_deck(const std::string& name, const std::string& corner)
{
    deck::Deck d;
    d.name = name;
    d.text = deck::fill(deck::read_template(kSource + "/tests/cases/engine/rc_delay.sp"),
                        {{"r", "1k"}, {"c", "1p"}, {"stop", "10n"}}, "rc_delay.sp");
    d.cost_ns = 10.0;
    d.expects = {"tpr"};
    d.about = {"rc", "liberty", "rc_arc", corner, "grid"};
    return d;
}

// Two points in one deck, the second of which never crosses its level
deck::Deck two_point_deck()
{
    deck::Deck d;
    d.name = "rc_two_points";
    d.text = read_text(kSource + "/tests/cases/report/two_points.sp");
    d.cost_ns = 10.0;
    d.expects = {"p0_tpr", "p1_tpr"};
    d.points = {"0.01 ns, 1 pF", "0.01 ns, 2 pF"};
    d.about = {"rc", "liberty", "rc_arc", "tt", "grid"};
    return d;
}

// The decks of one command, as a process of that command records them
void run_as(const fs::path& build, const std::string& command, const std::string& sample,
            const std::vector<deck::Deck>& decks, engine::Cache& cache)
{
    engine::journal().open(engine::journal_path(build.string(), command, "tt", sample), command, sample, "tt");
    engine::PoolOptions options;
    options.run_root = (build / "run").string();
    std::ostringstream progress;
    engine::run(decks, cache, options, progress);
    engine::journal().finish(0);
    engine::journal().close();
}

const report::RunPoint* find(const report::RunsReport& report, const std::string& sample, const std::string& deck,
                             const std::string& at)
{
    for (const auto& p : report.points)
        if (p.sample == sample && p.deck == deck && p.at == at)
            return &p;
    return nullptr;
}

class ReportRuns : public ::testing::Test {
protected:
    void SetUp() override
    {
        build_ = fresh_folder("report_runs");
        cache_ = std::make_unique<engine::Cache>((build_ / "results.sqlite").string());
    }

    fs::path build_;
    std::unique_ptr<engine::Cache> cache_;
};

}  // namespace

TEST_F(ReportRuns, FailedDeckIsReportedFailedWithItsReasonBesideItsSimulatedPoint)
{
    run_as(build_, "characterise", kSample, {two_point_deck()}, *cache_);
    const auto report = report::runs_report(report::read_runs(build_.string()), {});
    EXPECT_TRUE(report.problems.empty());

    const auto* simulated = find(report, kSample, "rc_two_points", "0.01 ns, 1 pF");
    const auto* failed = find(report, kSample, "rc_two_points", "0.01 ns, 2 pF");
    ASSERT_TRUE(simulated && failed);
    EXPECT_EQ(simulated->state, engine::kSimulated);
    EXPECT_EQ(failed->state, engine::kFailed);
    EXPECT_TRUE(has(failed->reason, "p1_tpr")) << failed->reason;
    EXPECT_GT(simulated->cpu_s, 0.0);
    EXPECT_TRUE(has(report.markdown, "| " + kSample + " | rc_two_points | 0.01 ns, 2 pF | failed |")) << report.markdown;
}

TEST_F(ReportRuns, CacheHitIsTakenFromTheCacheAndNotSimulated)
{
    run_as(build_, "characterise", "cells/sample_first.toml", {rc_deck("rc_once", "tt")}, *cache_);
    run_as(build_, "characterise", kSample, {rc_deck("rc_once", "tt")}, *cache_);
    const auto report = report::runs_report(report::read_runs(build_.string()), {});
    EXPECT_TRUE(report.problems.empty());

    const auto* first = find(report, "cells/sample_first.toml", "rc_once", "");
    const auto* again = find(report, kSample, "rc_once", "");
    ASSERT_TRUE(first && again);
    EXPECT_EQ(first->state, engine::kSimulated);
    EXPECT_EQ(again->state, engine::kCached);
    EXPECT_EQ(again->cpu_s, 0.0);
    EXPECT_EQ(report.document.at("totals").at("cached").at("points"), 1);
    EXPECT_EQ(report.document.at("totals").at("simulated").at("points"), 1);
}

TEST_F(ReportRuns, PlannedDeckThatThePoolNeverSawIsNotRunWithItsReason)
{
    const deck::Deck ran = rc_deck("rc_tt", "tt"), never = rc_deck("rc_ss", "ss");
    fs::create_directories(build_ / "runs");
    std::ofstream(engine::journal_path(build_.string(), "plan", "", kSample))
        << engine::plan_record({ran, never}, kSample, "").dump(1) << "\n";
    run_as(build_, "characterise", kSample, {ran}, *cache_);

    const auto report = report::runs_report(report::read_runs(build_.string()), {});
    EXPECT_TRUE(report.problems.empty());
    ASSERT_EQ(report.points.size(), 2u);
    const auto* not_run = find(report, kSample, "rc_ss", "");
    ASSERT_TRUE(not_run);
    EXPECT_EQ(not_run->state, engine::kNotRun);
    EXPECT_EQ(not_run->reason, "no command of this build ran corner ss of " + kSample);
    EXPECT_EQ(find(report, kSample, "rc_tt", "")->state, engine::kSimulated);
}
