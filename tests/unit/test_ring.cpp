#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "char/measure.h"
#include "kit/liberty_parse.h"
#include "ring/ring.h"
#include "ring/spice_ring.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "views/charge_file.h"
#include "views/netlist_report.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::agrees;
using unripple_test::measurements;
using unripple_test::run_unripple;
using unripple_test::shell_quote;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string library = "lib/unripple_tt.lib";

CommandResult ro(const TempFolder& folder, std::vector<std::string> arguments)
{
    arguments.insert(arguments.begin(), "ro");
    arguments.insert(arguments.end(), {"--build", folder / "build"});
    if (std::find(arguments.begin(), arguments.end(), "--lib") == arguments.end())
        arguments.insert(arguments.end(), {"--lib", library});
    return run_unripple(arguments, folder.path());
}

// every file under a folder, or none when it is absent
size_t files_under(const std::string& folder)
{
    if (!fs::exists(folder))
        return 0;
    size_t count = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
        (void)entry;
        ++count;
    }
    return count;
}

// a refusal: exit 2, one line naming the fault, and nothing under build/ro
void expect_refused(const std::vector<std::string>& arguments, const std::string& says)
{
    TempFolder folder;
    CommandResult result = ro(folder, arguments);
    std::vector<std::string> lines = text_lines(result.err);
    EXPECT_EQ(result.status, 2) << result.out << result.err;
    ASSERT_EQ(lines.size(), 1u) << result.err;
    EXPECT_NE(lines.front().find(says), std::string::npos) << lines.front();
    EXPECT_EQ(files_under(folder / "build/ro"), 0u);
}

nlohmann::json ring_json(const std::string& folder)
{
    return nlohmann::json::parse(read_file(folder + "/ring.json"));
}

Waveforms square_wave(double period, double stop, double vdd, double start_level)
{
    Waveforms waves;
    waves.names = {"v(n0)", "i(vvpwr)", "i(vvpb)"};
    waves.columns.assign(3, {});
    for (int j = 0; j * period / 100 <= stop + 1e-18; ++j) {
        double level = j % 100 < 50 ? start_level : vdd - start_level;
        waves.time.push_back(j * period / 100);
        waves.columns[0].push_back(level);
        waves.columns[1].push_back(-1e-4);
        waves.columns[2].push_back(-1e-6);
    }
    return waves;
}

}

TEST(RingNames, ShortNameDropsLibraryAndDrive)
{
    EXPECT_EQ(short_cell_name("sky130_fd_sc_hd__mux2i_1"), "mux2i");
    EXPECT_EQ(short_cell_name("sky130_fd_sc_hd__a2bb2o_1"), "a2bb2o");
    EXPECT_EQ(short_cell_name("sky130_fd_sc_hd__inv_8"), "inv");
    EXPECT_EQ(short_cell_name("sky130_fd_sc_hd__fa_1"), "fa");
}

TEST(RingNames, NameThatWouldLeaveTheRingFolderIsRefused)
{
    EXPECT_NO_THROW(check_ring_name("ro13_a2bb2o_b2"));
    for (const std::string name : {"", "..", ".hidden", "../x", "a/b", "/tmp/x", "a b"})
        EXPECT_THROW(check_ring_name(name), Error) << name;
}

TEST(RingState, FullSideStateIsRead)
{
    std::vector<std::string> inputs = {"A1_N", "A2_N", "B1", "B2"};
    std::map<std::string, int> state = parse_side_state("A2_N=0, B1=0,B2=1", "A1_N", inputs);
    EXPECT_EQ(state, (std::map<std::string, int>{{"A2_N", 0}, {"B1", 0}, {"B2", 1}}));
}

TEST(RingState, BadStatesAreRefusedInOneLine)
{
    std::vector<std::string> inputs = {"A1_N", "A2_N", "B1", "B2"};
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"A2_N=0,A2_N=1,B1=0,B2=0", "twice"},
        {"A2_N=0,B1=0", "leaves out the side input B2"},
        {"A1_N=0,A2_N=0,B1=0,B2=0", "names the ring pin"},
        {"A2_N=0,B1=0,C=0,B2=0", "C is not an input"},
        {"A2_N=2,B1=0,B2=0", "must be 0 or 1"},
        {"A2_N,B1=0,B2=0", "PIN=0 or PIN=1"},
    };
    for (const auto& [text, says] : cases) {
        try {
            parse_side_state(text, "A1_N", inputs);
            ADD_FAILURE() << text << " was taken";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_NE(message.find(says), std::string::npos) << text << ": " << message;
            EXPECT_EQ(message.find('\n'), std::string::npos);
        }
    }
}

