#pragma once

#include <nlohmann/json.hpp>

#include <optional>
#include <string>

namespace unripple {

// reduced results by SHA-256 key, one small JSON file each; never waveforms
class Cache {
public:
    explicit Cache(std::string folder, bool enabled = true);
    std::optional<nlohmann::json> get(const std::string& key) const;
    void put(const std::string& key, const nlohmann::json& value) const;
    const std::string& folder() const { return folder_; }

private:
    std::string path(const std::string& key) const;
    std::string folder_;
    bool enabled_;
};

// build/cache, or UNRIPPLE_CACHE when set
std::string default_cache_folder();

}
