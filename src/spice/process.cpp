#include "spice/process.h"
#include "common/files.h"

#include <atomic>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstring>
#include <filesystem>
#include <mutex>
#include <set>
#include <thread>

#include <fcntl.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace unripple {

namespace {

std::atomic<int> requested{0};
std::mutex children_lock;
std::set<pid_t> children;

// polls of the grace period between SIGTERM and SIGKILL
constexpr int grace_polls = 40;
constexpr auto grace_poll = std::chrono::milliseconds(50);

void signal_children(int signal)
{
    std::lock_guard<std::mutex> guard(children_lock);
    for (pid_t pid : children)
        ::kill(-pid, signal);
}

void watch_signals(sigset_t set)
{
    while (true) {
        int signal = 0;
        if (sigwait(&set, &signal) != 0)
            continue;
        int none = 0;
        requested.compare_exchange_strong(none, signal);
        signal_children(SIGTERM);

        for (int poll = 0; poll < grace_polls; ++poll) {
            {
                std::lock_guard<std::mutex> guard(children_lock);
                if (children.empty())
                    break;
            }
            std::this_thread::sleep_for(grace_poll);
        }
        signal_children(SIGKILL);
    }
}

bool ignored_at_start(int signal)
{
    struct sigaction action {};
    return sigaction(signal, nullptr, &action) == 0 && action.sa_handler == SIG_IGN;
}

// The child changes folder before exec, so a relative path is made absolute here, where it
// still means what the caller meant.
std::string find_executable(const std::string& name)
{
    if (name.find('/') != std::string::npos)
        return std::filesystem::absolute(name).string();
    const char* path = std::getenv("PATH");
    std::string folders = path ? path : "/usr/bin:/bin";
    size_t start = 0;
    while (start <= folders.size()) {
        size_t colon = folders.find(':', start);
        std::string folder = folders.substr(start, colon == std::string::npos ? std::string::npos : colon - start);
        std::string candidate = (folder.empty() ? "." : folder) + "/" + name;
        if (::access(candidate.c_str(), X_OK) == 0)
            return std::filesystem::absolute(candidate).string();
        if (colon == std::string::npos)
            break;
        start = colon + 1;
    }
    throw Error(name + " is not on PATH");
}

}

Stopped::Stopped(int signal)
    : Error(std::string("stopped by ") + (signal == SIGINT ? "SIGINT" : signal == SIGTERM ? "SIGTERM" : "a signal")),
      signal_(signal)
{
}

void catch_stop_signals()
{
    sigset_t set;
    sigemptyset(&set);
    for (int signal : {SIGINT, SIGTERM})
        if (!ignored_at_start(signal))
            sigaddset(&set, signal);
    pthread_sigmask(SIG_BLOCK, &set, nullptr);
    std::thread(watch_signals, set).detach();
}

int stop_signal()
{
    return requested.load();
}

void throw_if_stopped()
{
    if (int signal = stop_signal())
        throw Stopped(signal);
}

pid_t start_child(const ChildCommand& command)
{
    if (command.arguments.empty())
        throw Error("no command to start");

    // everything the child needs is made before fork, because only async-signal-safe calls
    // may follow fork in a process with threads
    std::string program = find_executable(command.arguments.front());
    std::vector<char*> arguments;
    for (const std::string& argument : command.arguments)
        arguments.push_back(const_cast<char*>(argument.c_str()));
    arguments.push_back(nullptr);

    std::vector<std::string> environment_text;
    for (char** entry = environ; entry && *entry; ++entry) {
        std::string text(*entry);
        bool replaced = false;
        for (const std::string& own : command.environment)
            replaced |= text.compare(0, own.find('=') + 1, own, 0, own.find('=') + 1) == 0;
        if (!replaced)
            environment_text.push_back(text);
    }
    for (const std::string& own : command.environment)
        environment_text.push_back(own);
    std::vector<char*> environment;
    for (const std::string& text : environment_text)
        environment.push_back(const_cast<char*>(text.c_str()));
    environment.push_back(nullptr);

    std::string output = command.folder + "/" + command.output;
    pid_t parent = ::getpid();

    // the lock spans fork and registration, so a stop either finds the child or is seen here first
    std::lock_guard<std::mutex> guard(children_lock);
    throw_if_stopped();
    pid_t pid = ::fork();
    if (pid < 0)
        throw Error(std::string("cannot start ") + program + ": " + std::strerror(errno));
    if (pid == 0) {
        sigset_t none;
        sigemptyset(&none);
        sigprocmask(SIG_SETMASK, &none, nullptr);
        ::setpgid(0, 0);
        ::prctl(PR_SET_PDEATHSIG, SIGKILL);
        if (::getppid() != parent)
            _exit(127);
        int log = ::open(output.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int null = ::open("/dev/null", O_RDONLY);
        if (log < 0 || null < 0 || ::chdir(command.folder.c_str()) != 0)
            _exit(127);
        ::dup2(null, 0);
        ::dup2(log, 1);
        ::dup2(log, 2);
        ::execve(program.c_str(), arguments.data(), environment.data());
        _exit(127);
    }
    ::setpgid(pid, pid);
    children.insert(pid);
    return pid;
}

int wait_child(pid_t pid)
{
    // the child is reaped only after it has left the set, so a stop never signals a reused id
    siginfo_t info{};
    while (::waitid(P_PID, pid, &info, WEXITED | WNOWAIT) != 0 && errno == EINTR) {
    }
    {
        std::lock_guard<std::mutex> guard(children_lock);
        children.erase(pid);
    }
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw Error("lost child process " + std::to_string(pid) + ": " + std::strerror(errno));
    }
    return status;
}

std::string failure_text(int status)
{
    if (WIFEXITED(status))
        return WEXITSTATUS(status) == 0 ? "" : "exit " + std::to_string(WEXITSTATUS(status));
    return "signal " + std::to_string(WTERMSIG(status));
}

}
