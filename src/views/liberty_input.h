#pragma once

#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"

#include <string>

namespace unripple {

// Throws one line, "FILE:LINE: cell (NAME), pin (PIN), GROUP: fault", on the first when or
// function that is not a boolean expression of the cell's pins (a when names inputs only), and
// on the first table whose index or values are not numbers in the shape of its index.
void check_liberty_cell(const LibGroup& library, const LibGroup& cell, const std::string& origin);

// read_header with the file named in its errors
LibertyHeader read_liberty_header(const LibGroup& library, const std::string& origin);

}
