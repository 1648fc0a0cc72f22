#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "common/files.h"
#include "spice/cache.h"
#include "spice/process.h"
#include "views/library.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <chrono>
#include <csignal>
#include <filesystem>
#include <future>
#include <set>
#include <thread>

#include <sys/wait.h>
#include <unistd.h>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";

// polls while waiting for a child to appear, and for it to end
constexpr int start_polls = 3000;
constexpr auto poll_interval = std::chrono::milliseconds(10);

// processes whose working folder lies under folder, by id
std::set<pid_t> processes_under(const std::string& folder)
{
    std::set<pid_t> found;
    for (const auto& entry : fs::directory_iterator("/proc")) {
        std::string name = entry.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos)
            continue;
        std::error_code error;
        fs::path cwd = fs::read_symlink(entry.path() / "cwd", error);
        if (!error && cwd.string().rfind(folder, 0) == 0)
            found.insert(pid_t(std::stoi(name)));
    }
    return found;
}

// char on inv_8, in a process group of its own or not
struct CharProcess : unripple_test::UnrippleChild {
    CharProcess(const std::string& scratch, const std::string& build, const std::string& cells, bool own_group)
        : UnrippleChild({"char", "--cells", cells, "--build", build, "--cache", scratch + "/cache", "-j", "2"},
                        scratch + "/char_stderr.txt", "/dev/null", {}, own_group)
    {
    }
};

// build folder with a fresh earlier database and status of inv_8
struct EarlierBuild {
    TempFolder folder;
    std::string build = folder / "build";
    std::string cells = folder / "cells.txt";
    std::string database, status;

    EarlierBuild()
    {
        write_atomic(cells, inv8 + "\n");
        std::string hash = unripple_test::kit_cell(inv8, corner, build).inputs_hash;
        nlohmann::json db = nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
        db["inputs_hash"] = hash;
        write_atomic(database_path(build, corner, "plain", inv8), db.dump(1) + "\n");
        write_atomic(status_path(build, corner, "plain", inv8),
                     nlohmann::json({{"cell", inv8}, {"inputs_hash", hash}, {"status", "ok"}}).dump(2) + "\n");
        database = read_file(database_path(build, corner, "plain", inv8));
        status = read_file(status_path(build, corner, "plain", inv8));
    }
};

// the ngspice processes of a run, once the first has started
std::set<pid_t> wait_for_ngspice(const std::string& folder)
{
    for (int poll = 0; poll < start_polls; ++poll) {
        std::set<pid_t> found = processes_under(folder);
        if (!found.empty())
            return found;
        std::this_thread::sleep_for(poll_interval);
    }
    return {};
}

void expect_left_as_before(const EarlierBuild& earlier, const std::set<pid_t>& ngspice)
{
    EXPECT_EQ(read_file(database_path(earlier.build, corner, "plain", inv8)), earlier.database);
    EXPECT_EQ(read_file(status_path(earlier.build, corner, "plain", inv8)), earlier.status);
    EXPECT_TRUE(processes_under(earlier.folder.path()).empty());
    for (pid_t pid : ngspice)
        EXPECT_FALSE(fs::exists("/proc/" + std::to_string(pid) + "/cwd")) << "ngspice " << pid << " still runs";
    EXPECT_TRUE(fs::is_empty(earlier.build + "/runs"));

    // lib still takes the earlier database
    CommandResult lib = unripple_test::run_unripple(
        {"lib", "--build", earlier.build, "-o", earlier.folder / "out/unripple_tt.lib"}, earlier.folder.path());
    EXPECT_EQ(lib.status, 0) << lib.err;
    EXPECT_NE(lib.out.find("1 cells written"), std::string::npos) << lib.out << lib.err;
}

struct StopCase {
    std::string name;
    int signal;
    bool to_group;
    int exit_status;
};

}

