#include "sim_test_support.h"

#include "common/files.h"

#include <gtest/gtest.h>

#include <cerrno>
#include <csignal>
#include <filesystem>

#include <sys/wait.h>
#include <unistd.h>

using namespace unripple;
using unripple_test::TempFolder;
using unripple_test::UnrippleChild;
using unripple_test::text_lines;

namespace fs = std::filesystem;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";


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

        UnrippleChild run({"extract", "--cells", folder / "cells.txt", "--build", folder / "build"},
                          folder / "stderr.txt", folder / "stdout.txt", {{"UNRIPPLE_MAGIC", magic}});
        pid_t extract_pid = run.pid;
        ASSERT_TRUE(unripple_test::wait_until([&] { return file_exists(started); })) << run.log();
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
