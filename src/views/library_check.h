#pragma once

#include "kit/liberty_parse.h"

#include <string>

namespace unripple {

// A library as lib writes it, read back with the project's Liberty reader. Throws Error naming
// the origin and line for text the reader refuses, a simple attribute given twice in one group,
// a simple attribute that is not a number where Liberty wants one (area, capacitances, leakage
// values, header figures), an area that is not positive, a table whose template the library
// lacks or whose own index is of another length than its template's, and for every fault that
// check_liberty_cell finds in a cell.
LibGroup read_written_library(const std::string& text, const std::string& origin);

// A committed per-cell file: read as above, and it must hold exactly the one cell it is named
// for. Returns the cell's unripple_inputs_hash, empty when the cell carries none.
std::string read_cell_file(const std::string& text, const std::string& path, const std::string& cell);

}
