#pragma once

#include "ring/steady.h"
#include "spice/netlist.h"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace unripple {

struct RingOptions {
    std::string cell;
    int stages = 0;
    std::string pin;                   // empty: the first pin through which the cell inverts
    std::string state;                 // "A2_N=0,B1=0,B2=1"; empty: the first inverting state
    double wire_cap = 0;               // library capacitance units, on every stage's output net
    std::string name;                  // empty: ro{N}_{cell without library prefix and drive}
    std::string lib = "lib/unripple_tt.lib";
    std::string emit = "sdf,specify,spice";
    std::string build = "build";
    std::string command;
};

// Run lengths and edge counts of the ring views, fixed counts and never seconds. The transistor
// ring and the Icarus testbench run for run_periods periods of the ring that the SDF predicts, and
// the period is the mean over measured_cycles cycles after the first skipped_edges full-swing
// rising edges of stage 0.
constexpr int run_periods = 10;
constexpr int skipped_edges = 2;
constexpr int measured_cycles = 5;

// an arc from the ring pin to an output that the ring leaves open, at that output's reference load
struct OpenPath {
    std::string output, when, sense;
    double rise = 0, fall = 0;               // library units
};

// What the transistor ring needs besides the device models and the cell's subckt. ro fills it from
// its plan and check from ring.json, so that a bench can run the same ring on its own models.
struct RingShape {
    std::string name, cell, pin, output, corner, netlist_kind;
    int stages = 0;
    std::map<std::string, int> side;
    std::map<std::string, double> unused;        // farads on each open output
    double wire = 0;                             // farads on each stage's output net
    double vdd = 0;
    double stop = 0;                             // seconds of transient
};

struct Ring {
    std::string name, cell, pin, output;
    int stages = 0;
    std::map<std::string, int> side;             // the tied side inputs
    std::vector<std::string> inputs, outputs;    // the cell's pins in Liberty order
    std::map<std::string, double> unused;        // outputs the ring leaves open, at their reference load
    std::string when, sense;                     // the state's timing group; when is empty if unconditional
    std::vector<OpenPath> open_paths;            // so that every arc from the ring pin is annotated
    StageInput input;
    SteadyState steady;
    std::set<std::string> emit;

    double time_scale = 0, capacitance_scale = 0, vdd = 0;
    std::string corner, netlist_kind;
    std::string liberty, liberty_sha256, charge_file, commit, command;
    std::string cell_verilog;                    // the cell's module with specify
    Subckt subckt;                               // for ring.sp, of the library's netlist kind
    std::string models;                          // deck lines of the corner's device models
    std::string cell_library;                    // ring_cells.lib

    double period() const { return stages * (steady.delay_rise + steady.delay_fall); }
    RingShape shape() const;
};

// The transistor ring of ring.sp on the given model lines and subckt. Every stage output is saved,
// so that check can take each stage's delay as well as the period.
std::string transistor_ring(const RingShape& shape, const std::string& models, const Subckt& subckt);

// The cell of a library alone, with the header, the templates that it uses, and only those
// internal_power groups of the ring pin that hold in the side state: the output pins' groups
// related to the pin and the pin's own groups. Throws one line when a when names the pin itself
// or does not parse, and when no output group of the pin is left.
std::string ring_cell_library(const std::string& library_text, const std::string& origin, const std::string& cell,
                              const std::string& pin, const std::map<std::string, int>& side);

// "mux2i" from sky130_fd_sc_hd__mux2i_1
std::string short_cell_name(const std::string& cell);

// throws Error on a name that is empty, starts with a dot or holds anything but letters, digits,
// dots, dashes and underscores, so that build/ro/NAME is never outside build/ro
void check_ring_name(const std::string& name);

// "A2_N=0,B1=0,B2=1" as a full side state of pin among inputs; throws one line on a name that is
// not a side input, a name given twice, a value other than 0 or 1, or a side input left out
std::map<std::string, int> parse_side_state(const std::string& text, const std::string& pin,
                                            const std::vector<std::string>& inputs);

// Every check and every figure of the ring, before anything is written. Throws one line on bad
// input or a library that cannot serve the ring.
Ring plan_ring(const RingOptions& options);

// the file texts of the ring's folder, by file name
std::map<std::string, std::string> ring_views(const Ring& ring);

// plans the ring and writes build/ro/NAME whole, replacing an earlier folder of that name only
// once every file is written; returns the folder
std::string write_ring(const RingOptions& options);

}
