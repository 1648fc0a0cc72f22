#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/compact.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::snapshot;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string buf1 = "sky130_fd_sc_hd__buf_1";

const std::string key = sha256_hex("inv_8 tt_025C_1v80 point 3");
const nlohmann::json value = {{"delay", {{"v(y)", 4.25e-11}}}};

// A file in the place of every first-level folder of the cache, so that every write of an
// entry fails even for root, while the cache folder itself can be written.
void block_every_entry(const std::string& folder)
{
    const char* digits = "0123456789abcdef";
    for (int high = 0; high < 16; ++high)
        for (int low = 0; low < 16; ++low)
            write_atomic(folder + "/" + digits[high] + digits[low], "not a folder\n");
}

size_t entries_under(const std::string& folder)
{
    size_t count = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        count += entry.is_regular_file() && entry.path().extension() == ".json";
    return count;
}

size_t warnings_in(const std::string& text)
{
    size_t count = 0;
    for (const std::string& line : text_lines(text))
        count += line.find("warning:") != std::string::npos;
    return count;
}

// UNRIPPLE_CACHE set for the life of the object, and put back afterwards
class CacheVariable {
public:
    explicit CacheVariable(const char* value)
    {
        if (const char* old = std::getenv("UNRIPPLE_CACHE"))
            old_ = old;
        if (value)
            ::setenv("UNRIPPLE_CACHE", value, 1);
        else
            ::unsetenv("UNRIPPLE_CACHE");
    }
    ~CacheVariable()
    {
        if (old_)
            ::setenv("UNRIPPLE_CACHE", old_->c_str(), 1);
        else
            ::unsetenv("UNRIPPLE_CACHE");
    }

private:
    std::optional<std::string> old_;
};

// a build folder with a good earlier database and status of inv_8
struct EarlierBuild {
    TempFolder folder;
    std::string build = folder / "build";
    std::string cells = folder / "cells.txt";

    EarlierBuild()
    {
        write_atomic(cells, inv8 + "\n");
        std::string hash = unripple_test::kit_cell(inv8, corner, build).inputs_hash;
        nlohmann::json db = nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
        db["inputs_hash"] = hash;
        write_atomic(database_path(build, corner, "plain", inv8), db.dump(1) + "\n");
        write_atomic(status_path(build, corner, "plain", inv8),
                     nlohmann::json({{"cell", inv8}, {"inputs_hash", hash}, {"status", "ok"}}).dump(2) + "\n");
    }

    // lib still writes the earlier database
    void expect_lib_takes_it()
    {
        CommandResult lib = unripple_test::run_unripple(
            {"lib", "--build", build, "-o", folder / "out/unripple_tt.lib", "--macro", folder / "out/macro.lib"},
            folder.path());
        EXPECT_EQ(lib.status, 0) << lib.err;
        EXPECT_NE(lib.out.find("1 cells written"), std::string::npos) << lib.out << lib.err;
    }
};

// one line, naming the folder, and nothing simulated
void expect_refused(const CommandResult& result, const std::string& folder, const std::string& reason)
{
    EXPECT_EQ(result.status, 2) << result.err;
    std::vector<std::string> lines = text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    EXPECT_NE(lines[0].find("cache folder " + folder + " " + reason), std::string::npos) << lines[0];
    EXPECT_EQ(result.err.find("decks"), std::string::npos) << result.err;
}

}

TEST(CacheFaults, CheckRefusesAFileAndAFolderThatCannotBeMade)
{
    TempFolder folder;
    write_atomic(folder / "file", "a file\n");

    // a folder still to be made is left for the first write to make
    EXPECT_NO_THROW(Cache(folder / "fresh/cache").check());
    EXPECT_FALSE(fs::exists(folder / "fresh"));
    fs::create_directories(folder / "made");
    EXPECT_NO_THROW(Cache(folder / "made").check());
    EXPECT_TRUE(fs::is_empty(folder / "made"));

    const std::vector<std::pair<std::string, std::string>> cases = {
        {folder / "file", "is a file"}, {folder / "file/cache", "cannot be made: " + folder / "file is a file"},
        {folder / "file/a/b", "cannot be made: " + folder / "file is a file"}};
    for (const auto& [path, reason] : cases) {
        SCOPED_TRACE(path);
        try {
            Cache(path).check();
            ADD_FAILURE() << "no error";
        } catch (const Error& error) {
            EXPECT_EQ(std::string(error.what()).rfind("cache folder " + path + " " + reason, 0), 0u) << error.what();
        }
        EXPECT_NO_THROW(Cache(path, false).check()) << "--no-cache writes nothing, so nothing is checked";
    }
    EXPECT_EQ(read_file(folder / "file"), "a file\n");
}

