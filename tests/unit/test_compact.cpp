#include "sim_test_support.h"

#include "char/compact.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdio>
#include <future>
#include <map>
#include <regex>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

constexpr double femto = 1e-15;
const double omega = 2 * std::acos(-1.0) * compact_frequency;
const char* const names[4] = {"vpwr", "vgnd", "vpb", "vnb"};

// the printed step values of one row, in ngspice's signs: each source's integrated and final current
struct StepPrinted {
    double vgnd_charge = 0;
    double vgnd_current = 0;
    double vpwr_charge = 0;
    double vpwr_current = 0;
};

// each order's source charge over a step across C
StepPrinted steps_of(double vgnd_from_vpwr, double vpwr_from_vgnd)
{
    return {vgnd_from_vpwr * step_volts, 0, vpwr_from_vgnd * step_volts, 0};
}

StepPrinted steps_of(double capacitance)
{
    return steps_of(capacitance, capacitance);
}

// the log of an ac deck whose rows have these matrices and step figures, in ngspice's signs
std::string synthetic_log(const std::vector<CapacitanceMatrix>& rows, const std::vector<StepPrinted>& steps)
{
    char line[160];
    std::string log = "Circuit: * unripple ac deck\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
    for (size_t j = 0; j < 4; ++j) {
        log += std::string("unripple drive ") + pg_pins[j] + "\n";
        for (size_t row = 0; row < rows.size(); ++row)
            for (size_t i = 0; i < 4; ++i) {
                std::snprintf(line, sizeof line, "imag(i(v%s_r%zu)) = %.10e\n", names[i], row,
                              -rows[row][i][j] * omega);
                log += line;
            }
    }
    log += "No. of Data Rows : 2118\nunripple step\n";
    for (size_t row = 0; row < rows.size(); ++row) {
        std::snprintf(line, sizeof line, "vgnd_charge_r%zu       =  %.6e from=  5.00000e-11 to=  2.05000e-09\n", row,
                      steps[row].vgnd_charge);
        log += line;
        std::snprintf(line, sizeof line, "vgnd_current_r%zu      =  %.6e\n", row, steps[row].vgnd_current);
        log += line;
        std::snprintf(line, sizeof line, "vpwr_charge_r%zu       =  %.6e from=  2.05000e-09 to=  4.10000e-09\n", row,
                      steps[row].vpwr_charge);
        log += line;
        std::snprintf(line, sizeof line, "vpwr_current_r%zu      =  %.6e\n", row, steps[row].vpwr_current);
        log += line;
    }
    return log + "ngspice-45 done\n";
}

// a capacitor between VPWR and VGND and one between VPB and VNB
CapacitanceMatrix two_capacitors(double circuit, double well)
{
    CapacitanceMatrix matrix{};
    matrix[0][0] = matrix[1][1] = circuit;
    matrix[0][1] = matrix[1][0] = -circuit;
    matrix[2][2] = matrix[3][3] = well;
    matrix[2][3] = matrix[3][2] = -well;
    return matrix;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw Error("no '" + from + "' to replace");
    return text.replace(at, from.size(), to);
}

void expect_error(const std::string& log, int rows, const std::string& named)
{
    try {
        parse_compact_log(log, rows, "ac deck of test");
        ADD_FAILURE() << "no error for a log that should name " << named;
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(named), std::string::npos) << error.what();
    }
}

bool agrees(double value, double reference, double share)
{
    return std::fabs(value - reference) <= share * std::fabs(reference);
}

// a cell of one input whose two states have the same matrix and step values
nlohmann::json both_states(const CapacitanceMatrix& matrix, const StepPrinted& steps)
{
    return compact_result(parse_compact_log(synthetic_log({matrix, matrix}, {steps, steps}), 2, "test"), {"A"});
}

}

