#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "spice/cache.h"
#include "spice/extract.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "spice/pool.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <unistd.h>

using namespace unripple;
using unripple_test::TempFolder;

namespace fs = std::filesystem;

namespace {

const std::string nand3_2 = "sky130_fd_sc_hd__nand3_2";
const std::string fixture = std::string(UNRIPPLE_SOURCE_DIR) + "/tests/fixtures/sky130_fd_sc_hd__nand3_2.extracted.spice";

void expect_one_line_naming(const std::function<void()>& action, const std::vector<std::string>& names)
{
    try {
        action();
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        for (const std::string& name : names)
            EXPECT_NE(message.find(name), std::string::npos) << name << " is not in: " << message;
    }
}

// a stand-in for Magic: a shell script with the given body
std::string fake_magic(const TempFolder& folder, const std::string& name, const std::string& body)
{
    std::string path = folder / name;
    write_atomic(path, "#!/bin/sh\n" + body);
    fs::permissions(path, fs::perms::owner_all);
    return path;
}

// the fixture with one port taken off its .subckt line
std::string without_port(const std::string& text, const std::string& port)
{
    std::string result;
    for (const std::string& line : split_lines(text)) {
        std::vector<std::string> words = split_words(line);
        if (!words.empty() && lower(words[0]) == ".subckt") {
            std::string kept;
            for (const std::string& word : words)
                if (word != port)
                    kept += (kept.empty() ? "" : " ") + word;
            result += kept + "\n";
        } else {
            result += line + "\n";
        }
    }
    return result;
}

// path, size and modification time of every file under a folder
std::map<std::string, std::pair<uintmax_t, long long>> listing(const std::string& folder)
{
    std::map<std::string, std::pair<uintmax_t, long long>> files;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files[entry.path().string()] = {entry.file_size(),
                                            (long long)entry.last_write_time().time_since_epoch().count()};
    return files;
}

std::set<std::string> magic_leftovers(const std::string& folder)
{
    std::set<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".ext" || entry.path().extension() == ".spice")
            names.insert(entry.path().filename().string());
    return names;
}

}

