#include <gtest/gtest.h>

#include "icem_sweep.hpp"
#include "kit_setup.hpp"
#include "simulate.hpp"
#include "support.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>

#include "check/icem.hpp"
#include "config/sample.hpp"
#include "deck/template.hpp"
#include "engine/results.hpp"
#include "icem/bank.hpp"
#include "icem/decks.hpp"
#include "icem/deembed.hpp"
#include "icem/network.hpp"
#include "icem/rlc_fit.hpp"

using namespace ixems;
using namespace ixems::test;
namespace fs = std::filesystem;

namespace {

const std::string kTemplate = deck::read_template(kSource + "/decks/supply_ac.sp");

std::string sample_with(const fs::path& folder, const std::string& body)
{
    const fs::path path = folder / "sample.toml";
    std::ofstream(path) << body;
    return path.string();
}

const char* kIcemEntry = R"([[icem]]
cell = "pad_cell"
data = "OUT"
pad = "PAD"
corners = ["tt"]
pairs = ["VDDIO/VSSIO"]
states = [{ name = "off", mode = "tri_state", data_level = 0 }]
)";

std::map<std::string, double> sweep_values(const icem::ZSweep& sweep)
{
    auto values = ac_values(sweep);
    values["points"] = static_cast<double>(sweep.size());
    return values;
}

}  // namespace

// SAMPLE ENTRIES

TEST(FlowIcemSample, EntriesAreRead)
{
    const config::Sample sample = config::read_sample(kSource + "/cells/sample_icem.toml");
    ASSERT_EQ(sample.icem.size(), 1u);
    EXPECT_EQ(sample.icem[0].pairs.at(0), std::make_pair(std::string("VDDIO"), std::string("VSSIO")));
    EXPECT_EQ(sample.icem[0].states.at(1).data_level, 1);
    ASSERT_EQ(sample.deembedding.size(), 1u);
    EXPECT_EQ(sample.deembedding[0].pads, 2);
    EXPECT_DOUBLE_EQ(sample.deembedding[0].load, 10e-12);
    const config::Sample generated = config::read_sample(kSource + "/cells/sample_icem_generated.toml");
    ASSERT_EQ(generated.networks.size(), 6u);
    EXPECT_DOUBLE_EQ(generated.networks[0].c, 10e-9);
    EXPECT_DOUBLE_EQ(generated.networks[2].l, 0.2e-9);
    EXPECT_DOUBLE_EQ(generated.networks[4].c, 0);
    ASSERT_EQ(generated.deembedding.size(), 1u);
    EXPECT_FALSE(generated.deembedding[0].is_bank());
    EXPECT_DOUBLE_EQ(generated.deembedding[0].source_peak, 0.1);
}

TEST(FlowIcemSample, BadEntriesFailWithTheirReason)
{
    const fs::path folder = fresh_folder("icem_sample");
    std::string entry = kIcemEntry;
    auto fails = [&](const std::string& body, const std::string& part) {
        const std::string message = error_of([&] { config::read_sample(sample_with(folder, body)); });
        EXPECT_TRUE(has(message, part)) << message;
    };
    std::string bad_pair = entry;
    bad_pair.replace(bad_pair.find("VDDIO/VSSIO"), 11, "VDDIO");
    fails(bad_pair, "is not SUPPLY/RETURN");
    std::string no_states = entry.substr(0, entry.find("states"));
    fails(no_states, "'states'");
    fails(entry + "per_decade = 4\n", "'per_decade' from 5 to 1000");
    fails(entry + "f_start_hz = 1e9\nf_stop_hz = 5e9\n", "less than a decade");
    std::string bad_level = entry;
    bad_level.replace(bad_level.find("data_level = 0"), 14, "data_level = 2");
    fails(bad_level, "'data_level' of 0 or 1");
    fails("[[network]]\nname = \"n1\"\nfile = \"n1.sp\"\nr_ohm = 1\n", "needs r_ohm and l_nh, c_pf or both");
    fails("[[network]]\nname = \"n 1\"\nfile = \"n1.sp\"\nr_ohm = 1\nl_nh = 1\nc_pf = 1\n", "other than a letter");
    fails("[[network]]\nname = \"n1\"\nfile = \"n1.sp\"\nr_ohm = -1\nl_nh = 1\nc_pf = 1\n", "positive number 'r_ohm'");
}

// SWEEP SPAN AND RESULT