TEST(CompactParameters, CapacitorBetweenRailsGivesPositiveCircuitCapacitance)
{
    std::string log = synthetic_log({two_capacitors(10 * femto, 2 * femto), two_capacitors(10 * femto, 2 * femto)},
                                    {steps_of(10 * femto), steps_of(10 * femto)});
    nlohmann::json compact = compact_result(parse_compact_log(log, 2, "test"), {"A"});
    ASSERT_EQ(compact.at("states").size(), 2u);
    for (const nlohmann::json& state : compact.at("states")) {
        EXPECT_NEAR(state.at("c_cir").get<double>(), 10 * femto, 1e-9 * femto);
        EXPECT_NEAR(state.at("c_well").get<double>(), 2 * femto, 1e-9 * femto);
        EXPECT_NEAR(state.at("capacitance").at(0).at(0).get<double>(), 10 * femto, 1e-9 * femto);
        EXPECT_NEAR(state.at("step").at("vgnd_from_vpwr").get<double>(), 10 * femto, 1e-5 * femto);
        EXPECT_NEAR(state.at("step").at("vpwr_from_vgnd").get<double>(), 10 * femto, 1e-5 * femto);
        EXPECT_NEAR(state.at("step").at("c_cir").get<double>(), 10 * femto, 1e-5 * femto);
        EXPECT_NEAR(state.at("step").at("agreement_pct").get<double>(), 0, 1e-3);
    }
    EXPECT_EQ(compact.at("states").at(0).at("when"), "!A");
    EXPECT_EQ(compact.at("states").at(1).at("when"), "A");
    EXPECT_EQ(compact.at("pins"), (std::vector<std::string>{"VPWR", "VGND", "VPB", "VNB"}));
    EXPECT_DOUBLE_EQ(compact.at("frequency").get<double>(), 1e6);
    EXPECT_TRUE(compact.at("ok").get<bool>());
    EXPECT_EQ(compact.at("reason"), "");
}

TEST(CompactParameters, UnequalOrdersAreAveragedInEitherOrder)
{
    CapacitanceMatrix first = two_capacitors(10 * femto, 2 * femto);
    first[1][0] = -9 * femto;
    first[0][1] = -12 * femto;
    first[3][2] = -1 * femto;
    first[2][3] = -4 * femto;
    CapacitanceMatrix second = first;
    std::swap(second[1][0], second[0][1]);
    std::swap(second[3][2], second[2][3]);

    std::string log =
        synthetic_log({first, second}, {steps_of(9 * femto, 12 * femto), steps_of(12 * femto, 9 * femto)});
    nlohmann::json compact = compact_result(parse_compact_log(log, 2, "test"), {"A"});
    const nlohmann::json& states = compact.at("states");
    for (const nlohmann::json& state : states) {
        EXPECT_NEAR(state.at("c_cir").get<double>(), 10.5 * femto, 1e-9 * femto);
        EXPECT_NEAR(state.at("c_well").get<double>(), 2.5 * femto, 1e-9 * femto);
        EXPECT_NEAR(state.at("step").at("c_cir").get<double>(), 10.5 * femto, 1e-5 * femto);
    }

    // row 0's VGND current with VPWR driven is -9 fF, which a transposed matrix would put at [0][1]
    EXPECT_NEAR(states.at(0).at("capacitance").at(1).at(0).get<double>(), -9 * femto, 1e-9 * femto);
    EXPECT_NEAR(states.at(0).at("capacitance").at(0).at(1).get<double>(), -12 * femto, 1e-9 * femto);
    EXPECT_NEAR(states.at(1).at("capacitance").at(1).at(0).get<double>(), -12 * femto, 1e-9 * femto);

    EXPECT_NEAR(states.at(0).at("step").at("vgnd_from_vpwr").get<double>(), 9 * femto, 1e-5 * femto);
    EXPECT_NEAR(states.at(0).at("step").at("vpwr_from_vgnd").get<double>(), 12 * femto, 1e-5 * femto);
    EXPECT_NEAR(states.at(1).at("step").at("vgnd_from_vpwr").get<double>(), 12 * femto, 1e-5 * femto);
    EXPECT_NEAR(states.at(1).at("step").at("vpwr_from_vgnd").get<double>(), 9 * femto, 1e-5 * femto);
    EXPECT_TRUE(compact.at("ok").get<bool>()) << compact.at("reason");
}

