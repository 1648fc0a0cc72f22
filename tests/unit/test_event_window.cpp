#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/measure.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/ngspice.h"
#include "spice/wrdata.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

struct PointRun {
    Waveforms waves;
    PointSetup measure;
    PointResult result;
};

// the point as char places it, less the output slew estimate that needs a probe run
PointSpec char_point(const CellSetup& setup, const Event& event, double transition, double load)
{
    PointSpec spec;
    spec.event = event;
    spec.transition = transition;
    for (const std::string& output : setup.subckt.outputs)
        spec.loads[output] = load;
    double ramp = ramp_time(transition, setup.thresholds, event.edge);
    spec.stop_after_ramp = event.hidden() ? std::max(hidden_floor, hidden_ramps * ramp)
                                          : std::max(switching_floor, switching_ramps * ramp);
    spec.max_step = std::max(0.1e-12, ramp / 10);
    return spec;
}

// one point, waveforms kept
PointRun run_point(const CellSetup& setup, const PointSpec& spec, const std::string& folder)
{
    write_atomic(folder + "/point.sp", transient_deck(setup, point_control(setup, spec, "point.txt"), false));
    run_ngspice(folder, "point.sp", {});
    PointRun run;
    run.waves = read_wrdata(folder + "/point.txt", unripple_test::written_vectors(setup));
    run.measure = point_setup(setup, spec);
    run.result = measure_point(run.waves, run.measure, setup.thresholds);
    return run;
}

// waveforms up to time end
Waveforms cut_at(const Waveforms& waves, double end)
{
    Waveforms cut;
    cut.names = waves.names;
    cut.columns.resize(waves.columns.size());
    for (size_t i = 0; i < waves.time.size() && waves.time[i] <= end; ++i) {
        cut.time.push_back(waves.time[i]);
        for (size_t c = 0; c < waves.columns.size(); ++c)
            cut.columns[c].push_back(waves.columns[c][i]);
    }
    return cut;
}

// pg currents settled after the window
void expect_settled(const PointRun& run)
{
    double largest = 0;
    for (const PgSupply& supply : run.measure.supplies)
        largest = std::max(largest, run.result.pg_peak.at(supply.pin));
    ASSERT_GT(largest, 0);
    for (const PgSupply& supply : run.measure.supplies) {
        const std::vector<double>& current = run.waves.column(supply.column);
        double after = 0;
        for (size_t i = 0; i < run.waves.time.size(); ++i)
            if (run.waves.time[i] >= run.result.window_end)
                after = std::max(after, std::fabs(current[i]));
        EXPECT_LE(after, settle_fraction * largest) << supply.column;
    }
}

// a run cut at the window end is still measured, and a run cut one sample earlier is not
void expect_window_is_tight(const PointRun& run, const Thresholds& thresholds)
{
    const std::vector<double>& time = run.waves.time;
    auto end = std::find(time.begin(), time.end(), run.result.window_end);
    ASSERT_NE(end, time.end());
    ASSERT_GT(end - time.begin(), 1);

    PointSetup at_limit = run.measure;
    at_limit.stop = *end;
    PointResult result = measure_point(cut_at(run.waves, *end), at_limit, thresholds);
    EXPECT_DOUBLE_EQ(result.window_end, run.result.window_end);

    PointSetup past_limit = run.measure;
    past_limit.stop = *(end - 1);
    try {
        measure_point(cut_at(run.waves, *(end - 1)), past_limit, thresholds);
        ADD_FAILURE() << "a run cut before its window end was measured";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("has not settled"), std::string::npos) << error.what();
    }
}

}

TEST(EventWindow, Inv8SlowInputFallDelayNearZero)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", folder.path());
    Event event;
    event.pin = "A";
    event.edge = Edge::rise;
    event.switching["Y"] = Edge::fall;
    PointSpec spec = char_point(kit.setup, event, 1.5e-9, 0.5e-15);
    PointRun run = run_point(kit.setup, spec, folder.path());
    const Thresholds& thresholds = kit.setup.thresholds;

    // output falls before the input is half way
    ASSERT_EQ(run.result.delay.count("v(y)"), 1u);
    double delay = run.result.delay.at("v(y)");
    double input_cross = crossing_time(run.waves.time, run.waves.column("v(a)"), 0.9, true, ramp_start, false);
    double output_cross = crossing_time(run.waves.time, run.waves.column("v(y)"), 0.9, false, ramp_start, true);
    EXPECT_NEAR(delay, output_cross - input_cross, 1e-15);
    EXPECT_LT(delay, 0.05 * spec.transition);
    EXPECT_GT(delay, -0.5 * run.measure.ramp);
    EXPECT_GT(run.result.slew.at("v(y)"), 0);
    std::printf("inv_8 A rise at 1.5 ns, 0.5 fF: delay %.3f ps, window %.3f to %.3f ns, ramp ends at %.3f ns\n",
                delay * 1e12, run.result.window_start * 1e9, run.result.window_end * 1e9,
                (run.measure.start + run.measure.ramp) * 1e9);

    // window past the ramp, currents settled
    EXPECT_DOUBLE_EQ(run.result.window_start, ramp_start);
    EXPECT_GT(run.result.window_end, run.measure.start + run.measure.ramp);
    EXPECT_LT(run.result.window_end, run.waves.time.back());
    expect_settled(run);
    expect_window_is_tight(run, thresholds);
    EXPECT_TRUE(std::isfinite(run.result.internal_energy));
}

