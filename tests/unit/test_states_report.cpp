#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/states_report.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;

namespace {

// one timing group of Y; a table row is "v1, v2" at the template's loads 0.001 and 0.01
struct Group {
    std::string related, when;
    std::vector<std::string> rise, fall;
    std::string own_index;     // index lines of the cell_rise table in place of the template's points
};

std::string table(const std::string& name, const std::vector<std::string>& rows, const std::string& index = "")
{
    std::string text = "        " + name + " (grid_2x2) {\n" +
                       (index.empty() ? "          index_1 (\"0.01, 0.1\");\n          index_2 (\"0.001, 0.01\");\n" : index) +
                       "          values (";
    for (size_t k = 0; k < rows.size(); ++k)
        text += (k == 0 ? "\"" : ", \"") + rows[k] + "\"";
    return text + ");\n        }\n";
}

std::string library(const std::vector<Group>& groups)
{
    std::string text = "library (small) {\n"
                       "  time_unit : \"1ns\";\n"
                       "  voltage_unit : \"1V\";\n"
                       "  capacitive_load_unit (1, pf);\n"
                       "  nom_voltage : 1.8;\n"
                       "  lu_table_template (grid_2x2) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    variable_2 : total_output_net_capacitance;\n"
                       "    index_1 (\"0.01, 0.1\");\n"
                       "    index_2 (\"0.001, 0.01\");\n"
                       "  }\n"
                       "  cell (gate) {\n"
                       "    pin (A) {\n      direction : input;\n    }\n"
                       "    pin (B) {\n      direction : input;\n    }\n"
                       "    pin (C) {\n      direction : input;\n    }\n"
                       "    pin (Y) {\n"
                       "      direction : output;\n"
                       "      function : \"A&(B|C)\";\n";
    for (const Group& group : groups) {
        text += "      timing () {\n        related_pin : \"" + group.related + "\";\n        timing_sense : positive_unate;\n";
        if (!group.when.empty())
            text += "        when : \"" + group.when + "\";\n";
        text += table("cell_rise", group.rise, group.own_index) + table("cell_fall", group.fall) + "      }\n";
    }
    return text + "    }\n  }\n}\n";
}

CellStates spreads(const std::vector<Group>& groups)
{
    std::string text = library(groups);
    std::vector<CellStates> cells = state_spreads(read_library_tables(parse_liberty(text, "small.lib"), "small.lib"));
    EXPECT_EQ(cells.size(), 1u);
    return cells.empty() ? CellStates{} : cells.front();
}

// A to Y in two states and B to Y in two, each beside an unconditional group. A's largest share
// is 40 ps of 200 (20 percent, cell_fall at the second transition and first load), B's is 30 ps
// of 100 (30 percent, cell_rise at the first point).
const Group a_slow{"A", "!B&C", {"0.1, 0.2", "0.3, 0.4"}, {"0.1, 0.2", "0.2, 0.4"}, ""};
const Group a_fast{"A", "(B&C) | (B&!C)", {"0.09, 0.19", "0.29, 0.39"}, {"0.095, 0.2", "0.16, 0.4"}, ""};
const Group a_all{"A", "", {"0.1, 0.2", "0.3, 0.4"}, {"0.1, 0.2", "0.2, 0.4"}, ""};
const Group b_slow{"B", "A&!C", {"0.1, 0.2", "0.3, 0.4"}, {"0.1, 0.2", "0.3, 0.4"}, ""};
const Group b_fast{"B", "A&C", {"0.07, 0.2", "0.3, 0.4"}, {"0.1, 0.2", "0.3, 0.4"}, ""};
const Group b_all{"B", "", {"0.1, 0.2", "0.3, 0.4"}, {"0.1, 0.2", "0.3, 0.4"}, ""};

void expect_b_spread(const CellStates& cell)
{
    EXPECT_EQ(cell.conditional, 4u);
    EXPECT_EQ(cell.arcs, 2u);
    EXPECT_EQ(cell.largest.entries, 2u * 2 * 4 * 2);
    EXPECT_NEAR(cell.largest.spread, 30e-12, 1e-18);
    EXPECT_NEAR(cell.largest.slowest, 100e-12, 1e-18);
    EXPECT_EQ(cell.largest.arc, "B to Y positive_unate");
    EXPECT_EQ(cell.largest.table, "cell_rise");
    EXPECT_EQ(cell.largest.state, "A&C");
    EXPECT_EQ(cell.largest.slowest_state, "A&!C");
    EXPECT_EQ(cell.largest.point, "(0.01, 0.001)");
}

}

