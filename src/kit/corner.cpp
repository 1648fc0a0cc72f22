#include "kit/corner.h"
#include "common/error.h"

#include <regex>

namespace unripple {

Corner parse_corner(const std::string& name)
{
    static const std::regex form("(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)");
    std::smatch match;
    if (!std::regex_match(name, match, form))
        throw Error("unknown corner '" + name + "': expected a kit name such as tt_025C_1v80");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3].str()) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

}
