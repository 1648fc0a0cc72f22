#include "sim_test_support.h"

#include "common/files.h"

#include <gtest/gtest.h>

#include <cerrno>
#include <chrono>
#include <csignal>
#include <filesystem>
#include <thread>

#include <sys/wait.h>
#include <unistd.h>

using namespace unripple;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";

constexpr int polls = 3000;
constexpr auto poll_interval = std::chrono::milliseconds(10);

// extract as a terminal's foreground job runs it, with Magic named by UNRIPPLE_MAGIC
struct ExtractChild {
    pid_t pid = -1;
    std::string err, out;

    ExtractChild(const TempFolder& folder, const std::string& magic)
        : err(folder / "stderr.txt"), out(folder / "stdout.txt")
    {
        std::vector<std::string> words = {UNRIPPLE_BINARY, "extract", "--cells", folder / "cells.txt",
                                          "--build",       folder / "build"};
        std::vector<char*> argv;
        for (std::string& word : words)
            argv.push_back(word.data());
        argv.push_back(nullptr);
        std::vector<std::string> settings;
        for (char** entry = environ; *entry; ++entry)
            if (std::string(*entry).rfind("UNRIPPLE_MAGIC=", 0) != 0)
                settings.push_back(*entry);
        settings.push_back("UNRIPPLE_MAGIC=" + magic);
        std::vector<char*> environment;
        for (std::string& setting : settings)
            environment.push_back(setting.data());
        environment.push_back(nullptr);

        pid = fork();
        if (pid == 0) {
            signal(SIGINT, SIG_DFL);
            signal(SIGTERM, SIG_DFL);
            if (!freopen(err.c_str(), "w", stderr) || !freopen(out.c_str(), "w", stdout) ||
                chdir(UNRIPPLE_SOURCE_DIR) != 0)
                _exit(127);
            execve(argv[0], argv.data(), environment.data());
            _exit(127);
        }
    }

    int wait_status()
    {
        for (int poll = 0; poll < polls; ++poll) {
            int status = 0;
            if (waitpid(pid, &status, WNOHANG) == pid) {
                pid = -1;
                return status;
            }
            std::this_thread::sleep_for(poll_interval);
        }
        return -1;
    }

    ~ExtractChild()
    {
        if (pid > 0) {
            kill(pid, SIGKILL);
            waitpid(pid, nullptr, 0);
        }
    }
};

}

TEST(ExtractStop, SignalEndsMagicAndLeavesNoRunFolder)
{
    for (auto [signal_number, name, exit_status] : {std::tuple{SIGINT, "SIGINT", 130}, std::tuple{SIGTERM, "SIGTERM", 143}}) {
        SCOPED_TRACE(name);
        TempFolder folder;
        write_atomic(folder / "cells.txt", inv8 + "\n");

        // a Magic that names its process and waits to be ended
        std::string started = folder / "magic.pid";
        std::string magic = folder / "magic";
        write_atomic(magic, "#!/bin/sh\necho $$ > " + unripple_test::shell_quote(started + ".part") + "\nmv " +
                                unripple_test::shell_quote(started + ".part") + " " + unripple_test::shell_quote(started) +
                                "\nexec sleep infinity\n");
        fs::permissions(magic, fs::perms::owner_all);

        ExtractChild run(folder, magic);
        pid_t extract_pid = run.pid;
        bool magic_runs = false;
        for (int poll = 0; poll < polls && !magic_runs; ++poll) {
            magic_runs = file_exists(started);
            if (!magic_runs)
                std::this_thread::sleep_for(poll_interval);
        }
        ASSERT_TRUE(magic_runs) << read_file(run.err);
        pid_t magic_pid = std::stoi(read_file(started));
        std::string run_folder = folder / ("build/runs/extract." + std::to_string(extract_pid));
        ASSERT_TRUE(fs::is_directory(run_folder));

        ASSERT_EQ(kill(extract_pid, signal_number), 0);
        int status = run.wait_status();
        std::string err = read_file(run.err);
        ASSERT_NE(status, -1) << "extract did not end: " << err;
        ASSERT_TRUE(WIFEXITED(status)) << err;
        EXPECT_EQ(WEXITSTATUS(status), exit_status) << err;
        ASSERT_EQ(text_lines(err).size(), 1u) << err;
        EXPECT_EQ(err.rfind(std::string("unripple: stopped by ") + name, 0), 0u) << err;
        EXPECT_EQ(read_file(run.out), "");

        EXPECT_FALSE(fs::exists(run_folder));
        EXPECT_FALSE(fs::exists(folder / "build/netlists"));
        EXPECT_TRUE(kill(magic_pid, 0) != 0 && errno == ESRCH) << "Magic " << magic_pid << " still runs";
    }
}
