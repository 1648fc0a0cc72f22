#pragma once

#include "char/logic.h"
#include "char/nldm.h"

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace unripple {

// The input charge of each switching event over its arc's grid, divided by the supply, in a small
// file beside each per-cell Liberty (CELL.charge.json). A ring's stage load is the next stage's
// input charge in the ring's own event at the ring's slews and loads, where the Liberty holds one
// figure a pin and edge, and a committed library has no database beside it, so the file goes
// wherever the Liberty goes.
struct ChargeSweep {
    std::string output;                        // the output whose load the grid varies
    std::map<std::string, double> others;      // every other output at its reference load, farads
    Table2 capacitance;                        // seconds by farads, farads
};

struct EventCharge {
    std::string pin;
    Edge edge = Edge::rise;
    std::map<std::string, int> side;
    std::map<std::string, Edge> switching;
    std::vector<ChargeSweep> sweeps;
};

struct ChargeFile {
    std::string cell, corner, netlist, inputs_hash;
    double vdd = 0;
    std::vector<EventCharge> events;
};

constexpr const char* charge_file_suffix = ".charge.json";

// from a characterisation database; throws Error naming the cell when a grid point is missing
std::string charge_file_text(const nlohmann::json& db);

// throws one line naming the origin on text that does not read or a table of the wrong shape
ChargeFile read_charge_file(const std::string& text, const std::string& origin);

// the switching event of a pin, edge and side state, or an Error naming it
const EventCharge& find_event_charge(const ChargeFile& file, const std::string& pin, Edge edge,
                                     const std::map<std::string, int>& side);

}
