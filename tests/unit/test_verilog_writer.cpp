#include "sim_test_support.h"

#include "char/boolexpr.h"
#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "views/charge_file.h"
#include "views/library.h"
#include "views/library_check.h"
#include "views/verilog_writer.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>
#include <regex>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::one_line_error;
using unripple_test::snapshot;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string xnor2 = "sky130_fd_sc_hd__xnor2_1";
const std::string fa1 = "sky130_fd_sc_hd__fa_1";
const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
const std::string plain_library = "lib/unripple_tt.lib";
const std::string extracted_library = "lib/unripple_tt_extracted.lib";

LibGroup written_library(const std::string& path)
{
    return read_written_library(read_file(path), path);
}

std::string model_of(const LibGroup& library, const std::string& cell, const std::string& origin)
{
    const LibGroup* group = library.child("cell", cell);
    if (!group)
        throw Error(origin + " has no cell " + cell);
    return verilog_model(library, *group, origin);
}

std::vector<std::string> pins_of(const LibGroup& cell, const std::string& direction)
{
    std::vector<std::string> pins;
    for (const LibGroup* pin : cell.children("pin"))
        if (pin->value("direction") == direction)
            pins.push_back(pin->args.front());
    return pins;
}

// the path lines of a model's specify block, trimmed
std::vector<std::string> path_lines(const std::string& model)
{
    std::vector<std::string> lines;
    bool inside = false;
    for (const std::string& line : split_lines(model)) {
        std::string text = trim(line);
        if (text == "specify")
            inside = true;
        else if (text == "endspecify")
            inside = false;
        else if (inside)
            lines.push_back(text);
    }
    return lines;
}

// the lines of the pin pair, in the order written
std::vector<std::string> pair_lines(const std::string& model, const std::string& related, const std::string& output)
{
    std::regex pair("\\(" + related + " [-+]?=> " + output + "\\)");
    std::vector<std::string> lines;
    for (const std::string& line : path_lines(model))
        if (std::regex_search(line, pair))
            lines.push_back(line);
    return lines;
}

std::pair<double, double> delays_of(const std::string& line)
{
    static const std::regex delays(R"(= \(([0-9.]+), ([0-9.]+)\);$)");
    std::smatch match;
    if (!std::regex_search(line, match, delays))
        throw Error("no delays in " + line);
    return {std::stod(match[1]), std::stod(match[2])};
}

CommandResult run_tool(const std::string& folder, const std::string& tool, const std::vector<std::string>& arguments)
{
    return unripple_test::run_in(folder, tool, arguments, folder, {});
}

// Icarus with specify paths; a missing iverilog or vvp fails here
std::string simulate(const TempFolder& folder, const std::string& model, const std::string& testbench)
{
    write_atomic(folder / "model.v", model);
    write_atomic(folder / "testbench.v", testbench);
    CommandResult compiled =
        run_tool(folder.path(), "iverilog", {"-gspecify", "-o", "sim.vvp", "model.v", "testbench.v"});
    EXPECT_EQ(compiled.status, 0) << "iverilog: " << compiled.err << compiled.out;
    EXPECT_EQ(compiled.err, "") << compiled.err;
    if (compiled.status != 0)
        return "";
    CommandResult run = run_tool(folder.path(), "vvp", {"-n", "sim.vvp"});
    EXPECT_EQ(run.status, 0) << "vvp: " << run.err << run.out;
    return run.out;
}

// steps every input vector, 10 ns apart, and prints the inputs and outputs after each
std::string truth_testbench(const std::string& cell, const std::vector<std::string>& inputs,
                            const std::vector<std::string>& outputs)
{
    std::string text = "`timescale 1ns/1ps\nmodule testbench;\n";
    for (const std::string& input : inputs)
        text += "    reg " + input + ";\n";
    for (const std::string& output : outputs)
        text += "    wire " + output + ";\n";
    text += "    " + cell + " dut (";
    std::vector<std::string> ports = outputs;
    ports.insert(ports.end(), inputs.begin(), inputs.end());
    for (size_t i = 0; i < ports.size(); ++i)
        text += (i ? ", ." : ".") + ports[i] + "(" + ports[i] + ")";
    text += ");\n    initial begin\n";
    for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
        text += "       ";
        for (size_t k = 0; k < inputs.size(); ++k)
            text += " " + inputs[k] + " = 1'b" + std::to_string((vector >> k) & 1) + ";";
        text += "\n        #10 $display(\"" + std::to_string(vector);
        for (size_t k = 0; k < outputs.size(); ++k)
            text += " %b";
        text += "\"";
        for (const std::string& output : outputs)
            text += ", " + output;
        text += ");\n";
    }
    text += "        $finish(0);\n    end\nendmodule\n";
    return text;
}

