#include "common/error.h"
#include "common/files.h"
#include "kit/lef.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using namespace unripple;

namespace {

std::string kit_lef()
{
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

std::string scratch_lef(const std::string& size_line)
{
    std::string path = (std::filesystem::path(testing::TempDir()) / "garbled.lef").string();
    write_atomic(path, "MACRO demo_inv\n  CLASS CORE ;\n  " + size_line + "\nEND demo_inv\nEND LIBRARY\n");
    return path;
}

}

TEST(Lef, KitCellArea)
{
    EXPECT_NEAR(lef_cell_area(kit_lef(), "sky130_fd_sc_hd__inv_8"), 4.14 * 2.72, 1e-9);
}

TEST(Lef, MissingMacroOrFile)
{
    EXPECT_THROW(lef_cell_area(kit_lef(), "sky130_fd_sc_hd__inv_99"), Error);
    EXPECT_THROW(lef_cell_area(kit_lef() + ".absent", "sky130_fd_sc_hd__inv_8"), Error);
}

TEST(Lef, GarbledSize)
{
    EXPECT_NEAR(lef_cell_area(scratch_lef("SIZE 1.38 BY 2.72 ; # site rows"), "demo_inv"), 1.38 * 2.72, 1e-12);
    EXPECT_THROW(lef_cell_area(scratch_lef("SIZE 1.38 2.72 ;"), "demo_inv"), Error);
    EXPECT_THROW(lef_cell_area(scratch_lef("SIZE 1.38x BY 2.72 ;"), "demo_inv"), Error);
    EXPECT_THROW(lef_cell_area(scratch_lef("SIZE 1.38 BY 2.72"), "demo_inv"), Error);
    EXPECT_THROW(lef_cell_area(scratch_lef("ORIGIN 0 0 ;"), "demo_inv"), Error);
}
