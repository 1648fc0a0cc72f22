#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/measure.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "spice/wrdata.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::snapshot;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string nand3 = "sky130_fd_sc_hd__nand3_2";

// build folder with earlier results
struct EarlierRun {
    TempFolder folder;
    std::string build = folder / "build";
    std::string cache = folder / "cache";

    EarlierRun()
    {
        for (const std::string& cell : {inv8, nand3}) {
            write_atomic(database_path(build, corner, "plain", cell), "earlier database of " + cell + "\n");
            write_atomic(status_path(build, corner, "plain", cell),
                         "{\"cell\": \"" + cell + "\", \"inputs_hash\": \"earlier\", \"status\": \"ok\"}\n");
        }
    }

    std::string cell_list(const std::string& text)
    {
        std::string path = folder / "cells.txt";
        write_atomic(path, text);
        return path;
    }

    CommandResult char_run(const std::string& cells, const std::vector<std::string>& extra = {},
                           const std::map<std::string, std::string>& environment = {})
    {
        std::vector<std::string> arguments = {"char", "--cells", cells, "--build", build, "--cache", cache, "-j", "1"};
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return unripple_test::run_unripple(arguments, folder.path(), environment);
    }
};

// refused before anything runs
void expect_refused(EarlierRun& earlier, const std::string& cells, const std::vector<std::string>& extra,
                    const std::map<std::string, std::string>& environment, const std::vector<std::string>& named)
{
    std::map<std::string, std::string> before = snapshot(earlier.build + "/char");
    CommandResult result = earlier.char_run(cells, extra, environment);
    EXPECT_NE(result.status, 0);
    std::vector<std::string> lines = text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    for (const std::string& word : named)
        EXPECT_NE(lines.front().find(word), std::string::npos) << "'" << word << "' not in: " << lines.front();
    EXPECT_EQ(snapshot(earlier.build + "/char"), before);
    EXPECT_FALSE(fs::exists(earlier.build + "/runs"));
    EXPECT_FALSE(fs::exists(earlier.cache));
}

// decks/ with one template altered
std::string broken_decks(const std::string& folder, const std::string& deck, const std::string& from,
                         const std::string& to)
{
    std::string decks = folder + "/decks";
    fs::create_directories(decks);
    for (const std::string name : {"dc", "tran", "ac"}) {
        std::string text = read_file(std::string(UNRIPPLE_SOURCE_DIR) + "/decks/" + name + ".sp");
        if (name == deck) {
            size_t at = text.find(from);
            if (at == std::string::npos)
                throw Error("decks/" + name + ".sp has no '" + from + "'");
            text.replace(at, from.size(), to);
        }
        write_atomic(decks + "/" + name + ".sp", text);
    }
    return decks;
}

nlohmann::json read_status(const std::string& build, const std::string& cell)
{
    return nlohmann::json::parse(read_file(status_path(build, corner, "plain", cell)));
}

}

TEST(CommandLine, UnknownCell)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(inv8 + "\nsky130_fd_sc_hd__inv_99\n");
    expect_refused(earlier, cells, {}, {}, {"sky130_fd_sc_hd__inv_99"});
    EXPECT_FALSE(file_exists(status_path(earlier.build, corner, "plain", "sky130_fd_sc_hd__inv_99")));
}

TEST(CommandLine, EmptyCellList)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list("# no cell yet\n\n");
    expect_refused(earlier, cells, {}, {}, {"empty", cells});
}

TEST(CommandLine, MissingCellList)
{
    EarlierRun earlier;
    std::string cells = earlier.folder / "absent.txt";
    expect_refused(earlier, cells, {}, {}, {cells});
}

TEST(CommandLine, CellOfAKitNotOnThisMachine)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(inv8 + "\nnokit__inv_1\n");
    expect_refused(earlier, cells, {}, {}, {"nokit__inv_1"});
}

TEST(CommandLine, UnknownCorner)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(inv8 + "\n");
    expect_refused(earlier, cells, {"--corner", "tt_099C_9v99"}, {}, {"tt_099C_9v99"});
    EXPECT_FALSE(fs::exists(earlier.build + "/char/tt_099C_9v99"));
}

TEST(CommandLine, GarbledCorner)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(inv8 + "\n");
    expect_refused(earlier, cells, {"--corner", "tt-025C-1.80V"}, {}, {"tt-025C-1.80V"});
}

TEST(CommandLine, EmptyPdkRoot)
{
    EarlierRun earlier;
    std::string root = earlier.folder / "pdk";
    fs::create_directories(root);
    std::string cells = earlier.cell_list(inv8 + "\n");
    expect_refused(earlier, cells, {}, {{"PDK_ROOT", root}}, {"missing kit", root});
}