// a small made-up library whose A0 to Y tables hold distinct corners around the point
struct Demo {
    std::string time_unit = "1ns";
    std::string rise_index_1 = "0.01, 0.02, 0.04, 0.08";
    std::string rise_index_2 = "0.001, 0.002, 0.004, 0.008";
    std::string rise_values = "\"0.05, 0.06, 0.07, 0.08\", \"0.09, 0.10, 0.11, 0.12\", "
                              "\"0.13, 0.14, 0.2, 0.3\", \"0.15, 0.16, 0.6, 0.9\"";
    std::string fall_values = "\"0.01, 0.02, 0.03, 0.04\", \"0.05, 0.06, 0.07, 0.08\", "
                              "\"0.09, 0.10, 0.12, 0.44\", \"0.11, 0.13, 0.28, 0.92\"";
    bool fall = true;

    static std::string uniform(double value)
    {
        std::string row = "\"" + format_number(value) + ", " + format_number(value) + ", " + format_number(value) +
                          ", " + format_number(value) + "\"";
        return row + ", " + row + ", " + row + ", " + row;
    }

    static std::string table(const std::string& type, const std::string& pattern, const std::string& index_1,
                             const std::string& index_2, const std::string& values)
    {
        std::string text = "        " + type + " (" + pattern + ") {\n";
        if (!index_1.empty())
            text += "          index_1 (\"" + index_1 + "\");\n";
        if (!index_2.empty())
            text += "          index_2 (\"" + index_2 + "\");\n";
        return text + "          values (" + values + ");\n        }\n";
    }

    static std::string timing(const std::string& related, const std::string& sense, const std::string& when,
                              const std::string& tables)
    {
        return "      timing () {\n        related_pin : \"" + related + "\";\n        timing_sense : " + sense +
               ";\n        timing_type : combinational;\n" + (when.empty() ? "" : "        when : \"" + when + "\";\n") +
               tables + "      }\n";
    }

    std::string text() const
    {
        const std::string index_1 = "0.01, 0.02, 0.04, 0.08", index_2 = "0.001, 0.002, 0.004, 0.008";
        std::string hand = table("cell_rise", "delay_4x4", rise_index_1, rise_index_2, rise_values);
        if (fall)
            hand += table("cell_fall", "delay_4x4", index_1, index_2, fall_values);
        auto constant = [&](double rise, double fall_delay) {
            return table("cell_rise", "delay_4x4", index_1, index_2, uniform(rise)) +
                   table("cell_fall", "delay_4x4", index_1, index_2, uniform(fall_delay));
        };

        // the swapped template puts the load in index_1, and its tables take their index from it
        std::string swapped_rise = "\"0.05, 0.09, 0.13, 0.15\", \"0.06, 0.10, 0.14, 0.16\", "
                                   "\"0.07, 0.11, 0.2, 0.6\", \"0.08, 0.12, 0.3, 0.9\"";
        std::string swapped_fall = "\"0.01, 0.05, 0.09, 0.11\", \"0.02, 0.06, 0.10, 0.13\", "
                                   "\"0.03, 0.07, 0.12, 0.28\", \"0.04, 0.08, 0.44, 0.92\"";

        return "library (\"demo_tt\") {\n"
               "  time_unit : \"" + time_unit + "\";\n"
               "  capacitive_load_unit (1, \"pf\");\n"
               "  lu_table_template (\"delay_4x4\") {\n"
               "    variable_1 : input_net_transition;\n"
               "    variable_2 : total_output_net_capacitance;\n"
               "    index_1 (\"1, 2, 3, 4\");\n"
               "    index_2 (\"1, 2, 3, 4\");\n"
               "  }\n"
               "  lu_table_template (\"delay_swapped\") {\n"
               "    variable_1 : total_output_net_capacitance;\n"
               "    variable_2 : input_net_transition;\n"
               "    index_1 (\"" + index_2 + "\");\n"
               "    index_2 (\"" + index_1 + "\");\n"
               "  }\n"
               "  cell (\"demo_mux2\") {\n"
               "    area : 1;\n"
               "    pin (\"A0\") {\n      direction : input;\n    }\n"
               "    pin (\"A1\") {\n      direction : input;\n    }\n"
               "    pin (\"S\") {\n      direction : input;\n    }\n"
               "    pin (\"Y\") {\n"
               "      direction : output;\n"
               "      function : \"(A0&!S) | (A1&S)\";\n" +
               timing("A0", "positive_unate", "", hand) +
               timing("A0", "positive_unate", "!A1&!S", constant(0.111, 0.122)) +
               timing("A0", "positive_unate", "A1&!S", constant(0.133, 0.144)) +
               timing("A1", "positive_unate", "", constant(0.155, 0.166)) +
               timing("S", "negative_unate", "A0&!A1", constant(0.177, 0.188)) +
               timing("S", "positive_unate", "!A0&A1", constant(0.199, 0.211)) +
               "    }\n"
               "  }\n"
               "  cell (\"demo_buf\") {\n"
               "    area : 1;\n"
               "    pin (\"A\") {\n      direction : input;\n    }\n"
               "    pin (\"X\") {\n"
               "      direction : output;\n"
               "      function : \"A\";\n" +
               timing("A", "positive_unate", "",
                      table("cell_rise", "delay_swapped", "", "", swapped_rise) +
                          table("cell_fall", "delay_swapped", "", "", swapped_fall)) +
               "    }\n"
               "  }\n"
               "}\n";
    }

