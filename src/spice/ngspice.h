#pragma once

#include <string>

namespace unripple {

struct SpiceOptions {
    std::string launcher;    // prefix for a batch system, such as "srun -n1 -c1"; empty runs locally
};

// runs ngspice -b on deck (a file name inside folder) with one thread, writing its log beside it.
// throws Error when ngspice exits non-zero or its log reports an error, quoting the first such line
void run_ngspice(const std::string& folder, const std::string& deck, const SpiceOptions& options);

// the first line of ngspice --version, for the cache key
const std::string& ngspice_version();

}