TEST(CacheFaults, FailedWritesWarnOnceAndAreCounted)
{
    TempFolder folder;
    block_every_entry(folder / "cache");
    Cache cache(folder / "cache");
    cache.check();
    Cache copy = cache;

    testing::internal::CaptureStderr();
    cache.put(key, value);
    copy.put(sha256_hex("another point"), value);
    cache.put(key, value);
    std::string err = testing::internal::GetCapturedStderr();

    EXPECT_EQ(cache.failed_writes(), 3);
    EXPECT_EQ(copy.failed_writes(), 3);
    ASSERT_EQ(text_lines(err).size(), 1u) << err;
    EXPECT_NE(err.find("warning: cache folder " + folder / "cache" + " cannot be written"), std::string::npos) << err;
    EXPECT_NE(err.find("first error"), std::string::npos) << err;
    EXPECT_FALSE(cache.get(key).has_value());
    EXPECT_EQ(entries_under(folder / "cache"), 0u);

    // a cache of its own warns again
    Cache other(folder / "cache");
    testing::internal::CaptureStderr();
    other.put(key, value);
    EXPECT_EQ(warnings_in(testing::internal::GetCapturedStderr()), 1u);
    EXPECT_EQ(other.failed_writes(), 1);
}

// Every writer of the cache keeps what it measured when the write fails: the dc deck, a
// transient point and the ac deck of compact parameters.
TEST(CacheFaults, MeasuredResultsAreKeptWhenTheCacheCannotBeWritten)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(inv8, corner, folder / "build");
    block_every_entry(folder / "cache");
    Cache cache(folder / "cache");
    cache.check();

    PointSpec spec;
    spec.event.pin = "A";
    spec.event.edge = Edge::rise;
    spec.event.switching["Y"] = Edge::fall;
    spec.transition = 0.5e-9;
    spec.loads["Y"] = 5e-15;
    spec.stop_after_ramp = 3e-9;
    spec.max_step = ramp_time(spec.transition, kit.setup.thresholds, Edge::rise) / 10;

    testing::internal::CaptureStderr();
    Simulator::DcResult dc;
    std::vector<PointOutcome> points;
    CompactRun compact;
    {
        Simulator simulator(folder / "runs", cache, SpiceOptions{}, 1);
        dc = simulator.run_dc(kit.setup);
        points = simulator.run_points({{&kit.setup, spec}}, "blocked");
        compact = run_compact(kit.setup, cache, {}, folder / "compact");
    }
    std::string err = testing::internal::GetCapturedStderr();

    EXPECT_EQ(dc.table.values, (std::vector<std::vector<int>>{{1}, {0}}));
    ASSERT_EQ(points.size(), 1u);
    EXPECT_TRUE(points[0].ok) << points[0].error;
    EXPECT_EQ(points[0].error, "");
    EXPECT_GT(points[0].result.delay.at("v(y)"), 0);
    EXPECT_FALSE(compact.cached);
    EXPECT_TRUE(compact.result.at("ok").get<bool>()) << compact.result.dump();
    EXPECT_EQ(cache.failed_writes(), 3);
    EXPECT_EQ(warnings_in(err), 1u) << err;
    EXPECT_NE(err.find("warning: cache folder " + folder / "cache"), std::string::npos) << err;
    EXPECT_EQ(entries_under(folder / "cache"), 0u);
}

TEST(CacheFaults, CacheThatIsAFileStopsCharBeforeAnyRun)
{
    // --cache naming a file, the default cache under --build being a file, and a folder under a file
    struct FileCase {
        std::string name, cache, reason;
        bool given;
    };
    const std::vector<FileCase> cases = {{"--cache names a file", "blocker", "is a file", true},
                                         {"BUILD/cache is a file", "build/cache", "is a file", false},
                                         {"--cache under a file", "blocker/cache", "cannot be made", true}};
    for (const FileCase& fault : cases) {
        SCOPED_TRACE(fault.name);
        EarlierBuild earlier;
        write_atomic(earlier.folder / "blocker", "a file\n");
        write_atomic(earlier.folder / "build/cache", "a file\n");
        std::map<std::string, std::string> before = snapshot(earlier.folder.path());

        std::vector<std::string> arguments = {"char", "--cells", earlier.cells, "--build", earlier.build, "-j", "2"};
        if (fault.given)
            arguments.insert(arguments.end(), {"--cache", earlier.folder / fault.cache});
        CommandResult result = unripple_test::run_unripple(arguments, earlier.folder.path(), {{"UNRIPPLE_CACHE", ""}});
        fs::remove(earlier.folder / "stdout.txt");
        fs::remove(earlier.folder / "stderr.txt");

        expect_refused(result, earlier.folder / fault.cache, fault.reason);
        EXPECT_EQ(snapshot(earlier.folder.path()), before);
        EXPECT_FALSE(fs::exists(earlier.build + "/runs"));
        earlier.expect_lib_takes_it();
    }
}

