#pragma once

#include <string>
#include <vector>

namespace unripple {

struct LibOptions {
    std::string corner = "tt_025C_1v80";
    std::string netlist_kind = "plain";
    std::string build = "build";
    std::string output;                           // empty: BUILD/lib/unripple_CORNER.lib
    std::vector<std::string> cells;               // empty: every cell in the database
};

// the merged library that lib writes; per-cell files go to its folder/CORNER/
std::string library_path(const LibOptions& options);

struct LibOutcome {
    std::vector<std::string> written;
    std::vector<std::string> left_out;            // "CELL: reason"
};

// A cell is left out when its latest char run failed, or when its results were made from other
// inputs than the latest run used or than char would use now, so neither a failed run nor a
// change since the last run leaves older figures in the library. Nothing is written or removed
// unless at least one cell can be written.
LibOutcome write_library(const LibOptions& options);

}
