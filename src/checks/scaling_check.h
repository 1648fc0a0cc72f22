#pragma once

#include "char/logic.h"
#include "spice/ngspice.h"

#include <set>
#include <string>
#include <vector>

namespace unripple {

struct ScalingCheckOptions {
    std::string cell;
    std::string macro;                  // the macro library to judge
    std::string liberty;                // the timing library, for output transitions and the load index
    std::string points;                 // the fixed list of unseen transitions
    std::string pending = "signoff/pending";
    std::string header;                 // model header to include instead of the kit's models
    std::string netlist;                // netlist to include instead of the kit's
    std::string workdir = "build/check/scaling";
    std::string cache;
    bool use_cache = true;
    int workers = 2;
    SpiceOptions spice;
    std::string report;
    bool report_only = false;
};

// "A_rise_B=1_C=1", the event's part of a pending key
std::string event_key(const Event& event);

// the pending list's key for an event that the macro library leaves out
std::string left_out_key(const std::string& cell, const Event& event, const std::string& netlist_kind);

// the keys of every row of a pending list; throws on a missing file
std::set<std::string> pending_keys(const std::string& path);

// Every event of the cell, from the truth table of signoff's or the kit's netlist, is judged: each
// that the macro library holds is run directly at every unseen transition and load of its vectors,
// and its scaled waveform must come closer than its unscaled reference over the pg pins that the
// library holds for its netlist kind; each that it leaves out must stand on the pending list. A
// library of extracted netlists needs the netlist file. Returns the exit status and throws when a
// run fails or lacks a pin that the library holds.
int run_scaling_check(const ScalingCheckOptions& options);

}
