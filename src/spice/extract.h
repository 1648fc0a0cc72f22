#pragma once

#include "kit/kit.h"

#include <string>
#include <vector>

namespace unripple {

// Magic's extraction of standard cells from the kit's GDS
struct ExtractOptions {
    std::string magic = "magic";     // found on PATH unless it holds a slash
    std::string run_folder;          // Magic's working folder, made afresh and removed after a good run or a stop
    std::string corner = "tt_025C_1v80";   // the kit Liberty that cell names are checked against
};

// The Tcl script that Magic runs: it reads the kit's GDS read-only, and for each cell runs
// `extract all`, `ext2spice lvs`, `ext2spice cthresh 0` and writes CELL.spice in its own folder.
std::string extraction_script(const std::string& gds, const std::vector<std::string>& cells);

// Extracts every cell in one Magic run with the kit's magicrc, in the run folder, and writes
// OUT_FOLDER/CELL.spice for each. Magic writes .ext files beside what it loads, so it only ever
// loads from the run folder. Throws Error naming the cell when the kit lacks it, before Magic
// starts, and when Magic fails, writes no netlist or writes ports other than the kit netlist's;
// nothing is written to OUT_FOLDER then. A stop ends Magic, removes the run folder and throws
// Stopped.
void extract_cells(const Kit& kit, const std::vector<std::string>& cells, const std::string& out_folder,
                   const ExtractOptions& options);

// Magic writes the capacitor lines of a cell in another order from run to run, which would change
// the cache key and the inputs hash of the same layout. They are written with each pair of nodes in
// sorted order, sorted by the pair and numbered afresh; every other line is kept as it is.
std::string canonical_extraction(const std::string& text);

// build/netlists/extracted/CELL.spice
std::string extracted_netlist_path(const std::string& build, const std::string& cell);

}
