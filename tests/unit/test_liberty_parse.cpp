#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using namespace unripple;

namespace {

const char* small_library = R"lib(library (demo) {
    define(sim_opt, timing, string);
    /* units
       and more */
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8 ; // trailing note
    default_wire_load_mode : top;
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        index_1 ("1, 2");
    }
    cell ("and_1") {
        area : 3.75;
        pin (A) {
            direction : input;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_rise (del_2_2) {
                    index_1 ("0.01, 0.5");
                    values ("1, 2", \
                            "3, 4");
                }
            }
        }
    }
    cell (or_1) {
        note : "a } brace and a /* in a string";
        /* a } brace in a comment */
        area : 4.0;
        bus (D[1:0]) {
            bus_type : d2;
        }
    }
}
)lib";

std::string scratch_file(const std::string& name, const std::string& text)
{
    std::string path = (std::filesystem::path(testing::TempDir()) / name).string();
    write_atomic(path, text);
    return path;
}

std::string kit_liberty()
{
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") +
           "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

}

TEST(LibertyParse, ReadsAndNavigatesGroups)
{
    LibGroup library = parse_liberty(small_library, "demo.lib");
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.args.size(), 1u);
    EXPECT_EQ(library.args[0], "demo");

    EXPECT_EQ(library.value("time_unit"), "1ns");
    EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 1.8);
    EXPECT_EQ(library.value("default_wire_load_mode"), "top");
    EXPECT_EQ(library.find("time_unit")->line, 5);
    EXPECT_FALSE(library.has("voltage_unit"));
    EXPECT_THROW(library.value("voltage_unit"), Error);

    const LibAttr* define = library.find("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"sim_opt", "timing", "string"}));

    const LibAttr* load = library.find("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1.0", "pf"}));

    EXPECT_EQ(library.children("cell").size(), 2u);
    const LibGroup* cell = library.child("cell", "and_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 13);
    EXPECT_DOUBLE_EQ(cell->number("area"), 3.75);
    EXPECT_EQ(library.child("cell", "nand_1"), nullptr);

    const LibGroup* output = cell->child("pin", "X");
    ASSERT_NE(output, nullptr);
    const LibGroup* table = output->children("timing").at(0)->child("cell_rise", "del_2_2");
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->value("index_1"), "0.01, 0.5");
    EXPECT_EQ(table->find("values")->values, (std::vector<std::string>{"1, 2", "3, 4"}));

    const LibGroup* other = library.child("cell", "or_1");
    ASSERT_NE(other, nullptr);
    EXPECT_EQ(other->value("note"), "a } brace and a /* in a string");
    EXPECT_DOUBLE_EQ(other->number("area"), 4.0);
    EXPECT_NE(other->child("bus", "D[1:0]"), nullptr);
}

TEST(LibertyParse, RejectsGarbledText)
{
    EXPECT_THROW(parse_liberty("library (x) { cell (a) { area : 1; }", "open.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { area : 1\n nom_voltage : 1.8; }", "semi.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { index_1 (\"1, 2\") }", "complex.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { area : ; }", "value.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { : 1; }", "name.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { note : \"open; }", "string.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { area : 1; } }", "extra.lib"), Error);
    EXPECT_THROW(parse_liberty("library (x) { /* area : 1; }", "comment.lib"), Error);
    EXPECT_THROW(parse_liberty("", "empty.lib"), Error);

    try {
        parse_liberty("library (x) {\n  area : 1\n  pin (A) { }\n}\n", "semi.lib");
        FAIL() << "no error for a missing semicolon";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()).rfind("semi.lib:3: ", 0), 0u) << error.what();
    }
}

TEST(LibertyParse, RejectsTruncatedFile)
{
    std::string text = small_library;
    std::string path = scratch_file("truncated.lib", text.substr(0, text.find("cell (or_1)")));
    EXPECT_THROW(parse_liberty_file(path), Error);
    EXPECT_THROW(parse_liberty_file_cells(path, {"and_1"}), Error);
    EXPECT_THROW(parse_liberty_file(path + ".absent"), Error);
}

TEST(LibertyParse, SkipsUnnamedCells)
{
    std::string path = scratch_file("skip.lib", small_library);
    LibGroup library = parse_liberty_file_cells(path, {"and_1"});
    EXPECT_EQ(library.children("cell").size(), 1u);
    EXPECT_NE(library.child("cell", "and_1"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "del_2_2"), nullptr);
    EXPECT_TRUE(library.has("nom_voltage"));

    library = parse_liberty_file_cells(path, {"or_1"});
    ASSERT_EQ(library.children("cell").size(), 1u);
    EXPECT_EQ(library.child("cell", "or_1")->line, 30);
}

TEST(LibertyParse, KitFileWithTwoCells)
{
    LibGroup library = parse_liberty_file_cells(kit_liberty(), {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2"});
    EXPECT_EQ(library.children("cell").size(), 2u);
    EXPECT_NE(library.child("cell", "sky130_fd_sc_hd__inv_8"), nullptr);
    EXPECT_NE(library.child("operating_conditions", "tt_025C_1v80"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "del_1_7_7"), nullptr);
    EXPECT_EQ(library.value("time_unit"), "1ns");
}

TEST(LibertyParse, NumberLists)
{
    EXPECT_EQ(parse_number_list("0.01, 0.5, 1.5"), (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(parse_number_list(" -1e-3 ,2 "), (std::vector<double>{-1e-3, 2}));
    EXPECT_EQ(parse_number_list("1, 2, 3, 4"), (std::vector<double>{1, 2, 3, 4}));
    EXPECT_EQ(parse_number_list("\"1, 2\", \\\n \"3, 4\""), (std::vector<double>{1, 2, 3, 4}));
    EXPECT_TRUE(parse_number_list("").empty());

    EXPECT_THROW(parse_number_list("0.01, 0.5x, 1.5"), Error);
    EXPECT_THROW(parse_number_list("0.01, , 1.5"), Error);
    EXPECT_THROW(parse_number_list("0.01, 1.5,"), Error);
    EXPECT_THROW(parse_number_list("0.01, nan"), Error);
}
