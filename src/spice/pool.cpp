#include "spice/pool.h"

#include <atomic>
#include <exception>
#include <mutex>
#include <thread>

namespace unripple {

std::vector<std::string> run_pool(const std::vector<std::function<void(int)>>& jobs, int workers)
{
    std::vector<std::string> failures(jobs.size());
    std::atomic<size_t> next{0};
    auto work = [&](int worker) {
        for (size_t job = next++; job < jobs.size(); job = next++) {
            try {
                jobs[job](worker);
            } catch (const std::exception& error) {
                failures[job] = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    int count = std::max(1, std::min<int>(workers, int(jobs.size())));
    for (int worker = 0; worker < count; ++worker)
        threads.emplace_back(work, worker);
    for (std::thread& thread : threads)
        thread.join();

    std::vector<std::string> messages;
    for (const std::string& failure : failures)
        if (!failure.empty())
            messages.push_back(failure);
    return messages;
}

}
