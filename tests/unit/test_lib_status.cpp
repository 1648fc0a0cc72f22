#include "sim_test_support.h"

#include "char/characterise.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "common/files.h"
#include "views/charge_file.h"
#include "views/library.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <memory>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::snapshot;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string good_cell = "sky130_fd_sc_hd__inv_8";

// hash of the inputs that char would use now for the cell
std::string current_hash(const std::string& build, const std::string& cell = good_cell)
{
    return unripple_test::kit_cell(cell, corner, build).inputs_hash;
}

// 2x2 inv_8 database, stamped with the current inputs so that it reads as fresh
nlohmann::json good_database(const std::string& build)
{
    nlohmann::json db = nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
    db["inputs_hash"] = current_hash(build);
    return db;
}

void write_status(const std::string& build, const std::string& cell, const std::string& status,
                  const std::string& inputs_hash, const std::string& reason = "")
{
    nlohmann::json value = {{"cell", cell}, {"inputs_hash", inputs_hash}, {"status", status}};
    if (!reason.empty())
        value["reason"] = reason;
    write_atomic(status_path(build, corner, "plain", cell), value.dump(2) + "\n");
}

void write_database(const std::string& build, const std::string& cell, const nlohmann::json& db)
{
    write_atomic(database_path(build, corner, "plain", cell), db.dump(1) + "\n");
}

// last hex digit changed
std::string one_digit_off(std::string hash)
{
    hash.back() = hash.back() == '0' ? '1' : '0';
    return hash;
}

const std::string* reason_for(const LibOutcome& outcome, const std::string& cell)
{
    for (const std::string& entry : outcome.left_out)
        if (entry.rfind(cell + ": ", 0) == 0)
            return &entry;
    return nullptr;
}

// merged library and per-cell files of an earlier lib, each with its own text
void write_earlier_library(const std::string& output, const std::vector<std::string>& cells)
{
    write_atomic(output, "earlier merged library\n");
    std::string cell_folder = fs::path(output).parent_path().string() + "/" + corner;
    for (const std::string& cell : cells)
        write_atomic(cell_folder + "/" + cell + ".lib", "earlier figures of " + cell + "\n");
}

// the one-line message of a failed lib
std::string failed_lib(const LibOptions& options)
{
    try {
        write_library(options);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "lib wrote " << library_path(options);
    return "";
}

}

TEST(LibStatus, LeavesOutStaleAndFailedCells)
{
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    std::string hash = good.at("inputs_hash");

    // the good cell
    write_database(build, good_cell, good);
    write_status(build, good_cell, "ok", hash);

    // ok, database from other inputs
    const std::string stale_cell = "sky130_fd_sc_hd__nand3_2";
    nlohmann::json stale = good;
    stale["cell"] = stale_cell;
    stale["inputs_hash"] = one_digit_off(hash);
    write_database(build, stale_cell, stale);
    write_status(build, stale_cell, "ok", hash);

    // failed over a matching database
    const std::string failed_cell = "sky130_fd_sc_hd__nand2_1";
    nlohmann::json older = good;
    older["cell"] = failed_cell;
    write_database(build, failed_cell, older);
    write_status(build, failed_cell, "failed", hash, "A rise at 0.01 ns, Y 0.0005 pF: ngspice failed");

    // garbled status
    const std::string garbled_cell = "sky130_fd_sc_hd__inv_1";
    write_database(build, garbled_cell, older);
    write_atomic(status_path(build, corner, "plain", garbled_cell), "{\"status\": \"ok\", \"inputs_");

    // per-cell files of an earlier lib
    LibOptions options;
    options.build = build;
    options.corner = corner;
    options.output = folder / "lib/unripple_tt.lib";
    std::string cell_folder = folder / ("lib/" + corner);
    for (const std::string& cell : {stale_cell, failed_cell, garbled_cell})
        write_atomic(cell_folder + "/" + cell + ".lib", "earlier figures\n");

    LibOutcome outcome = write_library(options);
    EXPECT_EQ(outcome.written, std::vector<std::string>{good_cell});
    ASSERT_EQ(outcome.left_out.size(), 3u);

    const std::string* stale_reason = reason_for(outcome, stale_cell);
    ASSERT_NE(stale_reason, nullptr);
    EXPECT_NE(stale_reason->find("other inputs"), std::string::npos) << *stale_reason;
    const std::string* failed_reason = reason_for(outcome, failed_cell);
    ASSERT_NE(failed_reason, nullptr);
    EXPECT_NE(failed_reason->find("failed"), std::string::npos) << *failed_reason;
    EXPECT_NE(failed_reason->find("ngspice failed"), std::string::npos) << *failed_reason;
    const std::string* garbled_reason = reason_for(outcome, garbled_cell);
    ASSERT_NE(garbled_reason, nullptr);
    EXPECT_NE(garbled_reason->find("unreadable"), std::string::npos) << *garbled_reason;

    std::string library = read_file(options.output);
    EXPECT_NE(library.find("cell (\"" + good_cell + "\")"), std::string::npos);
    EXPECT_TRUE(file_exists(cell_folder + "/" + good_cell + ".lib"));
    for (const std::string& cell : {stale_cell, failed_cell, garbled_cell}) {
        EXPECT_EQ(library.find(cell), std::string::npos) << cell;
        EXPECT_FALSE(file_exists(cell_folder + "/" + cell + ".lib")) << cell;
    }
}

