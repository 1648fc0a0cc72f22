#include "sim_test_support.h"

#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/netlist_report.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;

namespace {

const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string corner = "tt_025C_1v80";
const std::vector<double> transitions = {0.01, 0.1};
const std::vector<double> loads = {0.001, 0.01};

using Rows = std::vector<std::vector<double>>;

std::string numbers(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format_number(value);
    return "\"" + text + "\"";
}

std::string table(const std::string& name, const Rows& rows, const std::vector<double>& index_1 = transitions,
                  const std::vector<double>& index_2 = loads)
{
    std::string text = "        " + name + " (t) {\n          index_1 (" + numbers(index_1) + ");\n";
    if (!index_2.empty())
        text += "          index_2 (" + numbers(index_2) + ");\n";
    text += "          values (";
    for (size_t i = 0; i < rows.size(); ++i)
        text += (i ? ", \\\n            " : "") + numbers(rows[i]);
    return text + ");\n        }\n";
}

Rows scaled(const Rows& rows, double factor)
{
    Rows result = rows;
    for (auto& row : result)
        for (double& value : row)
            value *= factor;
    return result;
}

// every delay and slew table of a group, each a fixed multiple of the cell_rise values
std::string timing(const std::string& related, const std::string& when, const Rows& rise,
                   const std::string& left_out = "")
{
    std::string text = "      timing () {\n        related_pin : \"" + related +
                       "\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n";
    if (!when.empty())
        text += "        when : \"" + when + "\";\n";
    const std::pair<const char*, double> tables[] = {
        {"cell_rise", 1}, {"cell_fall", 0.8}, {"rise_transition", 1.5}, {"fall_transition", 1.2}};
    for (const auto& [name, factor] : tables)
        if (left_out != name)
            text += table(name, scaled(rise, factor));
    return text + "      }\n";
}

std::string power(const std::string& related, const Rows& rise, const Rows& fall)
{
    return "      internal_power () {\n        related_pin : \"" + related + "\";\n" + table("rise_power", rise) +
           table("fall_power", fall) + "      }\n";
}

std::string cell(const std::string& name, const std::string& groups)
{
    return "  cell (\"" + name + "\") {\n    pin (\"A\") {\n      direction : input;\n    }\n"
           "    pin (\"B\") {\n      direction : input;\n    }\n    pin (\"Y\") {\n      direction : output;\n" +
           groups + "    }\n  }\n";
}

std::string library(const std::string& cells)
{
    return "library (demo) {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
           "  capacitive_load_unit (1, \"pf\");\n  nom_voltage : 1.8;\n" +
           cells + "}\n";
}

const Rows base = {{0.05, 0.10}, {0.08, 0.20}};
const Rows energy_rise = {{0.010, 0.012}, {0.011, 0.013}};
const Rows energy_fall = {{0.004, 0.005}, {0.006, 0.007}};

// a nand2 whose every group is the base scaled by factor
std::string nand2_cell(double factor)
{
    return cell(nand2, timing("A", "", scaled(base, factor)) + timing("B", "", scaled(base, factor)) +
                           power("A", scaled(energy_rise, factor), energy_fall) +
                           power("B", energy_rise, scaled(energy_fall, factor)));
}

LibraryTables tables_of(const std::string& text)
{
    return read_library_tables(parse_liberty(text, "memory"), "memory");
}

const KindFigures& table_figures(const CellComparison& comparison, const std::string& name)
{
    for (const auto& [table_name, figures] : comparison.by_table)
        if (table_name == name)
            return figures;
    throw Error("no figures for " + name);
}

const Figure& figure_at(const std::vector<Figure>& figures, const std::string& point)
{
    for (const Figure& figure : figures)
        if (figure.where.size() >= point.size() && figure.where.compare(figure.where.size() - point.size(),
                                                                        point.size(), point) == 0)
            return figure;
    throw Error("no figure at " + point);
}

std::vector<Figure> figures_of(const std::vector<double>& values)
{
    std::vector<Figure> figures;
    for (double value : values)
        figures.push_back({value, format_number(value)});
    return figures;
}

// a build folder with a plain and an extracted database per cell, holding only compact parameters
struct Databases {
    TempFolder folder;
    std::string build = folder / "build";

