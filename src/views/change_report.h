#pragma once

#include "views/netlist_report.h"

#include <string>
#include <vector>

namespace unripple {

struct ChangeReportOptions {
    std::string before, after;         // two Liberty files of the same cells
    std::string title;
    std::string command;
    std::string commit;                // empty: git rev-parse --short HEAD of the source folder
    std::string output;
};

// after less before at one entry, in seconds or joules, and where it lies
struct Change {
    size_t count = 0;
    double largest = 0;                // of largest magnitude, with its sign
    double before = 0;                 // the earlier value there
    std::string where;
};

struct CellChange {
    std::string cell;
    Change delay, slew, energy;
    std::vector<std::string> unmatched;    // groups in one library only
};

// Every timing and internal_power table of a cell is compared at the index points that both
// libraries hold, so that no value is interpolated. Of two changes of equal magnitude the positive
// one is taken. Throws Error on other units in the two libraries, on a library without cells, on a
// cell in one of them only, on a table of the two with no index point in common, and when no table
// of one library has its like in the other.
std::vector<CellChange> compare_versions(const LibraryTables& before, const LibraryTables& after);

std::string change_report(const std::vector<CellChange>& changes, const ChangeReportOptions& options);

// reads both libraries and writes the report; throws Error on any input it cannot read
void run_change_report(const ChangeReportOptions& options);

}