TEST(Extract, MagicPortOrderIsConnectedByName)
{
    std::string text = read_file(fixture);
    EXPECT_EQ(text.rfind("* NGSPICE file created from " + nand3_2 + ".ext", 0), 0u);
    Subckt extracted = parse_subckt(text, nand3_2, fixture);
    Subckt kit = read_subckt(kit_for_cell(nand3_2).netlist(), nand3_2);

    // same ports, every one in another place
    EXPECT_EQ(kit.ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(extracted.ports, (std::vector<std::string>{"VNB", "VPB", "VGND", "VPWR", "C", "A", "Y", "B"}));
    for (size_t i = 0; i < kit.ports.size(); ++i)
        EXPECT_NE(kit.ports[i], extracted.ports[i]);
    EXPECT_EQ(extracted.inputs, kit.inputs);
    EXPECT_EQ(extracted.outputs, kit.outputs);
    EXPECT_EQ(extracted.inputs, (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(extracted.outputs, std::vector<std::string>{"Y"});

    EXPECT_EQ(instance_line(extracted, "xdut"), "xdut vnb vpb vgnd vpwr c a y b " + nand3_2);

    // the transient deck drives and loads each node under the name of its own port
    CellSetup setup;
    setup.cell = nand3_2;
    setup.corner = parse_corner("tt_025C_1v80");
    setup.subckt = extracted;
    setup.netlist_path = fixture;
    setup.models = "* no models";
    std::string deck = transient_deck(setup, "", false);
    std::vector<std::string> instance;
    std::set<std::string> device_lines;
    for (const std::string& line : split_lines(deck)) {
        std::vector<std::string> words = split_words(line);
        if (words.empty())
            continue;
        if (words[0] == "xdut") {
            EXPECT_TRUE(instance.empty()) << "two instance lines";
            instance = words;
        }
        if (words.size() >= 3)
            device_lines.insert(words[0] + " " + words[1] + " " + words[2]);
    }
    EXPECT_NE(deck.find(".include \"" + fs::absolute(fixture).string() + "\""), std::string::npos);
    ASSERT_EQ(instance.size(), extracted.ports.size() + 2);
    EXPECT_EQ(instance.back(), nand3_2);
    for (size_t i = 0; i < extracted.ports.size(); ++i) {
        const std::string& port = extracted.ports[i];
        std::string node = instance[i + 1];
        EXPECT_EQ(node, lower(port)) << "port " << port;
        std::string source = port == "Y" ? "cl_y " + node + " 0" : "v" + lower(port) + " " + node + " 0";
        EXPECT_TRUE(device_lines.count(source)) << "no '" << source << "' for port " << port;
    }
}

TEST(Extract, MissingPgPortFailsWithOneLine)
{
    std::string text = read_file(fixture);
    for (const char* pin : pg_pins) {
        SCOPED_TRACE(pin);
        std::string short_text = without_port(text, pin);
        ASSERT_NE(short_text, text);
        expect_one_line_naming([&] { parse_subckt(short_text, nand3_2, "short.spice"); }, {pin, nand3_2});
    }

    // the same netlist from Magic is refused and nothing is written
    TempFolder folder;
    write_atomic(folder / "short.spice", without_port(text, "VPB"));
    ExtractOptions options;
    options.magic = fake_magic(folder, "magic", "cp " + unripple_test::shell_quote(folder / "short.spice") + " " +
                                                    nand3_2 + ".spice\n");
    options.run_folder = folder / "run";
    std::string out = folder / "out";
    expect_one_line_naming([&] { extract_cells(kit_for_cell(nand3_2), {nand3_2}, out, options); },
                           {"VPB", nand3_2});
    EXPECT_FALSE(fs::exists(out));
}

TEST(Extract, MagicRunWithoutNetlistFails)
{
    TempFolder folder;
    Kit kit = kit_for_cell(nand3_2);
    std::string out = folder / "out";
    ExtractOptions options;
    options.run_folder = folder / "run";

    options.magic = fake_magic(folder, "silent_magic", "exit 0\n");
    expect_one_line_naming([&] { extract_cells(kit, {nand3_2}, out, options); }, {nand3_2});
    EXPECT_FALSE(fs::exists(out));

    options.magic = fake_magic(folder, "failing_magic", "cp " + unripple_test::shell_quote(fixture) + " " +
                                                            nand3_2 + ".spice\nexit 1\n");
    expect_one_line_naming([&] { extract_cells(kit, {nand3_2}, out, options); }, {nand3_2, "exit 1"});
    EXPECT_FALSE(fs::exists(out));

    // the first cell's netlist is good, the second is missing, and neither is written
    options.magic = fake_magic(folder, "partial_magic", "cp " + unripple_test::shell_quote(fixture) + " " +
                                                            nand3_2 + ".spice\n");
    expect_one_line_naming([&] { extract_cells(kit, {nand3_2, "sky130_fd_sc_hd__inv_8"}, out, options); },
                           {"sky130_fd_sc_hd__inv_8"});
    EXPECT_FALSE(fs::exists(out));

    // the same script with the second cell left out passes
    EXPECT_NO_THROW(extract_cells(kit, {nand3_2}, out, options));
    EXPECT_EQ(read_file(out + "/" + nand3_2 + ".spice"), canonical_extraction(read_file(fixture)));
    EXPECT_FALSE(fs::exists(options.run_folder));
}

TEST(Extract, MagicGivenByRelativePathRunsFromTheCallersFolder)
{
    TempFolder folder;
    std::string script = fake_magic(folder, "magic", "cp " + unripple_test::shell_quote(fixture) + " " +
                                                         nand3_2 + ".spice\n");
    ExtractOptions options;
    options.magic = fs::relative(script, fs::current_path()).string();
    ASSERT_NE(options.magic.find('/'), std::string::npos);

    // deep enough that the same relative path read from the run folder leads nowhere
    options.run_folder = folder / "a/b/c/d/e/f/g/h/run";
    ASSERT_FALSE(fs::exists(fs::path(options.run_folder) / options.magic));
    std::string out = folder / "out";
    EXPECT_NO_THROW(extract_cells(kit_for_cell(nand3_2), {nand3_2}, out, options));
    EXPECT_TRUE(file_exists(out + "/" + nand3_2 + ".spice"));
}

TEST(Extract, ZeroCapacitorIsReadAndSimulated)
{
    std::string text = read_file(fixture);
    ASSERT_NE(text.find("\nC12 C a_27_47# 0\n"), std::string::npos);
    EXPECT_NO_THROW(parse_subckt(text, nand3_2, fixture));

    // 1.2 V over 1k and 3k, with Magic's zero capacitor across the 3k
    TempFolder folder;
    write_atomic(folder / "zero.sp", "* zero-valued capacitor in a dc deck\n"
                                     ".subckt divider A C\n"
                                     "R1 A a_27_47# 1k\n"
                                     "R2 a_27_47# C 3k\n"
                                     "C12 C a_27_47# 0\n"
                                     ".ends\n"
                                     "vtop top 0 1.2\n"
                                     "x1 top 0 divider\n"
                                     ".control\n"
                                     "op\n"
                                     "let middle = v(x1.a_27_47#)\n"
                                     "print middle\n"
                                     "quit\n"
                                     ".endc\n"
                                     ".end\n");
    ASSERT_NO_THROW(run_ngspice(folder.path(), "zero.sp", SpiceOptions{}));
    std::string log = read_file(folder / "zero.log");
    std::map<std::string, double> values = unripple_test::measurements(log);
    ASSERT_TRUE(values.count("middle")) << log;
    EXPECT_NEAR(values["middle"], 0.9, 1e-9);
    EXPECT_EQ(lower(log).find("warning"), std::string::npos) << log;
}

TEST(Extract, KitFoldersAreUnchangedByAnExtraction)
{
    Kit kit = kit_for_cell(nand3_2);
    std::vector<std::string> kit_folders = {kit.pdk_root + "/" + kit.pdk + "/libs.ref/" + kit.library,
                                            kit.pdk_root + "/" + kit.pdk + "/libs.tech/magic"};
    std::vector<std::map<std::string, std::pair<uintmax_t, long long>>> before;
    for (const std::string& kit_folder : kit_folders) {
        before.push_back(listing(kit_folder));
        EXPECT_FALSE(before.back().empty()) << kit_folder;
    }
    std::string here = fs::current_path().string();
    std::set<std::string> here_before = magic_leftovers(here);

    TempFolder folder;
    std::vector<std::string> cells = {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__fa_1"};
    ExtractOptions options;
    options.run_folder = folder / "run";
    extract_cells(kit, cells, folder / "out", options);

    for (size_t k = 0; k < kit_folders.size(); ++k)
        EXPECT_EQ(listing(kit_folders[k]), before[k]) << kit_folders[k];
    EXPECT_EQ(magic_leftovers(here), here_before);
    EXPECT_TRUE(magic_leftovers(here).empty());

    // the two netlists are all that is left of the run
    std::set<std::string> left;
    for (const auto& entry : fs::recursive_directory_iterator(folder.path()))
        left.insert(fs::relative(entry.path(), folder.path()).string());
    EXPECT_EQ(left, (std::set<std::string>{"out", "out/sky130_fd_sc_hd__inv_8.spice", "out/sky130_fd_sc_hd__fa_1.spice"}));
    for (const std::string& cell : cells)
        EXPECT_NO_THROW(read_subckt(folder / ("out/" + cell + ".spice"), cell));
}

// Every cell of one netlist kind sits in one deck, each on its own input sources, and every input
// vector is an operating point, so that the device models load once a kind.
std::string truth_table_deck(const std::vector<CellSetup>& setups, const std::string& output_file)
{
    std::string text = "* truth tables of every cell\n" + setups.front().models + "\n";
    for (const CellSetup& setup : setups)
        text += ".include \"" + setup.netlist_path + "\"\n";
    text += "vvpwr vpwr 0 {vdd}\nvvgnd vgnd 0 0\nvvpb vpb 0 {vdd}\nvvnb vnb 0 0\n";
    for (size_t c = 0; c < setups.size(); ++c) {
        const Subckt& cell = setups[c].subckt;
        std::string line = "x" + std::to_string(c);
        for (const std::string& port : cell.ports)
            line += is_pg_pin(port) ? " " + lower(port) : " c" + std::to_string(c) + "_" + lower(port);
        text += line + " " + cell.name + "\n";
        for (const std::string& pin : cell.inputs)
            text += "v" + std::to_string(c) + "_" + lower(pin) + " c" + std::to_string(c) + "_" + lower(pin) + " 0 0\n";
    }
    text += ".control\nset num_threads=1\n";
    for (int row = 0; row < 16; ++row) {
        for (size_t c = 0; c < setups.size(); ++c) {
            const Subckt& cell = setups[c].subckt;
            for (size_t k = 0; k < cell.inputs.size(); ++k) {
                int rows = 1 << cell.inputs.size();
                int value = ((row % rows) >> k) & 1;
                text += "alter v" + std::to_string(c) + "_" + lower(cell.inputs[k]) + " dc=" +
                        format_number(value * setups[c].corner.vdd) + "\n";
            }
        }
        text += "op\n";
        for (size_t c = 0; c < setups.size(); ++c)
            for (const std::string& pin : setups[c].subckt.outputs)
                text += "echo \"" + std::to_string(row) + " " + std::to_string(c) + " " + pin + " $&v(c" +
                        std::to_string(c) + "_" + lower(pin) + ")\" >> " + output_file + "\n";
    }
    return text + "quit\n.endc\n.end\n";
}

// row, cell and output to a logic level, or -1 between the rails' tenths
std::map<std::string, int> truth_table_levels(const std::string& file, double vdd)
{
    std::map<std::string, int> levels;
    for (const std::string& line : split_lines(read_file(file))) {
        std::vector<std::string> words = split_words(line);
        if (words.size() != 4)
            continue;
        double volts = std::stod(words[3]);
        levels[words[0] + " " + words[1] + " " + words[2]] = volts > 0.9 * vdd ? 1 : volts < 0.1 * vdd ? 0 : -1;
    }
    return levels;
}

TEST(Extract, PlainAndExtractedTruthTablesAgree)
{
    std::vector<std::string> cells = read_cell_list(std::string(UNRIPPLE_SOURCE_DIR) + "/lib/cells.txt");
    ASSERT_EQ(cells.size(), 8u);
    TempFolder folder;
    std::string build = folder / "build";
    prepare_netlists(cells, build, "extracted");
    EXPECT_FALSE(fs::exists(build + "/runs/extract." + std::to_string(::getpid())));

    Corner corner = parse_corner("tt_025C_1v80");
    Kit kit = kit_for_cell(cells.front());
    LibGroup library = parse_liberty_file_cells(kit.liberty(corner.name), std::set<std::string>(cells.begin(), cells.end()));
    LibertyHeader header = read_header(library);
    std::map<std::string, std::vector<CellSetup>> setups;
    for (const char* kind : {"plain", "extracted"})
        for (const std::string& cell : cells)
            setups[kind].push_back(cell_inputs(cell, corner, header, library, build, kind).setup);

    // one deck a kind, both on their own worker
    std::vector<std::function<void(int)>> jobs;
    for (const char* kind : {"plain", "extracted"})
        jobs.push_back([&, kind](int) {
            std::string deck_folder = folder / kind;
            fs::create_directories(deck_folder);
            write_atomic(deck_folder + "/truth.sp", truth_table_deck(setups.at(kind), "levels.txt"));
            run_ngspice(deck_folder, "truth.sp", {});
        });
    for (const std::string& failure : run_pool(jobs, 2))
        ADD_FAILURE() << failure;
    std::map<std::string, int> plain = truth_table_levels(folder / "plain/levels.txt", corner.vdd);
    std::map<std::string, int> extracted = truth_table_levels(folder / "extracted/levels.txt", corner.vdd);

    size_t outputs = 0;
    for (const CellSetup& setup : setups.at("plain"))
        outputs += setup.subckt.outputs.size();
    ASSERT_EQ(plain.size(), 16 * outputs);
    EXPECT_EQ(extracted, plain);
    for (const auto& [where, level] : extracted)
        EXPECT_NE(level, -1) << "row, cell and output " << where << " is between the rails";
    for (size_t c = 0; c < cells.size(); ++c) {
        EXPECT_EQ(setups.at("extracted")[c].subckt.inputs, setups.at("plain")[c].subckt.inputs) << cells[c];
        EXPECT_EQ(setups.at("extracted")[c].subckt.outputs, setups.at("plain")[c].subckt.outputs) << cells[c];
        EXPECT_NE(setups.at("extracted")[c].netlist_digest, setups.at("plain")[c].netlist_digest) << cells[c];
    }

    // by hand: nand3_2 is low only with A, B and C high, inv_8 inverts A
    auto column = [&](const std::string& cell, const std::string& output) {
        size_t c = std::find(cells.begin(), cells.end(), cell) - cells.begin();
        std::vector<int> values;
        for (int row = 0; row < 8; ++row)
            values.push_back(extracted.at(std::to_string(row) + " " + std::to_string(c) + " " + output));
        return values;
    };
    EXPECT_EQ(column(nand3_2, "Y"), (std::vector<int>{1, 1, 1, 1, 1, 1, 1, 0}));
    EXPECT_EQ(column("sky130_fd_sc_hd__inv_8", "Y"), (std::vector<int>{1, 0, 1, 0, 1, 0, 1, 0}));
}

TEST(Extract, UnknownNetlistKindIsRefusedWithOneLine)
{
    EXPECT_NO_THROW(check_netlist_kind("plain"));
    EXPECT_NO_THROW(check_netlist_kind("extracted"));
    for (const std::string kind : {"parasitic", "Extracted", ""}) {
        SCOPED_TRACE("'" + kind + "'");
        expect_one_line_naming([&] { check_netlist_kind(kind); }, {"'" + kind + "'"});
    }

    TempFolder folder;
    expect_one_line_naming([&] { prepare_netlists({nand3_2}, folder / "build", "parasitic"); }, {"parasitic"});
    EXPECT_FALSE(fs::exists(folder / "build"));
}

// Magic writes the same layout's capacitors in another order from run to run
TEST(Extract, CapacitorOrderOfMagicDoesNotChangeTheNetlist)
{
    std::string text = read_file(fixture);
    std::vector<std::string> lines = split_lines(text);
    auto capacitor = [](const std::string& line) { return !line.empty() && line[0] == 'C'; };
    std::vector<std::string> devices, capacitors;
    for (const std::string& line : lines)
        (capacitor(line) ? capacitors : devices).push_back(line);
    ASSERT_EQ(capacitors.size(), 44u);

    // the capacitors reversed, renumbered and one pair of nodes swapped, in the same lines
    std::string shuffled;
    size_t n = 0;
    for (const std::string& line : lines) {
        if (!capacitor(line)) {
            shuffled += line + "\n";
            continue;
        }
        std::vector<std::string> words = split_words(capacitors[capacitors.size() - 1 - n]);
        if (n == 3)
            std::swap(words[1], words[2]);
        shuffled += "C" + std::to_string(n) + " " + words[1] + " " + words[2] + " " + words[3] + "\n";
        ++n;
    }
    ASSERT_NE(shuffled, text);

    std::string canonical = canonical_extraction(text);
    EXPECT_EQ(canonical_extraction(shuffled), canonical);
    EXPECT_EQ(canonical_extraction(canonical), canonical);

    // devices and their order are kept, and every capacitor value is still there
    std::vector<std::string> kept_devices, values, original_values;
    for (const std::string& line : split_lines(canonical)) {
        if (capacitor(line))
            values.push_back(split_words(line)[3]);
        else
            kept_devices.push_back(line);
    }
    for (const std::string& line : capacitors)
        original_values.push_back(split_words(line)[3]);
    std::sort(values.begin(), values.end());
    std::sort(original_values.begin(), original_values.end());
    EXPECT_EQ(kept_devices, devices);
    EXPECT_EQ(values, original_values);
    EXPECT_NO_THROW(parse_subckt(canonical, nand3_2, "the canonical fixture"));

    // a capacitor line that is not two nodes and a value is refused
    EXPECT_THROW(canonical_extraction(".subckt x A VPWR\nC0 A VPWR\n.ends\n"), Error);
    EXPECT_THROW(canonical_extraction(".subckt x A VPWR\nC0 A VPWR 1f\n+ 2f\n.ends\n"), Error);
}
