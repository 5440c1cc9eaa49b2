#include <gtest/gtest.h>

#include "support.hpp"
#include "kit_setup.hpp"
#include "simulate.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <memory>
#include <string>

#include "liberty/arc_deck.hpp"
#include "config/sample.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using namespace ixems::liberty;
using ixems::config::read_sample;
using namespace ixems::test;

namespace {

// One OUT to PAD point at tt on the extraction as drawn and with its parallel transistors merged.
// A wrong multiplier or areas kept N times over moves cell_fall by tens of percent.
TEST(FlowMerge, OnePointAgreesWithTheUnmergedNetlist)
{
    const char* build = std::getenv("IXEMS_BUILD");
    const fs::path extracted =
        fs::path(build ? build : kSource + "/build") / "extracted" / (kCell + ".spice");
    ASSERT_TRUE(fs::exists(extracted)) << extracted << " is missing; make extract writes it";

    const auto substitutions = ixems::netlist::read_substitutions(kSource + "/netlist/substitutions.toml");
    const fs::path root = fresh_folder("merge_point");
    std::map<std::string, PointRun> runs;
    std::map<std::string, std::future<PointRun>> pending;
    std::vector<std::unique_ptr<KitSetup>> setups;
    for (const auto merge : {ixems::netlist::Merge::parallel, ixems::netlist::Merge::none}) {
        const std::string name = merge == ixems::netlist::Merge::parallel ? "merged" : "as_drawn";
        const fs::path folder = root / name;
        fs::create_directories(folder);
        setups.push_back(kit_setup("tt", {}, (folder / "gpiov2.spice").string()));
        auto& setup = *setups.back();
        const auto bins = ixems::netlist::read_model_bins(setup.corners.model_file, "tt");
        const auto prepared = ixems::netlist::prepare(extracted.string(), kCell, substitutions, bins, merge);
        if (merge == ixems::netlist::Merge::parallel)
            EXPECT_LT(prepared.transistors_after, prepared.transistors_before);
        else
            EXPECT_EQ(prepared.transistors_after, prepared.transistors_before);
        ixems::netlist::write_prepared(prepared, setup.context.netlist_path);
        setup.context.ports = prepared.ports;

        const ArcSpec arc = read_sample(kSource + "/cells/sample_ci.toml").arcs.at(0).arc;
        const ixems::deck::Deck deck = arc_deck(setup.context, arc, {Point{0.01, 1.18}}, name);
        pending[name] = std::async(std::launch::async, simulate, folder, deck.text, deck.expects);
    }
    for (auto& [name, future] : pending) {
        runs[name] = future.get();
        ASSERT_EQ(runs[name].status, 0) << name << "\n" << runs[name].log;
        ASSERT_TRUE(runs[name].parsed.problems.empty()) << name << ": " << runs[name].parsed.problems.front();
    }

    for (const char* measure : {"p0_cell_rise", "p0_cell_fall", "p0_rise_transition", "p0_fall_transition"}) {
        ASSERT_EQ(runs["merged"].parsed.values.count(measure), 1u) << measure;
        const double merged = runs["merged"].parsed.values.at(measure);
        const double drawn = runs["as_drawn"].parsed.values.at(measure);
        EXPECT_NEAR(merged, drawn, 0.001 * std::fabs(drawn)) << measure;
        std::cout << measure << ": merged " << merged * 1e9 << " ns, as drawn " << drawn * 1e9 << " ns, "
                  << 100.0 * (merged - drawn) / drawn << "%\n";
    }
    std::cout << "ngspice: merged " << runs["merged"].seconds << " s, as drawn " << runs["as_drawn"].seconds
              << " s, side by side\n";
}

}  // namespace