TEST(RingInput, StageCountsOtherThanOddAndThreeOrMoreAreRefused)
{
    for (const std::string stages : {"1", "2", "4"}) {
        SCOPED_TRACE(stages + " stages");
        expect_refused({"--cell", "sky130_fd_sc_hd__inv_8", "--stages", stages}, "odd number of stages");
    }
}

TEST(RingInput, BadInputWritesNoFolder)
{
    const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
    expect_refused({"--cell", "sky130_fd_sc_hd__buf_1", "--stages", "13"}, "does not invert through any pin");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--pin", "B1"}, "does not invert through B1");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--pin", "Z"}, "Z is not an input pin");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--pin", "X"}, "X is not an input pin");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--pin", "A1_N", "--state", "A2_N=1,B1=0,B2=0"},
                   "does not invert through A1_N with A2_N=1,B1=0,B2=0");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--state", "A2_N=0,A2_N=0,B1=0"}, "names A2_N twice");
    expect_refused({"--cell", "sky130_fd_sc_hd__nor2_1", "--stages", "13"}, "is not a cell of");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--emit", "sdf,gds"}, "unknown kind 'gds'");
    expect_refused({"--cell", a2bb2o, "--stages", "13", "--wire-cap", "-0.001"}, "--wire-cap must be zero or more");
    for (const std::string name : {"../escape", "..", "a/b"})
        expect_refused({"--cell", a2bb2o, "--stages", "13", "--name", name}, "inside build/ro");
    expect_refused({"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "13", "--lib", "lib/nokit.lib"}, "no library");
}

TEST(RingInput, ThreeStagesAreTaken)
{
    TempFolder folder;
    CommandResult result = ro(folder, {"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3"});
    ASSERT_EQ(result.status, 0) << result.err;
    for (const std::string file : {"ring.v", "chain.v", "ring.sdf", "ring.spef", "ring.json", "ring_cells.v", "ring_tb.v",
                                   "ring.sp"})
        EXPECT_TRUE(file_exists(folder / ("build/ro/ro3_inv/" + file))) << file;
    EXPECT_EQ(ring_json(folder / "build/ro/ro3_inv").at("stages"), 3);
}

TEST(RingEdges, FullSwingRisesOfASquareWave)
{
    Waveforms waves = square_wave(1e-9, 10e-9, 1.8, 0);
    std::vector<double> rises = full_swing_crossings(waves.time, waves.column("v(n0)"), 1.8).rises;
    // the level steps between the samples at 0.49 and 0.5 of each period
    ASSERT_EQ(rises.size(), 10u);
    for (size_t k = 0; k < rises.size(); ++k)
        EXPECT_NEAR(rises[k], (double(k) + 0.495) * 1e-9, 1e-15);

    // one stage drives its own input, so both of its delays are half the period
    SpiceRing ring = measure_spice_ring(waves, 1.8, 1);
    EXPECT_NEAR(ring.window.period, 1e-9, 1e-15);
    EXPECT_NEAR(ring.current, 1.01e-4, 1e-9);
    ASSERT_EQ(ring.stages.size(), 1u);
    EXPECT_NEAR(ring.stages[0].rise, 0.5e-9, 1e-15);
    EXPECT_NEAR(ring.stages[0].fall, 0.5e-9, 1e-15);
}

TEST(RingEdges, SwingsShortOfEitherRailAreNotEdges)
{
    // mid-rail with a small ripple, as a ring without initial conditions sits, then half swings
    Waveforms waves = square_wave(1e-9, 10e-9, 1.8, 0);
    std::vector<double>& value = waves.columns[0];
    for (size_t i = 0; i < value.size(); ++i)
        value[i] = 0.9 + (value[i] > 0.9 ? 0.02 : -0.02);
    Crossings ripple = full_swing_crossings(waves.time, value, 1.8);
    EXPECT_TRUE(ripple.rises.empty());
    EXPECT_TRUE(ripple.falls.empty());
    for (size_t i = 0; i < value.size(); ++i)
        value[i] = value[i] > 0.9 ? 1.7 : 0.3;    // reaches 90 percent but never 10 percent
    Crossings half = full_swing_crossings(waves.time, value, 1.8);
    EXPECT_TRUE(half.rises.empty());
    EXPECT_TRUE(half.falls.empty());
}

TEST(RingEdges, TooFewEdgesFailInOneLineAndNeverGiveAPeriodOfZero)
{
    Waveforms flat = square_wave(1e-9, 10e-9, 1.8, 0);
    for (double& value : flat.columns[0])
        value = 0.9;
    try {
        measure_spice_ring(flat, 1.8, 1);
        FAIL() << "a flat ring gave a period";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("gave 0 rising edges"), std::string::npos) << message;
        EXPECT_NE(message.find("did not oscillate"), std::string::npos) << message;
        EXPECT_EQ(message.find('\n'), std::string::npos);
    }

    // one edge short of the count
    Waveforms short_run = square_wave(1e-9, 7.2e-9, 1.8, 0);
    std::vector<double> rises = full_swing_crossings(short_run.time, short_run.column("v(n0)"), 1.8).rises;
    ASSERT_EQ(rises.size(), 7u);
    EXPECT_THROW(period_window(rises, "the short run"), Error);
    EXPECT_THROW(measure_spice_ring(short_run, 1.8, 1), Error);
    Waveforms long_enough = square_wave(1e-9, 8.2e-9, 1.8, 0);
    EXPECT_NO_THROW(measure_spice_ring(long_enough, 1.8, 1));
    PeriodWindow window =
        period_window(full_swing_crossings(long_enough.time, long_enough.column("v(n0)"), 1.8).rises, "the long run");
    EXPECT_NEAR(window.period, 1e-9, 1e-15);
}