TEST(StatesReport, LargestShareOfTheSlowestStateIsFound)
{
    CellStates cell = spreads({a_all, a_slow, a_fast});
    EXPECT_EQ(cell.conditional, 2u);
    EXPECT_EQ(cell.arcs, 1u);
    EXPECT_NEAR(cell.largest.spread, 40e-12, 1e-18);
    EXPECT_NEAR(cell.largest.slowest, 200e-12, 1e-18);
    EXPECT_EQ(cell.largest.arc, "A to Y positive_unate");
    EXPECT_EQ(cell.largest.table, "cell_fall");
    EXPECT_EQ(cell.largest.state, "(B&C) | (B&!C)");
    EXPECT_EQ(cell.largest.slowest_state, "!B&C");
    EXPECT_EQ(cell.largest.point, "(0.1, 0.001)");
}

TEST(StatesReport, UnequalSpreadsInBothOrders)
{
    // of two arcs, of two states of one arc, and of the rise and fall tables
    expect_b_spread(spreads({a_all, a_slow, a_fast, b_all, b_slow, b_fast}));
    expect_b_spread(spreads({b_all, b_fast, b_slow, a_all, a_fast, a_slow}));
    Group b_fall = b_fast;
    std::swap(b_fall.rise, b_fall.fall);
    Group b_fall_slow = b_slow;
    std::swap(b_fall_slow.rise, b_fall_slow.fall);
    for (const CellStates& cell : {spreads({a_slow, a_fast, b_fall_slow, b_fall}), spreads({b_fall, b_fall_slow, a_fast, a_slow})}) {
        EXPECT_EQ(cell.largest.arc, "B to Y positive_unate");
        EXPECT_EQ(cell.largest.table, "cell_fall");
        EXPECT_EQ(cell.largest.state, "A&C");
    }
}

TEST(StatesReport, EqualSharesKeepTheFirstAndALargerOneJustPastIsTaken)
{
    // B's 30 of 100 against A's cell_rise made 60 of 200, which are equal shares in floating point
    // too, because each number of A is twice one of B's
    Group a_equal = a_fast;
    a_equal.rise = {"0.09, 0.14", "0.29, 0.39"};
    CellStates cell = spreads({a_slow, a_equal, b_slow, b_fast});
    EXPECT_EQ(cell.largest.arc, "A to Y positive_unate");
    EXPECT_EQ(cell.largest.point, "(0.01, 0.01)");
    double share = cell.largest.spread / cell.largest.slowest;
    cell = spreads({b_slow, b_fast, a_slow, a_equal});
    EXPECT_EQ(cell.largest.arc, "B to Y positive_unate");
    EXPECT_EQ(cell.largest.spread / cell.largest.slowest, share);

    a_equal.rise = {"0.09, 0.1399999", "0.29, 0.39"};
    cell = spreads({b_slow, b_fast, a_slow, a_equal});
    EXPECT_EQ(cell.largest.arc, "A to Y positive_unate");
    EXPECT_NEAR(cell.largest.spread, 60.0001e-12, 1e-18);
}

TEST(StatesReport, OnlyPointsThatEveryStateHoldsAreCompared)
{
    // the fast state's cell_rise has a third load, 0.1, where it is far faster; the slow state
    // lacks that load, so it is left out
    Group refined = b_fast;
    refined.own_index = "          index_1 (\"0.01, 0.1\");\n          index_2 (\"0.001, 0.01, 0.1\");\n";
    refined.rise = {"0.07, 0.2, 0.001", "0.3, 0.4, 0.001"};
    expect_b_spread(spreads({a_all, a_slow, a_fast, b_all, b_slow, refined}));

    refined.own_index = "          index_1 (\"0.02, 0.2\");\n          index_2 (\"0.002, 0.02\");\n";
    refined.rise = {"0.07, 0.2", "0.3, 0.4"};
    std::string text = library({b_slow, refined});
    LibraryTables tables = read_library_tables(parse_liberty(text, "small.lib"), "small.lib");
    try {
        state_spreads(tables);
        FAIL() << "no error for state tables without a point in common";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "B to Y positive_unate cell_rise has no index point that every state table holds");
    }
}

