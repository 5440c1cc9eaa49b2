#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <memory>
#include <string>

#include "config/config.hpp"
#include "config/sample.hpp"
#include "liberty/arc_build.hpp"

using namespace ixems;
using namespace ixems::liberty;
using ixems::config::read_sample;
using namespace ixems::test;

namespace {


using ixems::test::kSource;

struct Fixture {
    config::CellList cells;
    config::CornerFile corners;
    CellContext context;
    SampleArc entry;
};

std::unique_ptr<Fixture> fixture(const std::string& corner)
{
    auto f = std::make_unique<Fixture>();
    f->cells = config::read_cells(kSource + "/cells/pads.toml");
    f->corners = config::read_corners(kSource + "/corners/sky130.toml");
    f->context.cell = &f->cells.cell("sky130_fd_io__top_gpiov2");
    f->context.corners = &f->corners;
    f->context.corner = &f->corners.corner(corner);
    f->entry = read_sample(kSource + "/cells/sample_ci.toml").arcs.at(0);
    f->entry.slews = {0.01, 1.5};
    f->entry.loads = {1.0, 3.0, 9.0};
    return f;
}

// Delay and transition values of a point, from one function of (slew, load)
std::map<std::string, double> values_at(const std::function<double(double, double)>& f, double slew, double load)
{
    return {{"cell_rise", f(slew, load)},
            {"cell_fall", 1.1 * f(slew, load)},
            {"rise_transition", 0.4 * f(slew, load)},
            {"fall_transition", 0.3 * f(slew, load)}};
}

PointReading reading_of(const Request& request, const std::function<double(double, double)>& f)
{
    PointReading reading;
    for (const Point& p : request.points)
        reading.values[{p.slew, p.load}] = values_at(f, p.slew, p.load);
    reading.settle_share = 0.7;
    return reading;
}

double plane(double slew, double load) { return 3.0 + 0.2 * slew + 0.1 * load; }

std::map<std::string, double> delays(double rise, double fall)
{
    return {{"cell_rise", rise}, {"cell_fall", fall}, {"rise_transition", 1.0}, {"fall_transition", 1.0}};
}

}  // namespace

TEST(FlowBuild, ProbeFirstThenGridAndCentresTogether)
{
    auto f = fixture("tt");
    ArcBuild build(f->context, f->entry);
    auto requests = build.requests();
    ASSERT_EQ(requests.size(), 2u);
    EXPECT_EQ(requests[0].tag, "probe_inp_dis0");
    EXPECT_EQ(requests[1].tag, "probe_inp_dis1");
    EXPECT_EQ(requests[1].input.overrides.at("INP_DIS"), 1);
    EXPECT_DOUBLE_EQ(requests[0].input.pace, 1.0);

    // Level 1 is slower by 1% at the probe point: the grid is run there
    auto slower = [](double s, double l) { return 1.01 * plane(s, l); };
    build.take({reading_of(requests[0], plane), reading_of(requests[1], slower)});
    ASSERT_EQ(build.result().sides.size(), 1u);
    EXPECT_EQ(build.result().sides[0].level, 1);
    EXPECT_EQ(build.result().sides[0].other, 0);
    EXPECT_NEAR(build.result().sides[0].difference_pct.at("cell_rise"), 100.0 * (1.0 / 1.01 - 1.0), 1e-9);

    requests = build.requests();
    ASSERT_EQ(requests.size(), 2u);
    EXPECT_EQ(requests[0].tag, "grid");
    EXPECT_EQ(requests[0].points.size(), 6u);
    EXPECT_EQ(requests[0].input.overrides.at("INP_DIS"), 1);
    EXPECT_EQ(requests[1].tag, "centre");
    EXPECT_EQ(requests[1].points.size(), 2u);

    // A plane is exact under bilinear lookup, so one pass builds the arc
    build.take({reading_of(requests[0], plane), reading_of(requests[1], plane)});
    EXPECT_TRUE(build.done());
    EXPECT_TRUE(build.result().built);
    EXPECT_EQ(build.result().passes, 1);
    EXPECT_NEAR(build.result().worst_centre_pct, 0.0, 1e-9);
    EXPECT_EQ(build.result().refinement.size(), 2u);
    EXPECT_NEAR(build.result().tables.at("cell_fall").values[1][2], 1.1 * plane(1.5, 9.0), 1e-12);
    EXPECT_DOUBLE_EQ(build.result().settle_share, 0.7);
}