namespace {

// the numbers of one IOPATH line of an SDF: rise then fall, each as (min:typ:max)
std::pair<double, double> iopath(const std::string& sdf, const std::string& from, const std::string& to)
{
    std::regex line("\\(IOPATH " + from + " " + to + R"( \(([-0-9.]+):[-0-9.]+:[-0-9.]+\) \(([-0-9.]+):[-0-9.]+:[-0-9.]+\)\))");
    std::smatch match;
    if (!std::regex_search(sdf, match, line))
        throw Error("no IOPATH " + from + " " + to);
    return {std::stod(match[1]), std::stod(match[2])};
}

// stage 0's delay on the chain in OpenSTA, for a rising or falling input at the port
double opensta_stage_delay(const std::string& folder, const std::string& top, const nlohmann::json& ring,
                           const std::string& edge, const std::string& scratch)
{
    std::string tcl = scratch + "/stage_" + edge + ".tcl";
    write_atomic(tcl, "read_liberty " + fs::absolute(library).string() + "\nread_verilog " + folder +
                          "/chain.v\nlink_design " + top + "\nread_spef " + folder + "/ring.spef\n" +
                          "set_input_transition -rise " + format_number(ring.at("slew_ns").at("rise").get<double>()) +
                          " [get_ports in]\nset_input_transition -fall " +
                          format_number(ring.at("slew_ns").at("fall").get<double>()) + " [get_ports in]\n" +
                          "report_checks -" + edge + "_from [get_ports in] -through [get_pins stage0/" +
                          ring.at("output").get<std::string>() + "] -to [get_ports out] -digits 6 -unconstrained\n");
    std::string log = scratch + "/stage_" + edge + ".log";
    std::string command = "sta -no_init -no_splash -exit " + shell_quote(tcl) + " > " + shell_quote(log) + " 2>&1";
    if (std::system(command.c_str()) != 0)
        throw Error("sta failed: " + read_file(log));
    std::string text = read_file(log);
    if (std::regex_search(text, std::regex("[Ww]arning|[Ee]rror")))
        throw Error("sta warned: " + text);
    // the path line of stage 0's output: "  0.123456    0.234567 v stage0/Y (cell)"
    std::regex line(R"(^\s*([-0-9.]+)\s+([-0-9.]+)\s+[v^]\s+stage0/)" + ring.at("output").get<std::string>() + R"(\s)");
    for (const std::string& row : split_lines(text)) {
        std::smatch match;
        if (std::regex_search(row, match, line))
            return std::stod(match[1]);
    }
    throw Error("no stage0 line in " + text);
}

}

