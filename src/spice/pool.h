#pragma once

#include <functional>
#include <string>
#include <vector>

namespace unripple {

// runs every job on at most workers threads; a job gets its worker number (for its run
// folder). The messages of jobs that threw are returned in job order.
std::vector<std::string> run_pool(const std::vector<std::function<void(int)>>& jobs, int workers);

}