TEST(LibStatus, MatchingHashIsWritten)
{
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    write_database(build, good_cell, good);
    write_status(build, good_cell, "ok", good.at("inputs_hash"));

    LibOptions options;
    options.build = build;
    options.corner = corner;
    options.output = folder / "lib/unripple_tt.lib";
    options.cells = {good_cell};
    LibOutcome outcome = write_library(options);
    EXPECT_EQ(outcome.written, std::vector<std::string>{good_cell});
    EXPECT_TRUE(outcome.left_out.empty());

    EXPECT_NE(read_file(options.output).find(good_cell), std::string::npos);

    // stale hash and no other cell, so lib fails and leaves every file as it was
    std::map<std::string, std::string> before = snapshot(folder / "lib");
    std::string cell_stem = folder / ("lib/" + corner + "/" + good_cell);
    ASSERT_EQ(before.size(), 3u);
    ASSERT_TRUE(before.count(options.output));
    ASSERT_TRUE(before.count(cell_stem + ".lib"));
    ASSERT_TRUE(before.count(cell_stem + charge_file_suffix));
    write_status(build, good_cell, "ok", one_digit_off(good.at("inputs_hash")));
    EXPECT_THROW(write_library(options), Error);
    EXPECT_EQ(snapshot(folder / "lib"), before);
}