TEST(EventWindow, Nand3HiddenEventSettles)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell("sky130_fd_sc_hd__nand3_2", "tt_025C_1v80", folder.path());
    Event event;
    event.pin = "A";
    event.edge = Edge::rise;
    event.side = {{"B", 0}, {"C", 0}};
    ASSERT_TRUE(event.hidden());

    // kit hidden index 0.0531329 ns at the smallest load
    const std::vector<double>& transitions = kit.grids.hidden_transition;
    auto found = std::find_if(transitions.begin(), transitions.end(),
                              [](double value) { return std::fabs(value - 0.0531e-9) < 0.0001e-9; });
    ASSERT_NE(found, transitions.end());
    PointSpec spec = char_point(kit.setup, event, *found, kit.grids.load.front());
    EXPECT_DOUBLE_EQ(spec.stop_after_ramp, hidden_floor);
    PointRun run = run_point(kit.setup, spec, folder.path());

    EXPECT_TRUE(run.result.delay.empty());
    EXPECT_TRUE(std::isfinite(run.result.event_energy));
    EXPECT_NE(run.result.event_energy, 0);
    EXPECT_LT(std::fabs(run.result.event_energy), 100e-15);
    EXPECT_DOUBLE_EQ(run.result.internal_energy, run.result.event_energy);
    std::printf("nand3_2 A rise, B=0 C=0 at %.7f ns: event energy %.4f fJ, window %.3f to %.3f ns of a %.3f ns run\n",
                *found * 1e9, run.result.event_energy * 1e15, run.result.window_start * 1e9,
                run.result.window_end * 1e9, run.waves.time.back() * 1e9);

    EXPECT_GT(run.result.window_end, run.measure.start + run.measure.ramp);
    EXPECT_LT(run.result.window_end, run.waves.time.back());
    expect_settled(run);
    expect_window_is_tight(run, kit.setup.thresholds);
}

// A run that ends while its currents still creep is run again, twice and then four times as long
// after the ramp. inv_8 A rising at 0.5 ns settles a known time after its ramp, so a stop at 70
// percent of that settles on the first longer run, and a stop at a tenth of it on neither.
TEST(EventWindow, UnsettledRunIsRunAgainLonger)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", folder.path());
    Event event;
    event.pin = "A";
    event.edge = Edge::rise;
    event.switching["Y"] = Edge::fall;
    PointSpec spec = char_point(kit.setup, event, 0.5e-9, 50e-15);
    PointRun full = run_point(kit.setup, spec, folder.path());
    double needed = full.result.window_end - (full.measure.start + full.measure.ramp);
    ASSERT_GT(needed, 0);

    Simulator simulator(folder / "runs", Cache(folder / "cache", true), SpiceOptions{}, 1);
    PointSpec short_spec = spec;
    short_spec.stop_after_ramp = 0.7 * needed;
    PointSpec shortest_spec = spec;
    shortest_spec.stop_after_ramp = 0.1 * needed;
    std::vector<PointOutcome> outcomes =
        simulator.run_points({{&kit.setup, short_spec}, {&kit.setup, shortest_spec}}, "retry");
    ASSERT_EQ(outcomes.size(), 2u);

    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    EXPECT_EQ(outcomes[0].key, point_key(kit.setup, short_spec));
    EXPECT_NEAR(outcomes[0].result.delay.at("v(y)"), full.result.delay.at("v(y)"),
                1e-4 * full.result.delay.at("v(y)"));
    EXPECT_NEAR(outcomes[0].result.event_energy, full.result.event_energy,
                1e-3 * std::fabs(full.result.event_energy));

    EXPECT_FALSE(outcomes[1].ok);
    EXPECT_TRUE(outcomes[1].unsettled);
    EXPECT_NE(outcomes[1].error.find("has not settled"), std::string::npos) << outcomes[1].error;
    EXPECT_NE(outcomes[1].error.find("4 times as long"), std::string::npos) << outcomes[1].error;

    // the longer run's result is kept under the short point's own key
    Simulator again(folder / "runs_again", Cache(folder / "cache", true), SpiceOptions{}, 1);
    std::vector<PointOutcome> cached = again.run_points({{&kit.setup, short_spec}}, "retry");
    ASSERT_TRUE(cached[0].ok);
    EXPECT_TRUE(cached[0].cached);
    EXPECT_EQ(again.points_simulated(), 0);
}