    std::string model(const std::string& cell = "demo_mux2") const
    {
        return model_of(parse_liberty(text(), "demo.lib"), cell, "demo.lib");
    }

    // the one-line message of a model that must not be written
    std::string refused() const
    {
        try {
            model();
            ADD_FAILURE() << "the model was written";
        } catch (const Error& error) {
            EXPECT_EQ(std::string(error.what()).find('\n'), std::string::npos) << error.what();
            return error.what();
        }
        return "";
    }
};

}

TEST(VerilogModel, EveryCellFollowsItsFunctionInIcarus)
{
    LibGroup library = written_library(plain_library);
    ASSERT_EQ(library.children("cell").size(), 8u);
    for (const LibGroup* cell : library.children("cell")) {
        const std::string& name = cell->args.front();
        SCOPED_TRACE(name);
        std::vector<std::string> inputs = pins_of(*cell, "input"), outputs = pins_of(*cell, "output");
        TempFolder folder;
        std::string printed = simulate(folder, model_of(library, name, plain_library),
                                       truth_testbench(name, inputs, outputs));

        std::vector<std::string> lines = text_lines(printed);
        ASSERT_EQ(lines.size(), size_t(1) << inputs.size()) << printed;
        for (unsigned vector = 0; vector < lines.size(); ++vector) {
            std::map<std::string, int> values;
            for (size_t k = 0; k < inputs.size(); ++k)
                values[inputs[k]] = int((vector >> k) & 1);
            std::string expected = std::to_string(vector);
            for (const std::string& output : outputs)
                expected += eval_bool(cell->child("pin", output)->value("function"), values) ? " 1" : " 0";
            EXPECT_EQ(lines[vector], expected);
        }
    }
}