TEST(RunControl, SignalEndsCharAndItsNgspiceRuns)
{
    const std::vector<StopCase> cases = {{"SIGINT to the process", SIGINT, false, 130},
                                         {"SIGINT to the process group, as Ctrl-C sends it", SIGINT, true, 130},
                                         {"SIGTERM to the process", SIGTERM, false, 143}};
    for (const StopCase& stop : cases) {
        SCOPED_TRACE(stop.name);
        EarlierBuild earlier;
        CharProcess run(earlier.folder.path(), earlier.build, earlier.cells, stop.to_group);
        std::set<pid_t> ngspice = wait_for_ngspice(earlier.build + "/runs");
        ASSERT_FALSE(ngspice.empty()) << read_file(run.err);

        ASSERT_EQ(kill(stop.to_group ? -run.pid : run.pid, stop.signal), 0);
        int status = run.wait_status();
        std::string err = read_file(run.err);
        ASSERT_NE(status, -1) << "char did not end: " << err;
        ASSERT_TRUE(WIFEXITED(status)) << err;
        EXPECT_EQ(WEXITSTATUS(status), stop.exit_status) << err;
        EXPECT_NE(err.find("stopped by"), std::string::npos) << err;
        EXPECT_EQ(err.find("ngspice failed"), std::string::npos) << err;
        expect_left_as_before(earlier, ngspice);
    }
}

TEST(RunControl, SecondCharOnTheSameCornerIsRefused)
{
    EarlierBuild earlier;
    CharProcess first(earlier.folder.path(), earlier.build, earlier.cells, false);
    std::set<pid_t> ngspice = wait_for_ngspice(earlier.build + "/runs");
    ASSERT_FALSE(ngspice.empty()) << read_file(first.err);

    CommandResult second = unripple_test::run_unripple(
        {"char", "--cells", earlier.cells, "--build", earlier.build, "--cache", earlier.folder / "cache", "-j", "1"},
        earlier.folder.path());
    EXPECT_EQ(second.status, 2) << second.err;
    ASSERT_EQ(text_lines(second.err).size(), 1u) << second.err;
    EXPECT_NE(second.err.find("is in use by char at " + corner + " (pid " + std::to_string(first.pid) + ")"),
              std::string::npos)
        << second.err;

    ASSERT_EQ(kill(first.pid, SIGTERM), 0);
    int status = first.wait_status();
    ASSERT_NE(status, -1) << "char did not end";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 143);
    expect_left_as_before(earlier, ngspice);
}

// Two simulators on one run root, as two char runs at different corners on one build folder
// are, give the deck and waveform files the same names. Each must read its own.
TEST(RunControl, SimulatorsSharingARunRootReadTheirOwnWaveforms)
{
    TempFolder folder;
    std::vector<unripple_test::KitCell> kits = {unripple_test::kit_cell(inv8, "tt_025C_1v80", folder / "build"),
                                                unripple_test::kit_cell(inv8, "tt_100C_1v80", folder / "build")};
    const std::vector<double> loads = {5e-15, 200e-15};
    auto point = [&](size_t i) {
        const CellSetup& setup = kits[i].setup;
        PointSpec spec;
        spec.event.pin = "A";
        spec.event.edge = Edge::rise;
        spec.event.switching["Y"] = Edge::fall;
        spec.transition = 0.5e-9;
        spec.loads["Y"] = loads[i];
        spec.stop_after_ramp = 3e-9;
        spec.max_step = ramp_time(spec.transition, setup.thresholds, Edge::rise) / 10;
        return std::vector<std::pair<const CellSetup*, PointSpec>>{{&setup, spec}};
    };

    // alone, each in a root of its own
    std::vector<double> alone;
    for (size_t i = 0; i < kits.size(); ++i) {
        Simulator simulator(folder / ("alone" + std::to_string(i)), Cache("", false), SpiceOptions{}, 1);
        std::vector<PointOutcome> outcome = simulator.run_points(point(i), "share");
        ASSERT_TRUE(outcome[0].ok) << outcome[0].error;
        alone.push_back(outcome[0].result.delay.at("v(y)"));
    }
    ASSERT_GT(std::fabs(alone[1] / alone[0] - 1), 0.02) << "the two points must give unequal delays";

    // at once, in one root, in both orders of start
    for (int order = 0; order < 2; ++order) {
        SCOPED_TRACE(order == 0 ? "025C first" : "100C first");
        std::string root = folder / ("shared" + std::to_string(order));
        std::vector<std::future<PointOutcome>> runs(kits.size());
        for (size_t n = 0; n < kits.size(); ++n) {
            size_t i = order == 0 ? n : kits.size() - 1 - n;
            runs[i] = std::async(std::launch::async, [&, i] {
                Simulator simulator(root, Cache("", false), SpiceOptions{}, 1);
                return simulator.run_points(point(i), "share")[0];
            });
        }
        for (size_t i = 0; i < kits.size(); ++i) {
            PointOutcome outcome = runs[i].get();
            ASSERT_TRUE(outcome.ok) << outcome.error;
            EXPECT_DOUBLE_EQ(outcome.result.delay.at("v(y)"), alone[i]);
        }
        EXPECT_TRUE(fs::is_empty(root));
    }
}

