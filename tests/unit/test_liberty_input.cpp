#include "sim_test_support.h"

#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "views/liberty_input.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <set>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;

namespace {

const std::string fa1 = "sky130_fd_sc_hd__fa_1";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string fa1_file = "lib/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib";
const std::string inv8_file = "lib/tt_025C_1v80/sky130_fd_sc_hd__inv_8.lib";

int line_at(const std::string& text, size_t position)
{
    return 1 + int(std::count(text.begin(), text.begin() + position, '\n'));
}

// the first occurrence of from after marker replaced by to; returns its line
int replace_after(std::string& text, const std::string& marker, const std::string& from, const std::string& to)
{
    size_t start = text.find(marker);
    EXPECT_NE(start, std::string::npos) << marker;
    size_t at = text.find(from, start);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    return line_at(text, at);
}

// the first entry of the first rise_power values row, as the file writes it
std::string first_power_entry(const std::string& text)
{
    size_t values = text.find("values (\"", text.find("rise_power"));
    EXPECT_NE(values, std::string::npos);
    size_t start = values + 9;
    return text.substr(start, text.find(',', start) - start);
}

// the message of check_liberty_cell on the named cell of a library text
std::string fault(const std::string& text, const std::string& cell, const std::string& origin = "copy.lib")
{
    LibGroup library = parse_liberty(text, origin);
    const LibGroup* group = library.child("cell", cell);
    if (!group)
        return "no cell " + cell;
    try {
        check_liberty_cell(library, *group, origin);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

void expect_start(const std::string& message, const std::string& start)
{
    EXPECT_EQ(message.rfind(start, 0), 0u) << "expected '" << start << "' at the start of: " << message;
}

// a table of the inv's timing arc, its lines indented as lib writes them
std::string cell_rise(const std::string& template_name, const std::string& lines)
{
    return "        cell_rise (" + template_name + ") {\n          " + lines + "\n        }\n";
}

std::string small_library(const std::string& table)
{
    return "library (small) {\n"
           "  lu_table_template (grid_2x3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"0.01, 0.1\");\n"
           "    index_2 (\"0.001, 0.01, 0.1\");\n"
           "  }\n"
           "  cell (inv) {\n"
           "    pin (A) {\n"
           "      direction : input;\n"
           "    }\n"
           "    pin (Y) {\n"
           "      direction : output;\n"
           "      function : \"!A\";\n"
           "      timing () {\n"
           "        related_pin : \"A\";\n" +
           table +
           "      }\n"
           "    }\n"
           "  }\n"
           "}\n";
}

}

TEST(LibertyInput, CommittedLibrariesAndTheKitsCellsReadClean)
{
    std::vector<std::string> paths = {"lib/unripple_tt.lib", "lib/unripple_tt_extracted.lib"};
    for (const char* folder : {"lib/tt_025C_1v80", "lib/tt_025C_1v80_extracted"})
        for (const auto& entry : std::filesystem::directory_iterator(folder))
            if (entry.path().extension() == ".lib")
                paths.push_back(entry.path().string());
    size_t cells = 0;
    for (const std::string& path : paths) {
        LibGroup library = parse_liberty_file(path);
        for (const LibGroup* cell : library.children("cell")) {
            EXPECT_NO_THROW(check_liberty_cell(library, *cell, path));
            ++cells;
        }
        EXPECT_NO_THROW(read_liberty_header(library, path));
    }
    EXPECT_EQ(cells, 8u + 6u + 8u + 6u);

    std::vector<std::string> release = read_cell_list("lib/cells.txt");
    std::string kit_path = kit_for_cell(release.front()).liberty("tt_025C_1v80");
    LibGroup kit = parse_liberty_file_cells(kit_path, std::set<std::string>(release.begin(), release.end()));
    ASSERT_EQ(kit.children("cell").size(), release.size());
    for (const LibGroup* cell : kit.children("cell"))
        EXPECT_NO_THROW(check_liberty_cell(kit, *cell, kit_path));
}

TEST(LibertyInput, GarbledWhenNamesFileLineCellPinAndGroup)
{
    std::string text = read_file(fa1_file);
    int line = replace_after(text, "pin (\"SUM\")", "when : \"!B&!CIN\";", "when : \"!B&&!CIN\";");
    std::string message = fault(text, fa1);
    expect_start(message, "copy.lib:" + std::to_string(line) + ": cell (" + fa1 + "), pin (SUM), internal_power: when: ");
    EXPECT_NE(message.find("\"!B&&!CIN\""), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
}

TEST(LibertyInput, WhenNamingAnOutputOrAnAbsentPinFails)
{
    std::string text = read_file(inv8_file);
    int line = replace_after(text, "leakage_power", "when : \"A\";", "when : \"Y\";");
    expect_start(fault(text, inv8), "copy.lib:" + std::to_string(line) + ": cell (" + inv8 + "), leakage_power: when: ");
    EXPECT_NE(fault(text, inv8).find("'Y'"), std::string::npos);

    text = read_file(inv8_file);
    line = replace_after(text, "leakage_power", "when : \"A\";", "when : \"A&B\";");
    expect_start(fault(text, inv8), "copy.lib:" + std::to_string(line) + ": cell (" + inv8 + "), leakage_power: when: ");

    // a function may name any pin of the cell, and no other name
    text = read_file(inv8_file);
    replace_after(text, "pin (\"Y\")", "function : \"(!A)\";", "function : \"(!A) | (A&!A)\";");
    EXPECT_EQ(fault(text, inv8), "");
    line = replace_after(text, "pin (\"Y\")", "function : \"(!A) | (A&!A)\";", "function : \"(!A) | Z\";");
    expect_start(fault(text, inv8), "copy.lib:" + std::to_string(line) + ": cell (" + inv8 + "), pin (Y): function: ");
}

TEST(LibertyInput, TableValueThatIsNotANumberFails)
{
    std::string entry = first_power_entry(read_file(inv8_file));
    for (const std::string& bad : {std::string("GARBAGE"), "- " + entry, entry + "x", std::string()}) {
        std::string text = read_file(inv8_file);
        int line = replace_after(text, "rise_power", "\"" + entry + ", ", "\"" + bad + ", ");
        std::string message = fault(text, inv8);
        expect_start(message, "copy.lib:" + std::to_string(line) + ": cell (" + inv8 +
                                  "), pin (Y), internal_power, rise_power (unripple_power_15x16): ");
        EXPECT_NE(message.find("values row 1, entry 1 "), std::string::npos) << message;
    }
}

TEST(LibertyInput, TableOfAnotherShapeThanItsIndexFails)
{
    // one number short in the first row, one too many, and a row short
    std::string text = read_file(inv8_file);
    std::string entry = first_power_entry(text);
    int line = replace_after(text, "rise_power", "\"" + entry + ", ", "\"");
    expect_start(fault(text, inv8), "copy.lib:" + std::to_string(line) + ": cell (" + inv8 + "), pin (Y), internal_power, rise_power");
    EXPECT_NE(fault(text, inv8).find("values holds"), std::string::npos) << fault(text, inv8);

    text = read_file(inv8_file);
    replace_after(text, "rise_power", "\"" + entry + ", ", "\"" + entry + ", " + entry + ", ");
    EXPECT_NE(fault(text, inv8).find("values holds"), std::string::npos);

    text = read_file(inv8_file);
    size_t table = text.find("rise_power");
    size_t values = text.find("values (", table);
    size_t second = text.find(", \\\n", values);
    size_t third = text.find(", \\\n", second + 1);
    text.erase(second, third - second);
    EXPECT_NE(fault(text, inv8).find("values holds"), std::string::npos);

    // an index that does not rise
    text = read_file(inv8_file);
    line = replace_after(text, "rise_power", "index_1 (\"0.01, ", "index_1 (\"0.5, ");
    expect_start(fault(text, inv8), "copy.lib:" + std::to_string(line) + ": cell (" + inv8 + "), pin (Y), internal_power, rise_power");
    EXPECT_NE(fault(text, inv8).find("index_1 does not rise"), std::string::npos) << fault(text, inv8);
}

TEST(LibertyInput, TableTakesItsIndexFromItsTemplate)
{
    EXPECT_EQ(fault(small_library(cell_rise("grid_2x3", "values (\"1, 2, 3\", \"4, 5, 6\");")), "inv"), "");
    expect_start(fault(small_library(cell_rise("grid_2x3", "values (\"1, 2, 3\", \"4, 5\");")), "inv"),
                 "copy.lib:18: cell (inv), pin (Y), timing, cell_rise (grid_2x3): ");

    // the table's own index overrides the template's
    std::string own = "index_2 (\"0.001, 0.01\");\n          ";
    EXPECT_EQ(fault(small_library(cell_rise("grid_2x3", own + "values (\"1, 2\", \"4, 5\");")), "inv"), "");
    expect_start(fault(small_library(cell_rise("grid_2x3", own + "values (\"1, 2, 3\", \"4, 5, 6\");")), "inv"),
                 "copy.lib:19: cell (inv), pin (Y), timing, cell_rise (grid_2x3): ");
}

TEST(LibertyInput, TableHoldsOneRowForEachPointOfItsFirstIndex)
{
    // the right count of numbers in one row, or in three rows of two
    for (const char* values : {"\"1, 2, 3, 4, 5, 6\"", "\"1, 2\", \"3, 4\", \"5, 6\""}) {
        std::string message = fault(small_library(cell_rise("grid_2x3", "values (" + std::string(values) + ");")), "inv");
        expect_start(message, "copy.lib:18: cell (inv), pin (Y), timing, cell_rise (grid_2x3): values holds 6 numbers");
        EXPECT_NE(message.find("so 2 rows of 3"), std::string::npos) << message;
    }

    // a table without an index holds exactly one value
    EXPECT_EQ(fault(small_library(cell_rise("scalar", "values (\"0.5\");")), "inv"), "");
    expect_start(fault(small_library(cell_rise("scalar", "values (\"0.5, 0.6\");")), "inv"),
                 "copy.lib:18: cell (inv), pin (Y), timing, cell_rise (scalar): ");
}

TEST(LibertyInput, SyntaxErrorNamesFileLineAndOpenGroups)
{
    std::string text = read_file(fa1_file);
    size_t pin = text.find("pin (\"COUT\")");
    size_t related = text.find("related_pin : \"B\";", pin);
    ASSERT_NE(related, std::string::npos);
    text.erase(related + std::string("related_pin : \"B\"").size(), 1);
    int line = line_at(text, related) + 1;
    try {
        parse_liberty(text, "copy.lib");
        FAIL() << "no error for a missing semicolon";
    } catch (const Error& error) {
        expect_start(error.what(), "copy.lib:" + std::to_string(line) + ": cell (" + fa1 + "), pin (COUT), ");
        EXPECT_NE(std::string(error.what()).find("expected ';'"), std::string::npos) << error.what();
    }
}

TEST(LibertyInput, HeaderFaultNamesTheFile)
{
    std::string text = read_file(inv8_file);
    int line = replace_after(text, "nom_voltage", "nom_voltage : 1.8;", "nom_voltage : 1.8V;");
    LibGroup library = parse_liberty(text, "copy.lib");
    try {
        read_liberty_header(library, "copy.lib");
        FAIL() << "no error for a voltage with a unit";
    } catch (const Error& error) {
        expect_start(error.what(), "copy.lib: line " + std::to_string(line) + ": attribute 'nom_voltage'");
    }
}

namespace {

CommandResult energy_check(const TempFolder& folder, const std::string& library_text, bool report_only)
{
    std::string library = folder / "fa_1.lib";
    write_atomic(library, library_text);
    std::vector<std::string> arguments = {"check", "energy", "--cell", fa1, "--lib", library, "--points",
                                          "tests/cases/energy_unseen.txt", "--workdir", folder / "check", "--cache",
                                          folder / "cache", "-j", "1", "--report", folder / "energy.md"};
    if (report_only)
        arguments.push_back("--report-only");
    return unripple_test::run_unripple(arguments, folder.path());
}

void expect_input_error(const TempFolder& folder, const CommandResult& result, const std::string& start)
{
    EXPECT_EQ(result.status, 2) << result.out << result.err;
    std::vector<std::string> lines = unripple_test::text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    expect_start(lines.front(), "unripple: " + start);
    EXPECT_EQ(result.out.find("energy check"), std::string::npos) << result.out;
    EXPECT_FALSE(file_exists(folder / "energy.md"));
    EXPECT_FALSE(std::filesystem::exists(folder / "check/runs"));
}

}

// refused before the dc run, with or without --report-only
TEST(LibertyInput, EnergyCheckOfAGarbledWhenIsAnInputError)
{
    TempFolder folder;
    std::string text = read_file(fa1_file);
    int line = replace_after(text, "pin (\"SUM\")", "when : \"!B&!CIN\";", "when : \"!B&&!CIN\";");
    std::string start = folder / "fa_1.lib:" + std::to_string(line) + ": cell (" + fa1 + "), pin (SUM), internal_power: when: ";
    for (bool report_only : {false, true})
        expect_input_error(folder, energy_check(folder, text, report_only), start);
}

TEST(LibertyInput, EnergyCheckOfALibertySyntaxErrorIsAnInputError)
{
    TempFolder folder;
    std::string text = read_file(fa1_file);
    size_t pin = text.find("pin (\"COUT\")");
    size_t open = text.find("internal_power () {", pin);
    ASSERT_NE(open, std::string::npos);
    text.erase(open + std::string("internal_power ()").size(), 2);
    std::string start = folder / "fa_1.lib:" + std::to_string(line_at(text, open) + 1) + ": cell (" + fa1 + "), pin (COUT): ";
    for (bool report_only : {false, true})
        expect_input_error(folder, energy_check(folder, text, report_only), start);
}