TEST(CommandLine, KitWithoutModels)
{
    // kit cell library without models
    EarlierRun earlier;
    std::string kit_root = kit_for_cell(inv8).pdk_root;
    std::string root = earlier.folder / "pdk";
    fs::create_directories(root + "/sky130A");
    fs::create_directory_symlink(kit_root + "/sky130A/libs.ref", root + "/sky130A/libs.ref");
    std::string cells = earlier.cell_list(inv8 + "\n");
    expect_refused(earlier, cells, {}, {{"PDK_ROOT", root}}, {"missing kit file", "sky130.lib.spice"});
}

TEST(CommandLine, CellListedTwice)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(inv8 + "\n" + nand3 + "\n" + inv8 + "\n");
    expect_refused(earlier, cells, {}, {}, {"listed twice", inv8, cells});
}

TEST(CommandLine, LibCellListedTwice)
{
    EarlierRun earlier;
    std::string library = earlier.folder / "lib/unripple_tt.lib";
    write_atomic(library, "earlier library\n");
    std::string cells = earlier.cell_list(nand3 + "\n" + nand3 + "\n");
    std::map<std::string, std::string> before = snapshot(earlier.folder / "lib");
    CommandResult result =
        unripple_test::run_unripple({"lib", "--build", earlier.build, "--cells", cells, "-o", library},
                                    earlier.folder.path());
    EXPECT_NE(result.status, 0);
    std::vector<std::string> lines = text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    EXPECT_NE(lines.front().find("listed twice"), std::string::npos) << lines.front();
    EXPECT_EQ(snapshot(earlier.folder / "lib"), before);
}

// A made-up netlist stands in the kit for nand2_1, beside the kit's models, Liberty and LEF. Its
// output sits at 0.39 V when A is low and B high, which stops char before any transient.
TEST(CommandLine, OutputNeitherHighNorLowStopsChar)
{
    EarlierRun earlier;
    std::string kit_root = kit_for_cell(inv8).pdk_root;
    std::string root = earlier.folder / "pdk";
    std::string library = root + "/sky130A/libs.ref/sky130_fd_sc_hd";
    fs::create_directories(library + "/spice");
    fs::create_directory_symlink(kit_root + "/sky130A/libs.tech", root + "/sky130A/libs.tech");
    for (const auto& entry : fs::directory_iterator(kit_root + "/sky130A/libs.ref"))
        if (entry.path().filename() != "sky130_fd_sc_hd")
            fs::create_directory_symlink(entry.path(), root + "/sky130A/libs.ref/" + entry.path().filename().string());
    for (const std::string folder : {"lib", "lef"})
        fs::create_directory_symlink(kit_root + "/sky130A/libs.ref/sky130_fd_sc_hd/" + folder, library + "/" + folder);
    fs::copy_file("tests/cases/undefined_output.spice", library + "/spice/sky130_fd_sc_hd.spice");

    const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
    std::string cells = earlier.cell_list(nand2 + "\n");
    std::map<std::string, std::string> before = snapshot(earlier.build + "/char");
    CommandResult result = earlier.char_run(cells, {}, {{"PDK_ROOT", root}});
    EXPECT_EQ(result.status, 2) << result.err;
    std::vector<std::string> reasons;
    for (const std::string& line : text_lines(result.err))
        if (line.rfind("unripple: ", 0) == 0)
            reasons.push_back(line);
    ASSERT_EQ(reasons.size(), 1u) << result.err;
    for (const std::string& word : std::vector<std::string>{nand2, "output Y", "neither high nor low", "!A&B"})
        EXPECT_NE(reasons.front().find(word), std::string::npos) << "'" << word << "' not in: " << reasons.front();
    // the lock file stays, as after every char run
    std::map<std::string, std::string> after = snapshot(earlier.build + "/char");
    after.erase(earlier.build + "/char/" + corner + "/plain/.lock");
    EXPECT_EQ(after, before);
    EXPECT_FALSE(file_exists(status_path(earlier.build, corner, "plain", nand2)));
}