// Liberty binds xor tighter than and, and Verilog the other way round
TEST(VerilogModel, ExpressionsKeepTheirLibertyMeaningInIcarus)
{
    const std::vector<std::pair<std::string, std::string>> expressions = {
        {"A^B&C", "(A ^ B) & C"},      {"A&B^C", "A & (B ^ C)"},      {"A' + B*C", "!A | (B & C)"},
        {"!(A|B) C", "!(A | B) & C"}, {"(A^B)' | C&0", "!(A ^ B) | (C & 1'b0)"},
        {"A B + !C ^ 1", "(A & B) | (!C ^ 1'b1)"}};
    std::string model = "`timescale 1ns/1ps\nmodule expressions (";
    for (size_t i = 0; i < expressions.size(); ++i)
        model += "Y" + std::to_string(i) + ", ";
    model += "A, B, C);\n    input A, B, C;\n";
    std::vector<std::string> outputs;
    for (size_t i = 0; i < expressions.size(); ++i) {
        outputs.push_back("Y" + std::to_string(i));
        EXPECT_EQ(verilog_expression(expressions[i].first), expressions[i].second);
        model += "    output " + outputs.back() + ";\n    assign " + outputs.back() + " = " +
                 verilog_expression(expressions[i].first) + ";\n";
    }
    model += "endmodule\n";

    TempFolder folder;
    std::vector<std::string> inputs = {"A", "B", "C"};
    std::vector<std::string> lines = text_lines(simulate(folder, model, truth_testbench("expressions", inputs, outputs)));
    ASSERT_EQ(lines.size(), 8u);
    for (unsigned vector = 0; vector < 8; ++vector) {
        std::map<std::string, int> values = {{"A", vector & 1}, {"B", (vector >> 1) & 1}, {"C", (vector >> 2) & 1}};
        std::string expected = std::to_string(vector);
        for (const auto& [liberty, verilog] : expressions)
            expected += eval_bool(liberty, values) ? " 1" : " 0";
        EXPECT_EQ(lines[vector], expected);
    }
}

TEST(VerilogModel, PortsAreOutputsFirstThenInputsInLibertyOrder)
{
    LibGroup library = written_library(plain_library);
    std::string sum = model_of(library, fa1, plain_library);
    EXPECT_NE(sum.find("module " + fa1 + " (COUT, SUM, A, B, CIN);\n"), std::string::npos) << sum;
    EXPECT_EQ(sum.rfind("// generated by unripple lib from unripple_tt.lib; do not edit\n`timescale 1ns/1ps\n", 0), 0u)
        << sum;
    EXPECT_NE(sum.find("    assign COUT = (A & B) | (A & CIN) | (B & CIN);\n"), std::string::npos) << sum;
    EXPECT_EQ(sum.find("VPWR"), std::string::npos) << sum;
    std::string a2bb2o_model = model_of(library, a2bb2o, plain_library);
    EXPECT_NE(a2bb2o_model.find("module " + a2bb2o + " (X, A1_N, A2_N, B1, B2);\n"), std::string::npos);
    EXPECT_NE(a2bb2o_model.find("    assign X = (!A1_N & !A2_N) | (B1 & B2);\n"), std::string::npos);
    EXPECT_NE(a2bb2o_model.find("// cell_rise and cell_fall at 0.05 ns input transition and 0.005 pF load"),
              std::string::npos);
}

TEST(VerilogModel, EveryTimingGroupIsOnePath)
{
    LibGroup library = written_library(plain_library);
    for (const LibGroup* cell : library.children("cell")) {
        size_t groups = 0;
        for (const LibGroup* pin : cell->children("pin"))
            groups += pin->children("timing").size();
        EXPECT_EQ(path_lines(model_of(library, cell->args.front(), plain_library)).size(), groups)
            << cell->args.front();
    }
}

TEST(VerilogModel, NonUnatePinHasAPathPerSenseWithItsCondition)
{
    std::string model = model_of(written_library(plain_library), xnor2, plain_library);
    std::vector<std::string> a = pair_lines(model, "A", "Y"), b = pair_lines(model, "B", "Y");
    ASSERT_EQ(a.size(), 2u) << model;
    ASSERT_EQ(b.size(), 2u) << model;
    EXPECT_EQ(a[0].rfind("if (!B) (A -=> Y) = (", 0), 0u) << a[0];
    EXPECT_EQ(a[1].rfind("if (B) (A +=> Y) = (", 0), 0u) << a[1];
    EXPECT_EQ(b[0].rfind("if (!A) (B -=> Y) = (", 0), 0u) << b[0];
    EXPECT_EQ(b[1].rfind("if (A) (B +=> Y) = (", 0), 0u) << b[1];
    EXPECT_EQ(model.find("ifnone"), std::string::npos) << model;
}