// xnor2_1 through A with B low: its rise and fall delays differ by far more than the bound, so a
// swapped edge or a unit off by a factor shows
TEST(RingViews, SdfStageDelayMatchesOpenStaOnTheChain)
{
    TempFolder folder;
    CommandResult result = ro(folder, {"--cell", "sky130_fd_sc_hd__xnor2_1", "--stages", "3", "--emit", "sdf"});
    ASSERT_EQ(result.status, 0) << result.err;
    std::string ring_folder = folder / "build/ro/ro3_xnor2";
    nlohmann::json ring = ring_json(ring_folder);
    ASSERT_EQ(ring.at("side_state"), (nlohmann::json{{"B", 0}}));
    std::string sdf = read_file(ring_folder + "/ring.sdf");
    EXPECT_NE(sdf.find("(TIMESCALE 1ns)"), std::string::npos);
    EXPECT_EQ(sdf.find("COND"), std::string::npos);
    auto [rise, fall] = iopath(sdf, "A", "Y");
    ASSERT_GT(std::fabs(rise - fall), 0.05 * rise);

    double sta_rise = opensta_stage_delay(ring_folder, "ro3_xnor2_chain", ring, "fall", folder.path());
    double sta_fall = opensta_stage_delay(ring_folder, "ro3_xnor2_chain", ring, "rise", folder.path());
    std::printf("xnor2_1 stage 0: SDF rise %.6f fall %.6f ns, OpenSTA rise %.6f fall %.6f ns\n", rise, fall, sta_rise,
                sta_fall);
    EXPECT_TRUE(agrees(rise, sta_rise, 0.005, 0));
    EXPECT_TRUE(agrees(fall, sta_fall, 0.005, 0));
    EXPECT_FALSE(agrees(rise, sta_fall, 0.005, 0));
    EXPECT_FALSE(agrees(1000 * rise, sta_rise, 0.005, 0));
}

// the SDF's delays are the state's cell_rise at the fall slew and rise load and cell_fall at the
// rise slew and fall load, read here from the library by hand
TEST(RingViews, SdfDelaysAreTheStateTablesAtTheSteadySlews)
{
    TempFolder folder;
    CommandResult result =
        ro(folder, {"--cell", "sky130_fd_sc_hd__a2bb2o_1", "--stages", "5", "--emit", "sdf", "--state", "A2_N=0,B1=0,B2=1"});
    ASSERT_EQ(result.status, 0) << result.err;
    std::string ring_folder = folder / "build/ro/ro5_a2bb2o";
    nlohmann::json ring = ring_json(ring_folder);
    EXPECT_EQ(ring.at("pin"), "A1_N");
    EXPECT_EQ(ring.at("timing_group"), "!A2_N&!B1&B2");

    LibraryTables tables = read_library_tables(parse_liberty_file(library), library, {"sky130_fd_sc_hd__a2bb2o_1"});
    const TimingArc* group = nullptr;
    for (const TimingArc& arc : tables.cells.at("sky130_fd_sc_hd__a2bb2o_1").timing)
        if (arc.related == "A1_N" && arc.when == "!A2_N&!B1&B2")
            group = &arc;
    ASSERT_NE(group, nullptr);
    bool interpolated = false;
    double rise_slew = ring.at("slew_ns").at("rise"), fall_slew = ring.at("slew_ns").at("fall");
    double rise_load = ring.at("loads_ff").at("output_rise").get<double>() / 1000;
    double fall_load = ring.at("loads_ff").at("output_fall").get<double>() / 1000;
    double rise = table_value(group->tables.at("cell_rise"), fall_slew, rise_load, interpolated);
    double fall = table_value(group->tables.at("cell_fall"), rise_slew, fall_load, interpolated);
    EXPECT_TRUE(interpolated);

    auto [sdf_rise, sdf_fall] = iopath(read_file(ring_folder + "/ring.sdf"), "A1_N", "X");
    EXPECT_NEAR(sdf_rise, rise, 1e-6);
    EXPECT_NEAR(sdf_fall, fall, 1e-6);
    EXPECT_NEAR(table_value(group->tables.at("fall_transition"), rise_slew, fall_load, interpolated), fall_slew, 2e-4);
    EXPECT_NEAR(table_value(group->tables.at("rise_transition"), fall_slew, rise_load, interpolated), rise_slew, 2e-4);
}