    void write(const std::string& kind, const std::string& name, const std::vector<double>& c_cir)
    {
        nlohmann::json states = nlohmann::json::array();
        for (double value : c_cir)
            states.push_back({{"when", "A"}, {"c_cir", value}, {"c_well", value / 10}});
        nlohmann::json db = {{"compact", {{"states", states}, {"ok", true}, {"reason", ""}}}};
        write_atomic(database_path(build, corner, kind, name), db.dump());
    }
};

CommandResult run_report(Databases& databases, const std::string& plain, const std::string& extracted,
                         const std::string& kit, const std::vector<std::string>& more = {})
{
    std::string plain_path = databases.folder / "plain.lib", extracted_path = databases.folder / "extracted.lib",
                kit_path = databases.folder / "kit.lib";
    write_atomic(plain_path, plain);
    write_atomic(extracted_path, extracted);
    write_atomic(kit_path, kit);
    std::vector<std::string> arguments = {"report", "netlists", "--plain", plain_path, "--extracted", extracted_path,
                                          "--kit-lib", kit_path, "--corner", corner, "--build", databases.build,
                                          "--commit", "abc1234", "-o", databases.folder / "netlists.md"};
    arguments.insert(arguments.end(), more.begin(), more.end());
    return unripple_test::run_unripple(arguments, databases.folder.path());
}

void expect_one_line_failure(const CommandResult& result, const std::vector<std::string>& words)
{
    EXPECT_EQ(result.status, 2) << result.err;
    std::vector<std::string> lines = unripple_test::text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    for (const std::string& word : words)
        EXPECT_NE(lines[0].find(word), std::string::npos) << lines[0];
}

}

TEST(NetlistSpread, MedianOfAnEvenCountAndWorstInBothOrders)
{
    for (const std::vector<double>& values : {std::vector<double>{0.03, -0.07, 0.01, 0.05},
                                              std::vector<double>{0.05, 0.01, -0.07, 0.03}}) {
        Spread spread = spread_of(figures_of(values));
        EXPECT_EQ(spread.count, 4u);
        EXPECT_DOUBLE_EQ(spread.median, 0.02);
        EXPECT_DOUBLE_EQ(spread.median_magnitude, 0.04);
        EXPECT_DOUBLE_EQ(spread.worst, -0.07);
        EXPECT_EQ(spread.worst_at, "-0.07");
    }
}

TEST(NetlistSpread, MedianOfAnOddCountAndAPositiveWorstInBothOrders)
{
    for (const std::vector<double>& values : {std::vector<double>{-0.02, 0.09, 0.01}, std::vector<double>{0.09, 0.01, -0.02}}) {
        Spread spread = spread_of(figures_of(values));
        EXPECT_DOUBLE_EQ(spread.median, 0.01);
        EXPECT_DOUBLE_EQ(spread.worst, 0.09);
    }
}

TEST(NetlistSpread, EqualMagnitudesGiveThePositiveWorstInBothOrders)
{
    EXPECT_DOUBLE_EQ(spread_of(figures_of({-0.04, 0.04, 0.01})).worst, 0.04);
    EXPECT_DOUBLE_EQ(spread_of(figures_of({0.04, -0.04, 0.01})).worst, 0.04);
}

TEST(NetlistSpread, EmptyListFails)
{
    EXPECT_THROW(spread_of({}), Error);
}

TEST(NetlistComparison, HandComputedErrorsAtOnePointOfATwoByTwoTable)
{
    // kit cell_rise at (0.1 ns, 0.001 pF) is 0.08, plain 0.088 and extracted 0.084
    LibraryTables kit = tables_of(library(nand2_cell(1.0)));
    LibraryTables plain = tables_of(library(nand2_cell(1.1)));
    LibraryTables extracted = tables_of(library(nand2_cell(1.05)));
    std::vector<CellComparison> comparisons = compare_libraries(plain, extracted, kit);
    ASSERT_EQ(comparisons.size(), 1u);

    const KindFigures& figures = table_figures(comparisons[0], "A to Y negative_unate cell_rise");
    EXPECT_NEAR(figure_at(figures.plain_kit, "at (0.1, 0.001)").value, (0.088 - 0.08) / 0.08, 1e-12);
    EXPECT_NEAR(figure_at(figures.extracted_kit, "at (0.1, 0.001)").value, (0.084 - 0.08) / 0.08, 1e-12);
    EXPECT_NEAR(figure_at(figures.extracted_plain, "at (0.1, 0.001)").value, 0.084 / 0.088 - 1, 1e-12);
    EXPECT_EQ(comparisons[0].delay.plain_kit.size(), 16u);
    EXPECT_EQ(comparisons[0].slew.plain_kit.size(), 16u);
    EXPECT_EQ(comparisons[0].timing_interpolated, 0);

    // rise_power of A scales with the netlist, fall_power of A does not
    EXPECT_NEAR(figure_at(comparisons[0].energy, "Y from A rise_power at (0.01, 0.01)").value, 1.05 / 1.1 - 1, 1e-12);
    EXPECT_NEAR(figure_at(comparisons[0].energy, "Y from A fall_power at (0.01, 0.01)").value, 0, 1e-12);
    EXPECT_NEAR(comparisons[0].energy_largest_difference, (1.05 - 1.1) * 0.013e-12, 1e-24);
}