TEST(VerilogModel, BothFullAdderOutputsHaveTheirPaths)
{
    std::string model = model_of(written_library(plain_library), fa1, plain_library);
    for (const char* input : {"A", "B", "CIN"}) {
        SCOPED_TRACE(input);
        std::vector<std::string> sum = pair_lines(model, input, "SUM"), carry = pair_lines(model, input, "COUT");
        ASSERT_EQ(sum.size(), 4u) << model;
        int negative = 0;
        for (const std::string& line : sum) {
            EXPECT_EQ(line.rfind("if (", 0), 0u) << line;
            negative += line.find(" -=> SUM)") != std::string::npos;
        }
        EXPECT_EQ(negative, 2);
        ASSERT_EQ(carry.size(), 3u) << model;
        EXPECT_EQ(carry[0].rfind("ifnone (" + std::string(input) + " +=> COUT) = (", 0), 0u) << carry[0];
        EXPECT_EQ(carry[1].rfind("if (", 0), 0u) << carry[1];
        EXPECT_EQ(carry[2].rfind("if (", 0), 0u) << carry[2];
    }
    EXPECT_NE(model.find("if (!B & CIN) (A -=> SUM) = ("), std::string::npos) << model;
    EXPECT_NE(model.find("if (B & !CIN) (A +=> COUT) = ("), std::string::npos) << model;
}

TEST(VerilogModel, StateGroupsHaveIfPathsBesideOneIfnone)
{
    std::string model = model_of(written_library(plain_library), a2bb2o, plain_library);
    std::vector<std::string> lines = pair_lines(model, "A1_N", "X");
    ASSERT_EQ(lines.size(), 4u) << model;
    EXPECT_EQ(lines[0].rfind("ifnone (A1_N -=> X) = (", 0), 0u) << lines[0];
    EXPECT_EQ(lines[1].rfind("if (!A2_N & !B1 & !B2) (A1_N -=> X) = (", 0), 0u) << lines[1];
    EXPECT_EQ(lines[2].rfind("if (!A2_N & !B1 & B2) (A1_N -=> X) = (", 0), 0u) << lines[2];
    EXPECT_EQ(lines[3].rfind("if (!A2_N & B1 & !B2) (A1_N -=> X) = (", 0), 0u) << lines[3];
    int ifnone = 0;
    for (const std::string& line : path_lines(model))
        ifnone += line.rfind("ifnone ", 0) == 0;
    EXPECT_EQ(ifnone, 4);
}

TEST(VerilogModel, PairWithoutStateGroupsHasPlainPaths)
{
    std::string model = model_of(written_library(plain_library), nand2, plain_library);
    std::vector<std::string> lines = path_lines(model);
    ASSERT_EQ(lines.size(), 2u) << model;
    EXPECT_EQ(lines[0].rfind("(A -=> Y) = (", 0), 0u) << lines[0];
    EXPECT_EQ(lines[1].rfind("(B -=> Y) = (", 0), 0u) << lines[1];
}

// The point lies a quarter into the last interval of both indexes, so the hand lookup weighs the
// four corners 9/16, 3/16, 3/16 and 1/16.
TEST(VerilogModel, DelaysAreTheBilinearValuesAtThePoint)
{
    Demo demo;
    std::string model = demo.model();
    std::vector<std::string> lines = pair_lines(model, "A0", "Y");
    ASSERT_EQ(lines.size(), 3u) << model;
    EXPECT_EQ(lines[0], "ifnone (A0 +=> Y) = (0.3375, 0.2600);");
    double rise = 0.5625 * 0.2 + 0.1875 * 0.6 + 0.1875 * 0.3 + 0.0625 * 0.9;
    double fall = 0.5625 * 0.12 + 0.1875 * 0.28 + 0.1875 * 0.44 + 0.0625 * 0.92;
    auto [written_rise, written_fall] = delays_of(lines[0]);
    EXPECT_NEAR(written_rise, rise, 5e-5);
    EXPECT_NEAR(written_fall, fall, 5e-5);
    EXPECT_EQ(lines[1], "if (!A1 & !S) (A0 +=> Y) = (0.1110, 0.1220);");
    EXPECT_EQ(lines[2], "if (A1 & !S) (A0 +=> Y) = (0.1330, 0.1440);");
    EXPECT_EQ(pair_lines(model, "A1", "Y"), std::vector<std::string>{"(A1 +=> Y) = (0.1550, 0.1660);"});
    EXPECT_EQ(pair_lines(model, "S", "Y"), (std::vector<std::string>{"if (A0 & !A1) (S -=> Y) = (0.1770, 0.1880);",
                                                                      "if (!A0 & A1) (S +=> Y) = (0.1990, 0.2110);"}));

    // the same tables with the load as variable_1 and the index taken from the template
    EXPECT_EQ(path_lines(demo.model("demo_buf")), std::vector<std::string>{"(A +=> X) = (0.3375, 0.2600);"});
}