TEST(RunControl, FolderLockRefusesASecondHolder)
{
    TempFolder folder;
    {
        FolderLock first(folder / "db", "char at tt_025C_1v80");
        try {
            FolderLock second(folder / "db", "char at tt_025C_1v80");
            FAIL() << "a second lock was given";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find("in use by char at tt_025C_1v80 (pid " +
                                                     std::to_string(getpid()) + ")"),
                      std::string::npos)
                << error.what();
        }
    }
    FolderLock again(folder / "db", "char at tt_025C_1v80");
}

TEST(RunControl, ChildRunsAndAMissingProgramFails)
{
    EXPECT_EQ(stop_signal(), 0);
    ChildCommand command;
    command.arguments = {"sh", "-c", "echo threads=$OMP_NUM_THREADS; pwd; exit 3"};
    TempFolder folder;
    command.folder = folder.path();
    command.output = "child.log";
    command.environment = {"OMP_NUM_THREADS=1"};
    int status = wait_child(start_child(command));
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 3);
    EXPECT_EQ(read_file(folder / "child.log"), "threads=1\n" + fs::canonical(folder.path()).string() + "\n");

    command.arguments = {"nokit-no-such-program"};
    EXPECT_THROW(start_child(command), Error);
}

// a dc cache entry of the wrong shape is run again, as an unreadable one is
TEST(RunControl, WrongShapeDcEntryIsRunAgain)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(inv8, corner, folder / "build");
    Cache cache(folder / "cache");
    Simulator::DcResult first;
    {
        Simulator simulator(folder / "runs", cache, SpiceOptions{}, 1);
        first = simulator.run_dc(kit.setup);
        EXPECT_EQ(simulator.decks_run(), 1);
    }
    std::vector<std::string> entries;
    for (const auto& entry : fs::recursive_directory_iterator(folder / "cache"))
        if (entry.is_regular_file())
            entries.push_back(entry.path().string());
    ASSERT_EQ(entries.size(), 1u);
    std::string good = read_file(entries[0]);
    nlohmann::json entry = nlohmann::json::parse(good);

    std::vector<nlohmann::json> wrong = {nlohmann::json::array()};
    nlohmann::json missing_value = entry.at("result");
    missing_value[1].erase("i(vvpwr)");
    wrong.push_back(missing_value);
    nlohmann::json text_value = entry.at("result");
    text_value[0]["v(y)"] = "1.8";
    wrong.push_back(text_value);
    for (const nlohmann::json& result : wrong) {
        SCOPED_TRACE(result.dump().substr(0, 80));
        nlohmann::json broken = entry;
        broken["result"] = result;
        write_atomic(entries[0], broken.dump() + "\n");
        Simulator simulator(folder / "runs", cache, SpiceOptions{}, 1);
        Simulator::DcResult again = simulator.run_dc(kit.setup);
        EXPECT_EQ(simulator.decks_run(), 1);
        EXPECT_EQ(again.table.values, first.table.values);
        EXPECT_EQ(nlohmann::json::parse(read_file(entries[0])), entry);
    }
}
