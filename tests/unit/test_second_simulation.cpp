#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/nldm.h"
#include "char/simulate.h"
#include "checks/energy_check.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "views/liberty_writer.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <map>
#include <regex>

using namespace unripple;
using unripple_test::TempFolder;
using unripple_test::agrees;
using unripple_test::measurements;

namespace {

const std::string cell = "sky130_fd_sc_hd__inv_8";
constexpr double transition = 0.05e-9;
constexpr double load = 20e-15;

// window of the hand-written deck
constexpr double direct_start = 50e-12;
constexpr double direct_stop = 3e-9;

struct DirectFigures {
    double energy = 0, internal_energy = 0, capacitance = 0, delay = 0, slew = 0;
};

DirectFigures direct_figures(const std::map<std::string, double>& values, const std::string& edge, double vdd)
{
    auto value = [&](const std::string& name) {
        auto found = values.find(edge + "_" + name);
        if (found == values.end())
            throw Error("the second simulation printed no " + edge + "_" + name);
        return found->second;
    };
    DirectFigures figures;

    // supply energy less leakage before and after the input crossing, as char counts it
    double power_start = -vdd * (value("i_vpwr_start") + value("i_vpb_start"));
    double power_stop = -vdd * (value("i_vpwr_stop") + value("i_vpb_stop"));
    double crossing = value("t_a");
    figures.energy = -vdd * (value("q_vpwr") + value("q_vpb")) - power_start * (crossing - direct_start) -
                     power_stop * (direct_stop - crossing);
    figures.internal_energy = figures.energy - (edge == "fall" ? load * vdd * vdd : 0.0);

    double swing = edge == "rise" ? -vdd : vdd;
    figures.capacitance = value("q_a") / swing;
    figures.delay = value("delay");
    figures.slew = value("slew");
    return figures;
}

void report(const std::string& what, double unripple_value, double direct_value, double unit, const char* unit_name)
{
    std::printf("%-36s unripple %10.5f %s, second simulation %10.5f %s\n", what.c_str(), unripple_value / unit,
                unit_name, direct_value / unit, unit_name);
}

}

TEST(SecondSimulation, ToleranceJustPastItsLimit)
{
    EXPECT_TRUE(agrees(100.9, 100, 0.01, 0.2));
    EXPECT_FALSE(agrees(101.1, 100, 0.01, 0.2));
    EXPECT_TRUE(agrees(5.19, 5, 0.01, 0.2));
    EXPECT_FALSE(agrees(5.21, 5, 0.01, 0.2));
    EXPECT_FALSE(agrees(-5, 5, 0.01, 0.2));
}

