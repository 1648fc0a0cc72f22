#pragma once

#include <string>
#include <vector>

namespace unripple {

// one cell's subcircuit as its netlist writes it
struct Subckt {
    std::string name;
    std::vector<std::string> ports;      // in the netlist's own order
    std::string text;                    // .subckt through .ends
    std::vector<std::string> inputs;     // signal ports that reach gates only, sorted
    std::vector<std::string> outputs;    // signal ports on a drain or source, sorted
};

extern const char* const pg_pins[4];    // VPWR VGND VPB VNB
bool is_pg_pin(const std::string& port);

// The file's text followed by the text of every file that it includes with .include or .inc, depth
// first, a relative path taken from the including file's folder, as ngspice takes it. A sign-off
// run hands its netlist as a file that includes the project's own. Throws Error on a missing file
// or includes nested deeper than eight files.
std::string resolved_netlist_text(const std::string& netlist_path);

// throws Error when the file or the cell is missing, a pg port is absent or a port reaches no device
Subckt read_subckt(const std::string& netlist_path, const std::string& cell);
Subckt parse_subckt(const std::string& text, const std::string& cell, const std::string& origin);

// throws Error naming the cell and a pin that one of the two has and the other lacks
void check_kit_ports(const Subckt& cell, const Subckt& kit_cell, const std::string& origin);

// the instance line with every port connected to the node of the same name in lower case
std::string instance_line(const Subckt& cell, const std::string& instance);

}
