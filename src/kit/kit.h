#pragma once

#include <string>

namespace unripple {

// where one standard-cell library of a PDK keeps its files
struct Kit {
    std::string pdk_root;        // $PDK_ROOT, /opt/pdk when unset
    std::string pdk;             // sky130A
    std::string library;         // sky130_fd_sc_hd

    std::string models() const;                             // libs.tech/combined/sky130.lib.spice
    std::string netlist() const;                            // the library's plain SPICE
    std::string liberty(const std::string& corner) const;   // the corner's own Liberty
    std::string lef() const;
    std::string gds() const;                                // the library's layout
    std::string magicrc() const;                            // libs.tech/magic/PDK.magicrc
};

// the kit a cell belongs to, from the prefix of its name; throws Error for a prefix
// that no kit on this machine has, or a kit whose folder is missing
Kit kit_for_cell(const std::string& cell);

// throws Error naming the corner when the kit has no Liberty for it
void check_corner_in_kit(const Kit& kit, const std::string& corner);

}