TEST(CompactParameters, StepJudgesTheMeanOfBothOrders)
{
    // inv_8 with A low has orders of about 10.8 and 12.0 fF, each about 5.3 percent from their mean
    CapacitanceMatrix matrix = two_capacitors(11.4 * femto, 0);
    matrix[1][0] = -10.8 * femto;
    matrix[0][1] = -12.0 * femto;
    auto judged = [&](StepPrinted steps) { return both_states(matrix, steps).at("ok").get<bool>(); };

    EXPECT_TRUE(judged(steps_of(10.8 * femto, 12.0 * femto)));
    EXPECT_TRUE(judged(steps_of(12.0 * femto, 10.8 * femto)));
    EXPECT_FALSE(judged(steps_of(10.8 * femto)));
    EXPECT_FALSE(judged(steps_of(12.0 * femto)));
    EXPECT_FALSE(step_agrees(step_agreement_pct(10.8, 11.4)));
    EXPECT_FALSE(step_agrees(step_agreement_pct(12.0, 11.4)));

    nlohmann::json state = both_states(matrix, steps_of(10.8 * femto)).at("states").at(0);
    EXPECT_NEAR(state.at("step").at("agreement_pct").get<double>(), -100 * 0.6 / 11.4, 1e-3);
}

TEST(CompactParameters, EachStepOrderOfACapacitorIsPositive)
{
    CapacitanceMatrix matrix = two_capacitors(10 * femto, 0);
    CompactPrinted printed = parse_compact_log(synthetic_log({matrix}, {steps_of(10 * femto)}), 1, "test");
    StepCapacitance step = step_capacitance(printed, 0);
    EXPECT_NEAR(step.vgnd_from_vpwr, 10 * femto, 1e-5 * femto);
    EXPECT_NEAR(step.vpwr_from_vgnd, 10 * femto, 1e-5 * femto);

    // either source's charge in the wrong sense leaves the mean near zero
    StepPrinted reversed_vgnd = steps_of(10 * femto), reversed_vpwr = steps_of(10 * femto);
    reversed_vgnd.vgnd_charge = -reversed_vgnd.vgnd_charge;
    reversed_vpwr.vpwr_charge = -reversed_vpwr.vpwr_charge;
    step = step_capacitance(parse_compact_log(synthetic_log({matrix}, {reversed_vgnd}), 1, "test"), 0);
    EXPECT_NEAR(step.vgnd_from_vpwr, -10 * femto, 1e-5 * femto);
    EXPECT_NEAR(step.vpwr_from_vgnd, 10 * femto, 1e-5 * femto);
    step = step_capacitance(parse_compact_log(synthetic_log({matrix}, {reversed_vpwr}), 1, "test"), 0);
    EXPECT_NEAR(step.vgnd_from_vpwr, 10 * femto, 1e-5 * femto);
    EXPECT_NEAR(step.vpwr_from_vgnd, -10 * femto, 1e-5 * femto);
    for (const StepPrinted& steps : {reversed_vgnd, reversed_vpwr})
        EXPECT_FALSE(both_states(matrix, steps).at("ok").get<bool>());
}