TEST(FlowIcemSweep, PointCountFollowsNgspice)
{
    // 1 MHz to 20 GHz at 20 a decade: 86.02 steps, so 87 points
    EXPECT_EQ(icem::point_count({1e6, 2e10, 20}), 87u);
    // Six whole decades keep their last point
    EXPECT_EQ(icem::point_count(icem::span_around(0.1, 1e-9, 10e-9, 20)), 121u);
    EXPECT_TRUE(has(error_of([] { icem::point_count({1e6, 1e6, 20}); }), "f_start < f_stop"));
}

TEST(FlowIcemSweep, ResultWithAnotherPointCountFails)
{
    const icem::SweepSpan span{1e6, 1e8, 5};   // 11 points
    icem::ZSweep sweep;
    for (int k = 0; k < 11; ++k) {
        const double f = 1e6 * std::pow(10.0, k / 5.0);
        sweep.push_back({f, icem::series_rlc(0.1, 1e-9, 10e-9, f)});
    }
    auto values = sweep_values(sweep);
    EXPECT_EQ(icem::read_ac(span, values).size(), 11u);
    values["points"] = 10;
    EXPECT_TRUE(has(error_of([&] { icem::read_ac(span, values); }), "10 points where 11 were planned"));
    values.erase("points");
    EXPECT_TRUE(has(error_of([&] { icem::read_ac(span, values); }), "lacks its point count"));
}

TEST(FlowIcemSweep, GarbledLineOfTheDeckFailsWithIt)
{
    const std::string output = "f_0 = 1E+06\nzre_0 = 49.5707\nzim_0 = -4792x7\npoints = 1\n";
    const engine::Parsed parsed = engine::parse_results(output, {"points", "f_0", "zre_0", "zim_0"});
    ASSERT_EQ(parsed.problems.size(), 1u);
    EXPECT_TRUE(has(parsed.problems[0], "zim_0 has a value that does not parse: '-4792x7'")) << parsed.problems[0];
}

// GENERATED NETWORK FILES

TEST(FlowIcemNetworks, CommittedFilesAreWhatTheGeneratorWrites)
{
    for (const char* name : {"/cells/sample_icem.toml", "/cells/sample_icem_generated.toml"}) {
        const config::Sample sample = config::read_sample(kSource + name);
        for (const auto& network : sample.networks)
            EXPECT_EQ(read_text(kSource + "/" + network.file),
                      icem::network_file_text(network.name, network.r, network.l, network.c))
                << network.file << ": run make icem-networks";
    }
}

// One generated network swept by ngspice through the supply deck, fitted back, and its written model
// swept again: the model of a series R, L and C is the network itself
TEST(FlowIcemNetworks, SweptNetworkIsRecoveredAndItsModelMatches)
{
    const fs::path folder = fresh_folder("icem_network");
    const double r = 1.0, l = 5e-9, c = 100e-12;
    std::ofstream(folder / "net.sp") << icem::network_file_text("net", r, l, c);
    const icem::SweepSpan span = icem::span_around(r, l, c, 20);
    const deck::Deck deck = icem::subckt_ac_deck(kTemplate, (folder / "net.sp").string(), "net", span, "net");
    const PointRun run = simulate(folder, deck.text, deck.expects);
    ASSERT_TRUE(run.parsed.problems.empty()) << run.parsed.problems.front() << "\n" << run.log;
    const icem::ZSweep sweep = icem::read_ac(span, run.parsed.values);
    const icem::RlcFit fit = icem::fit_rlc(sweep);
    ASSERT_EQ(fit.problem, "");
    EXPECT_NEAR(fit.r, r, 0.05 * r);
    EXPECT_NEAR(fit.l, l, 0.05 * l);
    EXPECT_NEAR(fit.c, c, 0.05 * c);

    // The reactance at the lowest point is 1 / (2 pi f C) with f = f0 / 1000
    const double f0 = 1 / (2 * M_PI * std::sqrt(5e-9 * 100e-12));   // 225.08 MHz
    EXPECT_NEAR(sweep.front().f, f0 / 1000, 1.0);
    EXPECT_NEAR(-sweep.front().z.imag(), 1 / (2 * M_PI * 225079 * 100e-12), 0.01 * 7071);

    std::ofstream(folder / "model.sp") << icem::series_rlc_subckt("model", "vdd", "vss", fit.r, fit.l, fit.c, "model");
    const deck::Deck again = icem::subckt_ac_deck(kTemplate, (folder / "model.sp").string(), "model", span, "model");
    const PointRun model = simulate(folder, again.text, again.expects);
    ASSERT_TRUE(model.parsed.problems.empty()) << model.log;
    const icem::Comparison comparison = icem::compare(sweep, icem::read_ac(span, model.parsed.values));
    EXPECT_LT(comparison.points.at(comparison.worst_complex).complex_error, 0.01);
}