TEST(StatesReport, OneStateOrNoneGivesNoSpread)
{
    CellStates cell = spreads({a_all, a_slow, b_all});
    EXPECT_EQ(cell.conditional, 1u);
    EXPECT_EQ(cell.arcs, 0u);
    EXPECT_EQ(cell.largest.entries, 0u);
    StatesReportOptions options{"small.lib", "unripple report states", "abc1234", "states.md"};
    std::string text = states_report({cell}, options);
    EXPECT_NE(text.find("| gate | 1 | 0 | 0 | none | | | | | |\n"), std::string::npos) << text;
}

TEST(StatesReport, CommandWritesTheFixturesSpread)
{
    TempFolder folder;
    CommandResult result = unripple_test::run_unripple(
        {"report", "states", "--lib", "tests/fixtures/a2bb2o_1_states.lib", "--commit", "abc1234", "-o", folder / "states.md"},
        folder.path());
    ASSERT_EQ(result.status, 0) << result.out << result.err;
    EXPECT_EQ(result.out, "report: " + folder / "states.md" + "\n");
    std::string text = read_file(folder / "states.md");
    EXPECT_EQ(text.rfind("# Conditional timing groups\n\nMade by `unripple report states --lib "
                         "tests/fixtures/a2bb2o_1_states.lib --commit abc1234 -o " + folder / "states.md" +
                         "` at commit abc1234.\n", 0),
              0u)
        << text;
    // state 00 of A1_N falls 60.4 ps sooner than state 01 at the smallest transition and load
    EXPECT_NE(text.find("| sky130_fd_sc_hd__a2bb2o_1 | 3 | 1 | 294 | 60.4 ps | 33.0 | A1_N to X negative_unate "
                        "cell_fall | !A2_N&!B1&!B2 | !A2_N&!B1&B2 | (0.01, 0.0005) |\n"),
              std::string::npos)
        << text;
}

TEST(StatesReport, WhenWithAnOrIsEscapedInTheTable)
{
    CellStates cell = spreads({a_slow, a_fast});
    StatesReportOptions options{"small.lib", "unripple report states", "abc1234", "states.md"};
    EXPECT_NE(states_report({cell}, options).find("| (B&C) \\| (B&!C) | !B&C |"), std::string::npos);
}

TEST(StatesReport, MissingGarbledOrOverlappingLibraryFailsWithoutAReport)
{
    TempFolder folder;
    std::string garbled = folder / "garbled.lib", overlapping = folder / "overlapping.lib";
    std::string text = library({a_slow, a_fast});
    write_atomic(garbled, text.substr(0, text.find("values")) + "values (\"0.1, x\", \"1, 2\");\n" +
                              text.substr(text.find(";\n", text.find("values")) + 2));
    Group overlap = a_fast;
    overlap.when = "B|C";
    write_atomic(overlapping, library({a_slow, overlap}));
    std::vector<std::pair<std::string, std::string>> cases = {
        {folder / "absent.lib", "missing file: " + folder / "absent.lib"},
        {garbled, garbled + ":"},
        {overlapping, overlapping + ":"}};
    for (const auto& [path, start] : cases) {
        CommandResult result =
            unripple_test::run_unripple({"report", "states", "--lib", path, "-o", folder / "states.md"}, folder.path());
        EXPECT_EQ(result.status, 2) << result.out << result.err;
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_EQ(lines.front().rfind("unripple: " + start, 0), 0u) << lines.front();
        EXPECT_FALSE(file_exists(folder / "states.md"));
    }
    CommandResult result =
        unripple_test::run_unripple({"report", "states", "--lib", overlapping, "-o", folder / "states.md"}, folder.path());
    EXPECT_NE(result.err.find("when \"B|C\" overlaps when \"!B&C\""), std::string::npos) << result.err;
}