TEST(SecondSimulation, Inv8FiguresMatchAHandWrittenDeck)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(cell, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    double vdd = setup.corner.vdd;

    // the deck gives its thresholds in volts
    ASSERT_DOUBLE_EQ(vdd, 1.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.input_rise, 0.5);
    ASSERT_DOUBLE_EQ(setup.thresholds.output_fall, 0.5);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_lower_rise, 0.2);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_upper_fall, 0.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.derate, 1.0);
    ASSERT_EQ(setup.subckt.inputs, std::vector<std::string>{"A"});
    ASSERT_EQ(setup.subckt.outputs, std::vector<std::string>{"Y"});

    // both runs take char's largest time step, so the figures differ by their measurement
    // alone. A 1 ps step moves the slews of this point by about 0.2 ps, which is the
    // simulator's own error and not what is checked here.
    double step = std::max(0.1e-12, ramp_time(transition, setup.thresholds, Edge::rise) / 10);
    std::map<std::string, std::string> fields = {{"models", setup.models},
                                                 {"netlist", std::filesystem::absolute(setup.netlist_path).string()},
                                                 {"step", format_number(step)}};
    std::string deck = render_template(read_file("tests/cases/inv8_second_simulation.sp"), fields,
                                       "tests/cases/inv8_second_simulation.sp");
    write_atomic(folder / "direct/second.sp", deck);
    auto direct_run = std::async(std::launch::async, [&] { run_ngspice(folder / "direct", "second.sp", {}); });

    std::vector<std::pair<const CellSetup*, PointSpec>> points;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        PointSpec spec;
        spec.event.pin = "A";
        spec.event.edge = edge;
        spec.event.switching["Y"] = edge == Edge::rise ? Edge::fall : Edge::rise;
        spec.transition = transition;
        spec.loads["Y"] = load;
        double ramp = ramp_time(transition, setup.thresholds, edge);
        spec.stop_after_ramp = std::max(switching_floor, switching_ramps * ramp);
        spec.max_step = std::max(0.1e-12, ramp / 10);
        points.push_back({&setup, spec});
    }
    Simulator simulator(folder / "runs", Cache(folder / "cache"), SpiceOptions{}, 1);
    std::vector<PointOutcome> outcomes = simulator.run_points(points, "second");
    direct_run.get();
    ASSERT_EQ(outcomes.size(), 2u);
    for (const PointOutcome& outcome : outcomes)
        ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(simulator.decks_run(), 1);

    std::map<std::string, double> values = measurements(read_file(folder / "direct/second.log"));
    std::map<std::string, DirectFigures> direct = {{"rise", direct_figures(values, "rise", vdd)},
                                                   {"fall", direct_figures(values, "fall", vdd)}};
    std::map<std::string, PointResult> measured = {{"rise", outcomes[0].result}, {"fall", outcomes[1].result}};

    for (const std::string edge : {"rise", "fall"}) {
        SCOPED_TRACE("A " + edge);
        const std::string other = edge == "rise" ? "fall" : "rise";
        const PointResult& result = measured[edge];
        const DirectFigures& figures = direct[edge];

        // internal energy
        report("inv_8 A " + edge + " internal energy", result.internal_energy, figures.internal_energy, 1e-15, "fJ");
        EXPECT_TRUE(agrees(result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(2 * result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(-result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(measured[other].internal_energy, figures.internal_energy, 0.01, 0.2e-15));

        // pin capacitance
        double capacitance = result.input_charge / vdd;
        report("inv_8 A " + edge + " pin capacitance", capacitance, figures.capacitance, 1e-15, "fF");
        EXPECT_TRUE(agrees(capacitance, figures.capacitance, 0.01, 0));
        EXPECT_FALSE(agrees(2 * capacitance, figures.capacitance, 0.01, 0));
        EXPECT_FALSE(agrees(-capacitance, figures.capacitance, 0.01, 0));

        // delay and slew
        double delay = result.delay.at("v(y)"), slew = result.slew.at("v(y)");
        report("inv_8 A " + edge + " delay 50-50", delay, figures.delay, 1e-12, "ps");
        report("inv_8 A " + edge + " slew 20-80", slew, figures.slew, 1e-12, "ps");
        EXPECT_TRUE(agrees(delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_TRUE(agrees(slew, figures.slew, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(2 * delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(2 * slew, figures.slew, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(-delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(measured[other].delay.at("v(y)"), figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(measured[other].slew.at("v(y)"), figures.slew, 0.005, 0.2e-12));
    }
}

namespace {

// char's step at a point, so both runs differ by their measurement alone
double char_step(const CellSetup& setup, double transition, Edge edge)
{
    return std::max(0.1e-12, ramp_time(transition, setup.thresholds, edge) / 10);
}

std::string rendered_deck(const std::string& path, const CellSetup& setup, double step,
                          std::map<std::string, std::string> fields = {})
{
    fields["models"] = setup.models;
    fields["netlist"] = std::filesystem::absolute(setup.netlist_path).string();
    fields["step"] = format_number(step);
    return render_template(read_file(path), fields, path);
}

}

// row 24 of the design review: the charge that a switching input couples through the side inputs'
// gates, which a ring's rails carry, against a deck that integrates each side source itself
TEST(SecondSimulation, Nand3SideInputChargeMatchesASeparateDeck)
{
    const std::string nand3 = "sky130_fd_sc_hd__nand3_2";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(nand3, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    ASSERT_DOUBLE_EQ(setup.corner.vdd, 1.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.derate, 1.0);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_upper_fall - setup.thresholds.slew_lower_fall, 0.6);

    constexpr double side_transition = 0.05e-9;
    double step = char_step(setup, side_transition, Edge::fall);
    PointSpec spec;
    spec.event.pin = "C";
    spec.event.edge = Edge::fall;
    spec.event.side = {{"A", 1}, {"B", 1}};
    spec.event.switching["Y"] = Edge::rise;
    spec.transition = side_transition;
    spec.loads["Y"] = 5e-15;
    double ramp = ramp_time(side_transition, setup.thresholds, Edge::fall);
    spec.stop_after_ramp = std::max(switching_floor, switching_ramps * ramp);
    spec.max_step = step;
    Simulator simulator(folder / "runs", Cache(folder / "cache"), SpiceOptions{}, 1);
    std::vector<PointOutcome> outcomes = simulator.run_points({{&setup, spec}}, "side");
    ASSERT_EQ(outcomes.size(), 1u);
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    const PointResult& result = outcomes[0].result;
    EXPECT_EQ(result.side_charge.size(), 2u);
    EXPECT_EQ(result.side_charge.count("C"), 0u);

    // The deck integrates over char's window, which ends when the pg currents settle. The side
    // currents creep on past it as the stack's inner node drifts, about 2 percent more by 3 ns.
    write_atomic(folder / "direct/side.sp", rendered_deck("tests/cases/nand3_side_charge.sp", setup, step,
                                                          {{"window_end", format_number(result.window_end)}}));
    run_ngspice(folder / "direct", "side.sp", {});

    // the deck integrates the current into each source, so the delivered charge is its negative
    std::map<std::string, double> values = measurements(read_file(folder / "direct/side.log"));
    for (const std::string pin : {"A", "B"}) {
        SCOPED_TRACE("side input " + pin);
        ASSERT_TRUE(values.count("q_" + lower(pin)));
        double direct = -values.at("q_" + lower(pin));
        double kept = result.side_charge.at(pin);
        std::printf("nand3_2 C fall, A=B=1, charge from side input %s: unripple %8.4f fC, separate deck %8.4f fC\n",
                    pin.c_str(), kept * 1e15, direct * 1e15);
        EXPECT_TRUE(agrees(kept, direct, 0.01, 0.01e-15));
        EXPECT_FALSE(agrees(2 * kept, direct, 0.01, 0.01e-15));
        EXPECT_FALSE(agrees(-kept, direct, 0.01, 0.01e-15));
    }
}

// B's rise and fall capacitances in the committed library differ by more than this test's
// tolerance, so a swapped edge or a factor of 2 in the Liberty writer shows here
TEST(SecondSimulation, Nand3PinBCapacitanceMatchesASeparateDeck)
{
    const std::string nand3 = "sky130_fd_sc_hd__nand3_2";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(nand3, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    double vdd = setup.corner.vdd;
    ASSERT_DOUBLE_EQ(vdd, 1.8);
    ASSERT_DOUBLE_EQ(kit.grids.transition.front(), 0.01e-9);
    ASSERT_DOUBLE_EQ(kit.grids.load.front(), 0.0005e-12);

    double step = char_step(setup, kit.grids.transition.front(), Edge::rise);
    write_atomic(folder / "direct/pin_b.sp", rendered_deck("tests/cases/nand3_pin_b_capacitance.sp", setup, step));
    run_ngspice(folder / "direct", "pin_b.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/pin_b.log"));

    // charge over the swing, the largest of the four side states, per edge
    std::map<std::string, double> direct;
    for (const std::string edge : {"rise", "fall"}) {
        double largest = 0;
        for (const std::string state : {"a0c0", "a0c1", "a1c0", "a1c1"}) {
            std::string name = edge + "_" + state + "_q_b";
            ASSERT_TRUE(values.count(name)) << name;
            largest = std::max(largest, std::fabs(values.at(name)) / vdd);
        }
        direct[edge] = largest;
    }

    LibGroup library = parse_liberty_file("lib/tt_025C_1v80/" + nand3 + ".lib");
    const LibGroup* cell_group = library.child("cell", nand3);
    ASSERT_NE(cell_group, nullptr);
    const LibGroup* pin = cell_group->child("pin", "B");
    ASSERT_NE(pin, nullptr);
    ASSERT_EQ(library.find("capacitive_load_unit")->values, (std::vector<std::string>{"1", "pf"}));
    std::map<std::string, double> written = {{"rise", pin->number("rise_capacitance") * 1e-12},
                                             {"fall", pin->number("fall_capacitance") * 1e-12}};
    for (const std::string edge : {"rise", "fall"}) {
        SCOPED_TRACE("B " + edge);
        const std::string other = edge == "rise" ? "fall" : "rise";
        report("nand3_2 B " + edge + " capacitance", written[edge], direct[edge], 1e-15, "fF");
        EXPECT_TRUE(agrees(written[edge], direct[edge], 0.01, 0));
        EXPECT_FALSE(agrees(written[other], direct[edge], 0.01, 0));
        EXPECT_FALSE(agrees(2 * written[edge], direct[edge], 0.01, 0));
    }
}

// a hidden event of a cell with an inner stage: X holds, and only the node between the A inputs'
// NOR and the output stage moves, so the window and the energy must follow that node
TEST(SecondSimulation, A2bb2oHiddenEventOnAnInnerNodeMatchesASeparateDeck)
{
    const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(a2bb2o, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    double vdd = setup.corner.vdd;
    ASSERT_DOUBLE_EQ(vdd, 1.8);
    ASSERT_EQ(setup.subckt.inputs, (std::vector<std::string>{"A1_N", "A2_N", "B1", "B2"}));

    constexpr double hidden_transition = 0.05e-9;
    double load = kit.grids.load.front();
    double step = char_step(setup, hidden_transition, Edge::fall);
    double ramp = ramp_time(hidden_transition, setup.thresholds, Edge::fall);
    PointSpec spec;
    spec.event.pin = "A1_N";
    spec.event.edge = Edge::fall;
    spec.event.side = {{"A2_N", 0}, {"B1", 1}, {"B2", 1}};
    spec.transition = hidden_transition;
    spec.loads["X"] = load;
    spec.stop_after_ramp = std::max(hidden_floor, hidden_ramps * ramp);
    spec.max_step = step;
    Simulator simulator(folder / "runs", Cache(folder / "cache"), SpiceOptions{}, 1);
    std::vector<PointOutcome> outcomes = simulator.run_points({{&setup, spec}}, "inner");
    ASSERT_EQ(outcomes.size(), 1u);
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    const PointResult& result = outcomes[0].result;
    EXPECT_TRUE(result.delay.empty());

    std::map<std::string, std::string> fields = {{"window_end", format_number(result.window_end)},
                                                 {"stop", format_number(ramp_start + ramp + spec.stop_after_ramp)},
                                                 {"load", format_number(load)}};
    write_atomic(folder / "direct/inner.sp",
                 rendered_deck("tests/cases/a2bb2o_hidden_internal.sp", setup, step, fields));
    run_ngspice(folder / "direct", "inner.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/inner.log"));
    for (const std::string name : {"q_vpwr", "q_vpb", "i_vpwr_start", "i_vpb_start", "i_vpwr_stop", "i_vpb_stop",
                                   "t_a", "t_inner", "x_low"})
        ASSERT_TRUE(values.count(name)) << name;

    // X never leaves its rail, and the window closes only after the inner node has risen
    EXPECT_GT(values.at("x_low"), 0.9 * vdd);
    EXPECT_GT(result.window_end, values.at("t_inner"));

    // supply energy less leakage before and after the input crossing, as char counts it
    double power_start = -vdd * (values.at("i_vpwr_start") + values.at("i_vpb_start"));
    double power_stop = -vdd * (values.at("i_vpwr_stop") + values.at("i_vpb_stop"));
    double energy = -vdd * (values.at("q_vpwr") + values.at("q_vpb")) -
                    power_start * (values.at("t_a") - ramp_start) -
                    power_stop * (result.window_end - values.at("t_a"));
    report("a2bb2o_1 A1_N fall hidden energy", result.event_energy, energy, 1e-15, "fJ");
    EXPECT_GT(energy, 1e-15);
    EXPECT_TRUE(agrees(result.event_energy, energy, 0.01, 0.02e-15));
    EXPECT_FALSE(agrees(2 * result.event_energy, energy, 0.01, 0.02e-15));
    EXPECT_FALSE(agrees(-result.event_energy, energy, 0.01, 0.02e-15));
}

// An event that switches both outputs of fa_1, with both loads off their reference loads: the two
// groups that OpenSTA adds for it against the supply energy of a separate deck, less leakage and
// the C V squared of COUT's load, which rises. COUT's group is larger than the tolerance, so a
// group left out fails, and so does the event counted twice. The internal energy is a tenth of
// the supply energy here, so the 0.1 percent by which two ngspice runs of the same point differ
// in supply charge moves it by about 1.4 percent, and the tolerance is 3 percent.
TEST(SecondSimulation, Fa1TwoOutputEnergyMatchesASeparateDeck)
{
    const std::string fa_1 = "sky130_fd_sc_hd__fa_1";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(fa_1, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    double vdd = setup.corner.vdd;
    ASSERT_DOUBLE_EQ(vdd, 1.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.derate, 1.0);
    ASSERT_EQ(setup.subckt.inputs, (std::vector<std::string>{"A", "B", "CIN"}));
    ASSERT_EQ(setup.subckt.outputs, (std::vector<std::string>{"COUT", "SUM"}));

    // the deck's point, in the library's units of ns and pF
    constexpr double point_transition = 0.09, sum_load = 0.007, cout_load = 0.04;
    constexpr double direct_stop = 5e-9;
    double step = char_step(setup, point_transition * 1e-9, Edge::rise);
    write_atomic(folder / "direct/fa1.sp", rendered_deck("tests/cases/fa1_two_output_energy.sp", setup, step));
    run_ngspice(folder / "direct", "fa1.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/fa1.log"));
    for (const std::string name : {"q_vpwr", "q_vpb", "i_vpwr_start", "i_vpb_start", "i_vpwr_stop", "i_vpb_stop",
                                   "t_a", "t_sum", "t_cout"})
        ASSERT_TRUE(values.count(name)) << name;

    double power_start = -vdd * (values.at("i_vpwr_start") + values.at("i_vpb_start"));
    double power_stop = -vdd * (values.at("i_vpwr_stop") + values.at("i_vpb_stop"));
    double energy = -vdd * (values.at("q_vpwr") + values.at("q_vpb")) -
                    power_start * (values.at("t_a") - ramp_start) - power_stop * (direct_stop - values.at("t_a"));
    double internal = energy - cout_load * 1e-12 * vdd * vdd;

    LibGroup library = parse_liberty_file("lib/tt_025C_1v80/" + fa_1 + ".lib");
    const LibGroup* cell = library.child("cell", fa_1);
    ASSERT_NE(cell, nullptr);
    ASSERT_EQ(library.find("capacitive_load_unit")->values, (std::vector<std::string>{"1", "pf"}));
    ASSERT_EQ(library.value("time_unit"), "1ns");
    std::map<std::string, int> state = {{"A", 0}, {"B", 1}, {"CIN", 0}};
    std::map<std::string, double> loads = {{"SUM", sum_load}, {"COUT", cout_load}};
    auto model = [&](const std::map<std::string, std::string>& switching) {
        return library_energy(*cell, "A", true, state, switching, point_transition * 1e-9, loads, 1e-9, 1e-12);
    };
    ModelEnergy sum_group = model({{"SUM", "fall"}});
    ModelEnergy cout_group = model({{"COUT", "rise"}});
    ModelEnergy both = model({{"SUM", "fall"}, {"COUT", "rise"}});
    ASSERT_EQ(sum_group.groups, 1);
    ASSERT_EQ(cout_group.groups, 1);
    ASSERT_EQ(both.groups, 2);
    EXPECT_DOUBLE_EQ(both.joules, sum_group.joules + cout_group.joules);

    std::printf("fa_1 A rise B&!CIN: SUM's group %.4f fJ, COUT's group %.4f fJ\n", sum_group.joules * 1e15,
                cout_group.joules * 1e15);
    report("fa_1 A rise B&!CIN both groups", both.joules, internal, 1e-15, "fJ");
    constexpr double share = 0.03, floor = 0.1e-15;
    ASSERT_GT(std::fabs(cout_group.joules), std::max(share * std::fabs(internal), floor));
    EXPECT_TRUE(agrees(both.joules, internal, share, floor));
    EXPECT_FALSE(agrees(sum_group.joules, internal, share, floor));
    EXPECT_FALSE(agrees(both.joules + sum_group.joules, internal, share, floor));
    EXPECT_FALSE(agrees(both.joules + cout_group.joules, internal, share, floor));
}

namespace {

// a table of a written timing group in the library's units, read through the index it carries
Table2 written_table(const LibGroup& group, const std::string& kind)
{
    const LibGroup* table = group.children(kind).empty() ? nullptr : group.children(kind).front();
    if (!table)
        throw Error("the timing group lacks " + kind);
    Table2 read{parse_number_list(table->value("index_1")), parse_number_list(table->value("index_2")), {}};
    for (const std::string& row : table->find("values")->values)
        read.values.push_back(parse_number_list(row));
    check_table(read);
    return read;
}

// a check of a2bb2o_1's conditional group against the deck, in the deck's figures
struct StateCheck {
    std::string input_edge, figure, table;
    bool spread;   // the slowest state lies more than 5 percent away
};

// The conditional group of a2bb2o_1's A1_N with A2_N=B1=B2=0, written from a database of char
// (tests/fixtures/a2bb2o_1_a1n_database.json, the A1_N arc's grid points alone), against a separate
// deck at a point off the grid in both axes. The group without a condition holds the slowest
// state, B2=1, which the checks expect to lie more than 0.5 percent from the deck.
void check_a2bb2o_state(const std::vector<StateCheck>& checks)
{
    const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(a2bb2o, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    ASSERT_DOUBLE_EQ(setup.corner.vdd, 1.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.input_fall, 0.5);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_lower_rise, 0.2);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_upper_fall, 0.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.derate, 1.0);
    ASSERT_EQ(setup.subckt.inputs, (std::vector<std::string>{"A1_N", "A2_N", "B1", "B2"}));

    // the deck's point in the library's ns and pF, inside a cell of the arc's grid
    constexpr double transition = 0.035, load = 0.0008;
    Kit cell_kit = kit_for_cell(a2bb2o);
    LibertyHeader header = read_header(parse_liberty_file_cells(cell_kit.liberty("tt_025C_1v80"), {a2bb2o}));
    ASSERT_EQ(header.time_unit, "1ns");
    ASSERT_EQ(header.capacitive_load_unit, "pf");
    nlohmann::json db = nlohmann::json::parse(read_file("tests/fixtures/a2bb2o_1_a1n_database.json"));
    LibGroup library = parse_liberty(render_library(cell_library(header, "a2bb2o_state", db, 8.76)), "written.lib");
    const LibGroup* cell = library.child("cell", a2bb2o);
    ASSERT_NE(cell, nullptr);
    const LibGroup *state = nullptr, *slowest = nullptr;
    for (const LibGroup* group : cell->child("pin", "X")->children("timing")) {
        if (group->value("related_pin") != "A1_N")
            continue;
        if (!group->has("when"))
            slowest = group;
        else if (group->value("when") == "!A2_N&!B1&!B2")
            state = group;
    }
    ASSERT_NE(state, nullptr);
    ASSERT_NE(slowest, nullptr);
    EXPECT_EQ(state->value("sdf_cond"), "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0");
    auto off_grid = [](const std::vector<double>& axis, double value) {
        bool inside = value > axis.front() && value < axis.back();
        for (double point : axis)
            inside = inside && std::fabs(value - point) > 0.1 * value;
        return inside;
    };
    Table2 grid = written_table(*state, "cell_rise");
    ASSERT_TRUE(off_grid(grid.index_1, transition));
    ASSERT_TRUE(off_grid(grid.index_2, load));

    double step = char_step(setup, transition * 1e-9, Edge::fall);
    write_atomic(folder / "direct/state.sp", rendered_deck("tests/cases/a2bb2o_a1n_state.sp", setup, step));
    run_ngspice(folder / "direct", "state.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/state.log"));

    for (const StateCheck& check : checks) {
        SCOPED_TRACE("A1_N " + check.input_edge + " " + check.figure);
        std::string name = check.input_edge + "_" + check.figure;
        ASSERT_TRUE(values.count(name)) << name;
        double direct = values.at(name) * 1e9;
        double own = written_table(*state, check.table).lookup(transition, load);
        double slowest_state = written_table(*slowest, check.table).lookup(transition, load);
        report("a2bb2o_1 A1_N " + check.input_edge + " A2_N=B1=B2=0 " + check.figure, own * 1e-9, direct * 1e-9, 1e-12,
               "ps");
        report("a2bb2o_1 A1_N " + check.input_edge + " slowest " + check.figure, slowest_state * 1e-9, direct * 1e-9,
               1e-12, "ps");
        EXPECT_TRUE(agrees(own, direct, 0.005, 0));
        EXPECT_FALSE(agrees(slowest_state, direct, 0.005, 0));
        EXPECT_EQ(!agrees(slowest_state, direct, 0.05, 0), check.spread);
    }
}

}

// Row 36 of the design review. For A1_N falling, X rising, the slowest state is 3 percent slower
// and its slew 11 percent larger, so a group holding it fails in the slew.
TEST(SecondSimulation, A2bb2oStateTableMatchesASeparateDeck)
{
    check_a2bb2o_state({{"fall", "delay", "cell_rise", false}, {"fall", "slew", "rise_transition", true}});
}

// For A1_N rising, X falling, the slowest state is 45 percent slower and its slew 33 percent larger.
TEST(SecondSimulation, A2bb2oStateTableOfTheOtherEdgeMatchesASeparateDeck)
{
    check_a2bb2o_state({{"rise", "delay", "cell_fall", true}, {"rise", "slew", "fall_transition", true}});
}
