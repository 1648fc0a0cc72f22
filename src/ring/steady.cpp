#include "ring/steady.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cmath>

namespace unripple {

namespace {

bool inside(const std::vector<double>& index, double x)
{
    double margin = 1e-9 * std::fabs(index.back() - index.front());
    return x >= index.front() - margin && x <= index.back() + margin;
}

}

double checked_lookup(const Table2& table, double transition, double load, const std::string& name)
{
    if (!std::isfinite(transition) || !std::isfinite(load))
        throw Error(name + " looked up at a transition or load that is not a number");
    if (!inside(table.index_1, transition))
        throw Error(name + ": transition " + format_number(transition) + " lies outside its index " +
                    format_number(table.index_1.front()) + " to " + format_number(table.index_1.back()) +
                    ", and a table is never extrapolated");
    if (!inside(table.index_2, load))
        throw Error(name + ": load " + format_number(load) + " lies outside its index " +
                    format_number(table.index_2.front()) + " to " + format_number(table.index_2.back()) +
                    ", and a table is never extrapolated");
    return table.lookup(transition, load);
}

namespace {

double lookup(const Table2& table, double transition, double load, const std::string& name)
{
    return checked_lookup(table, transition, load, name);
}

}

SlewPair steady_slews(const StageTables& tables, double load_rise, double load_fall, double start, double tolerance,
                      int iterations)
{
    SlewPair pair;
    pair.rise = start;
    pair.fall = lookup(tables.fall_transition, pair.rise, load_fall, "fall_transition");
    for (int round = 1; round <= iterations; ++round) {
        double rise = lookup(tables.rise_transition, pair.fall, load_rise, "rise_transition");
        double fall = lookup(tables.fall_transition, rise, load_fall, "fall_transition");
        bool settled = std::fabs(rise - pair.rise) < tolerance && std::fabs(fall - pair.fall) < tolerance;
        pair.rise = rise;
        pair.fall = fall;
        pair.iterations = round;
        if (settled)
            return pair;
    }
    throw Error("the ring's slew pair has not settled within " + std::to_string(iterations) + " rounds (rise " +
                format_number(pair.rise) + ", fall " + format_number(pair.fall) + ")");
}

SteadyState steady_state(const StageTables& tables, const StageInput& input, double wire, double tolerance)
{
    SteadyState state;
    state.wire = wire;
    state.ring_load = input.pin;
    double start = tables.rise_transition.index_1.front();
    for (int round = 1; round <= steady_iterations; ++round) {
        state.excess = std::max(0.0, state.ring_load - input.pin);
        state.load_rise = input.pin_rise + state.excess + wire;
        state.load_fall = input.pin_fall + state.excess + wire;
        state.slews = steady_slews(tables, state.load_rise, state.load_fall, start, tolerance);
        start = state.slews.rise;

        // a rising input turns out a falling edge, so it sits at the fall load
        state.charge_rise = lookup(input.charge_rise, state.slews.rise, state.load_fall, "the rising input's charge");
        state.charge_fall = lookup(input.charge_fall, state.slews.fall, state.load_rise, "the falling input's charge");
        double load = 0.5 * (state.charge_rise + state.charge_fall);
        bool settled = std::fabs(load - state.ring_load) <= 1e-6 * load;
        state.ring_load = load;
        state.iterations = round;
        if (settled) {
            state.excess = std::max(0.0, state.ring_load - input.pin);
            state.load_rise = input.pin_rise + state.excess + wire;
            state.load_fall = input.pin_fall + state.excess + wire;
            state.slews = steady_slews(tables, state.load_rise, state.load_fall, start, tolerance);
            state.delay_rise = lookup(tables.cell_rise, state.slews.fall, state.load_rise, "cell_rise");
            state.delay_fall = lookup(tables.cell_fall, state.slews.rise, state.load_fall, "cell_fall");
            return state;
        }
    }
    throw Error("the ring's stage load has not settled within " + std::to_string(steady_iterations) + " rounds");
}

}