namespace {

// nand3_2 A's input charge over the supply with B and C high, rising at ramp_rise into load_fall
// and falling at ramp_fall into load_rise, from tests/cases/nand3_ring_load.sp
struct Nand3Charge {
    double rise = 0, fall = 0;
};

Nand3Charge nand3_charge(const TempFolder& folder, const CellSetup& setup, double ramp_rise, double ramp_fall,
                         double load_rise, double load_fall)
{
    std::map<std::string, std::string> fields = {
        {"models", setup.models},
        {"netlist", fs::absolute(setup.netlist_path).string()},
        {"step", format_number(std::max(0.1e-12, std::min(ramp_rise, ramp_fall) / 10))},
        {"ramp_rise", format_number(ramp_rise)},
        {"ramp_fall", format_number(ramp_fall)},
        {"load_rise", format_number(load_rise)},
        {"load_fall", format_number(load_fall)}};
    write_atomic(folder / "direct/load.sp",
                 render_template(read_file("tests/cases/nand3_ring_load.sp"), fields, "tests/cases/nand3_ring_load.sp"));
    run_ngspice(folder / "direct", "load.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/load.log"));
    if (!values.count("rise_q_a") || !values.count("fall_q_a"))
        throw Error("the nand3_2 charge deck printed no rise_q_a or fall_q_a");
    return {std::fabs(values.at("rise_q_a")) / setup.corner.vdd, std::fabs(values.at("fall_q_a")) / setup.corner.vdd};
}

}

// nand3_2 A with B and C high: the ring load is the event's own input charge
TEST(RingLoad, Nand3RingLoadMatchesASeparateDeck)
{
    const std::string nand3 = "sky130_fd_sc_hd__nand3_2";
    TempFolder folder;
    CommandResult result = ro(folder, {"--cell", nand3, "--stages", "3", "--emit", "sdf"});
    ASSERT_EQ(result.status, 0) << result.err;
    nlohmann::json ring = ring_json(folder / "build/ro/ro3_nand3");
    ASSERT_EQ(ring.at("pin"), "A");
    ASSERT_EQ(ring.at("side_state"), (nlohmann::json{{"B", 1}, {"C", 1}}));
    const nlohmann::json& loads = ring.at("loads_ff");
    double ring_load = loads.at("ring").get<double>() * 1e-15;
    double liberty = loads.at("liberty_pin").get<double>() * 1e-15;

    unripple_test::KitCell kit = unripple_test::kit_cell(nand3, "tt_025C_1v80", folder / "kit");
    Nand3Charge direct = nand3_charge(folder, kit.setup, ring.at("slew_ns").at("rise").get<double>() * 1e-9 / 0.6,
                                      ring.at("slew_ns").at("fall").get<double>() * 1e-9 / 0.6,
                                      loads.at("output_rise").get<double>() * 1e-15,
                                      loads.at("output_fall").get<double>() * 1e-15);
    double mean = 0.5 * (direct.rise + direct.fall);
    std::printf("nand3_2 A ring load: unripple %.4f fF (rise %.4f, fall %.4f), separate deck %.4f fF (rise %.4f, "
                "fall %.4f), Liberty %.4f fF\n",
                ring_load * 1e15, loads.at("ring_charge_rise").get<double>(), loads.at("ring_charge_fall").get<double>(),
                mean * 1e15, direct.rise * 1e15, direct.fall * 1e15, liberty * 1e15);
    EXPECT_TRUE(agrees(ring_load, mean, 0.01, 0));
    EXPECT_TRUE(agrees(loads.at("ring_charge_rise").get<double>() * 1e-15, direct.rise, 0.01, 0));
    EXPECT_TRUE(agrees(loads.at("ring_charge_fall").get<double>() * 1e-15, direct.fall, 0.01, 0));
}

// The Liberty's rise and fall capacitance of nand3_2 A is the charge of the state that switches Y,
// B and C high, at the smallest transition and the reference load. The mean over the four side
// states lies 23 percent below it.
TEST(RingLoad, Nand3LibertyPinIsTheSwitchingStatesChargeInASeparateDeck)
{
    const std::string nand3 = "sky130_fd_sc_hd__nand3_2";
    TempFolder folder;
    LibGroup full = parse_liberty_file_cells(library, {nand3});
    const LibGroup* cell = full.child("cell", nand3);
    ASSERT_NE(cell, nullptr);
    const LibGroup* pin = cell->child("pin", "A");
    ASSERT_NE(pin, nullptr);
    double rise = pin->number("rise_capacitance") * 1e-12, fall = pin->number("fall_capacitance") * 1e-12;

    ChargeFile charge = read_charge_file(read_file("lib/tt_025C_1v80/" + nand3 + charge_file_suffix), nand3);
    const Table2& sweep = find_event_charge(charge, "A", Edge::rise, {{"B", 1}, {"C", 1}}).sweeps.at(0).capacitance;
    double transition = sweep.index_1.front(), load = sweep.index_2.front();

    unripple_test::KitCell kit = unripple_test::kit_cell(nand3, "tt_025C_1v80", folder / "kit");
    const Thresholds& thresholds = kit.setup.thresholds;
    Nand3Charge direct = nand3_charge(folder, kit.setup, ramp_time(transition, thresholds, Edge::rise),
                                      ramp_time(transition, thresholds, Edge::fall), load, load);
    std::printf("nand3_2 A at %.4g ps and %.4g fF: Liberty rise %.4f fall %.4f fF, separate deck rise %.4f fall %.4f "
                "fF\n",
                transition * 1e12, load * 1e15, rise * 1e15, fall * 1e15, direct.rise * 1e15, direct.fall * 1e15);
    EXPECT_TRUE(agrees(rise, direct.rise, 0.01, 0));
    EXPECT_TRUE(agrees(fall, direct.fall, 0.01, 0));
    EXPECT_FALSE(agrees(0.5 * rise, direct.rise, 0.01, 0));
}

