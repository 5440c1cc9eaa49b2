#include <gtest/gtest.h>

#include "support.hpp"

#include <string>
#include <vector>

#include "ibis/read_back.hpp"
#include "ibis/reader.hpp"

using namespace ixems::ibis;
using namespace ixems::test;

namespace {

// The sample's typ [Rising Waveform] crosses half its 1.65 V swing between 0.2 and 0.3 ns, and its
// typ [Pulldown] gives 49.203 mA at 1.65 V
File sample() { return read_ibs(kSource + "/tests/cases/ibis/sample.ibs"); }

SecondRun run_of(double rising, double current, double voltage = 1.65)
{
    SecondRun run;
    run.rising.x = {0.0, 1e-9};
    run.rising.y = {rising, rising};
    run.voltage = voltage;
    run.current = current;
    run.vddio = 3.3;
    return run;
}

std::vector<bool> passes(const File& file, const SecondRun& run)
{
    std::vector<bool> result;
    for (const auto& f : read_back_figures("pad", file, "gpiov2_out", run))
        result.push_back(f.pass);
    return result;
}

}  // namespace

TEST(IbisReadBack, RisingWithinTheLevelSharePassesJustPastFails)
{
    const File written = sample();
    // 2% of 3.3 V is 66 mV
    const auto inside = read_back_figures("pad", written, "gpiov2_out", run_of(0.825 + 0.065, 0.049203));
    ASSERT_EQ(inside.size(), 2u);
    EXPECT_EQ(inside[0].name, "pad/read_back_rising");
    EXPECT_TRUE(inside[0].pass) << inside[0].detail;
    EXPECT_NEAR(inside[0].value, 65.0, 1e-6);
    EXPECT_NEAR(inside[0].limit, 66.0, 1e-9);
    EXPECT_FALSE(read_back_figures("pad", written, "gpiov2_out", run_of(0.825 - 0.067, 0.049203))[0].pass);
}

TEST(IbisReadBack, PulldownWithinTheIvLimitPassesJustPastFails)
{
    const File written = sample();
    const double table = 0.049203;
    EXPECT_EQ(passes(written, run_of(0.825, table / 1.049)), (std::vector<bool>{true, true}));
    EXPECT_EQ(passes(written, run_of(0.825, table / 1.051)), (std::vector<bool>{true, false}));
    // Below 10 mA the 0.5 mA floor holds
    const double small = 0.0213 * 0.02;
    EXPECT_EQ(passes(written, run_of(0.825, small + 0.00049, 0.01)), (std::vector<bool>{true, true}));
    EXPECT_EQ(passes(written, run_of(0.825, small + 0.00051, 0.01)), (std::vector<bool>{true, false}));
}

TEST(IbisReadBack, MissingModelTableOrPointFails)
{
    const File written = sample();
    const SecondRun good = run_of(0.825, 0.049203);
    File other = written;
    other.models[0].name = "gpiov2_pp_fast";
    EXPECT_EQ(passes(other, good), (std::vector<bool>{false, false}));

    File no_pulldown = written;
    no_pulldown.models[0].iv.erase(no_pulldown.models[0].iv.begin());
    EXPECT_EQ(passes(no_pulldown, good), (std::vector<bool>{true, false}));
    File no_rising = written;
    no_rising.models[0].waveforms.erase(no_rising.models[0].waveforms.begin());
    EXPECT_EQ(passes(no_rising, good), (std::vector<bool>{false, true}));

    EXPECT_EQ(passes(written, run_of(0.825, 0.049203, 7.0)), (std::vector<bool>{true, false}));   // past the table
    SecondRun late = good;
    late.rising.x = {1e-9, 2e-9};
    EXPECT_EQ(passes(written, late), (std::vector<bool>{false, true}));
    SecondRun broken = good;
    broken.problem = "gpiov2_out_tt_second_rise: ngspice exited 1";
    const auto figures = read_back_figures("pad", written, "gpiov2_out", broken);
    EXPECT_EQ(passes(written, broken), (std::vector<bool>{false, false}));
    EXPECT_TRUE(has(figures[1].detail, "exited 1"));
}
