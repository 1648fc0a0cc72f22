#pragma once

#include "ring/ring.h"
#include "ring/spice_ring.h"

#include <map>
#include <string>
#include <vector>

namespace unripple {

// The specification's bound for whole timed paths, which each prediction of a ring's period and
// average supply current must meet against the transistor ring.
constexpr double ring_bound_pct = 10.0;

// what check reads of ring.json: the transistor ring's shape, and the rest in the units of ring.json
struct RingFile : RingShape {
    std::string folder, commit;
    double slew_rise_ns = 0, slew_fall_ns = 0;
    double pin_rise_ff = 0, pin_fall_ff = 0;             // the next stage's Liberty pin, for set_load
    double output_rise_ff = 0, output_fall_ff = 0;       // what a rising and a falling stage output drives
    std::map<std::string, bool> unused_positive;         // an open output that follows the pin
    std::vector<StageDelay> sdf_ns;                      // the SDF's delay of each stage
    double period_ns = 0;
};

// Throws one line when ring.json is missing or does not read as ro wrote it.
RingFile read_ring_file(const std::string& folder);

// the views that check reads, each of which must be in the folder
extern const std::vector<std::string> ring_check_views;

struct StaPrediction {
    double rise_path = 0, fall_path = 0;                 // seconds, port to port
    double period = 0;                                   // their sum
    double internal = 0, switching = 0, leakage = 0, total = 0;   // watts, from report_power
    double current = 0;                                  // total over VDD
};

// What OpenSTA times chain.v with. With the Liberty alone a net carries what a design without
// parasitics gives it: the next pin's rise or fall capacitance, the ring's wire and the open outputs'
// loads, and no share of the charge file.
enum class StaSource { sdf, own, liberty };

// OpenSTA on chain.v and ring_cells.lib by tcl/ring_sta.tcl. Throws one line on a failed run, any
// warning or error, or output it cannot read.
StaPrediction run_sta_prediction(const RingFile& ring, StaSource source, const std::string& run);

// the events of an Icarus net: rising and falling edges, never counting an edge from x or z
struct DigitalEdges {
    std::vector<double> rises, falls;                    // seconds
};

// "edge NET VALUE TIME" lines of ring_tb.v, by net; throws naming a garbled edge line
std::map<std::string, DigitalEdges> parse_icarus_edges(const std::string& log, const std::string& origin);

// the Liberty energies of one net's edges in the ring's state, joules, and its load
struct NetEnergy {
    double rise = 0, fall = 0;                           // internal energy of the driver's edges
    double load = 0;                                     // farads, charged on a rise
};

// From ring_cells.lib, by library_energy on the ring's events: each ring net (n0 ...) with the
// internal energy of every output of its driver's event, each open output net with its load alone,
// and the leakage of the ring's stages, each averaged over the two states of its ring pin, in watts.
struct RingEnergies {
    std::map<std::string, NetEnergy> nets;
    double leakage = 0;
};
RingEnergies ring_energies(const RingFile& ring);

struct IcarusPrediction {
    PeriodWindow window;
    std::map<std::string, std::pair<int, int>> toggles;  // rises and falls of each net in the window
    double energy = 0;                                   // joules over the window, leakage left out
    double leakage = 0;                                  // amperes
    double current = 0;                                  // amperes
};

// the supply current of counted edges: energy over VDD and the window, plus leakage
IcarusPrediction icarus_current(const RingFile& ring, const RingEnergies& energies,
                                const std::map<std::string, DigitalEdges>& edges);

// Icarus with -gspecify on ring_tb.v, ring.v and ring_cells.v, with ring.sdf annotated. Throws one
// line on a failed run, on any SDF ERROR, SDF WARNING or other warning or error, and on too few edges.
IcarusPrediction run_icarus_prediction(const RingFile& ring, const std::string& run);

struct Prediction {
    std::string key, title;
    double period = 0, current = 0;                      // seconds, amperes
    double period_error_pct = 0, current_error_pct = 0;  // against the transistor ring
};

// the prediction with the error of the largest magnitude, the first of equal ones
const Prediction& worst_prediction(const std::vector<Prediction>& predictions, bool period);

// text histogram of percent errors in bins of one percent, a row for each bin from the lowest to
// the highest
std::string error_histogram(const std::vector<double>& errors_pct);

struct RingCheckOptions {
    std::string name;
    std::string build = "build";
    std::string header;                                  // model header in place of ring.sp's models
    std::string netlist;                                 // netlist in place of ring.sp's subckt
    std::string workdir;                                 // empty: BUILD/runs/check.NAME.PID
    bool report_only = false;                            // exit 0 whatever the figures, for a signoff bench
};

// Runs every prediction and the transistor ring, prints the table and the histogram, and writes
// check.json beside ring.json once all ran. Returns 0 within the bound and 1 outside it (0 with
// report_only); throws one line when any input or run fails, and then leaves check.json as it was.
int run_ring_check(const RingCheckOptions& options);

}
