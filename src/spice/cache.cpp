#include "spice/cache.h"
#include "common/error.h"
#include "common/files.h"

#include <cstdlib>

namespace unripple {

Cache::Cache(std::string folder, bool enabled) : folder_(std::move(folder)), enabled_(enabled) {}

std::string Cache::path(const std::string& key) const
{
    if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error("cache key is not a SHA-256: " + key);
    return folder_ + "/" + key.substr(0, 2) + "/" + key + ".json";
}

std::optional<nlohmann::json> Cache::get(const std::string& key) const
{
    if (!enabled_)
        return std::nullopt;
    std::string file = path(key);
    if (!file_exists(file))
        return std::nullopt;
    try {
        nlohmann::json value = nlohmann::json::parse(read_file(file));
        if (value.is_object() && value.value("key", "") == key)
            return value.at("result");
    } catch (const std::exception&) {
    }
    // an entry that does not read back is treated as absent and run again
    return std::nullopt;
}

void Cache::put(const std::string& key, const nlohmann::json& value) const
{
    if (!enabled_)
        return;
    nlohmann::json entry = {{"key", key}, {"result", value}};
    write_atomic(path(key), entry.dump() + "\n");
}

std::string default_cache_folder()
{
    const char* folder = std::getenv("UNRIPPLE_CACHE");
    return folder && *folder ? folder : "build/cache";
}

}
