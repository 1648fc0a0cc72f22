#include "spice/cache.h"
#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <fcntl.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

Cache::Cache(std::string folder, bool enabled)
    : folder_(std::move(folder)), enabled_(enabled), faults_(std::make_shared<Faults>())
{
}

std::string Cache::path(const std::string& key) const
{
    if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error("cache key is not a SHA-256: " + key);
    return folder_ + "/" + key.substr(0, 2) + "/" + key + ".json";
}

void Cache::check() const
{
    if (!enabled_)
        return;
    if (folder_.empty())
        throw Error("the cache folder is named by an empty string");
    std::string failed = "cache folder " + folder_;
    std::error_code error;
    if (fs::exists(folder_, error) && !fs::is_directory(folder_, error))
        throw Error(failed + " is a file, not a folder");

    // A folder still to be made is left unmade, so that bad input found later leaves nothing
    // behind. Its nearest existing parent must be a folder that can be written.
    if (!fs::exists(folder_, error)) {
        fs::path parent = fs::path(folder_).parent_path();
        while (!parent.empty() && !fs::exists(parent, error))
            parent = parent.parent_path();
        if (parent.empty())
            parent = ".";
        if (!fs::is_directory(parent, error))
            throw Error(failed + " cannot be made: " + parent.string() + " is a file");
        if (::access(parent.c_str(), W_OK | X_OK) != 0)
            throw Error(failed + " cannot be made in " + parent.string() + ": " + std::strerror(errno));
        return;
    }

    // a file made and removed, because permission bits alone say nothing for root or an ACL
    std::string probe = folder_ + "/.probe." + std::to_string(::getpid());
    int descriptor = ::open(probe.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (descriptor < 0)
        throw Error(failed + " cannot be written: " + std::strerror(errno));
    ::close(descriptor);
    if (::unlink(probe.c_str()) != 0)
        throw Error(failed + " cannot be written: " + std::strerror(errno));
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
    std::string file = path(key);
    nlohmann::json entry = {{"key", key}, {"result", value}};
    try {
        write_atomic(file, entry.dump() + "\n");
    } catch (const std::exception& error) {
        std::lock_guard<std::mutex> guard(faults_->lock);
        if (faults_->count++ == 0)
            std::cerr << "unripple: warning: cache folder " + folder_ +
                             " cannot be written, so results are kept but not cached (first error: " + error.what() +
                             ")\n"
                      << std::flush;
    }
}

int Cache::failed_writes() const
{
    std::lock_guard<std::mutex> guard(faults_->lock);
    return faults_->count;
}

std::string default_cache_folder(const std::string& build)
{
    const char* folder = std::getenv("UNRIPPLE_CACHE");
    return folder && *folder ? folder : build + "/cache";
}

}