// The energy check on fa_1 stops after its dc run, before any transient, with one line that names
// the event, both for a point that loads SUM alone and for a Liberty that lacks COUT's group of one
// two-output event.
CommandResult fa_1_energy_check(EarlierRun& earlier, const std::string& library_text, const std::string& points_text)
{
    std::string library = earlier.folder / "fa_1.lib";
    std::string points = earlier.folder / "points.txt";
    write_atomic(library, library_text);
    write_atomic(points, points_text);
    return unripple_test::run_unripple({"check", "energy", "--cell", "sky130_fd_sc_hd__fa_1", "--lib", library,
                                        "--points", points, "--workdir", earlier.folder / "check", "--cache",
                                        earlier.cache, "-j", "1"},
                                       earlier.folder.path());
}

void expect_one_failure_line(const CommandResult& result, const std::vector<std::string>& named)
{
    EXPECT_EQ(result.status, 1) << result.err;
    std::vector<std::string> lines = text_lines(result.out);
    ASSERT_EQ(lines.size(), 1u) << result.out;
    EXPECT_EQ(lines.front().rfind("energy check failed: ", 0), 0u) << lines.front();
    for (const std::string& word : named)
        EXPECT_NE(lines.front().find(word), std::string::npos) << "'" << word << "' not in: " << lines.front();
}

TEST(CommandLine, EnergyCheckRefusesAPointThatLoadsOneOutput)
{
    EarlierRun earlier;
    std::string library = read_file("lib/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib");
    CommandResult result = fa_1_energy_check(earlier, library, "sky130_fd_sc_hd__fa_1  0.09  SUM=0.006\n");
    expect_one_failure_line(result, {"points.txt:1", "A rise !B&CIN", "switches COUT", "does not load"});
    EXPECT_EQ(result.err.find("points to simulate"), std::string::npos) << result.err;
}

TEST(CommandLine, EnergyCheckRefusesALibertyMissingOneGroupOfATwoOutputEvent)
{
    EarlierRun earlier;
    std::string library = read_file("lib/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib");

    // drop COUT's internal_power group for A with B high and CIN low
    std::string marker = "        related_pin : \"A\";\n        when : \"B&!CIN\";\n";
    size_t cout_pin = library.find("    pin (\"COUT\")");
    ASSERT_NE(cout_pin, std::string::npos);
    size_t at = library.find(marker, cout_pin);
    ASSERT_NE(at, std::string::npos);
    size_t begin = library.rfind("      internal_power () {\n", at);
    size_t end = library.find("\n      }\n", at) + std::string("\n      }\n").size();
    size_t sum_pin = library.find("    pin (\"SUM\")");
    ASSERT_GT(sum_pin, cout_pin);
    ASSERT_LT(end, sum_pin);
    library.erase(begin, end - begin);

    CommandResult result =
        fa_1_energy_check(earlier, library, "sky130_fd_sc_hd__fa_1  0.09  SUM=0.006  COUT=0.004\n");
    expect_one_failure_line(result, {"sky130_fd_sc_hd__fa_1 A rise B&!CIN", "pin COUT"});
    EXPECT_EQ(result.err.find("points to simulate"), std::string::npos) << result.err;
}