TEST(NetlistComparison, KitFigureIsTheLargerOfTwoWhenGroupsAtEachEntry)
{
    // the larger group swaps between entries: B holds at the first row, !B at the second
    Rows with_b = {{0.06, 0.11}, {0.07, 0.18}};
    Rows without_b = {{0.04, 0.09}, {0.09, 0.25}};
    std::string kit_cell = cell(nand2, timing("A", "B", with_b) + timing("A", "!B", without_b) +
                                           timing("B", "", base) + power("A", energy_rise, energy_fall) +
                                           power("B", energy_rise, energy_fall));
    LibraryTables kit = tables_of(library(kit_cell));
    LibraryTables ours = tables_of(library(nand2_cell(1.0)));
    CellComparison comparison = compare_libraries(ours, ours, kit).at(0);

    const KindFigures& figures = table_figures(comparison, "A to Y negative_unate cell_rise");
    const std::pair<const char*, double> expected[] = {{"(0.01, 0.001)", (0.05 - 0.06) / 0.06},
                                                       {"(0.01, 0.01)", (0.10 - 0.11) / 0.11},
                                                       {"(0.1, 0.001)", (0.08 - 0.09) / 0.09},
                                                       {"(0.1, 0.01)", (0.20 - 0.25) / 0.25}};
    for (const auto& [point, error] : expected)
        EXPECT_NEAR(figure_at(figures.plain_kit, point).value, error, 1e-12) << point;
}

TEST(NetlistComparison, StateGroupTakesTheKitGroupOfItsOwnCondition)
{
    Rows state = {{0.045, 0.095}, {0.075, 0.19}};
    LibraryTables kit = tables_of(library(cell(nand2, timing("A", "", base) + timing("A", "B", state) +
                                                          timing("B", "", base) + power("A", energy_rise, energy_fall) +
                                                          power("B", energy_rise, energy_fall))));
    // ours names the same state as (B), and a second state the kit lacks
    std::string ours_text = cell(nand2, timing("A", "", base) + timing("A", "(B)", scaled(state, 1.1)) +
                                            timing("A", "!B", base) + timing("B", "", base) +
                                            power("A", energy_rise, energy_fall) + power("B", energy_rise, energy_fall));
    LibraryTables ours = tables_of(library(ours_text));
    CellComparison comparison = compare_libraries(ours, ours, kit).at(0);

    const KindFigures& same = table_figures(comparison, "A to Y negative_unate when (B) cell_rise");
    EXPECT_NEAR(figure_at(same.plain_kit, "(0.1, 0.01)").value, 0.1, 1e-12);
    const KindFigures& other = table_figures(comparison, "A to Y negative_unate when !B cell_rise");
    EXPECT_TRUE(other.plain_kit.empty());
    EXPECT_EQ(other.extracted_plain.size(), 4u);
    EXPECT_EQ(comparison.not_against_kit, std::vector<std::string>{"A to Y negative_unate when !B"});
}

