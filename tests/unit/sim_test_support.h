#pragma once

#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "spice/netlist.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <thread>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

namespace unripple_test {

namespace fs = std::filesystem;

// fresh temporary folder, kept when the test has failed
class TempFolder {
public:
    TempFolder()
    {
        std::string pattern = (fs::temp_directory_path() / "unripple_test_XXXXXX").string();
        std::vector<char> name(pattern.begin(), pattern.end());
        name.push_back('\0');
        if (!mkdtemp(name.data()))
            throw std::runtime_error("cannot make a temporary folder from " + pattern);
        path_ = name.data();
    }
    ~TempFolder()
    {
        if (::testing::Test::HasFailure()) {
            std::cerr << "kept " << path_ << std::endl;
            return;
        }
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    TempFolder(const TempFolder&) = delete;
    TempFolder& operator=(const TempFolder&) = delete;

    const std::string& path() const { return path_; }
    std::string operator/(const std::string& name) const { return path_ + "/" + name; }

private:
    std::string path_;
};

inline std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

struct CommandResult {
    int status = -1;
    std::string out, err;
};

// a binary started from folder with its arguments, its output kept in scratch
inline CommandResult run_in(const std::string& folder, const std::string& binary,
                            const std::vector<std::string>& arguments, const std::string& scratch,
                            const std::map<std::string, std::string>& environment)
{
    std::string command = "cd " + shell_quote(folder) + " && env";
    for (const auto& [name, value] : environment)
        command += " " + name + "=" + shell_quote(value);
    command += " " + binary;
    for (const std::string& argument : arguments)
        command += " " + shell_quote(argument);
    std::string out = scratch + "/stdout.txt", err = scratch + "/stderr.txt";
    command += " >" + shell_quote(out) + " 2>" + shell_quote(err);

    CommandResult result;
    int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = unripple::file_exists(out) ? unripple::read_file(out) : "";
    result.err = unripple::file_exists(err) ? unripple::read_file(err) : "";
    return result;
}

// the built binary, run from the repository root
inline CommandResult run_unripple(const std::vector<std::string>& arguments, const std::string& scratch,
                                  const std::map<std::string, std::string>& environment = {})
{
    return run_in(UNRIPPLE_SOURCE_DIR, shell_quote(UNRIPPLE_BINARY), arguments, scratch, environment);
}

// Root writes into any folder whatever its mode, so under root the child that must meet an
// unwritable folder runs as nobody through setpriv. Otherwise chmod is enough.
constexpr unsigned nobody_id = 65534;

inline std::string unprivileged_prefix()
{
    return ::geteuid() == 0 ? "setpriv --reuid=65534 --regid=65534 --clear-groups " : "";
}

// the binary as run_unprivileged starts it, copied into scratch under root so that nobody can
// reach it wherever the source tree lies
inline std::string unprivileged_binary(const std::string& scratch)
{
    return ::geteuid() == 0 ? scratch + "/bin/unripple" : std::string(UNRIPPLE_BINARY);
}

// Makes folder, which lies under scratch, unwritable for run_unprivileged's child, and everything
// else under scratch its own. Returns why that failed, or an empty string once the child has run
// the binary and has been refused a file in folder.
inline std::string make_unwritable(const std::string& scratch, const std::string& folder)
{
    std::error_code error;
    if (::geteuid() == 0) {
        fs::create_directories(scratch + "/bin");
        fs::copy_file(UNRIPPLE_BINARY, unprivileged_binary(scratch), fs::copy_options::overwrite_existing, error);
        if (error)
            return "cannot copy " + std::string(UNRIPPLE_BINARY) + ": " + error.message();
        for (const auto& entry : fs::recursive_directory_iterator(scratch))
            if (::lchown(entry.path().c_str(), nobody_id, nobody_id) != 0)
                return "cannot hand " + entry.path().string() + " to nobody";
        if (::chown(scratch.c_str(), nobody_id, nobody_id) != 0 || ::chown(folder.c_str(), 0, 0) != 0 ||
            ::chmod(folder.c_str(), 0755) != 0)
            return "cannot set the owners under " + scratch;
    } else if (::chmod(folder.c_str(), 0555) != 0) {
        return "cannot make " + folder + " read-only";
    }

    std::string probe = folder + "/probe";
    std::string write = unprivileged_prefix() + "sh -c " + shell_quote("echo x > " + shell_quote(probe)) + " 2>/dev/null";
    std::string start = unprivileged_prefix() + shell_quote(unprivileged_binary(scratch)) + " --help >/dev/null 2>&1";
    if (std::system(write.c_str()) == 0 || fs::exists(probe)) {
        fs::remove(probe, error);
        return folder + " is still writable for the child";
    }
    if (std::system(start.c_str()) != 0)
        return "the child cannot run " + unprivileged_binary(scratch);
    return "";
}

// the binary as the child of make_unwritable, from scratch
inline CommandResult run_unprivileged(const std::vector<std::string>& arguments, const std::string& scratch,
                                      const std::map<std::string, std::string>& environment = {})
{
    return run_in(scratch, unprivileged_prefix() + shell_quote(unprivileged_binary(scratch)), arguments, scratch,
                  environment);
}

inline std::vector<std::string> text_lines(const std::string& text)
{
    std::vector<std::string> lines;
    for (const std::string& line : unripple::split_lines(text))
        if (!unripple::trim(line).empty())
            lines.push_back(line);
    return lines;
}

// within a share of the reference, or within the floor where that is larger
inline bool agrees(double value, double reference, double share, double floor)
{
    return std::fabs(value - reference) <= std::max(share * std::fabs(reference), floor);
}

// "name = number" lines of an ngspice log, as .meas and print write them
inline std::map<std::string, double> measurements(const std::string& log)
{
    static const std::regex line(R"(^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\b.*$)");
    std::map<std::string, double> values;
    std::smatch match;
    for (const std::string& text : unripple::split_lines(log))
        if (std::regex_match(text, match, line))
            values[match[1]] = std::stod(match[2]);
    return values;
}

// files under a folder and their bytes
inline std::map<std::string, std::string> snapshot(const std::string& folder)
{
    std::map<std::string, std::string> files;
    if (!fs::is_directory(folder))
        return files;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files[entry.path().string()] = unripple::read_file(entry.path().string());
    return files;
}

// deck setup of a kit cell
struct KitCell {
    unripple::CellSetup setup;
    unripple::CellGrids grids;   // in seconds and farads
    std::string inputs_hash;     // what lib compares with a database's
};

inline KitCell kit_cell(const std::string& cell, const std::string& corner_name, const std::string& folder,
                        const std::string& netlist_kind = "plain")
{
    unripple::prepare_netlists({cell}, folder, netlist_kind);
    unripple::Corner corner = unripple::parse_corner(corner_name);
    unripple::Kit kit = unripple::kit_for_cell(cell);
    unripple::LibGroup library = unripple::parse_liberty_file_cells(kit.liberty(corner.name), {cell});
    unripple::CellInputs inputs =
        unripple::cell_inputs(cell, corner, unripple::read_header(library), library, folder, netlist_kind);
    return {inputs.setup, inputs.grids, inputs.hash};
}

// wrdata columns in deck order
inline std::vector<std::string> written_vectors(const unripple::CellSetup& setup)
{
    return unripple::saved_vectors(setup);
}


// the 2x2 inv_8 database of tests/fixtures under the cell's name, stamped with the cell's current
// inputs, and its status, as char would leave them in build
inline void write_fixture_database(const std::string& build, const std::string& cell,
                                   const std::string& corner = "tt_025C_1v80")
{
    nlohmann::json db = nlohmann::json::parse(unripple::read_file("tests/fixtures/inv_8_database.json"));
    db["cell"] = cell;
    db["inputs_hash"] = kit_cell(cell, corner, build).inputs_hash;
    unripple::write_atomic(unripple::database_path(build, corner, "plain", cell), db.dump(1) + "\n");
    nlohmann::json status = {{"cell", cell}, {"inputs_hash", db["inputs_hash"]}, {"status", "ok"}};
    unripple::write_atomic(unripple::status_path(build, corner, "plain", cell), status.dump(2) + "\n");
}

// polls of 10 ms while a test waits for a child, counted and never timed
constexpr int child_polls = 6000;

inline bool wait_until(const std::function<bool()>& ready, int polls = child_polls)
{
    for (int poll = 0; poll < polls; ++poll) {
        if (ready())
            return true;
        std::this_thread::sleep_for(std::chrono::milliseconds(10));
    }
    return ready();
}

// unripple started by fork and exec, so that the test holds its process id and can signal it;
// SIGINT and SIGTERM are at their defaults, as in a terminal's foreground job
struct UnrippleChild {
    pid_t pid = -1;
    std::string err, out;

