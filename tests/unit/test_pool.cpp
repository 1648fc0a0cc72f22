#include "spice/pool.h"

#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <stdexcept>
#include <thread>

using namespace unripple;

TEST(Pool, EveryJobRunsOnce)
{
    constexpr int jobs = 40;
    std::vector<std::atomic<int>> runs(jobs);
    std::vector<std::atomic<int>> workers(jobs);
    std::vector<std::function<void(int)>> work;
    for (int job = 0; job < jobs; ++job)
        work.push_back([&, job](int worker) {
            ++runs[job];
            workers[job] = worker;
            std::this_thread::sleep_for(std::chrono::microseconds(100 * (job % 7)));
        });

    EXPECT_TRUE(run_pool(work, 3).empty());
    for (int job = 0; job < jobs; ++job) {
        EXPECT_EQ(runs[job], 1) << job;
        EXPECT_GE(workers[job], 0) << job;
        EXPECT_LT(workers[job], 3) << job;
    }
}

TEST(Pool, FailuresComeBackInJobOrder)
{
    // the later failing jobs finish first
    std::vector<std::function<void(int)>> work;
    for (int job = 0; job < 12; ++job)
        work.push_back([job](int) {
            if (job % 4 != 1)
                return;
            std::this_thread::sleep_for(std::chrono::milliseconds(3 * (12 - job)));
            throw std::runtime_error("job " + std::to_string(job) + " failed");
        });

    std::vector<std::string> messages = run_pool(work, 3);
    EXPECT_EQ(messages, (std::vector<std::string>{"job 1 failed", "job 5 failed", "job 9 failed"}));
}

TEST(Pool, FewerJobsThanWorkers)
{
    std::atomic<int> runs{0};
    std::vector<std::function<void(int)>> work(2, [&](int) { ++runs; });
    EXPECT_TRUE(run_pool(work, 8).empty());
    EXPECT_EQ(runs, 2);

    EXPECT_TRUE(run_pool({}, 3).empty());

    // no worker asked for still runs the jobs on one
    runs = 0;
    EXPECT_TRUE(run_pool(work, 0).empty());
    EXPECT_EQ(runs, 2);
}