TEST(CompactParameters, StepSubtractsTheFinalDcCurrentOverEachWindow)
{
    // 8 fF, and leakage into each source that carries about half its step's charge over the window
    double vgnd_leakage = 20e-9, vpwr_leakage = -30e-9;
    StepPrinted steps = steps_of(8 * femto);
    steps.vgnd_charge += vgnd_leakage * (step_stop - step_start);
    steps.vgnd_current = vgnd_leakage;
    steps.vpwr_charge += vpwr_leakage * (second_step_stop - step_stop);
    steps.vpwr_current = vpwr_leakage;
    std::string log = synthetic_log({two_capacitors(8 * femto, 0)}, {steps});
    StepCapacitance step = step_capacitance(parse_compact_log(log, 1, "test"), 0);
    EXPECT_NEAR(step.vgnd_from_vpwr, 8 * femto, 1e-5 * femto);
    EXPECT_NEAR(step.vpwr_from_vgnd, 8 * femto, 1e-5 * femto);

    StepPrinted reversed = steps;
    reversed.vgnd_current = -vgnd_leakage;
    reversed.vpwr_current = -vpwr_leakage;
    step = step_capacitance(parse_compact_log(synthetic_log({two_capacitors(8 * femto, 0)}, {reversed}), 1, "test"), 0);
    EXPECT_GT(step.vgnd_from_vpwr, 15 * femto);
    EXPECT_LT(step.vpwr_from_vgnd, 1 * femto);
}

TEST(CompactParameters, StepAgreementFailsJustPastFivePercent)
{
    EXPECT_TRUE(step_agrees(step_agreement_pct(104.99, 100)));
    EXPECT_FALSE(step_agrees(step_agreement_pct(105.01, 100)));
    EXPECT_TRUE(step_agrees(step_agreement_pct(95.01, 100)));
    EXPECT_FALSE(step_agrees(step_agreement_pct(94.99, 100)));
    EXPECT_NEAR(step_agreement_pct(105.01, 100), 5.01, 1e-9);
    EXPECT_NEAR(step_agreement_pct(94.99, 100), -5.01, 1e-9);
    EXPECT_FALSE(step_agrees(step_agreement_pct(-105.01, -100)));
    EXPECT_FALSE(step_agrees(step_agreement_pct(-100, 100)));
    EXPECT_THROW(step_agreement_pct(1e-15, 0), Error);
}

TEST(CompactParameters, MeanOfTheStepOrdersFailsJustPastFivePercent)
{
    CapacitanceMatrix matrix = two_capacitors(11.4 * femto, 0);
    matrix[1][0] = -10.8 * femto;
    matrix[0][1] = -12.0 * femto;

    // VGND from VPWR stays at its AC order and VPWR from VGND carries the whole difference of the mean
    for (double share : {0.0499, -0.0499, 0.0501, -0.0501}) {
        SCOPED_TRACE(share);
        double mean = 11.4 * femto * (1 + share);
        nlohmann::json compact = both_states(matrix, steps_of(10.8 * femto, 2 * mean - 10.8 * femto));
        EXPECT_NEAR(compact.at("states").at(0).at("step").at("agreement_pct").get<double>(), 100 * share, 1e-3);
        EXPECT_EQ(compact.at("ok").get<bool>(), std::fabs(share) < 0.05) << compact.at("reason");
    }
}

TEST(CompactParameters, StepTestMissingByMoreThanFivePercentMarksTheCellNotOk)
{
    std::vector<CapacitanceMatrix> rows(4, two_capacitors(10 * femto, 0));
    std::vector<StepPrinted> steps = {steps_of(10 * femto), steps_of(10.49 * femto), steps_of(10.6 * femto),
                                      steps_of(9.7 * femto)};
    nlohmann::json compact = compact_result(parse_compact_log(synthetic_log(rows, steps), 4, "test"), {"A", "B"});
    EXPECT_FALSE(compact.at("ok").get<bool>());
    std::string reason = compact.at("reason");
    for (const std::string word : {"at state A&!B (10.6000 fF against 10.0000 fF by AC, +6.00 percent)"})
        EXPECT_NE(reason.find(word), std::string::npos) << "'" << word << "' not in: " << reason;
    for (const std::string word : {"!A&B", "10.4900", "A&B"})
        EXPECT_EQ(reason.find(word), std::string::npos) << "'" << word << "' in: " << reason;

    steps[1] = steps_of(9.4 * femto);
    steps[3] = steps_of(10.9 * femto);
    compact = compact_result(parse_compact_log(synthetic_log(rows, steps), 4, "test"), {"A", "B"});
    EXPECT_EQ(compact.at("reason"), "the step test misses C_cir by more than 5 percent at state !A&B (9.4000 fF against "
                                    "10.0000 fF by AC, -6.00 percent), A&!B (10.6000 fF against 10.0000 fF by AC, "
                                    "+6.00 percent) and A&B (10.9000 fF against 10.0000 fF by AC, +9.00 percent)");

    steps = {steps_of(10 * femto), steps_of(10.49 * femto), steps_of(10.49 * femto), steps_of(9.7 * femto)};
    compact = compact_result(parse_compact_log(synthetic_log(rows, steps), 4, "test"), {"A", "B"});
    EXPECT_TRUE(compact.at("ok").get<bool>()) << compact.at("reason");
}

