#include "kit/kit.h"
#include "common/error.h"
#include "common/files.h"

#include <cstdlib>
#include <filesystem>

namespace unripple {

std::string Kit::models() const
{
    return pdk_root + "/" + pdk + "/libs.tech/combined/sky130.lib.spice";
}

std::string Kit::netlist() const
{
    return pdk_root + "/" + pdk + "/libs.ref/" + library + "/spice/" + library + ".spice";
}

std::string Kit::liberty(const std::string& corner) const
{
    return pdk_root + "/" + pdk + "/libs.ref/" + library + "/lib/" + library + "__" + corner + ".lib";
}

std::string Kit::lef() const
{
    return pdk_root + "/" + pdk + "/libs.ref/" + library + "/lef/" + library + ".lef";
}

std::string Kit::gds() const
{
    return pdk_root + "/" + pdk + "/libs.ref/" + library + "/gds/" + library + ".gds";
}

std::string Kit::magicrc() const
{
    return pdk_root + "/" + pdk + "/libs.tech/magic/" + pdk + ".magicrc";
}

Kit kit_for_cell(const std::string& cell)
{
    size_t split = cell.find("__");
    if (split == std::string::npos || split == 0 || split + 2 >= cell.size())
        throw Error("cell name '" + cell + "' lacks a library prefix such as sky130_fd_sc_hd__");
    std::string library = cell.substr(0, split);
    if (library != "sky130_fd_sc_hd")
        throw Error("cell '" + cell + "' is from library " + library + ", which no kit on this machine holds");

    Kit kit;
    const char* root = std::getenv("PDK_ROOT");
    kit.pdk_root = root && *root ? root : "/opt/pdk";
    kit.pdk = "sky130A";
    kit.library = library;
    std::string folder = kit.pdk_root + "/" + kit.pdk + "/libs.ref/" + library;
    if (!std::filesystem::is_directory(folder))
        throw Error("missing kit folder " + folder);
    return kit;
}

void check_corner_in_kit(const Kit& kit, const std::string& corner)
{
    if (!file_exists(kit.liberty(corner)))
        throw Error("corner " + corner + " has no kit Liberty: missing file " + kit.liberty(corner));
}

}
