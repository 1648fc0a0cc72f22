#pragma once

#include "views/netlist_report.h"

#include <string>
#include <vector>

namespace unripple {

struct StatesReportOptions {
    std::string liberty;
    std::string command;
    std::string commit;                // empty: git rev-parse --short HEAD of the source folder
    std::string output;
};

// the largest shortfall of one state's delay from the slowest state's, in seconds
struct StateSpread {
    size_t entries = 0;                // state entries compared
    double spread = 0;
    double slowest = 0;                // the slowest state's delay there
    std::string arc, table, state, slowest_state, point;
};

struct CellStates {
    std::string cell;
    size_t conditional = 0;            // timing groups with a when
    size_t arcs = 0;                   // arcs (related pin, output, sense) with two or more of them
    StateSpread largest;
};

// At every index point that each state table of an arc holds, every state's cell_rise and
// cell_fall is compared with the largest of them there. The largest spread is the one of largest
// share of the slowest delay; of equal shares the first in library order is kept. Throws Error on
// an arc whose state tables have no index point in common.
std::vector<CellStates> state_spreads(const LibraryTables& library);

std::string states_report(const std::vector<CellStates>& cells, const StatesReportOptions& options);

// reads the library and writes the report; throws Error on any input it cannot read
void run_states_report(const StatesReportOptions& options);

}