TEST(FlowBuild, HeldLevelStaysWhenItIsTheSlower)
{
    auto f = fixture("ss");
    ArcBuild build(f->context, f->entry);
    const auto requests = build.requests();
    auto faster = [](double s, double l) { return 0.99 * plane(s, l); };
    build.take({reading_of(requests[0], plane), reading_of(requests[1], faster)});
    EXPECT_EQ(build.result().sides[0].level, 0);
    EXPECT_NEAR(build.result().sides[0].difference_pct.at("cell_fall"), -1.0, 1e-9);
    EXPECT_EQ(build.requests()[0].input.overrides.at("INP_DIS"), 0);
    EXPECT_DOUBLE_EQ(build.requests()[0].input.pace, 1.5);
}

TEST(FlowBuild, CurvedLoadAxisGainsAColumnAndOnlyNewCentres)
{
    auto f = fixture("tt");
    f->entry.side_pins.clear();
    ArcBuild build(f->context, f->entry);
    auto curved = [](double s, double l) { return 1.0 + 0.2 * s + 0.5 * l * l; };
    auto requests = build.requests();
    ASSERT_EQ(requests[0].tag, "grid");
    build.take({reading_of(requests[0], curved), reading_of(requests[1], curved)});
    ASSERT_FALSE(build.done());
    EXPECT_EQ(build.result().passes, 2);
    EXPECT_EQ(build.result().loads, (std::vector<double>{1.0, 2.0, 3.0, 6.0, 9.0}));
    EXPECT_EQ(build.result().slews, (std::vector<double>{0.01, 1.5}));

    // Only the new columns' points and the new cells' centres run
    requests = build.requests();
    EXPECT_EQ(requests[0].points.size(), 4u);
    EXPECT_EQ(requests[1].points.size(), 4u);
    build.take({reading_of(requests[0], curved), reading_of(requests[1], curved)});
    EXPECT_EQ(build.result().passes, build.done() ? build.result().passes : 3);
}

TEST(FlowBuild, FailedPointOrProbeLeavesTheArcOutWithItsReason)
{
    auto f = fixture("tt");
    ArcBuild probe_fails(f->context, f->entry);
    auto requests = probe_fails.requests();
    PointReading empty;
    empty.failures.push_back("probe deck: measure p0_level_start is missing");
    probe_fails.take({reading_of(requests[0], plane), empty});
    EXPECT_TRUE(probe_fails.done());
    EXPECT_FALSE(probe_fails.result().built);
    EXPECT_NE(probe_fails.result().reason.find("probe of side pin INP_DIS"), std::string::npos);
    EXPECT_NE(probe_fails.result().reason.find("p0_level_start"), std::string::npos);

    ArcBuild grid_fails(f->context, f->entry);
    requests = grid_fails.requests();
    grid_fails.take({reading_of(requests[0], plane), reading_of(requests[1], plane)});
    requests = grid_fails.requests();
    PointReading partial = reading_of(requests[0], plane);
    partial.values.erase({1.5, 9.0});
    partial.failures.push_back("output 2.1 V before the second edge");
    grid_fails.take({partial, reading_of(requests[1], plane)});
    EXPECT_FALSE(grid_fails.result().built);
    EXPECT_NE(grid_fails.result().reason.find("load 9 pF"), std::string::npos) << grid_fails.result().reason;
    EXPECT_NE(grid_fails.result().reason.find("2.1 V"), std::string::npos);
    EXPECT_TRUE(grid_fails.requests().empty());
}

// SIDE PINS

TEST(FlowSides, SlowerLevelInBothOrders)
{
    EXPECT_EQ(liberty::slower_level(0, delays(3.60, 3.90), 1, delays(3.62, 3.90)), 1);
    EXPECT_EQ(liberty::slower_level(1, delays(3.62, 3.90), 0, delays(3.60, 3.90)), 1);
    EXPECT_EQ(liberty::slower_level(0, delays(3.70, 3.90), 1, delays(3.62, 3.90)), 0);
    EXPECT_EQ(liberty::slower_level(1, delays(3.62, 3.90), 0, delays(3.70, 3.90)), 0);
    // The sum decides where the two delays disagree, and an equal sum keeps the level held
    EXPECT_EQ(liberty::slower_level(0, delays(3.60, 4.00), 1, delays(3.70, 3.89)), 0);
    EXPECT_EQ(liberty::slower_level(0, delays(3.60, 4.00), 1, delays(3.70, 3.91)), 1);
    EXPECT_EQ(liberty::slower_level(1, delays(3.60, 4.00), 0, delays(3.60, 4.00)), 1);
}

TEST(FlowSides, MissingDelayFails)
{
    std::map<std::string, double> no_fall = {{"cell_rise", 3.6}};
    EXPECT_TRUE(has(error_of([&] { liberty::slower_level(0, delays(3.6, 3.9), 1, no_fall); }), "cell_fall"));
    std::map<std::string, double> not_a_number = delays(std::nan(""), 3.9);
    EXPECT_TRUE(has(error_of([&] { liberty::slower_level(0, not_a_number, 1, delays(3.6, 3.9)); }), "cell_rise"));
}
