#pragma once

#include "char/nldm.h"

#include <string>

namespace unripple {

// The two edges of an inverting ring stage. A stage whose input rises turns out a falling edge,
// so fall_transition is read at the rise slew and rise_transition at the fall slew, and the same
// for cell_fall and cell_rise. Every value is in library units.
struct StageTables {
    Table2 cell_rise, cell_fall, rise_transition, fall_transition;
};

// a bilinear lookup that throws one line, naming the table, for a point outside its index
double checked_lookup(const Table2& table, double transition, double load, const std::string& name);

struct SlewPair {
    double rise = 0, fall = 0;
    int iterations = 0;
};

// Slew tolerance and iteration count of every fixed point: 0.1 ps in a library whose time unit is
// 1 ns, and a count far beyond the few rounds that a stage table needs.
constexpr double slew_tolerance_ns = 1e-4;
constexpr int steady_iterations = 100;

// The slews that repeat around the ring, from start as the first rise slew, with the output rise
// load load_rise and fall load load_fall. Throws one line when a lookup leaves a table's index,
// which is never extrapolated, or when the pair has not settled within iterations rounds.
SlewPair steady_slews(const StageTables& tables, double load_rise, double load_fall, double start,
                      double tolerance = slew_tolerance_ns, int iterations = steady_iterations);

// The next stage's input, as the ring loads a stage with it. pin is the Liberty capacitance and
// pin_rise and pin_fall its edge values, which OpenSTA takes for a rising and a falling net. The
// charge tables give the input charge over the supply of the ring's rising and falling input
// events, by input transition and by the load on that stage's own output.
struct StageInput {
    double pin = 0, pin_rise = 0, pin_fall = 0;
    Table2 charge_rise, charge_fall;
};

struct SteadyState {
    double charge_rise = 0, charge_fall = 0;   // the next input's charge over the supply on each edge
    double ring_load = 0;                      // their mean, as one lumped load
    double excess = 0;                         // ring_load less the Liberty pin capacitance, or zero
    double wire = 0;
    double load_rise = 0, load_fall = 0;       // what a rising and a falling output drives
    SlewPair slews;
    double delay_rise = 0, delay_fall = 0;     // cell_rise and cell_fall at the steady slews and loads
    int iterations = 0;                        // rounds of the load
};

// A rising output drives pin_rise + excess + wire and a falling one pin_fall + excess + wire,
// as OpenSTA sees the pin with the excess on the net. A net cannot carry a negative capacitance, so
// where the ring's charge lies below the Liberty pin capacitance the excess is zero and every view
// takes the Liberty value. The ring load is found by iterating the
// slews and the charge at those slews and loads until the load moves by less than 1e-6 of its
// value. Throws as steady_slews does, also for a charge lookup off its grid.
SteadyState steady_state(const StageTables& tables, const StageInput& input, double wire,
                         double tolerance = slew_tolerance_ns);

}
