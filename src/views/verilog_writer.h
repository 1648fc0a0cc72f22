#pragma once

#include "kit/liberty_parse.h"

#include <string>

namespace unripple {

// every path delay of a Verilog model is its table's value at this one point
constexpr double verilog_transition_ns = 0.05;
constexpr double verilog_load_pf = 0.005;

// The Verilog model of one cell of a library as lib writes it, read back. The module has the
// cell's signal pins, outputs first and then inputs in Liberty order, an assign for each output's
// function, and a specify block with one path per timing group: if (WHEN) for a group with a
// when, ifnone for the group without one beside them, and a plain path for a pin pair without
// any conditional group. Each path carries cell_rise and cell_fall at the point above, read
// bilinearly and never extrapolated. The first line names the file of origin, without its folder.
// Throws Error in one line naming the cell, the arc and the table for a point outside a table's
// index, a negative delay and a missing or garbled table, and in one line for a time unit other
// than 1ns, a function or when that does not parse, and a group that Verilog cannot hold.
std::string verilog_model(const LibGroup& library, const LibGroup& cell, const std::string& origin);

}
