#pragma once

#include "common/error.h"

#include <string>
#include <vector>

#include <sys/types.h>

namespace unripple {

// SIGINT and SIGTERM are taken by one thread, which records the signal and ends every child
// process that is running. Call it in main before any other thread starts, because the
// signals must stay blocked in every thread. A signal ignored at start (a background job of
// a script) stays ignored.
void catch_stop_signals();

// the signal that asked for a stop, or 0
int stop_signal();

class Stopped : public Error {
public:
    explicit Stopped(int signal);
    int signal() const { return signal_; }

private:
    int signal_;
};

void throw_if_stopped();

struct ChildCommand {
    std::vector<std::string> arguments;     // the first is found on PATH unless it holds a slash
    std::string folder;                     // working folder
    std::string output;                     // stdout and stderr, relative to folder
    std::vector<std::string> environment;   // NAME=VALUE added to or replacing the inherited ones
};

// Starts the command in its own process group, so that a terminal's Ctrl-C reaches only
// this program, which then ends the child. The child is also killed when the thread that
// started it dies. Throws Stopped, without starting anything, once a stop was asked for.
pid_t start_child(const ChildCommand& command);

// waits for a child of start_child and returns its wait status
int wait_child(pid_t pid);

// "exit 3" or "signal 9" for a wait status, and empty for an exit with status 0
std::string failure_text(int status);

}
