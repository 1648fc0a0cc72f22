#pragma once

#include "spice/wrdata.h"

#include <string>
#include <vector>

namespace unripple {

// The 50 percent crossings, in time order, of each rising edge of value that swings from below 10
// percent of vdd (since the last falling 50 percent crossing) to above 90 percent (before the next).
std::vector<double> full_swing_rises(const std::vector<double>& time, const std::vector<double>& value, double vdd);

struct SpiceRing {
    std::vector<double> rises;       // stage 0's full-swing rising edges, seconds
    double period = 0;               // seconds, mean over the measured cycles
    double current = 0;              // amperes, mean of I(VPWR) plus I(VPB) out of the supply over them
};

// From ring.sp's wrdata columns v(n0), i(vvpwr) and i(vvpb). Throws one line naming the edges seen
// when stage 0 gives fewer full-swing rising edges than skipped_edges + measured_cycles + 1.
SpiceRing measure_spice_ring(const Waveforms& waves, double vdd);

// Runs folder/ring.sp in a run folder of its own under build/runs, one thread, and measures it;
// the run folder is removed unless the run failed.
SpiceRing run_spice_ring(const std::string& folder, const std::string& build, double vdd);

struct RingCheck {
    SpiceRing spice;
    double predicted_period = 0;     // seconds, from the SDF's stage delays in ring.json
};

// the transistor ring of a folder that ro wrote, with spice.json written beside ring.json
RingCheck run_ring_check(const std::string& folder, const std::string& build);

}