// FIGURES

TEST(FlowIcemFigures, NetworkJustPastFivePercentFails)
{
    icem::RlcFit fit;
    fit.r = 1.0499;
    fit.l = 0.9501e-9;
    fit.c = 1.0501e-12;
    const auto figures = check::network_figures("n", 1.0, 1e-9, 1e-12, fit);
    ASSERT_EQ(figures.size(), 3u);
    EXPECT_TRUE(figures[0].pass);
    EXPECT_TRUE(figures[1].pass);
    EXPECT_FALSE(figures[2].pass);
    EXPECT_NEAR(figures[2].value, 5.01, 1e-9);

    icem::RlcFit failed;
    failed.problem = "inductive band: 0 points above +80 degrees, 5 needed";
    const auto one = check::network_figures("n", 1.0, 1e-9, 1e-12, failed);
    ASSERT_EQ(one.size(), 1u);
    EXPECT_FALSE(one[0].pass);
    EXPECT_TRUE(has(one[0].detail, "inductive band"));
}

TEST(FlowIcemFigures, ModelJustPastTenPercentFails)
{
    icem::Comparison comparison;
    comparison.points = {{1e6, 0.0999, -0.0999, 1.0}, {1e9, 0.1001, 0.05, -3.0}};
    comparison.worst_complex = 1;
    comparison.worst_magnitude = 0;
    comparison.worst_phase = 1;
    const auto figures = check::model_figures("pair", comparison);
    ASSERT_EQ(figures.size(), 2u);
    EXPECT_FALSE(figures[0].pass);
    EXPECT_NEAR(figures[0].value, 10.01, 1e-9);
    EXPECT_TRUE(figures[1].pass);
    EXPECT_NEAR(figures[1].value, -9.99, 1e-9);
    EXPECT_TRUE(has(figures[1].detail, "-3 degrees"));
    EXPECT_TRUE(has(error_of([] { check::model_figures("pair", {}); }), "no point"));
}

TEST(FlowIcemFigures, LeftOutModelMustBeNamedOnThePendingList)
{
    const fs::path folder = fresh_folder("icem_pending");
    std::ofstream(folder / "pending") << "ixems:icem:fit_gpio   missed: cell_tt_vddio_vssio_off 55% at 2.5 GHz\n"
                                         "ixems:liberty:enable  not in CI: cell_tt_vddio_vssio_on\n";
    const std::string pending = (folder / "pending").string();
    EXPECT_EQ(check::pending_row_naming(pending, "ixems:icem:", "cell_tt_vddio_vssio_off"), "ixems:icem:fit_gpio");
    // Named only by a row of another part
    EXPECT_EQ(check::pending_row_naming(pending, "ixems:icem:", "cell_tt_vddio_vssio_on"), "");
    EXPECT_TRUE(has(error_of([&] { check::pending_row_naming((folder / "none").string(), "ixems:icem:", "x"); }),
                    "cannot be read"));
}

// BANK DECK

namespace {

config::SampleDeembedding bank_entry()
{
    const config::Sample sample = config::read_sample(kSource + "/cells/sample_icem.toml");
    return sample.deembedding.at(0);
}

}  // namespace

TEST(FlowDeembed, BankPutsEveryVddioOnTheProbeAndEachPadOnItsOwnNode)
{
    auto setup = kit_setup("tt", {"PAD", "OUT", "VDDIO", "VSSIO", "IN", "OE_N"}, "/scratch/gpiov2.spice");
    const config::SampleDeembedding entry = bank_entry();
    const std::string text = deck::read_template(kSource + "/decks/bank_switch.sp");
    const deck::Deck deck = icem::bank_deck(text, entry, &setup->context, "/z1.sp", "/z2.sp", 1.5, "bank");
    EXPECT_TRUE(has(deck.text, "xpad1 pad_1 out internal vssio in_1 oe_n sky130_fd_io__top_gpiov2")) << deck.text;
    EXPECT_TRUE(has(deck.text, "xpad2 pad_2 out internal vssio in_2 oe_n sky130_fd_io__top_gpiov2"));
    EXPECT_TRUE(has(deck.text, "cload2 pad_2 0 1e-11"));
    EXPECT_TRUE(has(deck.text, "vout out 0 pulse(0 1.8 1e-08 1e-10 1e-10 9.9e-09 2e-08)"));
    EXPECT_TRUE(has(deck.text, "rsense supply external 1.5"));
    EXPECT_TRUE(has(deck.text, "tran 5e-11 7e-08 0 5e-11"));
    // The bank's own supply has no source of its own: it is fed through Rm, Z1 and the probe
    EXPECT_FALSE(has(deck.text, "vvddio "));
    EXPECT_TRUE(has(deck.text, "vvssio vssio 0 0"));
    EXPECT_EQ(deck.expects.size(), 3u + 3u * 1401u);
}