TEST(CompactParameters, MissingOrGarbledPrintedValueFails)
{
    std::string log = synthetic_log({two_capacitors(10 * femto, 0)}, {steps_of(10 * femto)});
    ASSERT_NO_THROW(parse_compact_log(log, 1, "test"));

    std::string vgnd_line = log.substr(log.find("imag(i(vvgnd_r0))"));
    vgnd_line = vgnd_line.substr(0, vgnd_line.find('\n') + 1);
    expect_error(replaced(log, vgnd_line, ""), 1, "printed no imag(i(vvgnd_r0)) under VPWR");
    std::string name = "imag(i(vvgnd_r0)) = ";
    std::string value = vgnd_line.substr(name.size(), vgnd_line.size() - name.size() - 1);
    expect_error(replaced(log, vgnd_line, name + value + "x\n"), 1, "garbled value for imag(i(vvgnd_r0))");
    expect_error(replaced(log, vgnd_line, name + "nan\n"), 1, "garbled value");
    expect_error(replaced(log, vgnd_line, name + "\n"), 1, "garbled value");
    expect_error(replaced(log, vgnd_line, vgnd_line + vgnd_line), 1, "twice");
    expect_error(replaced(log, "unripple drive VPB", "unripple drive VBB"), 1, "unknown pin 'VBB'");
    expect_error(log.substr(0, log.find("unripple step")), 1, "printed no vgnd_charge_r0 under step");
    expect_error(replaced(log, "vgnd_current_r0", "vgnd_currents_r0"), 1, "printed no vgnd_current_r0");

    // every value of the VGND step
    for (const std::string printed : {"vpwr_charge_r0", "vpwr_current_r0"}) {
        SCOPED_TRACE(printed);
        std::string line = log.substr(log.find(printed));
        line = line.substr(0, line.find('\n') + 1);
        expect_error(replaced(log, line, ""), 1, "printed no " + printed + " under step");
        expect_error(replaced(log, line, printed + " = 1.2e-1q7\n"), 1, "garbled value for " + printed);
        expect_error(replaced(log, line, printed + " =\n"), 1, "garbled value for " + printed);
        expect_error(replaced(log, line, line + line), 1, "printed " + printed + " twice under step");
    }

    // a log of one row read as a cell with two inputs
    expect_error(log, 4, "printed no imag(i(vvpwr_r1))");
}

