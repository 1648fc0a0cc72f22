#pragma once

#include <string>

namespace unripple {

// SIZE w BY h of a MACRO in a LEF file, in square microns; throws Error when absent
double lef_cell_area(const std::string& lef_path, const std::string& cell);

}