TEST(NetlistComparison, PointOffTheIndexIsInterpolatedAndCounted)
{
    // ours has 0.05 ns where the kit has 0.1 ns, so the kit's 0.1 ns row is extrapolated from ours
    Rows ours_rows = {{0.05, 0.10}, {0.065, 0.15}};
    std::string ours_cell =
        cell(nand2, "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n" +
                        table("cell_rise", ours_rows, {0.01, 0.05}) + table("cell_fall", ours_rows, {0.01, 0.05}) +
                        table("rise_transition", ours_rows, {0.01, 0.05}) +
                        table("fall_transition", ours_rows, {0.01, 0.05}) + "      }\n" + timing("B", "", base) +
                        power("A", energy_rise, energy_fall) + power("B", energy_rise, energy_fall));
    LibraryTables ours = tables_of(library(ours_cell));
    LibraryTables kit = tables_of(library(nand2_cell(1.0)));
    CellComparison comparison = compare_libraries(ours, ours, kit).at(0);

    // at 0.1 ns: 0.05 + (0.1 - 0.01) / (0.05 - 0.01) * (0.065 - 0.05) = 0.08375 against the kit's 0.08
    const KindFigures& figures = table_figures(comparison, "A to Y negative_unate cell_rise");
    EXPECT_NEAR(figure_at(figures.plain_kit, "(0.1, 0.001)").value, (0.08375 - 0.08) / 0.08, 1e-12);
    // two points of each of four tables, read from both libraries
    EXPECT_EQ(comparison.timing_interpolated, 16);
}

TEST(NetlistComparison, EnergyZeroInBothIsCountedApart)
{
    Rows zero_column = {{0, 0.012}, {0, 0.013}};
    std::string text = cell(nand2, timing("A", "", base) + timing("B", "", base) + power("A", zero_column, energy_fall) +
                                       power("B", energy_rise, energy_fall));
    LibraryTables ours = tables_of(library(text));
    CellComparison comparison = compare_libraries(ours, ours, tables_of(library(nand2_cell(1.0)))).at(0);
    EXPECT_EQ(comparison.energy_both_zero, 2);
    EXPECT_EQ(comparison.energy.size(), 14u);
}

TEST(NetlistComparison, PlainEnergyOfZeroBesideAnExtractedValueFails)
{
    Rows zero_column = {{0, 0.012}, {0, 0.013}};
    std::string text = cell(nand2, timing("A", "", base) + timing("B", "", base) + power("A", zero_column, energy_fall) +
                                       power("B", energy_rise, energy_fall));
    LibraryTables kit = tables_of(library(nand2_cell(1.0)));
    EXPECT_THROW(compare_libraries(tables_of(library(text)), kit, kit), Error);
}

TEST(NetlistComparison, OtherLoadUnitFails)
{
    std::string text = library(nand2_cell(1.0));
    std::string in_femtofarads = text;
    in_femtofarads.replace(in_femtofarads.find("\"pf\""), 4, "\"ff\"");
    LibraryTables ours = tables_of(text);
    EXPECT_THROW(compare_libraries(ours, tables_of(in_femtofarads), ours), Error);
}

TEST(NetlistReport, WritesEveryFigureWithCommandAndCommit)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15, 6e-15});
    databases.write("extracted", nand2, {4.5e-15, 6.5e-15});
    CommandResult result = run_report(databases, library(nand2_cell(1.1)), library(nand2_cell(1.05)),
                                      library(nand2_cell(1.0)));
    ASSERT_EQ(result.status, 0) << result.err;

    std::string text = read_file(databases.folder / "netlists.md");
    EXPECT_NE(text.find("Made by `unripple report netlists --plain"), std::string::npos);
    EXPECT_NE(text.find("at commit abc1234."), std::string::npos);
    // plain +10 percent and extracted +5 percent against the kit at every entry
    EXPECT_NE(text.find("| " + nand2 + " | delay | 16 | +10.00 | 10.00 | +10.00 | +5.00 | 5.00 | +5.00 | 16 | -4.55 | -4.55 |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| every cell | slew | 16 | +10.00 | 10.00 | +10.00 | +5.00 | 5.00 | +5.00 |"), std::string::npos);
    // mean C_cir 5 and 5.5 fF
    EXPECT_NE(text.find("| " + nand2 + " | 2 | 5.0000 | 5.5000 | +10.00 | 0.5000 | 0.5500 |"), std::string::npos)
        << text;
    EXPECT_NE(text.find("The kit's internal_power is not compared"), std::string::npos);
}