TEST(CacheFaults, UnwritableCacheFolderStopsCharBeforeAnyRun)
{
    // the cache folder itself, and a folder that would hold a cache folder still to be made
    for (bool made : {true, false}) {
        SCOPED_TRACE(made ? "a cache folder that cannot be written" : "a cache folder that cannot be made");
        EarlierBuild earlier;
        std::string locked = earlier.folder / "locked";
        std::string cache = made ? locked : locked + "/cache";
        fs::create_directories(locked);
        ASSERT_EQ(unripple_test::make_unwritable(earlier.folder.path(), locked), "")
            << "the test cannot make an unwritable folder";
        std::map<std::string, std::string> before = snapshot(earlier.folder.path());

        CommandResult result = unripple_test::run_unprivileged(
            {"char", "--cells", earlier.cells, "--build", earlier.build, "--cache", cache, "-j", "2"},
            earlier.folder.path());
        fs::remove(earlier.folder / "stdout.txt");
        fs::remove(earlier.folder / "stderr.txt");

        expect_refused(result, cache, made ? "cannot be written" : "cannot be made in " + locked);
        EXPECT_EQ(snapshot(earlier.folder.path()), before);
        EXPECT_TRUE(fs::is_empty(locked));
        EXPECT_FALSE(fs::exists(earlier.build + "/runs"));
        earlier.expect_lib_takes_it();
    }
}

TEST(CacheFaults, EnergyCheckRefusesACacheThatCannotBeWritten)
{
    for (bool unwritable : {false, true}) {
        SCOPED_TRACE(unwritable ? "a folder that cannot be written" : "a file");
        TempFolder folder;
        std::string cache = folder / "cache";
        std::string liberty = folder / "unripple_tt.lib";
        fs::copy_file("lib/unripple_tt.lib", liberty);
        write_atomic(folder / "points.txt", inv8 + " 0.42 0.11\n");
        std::vector<std::string> arguments = {"check", "energy", "--cell", inv8, "--lib", liberty, "--points",
                                              folder / "points.txt", "--workdir", folder / "work", "--cache", cache,
                                              "-j", "2"};
        CommandResult result;
        if (unwritable) {
            fs::create_directories(cache);
            ASSERT_EQ(unripple_test::make_unwritable(folder.path(), cache), "") << "the test cannot make an unwritable folder";
            result = unripple_test::run_unprivileged(arguments, folder.path());
        } else {
            write_atomic(cache, "a file\n");
            result = unripple_test::run_unripple(arguments, folder.path());
        }
        expect_refused(result, cache, unwritable ? "cannot be written" : "is a file");
        EXPECT_FALSE(fs::exists(folder / "work"));
    }
}

TEST(CacheLocation, DefaultCacheIsUnderTheBuildFolderUnlessTheVariableNamesOne)
{
    {
        CacheVariable unset(nullptr);
        EXPECT_EQ(default_cache_folder("elsewhere/build"), "elsewhere/build/cache");
        EXPECT_EQ(default_cache_folder("build"), "build/cache");
    }
    {
        CacheVariable empty("");
        EXPECT_EQ(default_cache_folder("/tmp/b"), "/tmp/b/cache");
    }
    CacheVariable named("/shared/cache");
    EXPECT_EQ(default_cache_folder("/tmp/b"), "/shared/cache");
}

// A run with --build elsewhere, from another working folder, fills and then reads the cache
// under that build folder and leaves nothing in the working folder.
TEST(CacheLocation, CharFromAnotherFolderFindsItsCacheUnderTheBuildFolder)
{
    TempFolder folder;
    std::string build = folder / "elsewhere/build";
    std::string working = folder / "working";
    fs::create_directories(working);
    write_atomic(folder / "cells.txt", buf1 + "\n");

    auto char_run = [&] {
        std::string command = "cd " + unripple_test::shell_quote(working) + " && env UNRIPPLE_CACHE= " +
                              unripple_test::shell_quote(UNRIPPLE_BINARY) + " char --cells " +
                              unripple_test::shell_quote(folder / "cells.txt") + " --build " +
                              unripple_test::shell_quote(build) + " --unseen " +
                              unripple_test::shell_quote(std::string(UNRIPPLE_SOURCE_DIR) + "/tests/cases/beta_unseen.txt") +
                              " -j 2 >/dev/null 2>" + unripple_test::shell_quote(folder / "err.txt");
        int status = std::system(command.c_str());
        CommandResult result;
        result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
        result.err = read_file(folder / "err.txt");
        return result;
    };
    static const std::regex summary(R"(char: (\d+) decks, (\d+) points simulated, (\d+) from the cache)");

    CommandResult first = char_run();
    ASSERT_EQ(first.status, 0) << first.err;
    std::smatch counts;
    ASSERT_TRUE(std::regex_search(first.err, counts, summary)) << first.err;
    int simulated = std::stoi(counts[2]);
    EXPECT_GT(simulated, 0);
    EXPECT_GE(entries_under(build + "/cache"), size_t(simulated));
    EXPECT_TRUE(fs::is_empty(working));
    std::string database = read_file(database_path(build, corner, "plain", buf1));

    CommandResult second = char_run();
    ASSERT_EQ(second.status, 0) << second.err;
    ASSERT_TRUE(std::regex_search(second.err, counts, summary)) << second.err;
    EXPECT_EQ(counts[1], "0");
    EXPECT_EQ(counts[2], "0");
    EXPECT_GT(std::stoi(counts[3]), 0);
    EXPECT_TRUE(fs::is_empty(working));
    EXPECT_EQ(read_file(database_path(build, corner, "plain", buf1)), database);
    std::printf("buf_1: %d points simulated by the first run, %s read from %s/cache by the second\n", simulated,
                counts[3].str().c_str(), build.c_str());
}