// one test and one cache for every breakage, so the dc deck runs once
TEST(CommandLine, BrokenTranDeckFailsTheCell)
{
    EarlierRun earlier;
    std::string cells = earlier.cell_list(nand3 + "\n");

    // good inv_8 from an earlier run
    nlohmann::json good = nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
    good["inputs_hash"] = unripple_test::kit_cell(inv8, corner, earlier.build).inputs_hash;
    write_atomic(database_path(earlier.build, corner, "plain", inv8), good.dump(1) + "\n");
    write_atomic(status_path(earlier.build, corner, "plain", inv8),
                 nlohmann::json({{"cell", inv8}, {"inputs_hash", good.at("inputs_hash")}, {"status", "ok"}}).dump(2));
    std::string earlier_database = read_file(database_path(earlier.build, corner, "plain", nand3));
    std::string earlier_inv8_status = read_file(status_path(earlier.build, corner, "plain", inv8));

    // a VPB source line that lost its closing brace stops ngspice, a header row of vector names
    // garbles the waveform file, and an ac deck that quits early leaves its values unprinted
    struct Breakage {
        std::string deck, from, to, reason;
    };
    std::vector<Breakage> breakages = {
        {"tran", "vvpb vpb 0 {vdd}", "vvpb vpb 0 {vdd", "ngspice failed"},
        {"tran", "set wr_singlescale", "set wr_singlescale\nset wr_vecnames", "garbled value"},
        {"ac", "set numdgt=10", "set numdgt=10\nquit", "compact parameters: ac deck of " + nand3 + " printed no"}};
    for (size_t i = 0; i < breakages.size(); ++i) {
        SCOPED_TRACE(breakages[i].reason);
        std::string decks = broken_decks(earlier.folder / ("broken" + std::to_string(i)), breakages[i].deck,
                                         breakages[i].from, breakages[i].to);
        CommandResult result = earlier.char_run(cells, {}, {{"UNRIPPLE_DECKS", decks}});
        EXPECT_EQ(result.status, 1) << result.err;

        int failure_lines = 0;
        for (const std::string& line : text_lines(result.err))
            if (line.find(" failed: ") != std::string::npos) {
                ++failure_lines;
                EXPECT_NE(line.find(nand3), std::string::npos) << line;
                EXPECT_NE(line.find(breakages[i].reason), std::string::npos) << line;
            }
        EXPECT_EQ(failure_lines, 1) << result.err;

        nlohmann::json status = read_status(earlier.build, nand3);
        EXPECT_EQ(status.at("status"), "failed");
        EXPECT_EQ(status.at("cell"), nand3);
        EXPECT_NE(status.at("reason").get<std::string>().find(breakages[i].reason), std::string::npos)
            << status.dump();
        EXPECT_EQ(read_file(database_path(earlier.build, corner, "plain", nand3)), earlier_database);
        EXPECT_EQ(read_file(status_path(earlier.build, corner, "plain", inv8)), earlier_inv8_status);
    }

    // lib after the failed runs
    std::string library = earlier.folder / "lib/unripple_tt.lib";
    CommandResult lib = unripple_test::run_unripple({"lib", "--build", earlier.build, "-o", library},
                                                    earlier.folder.path());
    EXPECT_EQ(lib.status, 0) << lib.err;
    EXPECT_NE(lib.out.find("lib: left out " + nand3 + ": its latest char run failed"), std::string::npos) << lib.out;
    EXPECT_NE(lib.out.find("1 cells written"), std::string::npos) << lib.out;
    std::string text = read_file(library);
    EXPECT_NE(text.find("cell (\"" + inv8 + "\")"), std::string::npos);
    EXPECT_EQ(text.find(nand3), std::string::npos);
}

namespace {

const std::vector<std::string> inverter_vectors = {"v(a)",    "v(y)",    "i(va)",  "i(vvpwr)",
                                                   "i(vvgnd)", "i(vvpb)", "i(vvnb)"};

// synthetic inverter edge in wrdata form
std::string inverter_text(const std::vector<std::string>& vectors)
{
    std::string text;
    for (int step = 0; step <= 100; ++step) {
        double t = step * 10e-12;
        double ramp = std::min(1.0, std::max(0.0, (step - 5) / 10.0));
        double fall = std::min(1.0, std::max(0.0, (step - 10) / 10.0));
        bool busy = step >= 8 && step <= 18;
        std::map<std::string, double> value = {{"v(a)", 1.8 * ramp},
                                               {"v(y)", 1.8 * (1 - fall)},
                                               {"i(va)", ramp > 0 && ramp < 1 ? -1e-4 : 0.0},
                                               {"i(vvpwr)", busy ? -1e-3 : -1e-12},
                                               {"i(vvgnd)", busy ? 1e-3 : 1e-12},
                                               {"i(vvpb)", 0.0},
                                               {"i(vvnb)", 0.0}};
        char number[32];
        std::snprintf(number, sizeof number, " %.9e", t);
        text += number;
        for (const std::string& name : vectors) {
            std::snprintf(number, sizeof number, " %.9e", value.at(name));
            text += number;
        }
        text += "\n";
    }
    return text;
}

PointSetup inverter_setup()
{
    PointSetup setup;
    setup.vdd = 1.8;
    setup.start = 50e-12;
    setup.ramp = 100e-12;
    setup.stop = 1000e-12;
    setup.input_column = "v(a)";
    setup.input_current = "i(va)";
    setup.input_edge = Edge::rise;
    setup.switching["v(y)"] = Edge::fall;
    setup.loads["v(y)"] = 1e-15;
    setup.supplies = {{"VPWR", "i(vvpwr)", 1.8}, {"VGND", "i(vvgnd)", 0}, {"VPB", "i(vvpb)", 1.8}, {"VNB", "i(vvnb)", 0}};
    return setup;
}

}

TEST(BrokenOutput, WholeFileIsMeasured)
{
    Waveforms waves = parse_wrdata(inverter_text(inverter_vectors), inverter_vectors, "inverter");
    PointResult result = measure_point(waves, inverter_setup(), Thresholds{});
    EXPECT_NEAR(result.delay.at("v(y)"), 50e-12, 1e-16);
    EXPECT_NEAR(result.slew.at("v(y)"), 60e-12, 1e-16);
    EXPECT_NEAR(result.window_end, 190e-12, 1e-16);
}