TEST(NetlistReport, MissingTableFailsWithOneLine)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    std::string without_fall = cell(nand2, timing("A", "", base, "cell_fall") + timing("B", "", base) +
                                               power("A", energy_rise, energy_fall) + power("B", energy_rise, energy_fall));
    CommandResult result =
        run_report(databases, library(nand2_cell(1.0)), library(without_fall), library(nand2_cell(1.0)));
    expect_one_line_failure(result, {"extracted.lib", nand2, "A to Y", "cell_fall"});
    EXPECT_FALSE(file_exists(databases.folder / "netlists.md"));
}

TEST(NetlistReport, CellInOneLibraryOnlyFailsWithOneLine)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    std::string inverter = cell("sky130_fd_sc_hd__inv_1", timing("A", "", base) + power("A", energy_rise, energy_fall));
    CommandResult result = run_report(databases, library(nand2_cell(1.0) + inverter), library(nand2_cell(1.0)),
                                      library(nand2_cell(1.0) + inverter));
    expect_one_line_failure(result, {"sky130_fd_sc_hd__inv_1", "plain.lib", "extracted.lib"});
}

TEST(NetlistReport, GarbledLibertyFailsWithOneLine)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    std::string garbled = library(nand2_cell(1.0));
    garbled.replace(garbled.find("0.05, 0.1"), 9, "0.05, 0.1x");
    CommandResult result = run_report(databases, library(nand2_cell(1.0)), garbled, library(nand2_cell(1.0)));
    expect_one_line_failure(result, {"extracted.lib", "0.1x"});
}

// the CI samples of the two kinds differ, so a cell can have a database of one kind only
TEST(NetlistReport, CellWithADatabaseOfOneKindIsReportedSo)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    CommandResult result =
        run_report(databases, library(nand2_cell(1.0)), library(nand2_cell(1.0)), library(nand2_cell(1.0)));
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(read_file(databases.folder / "netlists.md").find("| " + nand2 + " | no database of extracted netlists in "),
              std::string::npos);
}

// a limit of zero, below zero or not a number would leave the gate off
TEST(NetlistReport, KitLimitThatIsNotAPositiveNumberIsRefused)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    std::string report = databases.folder / "netlists.md";
    for (const char* limit : {"0", "-5", "nan", "inf", "-inf"}) {
        SCOPED_TRACE(limit);
        CommandResult result = run_report(databases, library(nand2_cell(1.2)), library(nand2_cell(1.1001)),
                                          library(nand2_cell(1.0)), {"--kit-limit", limit});
        std::string line = unripple_test::one_line_error(result);
        EXPECT_NE(line.find("--kit-limit"), std::string::npos) << line;
        EXPECT_FALSE(file_exists(report));
    }

    // just above zero is a limit, and the gate is on
    CommandResult small = run_report(databases, library(nand2_cell(1.2)), library(nand2_cell(1.1001)),
                                     library(nand2_cell(1.0)), {"--kit-limit", "0.001"});
    EXPECT_EQ(small.status, 1) << small.err;
    EXPECT_NE(read_file(report).find("above 0.001"), std::string::npos);
}

// every entry of the extracted library 10.01 and 9.99 percent above the kit
TEST(NetlistReport, ExtractedKitMedianJustPastTheLimitFails)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    CommandResult over = run_report(databases, library(nand2_cell(1.2)), library(nand2_cell(1.1001)),
                                    library(nand2_cell(1.0)), {"--kit-limit", "10"});
    EXPECT_EQ(over.status, 1) << over.err;
    EXPECT_NE(over.err.find(nand2 + ": extracted kit median 10.01 percent, above the limit of 10"), std::string::npos)
        << over.err;
    std::string text = read_file(databases.folder / "netlists.md");
    EXPECT_NE(text.find("| " + nand2 + " | 32 | 20.00 | 10.01 |"), std::string::npos) << text;

    // the plain median is never gated
    CommandResult under = run_report(databases, library(nand2_cell(1.2)), library(nand2_cell(1.0999)),
                                     library(nand2_cell(1.0)), {"--kit-limit", "10"});
    EXPECT_EQ(under.status, 0) << under.err;
    EXPECT_NE(read_file(databases.folder / "netlists.md").find("| " + nand2 + " | 32 | 20.00 | 9.99 |"),
              std::string::npos);
}

TEST(NetlistReport, CellWithNeitherDatabaseIsReportedSo)
{
    Databases databases;
    CommandResult result =
        run_report(databases, library(nand2_cell(1.0)), library(nand2_cell(1.0)), library(nand2_cell(1.0)));
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(read_file(databases.folder / "netlists.md").find("| " + nand2 + " | no database of either kind in "),
              std::string::npos);
}

