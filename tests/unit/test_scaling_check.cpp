#include "sim_test_support.h"
#include "macro_test_support.h"

#include "char/logic.h"
#include "checks/scaling_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "spice/extract.h"
#include "views/liberty_writer.h"
#include "views/macro_writer.h"

#include <gtest/gtest.h>

using namespace unripple;
using nlohmann::json;
using unripple_test::TempFolder;

namespace {

using unripple_test::inv8_database;
using unripple_test::macro_library;
using unripple_test::reference;
using unripple_test::load;
using unripple_test::waves;

const std::string inv8 = "sky130_fd_sc_hd__inv_8";

struct CheckRun {
    int status = -1;
    std::string out, err;
};

CheckRun check(const TempFolder& folder, const std::string& macro_text, const std::string& pending_text,
               bool with_pending = true, const std::vector<std::string>& extra = {})
{
    write_atomic(folder / "macro.lib", macro_text);
    if (with_pending)
        write_atomic(folder / "pending", pending_text);
    write_atomic(folder / "unseen.txt", "# one unseen transition in ns\n1.5\n");
    std::vector<std::string> arguments = {
        "check", "scaling", "--cell", inv8, "--macro", folder / "macro.lib", "--lib", "lib/unripple_tt.lib",
        "--points", folder / "unseen.txt", "--pending", folder / "pending", "--workdir", folder / "work",
        "--cache", folder / "cache", "-j", "2"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    unripple_test::CommandResult result = unripple_test::run_unripple(arguments, folder.path());
    return {result.status, result.out, result.err};
}

int figure(const std::string& out, const std::string& name)
{
    for (const std::string& line : split_lines(out))
        if (line.rfind(name + " = ", 0) == 0)
            return std::stoi(line.substr(name.size() + 3));
    throw Error("no figure " + name + " in:\n" + out);
}

}

TEST(ScalingCheck, EventKeyNamesPinEdgeAndSideState)
{
    Event event;
    event.pin = "A1_N";
    event.edge = Edge::fall;
    event.side = {{"A2_N", 0}, {"B1", 1}, {"B2", 0}};
    EXPECT_EQ(event_key(event), "A1_N_fall_A2_N=0_B1=1_B2=0");
    EXPECT_EQ(left_out_key("sky130_fd_sc_hd__a2bb2o_1", event, "plain"),
              "macro:sky130_fd_sc_hd__a2bb2o_1/A1_N_fall_A2_N=0_B1=1_B2=0/present");
    EXPECT_EQ(left_out_key("sky130_fd_sc_hd__a2bb2o_1", event, "extracted"),
              "macro_extracted:sky130_fd_sc_hd__a2bb2o_1/A1_N_fall_A2_N=0_B1=1_B2=0/present");
}

TEST(ScalingCheck, PendingKeysAreEachRowsFirstWord)
{
    TempFolder folder;
    write_atomic(folder / "pending", "# comment\nplan:ro   not built\n\nmacro:x/A_rise/present  left out: slope -0.1\n");
    std::set<std::string> keys = pending_keys(folder / "pending");
    EXPECT_EQ(keys, (std::set<std::string>{"plan:ro", "macro:x/A_rise/present"}));
    EXPECT_THROW(pending_keys(folder / "absent"), Error);
}

TEST(ScalingCheck, EveryEventIsJudgedAndALeftOutOneMustBeListed)
{
    TempFolder folder;
    json db = inv8_database();

    // both events held: each is run at the one unseen transition and its one load
    CheckRun whole = check(folder, macro_library(db), "plan:ro  not built\n");
    ASSERT_NE(whole.status, 2) << whole.err;
    EXPECT_EQ(figure(whole.out, "points"), 2);
    EXPECT_EQ(figure(whole.out, "pins"), 2);
    EXPECT_EQ(figure(whole.out, "events_left_out"), 0);
    EXPECT_EQ(figure(whole.out, "failures"), figure(whole.out, "points_not_closer"));

    // A fall left out and not listed is a failure, listed it is not
    db["scaling"]["events"][1]["kept"] = false;
    db["scaling"]["events"][1]["reason"] = "at Y 0.5 fF: slope -0.01 is negative";
    CheckRun unlisted = check(folder, macro_library(db), "plan:ro  not built\n");
    EXPECT_EQ(unlisted.status, 1) << unlisted.out;
    EXPECT_EQ(figure(unlisted.out, "events_left_out"), 1);
    EXPECT_EQ(figure(unlisted.out, "events_unlisted"), 1);
    EXPECT_NE(unlisted.out.find("macro:" + inv8 + "/A_fall/present"), std::string::npos) << unlisted.out;
    EXPECT_EQ(figure(unlisted.out, "failures"), figure(unlisted.out, "points_not_closer") + 1);

    CheckRun listed = check(folder, macro_library(db), "macro:" + inv8 + "/A_fall/present  left out: slope -0.01\n");
    EXPECT_EQ(figure(listed.out, "events_unlisted"), 0);
    EXPECT_EQ(figure(listed.out, "points"), 1);
}

TEST(ScalingCheck, MissingPendingListOrGarbledMacroFails)
{
    TempFolder folder;
    std::string text = macro_library(inv8_database());
    CheckRun no_pending = check(folder, text, "", false);
    EXPECT_EQ(no_pending.status, 2);
    EXPECT_NE(no_pending.err.find("pending"), std::string::npos) << no_pending.err;

    std::string garbled = text;
    size_t values = garbled.find("values (\"");
    ASSERT_NE(values, std::string::npos);
    garbled.insert(values + 9, "GARBAGE, ");
    CheckRun bad = check(folder, garbled, "plan:ro  not built\n");
    EXPECT_EQ(bad.status, 2);
    EXPECT_EQ(unripple_test::text_lines(bad.err).size(), 1u) << bad.err;
}

TEST(ScalingCheck, ExtractedLibraryComparesTheBulkPinsOnItsOwnNetlist)
{
    TempFolder folder;
    json db = inv8_database();
    db["netlist"] = "extracted";
    std::string text = macro_library(db);

    // the kit's netlist is plain, so the extracted one must be given
    CheckRun kit_netlist = check(folder, text, "plan:ro  not built\n");
    EXPECT_EQ(kit_netlist.status, 2);
    std::vector<std::string> lines = unripple_test::text_lines(kit_netlist.err);
    ASSERT_EQ(lines.size(), 1u) << kit_netlist.err;
    EXPECT_NE(lines.front().find("--netlist-file"), std::string::npos) << lines.front();

    ExtractOptions options;
    options.run_folder = folder / "extract";
    extract_cells(kit_for_cell(inv8), {inv8}, folder / "netlists", options);
    std::vector<std::string> netlist = {"--netlist-file", folder / ("netlists/" + inv8 + ".spice")};
    CheckRun extracted = check(folder, text, "plan:ro  not built\n", true, netlist);
    ASSERT_NE(extracted.status, 2) << extracted.err;
    EXPECT_EQ(figure(extracted.out, "points"), 2);
    EXPECT_EQ(figure(extracted.out, "pins"), 4);
    EXPECT_NE(extracted.out.find("pins compared: VPWR VGND VPB VNB"), std::string::npos) << extracted.out;

    // one load of one event without its VNB current fails rather than going unjudged
    std::string group = "        pg_current (VNB) {";
    size_t start = text.find(group);
    ASSERT_NE(start, std::string::npos);
    size_t end = text.find("\n        }\n", start);
    ASSERT_NE(end, std::string::npos);
    std::string without = text;
    without.erase(start, end + 11 - start);
    CheckRun missing = check(folder, without, "plan:ro  not built\n", true, netlist);
    EXPECT_EQ(missing.status, 2);
    lines = unripple_test::text_lines(missing.err);
    ASSERT_EQ(lines.size(), 1u) << missing.err;
    EXPECT_NE(lines.front().find("no pg_current of VNB"), std::string::npos) << lines.front();
}

// refused before the dc run, also under --report-only
TEST(ScalingCheck, UnreadableLibraryIsAnInputErrorNamingFileAndLine)
{
    TempFolder folder;
    auto line_of = [](const std::string& text, size_t at) {
        return std::to_string(1 + std::count(text.begin(), text.begin() + at, '\n'));
    };
    auto run = [&](const std::string& macro_text, const std::string& timing_text) {
        write_atomic(folder / "macro.lib", macro_text);
        write_atomic(folder / "timing.lib", timing_text);
        write_atomic(folder / "pending", "plan:ro  not built\n");
        write_atomic(folder / "unseen.txt", "1.5\n");
        return unripple_test::run_unripple(
            {"check", "scaling", "--cell", inv8, "--macro", folder / "macro.lib", "--lib", folder / "timing.lib",
             "--points", folder / "unseen.txt", "--pending", folder / "pending", "--workdir", folder / "work",
             "--cache", folder / "cache", "-j", "1", "--report", folder / "scaling.md", "--report-only"},
            folder.path());
    };
    auto expect_refused = [&](const unripple_test::CommandResult& result, const std::string& start) {
        EXPECT_EQ(result.status, 2) << result.out << result.err;
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_EQ(lines.front().rfind("unripple: " + start, 0), 0u) << lines.front();
        EXPECT_FALSE(file_exists(folder / "scaling.md"));
        EXPECT_FALSE(std::filesystem::exists(folder / "work/runs"));
    };
    std::string macro = macro_library(inv8_database());
    std::string timing = read_file("lib/unripple_tt.lib");

    std::string garbled_timing = timing;
    size_t when = garbled_timing.find("when : \"A\";", garbled_timing.find("cell (\"" + inv8 + "\")"));
    ASSERT_NE(when, std::string::npos);
    garbled_timing.replace(when, 11, "when : \"A|\";");
    expect_refused(run(macro, garbled_timing),
                   folder / "timing.lib:" + line_of(garbled_timing, when) + ": cell (" + inv8 + "), leakage_power: when: ");

    std::string garbled_macro = macro;
    size_t values = garbled_macro.find("values (\"");
    ASSERT_NE(values, std::string::npos);
    garbled_macro.insert(values + 9, "GARBAGE, ");
    expect_refused(run(garbled_macro, timing),
                   folder / "macro.lib:" + line_of(garbled_macro, values) + ": cell (" + inv8 + "), dynamic_current, ");
}

TEST(ScalingCheck, CacheThatCannotBeWrittenStopsTheCheckBeforeAnyRun)
{
    for (bool unwritable : {false, true}) {
        SCOPED_TRACE(unwritable ? "a folder that cannot be written" : "a file");
        TempFolder folder;
        std::string cache = folder / "cache";
        unripple_test::CommandResult result;
        if (!unwritable) {
            write_atomic(cache, "a file\n");
            CheckRun run = check(folder, macro_library(inv8_database()), "plan:ro  not built\n");
            result = {run.status, run.out, run.err};
        } else {
            write_atomic(folder / "macro.lib", macro_library(inv8_database()));
            write_atomic(folder / "pending", "plan:ro  not built\n");
            write_atomic(folder / "unseen.txt", "1.5\n");
            std::filesystem::copy_file("lib/unripple_tt.lib", folder / "unripple_tt.lib");
            std::filesystem::create_directories(cache);
            ASSERT_EQ(unripple_test::make_unwritable(folder.path(), cache), "")
                << "the test cannot make an unwritable folder";
            result = unripple_test::run_unprivileged(
                {"check", "scaling", "--cell", inv8, "--macro", folder / "macro.lib", "--lib", folder / "unripple_tt.lib",
                 "--points", folder / "unseen.txt", "--pending", folder / "pending", "--workdir", folder / "work",
                 "--cache", cache, "-j", "2"},
                folder.path());
        }
        EXPECT_EQ(result.status, 2) << result.err;
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_NE(lines[0].find("cache folder " + cache + (unwritable ? " cannot be written" : " is a file")),
                  std::string::npos)
            << lines[0];
        EXPECT_FALSE(std::filesystem::exists(folder / "work"));
    }
}
