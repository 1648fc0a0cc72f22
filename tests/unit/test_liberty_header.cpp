#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_header.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>

using namespace unripple;

namespace {

const char* inv_8 = "sky130_fd_sc_hd__inv_8";
const char* nand3_2 = "sky130_fd_sc_hd__nand3_2";

std::string kit_liberty()
{
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") +
           "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

const LibGroup& kit_library()
{
    static const LibGroup library = parse_liberty_file_cells(kit_liberty(), {inv_8, nand3_2});
    return library;
}

std::string header_text(const std::string& derate_line)
{
    return R"(library (demo_ss) {
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    )" + derate_line + R"(
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.6;
    default_operating_conditions : slow;
    operating_conditions (slow) {
        process : 1;
        temperature : -40;
        voltage : 1.6;
        tree_type : balanced_tree;
    }
    voltage_map (VPWR, 1.6);
    voltage_map (VGND, 0);
}
)";
}

// the cell's first delay index_2, found by a plain text search rather than the parser
std::vector<double> first_delay_load_index(const std::string& cell)
{
    std::string text = read_file(kit_liberty());
    size_t at = text.find("cell (\"" + cell + "\")");
    size_t rise = text.find("cell_rise (", at);
    size_t fall = text.find("cell_fall (", at);
    size_t index = text.find("index_2(\"", std::min(rise, fall));
    size_t start = index + 9;
    return parse_number_list(text.substr(start, text.find('"', start) - start));
}

}

TEST(LibertyHeader, KitTypicalCorner)
{
    LibertyHeader header = read_header(kit_library());
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.delay_model, "table_lookup");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_scale(), 1);
    EXPECT_DOUBLE_EQ(header.current_scale(), 1e-3);
    EXPECT_DOUBLE_EQ(header.leakage_power_scale(), 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-12);
    EXPECT_EQ(header.capacitive_load_unit, "pf");

    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);

    EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
    EXPECT_EQ(header.operating.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.operating.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.operating.temperature, 25);
    EXPECT_EQ(header.operating.tree_type, "balanced_tree");

    ASSERT_FALSE(header.voltage_map.empty());
    EXPECT_EQ(header.voltage_map.front().first, "VSS");
    bool found = false;
    for (const auto& [name, voltage] : header.voltage_map)
        if (name == "VPWR") {
            found = true;
            EXPECT_DOUBLE_EQ(voltage, 1.8);
        }
    EXPECT_TRUE(found);
}

TEST(LibertyHeader, InlineHeaderWithDerate)
{
    LibertyHeader header = read_header(parse_liberty(header_text("slew_derate_from_library : 0.5;"), "demo.lib"));
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 0.5);
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_scale(), 1e-3);
    EXPECT_DOUBLE_EQ(header.current_scale(), 1e-6);
    EXPECT_DOUBLE_EQ(header.leakage_power_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-15);
    EXPECT_DOUBLE_EQ(header.operating.temperature, -40);
    ASSERT_EQ(header.voltage_map.size(), 2u);
    EXPECT_EQ(header.voltage_map[0].first, "VPWR");
    EXPECT_EQ(header.voltage_map[1].first, "VGND");
}

TEST(LibertyHeader, MissingDerateThrows)
{
    LibGroup library = parse_liberty(header_text(""), "demo.lib");
    try {
        read_header(library);
        FAIL() << "no error for a missing slew_derate_from_library";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("slew_derate_from_library"), std::string::npos) << error.what();
    }
}

TEST(LibertyHeader, CellGrids)
{
    for (const char* cell : {inv_8, nand3_2}) {
        SCOPED_TRACE(cell);
        CellGrids grids = read_cell_grids(kit_library(), cell);
        ASSERT_EQ(grids.transition.size(), 7u);
        EXPECT_DOUBLE_EQ(grids.transition.front(), 0.01);
        EXPECT_DOUBLE_EQ(grids.transition.back(), 1.5);
        EXPECT_EQ(grids.load, first_delay_load_index(cell));
        ASSERT_EQ(grids.load.size(), 7u);
        ASSERT_EQ(grids.hidden_transition.size(), 7u);
        EXPECT_DOUBLE_EQ(grids.hidden_transition.front(), 0.01);
    }
    EXPECT_NE(read_cell_grids(kit_library(), inv_8).load, read_cell_grids(kit_library(), nand3_2).load);
}

TEST(LibertyHeader, UnknownCellThrows)
{
    EXPECT_THROW(read_cell_grids(kit_library(), "sky130_fd_sc_hd__inv_99"), Error);
    LibGroup library = parse_liberty(header_text(""), "demo.lib");
    EXPECT_THROW(read_cell_grids(library, inv_8), Error);
}

TEST(LibertyHeader, Units)
{
    EXPECT_DOUBLE_EQ(parse_unit("1ns", "s"), 1e-9);
    EXPECT_DOUBLE_EQ(parse_unit("10ps", "s"), 1e-11);
    EXPECT_DOUBLE_EQ(parse_unit("1V", "V"), 1);
    EXPECT_DOUBLE_EQ(parse_unit("1mA", "A"), 1e-3);
    EXPECT_DOUBLE_EQ(parse_unit("1nW", "W"), 1e-9);
    EXPECT_DOUBLE_EQ(parse_unit("1kohm", "ohm"), 1e3);
    EXPECT_DOUBLE_EQ(parse_unit("100fs", "s"), 1e-13);
    EXPECT_THROW(parse_unit("1ns", "V"), Error);
    EXPECT_THROW(parse_unit("1xs", "s"), Error);
    EXPECT_THROW(parse_unit("ns", "s"), Error);
}