TEST(LibStatus, ResultsOfOlderInputsAreLeftOut)
{
    TempFolder folder;
    std::string build = folder / "build";

    // database and status agree, but on inputs that char would not use now (older code, say)
    nlohmann::json older = good_database(build);
    older["inputs_hash"] = one_digit_off(older.at("inputs_hash"));
    write_database(build, good_cell, older);
    write_status(build, good_cell, "ok", older.at("inputs_hash"));

    LibOptions options;
    options.build = build;
    options.corner = corner;
    options.output = folder / "lib/unripple_tt.lib";
    options.cells = {good_cell};
    try {
        write_library(options);
        FAIL() << "a library was written from results of older inputs";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("run char again"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(file_exists(options.output));
}

TEST(LibStatus, FailedLibKeepsEveryEarlierFile)
{
    TempFolder folder;
    std::string build = folder / "build";
    const std::string other_cell = "sky130_fd_sc_hd__nand3_2";
    for (const std::string& cell : {good_cell, other_cell}) {
        write_database(build, cell, nlohmann::json{{"cell", cell}});
        write_status(build, cell, "failed", "earlier", "A rise at 0.01 ns, Y 0.0005 pF: ngspice failed");
    }

    // with -o, and by default under the build folder
    std::string output = folder / "lib/unripple_tt.lib";
    std::string default_output = build + "/lib/unripple_" + corner + ".lib";
    write_earlier_library(output, {good_cell, other_cell});
    write_earlier_library(default_output, {good_cell, other_cell});
    auto earlier_files = [&] {
        std::map<std::string, std::string> files = snapshot(folder / "lib");
        files.merge(snapshot(build));
        return files;
    };
    std::map<std::string, std::string> before = earlier_files();
    ASSERT_EQ(before.size(), 10u);

    for (const std::vector<std::string>& extra : {std::vector<std::string>{"-o", output}, std::vector<std::string>{}}) {
        std::vector<std::string> arguments = {"lib", "--build", build};
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        CommandResult result = unripple_test::run_unripple(arguments, folder.path());
        EXPECT_EQ(result.status, 2) << result.out << result.err;
        std::vector<std::string> lines = text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_NE(lines.front().find("no cell could be written"), std::string::npos) << lines.front();
        EXPECT_NE(lines.front().find(extra.empty() ? default_output : output), std::string::npos) << lines.front();
        EXPECT_EQ(earlier_files(), before);
    }
}

TEST(LibStatus, GarbledDatabaseKeepsEveryEarlierFile)
{
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    write_status(build, good_cell, "ok", good.at("inputs_hash"));
    write_atomic(database_path(build, corner, "plain", good_cell), "{\"cell\": \"sky130_fd_sc_hd__inv_8\", \"arcs\": [");

    LibOptions options;
    options.build = build;
    options.corner = corner;
    options.output = folder / "lib/unripple_tt.lib";
    options.cells = {good_cell};
    write_earlier_library(options.output, {good_cell});
    std::map<std::string, std::string> before = snapshot(folder / "lib");

    std::string message = failed_lib(options);
    EXPECT_NE(message.find("unreadable database"), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
    EXPECT_EQ(snapshot(folder / "lib"), before);
}

TEST(LibStatus, CellThatCannotBeRenderedWritesNothing)
{
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    write_database(build, good_cell, good);
    write_status(build, good_cell, "ok", good.at("inputs_hash"));

    // fresh by its hash, but without its events; it comes after the good cell, whose own
    // file would be written first if lib wrote as it went
    const std::string broken_cell = "sky130_fd_sc_hd__nand3_2";
    nlohmann::json broken = good;
    broken["cell"] = broken_cell;
    broken["inputs_hash"] = current_hash(build, broken_cell);
    broken.erase("events");
    write_database(build, broken_cell, broken);
    write_status(build, broken_cell, "ok", broken.at("inputs_hash"));

    LibOptions options;
    options.build = build;
    options.corner = corner;
    options.output = folder / "lib/unripple_tt.lib";
    options.cells = {good_cell, broken_cell};
    write_earlier_library(options.output, {good_cell, broken_cell});
    std::map<std::string, std::string> before = snapshot(folder / "lib");

    std::string message = failed_lib(options);
    EXPECT_NE(message.find(broken_cell), std::string::npos) << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
    EXPECT_EQ(snapshot(folder / "lib"), before);
}

TEST(LibStatus, DefaultOutputIsUnderTheBuildFolder)
{
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    write_database(build, good_cell, good);
    write_status(build, good_cell, "ok", good.at("inputs_hash"));

    // run from the source root, which holds the committed lib/
    std::string committed = std::string(UNRIPPLE_SOURCE_DIR) + "/lib";
    std::map<std::string, std::string> before = snapshot(committed);
    CommandResult result = unripple_test::run_unripple({"lib", "--build", build}, folder.path());
    EXPECT_EQ(result.status, 0) << result.err;

    std::string output = build + "/lib/unripple_" + corner + ".lib";
    EXPECT_NE(result.out.find("1 cells written to " + output), std::string::npos) << result.out;
    ASSERT_TRUE(file_exists(output));
    EXPECT_NE(read_file(output).find("cell (\"" + good_cell + "\")"), std::string::npos);
    EXPECT_TRUE(file_exists(build + "/lib/" + corner + "/" + good_cell + ".lib"));
    EXPECT_EQ(snapshot(committed), before);
}

namespace {

const std::string nand3 = "sky130_fd_sc_hd__nand3_2";

// a committed library folder: nand3_2 as inv_8's fresh files renamed, and inv_8 files that
// a fresh inv_8 must replace
struct Committed {
    std::string library, folder, nand3_text, nand3_charge;

    Committed(const TempFolder& scratch, const std::string& build)
    {
        LibOptions fresh;
        fresh.build = build;
        fresh.output = scratch / "fresh/unripple_tt.lib";
        write_library(fresh);
        auto as_nand3 = [&](std::string text) {
            size_t at;
            while ((at = text.find(good_cell)) != std::string::npos)
                text.replace(at, good_cell.size(), nand3);
            std::string hash = current_hash(build);
            text.replace(text.find(hash), hash.size(), current_hash(build, nand3));
            return text;
        };
        std::string fresh_stem = scratch / ("fresh/" + corner + "/" + good_cell);
        nand3_text = as_nand3(read_file(fresh_stem + ".lib"));
        nand3_charge = as_nand3(read_file(fresh_stem + charge_file_suffix));

        library = scratch / "committed/unripple_tt.lib";
        folder = scratch / ("committed/" + corner);
        write_atomic(library, "committed merge, never read\n");
        write_atomic(folder + "/" + nand3 + ".lib", nand3_text);
        write_atomic(folder + "/" + nand3 + charge_file_suffix, nand3_charge);
        write_atomic(folder + "/" + good_cell + ".lib", "committed inv_8, older than the fresh one\n");
        write_atomic(folder + "/" + good_cell + charge_file_suffix, "committed inv_8 charges, older than the fresh\n");
    }
};

// a fresh inv_8 database beside a committed library, and the release output with an earlier lib
struct ReleaseSetup {
    TempFolder folder;
    std::string build = folder / "build";
    nlohmann::json good = good_database(build);
    std::string output = folder / "release/unripple_tt.lib";
    std::unique_ptr<Committed> committed;

    ReleaseSetup()
    {
        write_database(build, good_cell, good);
        write_status(build, good_cell, "ok", good.at("inputs_hash"));
        committed = std::make_unique<Committed>(folder, build);
    }

    LibOptions options(std::vector<std::string> release) const
    {
        LibOptions options;
        options.build = build;
        options.output = output;
        options.cells = {good_cell};
        options.release = std::move(release);
        options.committed = committed->library;
        return options;
    }
};

}

TEST(LibStatus, ReleaseTakesFreshCellsAndCommittedFilesOfTheRest)
{
    ReleaseSetup release;
    const TempFolder& folder = release.folder;
    std::map<std::string, std::string> committed_before = snapshot(folder / "committed");
    LibOutcome outcome = write_library(release.options({nand3, good_cell}));
    EXPECT_EQ(outcome.written, std::vector<std::string>{good_cell});
    EXPECT_EQ(outcome.kept, std::vector<std::string>{nand3});

    // the fresh files win; the committed files of a cell outside the sample are copied unchanged
    for (const std::string& suffix : {std::string(".lib"), std::string(charge_file_suffix)}) {
        std::string fresh_file = read_file(folder / ("release/" + corner + "/" + good_cell + suffix));
        EXPECT_EQ(fresh_file, read_file(folder / ("fresh/" + corner + "/" + good_cell + suffix))) << suffix;
    }
    EXPECT_EQ(read_file(folder / ("release/" + corner + "/" + nand3 + ".lib")), release.committed->nand3_text);
    EXPECT_EQ(read_file(folder / ("release/" + corner + "/" + nand3 + charge_file_suffix)),
              release.committed->nand3_charge);
    std::string merged = read_file(release.output);
    EXPECT_NE(merged.find("cell (\"" + good_cell + "\")"), std::string::npos);
    EXPECT_NE(merged.find("cell (\"" + nand3 + "\")"), std::string::npos);
    EXPECT_EQ(merged.find("older than the fresh one"), std::string::npos);
    EXPECT_EQ(snapshot(folder / "committed"), committed_before);
}

TEST(LibStatus, ReleaseCellInNeitherSourceFails)
{
    ReleaseSetup release;
    write_earlier_library(release.output, {good_cell});
    std::map<std::string, std::string> before = snapshot(release.folder / "release");
    std::string message = failed_lib(release.options({good_cell, nand3, "sky130_fd_sc_hd__xnor2_1"}));
    EXPECT_NE(message.find("sky130_fd_sc_hd__xnor2_1 is in the release but neither"), std::string::npos) << message;
    EXPECT_EQ(snapshot(release.folder / "release"), before);
}

TEST(LibStatus, ReleaseRefusesALeftOutOrForeignSampleCell)
{
    ReleaseSetup release;
    write_earlier_library(release.output, {good_cell});
    std::map<std::string, std::string> before = snapshot(release.folder / "release");

    // a sample cell outside the release list
    std::string message = failed_lib(release.options({nand3}));
    EXPECT_NE(message.find(good_cell + " is characterised but not in the release list"), std::string::npos)
        << message;
    EXPECT_EQ(snapshot(release.folder / "release"), before);

    // a sample cell whose char run failed never falls back to its committed file
    write_status(release.build, good_cell, "failed", release.good.at("inputs_hash"), "ngspice failed");
    message = failed_lib(release.options({good_cell, nand3}));
    EXPECT_NE(message.find("its latest char run failed"), std::string::npos) << message;
    EXPECT_EQ(snapshot(release.folder / "release"), before);
}
