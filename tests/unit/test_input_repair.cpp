#include "sim_test_support.h"
#include "macro_test_support.h"

#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "views/liberty_writer.h"
#include "views/macro_writer.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace unripple;
using nlohmann::json;
using unripple_test::one_line_error;
using unripple_test::run_unripple;
using unripple_test::TempFolder;

namespace fs = std::filesystem;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string buf1 = "sky130_fd_sc_hd__buf_1";

// inv_8's macro library as lib writes it, with the kit's header
std::string inv8_macro_library()
{
    return unripple_test::macro_library(unripple_test::inv8_database());
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

void expect_named(const std::string& line, const std::vector<std::string>& named)
{
    for (const std::string& word : named)
        EXPECT_NE(line.find(word), std::string::npos) << "'" << word << "' not in: " << line;
}

unripple_test::CommandResult scaling_check(const TempFolder& folder, const std::string& cell,
                                           const std::string& macro_text)
{
    write_atomic(folder / "macro.lib", macro_text);
    write_atomic(folder / "pending", "plan:ro  not built\n");
    write_atomic(folder / "unseen.txt", "1.5\n");
    return run_unripple({"check", "scaling", "--cell", cell, "--macro", folder / "macro.lib", "--lib",
                         "lib/unripple_tt.lib", "--points", folder / "unseen.txt", "--pending", folder / "pending",
                         "--workdir", folder / "work", "--cache", folder / "cache", "-j", "1"},
                        folder.path());
}

unripple_test::CommandResult energy_check(const TempFolder& folder, const std::string& points)
{
    write_atomic(folder / "points.txt", points);
    return run_unripple({"check", "energy", "--cell", inv8, "--lib", "lib/unripple_tt.lib", "--points",
                         folder / "points.txt", "--workdir", folder / "work", "--cache", folder / "cache", "-j", "1"},
                        folder.path());
}

unripple_test::CommandResult change_report(const TempFolder& folder, const std::string& before,
                                           const std::string& after)
{
    return run_unripple({"report", "change", "--before", before, "--after", after, "--commit", "0000000", "-o",
                         folder / "change.md"},
                        folder.path());
}

}

TEST(InputRepair, ScalingCheckRefusesAMacroLibraryOfAnotherCell)
{
    TempFolder folder;
    std::string macro = inv8_macro_library();

    // inverter currents under buf_1's name and pins
    std::string renamed = replaced(replaced(macro, "\"" + inv8 + "\"", "\"" + buf1 + "\""), "\"Y\"", "\"X\"");
    std::string line = one_line_error(scaling_check(folder, buf1, renamed));
    expect_named(line, {folder / "macro.lib", buf1 + " A rise switches X fall", "switch X rise", "another cell"});
    EXPECT_FALSE(fs::exists(folder / "work"));
    EXPECT_FALSE(fs::exists(folder / "cache"));

    // under buf_1's name alone, the output pin differs
    line = one_line_error(scaling_check(folder, buf1, replaced(macro, "\"" + inv8 + "\"", "\"" + buf1 + "\"")));
    expect_named(line, {folder / "macro.lib", "outputs Y", "outputs X", "another cell"});
    EXPECT_FALSE(fs::exists(folder / "work"));

    line = one_line_error(scaling_check(folder, buf1, macro));
    expect_named(line, {folder / "macro.lib", buf1, "not in the macro library"});
    EXPECT_FALSE(fs::exists(folder / "work"));
}

TEST(InputRepair, EnergyCheckRefusesAPointListedTwice)
{
    TempFolder folder;
    std::string line = one_line_error(energy_check(
        folder, inv8 + "  0.017  0.0011\n" + inv8 + "  0.42  0.11\n" + inv8 + "  0.017  0.00110\n"));
    expect_named(line, {folder / "points.txt:3", "listed twice", folder / "points.txt:1"});
    EXPECT_FALSE(fs::exists(folder / "work"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

TEST(InputRepair, EnergyCheckRefusesAGridPoint)
{
    TempFolder folder;

    // an inner entry of inv_8's rise_power table, as the committed library writes it
    LibGroup library = parse_liberty_file_cells("lib/unripple_tt.lib", {inv8});
    const LibGroup& table = *library.child("cell", inv8)->child("pin", "Y")->children("internal_power").front()
                                 ->children("rise_power").front();
    std::vector<double> transitions = parse_number_list(table.find("index_1")->values.front());
    std::vector<double> loads = parse_number_list(table.find("index_2")->values.front());
    ASSERT_GT(transitions.size(), 3u);
    ASSERT_GT(loads.size(), 3u);
    std::string point = format_number(transitions[3]) + "  " + format_number(loads[3]);

    std::string line = one_line_error(energy_check(folder, inv8 + "  0.017  0.0011\n" + inv8 + "  " + point + "\n"));
    expect_named(line, {folder / "points.txt:2", "rise_power table of " + inv8, "not an unseen point"});
    EXPECT_FALSE(fs::exists(folder / "work"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

TEST(InputRepair, ChangeReportRefusesALibraryWithoutCells)
{
    TempFolder folder;
    write_atomic(folder / "empty.lib", "library (empty) {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
                                       "  capacitive_load_unit (1, \"pf\");\n  nom_voltage : 1.8;\n}\n");
    std::string line = one_line_error(change_report(folder, folder / "empty.lib", folder / "empty.lib"));
    expect_named(line, {folder / "empty.lib", "no cell"});
    line = one_line_error(change_report(folder, "lib/unripple_tt.lib", folder / "empty.lib"));
    expect_named(line, {folder / "empty.lib", "no cell"});
    EXPECT_FALSE(fs::exists(folder / "change.md"));
}

TEST(InputRepair, ChangeReportRefusesLibrariesWithNothingToCompare)
{
    TempFolder folder;
    write_atomic(folder / "macro.lib", inv8_macro_library());
    std::string timing = "lib/tt_025C_1v80/" + inv8 + ".lib";
    std::string line = one_line_error(change_report(folder, timing, folder / "macro.lib"));
    expect_named(line, {timing, folder / "macro.lib", "nothing to compare"});
    EXPECT_FALSE(fs::exists(folder / "change.md"));
}

TEST(InputRepair, NetlistReportNamesSwappedLibraries)
{
    TempFolder folder;
    auto report = [&](const std::string& plain, const std::string& extracted) {
        return run_unripple({"report", "netlists", "--plain", plain, "--extracted", extracted, "--build",
                             folder / "build", "--commit", "0000000", "-o", folder / "netlists.md"},
                            folder.path());
    };
    std::string line = one_line_error(report("lib/unripple_tt_extracted.lib", "lib/unripple_tt.lib"));
    expect_named(line, {"--plain lib/unripple_tt_extracted.lib", "extracted netlists", "--extracted lib/unripple_tt.lib",
                        "plain netlists", "other way round"});
    line = one_line_error(report("lib/unripple_tt.lib", "lib/unripple_tt.lib"));
    expect_named(line, {"--extracted lib/unripple_tt.lib", "plain netlists"});
    EXPECT_FALSE(fs::exists(folder / "netlists.md"));
}
