#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace unripple {

// db["ibulk"] of one cell's database on extracted netlists: for every event at the reference
// transition and reference load, the net and magnitude charge and the signed peak of the VNB and
// VPB currents into the cell, their magnitude charge over VPWR's, the worst NRMSE of each bulk
// pin's own scaled and unscaled waveform over the unseen transitions, and the mean C_well of the
// cell's states. Reads db["scaling"] and db["compact"], and throws naming the cell and event on a
// missing or garbled waveform, fit or figure.
nlohmann::json ibulk_section(const nlohmann::json& db);

// The Ibulk part of the scaling report, with its heading, over summaries that each hold "cell",
// "netlist" and, for an extracted netlist, "ibulk". Plain netlists get one sentence instead of a
// table. Throws on a summary that names no netlist kind or an extracted one without its section.
std::string ibulk_report(const std::vector<nlohmann::json>& summaries);

}