TEST(VerilogModel, IcarusTakesThePathOfTheState)
{
    std::string testbench = "`timescale 1ns/1ps\n"
                            "module testbench;\n"
                            "    reg A0, A1, S;\n"
                            "    wire Y;\n"
                            "    demo_mux2 dut (.Y(Y), .A0(A0), .A1(A1), .S(S));\n"
                            "    always @(Y) $display(\"%.3f %b\", $realtime, Y);\n"
                            "    initial begin\n"
                            "        A0 = 0; A1 = 0; S = 0;\n"
                            "        #10 A0 = 1;\n"
                            "        #10 A0 = 0;\n"
                            "        #10 A1 = 1;\n"
                            "        #10 A0 = 1;\n"
                            "        #10 A0 = 0;\n"
                            "        #10 $finish(0);\n"
                            "    end\n"
                            "endmodule\n";
    TempFolder folder;
    std::vector<std::string> lines = text_lines(simulate(folder, Demo().model(), testbench));
    ASSERT_EQ(lines.size(), 5u);
    EXPECT_EQ(std::vector<std::string>(lines.begin() + 1, lines.end()),
              (std::vector<std::string>{"10.111 1", "20.122 0", "40.133 1", "50.144 0"}));
}

TEST(VerilogModel, PointOutsideATableIsRefusedInOneLine)
{
    Demo slow;
    slow.rise_index_1 = "0.06, 0.07, 0.08, 0.09";
    std::string message = slow.refused();
    EXPECT_NE(message.find("demo.lib: demo_mux2: A0 to Y positive_unate cell_rise at line "), std::string::npos)
        << message;
    EXPECT_NE(message.find("the input transition 0.05 lies outside index_1 (0.06 to 0.09)"), std::string::npos)
        << message;

    Demo light;
    light.rise_index_2 = "0.0005, 0.001, 0.002, 0.004";
    message = light.refused();
    EXPECT_NE(message.find("demo_mux2: A0 to Y positive_unate cell_rise"), std::string::npos) << message;
    EXPECT_NE(message.find("the load 0.005 lies outside index_2 (0.0005 to 0.004)"), std::string::npos) << message;

    Demo negative;
    negative.rise_values = Demo::uniform(-0.01);
    message = negative.refused();
    EXPECT_NE(message.find("demo_mux2: A0 to Y positive_unate cell_rise"), std::string::npos) << message;
    EXPECT_NE(message.find("cannot be negative"), std::string::npos) << message;
}

TEST(VerilogModel, GarbledOrMissingTableIsRefusedInOneLine)
{
    Demo garbled;
    garbled.rise_values = "\"0.05, 0.06, 0.07, 0.08\", \"0.09, 0.10, x, 0.12\", "
                          "\"0.13, 0.14, 0.2, 0.3\", \"0.15, 0.16, 0.6, 0.9\"";
    std::string message = garbled.refused();
    EXPECT_NE(message.find("demo.lib: demo_mux2: A0 to Y positive_unate cell_rise at line "), std::string::npos)
        << message;

    Demo ragged;
    ragged.rise_values = "\"0.05, 0.06, 0.07\", \"0.09, 0.10, 0.11, 0.12\", "
                         "\"0.13, 0.14, 0.2, 0.3\", \"0.15, 0.16, 0.6, 0.9\"";
    message = ragged.refused();
    EXPECT_NE(message.find("demo_mux2: A0 to Y positive_unate cell_rise"), std::string::npos) << message;

    Demo missing;
    missing.fall = false;
    message = missing.refused();
    EXPECT_NE(message.find("demo_mux2: A0 to Y positive_unate at line "), std::string::npos) << message;
    EXPECT_NE(message.find("has no cell_fall table"), std::string::npos) << message;

    Demo picoseconds;
    picoseconds.time_unit = "1ps";
    message = picoseconds.refused();
    EXPECT_NE(message.find("demo.lib: time_unit is 1ps"), std::string::npos) << message;
}

