#include "sim_test_support.h"

#include "checks/energy_check.h"
#include "checks/ring_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "ring/ring.h"
#include "ring/spice_ring.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <regex>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::run_unripple;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string library = "lib/unripple_tt.lib";
const std::string xnor2 = "sky130_fd_sc_hd__xnor2_1";

CommandResult ro(const TempFolder& folder, std::vector<std::string> arguments)
{
    arguments.insert(arguments.begin(), "ro");
    arguments.insert(arguments.end(), {"--lib", library, "--build", folder / "build"});
    return run_unripple(arguments, folder.path());
}

// a trapezoid wave sampled every picosecond, rising through mid-rail at rise_ps and falling at
// fall_ps of every period, with ramps of 40 ps
Waveforms pulse_train(int period_ps, int rise_ps, int fall_ps, int stop_ps, double vdd)
{
    const int ramp = 40;
    auto level = [&](int phase) {
        if (phase < rise_ps - ramp / 2)
            return 0.0;
        if (phase < rise_ps + ramp / 2)
            return vdd * (phase - (rise_ps - ramp / 2)) / ramp;
        if (phase < fall_ps - ramp / 2)
            return vdd;
        if (phase < fall_ps + ramp / 2)
            return vdd * ((fall_ps + ramp / 2) - phase) / ramp;
        return 0.0;
    };
    Waveforms waves;
    waves.names = {"v(n0)"};
    waves.columns.assign(1, {});
    for (int step = 0; step <= stop_ps; ++step) {
        waves.time.push_back(step * 1e-12);
        waves.columns[0].push_back(level(step % period_ps));
    }
    return waves;
}

std::string error_text(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// the crossings of an odd ring whose stages have the given delays, one wavefront going round
std::vector<Crossings> ring_crossings(const std::vector<StageDelay>& delays, int cycles)
{
    int stages = int(delays.size());
    std::vector<Crossings> nets(static_cast<size_t>(stages));
    double at = 1e-9;
    bool rising = true;
    int stage = 0;
    for (int step = 0; step < 2 * stages * cycles; ++step) {
        (rising ? nets[size_t(stage)].rises : nets[size_t(stage)].falls).push_back(at);
        stage = (stage + 1) % stages;
        rising = !rising;
        at += rising ? delays[size_t(stage)].rise : delays[size_t(stage)].fall;
    }
    return nets;
}

Prediction prediction(const std::string& key, double period_error, double current_error)
{
    Prediction made;
    made.key = key;
    made.period_error_pct = period_error;
    made.current_error_pct = current_error;
    return made;
}

// the internal_power groups of a pin, as (related pin, when)
std::vector<std::pair<std::string, std::string>> power_groups(const LibGroup& cell, const std::string& pin)
{
    std::vector<std::pair<std::string, std::string>> groups;
    const LibGroup* found = cell.child("pin", pin);
    if (!found)
        throw Error("no pin " + pin);
    for (const LibGroup* group : found->children("internal_power"))
        groups.push_back({group->has("related_pin") ? group->value("related_pin") : "",
                          group->has("when") ? group->value("when") : ""});
    return groups;
}

const LibGroup& only_cell(const LibGroup& library_group, const std::string& cell)
{
    const LibGroup* found = library_group.child("cell", cell);
    if (!found)
        throw Error("no cell " + cell);
    return *found;
}

const LibGroup& table_of(const LibGroup& group, const std::string& type)
{
    for (const LibGroup& child : group.groups)
        if (child.type == type)
            return child;
    throw Error("no " + type + " table");
}

// the ring folder of check's bad-input cases, with a check.json of known text
struct BadRing {
    TempFolder folder;
    std::string ring, known = "{\"written\": \"beforehand\"}\n";

    BadRing()
    {
        CommandResult result = ro(folder, {"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3"});
        if (result.status != 0)
            throw Error("ro failed: " + result.err);
        ring = folder / "build/ro/ro3_inv";
        write_atomic(ring + "/check.json", known);
    }

    void replace(const std::string& file, const std::string& from, const std::string& to)
    {
        std::string text = read_file(ring + "/" + file);
        size_t at = text.find(from);
        if (at == std::string::npos)
            throw Error(file + " holds no " + from);
        write_atomic(ring + "/" + file, text.replace(at, from.size(), to));
    }

    // check refuses in one line that names the cause and leaves check.json alone
    void expect_refused(const std::string& name, const std::string& says)
    {
        CommandResult result = run_unripple({"check", name, "--build", folder / "build"}, folder.path());
        EXPECT_EQ(result.status, 2) << result.out << result.err;
        std::vector<std::string> lines = text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_NE(lines.front().find(says), std::string::npos) << lines.front();
        EXPECT_EQ(result.out.find("period_error_pct"), std::string::npos) << result.out;
        EXPECT_EQ(read_file(ring + "/check.json"), known);
    }
};

}

