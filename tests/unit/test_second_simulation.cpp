#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "common/files.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <map>
#include <regex>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

const std::string cell = "sky130_fd_sc_hd__inv_8";
constexpr double transition = 0.05e-9;
constexpr double load = 20e-15;

// window of the hand-written deck
constexpr double direct_start = 50e-12;
constexpr double direct_stop = 3e-9;

bool agrees(double value, double reference, double share, double floor)
{
    return std::fabs(value - reference) <= std::max(share * std::fabs(reference), floor);
}

// .meas results from the log
std::map<std::string, double> measurements(const std::string& log)
{
    static const std::regex line(R"(^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\b.*$)");
    std::map<std::string, double> values;
    std::smatch match;
    for (const std::string& text : split_lines(log))
        if (std::regex_match(text, match, line))
            values[match[1]] = std::stod(match[2]);
    return values;
}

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
    std::printf("inv_8 %-26s unripple %10.5f %s, second simulation %10.5f %s\n", what.c_str(), unripple_value / unit,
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
        report("A " + edge + " internal energy", result.internal_energy, figures.internal_energy, 1e-15, "fJ");
        EXPECT_TRUE(agrees(result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(2 * result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(-result.internal_energy, figures.internal_energy, 0.01, 0.2e-15));
        EXPECT_FALSE(agrees(measured[other].internal_energy, figures.internal_energy, 0.01, 0.2e-15));

        // pin capacitance
        double capacitance = result.input_charge / vdd;
        report("A " + edge + " pin capacitance", capacitance, figures.capacitance, 1e-15, "fF");
        EXPECT_TRUE(agrees(capacitance, figures.capacitance, 0.01, 0));
        EXPECT_FALSE(agrees(2 * capacitance, figures.capacitance, 0.01, 0));
        EXPECT_FALSE(agrees(-capacitance, figures.capacitance, 0.01, 0));

        // delay and slew
        double delay = result.delay.at("v(y)"), slew = result.slew.at("v(y)");
        report("A " + edge + " delay 50-50", delay, figures.delay, 1e-12, "ps");
        report("A " + edge + " slew 20-80", slew, figures.slew, 1e-12, "ps");
        EXPECT_TRUE(agrees(delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_TRUE(agrees(slew, figures.slew, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(2 * delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(2 * slew, figures.slew, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(-delay, figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(measured[other].delay.at("v(y)"), figures.delay, 0.005, 0.2e-12));
        EXPECT_FALSE(agrees(measured[other].slew.at("v(y)"), figures.slew, 0.005, 0.2e-12));
    }
}
