#include "sim_test_support.h"

#include "views/library.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::one_line_error;
using unripple_test::run_unripple;
using unripple_test::snapshot;
using unripple_test::TempFolder;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string plain_library = "lib/unripple_tt.lib";
const std::string extracted_library = "lib/unripple_tt_extracted.lib";

struct Refusal {
    std::vector<std::string> arguments;
    std::string names;   // a word the one line must hold
};

void expect_refusals(const std::vector<Refusal>& refusals, const TempFolder& folder)
{
    for (const Refusal& refusal : refusals) {
        std::string command;
        for (const std::string& argument : refusal.arguments)
            command += argument + " ";
        SCOPED_TRACE(command);
        std::string line = one_line_error(run_unripple(refusal.arguments, folder.path()));
        EXPECT_NE(line.find(refusal.names), std::string::npos) << line;
        EXPECT_EQ(line.find(".tmp."), std::string::npos) << line;
    }
}

}

TEST(CommandPaths, ReportOverAnInputIsRefusedBeforeAnythingIsRead)
{
    TempFolder folder;
    std::string library = folder / "X.lib";
    std::string link = folder / "link.lib";
    fs::copy_file(plain_library, library);
    fs::create_symlink(library, link);
    std::string before = read_file(library);

    for (const std::string& output : {library, link})
        expect_refusals(
            {{{"report", "states", "--lib", library, "-o", output}, "is the library"},
             {{"report", "change", "--before", library, "--after", extracted_library, "-o", output}, "earlier library"},
             {{"report", "change", "--before", extracted_library, "--after", library, "-o", output}, "later library"},
             {{"report", "netlists", "--plain", plain_library, "--extracted", library, "-o", output}, "extracted library"},
             {{"report", "netlists", "--plain", library, "--extracted", extracted_library, "-o", output}, "plain library"},
             {{"check", "energy", "--cell", inv8, "--lib", library, "--points", "tests/cases/energy_unseen.txt",
               "--workdir", folder / "energy", "--report", output},
              "is the library"},
             {{"check", "scaling", "--cell", inv8, "--macro", library, "--lib", plain_library, "--points",
               "tests/cases/beta_unseen.txt", "--workdir", folder / "scaling", "--report", output},
              "macro library"}},
            folder);

    EXPECT_EQ(read_file(library), before);
    EXPECT_TRUE(fs::is_symlink(link));
    EXPECT_FALSE(fs::exists(folder / "energy"));
    EXPECT_FALSE(fs::exists(folder / "scaling"));
}

TEST(CommandPaths, ListsAndCommittedLibraryAreInputsToo)
{
    TempFolder folder;
    std::string cells = folder / "cells.txt";
    write_atomic(cells, inv8 + "\n");
    std::string before = read_file(cells);

    expect_refusals({{{"char", "--cells", cells, "--build", folder / "build", "--report", cells}, "cell list"},
                     {{"lib", "--build", folder / "build", "--cells", cells, "-o", cells}, "cell list"},
                     {{"lib", "--build", folder / "build", "--cells", cells, "--release", "lib/cells.txt",
                       "--committed", folder / "committed.lib", "-o", folder / "committed.lib"},
                      "committed library"},
                     {{"lib", "--build", folder / "build", "--cells", cells, "--macro", cells}, "cell list"}},
                    folder);
    EXPECT_EQ(read_file(cells), before);
    EXPECT_FALSE(fs::exists(folder / "build"));
}

TEST(CommandPaths, RingLibraryInsideTheRingFolderIsRefused)
{
    TempFolder folder;
    std::string ring_folder = folder / "build/ro/ro3_inv";
    fs::create_directories(ring_folder);
    std::string library = ring_folder + "/ring_cells.lib";
    fs::copy_file(plain_library, library);
    std::string before = read_file(library);

    expect_refusals({{{"ro", "--cell", inv8, "--stages", "3", "--lib", library, "--build", folder / "build"},
                      "lies in the ring folder"}},
                    folder);
    EXPECT_EQ(read_file(library), before);
}