TEST(CompactDeck, EveryInputIsTiedToTheRailOfItsState)
{
    CellSetup setup;
    setup.cell = "sky130_fd_sc_hd__nand2_1";
    setup.corner = parse_corner("tt_025C_1v80");
    setup.subckt = read_subckt("tests/cases/undefined_output.spice", setup.cell);
    setup.netlist_path = "tests/cases/undefined_output.spice";
    setup.netlist_digest = sha256_file(setup.netlist_path);
    setup.models = ".param vdd=1.8";
    setup.model_digest = model_digest(setup.models);
    ASSERT_EQ(setup.subckt.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));

    std::string deck = compact_deck(setup, false);
    std::vector<std::string> instances, sources;
    for (const std::string& line : split_lines(deck)) {
        if (line.rfind("xrow", 0) == 0)
            instances.push_back(line);
        if (line.rfind("v", 0) == 0)
            sources.push_back(line);
    }
    EXPECT_EQ(instances, (std::vector<std::string>{
                             "xrow0 vgnd_r0 vgnd_r0 vgnd_r0 vnb_r0 vpb_r0 vpwr_r0 y_r0 sky130_fd_sc_hd__nand2_1",
                             "xrow1 vgnd_r1 vpwr_r1 vgnd_r1 vnb_r1 vpb_r1 vpwr_r1 y_r1 sky130_fd_sc_hd__nand2_1",
                             "xrow2 vpwr_r2 vgnd_r2 vgnd_r2 vnb_r2 vpb_r2 vpwr_r2 y_r2 sky130_fd_sc_hd__nand2_1",
                             "xrow3 vpwr_r3 vpwr_r3 vgnd_r3 vnb_r3 vpb_r3 vpwr_r3 y_r3 sky130_fd_sc_hd__nand2_1"}));

    // four pg sources a state and none on an input
    ASSERT_EQ(sources.size(), 16u);
    for (const std::string& line : sources)
        EXPECT_TRUE(line.rfind("vvpwr_r", 0) == 0 || line.rfind("vvgnd_r", 0) == 0 || line.rfind("vvpb_r", 0) == 0 ||
                    line.rfind("vvnb_r", 0) == 0)
            << line;
    EXPECT_NE(deck.find("* A&!B\nxrow2 "), std::string::npos);
    EXPECT_NE(deck.find("\nvvgnd_r3 vgnd_r3 0 dc 0 ac {ac_vgnd} pwl(0 0 {second_step_start} 0 "
                        "{second_step_start+step_ramp} {step_volts})\n"),
              std::string::npos);
    EXPECT_NE(deck.find(" second_step_start=2.1e-09 "), std::string::npos);
    EXPECT_NE(deck.find("\nmeas tran vpwr_charge_r3 integ i(vvpwr_r3) from=2.05e-09 to=4.1e-09\n"), std::string::npos);
    EXPECT_EQ(split_lines(deck).front().rfind("* unripple ac deck: sky130_fd_sc_hd__nand2_1 at tt_025C_1v80", 0), 0u);

    // the key stands for the netlist's content, not its path
    std::string key = compact_deck(setup, true);
    EXPECT_EQ(key.find("undefined_output"), std::string::npos);
    EXPECT_NE(key.find("netlist " + setup.netlist_digest), std::string::npos);
}

TEST(CompactReport, GivesEveryStateAndTheCellMeans)
{
    std::vector<CapacitanceMatrix> rows = {two_capacitors(10 * femto, 0.5 * femto), two_capacitors(8 * femto, -1e-23)};
    rows[0][1][0] = -9.5 * femto;
    rows[0][0][1] = -10.5 * femto;
    std::string log = synthetic_log(rows, {steps_of(9.6 * femto, 10.6 * femto), steps_of(7 * femto)});
    nlohmann::json compact = compact_result(parse_compact_log(log, 2, "test"), {"A"});
    std::string report = compact_report({{"cell_one", compact, ""}, {"cell_two", nullptr, "ngspice failed on ac_cell_two.sp"}});

    for (const std::string line :
         {"| cell_one | !A | 10.0000 | 0.5000 | 9.5000 | 10.5000 | 9.6000 | 10.6000 | 10.1000 | +1.00 |",
          "| cell_one | A | 8.0000 | 0.0000 | 8.0000 | 8.0000 | 7.0000 | 7.0000 | 7.0000 | -12.50 |",
          "| cell_one | 2 | 9.0000 | 0.2500 | 1 |", "| cell_two | failed | | | |",
          "In cell_one the step test misses C_cir by more than 5 percent at state A (7.0000 fF against 8.0000 fF by AC, "
          "-12.50 percent).",
          "because its char run failed (ngspice failed on ac_cell_two.sp)"})
        EXPECT_NE(report.find(line), std::string::npos) << "'" << line << "' not in:\n" << report;
    EXPECT_NE(report.rfind("# ", 0), 0u);
}

