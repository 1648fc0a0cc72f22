#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <unistd.h>

using namespace unripple;
namespace fs = std::filesystem;

namespace {

// a fresh folder per test, removed afterwards
struct TemporaryFolder {
    fs::path path;

    TemporaryFolder()
    {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        path = fs::temp_directory_path() /
               ("unripple_cache_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(path);
    }

    ~TemporaryFolder() { fs::remove_all(path); }
};

std::string entry_path(const fs::path& folder, const std::string& key)
{
    return (folder / key.substr(0, 2) / (key + ".json")).string();
}

const std::string key = sha256_hex("inv_8 tt_025C_1v80 point 3");
const nlohmann::json value = {{"delay", {{"v(y)", 4.25e-11}}}, {"event_energy", -1.04e-14}};

}

TEST(Cache, PutThenGet)
{
    TemporaryFolder temporary;
    const fs::path& folder = temporary.path;
    Cache cache(folder.string());
    EXPECT_FALSE(cache.get(key).has_value());

    cache.put(key, value);
    std::optional<nlohmann::json> found = cache.get(key);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(*found, value);
    EXPECT_TRUE(file_exists(entry_path(folder, key)));

    // another key is still absent
    EXPECT_FALSE(cache.get(sha256_hex("another point")).has_value());
}

TEST(Cache, KeyMustBeSha256)
{
    TemporaryFolder temporary;
    const fs::path& folder = temporary.path;
    Cache cache(folder.string());
    for (const std::string& bad : {key.substr(1), key + "0", key.substr(1) + "g", std::string("../") + key.substr(3),
                                   std::string()}) {
        EXPECT_THROW(cache.get(bad), Error) << bad;
        EXPECT_THROW(cache.put(bad, value), Error) << bad;
    }
}

TEST(Cache, CorruptEntryReadsAsAbsent)
{
    TemporaryFolder temporary;
    const fs::path& folder = temporary.path;
    Cache cache(folder.string());
    cache.put(key, value);

    write_atomic(entry_path(folder, key), "{\"key\": \"" + key + "\", \"result\": {\"delay\"");
    EXPECT_FALSE(cache.get(key).has_value());

    // an entry filed under the wrong key
    std::string other = sha256_hex("other");
    write_atomic(entry_path(folder, key), nlohmann::json({{"key", other}, {"result", value}}).dump());
    EXPECT_FALSE(cache.get(key).has_value());

    write_atomic(entry_path(folder, key), "[1, 2, 3]\n");
    EXPECT_FALSE(cache.get(key).has_value());

    write_atomic(entry_path(folder, key), nlohmann::json({{"key", key}}).dump());
    EXPECT_FALSE(cache.get(key).has_value());

    write_atomic(entry_path(folder, key), "");
    EXPECT_FALSE(cache.get(key).has_value());
}

TEST(Cache, DisabledCacheReturnsNothing)
{
    TemporaryFolder temporary;
    const fs::path& folder = temporary.path;
    Cache enabled(folder.string());
    enabled.put(key, value);
    ASSERT_TRUE(enabled.get(key).has_value());

    Cache disabled(folder.string(), false);
    EXPECT_FALSE(disabled.get(key).has_value());

    std::string other = sha256_hex("written while disabled");
    disabled.put(other, value);
    EXPECT_FALSE(file_exists(entry_path(folder, other)));
    EXPECT_FALSE(enabled.get(other).has_value());
}

TEST(Cache, WriteAtomicLeavesNoTemporaryFile)
{
    TemporaryFolder temporary;
    const fs::path& folder = temporary.path;
    fs::path target = folder / "nested" / "entry.json";
    write_atomic(target.string(), "first\n");
    write_atomic(target.string(), "second\n");
    EXPECT_EQ(read_file(target.string()), "second\n");

    size_t files = 0;
    for (const fs::directory_entry& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) {
            ++files;
            EXPECT_EQ(entry.path().filename(), "entry.json");
        }
    EXPECT_EQ(files, 1u);

    Cache cache(folder.string());
    cache.put(key, value);
    for (const fs::directory_entry& entry : fs::recursive_directory_iterator(folder / key.substr(0, 2)))
        EXPECT_EQ(entry.path().filename(), key + ".json");
}
