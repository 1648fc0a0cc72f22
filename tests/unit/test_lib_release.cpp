#include "sim_test_support.h"

#include "char/characterise.h"
#include "common/files.h"
#include "kit/kit.h"
#include "views/charge_file.h"
#include "views/liberty_writer.h"
#include "views/library.h"
#include "views/library_check.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::one_line_error;
using unripple_test::shell_quote;
using unripple_test::snapshot;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string xnor2 = "sky130_fd_sc_hd__xnor2_1";

std::string current_hash(const std::string& build, const std::string& cell)
{
    return unripple_test::kit_cell(cell, corner, build).inputs_hash;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

int line_at(const std::string& text, size_t position)
{
    return 1 + int(std::count(text.begin(), text.begin() + long(position), '\n'));
}

void write_fresh(const std::string& build, const std::string& cell = inv8)
{
    unripple_test::write_fixture_database(build, cell, corner);
}

std::string cell_list(const std::string& path, const std::vector<std::string>& cells)
{
    std::string text;
    for (const std::string& cell : cells)
        text += cell + "\n";
    write_atomic(path, text);
    return path;
}

// A fresh inv_8 database, and a committed library whose nand2_1 files are inv_8's fresh files
// under nand2_1's name, carrying nand2_1's own inputs hash. The release output holds an earlier lib.
struct Release {
    TempFolder folder;
    std::string build = folder / "build";
    std::string committed = folder / "committed/unripple_tt.lib";
    std::string nand2_file = folder / ("committed/" + corner + "/" + nand2 + ".lib");
    std::string nand2_charge_file = folder / ("committed/" + corner + "/" + nand2 + charge_file_suffix);
    std::string output = folder / "release/unripple_tt.lib";
    std::string nand2_text, nand2_charge;

    Release()
    {
        write_fresh(build);
        LibOptions fresh;
        fresh.build = build;
        fresh.output = folder / "fresh/unripple_tt.lib";
        write_library(fresh);
        auto as_nand2 = [&](std::string text) {
            text = replaced(text, current_hash(build, inv8), current_hash(build, nand2));
            return replaced(text, inv8, nand2);
        };
        nand2_text = as_nand2(read_file(folder / ("fresh/" + corner + "/" + inv8 + ".lib")));
        nand2_charge = as_nand2(read_file(folder / ("fresh/" + corner + "/" + inv8 + charge_file_suffix)));
        write_atomic(committed, "committed merge, never read\n");
        write_atomic(nand2_file, nand2_text);
        write_atomic(nand2_charge_file, nand2_charge);

        write_atomic(output, "earlier merged library\n");
        for (const std::string& cell : {inv8, nand2}) {
            std::string stem = folder / ("release/" + corner + "/" + cell);
            write_atomic(stem + ".lib", "earlier figures of " + cell + "\n");
            write_atomic(stem + charge_file_suffix, "earlier charges of " + cell + "\n");
        }
    }

    LibOptions options() const
    {
        LibOptions options;
        options.build = build;
        options.output = output;
        options.cells = {inv8};
        options.release = {inv8, nand2};
        options.committed = committed;
        return options;
    }

    std::map<std::string, std::string> outputs() const
    {
        std::map<std::string, std::string> files = snapshot(folder / "release");
        files.merge(snapshot(build + "/lib"));
        files.merge(snapshot(build + "/verilog"));
        return files;
    }

    // the one-line message of a release that must fail, with the earlier files kept
    std::string refused(const std::string& committed_text)
    {
        write_atomic(nand2_file, committed_text);
        return refused();
    }

    std::string refused()
    {
        std::map<std::string, std::string> before = outputs();
        std::string message;
        try {
            write_library(options());
            ADD_FAILURE() << "the release was written";
        } catch (const Error& error) {
            message = error.what();
        }
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        EXPECT_EQ(outputs(), before);
        return message;
    }
};

// a per-cell text with the first value of an attribute after a marker replaced, and where it stands
struct Edit {
    std::string text, location;
};

Edit edit_after(const std::string& text, const std::string& path, const std::string& marker, const std::string& value,
                size_t cut = std::string::npos)
{
    size_t at = text.find(marker);
    EXPECT_NE(at, std::string::npos) << marker;
    if (at == std::string::npos)
        return {text, ""};
    size_t start = at + marker.size();
    size_t end = cut == std::string::npos ? text.find_first_of(",;\")", start) : start + cut;
    std::string edited = text.substr(0, start) + value + text.substr(end);
    return {edited, path + ":" + std::to_string(line_at(text, start)) + ":"};
}

// the message of each edit, which must start at the edited line and go on with then
std::vector<std::string> refused_at(Release& release, const std::vector<Edit>& edits, const std::string& then = "")
{
    std::vector<std::string> messages;
    for (const Edit& edit : edits) {
        messages.push_back(release.refused(edit.text));
        EXPECT_EQ(messages.back().rfind(edit.location + then, 0), 0u) << messages.back();
    }
    return messages;
}

// the kit's sky130A with a copy of the cell library's SPICE that a test may edit; every other
// folder is a link into the installed kit, which is never written
std::string kit_copy(const std::string& root)
{
    std::string installed = kit_for_cell(inv8).pdk_root;
    std::string library = root + "/sky130A/libs.ref/sky130_fd_sc_hd";
    fs::create_directories(library + "/spice");
    fs::create_directory_symlink(installed + "/sky130A/libs.tech", root + "/sky130A/libs.tech");
    for (const auto& entry : fs::directory_iterator(installed + "/sky130A/libs.ref"))
        if (entry.path().filename() != "sky130_fd_sc_hd")
            fs::create_directory_symlink(entry.path(), root + "/sky130A/libs.ref/" + entry.path().filename().string());
    for (const std::string kind : {"lib", "lef"})
        fs::create_directory_symlink(installed + "/sky130A/libs.ref/sky130_fd_sc_hd/" + kind, library + "/" + kind);
    std::string spice = library + "/spice/sky130_fd_sc_hd.spice";
    fs::copy_file(installed + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", spice);
    return spice;
}

// PDK_ROOT for the life of the object
class PdkRoot {
public:
    explicit PdkRoot(const std::string& root)
    {
        if (const char* value = std::getenv("PDK_ROOT")) {
            earlier_ = value;
            had_ = true;
        }
        setenv("PDK_ROOT", root.c_str(), 1);
    }
    ~PdkRoot()
    {
        if (had_)
            setenv("PDK_ROOT", earlier_.c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    std::string earlier_;
    bool had_ = false;
};

}

TEST(LibRelease, CommittedFileOfItsOwnCellIsMerged)
{
    Release release;
    LibOutcome outcome = write_library(release.options());
    EXPECT_EQ(outcome.written, std::vector<std::string>{inv8});
    EXPECT_EQ(outcome.kept, std::vector<std::string>{nand2});
    EXPECT_EQ(outcome.library_cells, 2u);
    EXPECT_EQ(read_file(release.folder / ("release/" + corner + "/" + nand2 + ".lib")), release.nand2_text);
    LibGroup merged = read_written_library(read_file(release.output), release.output);
    EXPECT_EQ(merged.children("cell").size(), 2u);
    EXPECT_NE(merged.child("cell", nand2), nullptr);
}

TEST(LibRelease, CommittedFileWithoutExactlyItsCellIsRefused)
{
    Release release;
    const std::string& text = release.nand2_text;
    std::string header = text.substr(0, text.find("  cell ("));
    std::string cell = text.substr(text.find("  cell ("), text.rfind("}") - text.find("  cell ("));
    std::string nand2_2 = replaced(cell, nand2, "sky130_fd_sc_hd__nand2_2");

    for (const std::string& committed : {header + "}\n", header + nand2_2 + "}\n", header + cell + nand2_2 + "}\n",
                                         header + nand2_2 + cell + "}\n"}) {
        std::string message = release.refused(committed);
        EXPECT_EQ(message.rfind(release.nand2_file + ": holds ", 0), 0u) << message;
        EXPECT_NE(message.find("where it should hold " + nand2 + " alone"), std::string::npos) << message;
    }
}

TEST(LibRelease, ValueThatIsNotANumberIsRefused)
{
    Release release;
    const std::string& text = release.nand2_text;
    const std::string& path = release.nand2_file;
    std::vector<Edit> edits = {
        edit_after(text, path, "    area : ", "GARBAGE"),
        edit_after(text, path, "    area : ", "- 3.7536"),
        edit_after(text, path, "    cell_leakage_power : ", "GARBAGE"),
        edit_after(text, path, "      capacitance : ", "GARBAGE"),
        edit_after(text, path, "      value : ", "- 3.7536"),
        edit_after(text, path, "  nom_voltage : ", "GARBAGE"),
        edit_after(text, path, "        cell_rise (unripple_delay_2x2) {\n          index_1 (\"", "GARBAGE"),
        edit_after(text, path, "        cell_fall (unripple_delay_2x2) {\n          index_1 (\"", "- 3.7536"),
        edit_after(text, path, "          values (\"", "GARBAGE"),
        edit_after(text, path, "          values (\"", "- 3.7536"),
        edit_after(text, path, "    index_2 (\"", "GARBAGE"),
    };
    refused_at(release, edits);

    // a number in another form is still a number
    size_t area = text.find("    area : ") + 11;
    std::string value = text.substr(area, text.find(';', area) - area);
    write_atomic(path, text.substr(0, area) + value + "e0" + text.substr(text.find(';', area)));
    EXPECT_EQ(write_library(release.options()).library_cells, 2u);
}

TEST(LibRelease, TableOfAnotherShapeThanItsTemplateIsRefused)
{
    Release release;
    const std::string& text = release.nand2_text;
    const std::string& path = release.nand2_file;
    size_t table = text.find("        cell_rise (unripple_delay_2x2) {");
    ASSERT_NE(table, std::string::npos);
    size_t index_1 = text.find("index_1 (\"", table) + 10;
    size_t values = text.find("values (\"", table) + 9;
    size_t second_row = text.find(", \\\n", values);
    size_t values_end = text.find(");", values);
    int index_line = line_at(text, index_1), values_line = line_at(text, values);

    // index_1 one entry short, and one entry long
    std::vector<std::pair<std::string, int>> cases = {
        {text.substr(0, index_1) + text.substr(text.find(',', index_1) + 2), index_line},
        {text.substr(0, index_1) + "0.001, " + text.substr(index_1), index_line},
        // a values row one entry short and one entry long
        {text.substr(0, values) + text.substr(text.find(',', values) + 2), values_line},
        {text.substr(0, values) + "0.5, " + text.substr(values), values_line},
        // a row left out, and a row added
        {text.substr(0, second_row) + text.substr(values_end), values_line},
        {text.substr(0, values_end) + ", \"1, 2\"" + text.substr(values_end), values_line},
    };
    for (const auto& [committed, line] : cases) {
        std::string message = release.refused(committed);
        EXPECT_EQ(message.rfind(path + ":" + std::to_string(line) + ":", 0), 0u) << message;
    }

    // a template of another size makes every table of it the wrong shape
    std::string message = release.refused(replaced(text, "    index_1 (\"1, 2\");", "    index_1 (\"1, 2, 3\");"));
    EXPECT_EQ(message.rfind(path + ":", 0), 0u) << message;
    EXPECT_NE(message.find("template"), std::string::npos) << message;
}

TEST(LibRelease, CommittedFileWithAGarbledWhenOrFunctionIsRefused)
{
    Release release;
    const std::string& text = release.nand2_text;
    const std::string& path = release.nand2_file;
    std::vector<Edit> edits = {
        edit_after(text, path, "      when : \"", "!A&&A"),
        edit_after(text, path, "      when : \"", "!Y"),
        edit_after(text, path, "      function : \"", "(!A&)", 4),
    };
    for (const std::string& message : refused_at(release, edits, " cell (" + nand2 + "), "))
        EXPECT_TRUE(message.find(": when: ") != std::string::npos || message.find(": function: ") != std::string::npos)
            << message;
}

// the checker against every library that lib has committed, so that it refuses nothing lib writes
TEST(LibRelease, CommittedLibrariesReadBackWhole)
{
    size_t files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(std::string(UNRIPPLE_SOURCE_DIR) + "/lib")) {
        if (entry.path().extension() != ".lib")
            continue;
        std::string path = entry.path().string(), text = read_file(path);
        if (entry.path().parent_path().filename() == "lib")
            EXPECT_NO_THROW(read_written_library(text, path)) << path;
        else
            EXPECT_NO_THROW(read_cell_file(text, path, entry.path().stem().string())) << path;
        ++files;
    }
    EXPECT_GT(files, 2u);
}

TEST(LibRelease, PrintedCountIsTheCellsOfTheMergedText)
{
    Release release;
    std::string sample = cell_list(release.folder / "sample.txt", {inv8});
    std::string whole = cell_list(release.folder / "release.txt", {inv8, nand2});
    CommandResult result = unripple_test::run_unripple({"lib", "--build", release.build, "--cells", sample, "--release",
                                                        whole, "--committed", release.committed, "-o", release.output},
                                                       release.folder.path());
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: 2 cells written to " + release.output), std::string::npos) << result.out;
    EXPECT_EQ(parse_liberty_file(release.output).children("cell").size(), 2u);
}

TEST(LibRelease, CommittedFileWithoutItsInputsHashIsRefused)
{
    Release release;
    std::string hash_line = std::string("    ") + inputs_hash_attribute + " : \"" + current_hash(release.build, nand2) + "\";\n";
    ASSERT_NE(release.nand2_text.find(hash_line), std::string::npos);
    std::string message = release.refused(replaced(release.nand2_text, hash_line, ""));
    EXPECT_NE(message.find(nand2 + " carries no " + inputs_hash_attribute), std::string::npos) << message;
    EXPECT_NE(message.find("characterise it again"), std::string::npos) << message;
}

// nand2_1's pull-up widths doubled in a copy of the kit: its committed file no longer matches
TEST(LibRelease, CommittedFileOfAChangedNetlistIsRefused)
{
    TempFolder kit_folder;
    std::string spice = kit_copy(kit_folder / "pdk");
    PdkRoot root(kit_folder / "pdk");
    Release release;

    LibOutcome outcome = write_library(release.options());
    EXPECT_EQ(outcome.kept, std::vector<std::string>{nand2});

    std::string text = read_file(spice);
    size_t start = text.find(".subckt " + nand2 + " ");
    ASSERT_NE(start, std::string::npos);
    size_t end = text.find(".ends", start);
    std::string cell = text.substr(start, end - start);
    std::string widened;
    for (const std::string& line : split_lines(cell))
        widened += (line.find("pfet") != std::string::npos ? replaced(line, "w=1e+06u", "w=2e+06u") : line) + "\n";
    ASSERT_EQ(std::count(widened.begin(), widened.end(), '2'), std::count(cell.begin(), cell.end(), '2') + 2);
    write_atomic(spice, text.substr(0, start) + widened + text.substr(end));

    std::string message = release.refused(release.nand2_text);
    EXPECT_NE(message.find(release.nand2_file + ": " + nand2 + " was made from other"), std::string::npos) << message;
    EXPECT_NE(message.find("characterise it again"), std::string::npos) << message;
}

TEST(LibRelease, CommittedChargeFileIsCopiedUnchanged)
{
    Release release;

    // laid out otherwise than lib writes it, so a file made afresh would differ
    std::string committed_charge = nlohmann::json::parse(release.nand2_charge).dump(4) + "\n";
    ASSERT_NE(committed_charge, release.nand2_charge);
    write_atomic(release.nand2_charge_file, committed_charge);

    write_library(release.options());
    std::string cells = release.folder / ("release/" + corner + "/");
    EXPECT_EQ(read_file(cells + nand2 + charge_file_suffix), committed_charge);
    nlohmann::json db = nlohmann::json::parse(read_file(database_path(release.build, corner, "plain", inv8)));
    EXPECT_EQ(read_file(cells + inv8 + charge_file_suffix), charge_file_text(db));
}

TEST(LibRelease, CommittedFileWithoutItsChargeFileIsRefused)
{
    Release release;
    fs::remove(release.nand2_charge_file);
    std::string message = release.refused();
    EXPECT_EQ(message.rfind(nand2 + " is committed as " + release.nand2_file + " without its charge file " +
                                release.nand2_charge_file,
                            0),
              0u)
        << message;
}

TEST(LibRelease, ChargeFileOfOtherInputsIsRefused)
{
    Release release;

    // inv_8's charge file copied without its hash replaced
    std::string other = replaced(release.nand2_charge, current_hash(release.build, nand2),
                                 current_hash(release.build, inv8));
    ASSERT_NE(other, release.nand2_charge);
    write_atomic(release.nand2_charge_file, other);
    std::string message = release.refused();
    EXPECT_EQ(message.rfind(release.nand2_charge_file + " was made from other inputs than " + release.nand2_file, 0),
              0u)
        << message;

    // and one that does not read is refused by its name
    write_atomic(release.nand2_charge_file, release.nand2_charge.substr(0, release.nand2_charge.size() / 2));
    message = release.refused();
    EXPECT_EQ(message.rfind(release.nand2_charge_file + ": ", 0), 0u) << message;
}

namespace {

// fresh inv_8 and nand2_1, a failed xnor2_1, and the files of an earlier lib in lib/ and under
// the build folder
struct EarlierLib {
    TempFolder folder;
    std::string build = folder / "build";
    std::string library = folder / "lib/unripple_tt.lib";

    EarlierLib()
    {
        write_fresh(build, inv8);
        write_fresh(build, nand2);
        write_atomic(status_path(build, corner, "plain", xnor2),
                     nlohmann::json({{"cell", xnor2}, {"inputs_hash", "earlier"}, {"status", "failed"},
                                     {"reason", "A rise at 0.01 ns, Y 0.0005 pF: ngspice failed"}})
                         .dump(2));
        LibOptions options;
        options.build = build;
        options.output = library;
        write_library(options);
        write_atomic(folder / ("lib/" + corner + "/" + xnor2 + ".lib"), "earlier figures of " + xnor2 + "\n");
    }

    std::map<std::string, std::string> files() const
    {
        std::map<std::string, std::string> found = snapshot(folder / "lib");
        found.merge(snapshot(build));
        return found;
    }

    CommandResult lib(const std::vector<std::string>& extra) const
    {
        std::vector<std::string> arguments = {"lib", "--build", build};
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return unripple_test::run_unripple(arguments, folder.path());
    }
};

}

TEST(LibOutput, FolderGivenAsOutputIsRefusedBeforeAnythingIsWritten)
{
    EarlierLib earlier;
    std::string lib_folder = earlier.folder / "lib";
    std::map<std::string, std::string> before = earlier.files();
    ASSERT_TRUE(before.count(lib_folder + "/" + corner + "/" + xnor2 + ".lib"));

    for (const std::string& output : {lib_folder + "/", lib_folder}) {
        std::string message = one_line_error(earlier.lib({"-o", output}));
        EXPECT_NE(message.find("library path " + output + " names a folder"), std::string::npos) << message;
        EXPECT_EQ(message.find(".unripple."), std::string::npos) << message;
        EXPECT_EQ(earlier.files(), before);
    }
    std::string message = one_line_error(earlier.lib({"-o", earlier.library, "--macro", earlier.build + "/lib/"}));
    EXPECT_NE(message.find("macro library path " + earlier.build + "/lib/ names a folder"), std::string::npos) << message;
    EXPECT_EQ(earlier.files(), before);
}

TEST(LibOutput, PathThatCannotBeWrittenIsRefusedBeforeAnythingIsWritten)
{
    EarlierLib earlier;
    std::map<std::string, std::string> before = earlier.files();

    // the per-cell folder taken by a file, a per-cell file taken by a folder, a library inside a file
    std::string taken = earlier.folder / ("taken/" + corner);
    write_atomic(taken, "a file where the per-cell folder goes\n");
    std::string occupied = earlier.folder / ("occupied/" + corner + "/" + inv8 + ".lib");
    fs::create_directories(occupied);
    std::string inside = earlier.folder / "lib/unripple_tt.lib/unripple_tt.lib";
    std::map<std::string, std::string> outputs = {{earlier.folder / "taken/unripple_tt.lib", taken},
                                                   {earlier.folder / "occupied/unripple_tt.lib", occupied},
                                                   {inside, earlier.library}};
    for (const auto& [output, named] : outputs) {
        std::string message = one_line_error(earlier.lib({"-o", output}));
        EXPECT_NE(message.find(named), std::string::npos) << message;
        EXPECT_EQ(message.find(".unripple."), std::string::npos) << message;
        EXPECT_EQ(earlier.files(), before);
    }
    EXPECT_FALSE(fs::exists(earlier.folder / "taken/unripple_tt.lib"));
    EXPECT_FALSE(fs::exists(earlier.folder / "occupied/unripple_tt.lib"));

    // the library and the macro library as one file
    std::string message = one_line_error(earlier.lib({"-o", earlier.library, "--macro", earlier.library}));
    EXPECT_NE(message.find(earlier.library + " is named as the library and as the macro library"), std::string::npos)
        << message;
    EXPECT_EQ(earlier.files(), before);
}

// A file size limit stops the merged library's write, after the per-cell files are written under
// their temporary names; none of them may be renamed, and xnor2_1's file must stay.
TEST(LibOutput, FailedWriteLeavesEveryFileAsItWas)
{
    EarlierLib earlier;
    size_t largest_cell = 0;
    for (const auto& [path, text] : snapshot(earlier.folder / ("lib/" + corner)))
        largest_cell = std::max(largest_cell, text.size());
    size_t merged = read_file(earlier.library).size();
    size_t macro = read_file(earlier.build + "/lib/unripple_" + corner + "_macro.lib").size();
    ASSERT_GT(merged, largest_cell + 2048);
    size_t limit = (largest_cell + merged) / 2;
    ASSERT_LT(macro, limit);

    // the run must change the merged library and a per-cell file, and remove xnor2_1's
    write_atomic(earlier.library, "earlier merged library\n");
    write_atomic(earlier.folder / ("lib/" + corner + "/" + inv8 + ".lib"), "earlier figures of " + inv8 + "\n");
    std::map<std::string, std::string> before = earlier.files();

    // bash counts the limit in blocks of 1024 bytes; the signal is ignored so the write fails instead
    std::string out = earlier.folder / "stdout.txt", err = earlier.folder / "stderr.txt";
    std::string command = "cd " + shell_quote(UNRIPPLE_SOURCE_DIR) + " && bash -c " +
                          shell_quote("trap '' XFSZ; ulimit -f " + std::to_string(limit / 1024) + "; exec " +
                                      shell_quote(UNRIPPLE_BINARY) + " lib --build " + shell_quote(earlier.build) +
                                      " -o " + shell_quote(earlier.library)) +
                          " >" + shell_quote(out) + " 2>" + shell_quote(err);
    int status = std::system(command.c_str());
    CommandResult result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.err = read_file(err);
    std::string message = one_line_error(result);
    EXPECT_EQ(message.rfind("unripple: cannot write " + earlier.library + ":", 0), 0u) << message;
    EXPECT_EQ(message.find(".unripple."), std::string::npos) << message;
    EXPECT_EQ(earlier.files(), before);

    // and without the limit every file is written
    CommandResult again = earlier.lib({"-o", earlier.library});
    EXPECT_EQ(again.status, 0) << again.err;
    EXPECT_EQ(read_file(earlier.library).size(), merged);
    EXPECT_FALSE(fs::exists(earlier.folder / ("lib/" + corner + "/" + xnor2 + ".lib")));
}

TEST(LibCells, NamedCellWithoutStatusOrDatabaseWritesNothing)
{
    EarlierLib earlier;
    const std::string never = "sky130_fd_sc_hd__a2bb2o_1";
    write_atomic(earlier.folder / ("lib/" + corner + "/" + never + ".lib"), "committed figures of " + never + "\n");
    std::map<std::string, std::string> before = earlier.files();

    std::string cells = cell_list(earlier.folder / "cells.txt", {inv8, never, xnor2});
    std::string message = one_line_error(earlier.lib({"--cells", cells, "-o", earlier.library}));
    EXPECT_NE(message.find(never + " has no status or database"), std::string::npos) << message;
    EXPECT_NE(message.find("run unripple char"), std::string::npos) << message;
    EXPECT_EQ(earlier.files(), before);

    // a named cell whose latest run failed is left out, and its per-cell file removed
    cells = cell_list(earlier.folder / "cells.txt", {inv8, xnor2});
    CommandResult result = earlier.lib({"--cells", cells, "-o", earlier.library});
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: left out " + xnor2 + ": its latest char run failed"), std::string::npos)
        << result.out;
    EXPECT_NE(result.out.find("lib: 1 cells written to " + earlier.library), std::string::npos) << result.out;
    EXPECT_FALSE(fs::exists(earlier.folder / ("lib/" + corner + "/" + xnor2 + ".lib")));
    EXPECT_TRUE(fs::exists(earlier.folder / ("lib/" + corner + "/" + never + ".lib")));
}

TEST(LibCharge, FileBesideEachPerCellFileIsMadeFromItsDatabase)
{
    EarlierLib earlier;
    for (const std::string& cell : {inv8, nand2}) {
        nlohmann::json db = nlohmann::json::parse(read_file(database_path(earlier.build, corner, "plain", cell)));
        std::string path = earlier.folder / ("lib/" + corner + "/" + cell + charge_file_suffix);
        ASSERT_TRUE(file_exists(path)) << path;
        EXPECT_EQ(read_file(path), charge_file_text(db)) << path;
        EXPECT_EQ(read_charge_file(read_file(path), path).cell, cell);
    }
}

TEST(LibCharge, LeftOutCellLosesItsChargeFile)
{
    EarlierLib earlier;
    std::string stem = earlier.folder / ("lib/" + corner + "/");
    write_atomic(stem + xnor2 + charge_file_suffix, "earlier charges of " + xnor2 + "\n");

    CommandResult result = earlier.lib({"-o", earlier.library});
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: left out " + xnor2), std::string::npos) << result.out;
    EXPECT_FALSE(fs::exists(stem + xnor2 + ".lib"));
    EXPECT_FALSE(fs::exists(stem + xnor2 + charge_file_suffix));
    for (const std::string& cell : {inv8, nand2})
        EXPECT_TRUE(fs::exists(stem + cell + charge_file_suffix)) << cell;
}
