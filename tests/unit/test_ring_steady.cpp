#include "common/error.h"
#include "ring/steady.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace unripple;

namespace {

// a + b x + c y + d x y on unequal spacings: bilinear interpolation holds it exactly inside every
// cell, so a fixed point can be solved by hand, while every corner of the table differs
Table2 surface(double a, double b, double c, double d)
{
    Table2 table;
    table.index_1 = {0.01, 0.03, 0.08, 0.2, 0.5};
    table.index_2 = {0.001, 0.004, 0.01, 0.03};
    for (double x : table.index_1) {
        table.values.emplace_back();
        for (double y : table.index_2)
            table.values.back().push_back(a + b * x + c * y + d * x * y);
    }
    return table;
}

// rise and fall tables that differ, as an inverting stage has them
StageTables stage_tables()
{
    StageTables tables;
    tables.rise_transition = surface(0.02, 0.30, 9.0, 4.0);
    tables.fall_transition = surface(0.01, 0.20, 5.0, 2.0);
    tables.cell_rise = surface(0.03, 0.25, 7.0, 3.0);
    tables.cell_fall = surface(0.02, 0.15, 4.0, 1.0);
    return tables;
}

// the fixed point of rise = A2 + B2 fall and fall = A1 + B1 rise
std::pair<double, double> solved_pair(double load_rise, double load_fall)
{
    double a1 = 0.01 + 5.0 * load_fall, b1 = 0.20 + 2.0 * load_fall;
    double a2 = 0.02 + 9.0 * load_rise, b2 = 0.30 + 4.0 * load_rise;
    double rise = (a2 + b2 * a1) / (1 - b2 * b1);
    return {rise, a1 + b1 * rise};
}

}

TEST(SteadySlews, PairMatchesTheHandSolutionFromAnOffGridStart)
{
    StageTables tables = stage_tables();
    double load_rise = 0.0062, load_fall = 0.0057;    // off the grid, between 0.004 and 0.01
    auto [rise, fall] = solved_pair(load_rise, load_fall);
    ASSERT_GT(rise, 0.08);
    ASSERT_LT(rise, 0.2);

    SlewPair pair = steady_slews(tables, load_rise, load_fall, 0.017);
    EXPECT_NEAR(pair.rise, rise, 2e-4);
    EXPECT_NEAR(pair.fall, fall, 2e-4);
    EXPECT_GT(pair.iterations, 1);

    // the rise slew comes from rise_transition at the fall slew, never the other way round
    EXPECT_GT(std::fabs(pair.rise - pair.fall), 0.01);
}

TEST(SteadySlews, FixedPointInTheLastIntervalOfBothAxes)
{
    StageTables tables = stage_tables();
    double load = 0.024;                               // last load interval, 0.01 to 0.03
    auto [rise, fall] = solved_pair(load, load);
    ASSERT_GT(rise, 0.2);
    ASSERT_LT(rise, 0.5);
    ASSERT_GT(fall, 0.2);

    SlewPair pair = steady_slews(tables, load, load, 0.45);
    EXPECT_NEAR(pair.rise, rise, 2e-4);
    EXPECT_NEAR(pair.fall, fall, 2e-4);
}

TEST(SteadySlews, SettledPairAlternatesAroundTheRing)
{
    StageTables tables = stage_tables();
    SlewPair pair = steady_slews(tables, 0.005, 0.005, 0.1);
    EXPECT_NEAR(tables.fall_transition.lookup(pair.rise, 0.005), pair.fall, 1e-4);
    EXPECT_NEAR(tables.rise_transition.lookup(pair.fall, 0.005), pair.rise, 1e-4);
}

TEST(SteadySlews, PairThatNeverSettlesFailsInOneLine)
{
    // fall = rise and rise = 0.52 - fall swap 0.1 and 0.42 for ever, inside the index
    StageTables tables = stage_tables();
    tables.fall_transition = surface(0, 1, 0, 0);
    tables.rise_transition = surface(0.52, -1, 0, 0);
    try {
        steady_slews(tables, 0.005, 0.005, 0.1);
        FAIL() << "a pair that swaps for ever settled";
    } catch (const Error& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("has not settled within 100 rounds"), std::string::npos) << text;
        EXPECT_EQ(text.find('\n'), std::string::npos);
    }
}

