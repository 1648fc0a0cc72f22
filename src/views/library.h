#pragma once

#include <optional>
#include <string>
#include <vector>

namespace unripple {

struct LibOptions {
    std::string corner = "tt_025C_1v80";
    std::string netlist_kind = "plain";
    std::string build = "build";
    std::string output;                           // empty: BUILD/lib/unripple_CORNER.lib
    std::vector<std::string> cells;               // empty: every cell in the database
    // With a release list, the merge holds every release cell: those in cells from the database,
    // the others as their committed per-cell files (committed's folder/FOLDER/CELL.lib, FOLDER as
    // cell_folder_name gives it), checked and copied unchanged.
    std::vector<std::string> release;
    std::string committed;
    std::string macro;                            // empty: BUILD/lib/unripple_FOLDER_macro.lib, FOLDER as
                                                  // cell_folder_name gives it
    std::optional<double> reference_slew;         // library time units; unset: each database's reference
    std::string verilog;                          // empty: BUILD/verilog/FOLDER, FOLDER as cell_folder_name
                                                  // gives it
};

// the folder of per-cell files beside a library: CORNER for plain netlists, CORNER_extracted for
// extracted ones, so that the two kinds never share a file; also the library name's tail
std::string cell_folder_name(const std::string& corner, const std::string& netlist_kind);

// the name that lib gives a library: unripple_KITLIB__CORNER, with _extracted for extracted netlists
std::string library_name(const std::string& kit_library, const std::string& corner, const std::string& netlist_kind);

// the merged library that lib writes; per-cell files go to its folder/cell_folder_name()
std::string library_path(const LibOptions& options);
std::string macro_library_path(const LibOptions& options);
// the folder of the cells' Verilog models, CELL.v each
std::string verilog_folder(const LibOptions& options);

struct LibOutcome {
    std::vector<std::string> written;
    std::vector<std::string> left_out;            // "CELL: reason"
    std::vector<std::string> kept;                // release cells taken from their committed files
    std::vector<std::string> macro_left_out;      // "CELL: what: reason"
    size_t library_cells = 0;                     // cells in the merged text, read back from it
    size_t verilog_models = 0;
};

// A cell is left out when its latest char run failed, or when its results were made from other
// inputs than the latest run used or than char would use now, so neither a failed run nor a
// change since the last run leaves older figures in the library. A cell of options.cells with
// neither status nor database is an error. Every output path is checked first, and nothing is
// written or removed unless at least one cell can be written; all files are then written under
// temporary names and renamed together, and the per-cell files of cells left out are removed
// last, with their Verilog models. Every cell of the merged text, committed ones too, gets a
// Verilog model made from that text, staged and renamed with the rest. With a release list, a
// cell left out, a cell outside the release or a release cell with no file from either source is
// an error, and so is a committed file that does not read as exactly its own cell or whose inputs
// hash differs from the one char would use now. Each per-cell Liberty has its charge file beside
// it (CELL.charge.json), made from the database or copied with a committed file, whose inputs hash
// it must carry. The macro library holds the cells written from their databases, never a
// committed file's cell.
LibOutcome write_library(const LibOptions& options);

}
