#pragma once

#include "char/logic.h"
#include "char/waveform.h"
#include "kit/liberty_parse.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace unripple {

struct MacroLoad {
    std::map<std::string, double> loads;       // farads by output; a hidden event's names the first output
    std::map<std::string, Pwl> waves;          // by pg pin, seconds from the input's threshold crossing
    double width_ref = 0;                      // seconds, at the event's transition
    double slope = 0;
    std::optional<double> paper_width_ref;     // seconds; absent where the paper's fit failed
};

struct MacroEvent {
    std::string pin;
    Edge edge = Edge::rise;
    std::map<std::string, int> side;
    std::map<std::string, Edge> switching;     // empty for a hidden event
    double transition = 0;                     // seconds
    std::vector<MacroLoad> loads;
};

struct MacroState {
    std::string when;
    double c_cir = 0;                          // farads
    std::optional<double> c_well;              // farads; extracted netlists only
};

struct MacroModel {
    std::string cell;
    std::string netlist;                       // plain or extracted
    std::vector<std::string> pins;             // pg pins whose currents every load holds
    std::vector<std::string> inputs, outputs;
    std::vector<MacroEvent> events;
    std::vector<MacroState> states;
};

// One cell of a macro library, in SI units, with one MacroEvent per switching_group. The cell's
// netlist kind sets the pg pins that every load must hold, as macro_current_pins gives them, and
// whether each state holds C_well. Throws one line naming the cell and the group at fault on a
// missing attribute, a number that does not read, a vector whose times and values differ in
// length, a load that lacks a vector of one of those pins or holds a pin outside them, or a
// related-pin condition or edge pair written twice.
MacroModel read_macro_cell(const LibGroup& library, const std::string& cell);
MacroModel read_macro_cell_file(const std::string& path, const std::string& cell);

}