TEST(RingCheck, WaveThatNeverCrossesMidRailHasNoPeriod)
{
    Waveforms waves = pulse_train(1000, 200, 500, 10000, 1.8);
    for (double& value : waves.columns[0])
        value *= 0.4;
    Crossings crossings = full_swing_crossings(waves.time, waves.column("v(n0)"), 1.8);
    EXPECT_TRUE(crossings.rises.empty());
    EXPECT_TRUE(crossings.falls.empty());
    std::string message = error_text([&] { period_window(crossings.rises, "the low wave"); });
    EXPECT_NE(message.find("the low wave gave 0 rising edges"), std::string::npos) << message;
    EXPECT_NE(message.find("did not oscillate"), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
}

TEST(RingCheck, PeriodNeedsSkippedAndMeasuredEdgesAndOneMore)
{
    const int needed = skipped_edges + measured_cycles + 1;

    // one rising edge short of the count
    Waveforms short_run = pulse_train(1000, 200, 500, (needed - 1) * 1000 - 100, 1.8);
    std::vector<double> short_rises = full_swing_crossings(short_run.time, short_run.column("v(n0)"), 1.8).rises;
    ASSERT_EQ(short_rises.size(), size_t(needed - 1));
    std::string message = error_text([&] { period_window(short_rises, "the short wave"); });
    EXPECT_NE(message.find("gave " + std::to_string(needed - 1) + " rising edges"), std::string::npos) << message;
    EXPECT_NE(message.find("fewer than the " + std::to_string(needed)), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;

    // exactly the count
    Waveforms run = pulse_train(1000, 200, 500, needed * 1000 - 100, 1.8);
    std::vector<double> rises = full_swing_crossings(run.time, run.column("v(n0)"), 1.8).rises;
    ASSERT_EQ(rises.size(), size_t(needed));
    PeriodWindow window = period_window(rises, "the wave");
    EXPECT_NEAR(window.start, (skipped_edges + 0.2) * 1e-9, 1e-15);
    EXPECT_NEAR(window.end, (skipped_edges + measured_cycles + 0.2) * 1e-9, 1e-15);
    EXPECT_NEAR(window.period, 1e-9, 1e-15);
}

TEST(RingCheck, RisingAndFallingCrossingsAreKeptApart)
{
    // high for 300 ps and low for 700 ps of every nanosecond
    Waveforms waves = pulse_train(1000, 200, 500, 9900, 1.8);
    Crossings crossings = full_swing_crossings(waves.time, waves.column("v(n0)"), 1.8);
    ASSERT_EQ(crossings.rises.size(), 10u);
    ASSERT_EQ(crossings.falls.size(), 10u);
    for (size_t k = 0; k < 10; ++k) {
        EXPECT_NEAR(crossings.rises[k], (double(k) + 0.2) * 1e-9, 1e-15) << k;
        EXPECT_NEAR(crossings.falls[k], (double(k) + 0.5) * 1e-9, 1e-15) << k;
    }
}

TEST(RingCheck, IcarusEdgesCountOnlyFullLevelChanges)
{
    const std::string log = "VCD info: dumpfile opened\n"
                            "edge n0 x 0.000000\n"
                            "edge n0 1 0.010000\n"
                            "edge n0 0 0.050000\n"
                            "edge n0 1 0.125000\n"
                            "edge n0 x 0.200000\n"
                            "edge n0 1 0.210000\n"
                            "edge n1 0 0.000000\n"
                            "edge n1 1 0.080000\n"
                            "edge n1 0 0.170000\n"
                            "ring_tb.v:12: $finish called at 300000 (1fs)\n";
    std::map<std::string, DigitalEdges> edges = parse_icarus_edges(log, "vvp.log");
    ASSERT_EQ(edges.size(), 2u);
    const DigitalEdges& n0 = edges.at("n0");
    ASSERT_EQ(n0.rises.size(), 1u);
    EXPECT_NEAR(n0.rises[0], 0.125e-9, 1e-18);
    ASSERT_EQ(n0.falls.size(), 1u);
    EXPECT_NEAR(n0.falls[0], 0.05e-9, 1e-18);
    const DigitalEdges& n1 = edges.at("n1");
    ASSERT_EQ(n1.rises.size(), 1u);
    EXPECT_NEAR(n1.rises[0], 0.08e-9, 1e-18);
    ASSERT_EQ(n1.falls.size(), 1u);
    EXPECT_NEAR(n1.falls[0], 0.17e-9, 1e-18);

    for (const std::string line : {"edge n0 1", "edge n0 1 0.1ns", "edge n0 10 0.1", "edge n0 1 0.1 extra", "edge n0 q 0.1"}) {
        std::string message = error_text([&] { parse_icarus_edges("edge n0 0 0.0\n" + line + "\n", "vvp.log"); });
        EXPECT_NE(message.find("vvp.log:2"), std::string::npos) << line << ": " << message;
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
    }
}

TEST(RingCheck, IcarusCurrentIsTheEdgeEnergiesOverTheWindow)
{
    RingFile ring;
    ring.name = "ro3_test";
    ring.stages = 3;
    ring.vdd = 1.8;
    RingEnergies energies;
    for (const std::string net : {"n0", "n1", "n2"})
        energies.nets[net] = {2e-15, 3e-15, 4e-15};
    energies.leakage = 9e-9;

    // every net rises at its phase of a 300 ps period and falls half a period later
    auto log_of = [](int cycles) {
        std::string log = "edge n0 0 0.000000\nedge n1 0 0.000000\nedge n2 0 0.000000\n";
        for (int cycle = 0; cycle < cycles; ++cycle)
            for (int net = 0; net < 3; ++net) {
                double rise = 0.3 * cycle + 0.1 * net + 0.01;
                log += "edge n" + std::to_string(net) + " 1 " + fixed_number(rise, 6) + "\n";
                log += "edge n" + std::to_string(net) + " 0 " + fixed_number(rise + 0.15, 6) + "\n";
            }
        return log;
    };

    std::string message = error_text(
        [&] { icarus_current(ring, energies, parse_icarus_edges(log_of(skipped_edges + measured_cycles), "vvp.log")); });
    EXPECT_NE(message.find("gave " + std::to_string(skipped_edges + measured_cycles) + " rising edges"),
              std::string::npos)
        << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;

    IcarusPrediction icarus =
        icarus_current(ring, energies, parse_icarus_edges(log_of(skipped_edges + measured_cycles + 1), "vvp.log"));
    EXPECT_NEAR(icarus.window.period, 0.3e-9, 1e-18);
    for (const std::string net : {"n0", "n1", "n2"})
        EXPECT_EQ(icarus.toggles.at(net), std::make_pair(measured_cycles, measured_cycles)) << net;
    double per_cycle = 3 * (2e-15 + 3e-15 + 4e-15 * 1.8 * 1.8);
    double current = per_cycle / (0.3e-9 * 1.8) + 9e-9 / 1.8;
    EXPECT_NEAR(icarus.current, current, 1e-9 * current);
}

TEST(RingCheck, StageDelaysKeepEachStagesRiseAndFall)
{
    std::vector<StageDelay> delays = {{30e-12, 20e-12}, {45e-12, 17e-12}, {38e-12, 26e-12}};
    std::vector<Crossings> nets = ring_crossings(delays, 12);
    PeriodWindow window = period_window(nets[0].rises, "the synthetic ring");
    EXPECT_NEAR(window.period, 176e-12, 1e-18);

    std::vector<StageDelay> measured = stage_delays(nets, window);
    ASSERT_EQ(measured.size(), delays.size());
    for (size_t k = 0; k < delays.size(); ++k) {
        EXPECT_NEAR(measured[k].rise, delays[k].rise, 1e-18) << "stage " << k;
        EXPECT_NEAR(measured[k].fall, delays[k].fall, 1e-18) << "stage " << k;
    }

    nets[1].falls.clear();
    EXPECT_THROW(stage_delays(nets, window), Error);
}

TEST(RingCheck, WorstPredictionTakesTheLargestMagnitudeInEitherOrder)
{
    std::vector<Prediction> predictions = {prediction("sta_sdf", 3.0, -0.5), prediction("sta_own", -4.0, 0.2),
                                           prediction("icarus", 1.0, -2.0)};
    EXPECT_EQ(worst_prediction(predictions, true).key, "sta_own");
    EXPECT_EQ(worst_prediction(predictions, false).key, "icarus");
    std::reverse(predictions.begin(), predictions.end());
    EXPECT_EQ(worst_prediction(predictions, true).key, "sta_own");
    EXPECT_EQ(worst_prediction(predictions, false).key, "icarus");

    std::vector<Prediction> pair = {prediction("small", 2.5, 0.1), prediction("large", -2.6, -0.3)};
    EXPECT_EQ(worst_prediction(pair, true).key, "large");
    EXPECT_EQ(worst_prediction(pair, false).key, "large");
    std::reverse(pair.begin(), pair.end());
    EXPECT_EQ(worst_prediction(pair, true).key, "large");
    EXPECT_EQ(worst_prediction(pair, false).key, "large");
}

TEST(RingCheck, ErrorHistogramCountsOnePercentBins)
{
    std::vector<std::string> rows = split_lines(error_histogram({0.3, -1.5, 2.1, -0.2, 0.7}));
    rows.erase(std::remove_if(rows.begin(), rows.end(), [](const std::string& row) { return row.empty(); }),
               rows.end());
    const std::vector<std::pair<std::string, int>> bins = {
        {"-2 to -1 %", 1}, {"-1 to 0 %", 1}, {"0 to +1 %", 2}, {"+1 to +2 %", 0}, {"+2 to +3 %", 1}};
    ASSERT_EQ(rows.size(), bins.size()) << error_histogram({0.3, -1.5, 2.1, -0.2, 0.7});
    for (size_t k = 0; k < bins.size(); ++k) {
        EXPECT_EQ(trim(rows[k]).rfind(bins[k].first, 0), 0u) << rows[k];
        EXPECT_EQ(std::count(rows[k].begin(), rows[k].end(), '#'), bins[k].second) << rows[k];
    }

    EXPECT_THROW(error_histogram({}), Error);
    EXPECT_THROW(error_histogram({0.5, std::numeric_limits<double>::quiet_NaN()}), Error);
}

TEST(RingCheck, CellLibraryKeepsTheGroupsOfTheSideState)
{
    std::string text = read_file(library);
    LibGroup cut = parse_liberty(ring_cell_library(text, library, xnor2, "A", {{"B", 0}}), "ring_cells.lib");
    const LibGroup& cell = only_cell(cut, xnor2);
    auto groups = power_groups(cell, "Y");
    auto has = [&](const std::string& related, const std::string& when) {
        return std::count(groups.begin(), groups.end(), std::make_pair(related, when));
    };
    EXPECT_EQ(has("A", "!B"), 1);
    EXPECT_EQ(has("A", "B"), 0);
    EXPECT_EQ(has("B", "!A"), 1);
    EXPECT_EQ(has("B", "A"), 1);
    EXPECT_EQ(groups.size(), 3u);
}

TEST(RingCheck, CellLibraryDropsTheRingPinsHiddenPowerOutsideTheState)
{
    const std::string nand3 = "sky130_fd_sc_hd__nand3_2";
    std::string text = read_file(library);
    LibGroup full = parse_liberty_file_cells(library, {nand3});
    ASSERT_EQ(power_groups(only_cell(full, nand3), "A").size(), 3u);

    LibGroup cut = parse_liberty(ring_cell_library(text, library, nand3, "A", {{"B", 1}, {"C", 1}}), "ring_cells.lib");
    const LibGroup& cell = only_cell(cut, nand3);
    EXPECT_TRUE(power_groups(cell, "A").empty());
    auto output = power_groups(cell, "Y");
    EXPECT_EQ(std::count_if(output.begin(), output.end(), [](const auto& group) { return group.first == "A"; }), 1);
}

TEST(RingCheck, CellLibraryRefusesAWhenOnTheRingPinAndAMissingCell)
{
    std::string text = read_file(library);
    size_t cell = text.find("cell (\"" + xnor2 + "\")");
    ASSERT_NE(cell, std::string::npos);
    const std::string group = "related_pin : \"A\";\n        when : \"!B\";";
    size_t at = text.find(group, cell);
    ASSERT_NE(at, std::string::npos);
    std::string named = text;
    named.replace(at, group.size(), "related_pin : \"A\";\n        when : \"A&!B\";");
    std::string message = error_text([&] { ring_cell_library(named, "named.lib", xnor2, "A", {{"B", 0}}); });
    EXPECT_NE(message.find("names the ring pin A"), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;

    message = error_text([&] { ring_cell_library(text, library, "sky130_fd_sc_hd__nor2_1", "A", {{"B", 0}}); });
    EXPECT_NE(message.find("is not a cell of"), std::string::npos) << message;
}

namespace {

// the ring of the hand calculation, 13 stages of xnor2_1 through A with B low
struct Xnor2Ring {
    TempFolder folder;
    RingFile ring;

    Xnor2Ring()
    {
        CommandResult result = ro(folder, {"--cell", xnor2, "--stages", "13", "--name", "ro13_xnor2"});
        if (result.status != 0)
            throw Error("ro failed: " + result.err);
        ring = read_ring_file(folder / "build/ro/ro13_xnor2");
    }

    std::string run_folder(const std::string& name) const
    {
        std::string run = folder / name;
        fs::create_directories(run);
        return run;
    }
};

// supply current of the ring by hand from the full library, not ring_cells.lib: every net rises
// and falls once a period, which draws both internal energies and C V^2
struct HandCurrent {
    double charge = 0;      // coulombs a period
    double leakage = 0;     // amperes

    double at(double period) const { return charge / period + leakage; }
};

HandCurrent hand_current(const RingFile& ring, const std::string& when)
{
    LibGroup full = parse_liberty_file_cells(library, {xnor2});
    LibertyHeader header = read_header(full);
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_scale(), 1.0);
    const LibGroup& cell = only_cell(full, xnor2);

    const LibGroup* group = nullptr;
    for (const LibGroup* power : cell.child("pin", "Y")->children("internal_power"))
        if (power->has("related_pin") && power->value("related_pin") == "A" && power->value("when") == when)
            group = power;
    if (!group)
        throw Error("no internal_power group of A with when " + when);
    double rise = table_lookup(table_of(*group, "rise_power"), ring.slew_fall_ns, ring.output_rise_ff * 1e-3) * 1e-12;
    double fall = table_lookup(table_of(*group, "fall_power"), ring.slew_rise_ns, ring.output_fall_ff * 1e-3) * 1e-12;
    double load = ring.output_rise_ff * 1e-15;

    double leakage = 0;
    for (const LibGroup* power : cell.children("leakage_power"))
        if (power->value("when") == "!A&!B" || power->value("when") == "A&!B")
            leakage += 0.5 * power->number("value") * header.leakage_power_scale();

    HandCurrent hand;
    hand.charge = ring.stages * (rise + fall + load * ring.vdd * ring.vdd) / ring.vdd;
    hand.leakage = ring.stages * leakage / ring.vdd;
    return hand;
}

}

TEST(RingCheck, IcarusPeriodIsTheSumOfTheSdfStageDelays)
{
    Xnor2Ring xnor;
    ASSERT_EQ(xnor.ring.stages, 13);
    ASSERT_EQ(xnor.ring.side, (std::map<std::string, int>{{"B", 0}}));
    nlohmann::json json = nlohmann::json::parse(read_file(xnor.ring.folder + "/ring.json"));
    double sum = 0;
    for (const nlohmann::json& stage : json.at("stage_delays"))
        sum += stage.at("rise_ns").get<double>() + stage.at("fall_ns").get<double>();
    ASSERT_EQ(json.at("stage_delays").size(), 13u);

    // a period of twice the rise or twice the fall must not pass
    ASSERT_GT(std::fabs(json.at("stage_delays")[0].at("rise_ns").get<double>() -
                        json.at("stage_delays")[0].at("fall_ns").get<double>()),
              0.1 * sum / 26);

    IcarusPrediction icarus = run_icarus_prediction(xnor.ring, xnor.run_folder("icarus"));
    std::printf("ro13_xnor2: Icarus period %.6f ns, SDF stage sum %.6f ns\n", icarus.window.period / 1e-9, sum);
    EXPECT_TRUE(unripple_test::agrees(icarus.window.period, sum * 1e-9, 0.0005, 0));
}

TEST(RingCheck, IcarusAndStaCurrentsMatchTheStatesEnergiesByHand)
{
    Xnor2Ring xnor;
    HandCurrent own = hand_current(xnor.ring, "!B");
    HandCurrent other = hand_current(xnor.ring, "B");

    IcarusPrediction icarus = run_icarus_prediction(xnor.ring, xnor.run_folder("icarus"));
    StaPrediction sta = run_sta_prediction(xnor.ring, StaSource::sdf, xnor.run_folder("sta"));
    double icarus_hand = own.at(icarus.window.period), sta_hand = own.at(sta.period);
    std::printf("ro13_xnor2: Icarus %.6f mA (hand %.6f, with the B group %.6f), OpenSTA %.6f mA (hand %.6f, with "
                "the B group %.6f)\n",
                icarus.current / 1e-3, icarus_hand / 1e-3, other.at(icarus.window.period) / 1e-3, sta.current / 1e-3,
                sta_hand / 1e-3, other.at(sta.period) / 1e-3);

    EXPECT_TRUE(unripple_test::agrees(icarus.current, icarus_hand, 0.005, 0));
    EXPECT_TRUE(unripple_test::agrees(sta.current, sta_hand, 0.02, 0));
    EXPECT_FALSE(unripple_test::agrees(icarus.current, other.at(icarus.window.period), 0.005, 0));
    EXPECT_FALSE(unripple_test::agrees(sta.current, other.at(sta.period), 0.02, 0));
}

TEST(RingCheck, LibertyAlonePeriodIsTheStageTablesAtThePinLoadsByHand)
{
    // nand2_1 with 5 fF of wire, so that a lost wire or pin load moves the period by far more than the bound
    TempFolder folder;
    CommandResult made = ro(folder, {"--cell", "sky130_fd_sc_hd__nand2_1", "--stages", "13", "--name", "ro13_nand2",
                                     "--wire-cap", "0.005"});
    ASSERT_EQ(made.status, 0) << made.err;
    RingFile ring = read_ring_file(folder / "build/ro/ro13_nand2");
    ASSERT_EQ(ring.pin, "A");

    LibGroup full = parse_liberty_file_cells(library, {"sky130_fd_sc_hd__nand2_1"});
    const LibGroup& cell = only_cell(full, "sky130_fd_sc_hd__nand2_1");
    const LibGroup* pin = cell.child("pin", "A");
    ASSERT_NE(pin, nullptr);
    double pin_rise = pin->number("rise_capacitance"), pin_fall = pin->number("fall_capacitance");
    const LibGroup* arc = nullptr;
    for (const LibGroup* timing : cell.child("pin", "Y")->children("timing"))
        if (timing->value("related_pin") == "A" && !timing->has("when"))
            arc = timing;
    ASSERT_NE(arc, nullptr);

    // each stage inverts, and its output net carries the next pin of that edge and the wire
    auto path = [&](bool input_rises, double slew, double wire) {
        double arrival = 0;
        for (int k = 0; k < ring.stages; ++k) {
            bool output_rises = !input_rises;
            double load = (output_rises ? pin_rise : pin_fall) + wire;
            arrival += table_lookup(table_of(*arc, output_rises ? "cell_rise" : "cell_fall"), slew, load);
            slew = table_lookup(table_of(*arc, output_rises ? "rise_transition" : "fall_transition"), slew, load);
            input_rises = output_rises;
        }
        return arrival * 1e-9;
    };
    auto period = [&](double wire) {
        return path(true, ring.slew_rise_ns, wire) + path(false, ring.slew_fall_ns, wire);
    };
    double hand = period(ring.wire / 1e-12), without_wire = period(0);

    fs::create_directories(folder / "sta");
    StaPrediction sta = run_sta_prediction(ring, StaSource::liberty, folder / "sta");
    std::printf("ro13_nand2: OpenSTA from the Liberty alone %.6f ns, by hand %.6f ns, without the wire %.6f ns\n",
                sta.period / 1e-9, hand / 1e-9, without_wire / 1e-9);
    EXPECT_TRUE(unripple_test::agrees(sta.period, hand, 0.002, 0));
    EXPECT_FALSE(unripple_test::agrees(sta.period, without_wire, 0.05, 0));

    // the ring views carry the charge file's excess on every net, which the Liberty alone leaves out
    StaPrediction own = run_sta_prediction(ring, StaSource::own, folder / "sta");
    EXPECT_GE(own.period, sta.period);
}

TEST(RingCheck, MissingRingFolderIsRefused)
{
    BadRing bad;
    bad.expect_refused("ro3_none", "no ring folder");
    EXPECT_FALSE(fs::exists(bad.folder / "build/ro/ro3_none"));
}

TEST(RingCheck, MissingViewIsRefused)
{
    BadRing bad;
    fs::remove(bad.ring + "/ring.sdf");
    bad.expect_refused("ro3_inv", "has no ring.sdf");
}

TEST(RingCheck, GarbledRingFileIsRefused)
{
    BadRing bad;
    write_atomic(bad.ring + "/ring.json", "{\"name\": \"ro3_inv\", \"stages\": \n");
    bad.expect_refused("ro3_inv", "ring.json does not read as ro wrote it");
}

TEST(RingCheck, RingThatNeverStartsIsRefused)
{
    BadRing bad;
    std::string text = read_file(bad.ring + "/ring.sp");
    size_t at = text.find("\n.ic ");
    ASSERT_NE(at, std::string::npos);
    text.erase(at + 1, text.find('\n', at + 1) - at);
    write_atomic(bad.ring + "/ring.sp", text);
    bad.expect_refused("ro3_inv", "did not oscillate");
}

TEST(RingCheck, OpenStaWarningIsRefused)
{
    // OpenSTA warns that the renamed net is not in the design and carries on without it
    BadRing bad;
    bad.replace("ring.spef", "*D_NET n0 ", "*D_NET n0_renamed ");
    bad.expect_refused("ro3_inv", "OpenSTA with ring.sdf on ro3_inv warned or erred");
}

TEST(RingCheck, SdfThatIcarusCannotReadIsRefused)
{
    // OpenSTA takes a RETAIN entry and vvp reports it as an SDF ERROR, which keeps the fault past both OpenSTA runs
    BadRing bad;
    bad.replace("ring.sdf", "(IOPATH A Y (", "(IOPATH A Y (RETAIN (0.001:0.001:0.001)) (");
    bad.expect_refused("ro3_inv", "vvp did not take ring.sdf");
}

TEST(RingCheck, CleanRunWritesCheckFileAndFigures)
{
    TempFolder folder;
    CommandResult made = ro(folder, {"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3"});
    ASSERT_EQ(made.status, 0) << made.err;
    CommandResult result = run_unripple({"check", "ro3_inv", "--build", folder / "build"}, folder.path());
    ASSERT_TRUE(result.status == 0 || result.status == 1) << result.out << result.err;

    std::string path = folder / "build/ro/ro3_inv/check.json";
    ASSERT_TRUE(file_exists(path));
    nlohmann::json check = nlohmann::json::parse(read_file(path));
    for (const std::string key : {"ngspice", "sta_sdf", "sta_own", "icarus", "sta_liberty"})
        EXPECT_TRUE(check.contains(key)) << key;
    EXPECT_GT(check.at("ngspice").at("period_ns").get<double>(), 0);
    EXPECT_EQ(check.at("passed").get<bool>(), result.status == 0);
    for (const std::string name : {"period_error_pct", "current_error_pct", "liberty_period_error_pct"}) {
        std::smatch match;
        EXPECT_TRUE(std::regex_search(result.out, match, std::regex("(^|\n)" + name + " = [-+0-9.eE]+\n"))) << result.out;
    }
}