// Every figure of this made-up cell is a capacitor of its netlist: 10 fF between VPWR and VGND,
// plus 4 fF from A to VGND when A is tied to VPWR, 2 fF between VPB and VNB, 3 fF from VPWR to VPB.
TEST(CompactParameters, CapacitorCellInNgspiceGivesItsCapacitors)
{
    TempFolder folder;
    CellSetup setup;
    setup.cell = "compact_capacitors";
    setup.corner = parse_corner("tt_025C_1v80");
    setup.netlist_path = "tests/cases/compact_capacitors.spice";
    setup.subckt = read_subckt(setup.netlist_path, setup.cell);
    setup.netlist_digest = sha256_file(setup.netlist_path);
    setup.models = ".param vdd=1.8";
    setup.model_digest = model_digest(setup.models);
    ASSERT_EQ(setup.subckt.inputs, std::vector<std::string>{"A"});

    Cache cache(folder / "cache");
    CompactRun run = run_compact(setup, cache, {}, folder / "run");
    EXPECT_FALSE(run.cached);
    const nlohmann::json& states = run.result.at("states");
    ASSERT_EQ(states.size(), 2u);
    std::map<std::string, double> circuit = {{"!A", 10 * femto}, {"A", 14 * femto}};
    for (const nlohmann::json& state : states) {
        std::string when = state.at("when");
        SCOPED_TRACE(when);
        EXPECT_TRUE(agrees(state.at("c_cir").get<double>(), circuit.at(when), 1e-4)) << state.dump();
        EXPECT_TRUE(agrees(state.at("c_well").get<double>(), 2 * femto, 1e-4)) << state.dump();
        EXPECT_TRUE(agrees(state.at("step").at("vgnd_from_vpwr").get<double>(), circuit.at(when), 1e-3)) << state.dump();
        EXPECT_TRUE(agrees(state.at("step").at("vpwr_from_vgnd").get<double>(), circuit.at(when), 1e-3)) << state.dump();
        EXPECT_TRUE(agrees(state.at("step").at("c_cir").get<double>(), circuit.at(when), 1e-3)) << state.dump();
        const nlohmann::json& matrix = state.at("capacitance");
        EXPECT_TRUE(agrees(matrix.at(0).at(0).get<double>(), circuit.at(when) + 3 * femto, 1e-4));
        EXPECT_TRUE(agrees(matrix.at(0).at(2).get<double>(), -3 * femto, 1e-4));
        EXPECT_TRUE(agrees(matrix.at(2).at(0).get<double>(), -3 * femto, 1e-4));
        EXPECT_TRUE(agrees(matrix.at(3).at(3).get<double>(), 2 * femto, 1e-4));
        EXPECT_LT(std::fabs(matrix.at(3).at(0).get<double>()), 1e-6 * femto);
    }
    EXPECT_TRUE(run.result.at("ok").get<bool>()) << run.result.at("reason");

    CompactRun again = run_compact(setup, cache, {}, folder / "again");
    EXPECT_TRUE(again.cached);
    EXPECT_EQ(again.result, run.result);
    EXPECT_FALSE(std::filesystem::exists(folder / "again"));
}