// two cells, one of them above the limit and left out of the release list
TEST(NetlistReport, CellAboveTheLimitMayBeLeftOutOfTheRelease)
{
    Databases databases;
    const std::string inverter = "sky130_fd_sc_hd__inv_1";
    auto inverter_cell = [&](double factor) {
        return cell(inverter, timing("A", "", scaled(base, factor)) + power("A", energy_rise, energy_fall));
    };
    std::string plain = library(nand2_cell(1.0) + inverter_cell(1.0));
    std::string kit = library(nand2_cell(1.0) + inverter_cell(1.0));
    std::string extracted = library(nand2_cell(1.05) + inverter_cell(1.2));
    write_atomic(databases.folder / "release.txt", nand2 + "\n");
    CommandResult left_out =
        run_report(databases, plain, extracted, kit, {"--kit-limit", "10", "--release", databases.folder / "release.txt"});
    EXPECT_EQ(left_out.status, 0) << left_out.err;
    std::string text = read_file(databases.folder / "netlists.md");
    EXPECT_NE(text.find("left out of the extracted release:\n\n- " + inverter + ", 20.00 percent"), std::string::npos)
        << text;

    // listed, the same cell fails
    write_atomic(databases.folder / "release.txt", nand2 + "\n" + inverter + "\n");
    CommandResult listed =
        run_report(databases, plain, extracted, kit, {"--kit-limit", "10", "--release", databases.folder / "release.txt"});
    EXPECT_EQ(listed.status, 1);
    EXPECT_NE(listed.err.find(inverter + ": extracted kit median 20.00 percent, above the limit"), std::string::npos)
        << listed.err;

    // a cell within the limit that the list leaves out fails
    write_atomic(databases.folder / "release.txt", inverter + "\n");
    CommandResult unlisted = run_report(databases, plain, library(nand2_cell(1.05) + inverter_cell(1.05)), kit,
                                        {"--kit-limit", "10", "--release", databases.folder / "release.txt"});
    EXPECT_EQ(unlisted.status, 1);
    EXPECT_NE(unlisted.err.find(nand2 + ": extracted kit median 5.00 percent is within the limit, but"), std::string::npos)
        << unlisted.err;

    // a plain cell missing from the extracted library passes only outside the list
    write_atomic(databases.folder / "release.txt", nand2 + "\n");
    CommandResult plain_only = run_report(databases, plain, library(nand2_cell(1.05)), kit,
                                          {"--kit-limit", "10", "--release", databases.folder / "release.txt"});
    EXPECT_EQ(plain_only.status, 0) << plain_only.err;
    EXPECT_NE(read_file(databases.folder / "netlists.md").find("in the plain library only"), std::string::npos);
    write_atomic(databases.folder / "release.txt", nand2 + "\n" + inverter + "\n");
    CommandResult missing = run_report(databases, plain, library(nand2_cell(1.05)), kit,
                                       {"--kit-limit", "10", "--release", databases.folder / "release.txt"});
    expect_one_line_failure(missing, {inverter, "release.txt"});
}

TEST(NetlistReport, GarbledWhenFailsNamingFileLineAndGroup)
{
    Databases databases;
    databases.write("plain", nand2, {4e-15});
    databases.write("extracted", nand2, {4e-15});
    std::string garbled = library(cell(nand2, timing("A", "B&&!A", base) + timing("B", "", base) +
                                                  power("A", energy_rise, energy_fall) +
                                                  power("B", energy_rise, energy_fall)));
    size_t when = garbled.find("when : \"B&&!A\"");
    std::string line = std::to_string(1 + std::count(garbled.begin(), garbled.begin() + when, '\n'));
    for (bool plain : {true, false}) {
        CommandResult result = plain ? run_report(databases, garbled, library(nand2_cell(1.0)), library(nand2_cell(1.0)))
                                     : run_report(databases, library(nand2_cell(1.0)), library(nand2_cell(1.0)), garbled);
        std::string file = plain ? "plain.lib:" : "kit.lib:";
        expect_one_line_failure(result, {file + line + ": cell (" + nand2 + "), pin (Y), timing: when: ", "B&&!A"});
        EXPECT_FALSE(file_exists(databases.folder / "netlists.md"));
    }
}