TEST(VerilogModel, CommittedModelsAreWhatLibWrites)
{
    for (const auto& [library_path, folder] :
         {std::pair{plain_library, std::string("verilog")}, std::pair{extracted_library, std::string("verilog/extracted")}}) {
        LibGroup library = written_library(library_path);
        std::set<std::string> expected;
        for (const LibGroup* cell : library.children("cell")) {
            const std::string& name = cell->args.front();
            std::string path = folder + "/" + name + ".v";
            expected.insert(path);
            ASSERT_TRUE(file_exists(path)) << path;
            EXPECT_EQ(read_file(path), verilog_model(library, *cell, library_path)) << path;
        }
        std::set<std::string> found;
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.path().extension() == ".v")
                found.insert(folder + "/" + entry.path().filename().string());
        EXPECT_EQ(found, expected) << folder;
    }
}

namespace {

// fresh inv_8 and nand2_1 and a failed xnor2_1, whose earlier model lies in the Verilog folder
struct ModelFolder {
    TempFolder folder;
    std::string build = folder / "build";
    std::string library = folder / "lib/unripple_tt.lib";
    std::string models = folder / "verilog";

    ModelFolder()
    {
        unripple_test::write_fixture_database(build, inv8);
        unripple_test::write_fixture_database(build, nand2);
        write_atomic(status_path(build, corner, "plain", xnor2),
                     nlohmann::json({{"cell", xnor2}, {"inputs_hash", "earlier"}, {"status", "failed"},
                                     {"reason", "A rise at 0.01 ns, Y 0.0005 pF: ngspice failed"}})
                         .dump(2));
        write_atomic(models + "/" + xnor2 + ".v", "earlier model of " + xnor2 + "\n");
    }

    std::map<std::string, std::string> files() const
    {
        std::map<std::string, std::string> found = snapshot(folder / "lib");
        found.merge(snapshot(models));
        found.merge(snapshot(build + "/lib"));
        found.merge(snapshot(build + "/verilog"));
        return found;
    }

    CommandResult lib(const std::vector<std::string>& extra) const
    {
        std::vector<std::string> arguments = {"lib", "--build", build, "-o", library};
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return unripple_test::run_unripple(arguments, folder.path());
    }
};

}

TEST(VerilogLib, ModelsAreWrittenFromTheMergedLibrary)
{
    ModelFolder setup;
    CommandResult result = setup.lib({"--verilog", setup.models});
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: 2 Verilog models written to " + setup.models + "\n"), std::string::npos)
        << result.out;

    LibGroup library = written_library(setup.library);
    for (const std::string& cell : {inv8, nand2})
        EXPECT_EQ(read_file(setup.models + "/" + cell + ".v"), model_of(library, cell, setup.library)) << cell;
    EXPECT_FALSE(fs::exists(setup.models + "/" + xnor2 + ".v"));
    EXPECT_NE(read_file(setup.models + "/" + inv8 + ".v").find("    (A -=> Y) = ("), std::string::npos);

    // by default under the build folder, by corner and netlist kind
    result = setup.lib({});
    ASSERT_EQ(result.status, 0) << result.err;
    std::string folder = setup.build + "/verilog/" + corner;
    EXPECT_NE(result.out.find("lib: 2 Verilog models written to " + folder + "\n"), std::string::npos) << result.out;
    EXPECT_EQ(read_file(folder + "/" + inv8 + ".v"), read_file(setup.models + "/" + inv8 + ".v"));
}

TEST(VerilogLib, CommittedCellOfTheReleaseGetsItsModel)
{
    ModelFolder setup;
    ASSERT_EQ(setup.lib({"--verilog", setup.models}).status, 0);

    // the committed merge is never read; its per-cell files are
    std::string committed = setup.folder / "committed/unripple_tt.lib";
    write_atomic(committed, "committed merge, never read\n");
    fs::create_directories(setup.folder / ("committed/" + corner));
    for (const std::string& suffix : {std::string(".lib"), std::string(charge_file_suffix)})
        fs::copy_file(setup.folder / ("lib/" + corner + "/" + nand2 + suffix),
                      setup.folder / ("committed/" + corner + "/" + nand2 + suffix));
    std::string cells = setup.folder / "cells.txt", release = setup.folder / "release.txt";
    write_atomic(cells, inv8 + "\n");
    write_atomic(release, inv8 + "\n" + nand2 + "\n");
    std::string output = setup.folder / "release/unripple_tt.lib", models = setup.folder / "release/verilog";
    CommandResult result = unripple_test::run_unripple({"lib", "--build", setup.build, "--cells", cells, "--release",
                                                        release, "--committed", committed, "-o", output, "--verilog",
                                                        models},
                                                       setup.folder.path());
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: " + nand2 + " taken from its committed file"), std::string::npos) << result.out;
    EXPECT_EQ(read_file(models + "/" + nand2 + ".v"), model_of(written_library(output), nand2, output));
    EXPECT_EQ(read_file(models + "/" + inv8 + ".v"), model_of(written_library(output), inv8, output));
}

