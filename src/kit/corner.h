#pragma once

#include <string>

namespace unripple {

// tt_025C_1v80: process, temperature (n for a minus sign) and supply
struct Corner {
    std::string name;
    std::string process;
    double temperature = 0;
    double vdd = 0;
};

Corner parse_corner(const std::string& name);

}