TEST(SteadySlews, SlewOffTheIndexIsNeverExtrapolated)
{
    StageTables tables = stage_tables();
    EXPECT_THROW(steady_slews(tables, 0.005, 0.005, 0.6), Error);
    EXPECT_THROW(steady_slews(tables, 0.005, 0.031, 0.1), Error);
    EXPECT_THROW(steady_slews(tables, 0.0009, 0.005, 0.1), Error);
}

TEST(SteadyState, LoadIsTheMeanChargeOfBothEdgesAndEachEdgeSeesItsOwnPinValue)
{
    StageTables tables = stage_tables();
    StageInput input;
    input.pin = 0.003;
    input.pin_rise = 0.0029;
    input.pin_fall = 0.0031;
    // charge grows with the transition and with the load, and differs by edge
    input.charge_rise = surface(0.0035, 0.002, 0.02, 0);
    input.charge_fall = surface(0.0037, 0.001, 0.01, 0);
    double wire = 0.002;

    SteadyState state = steady_state(tables, input, wire);
    // the load settles to one part in a million
    EXPECT_NEAR(state.charge_rise, input.charge_rise.lookup(state.slews.rise, state.load_fall), 1e-8);
    EXPECT_NEAR(state.charge_fall, input.charge_fall.lookup(state.slews.fall, state.load_rise), 1e-8);
    EXPECT_NEAR(state.ring_load, 0.5 * (state.charge_rise + state.charge_fall), 1e-8);
    EXPECT_NEAR(state.excess, state.ring_load - input.pin, 1e-15);
    EXPECT_NEAR(state.load_rise, input.pin_rise + state.excess + wire, 1e-15);
    EXPECT_NEAR(state.load_fall, input.pin_fall + state.excess + wire, 1e-15);
    EXPECT_GT(state.load_fall, state.load_rise);

    auto [rise, fall] = solved_pair(state.load_rise, state.load_fall);
    EXPECT_NEAR(state.slews.rise, rise, 2e-4);
    EXPECT_NEAR(state.slews.fall, fall, 2e-4);

    // cell_rise is read at the fall slew and cell_fall at the rise slew
    EXPECT_NEAR(state.delay_rise, 0.03 + 0.25 * state.slews.fall + 7.0 * state.load_rise +
                                      3.0 * state.slews.fall * state.load_rise, 1e-9);
    EXPECT_NEAR(state.delay_fall, 0.02 + 0.15 * state.slews.rise + 4.0 * state.load_fall +
                                      1.0 * state.slews.rise * state.load_fall, 1e-9);
}

TEST(SteadyState, ChargeOffItsGridFails)
{
    StageTables tables = stage_tables();
    StageInput input;
    input.pin = input.pin_rise = input.pin_fall = 0.003;
    input.charge_rise = surface(0.0035, 0.002, 0.02, 0);
    input.charge_fall = surface(0.0037, 0.001, 0.01, 0);
    input.charge_fall.index_2 = {0.01, 0.02, 0.03, 0.04};
    EXPECT_THROW(steady_state(tables, input, 0), Error);
}

TEST(SteadyState, ChargeBelowTheLibertyValueLeavesTheNetWithTheWireAlone)
{
    StageTables tables = stage_tables();
    StageInput input;
    input.pin = 0.003;
    input.pin_rise = 0.0029;
    input.pin_fall = 0.0031;
    input.charge_rise = surface(0.0028, 0.001, 0, 0);
    input.charge_fall = surface(0.0029, 0.001, 0, 0);

    SteadyState state = steady_state(tables, input, 0.001);
    ASSERT_LT(state.ring_load, input.pin);
    EXPECT_EQ(state.excess, 0);
    EXPECT_NEAR(state.load_rise, 0.0039, 1e-15);
    EXPECT_NEAR(state.load_fall, 0.0041, 1e-15);
}