TEST(FlowDeembed, MissingOrGarbledBankResultFailsWithItsSample)
{
    config::SampleDeembedding entry = bank_entry();
    std::map<std::string, double> values{{"samples", 1401}, {"iext_max", 0.02}, {"iext_min", -0.01}};
    for (int k = 0; k < 1401; ++k) {
        values["t_" + std::to_string(k)] = k * 50e-12;
        values["iext_" + std::to_string(k)] = 0.001;
        values["iint_" + std::to_string(k)] = 0.002;
    }
    const icem::BankSamples samples = icem::read_bank(entry, values);
    EXPECT_EQ(samples.times.size(), 1401u);
    EXPECT_DOUBLE_EQ(samples.external_peak, 0.02);

    auto missing = values;
    missing.erase("iint_700");
    EXPECT_TRUE(has(error_of([&] { icem::read_bank(entry, missing); }), "lacks iint_700"));
    auto short_run = values;
    short_run["samples"] = 1400;
    EXPECT_TRUE(has(error_of([&] { icem::read_bank(entry, short_run); }), "1400 samples where 1401 were planned"));

    const engine::Parsed parsed = engine::parse_results("iext_3 = 1.2e-0.3x\n", {"iext_3"});
    ASSERT_EQ(parsed.problems.size(), 1u);
    EXPECT_TRUE(has(parsed.problems[0], "iext_3 has a value that does not parse: '1.2e-0.3x'"));
}

// An ideal source through two generated networks, run by ngspice: the de-embedded current holds the
// probe within the limit, and the drop over Rm holds on the first run
TEST(FlowDeembed, IdealSourceIsDeembeddedWithinTheLimit)
{
    const fs::path folder = fresh_folder("icem_deembed");
    const config::Sample sample = config::read_sample(kSource + "/cells/sample_icem_generated.toml");
    const config::SampleDeembedding& entry = sample.deembedding.at(0);
    const std::string z1 = kSource + "/tests/cases/icem/source_z1.sp", z2 = kSource + "/tests/cases/icem/source_z2.sp";
    const double rm = icem::first_rm({entry.source_peak}, 1);
    const deck::Deck deck =
        icem::bank_deck(deck::read_template(kSource + "/decks/bank_switch.sp"), entry, nullptr, z1, z2, rm, "source");
    const PointRun run = simulate(folder, deck.text, deck.expects);
    ASSERT_TRUE(run.parsed.problems.empty()) << run.parsed.problems.front();
    const icem::BankSamples samples = icem::read_bank(entry, run.parsed.values);
    EXPECT_TRUE(icem::after_bank_run(rm, samples.external_peak, 1).held);

    // Z1 and Z2 at their known values, so only the transform and the deck are under test here
    icem::RlcFit z1_fit, z2_fit;
    z1_fit.form = icem::Form::series_rl;
    z1_fit.r = 0.1;
    z1_fit.l = 2e-9;
    z2_fit.form = icem::Form::series_rc;
    z2_fit.r = 0.2;
    z2_fit.c = 2e-9;
    const icem::BankTiming timing = icem::bank_timing(entry);
    const auto external = icem::last_periods(samples.times, samples.external, timing.settled, entry.period, entry.step);
    const auto internal = icem::last_periods(samples.times, samples.internal, timing.settled, entry.period, entry.step);
    EXPECT_EQ(external.periods, 2);
    const auto deembedded = icem::deembed(external.values, entry.step, entry.bandwidth, [&](double f) {
        return icem::kz(rm, icem::impedance(z1_fit, f), icem::admittance(z2_fit, f));
    });
    const auto error = icem::current_error(deembedded, icem::band_limited(internal.values, entry.step, entry.bandwidth));
    EXPECT_LT(error.worst, 0.05);
    EXPECT_NEAR(error.probe_peak, 0.1, 0.005);
}