TEST(VerilogLib, BadModelPathWritesNothing)
{
    ModelFolder setup;
    ASSERT_EQ(setup.lib({"--verilog", setup.models}).status, 0);
    write_atomic(setup.library, "earlier merged library\n");
    write_atomic(setup.models + "/" + inv8 + ".v", "earlier model of " + inv8 + "\n");
    write_atomic(setup.models + "/" + xnor2 + ".v", "earlier model of " + xnor2 + "\n");
    std::map<std::string, std::string> before = setup.files();

    // the folder taken by a file
    std::string taken = setup.folder / "taken";
    write_atomic(taken, "a file where the Verilog folder goes\n");
    std::string message = one_line_error(setup.lib({"--verilog", taken}));
    EXPECT_NE(message.find("the Verilog folder " + taken + " is taken by a file"), std::string::npos) << message;
    EXPECT_EQ(setup.files(), before);

    // a model taken by a folder
    std::string occupied = setup.folder / "occupied";
    fs::create_directories(occupied + "/" + nand2 + ".v");
    message = one_line_error(setup.lib({"--verilog", occupied}));
    EXPECT_NE(message.find("the Verilog model " + occupied + "/" + nand2 + ".v is taken by a folder"),
              std::string::npos)
        << message;
    EXPECT_EQ(setup.files(), before);

    // a folder inside a file
    message = one_line_error(setup.lib({"--verilog", taken + "/verilog"}));
    EXPECT_NE(message.find(taken), std::string::npos) << message;
    EXPECT_EQ(setup.files(), before);

    // the library and a model as one file
    std::string twice = setup.models + "/" + inv8 + ".v";
    message = one_line_error(
        unripple_test::run_unripple({"lib", "--build", setup.build, "-o", twice, "--verilog", setup.models},
                                    setup.folder.path()));
    EXPECT_NE(message.find(twice + " is named as the library and as a Verilog model"), std::string::npos) << message;
    EXPECT_EQ(setup.files(), before);
    EXPECT_EQ(message.find(".unripple."), std::string::npos) << message;

    // and a good path writes them, with the left-out cell's model removed
    CommandResult result = setup.lib({"--verilog", setup.models});
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: left out " + xnor2), std::string::npos) << result.out;
    EXPECT_FALSE(fs::exists(setup.models + "/" + xnor2 + ".v"));
    EXPECT_NE(read_file(setup.models + "/" + inv8 + ".v").rfind("// generated by unripple lib from ", 0),
              std::string::npos);
}

TEST(VerilogLib, ModelThatCannotBeMadeWritesNothing)
{
    ModelFolder setup;
    ASSERT_EQ(setup.lib({"--verilog", setup.models}).status, 0);

    // a database whose grid starts above the point's transition
    nlohmann::json db = nlohmann::json::parse(read_file(database_path(setup.build, corner, "plain", nand2)));
    std::string text = db.dump();
    ASSERT_NE(text.find("1.0000000000000001e-11"), std::string::npos);
    for (size_t at = text.find("1.0000000000000001e-11"); at != std::string::npos;
         at = text.find("1.0000000000000001e-11", at))
        text.replace(at, 22, "6e-11");
    write_atomic(database_path(setup.build, corner, "plain", nand2), text);
    write_atomic(setup.library, "earlier merged library\n");
    std::map<std::string, std::string> before = setup.files();

    std::string message = one_line_error(setup.lib({"--verilog", setup.models}));
    EXPECT_NE(message.find(setup.library + ": " + nand2 + ": A to Y negative_unate cell_rise at line "),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("lies outside index_1 (0.06 to 1.5)"), std::string::npos) << message;
    EXPECT_EQ(setup.files(), before);
}
