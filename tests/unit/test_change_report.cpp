#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/change_report.h"

#include <gtest/gtest.h>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

using Rows = std::vector<std::vector<double>>;

const std::vector<double> transitions = {0.01, 0.1, 1.5};
const std::vector<double> loads = {0.001, 0.01};

std::string numbers(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format_number(value);
    return "\"" + text + "\"";
}

std::string table(const std::string& name, const Rows& rows, const std::vector<double>& index_1,
                  const std::vector<double>& index_2)
{
    std::string text = "        " + name + " (t) {\n          index_1 (" + numbers(index_1) + ");\n";
    if (!index_2.empty())
        text += "          index_2 (" + numbers(index_2) + ");\n";
    text += "          values (";
    for (size_t i = 0; i < rows.size(); ++i)
        text += (i ? ", " : "") + numbers(rows[i]);
    return text + ");\n        }\n";
}

// an inverter whose delay, slew and energy tables are given, every other table a copy of the delay
struct Tables {
    Rows delay = {{0.05, 0.06}, {0.10, 0.11}, {0.30, 0.31}};
    Rows slew = {{0.02, 0.03}, {0.04, 0.05}, {0.20, 0.21}};
    Rows energy = {{0.004, 0.005}, {0.006, 0.007}, {0.009, 0.010}};
    std::vector<double> index_1 = transitions;
    std::string time_unit = "1ns";
};

std::string library(const Tables& tables)
{
    const std::vector<double>& i1 = tables.index_1;
    return "library (test) {\n  time_unit : \"" + tables.time_unit +
           "\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1, \"pf\");\n  nom_voltage : 1.8;\n"
           "  cell (inv) {\n    pin (A) {\n      direction : input;\n    }\n    pin (Y) {\n"
           "      direction : output;\n      function : \"!A\";\n"
           "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n" +
           table("cell_rise", tables.delay, i1, loads) + table("cell_fall", tables.delay, i1, loads) +
           table("rise_transition", tables.slew, i1, loads) + table("fall_transition", tables.slew, i1, loads) +
           "      }\n      internal_power () {\n        related_pin : \"A\";\n" +
           table("rise_power", tables.energy, i1, loads) + table("fall_power", tables.energy, i1, loads) +
           "      }\n    }\n  }\n}\n";
}

LibraryTables tables_of(const Tables& tables, const std::string& origin)
{
    return read_library_tables(parse_liberty(library(tables), origin), origin);
}

CellChange only_cell(const Tables& before, const Tables& after)
{
    std::vector<CellChange> changes = compare_versions(tables_of(before, "before.lib"), tables_of(after, "after.lib"));
    if (changes.size() != 1)
        throw Error("expected one cell");
    return changes.front();
}

}

TEST(ChangeReport, LargestChangeMatchesAHandCalculation)
{
    Tables before, after;
    after.delay[2][0] = 0.3019;          // +1.9 ps at 1.5 ns and 1 fF
    after.slew[1][1] = 0.0488;           // -1.2 ps
    after.energy[0][1] = 0.007;          // +2 fJ in pF times V squared

    CellChange change = only_cell(before, after);
    EXPECT_NEAR(change.delay.largest, 1.9e-12, 1e-18);
    EXPECT_NEAR(change.delay.before, 0.30e-9, 1e-18);
    EXPECT_EQ(change.delay.count, 12u);
    EXPECT_NE(change.delay.where.find("(1.5, 0.001)"), std::string::npos) << change.delay.where;
    EXPECT_NEAR(change.slew.largest, -1.2e-12, 1e-18);
    EXPECT_NE(change.slew.where.find("(0.1, 0.01)"), std::string::npos) << change.slew.where;
    EXPECT_NEAR(change.energy.largest, 2e-15, 1e-21);
    EXPECT_NE(change.energy.where.find("(0.01, 0.01)"), std::string::npos) << change.energy.where;

    // later less earlier: swapping the libraries swaps the sign
    CellChange swapped = only_cell(after, before);
    EXPECT_NEAR(swapped.delay.largest, -1.9e-12, 1e-18);
    EXPECT_NEAR(swapped.energy.largest, -2e-15, 1e-21);
}

