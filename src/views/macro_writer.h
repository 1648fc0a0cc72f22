#pragma once

#include "kit/liberty_header.h"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace unripple {

// every pg pin that a pg_current group may name, in the order they are written
const std::vector<std::string>& macro_pg_pins();

// The pg pins whose currents a cell of this netlist kind carries: VPWR and VGND, and VPB and VNB
// on extracted netlists only. A plain netlist has no junction areas or perimeters, so its well
// currents are not physical figures. Throws on an unknown kind.
std::vector<std::string> macro_current_pins(const std::string& netlist_kind);

// user-defined attributes of each vector, declared with define in the header
constexpr const char* width_ref_attribute = "unripple_width_ref";
constexpr const char* slope_attribute = "unripple_slope";
constexpr const char* paper_width_ref_attribute = "unripple_paper_width_ref";
constexpr const char* output_load_attribute = "unripple_output_load";

// user-defined attribute of each cell: the netlist kind its currents come from
constexpr const char* netlist_attribute = "unripple_netlist";

// pg_current_template names by the number of output loads they index
std::string current_template(size_t loads);

// library header, user-defined attributes and the current templates
std::string macro_library_header(const LibertyHeader& header, const std::string& name);

// A --ref-slew value must name an index value to within this share of it.
constexpr double reference_slew_tolerance = 1e-3;

// the value of the database's transition_index that slew (library time units) names, in seconds;
// throws naming the slew when no value lies within reference_slew_tolerance
double reference_for_slew(const nlohmann::json& db, double slew, double time_scale);

struct MacroCell {
    std::string text;                     // the cell group
    std::vector<std::string> left_out;    // "CELL: what: reason"
};

// One cell of the macro library from its characterisation database, with the waveforms of the
// grid points at reference seconds. Kept events of one pin, side state and switching outputs
// share a dynamic_current, one switching_group each, with the currents of the pins that
// macro_current_pins gives for db["netlist"], and C_well only on extracted netlists. Events that
// the scaling fit did not keep, and compact parameters that failed their check, are left out and
// listed. Throws on a database that lacks a figure of a part it claims, such as a kept event with
// no waveform at the reference or an extracted one with no VNB waveform, or that names no kind.
MacroCell macro_cell(const LibertyHeader& header, const nlohmann::json& db, double area, double reference);

}