TEST(CommandPaths, OutputThatIsAFolderStopsTheCommandBeforeAnyRun)
{
    TempFolder folder;
    std::string build = folder / "build";
    unripple_test::write_fixture_database(build, inv8, corner);
    std::string cells = folder / "cells.txt";
    write_atomic(cells, inv8 + "\n");
    std::string taken = folder / "taken";
    fs::create_directories(taken);
    std::map<std::string, std::string> before = snapshot(build);

    std::vector<Refusal> refusals;
    for (const char* option : {"--report", "--scaling-report", "--compact-report"})
        refusals.push_back({{"char", "--cells", cells, "--build", build, "--cache", folder / "cache", option, taken},
                            "names a folder"});
    refusals.push_back({{"check", "energy", "--cell", inv8, "--lib", plain_library, "--points",
                         "tests/cases/energy_unseen.txt", "--workdir", folder / "energy", "--report", taken},
                        "names a folder"});
    refusals.push_back({{"check", "scaling", "--cell", inv8, "--macro", plain_library, "--lib", plain_library,
                         "--points", "tests/cases/beta_unseen.txt", "--workdir", folder / "scaling", "--report", taken},
                        "names a folder"});
    refusals.push_back({{"report", "states", "--lib", plain_library, "-o", taken}, "names a folder"});
    refusals.push_back({{"report", "change", "--before", plain_library, "--after", plain_library, "-o", taken},
                        "names a folder"});
    refusals.push_back({{"lib", "--build", build, "-o", taken}, "names a folder"});
    expect_refusals(refusals, folder);

    EXPECT_EQ(snapshot(build), before);
    EXPECT_FALSE(fs::exists(build + "/runs"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
    EXPECT_FALSE(fs::exists(folder / "energy"));
    EXPECT_FALSE(fs::exists(folder / "scaling"));
    EXPECT_TRUE(fs::is_empty(taken));
}

TEST(CommandPaths, FolderTakenByAFileStopsTheCommandBeforeAnyRun)
{
    TempFolder folder;
    std::string file = folder / "file";
    write_atomic(file, "a file\n");
    std::string cells = folder / "cells.txt";
    write_atomic(cells, inv8 + "\n");

    expect_refusals({{{"char", "--cells", cells, "--build", file, "--cache", folder / "cache"}, file},
                     {{"extract", "--cells", cells, "--build", file}, file},
                     {{"ro", "--cell", inv8, "--stages", "3", "--build", file}, file},
                     {{"check", "energy", "--cell", inv8, "--lib", plain_library, "--points",
                       "tests/cases/energy_unseen.txt", "--workdir", file},
                      file},
                     {{"check", "scaling", "--cell", inv8, "--macro", plain_library, "--lib", plain_library,
                       "--points", "tests/cases/beta_unseen.txt", "--workdir", file + "/run"},
                      file}},
                    folder);
    EXPECT_EQ(read_file(file), "a file\n");
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

TEST(CommandPaths, WriteIntoAFolderNamesTheTargetAndLeavesNoTemporaryFile)
{
    TempFolder folder;
    std::string taken = folder / "taken";
    fs::create_directories(taken);
    try {
        write_atomic(taken, "text\n");
        ADD_FAILURE() << "a folder was written over";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(taken), std::string::npos) << message;
        EXPECT_EQ(message.find(".tmp."), std::string::npos) << message;
    }
    EXPECT_EQ(std::distance(fs::directory_iterator(folder.path()), fs::directory_iterator()), 1);
}

TEST(CommandPaths, DefaultMergedLibraryNameCarriesTheNetlistKind)
{
    LibOptions options;
    options.build = "somewhere";
    options.corner = corner;
    EXPECT_EQ(library_path(options), "somewhere/lib/unripple_tt_025C_1v80.lib");
    options.netlist_kind = "extracted";
    EXPECT_EQ(library_path(options), "somewhere/lib/unripple_tt_025C_1v80_extracted.lib");
    EXPECT_NE(library_path(options), macro_library_path(options));
    options.output = "named.lib";
    EXPECT_EQ(library_path(options), "named.lib");
}

TEST(CommandPaths, MisspeltValueOfEveryEnumeratedOptionIsOneLine)
{
    TempFolder folder;
    std::string build = folder / "build";
    unripple_test::write_fixture_database(build, inv8, corner);
    std::string cells = folder / "cells.txt";
    write_atomic(cells, inv8 + "\n");
    const std::string nand2 = "sky130_fd_sc_hd__nand2_1";

    expect_refusals(
        {{{"char", "--cells", cells, "--build", build, "--netlist", "extractd"}, "extractd"},
         {{"char", "--cells", cells, "--build", build, "--corner", "tt_025C_1v8"}, "tt_025C_1v8"},
         {{"lib", "--build", build, "--netlist", "extractd"}, "extractd"},
         {{"lib", "--build", build, "--corner", "typical"}, "typical"},
         {{"plot", "--cell", inv8, "--arc", "A", "--build", build, "--netlist", "plane"}, "plane"},
         {{"plot", "--cell", inv8, "--arc", "A", "--build", build, "--corner", "nokit"}, "nokit"},
         {{"plot", "--cell", inv8, "--arc", "Z", "--build", build}, "Z"},
         {{"report", "netlists", "--plain", plain_library, "--extracted", extracted_library, "--corner", "tt_25C",
           "-o", folder / "netlists.md"},
          "tt_25C"},
         {{"ro", "--cell", inv8, "--stages", "3", "--build", build, "--emit", "sdf,spcie"}, "spcie"},
         {{"ro", "--cell", nand2, "--stages", "3", "--build", build, "--pin", "Z"}, "Z"},
         {{"ro", "--cell", nand2, "--stages", "3", "--build", build, "--state", "B=x"}, "B=x"},
         {{"ro", "--cell", "sky130_fd_sc_hd__nand2_x", "--stages", "3", "--build", build}, "nand2_x"},
         {{"check", "ro3_foo", "--build", build}, "ro3_foo"},
         {{"report", "rings", "--ring", build + "/ro/ro3_inv", "--histogram", "ro3_foo", "-o", folder / "rings.md"},
          "ro3_"},
         {{"check", "energy", "--cell", "sky130_fd_sc_hd__inv_x", "--lib", plain_library, "--points",
           "tests/cases/energy_unseen.txt", "--workdir", folder / "energy"},
          "inv_x"},
         {{"check", "scaling", "--cell", "sky130_fd_sc_hd__inv_x", "--macro", plain_library, "--lib", plain_library,
           "--points", "tests/cases/beta_unseen.txt", "--workdir", folder / "scaling"},
          "inv_x"}},
        folder);
    EXPECT_FALSE(fs::exists(build + "/runs"));
    EXPECT_FALSE(fs::exists(build + "/ro"));
}
