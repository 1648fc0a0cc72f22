#pragma once

#include "spice/wrdata.h"

#include <string>
#include <vector>

namespace unripple {

// the 50 percent crossings of a net's edges, rising and falling kept apart, each in time order
struct Crossings {
    std::vector<double> rises, falls;
};

// The crossings of each edge of value that swings from beyond 10 percent of vdd on one side (since
// the crossing before) to beyond 90 percent on the other (before the next crossing).
Crossings full_swing_crossings(const std::vector<double>& time, const std::vector<double>& value, double vdd);

// the measured cycles of a ring: from stage 0's rising edge after skipped_edges of them, over
// measured_cycles cycles
struct PeriodWindow {
    double start = 0, end = 0, period = 0;
};

// Throws one line naming what gave them when the rising edges are fewer than skipped_edges +
// measured_cycles + 1, so that a ring that never starts is an error and never a period.
PeriodWindow period_window(const std::vector<double>& rises, const std::string& what);

// a stage's delay to its output's rising and falling edge, seconds
struct StageDelay {
    double rise = 0, fall = 0;
};

// Each stage's mean delay over the window, from its input's crossing to the next opposite crossing
// of its output, for the output edges that fall in the window. nets[k] is stage k's output, and
// stage k's input is nets[k - 1], stage 0's the last. Throws when a stage has no edge of either kind.
std::vector<StageDelay> stage_delays(const std::vector<Crossings>& nets, const PeriodWindow& window);

struct SpiceRing {
    std::vector<double> rises;       // stage 0's full-swing rising edges, seconds
    PeriodWindow window;
    double current = 0;              // amperes, mean of I(VPWR) plus I(VPB) out of the supply over the window
    std::vector<StageDelay> stages;
};

// the wrdata column names of a ring of that many stages: every stage output, then the supplies
std::vector<std::string> ring_columns(int stages);

// from ring.sp's wrdata columns
SpiceRing measure_spice_ring(const Waveforms& waves, double vdd, int stages);

// Runs ring.sp of the run folder in ngspice, one thread, and measures it.
SpiceRing run_spice_ring(const std::string& run, double vdd, int stages);

}