// Row 46 of the design review: C_cir of inv_8 against a chain whose gates are held by their
// drivers, as in a circuit, and against an inverter whose input is an ideal source
TEST(SecondSimulation, Inv8CircuitCapacitanceMatchesAChainDeck)
{
    const std::string cell = "sky130_fd_sc_hd__inv_8";
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(cell, "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    ASSERT_EQ(setup.subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));

    std::string path = "tests/cases/inv8_chain_ac.sp";
    std::map<std::string, std::string> fields = {{"models", setup.models},
                                                 {"netlist", std::filesystem::absolute(setup.netlist_path).string()}};
    write_atomic(folder / "chain/chain.sp", render_template(read_file(path), fields, path));
    auto chain_run = std::async(std::launch::async, [&] { run_ngspice(folder / "chain", "chain.sp", {}); });
    CompactRun compact = run_compact(setup, Cache(folder / "cache"), {}, folder / "compact");
    chain_run.get();

    std::map<std::string, double> values = unripple_test::measurements(read_file(folder / "chain/chain.log"));
    for (const std::string name :
         {"chain_vgnd_from_vpwr", "chain_vpwr_from_vgnd", "ideal_vgnd_from_vpwr", "ideal_vpwr_from_vgnd"})
        ASSERT_TRUE(values.count(name)) << name;
    constexpr int stages = 6;
    double chain = (values.at("chain_vgnd_from_vpwr") + values.at("chain_vpwr_from_vgnd")) / 2 / stages;
    double ideal = (values.at("ideal_vgnd_from_vpwr") + values.at("ideal_vpwr_from_vgnd")) / 2;

    const nlohmann::json& states = compact.result.at("states");
    ASSERT_EQ(states.size(), 2u);
    double low = states.at(0).at("c_cir"), high = states.at(1).at("c_cir");
    double mean = (low + high) / 2;
    std::printf("inv_8 C_cir: !A %.4f fF, A %.4f fF, mean %.4f fF; six-stage chain %.4f fF a stage; "
                "ideal input source %.6f fF\n",
                low / femto, high / femto, mean / femto, chain / femto, ideal / femto);

    // An even chain holds three stages in each state, so its figure a stage is the mean of the
    // two. At 1 MHz the drivers' on-resistance adds nothing that shows, and 1 percent leaves
    // ngspice's own tolerances room.
    constexpr double share = 0.01;
    EXPECT_TRUE(agrees(mean, chain, share));
    EXPECT_FALSE(agrees(2 * mean, chain, share));
    EXPECT_FALSE(agrees(mean / 2, chain, share));
    EXPECT_FALSE(agrees(ideal, chain, share));
    EXPECT_FALSE(agrees(low, chain, share));
    EXPECT_FALSE(agrees(high, chain, share));
    EXPECT_LT(std::fabs(ideal), 0.01 * femto);
}

// C_well on an extracted netlist is Magic's nwell capacitor between VPB and VNB, which no junction
// of the devices touches, so a sum of the netlist's own capacitors between them is the hand figure
TEST(SecondSimulation, ExtractedInv8WellCapacitanceIsTheNetlistsNwellCapacitor)
{
    TempFolder folder;
    unripple_test::KitCell kit =
        unripple_test::kit_cell("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", folder.path(), "extracted");
    double nwell = 0;
    for (const std::string& line : split_lines(read_file(kit.setup.netlist_path))) {
        std::vector<std::string> words = split_words(line);
        if (words.size() == 4 && words[0][0] == 'C' &&
            ((words[1] == "VPB" && words[2] == "VNB") || (words[1] == "VNB" && words[2] == "VPB")))
            nwell += parse_spice_number(words[3]);
    }
    ASSERT_GT(nwell, 0.5 * femto);

    Cache cache(folder / "cache");
    CompactRun run = run_compact(kit.setup, cache, {}, folder / "run");
    const nlohmann::json& states = run.result.at("states");
    ASSERT_EQ(states.size(), 2u);
    for (const nlohmann::json& state : states) {
        SCOPED_TRACE(state.at("when").get<std::string>());
        std::printf("inv_8 extracted, %s: C_well %.5f fF against the netlist's %.5f fF\n",
                    state.at("when").get<std::string>().c_str(), state.at("c_well").get<double>() / femto, nwell / femto);
        EXPECT_TRUE(agrees(state.at("c_well").get<double>(), nwell, 0.02)) << state.dump();
    }
}
