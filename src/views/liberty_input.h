#pragma once

#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"

#include <string>
#include <vector>

namespace unripple {

// Throws one line, "FILE:LINE: cell (NAME), pin (PIN), GROUP: fault", on the first when or
// function that is not a boolean expression of the cell's pins (a when names inputs only), and
// on the first table whose index or values are not numbers in the shape of its index. The index
// of a table is its own or else its template's; a table with neither holds one value. Of the
// timing groups, an sdf_cond must hold in exactly the input vectors of its when, and no two whens
// of one arc (related pin, output, sense and timing type) may hold in one input vector.
void check_liberty_cell(const LibGroup& library, const LibGroup& cell, const std::string& origin);

// "cell (NAME), pin (PIN), GROUP", the groups around a fault from the outermost
std::string liberty_groups(const std::vector<const LibGroup*>& path);

// the points of an index_N of a table or template, numbers that rise; a fault is thrown as
// "FILE:LINE: GROUPS: fault"
std::vector<double> read_liberty_index(const LibAttr& index, const std::string& origin, const std::string& groups);

// the names of a cell's pins of one direction (input, output), sorted
std::vector<std::string> cell_pins(const LibGroup& cell, const std::string& direction);

// read_header with the file named in its errors
LibertyHeader read_liberty_header(const LibGroup& library, const std::string& origin);

}