TEST(ChangeReport, LargerOfTwoChangesInEitherOrder)
{
    for (bool first_larger : {true, false}) {
        Tables before, after;
        after.delay[0][0] += first_larger ? 0.003 : 0.001;
        after.delay[1][1] += first_larger ? 0.001 : 0.003;
        CellChange change = only_cell(before, after);
        EXPECT_NEAR(change.delay.largest, 3e-12, 1e-18);
        EXPECT_NE(change.delay.where.find(first_larger ? "(0.01, 0.001)" : "(0.1, 0.01)"), std::string::npos);
    }
}

TEST(ChangeReport, EqualMagnitudesTakeThePositiveInEitherOrder)
{
    for (bool positive_first : {true, false}) {
        Tables before, after;
        after.slew[0][0] += positive_first ? 0.002 : -0.002;
        after.slew[2][1] += positive_first ? -0.002 : 0.002;
        CellChange change = only_cell(before, after);
        EXPECT_NEAR(change.slew.largest, 2e-12, 1e-18);
    }
}

TEST(ChangeReport, OnlyIndexPointsOfBothTablesAreCompared)
{
    // a refined grid gains 0.05; its row there is far off and must not be compared or interpolated
    Tables before, after;
    after.index_1 = {0.01, 0.05, 0.1, 1.5};
    after.delay = {{0.05, 0.06}, {0.90, 0.90}, {0.10, 0.11}, {0.30, 0.31}};
    after.slew = {{0.02, 0.03}, {0.90, 0.90}, {0.04, 0.05}, {0.20, 0.21}};
    after.energy = {{0.004, 0.005}, {0.9, 0.9}, {0.006, 0.007}, {0.009, 0.010}};
    CellChange change = only_cell(before, after);
    EXPECT_EQ(change.delay.count, 12u);
    EXPECT_NEAR(change.delay.largest, 0, 1e-18);
    EXPECT_NEAR(change.energy.largest, 0, 1e-21);
}

TEST(ChangeReport, TablesWithNoCommonPointFail)
{
    Tables before, after;
    after.index_1 = {0.02, 0.2, 2};
    EXPECT_THROW(only_cell(before, after), Error);
}

TEST(ChangeReport, OtherTimeUnitFails)
{
    Tables before, after;
    after.time_unit = "1ps";
    EXPECT_THROW(only_cell(before, after), Error);
}

TEST(ChangeReport, CellInOneLibraryOnlyFails)
{
    LibraryTables before = tables_of(Tables{}, "before.lib");
    LibraryTables after = before;
    after.cells["inv2"] = after.cells.at("inv");
    EXPECT_THROW(compare_versions(before, after), Error);
    EXPECT_THROW(compare_versions(after, before), Error);
}

TEST(ChangeReport, MissingOrGarbledLibraryFails)
{
    TempFolder folder;
    write_atomic(folder / "good.lib", library(Tables{}));
    std::string garbled = library(Tables{});
    garbled.replace(garbled.find("0.06"), 4, "GARBAGE");
    write_atomic(folder / "garbled.lib", garbled);

    ChangeReportOptions options;
    options.commit = "0000000";
    options.output = folder / "report.md";
    options.before = folder / "good.lib";
    options.after = folder / "missing.lib";
    EXPECT_THROW(run_change_report(options), Error);
    options.after = folder / "garbled.lib";
    EXPECT_THROW(run_change_report(options), Error);
    EXPECT_FALSE(file_exists(options.output));

    options.after = folder / "good.lib";
    run_change_report(options);
    EXPECT_NE(read_file(options.output).find("| inv | delay | 12 | +0.000 ps"), std::string::npos);
}
