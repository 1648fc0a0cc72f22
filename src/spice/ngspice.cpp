#include "spice/ngspice.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/process.h"

#include <array>
#include <cstdio>
#include <mutex>

namespace unripple {

// lines of an ngspice log that mean the run cannot be trusted; ngspice's own closing
// "fatal error" line says nothing of the cause, so it is quoted only when nothing else is found
static std::string first_error(const std::string& log, bool failed)
{
    static const char* const marks[] = {
        "Error:", "error:", "ERROR", "Timestep too small", "simulation(s) aborted",
        "doAnalyses:", "singular matrix", "could not find", "Unknown model", "unknown subckt",
        "run simulation(s) aborted", "no such vector", "gmin stepping failed", "source stepping failed"};
    std::string generic;
    for (const std::string& line : split_lines(log))
        for (const char* mark : marks)
            if (line.find(mark) != std::string::npos || (failed && line.find("not found") != std::string::npos)) {
                if (line.find("fatal error in ngspice") == std::string::npos)
                    return trim(line);
                if (generic.empty())
                    generic = trim(line);
            }
    return generic;
}

void run_ngspice(const std::string& folder, const std::string& deck, const SpiceOptions& options)
{
    std::string log_name = deck.substr(0, deck.rfind('.')) + ".log";
    ChildCommand command;
    command.arguments = split_words(options.launcher);
    command.arguments.insert(command.arguments.end(), {"ngspice", "-b", deck});
    command.folder = folder;
    command.output = log_name;
    command.environment = {"OMP_NUM_THREADS=1"};
    int status = wait_child(start_child(command));

    // a run ended by a stop says nothing of the deck
    throw_if_stopped();

    std::string log_path = folder + "/" + log_name;
    std::string log = file_exists(log_path) ? read_file(log_path) : "";
    std::string how = failure_text(status);
    bool failed = !how.empty();
    std::string error = first_error(log, failed);
    if (failed) {
        throw Error("ngspice failed on " + folder + "/" + deck + " (" + how + ")" +
                    (error.empty() ? "" : ": " + error));
    }
    if (!error.empty())
        throw Error("ngspice reported an error on " + folder + "/" + deck + ": " + error);
}

const std::string& ngspice_version()
{
    static std::once_flag once;
    static std::string version;
    std::call_once(once, [] {
        FILE* pipe = popen("ngspice --version 2>&1", "r");
        if (!pipe)
            throw Error("cannot start ngspice");
        std::array<char, 512> buffer{};
        std::string text;
        while (fgets(buffer.data(), int(buffer.size()), pipe))
            text += buffer.data();
        int status = pclose(pipe);
        for (const std::string& line : split_lines(text))
            if (line.find("ngspice-") != std::string::npos) {
                version = trim(line);
                break;
            }
        if (status != 0 || version.empty())
            throw Error("ngspice is missing or gave no version");
    });
    return version;
}

}
