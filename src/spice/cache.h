#pragma once

#include <nlohmann/json.hpp>

#include <memory>
#include <mutex>
#include <optional>
#include <string>

namespace unripple {

// reduced results by SHA-256 key, one small JSON file each; never waveforms
class Cache {
public:
    explicit Cache(std::string folder, bool enabled = true);

    // throws naming the folder when it cannot be made or written, so a run stops before it
    // simulates; a folder that does not exist yet is not made here
    void check() const;

    std::optional<nlohmann::json> get(const std::string& key) const;

    // A write that fails leaves the caller's result as it is. The first failure of a run is
    // printed once as a warning that names the folder and the error, and the rest are counted.
    void put(const std::string& key, const nlohmann::json& value) const;

    const std::string& folder() const { return folder_; }
    int failed_writes() const;

private:
    // shared by every copy, as a simulator and the compact runs hold copies of one cache
    struct Faults {
        std::mutex lock;
        int count = 0;
    };

    std::string path(const std::string& key) const;
    std::string folder_;
    bool enabled_;
    std::shared_ptr<Faults> faults_;
};

// BUILD/cache, or UNRIPPLE_CACHE when set
std::string default_cache_folder(const std::string& build);

}