    UnrippleChild(const std::vector<std::string>& arguments, const std::string& err_file,
                  const std::string& out_file = "/dev/null", const std::map<std::string, std::string>& environment = {},
                  bool own_group = false)
        : err(err_file), out(out_file)
    {
        std::vector<std::string> words = {UNRIPPLE_BINARY};
        words.insert(words.end(), arguments.begin(), arguments.end());
        std::vector<char*> argv;
        for (std::string& word : words)
            argv.push_back(word.data());
        argv.push_back(nullptr);
        std::vector<std::string> settings;
        for (char** entry = environ; *entry; ++entry) {
            std::string setting = *entry;
            if (!environment.count(setting.substr(0, setting.find('='))))
                settings.push_back(setting);
        }
        for (const auto& [name, value] : environment)
            settings.push_back(name + "=" + value);
        std::vector<char*> envp;
        for (std::string& setting : settings)
            envp.push_back(setting.data());
        envp.push_back(nullptr);

        pid = fork();
        if (pid == 0) {
            // a group of its own stands for a terminal's foreground job
            if (own_group)
                setpgid(0, 0);
            signal(SIGINT, SIG_DFL);
            signal(SIGTERM, SIG_DFL);
            if (!freopen(err.c_str(), "w", stderr) || !freopen(out.c_str(), "w", stdout) ||
                chdir(UNRIPPLE_SOURCE_DIR) != 0)
                _exit(127);
            execve(argv[0], argv.data(), envp.data());
            _exit(127);
        }
        if (own_group)
            setpgid(pid, pid);
    }
    UnrippleChild(const UnrippleChild&) = delete;
    UnrippleChild& operator=(const UnrippleChild&) = delete;

    std::string log() const { return unripple::file_exists(err) ? unripple::read_file(err) : ""; }

    // the wait status, or -1 when the process has not ended after the polls
    int wait_status()
    {
        int status = 0;
        if (!wait_until([&] { return waitpid(pid, &status, WNOHANG) == pid; }))
            return -1;
        pid = -1;
        return status;
    }

    ~UnrippleChild()
    {
        if (pid > 0) {
            kill(pid, SIGKILL);
            waitpid(pid, nullptr, 0);
        }
    }
};

// a refusal as every command gives it: exit 2 and one line, which is returned
inline std::string one_line_error(const CommandResult& result)
{
    EXPECT_EQ(result.status, 2) << result.out << result.err;
    std::vector<std::string> lines = text_lines(result.err);
    EXPECT_EQ(lines.size(), 1u) << result.err;
    return lines.empty() ? "" : lines.front();
}

}
