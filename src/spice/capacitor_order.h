#pragma once

#include <string>

namespace unripple {

// Magic writes an extracted cell's capacitors in an order that changes from run to run, so the
// same layout would give a new netlist digest, a new cache key and a stale database each time.
// Returns the text with its capacitor lines (and their continuation lines) sorted by nodes and
// value and renamed C0, C1 and so on in that order, each in the place of one of the original
// capacitor lines. Every other line is kept as it is.
std::string sorted_capacitors(const std::string& netlist);

}