TEST(RingSpice, ThreeStageInverterRingOscillates)
{
    TempFolder folder;
    CommandResult result = ro(folder, {"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3"});
    ASSERT_EQ(result.status, 0) << result.err;
    CommandResult check = run_unripple({"check", "ro3_inv", "--build", folder / "build"}, folder.path());
    ASSERT_TRUE(check.status == 0 || check.status == 1) << check.out << check.err;

    std::string ring_folder = folder / "build/ro/ro3_inv";
    ASSERT_TRUE(file_exists(ring_folder + "/check.json"));
    nlohmann::json spice = nlohmann::json::parse(read_file(ring_folder + "/check.json")).at("ngspice");
    double predicted = ring_json(ring_folder).at("period_ns");
    EXPECT_GE(spice.at("rises_ns").size(), size_t(skipped_edges + measured_cycles + 1));
    EXPECT_GT(spice.at("period_ns").get<double>(), 0.5 * predicted);
    EXPECT_LT(spice.at("period_ns").get<double>(), 2 * predicted);
    EXPECT_GT(spice.at("current_ma").get<double>(), 0);
}

TEST(RingSpice, RingWithoutInitialConditionsIsReportedInOneLine)
{
    TempFolder folder;
    CommandResult result = ro(folder, {"--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3"});
    ASSERT_EQ(result.status, 0) << result.err;
    std::string deck = folder / "build/ro/ro3_inv/ring.sp";
    std::string text = read_file(deck);
    size_t at = text.find("\n.ic ");
    ASSERT_NE(at, std::string::npos);
    text.erase(at + 1, text.find('\n', at + 1) - at);
    write_atomic(deck, text);

    CommandResult check = run_unripple({"check", "ro3_inv", "--build", folder / "build"}, folder.path());
    EXPECT_EQ(check.status, 2);
    std::vector<std::string> lines = text_lines(check.err);
    ASSERT_EQ(lines.size(), 1u) << check.err;
    EXPECT_NE(lines.front().find("did not oscillate"), std::string::npos) << lines.front();
    EXPECT_EQ(check.out.find("period"), std::string::npos) << check.out;
    EXPECT_FALSE(file_exists(folder / "build/ro/ro3_inv/check.json"));
}

// design review row 39: xnor2_1 through A with B low at 3.8 fF on both edges settles to a pair
// that alternates between 118.6 and 47.4 ps (ngspice 118.9 and 48.9 ps), where one shared value
// would be far from both
TEST(RingViews, Xnor2SlewPairAlternatesAtTheReviewsLoad)
{
    LibraryTables tables = read_library_tables(parse_liberty_file(library), library, {"sky130_fd_sc_hd__xnor2_1"});
    const TimingArc* group = nullptr;
    for (const TimingArc& arc : tables.cells.at("sky130_fd_sc_hd__xnor2_1").timing)
        if (arc.related == "A" && arc.when == "(!B)")
            group = &arc;
    ASSERT_NE(group, nullptr);
    auto table = [&](const char* name) {
        const LibertyTable& entry = group->tables.at(name);
        return Table2{entry.index_1, entry.index_2, entry.values};
    };
    StageTables stage{table("cell_rise"), table("cell_fall"), table("rise_transition"), table("fall_transition")};
    SlewPair pair = steady_slews(stage, 0.0038, 0.0038, 0.01);
    std::printf("xnor2_1 A with B low at 3.8 fF: rise slew %.2f ps, fall slew %.2f ps\n", pair.rise * 1e3,
                pair.fall * 1e3);
    EXPECT_NEAR(pair.rise * 1e3, 118.6, 0.5);
    EXPECT_NEAR(pair.fall * 1e3, 47.4, 0.5);
}
