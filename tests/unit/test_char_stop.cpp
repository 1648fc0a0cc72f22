#include "sim_test_support.h"

#include "char/characterise.h"
#include "common/files.h"

#include <gtest/gtest.h>

#include <csignal>
#include <filesystem>
#include <regex>

#include <sys/wait.h>
#include <unistd.h>

using namespace unripple;
using unripple_test::TempFolder;
using unripple_test::UnrippleChild;
using unripple_test::wait_until;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";

size_t cache_entries(const std::string& cache)
{
    size_t count = 0;
    if (fs::is_directory(cache))
        for (const auto& entry : fs::recursive_directory_iterator(cache))
            count += entry.is_regular_file() && entry.path().extension() == ".json";
    return count;
}

// the numbers of the first line that matches, or nothing
std::vector<size_t> numbers_of(const std::string& log, const std::regex& pattern)
{
    std::smatch match;
    for (const std::string& line : split_lines(log))
        if (std::regex_match(line, match, pattern)) {
            std::vector<size_t> numbers;
            for (size_t i = 1; i < match.size(); ++i)
                numbers.push_back(std::stoul(match[i]));
            return numbers;
        }
    return {};
}

void expect_stopped_by_sigint(int status, const std::string& log)
{
    ASSERT_NE(status, -1) << "char did not end: " << log;
    ASSERT_TRUE(WIFEXITED(status)) << log;
    EXPECT_EQ(WEXITSTATUS(status), 130) << log;
    std::vector<std::string> reasons;
    for (const std::string& line : text_lines(log))
        if (line.rfind("unripple: ", 0) == 0)
            reasons.push_back(line);
    ASSERT_EQ(reasons.size(), 1u) << log;
    EXPECT_EQ(reasons.front().rfind("unripple: stopped by SIGINT; ", 0), 0u) << reasons.front();
}

}

// inv_8 on one worker runs its grid as one deck of 170 points, after the truth table, the
// compact parameters and two probe points
TEST(CharStop, PointsFinishedBeforeSigintComeFromTheCacheNextRun)
{
    TempFolder folder;
    write_atomic(folder / "cells.txt", inv8 + "\n");
    std::string cache = folder / "cache";
    std::vector<std::string> arguments = {"char",  "--cells", folder / "cells.txt", "--build", folder / "build",
                                          "--cache", cache,    "-j",                "1"};
    const std::regex grid_start(R"(char: grid: 1 decks, (\d+) points to simulate, (\d+) from the cache)");

    // stopped a few points into the grid deck
    size_t before_grid = 0;
    {
        UnrippleChild run(arguments, folder / "first.txt");
        ASSERT_TRUE(wait_until([&] { return !numbers_of(run.log(), grid_start).empty(); })) << run.log();
        before_grid = cache_entries(cache);
        ASSERT_TRUE(wait_until([&] { return cache_entries(cache) >= before_grid + 3; })) << run.log();
        ASSERT_EQ(kill(run.pid, SIGINT), 0);
        int status = run.wait_status();
        std::string log = run.log();
        expect_stopped_by_sigint(status, log);

        size_t kept = cache_entries(cache) - before_grid;
        std::vector<size_t> printed =
            numbers_of(log, std::regex(R"(char: grid: (\d+)/(\d+) points run before the stop)"));
        ASSERT_EQ(printed.size(), 2u) << log;
        EXPECT_EQ(printed[0], kept) << log;
        EXPECT_GE(printed[0], 3u) << log;
        EXPECT_LT(printed[0], printed[1]) << log;
        EXPECT_EQ(log.find(std::to_string(printed[1]) + "/" + std::to_string(printed[1])), std::string::npos) << log;
        EXPECT_FALSE(fs::exists(status_path(folder / "build", "tt_025C_1v80", "plain", inv8)));
    }
    size_t kept = cache_entries(cache) - before_grid;

    // the next run takes them from the cache; it is stopped as soon as it says so
    UnrippleChild rerun(arguments, folder / "second.txt");
    ASSERT_TRUE(wait_until([&] { return !numbers_of(rerun.log(), grid_start).empty(); })) << rerun.log();
    ASSERT_EQ(kill(rerun.pid, SIGINT), 0);
    int status = rerun.wait_status();
    std::string log = rerun.log();
    expect_stopped_by_sigint(status, log);
    std::vector<size_t> counts = numbers_of(log, grid_start);
    ASSERT_EQ(counts.size(), 2u) << log;
    EXPECT_GE(counts[1], kept) << log;
    EXPECT_EQ(counts[0] + counts[1], 170u) << log;
}