TEST(BrokenOutput, TruncatedFile)
{
    std::string text = inverter_text(inverter_vectors);
    TempFolder folder;

    // cut files
    std::string last_row = text.substr(text.rfind('\n', text.size() - 2) + 1);
    std::map<std::string, std::string> cuts = {{"cut_number.txt", text.substr(0, text.rfind('e') + 1)},
                                               {"cut_row.txt", text.substr(0, text.size() - last_row.size() / 2)},
                                               {"cut_time.txt", text.substr(0, text.size() - last_row.size() + 16)}};
    for (const auto& [name, cut] : cuts) {
        write_atomic(folder / name, cut);
        EXPECT_THROW(read_wrdata(folder / name, inverter_vectors), Error) << name;
    }

    // run ending short of its stop time, within and past wrdata's nine digits
    Waveforms short_run = parse_wrdata(text.substr(0, text.size() - last_row.size()), inverter_vectors, "short");
    PointSetup setup = inverter_setup();
    setup.stop = short_run.time.back() / (1 - 0.5e-6);
    EXPECT_NO_THROW(measure_point(short_run, setup, Thresholds{}));
    setup.stop = short_run.time.back() / (1 - 2e-6);
    EXPECT_THROW(measure_point(short_run, setup, Thresholds{}), Error);

    // two rows and one row
    std::string first_rows = text.substr(0, text.find('\n', text.find('\n') + 1) + 1);
    EXPECT_NO_THROW(parse_wrdata(first_rows, inverter_vectors, "two rows"));
    EXPECT_THROW(parse_wrdata(first_rows.substr(0, first_rows.find('\n') + 1), inverter_vectors, "one row"), Error);
    EXPECT_THROW(read_wrdata(folder / "absent.txt", inverter_vectors), Error);
}

TEST(BrokenOutput, GarbledValue)
{
    std::string text = inverter_text(inverter_vectors);
    for (const char* garbled : {"1.8e", "nan", "inf", "1,8", "--"}) {
        std::string changed = text;
        size_t row = changed.find('\n', changed.size() / 2) + 1;
        size_t word = changed.find(' ', row + 1) + 1;
        changed.replace(word, changed.find(' ', word) - word, garbled);
        EXPECT_THROW(parse_wrdata(changed, inverter_vectors, "garbled"), Error) << garbled;
    }
}

TEST(BrokenOutput, MissingColumn)
{
    std::vector<std::string> without_vpb = inverter_vectors;
    without_vpb.erase(std::find(without_vpb.begin(), without_vpb.end(), "i(vvpb)"));
    std::string text = inverter_text(without_vpb);

    // read with every name
    EXPECT_THROW(parse_wrdata(text, inverter_vectors, "short a column"), Error);

    // read as it stands
    Waveforms waves = parse_wrdata(text, without_vpb, "without vpb");
    try {
        measure_point(waves, inverter_setup(), Thresholds{});
        ADD_FAILURE() << "measured without the VPB current";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("i(vvpb)"), std::string::npos) << error.what();
    }

    // no output waveform
    std::vector<std::string> without_output = inverter_vectors;
    without_output.erase(std::find(without_output.begin(), without_output.end(), "v(y)"));
    EXPECT_THROW(measure_point(parse_wrdata(inverter_text(without_output), without_output, "without y"),
                               inverter_setup(), Thresholds{}),
                 Error);
}

TEST(CommandLine, ExtractWritesEachNetlistAndRefusesAnUnknownCell)
{
    unripple_test::TempFolder folder;
    write_atomic(folder / "cells.txt", inv8 + "\n");
    unripple_test::CommandResult good =
        unripple_test::run_unripple({"extract", "--cells", folder / "cells.txt", "--build", folder / "build"}, folder.path());
    ASSERT_EQ(good.status, 0) << good.err;
    EXPECT_NO_THROW(read_subckt(folder / ("build/netlists/extracted/" + inv8 + ".spice"), inv8));

    write_atomic(folder / "unknown.txt", "sky130_fd_sc_hd__inv_99\n");
    unripple_test::CommandResult unknown =
        unripple_test::run_unripple({"extract", "--cells", folder / "unknown.txt", "--build", folder / "other"}, folder.path());
    EXPECT_EQ(unknown.status, 2);
    EXPECT_EQ(unripple_test::text_lines(unknown.err).size(), 1u) << unknown.err;
    EXPECT_FALSE(std::filesystem::exists(folder / "other/netlists/extracted"));
}
