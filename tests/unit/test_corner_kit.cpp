#include "common/error.h"
#include "kit/corner.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

using namespace unripple;

TEST(Corner, KitNames)
{
    Corner typical = parse_corner("tt_025C_1v80");
    EXPECT_EQ(typical.name, "tt_025C_1v80");
    EXPECT_EQ(typical.process, "tt");
    EXPECT_DOUBLE_EQ(typical.temperature, 25);
    EXPECT_DOUBLE_EQ(typical.vdd, 1.8);

    Corner slow = parse_corner("ss_100C_1v60");
    EXPECT_EQ(slow.process, "ss");
    EXPECT_DOUBLE_EQ(slow.temperature, 100);
    EXPECT_DOUBLE_EQ(slow.vdd, 1.6);

    Corner fast = parse_corner("ff_n40C_1v95");
    EXPECT_EQ(fast.process, "ff");
    EXPECT_DOUBLE_EQ(fast.temperature, -40);
    EXPECT_DOUBLE_EQ(fast.vdd, 1.95);
}

TEST(Corner, GarbledNamesThrow)
{
    for (const char* name : {"", "tt", "tt_025C", "tt_025C_1v80_ccsnoise", "xx_025C_1v80", "TT_025C_1v80",
                             "tt_-40C_1v80", "tt_025_1v80", "tt_025C_1.80", "tt_025C_v80", "tt_025C_1v",
                             "tt_m40C_1v80", " tt_025C_1v80"})
        EXPECT_THROW(parse_corner(name), Error) << "'" << name << "'";
}

TEST(Kit, CellOfTheKit)
{
    Kit kit = kit_for_cell("sky130_fd_sc_hd__inv_8");
    EXPECT_EQ(kit.pdk, "sky130A");
    EXPECT_EQ(kit.library, "sky130_fd_sc_hd");
    EXPECT_EQ(kit.liberty("tt_025C_1v80"),
              kit.pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_NO_THROW(check_corner_in_kit(kit, "tt_025C_1v80"));
}

TEST(Kit, UnknownLibraryThrowsNamingIt)
{
    try {
        kit_for_cell("nokit__inv_1");
        ADD_FAILURE() << "no error for nokit";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos) << error.what();
    }
}

TEST(Kit, NameWithoutPrefixThrows)
{
    for (const char* name : {"inv_1", "__inv_1", "sky130_fd_sc_hd__", "sky130_fd_sc_hd_inv_1", ""})
        EXPECT_THROW(kit_for_cell(name), Error) << "'" << name << "'";
}

TEST(Kit, CornerTheKitLacksThrows)
{
    Kit kit = kit_for_cell("sky130_fd_sc_hd__inv_8");
    try {
        check_corner_in_kit(kit, "tt_099C_9v99");
        ADD_FAILURE() << "no error for tt_099C_9v99";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("tt_099C_9v99"), std::string::npos) << error.what();
    }
}
