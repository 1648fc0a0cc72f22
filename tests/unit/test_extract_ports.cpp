#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "spice/extract.h"
#include "spice/netlist.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <tuple>
#include <vector>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::shell_quote;

namespace fs = std::filesystem;

namespace {

const std::string nand2 = "sky130_fd_sc_hd__nand2_1";

// the kit's nand2_1 with its .subckt line rewritten
std::string kit_nand2_with_ports(const std::string& ports)
{
    std::string text = read_subckt(kit_for_cell(nand2).netlist(), nand2).text;
    std::string first = text.substr(0, text.find('\n'));
    EXPECT_EQ(first, ".subckt " + nand2 + " A B VGND VNB VPB VPWR Y");
    return ".subckt " + nand2 + " " + ports + text.substr(text.find('\n'));
}

// a stand-in for Magic that writes the given netlist as its extraction of nand2_1
std::string fake_magic(const TempFolder& folder, const std::string& netlist)
{
    write_atomic(folder / "extraction.spice", netlist);
    std::string path = folder / "magic";
    write_atomic(path, "#!/bin/sh\ncp " + shell_quote(folder / "extraction.spice") + " " + nand2 + ".spice\n");
    fs::permissions(path, fs::perms::owner_all);
    return path;
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}

TEST(ExtractPorts, NetlistWithoutAnInputOrWithAnExtraPortIsRefused)
{
    const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"A VGND VNB VPB VPWR Y", "has no B port", "B dropped"},
        {"A B VGND VNB VPB VPWR Y a_113_47#", "has a port a_113_47#", "the stack node as a port"}};
    for (const auto& [ports, message, name] : cases) {
        SCOPED_TRACE(name);
        TempFolder folder;
        ExtractOptions options;
        options.magic = fake_magic(folder, kit_nand2_with_ports(ports));
        options.run_folder = folder / "run";
        std::string out = folder / "out";

        // the netlist alone is read without complaint
        EXPECT_NO_THROW(parse_subckt(kit_nand2_with_ports(ports), nand2, "the test"));

        std::string error = error_of([&] { extract_cells(kit_for_cell(nand2), {nand2}, out, options); });
        EXPECT_NE(error.find(message), std::string::npos) << error;
        EXPECT_NE(error.find(nand2), std::string::npos) << error;
        EXPECT_EQ(error.find('\n'), std::string::npos) << error;
        EXPECT_FALSE(fs::exists(out));
    }
}

TEST(ExtractPorts, CommandsRefuseANetlistWithoutAnInputBeforeAnyRun)
{
    TempFolder folder;
    std::string short_netlist = kit_nand2_with_ports("A VGND VNB VPB VPWR Y");
    std::map<std::string, std::string> environment = {{"UNRIPPLE_MAGIC", fake_magic(folder, short_netlist)}};
    write_atomic(folder / "cells.txt", nand2 + "\n");
    std::string build = folder / "build";

    CommandResult extract =
        unripple_test::run_unripple({"extract", "--cells", folder / "cells.txt", "--build", build}, folder.path(), environment);
    std::string line = unripple_test::one_line_error(extract);
    EXPECT_NE(line.find(nand2), std::string::npos) << line;
    EXPECT_NE(line.find("has no B port"), std::string::npos) << line;
    EXPECT_EQ(extract.out, "");
    EXPECT_FALSE(fs::exists(build + "/netlists"));

    // char stops before its first ngspice run and writes no status
    CommandResult characterise = unripple_test::run_unripple(
        {"char", "--cells", folder / "cells.txt", "--build", build, "--netlist", "extracted", "--cache", folder / "cache"},
        folder.path(), environment);
    std::string char_line = unripple_test::one_line_error(characterise);
    EXPECT_NE(char_line.find(nand2), std::string::npos) << char_line;
    EXPECT_NE(char_line.find("has no B port"), std::string::npos) << char_line;
    EXPECT_FALSE(fs::exists(build + "/netlists"));
    EXPECT_FALSE(fs::exists(build + "/char"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
    for (const auto& entry : fs::directory_iterator(build + "/runs"))
        EXPECT_EQ(entry.path().filename().string().rfind("extract.", 0), 0u) << entry.path();

    // the energy check takes the netlist as a file and stops in the same way
    write_atomic(folder / "short.spice", short_netlist);
    write_atomic(folder / "points.txt", nand2 + " 0.09 0.006\n");
    CommandResult energy = unripple_test::run_unripple(
        {"check", "energy", "--cell", nand2, "--lib", "lib/unripple_tt.lib", "--points", folder / "points.txt",
         "--netlist-file", folder / "short.spice", "--workdir", folder / "work", "--cache", folder / "cache"},
        folder.path());
    std::string energy_line = unripple_test::one_line_error(energy);
    EXPECT_NE(energy_line.find(nand2 + " in " + folder / "short.spice" + " has no B port"), std::string::npos)
        << energy_line;
    EXPECT_FALSE(fs::exists(folder / "work/runs"));

    // and so does the ring check, before OpenSTA, Icarus or ngspice runs
    CommandResult ring = unripple_test::run_unripple(
        {"ro", "--cell", nand2, "--stages", "3", "--lib", "lib/unripple_tt.lib", "--build", build}, folder.path());
    ASSERT_EQ(ring.status, 0) << ring.err;
    write_atomic(folder / "header.spice", "* models\n");
    CommandResult ring_check = unripple_test::run_unripple(
        {"check", "ro3_nand2", "--build", build, "--header", folder / "header.spice", "--netlist-file",
         folder / "short.spice", "--workdir", folder / "ring_run"},
        folder.path());
    std::string ring_line = unripple_test::one_line_error(ring_check);
    EXPECT_NE(ring_line.find("has no B port"), std::string::npos) << ring_line;
    EXPECT_FALSE(fs::exists(build + "/ro/ro3_nand2/check.json"));
}

// the same check of the name as char makes, before Magic starts
TEST(ExtractPorts, UnknownCellIsNamedAsCharNamesIt)
{
    TempFolder folder;
    write_atomic(folder / "cells.txt", "sky130_fd_sc_hd__nand2_99\n");
    std::map<std::string, std::string> environment = {{"UNRIPPLE_MAGIC", folder / "no_magic"}};
    CommandResult characterise = unripple_test::run_unripple(
        {"char", "--cells", folder / "cells.txt", "--build", folder / "plain", "--netlist", "plain"}, folder.path());
    CommandResult extract = unripple_test::run_unripple(
        {"extract", "--cells", folder / "cells.txt", "--build", folder / "extracted"}, folder.path(), environment);
    std::string line = unripple_test::one_line_error(characterise);
    EXPECT_NE(line.find("cell 'sky130_fd_sc_hd__nand2_99' is not in library"), std::string::npos) << line;
    EXPECT_EQ(unripple_test::one_line_error(extract), line);
    EXPECT_FALSE(fs::exists(folder / "extracted"));
}
