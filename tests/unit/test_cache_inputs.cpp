#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"

#include "fit_hash.h"
#include "measure_hash.h"
#include "refine_hash.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>

using namespace unripple;
using unripple_test::TempFolder;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = UNRIPPLE_SOURCE_DIR;

// the measurement sources in the order CMakeLists.txt hands them to cmake/measure_hash.cmake
const std::vector<std::string> measure_sources = {"src/char/measure.cpp",  "src/char/measure.h",
                                                  "src/char/waveform.cpp", "src/char/waveform.h",
                                                  "src/spice/wrdata.cpp",  "src/spice/wrdata.h"};

// the sources of the fits and compact parameters, which enter a database's inputs hash only
const std::vector<std::string> fit_sources = {"src/char/ibulk.cpp",   "src/char/ibulk.h",    "src/char/scaling.cpp",
                                              "src/char/scaling.h",   "src/char/compact.cpp", "src/char/compact.h"};

// the sources of the refinement and the interpolation it judges against, which enter a database's
// inputs hash only
const std::vector<std::string> refine_sources = {"src/char/characterise.cpp", "src/char/characterise.h",
                                                 "src/char/nldm.cpp", "src/char/nldm.h"};

std::string measure_hash_of(const std::vector<std::pair<std::string, std::string>>& files)
{
    std::string text;
    for (const auto& [name, content] : files)
        text += name + "\n" + content;
    return sha256_hex(text);
}

std::vector<std::pair<std::string, std::string>> measure_files(const std::vector<std::string>& sources = measure_sources)
{
    std::vector<std::pair<std::string, std::string>> files;
    for (const std::string& source : sources)
        files.push_back({std::filesystem::path(source).filename().string(), read_file(source_dir + "/" + source)});
    return files;
}

PointSpec inv8_point()
{
    PointSpec spec;
    spec.event.pin = "A";
    spec.event.edge = Edge::rise;
    spec.event.switching["Y"] = Edge::fall;
    spec.transition = 0.05e-9;
    spec.loads["Y"] = 20e-15;
    spec.stop_after_ramp = 2e-9;
    spec.max_step = 8e-12;
    return spec;
}

}

TEST(CacheInputs, MeasureSourcesListedAsTheBuildHashesThem)
{
    std::string lists = read_file(source_dir + "/CMakeLists.txt");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(lists, match, std::regex(R"(set\(MEASURE_SOURCES([^)]*)\))")));
    std::vector<std::string> listed;
    for (std::string word : split_words(match[1].str())) {
        const std::string prefix = "${CMAKE_SOURCE_DIR}/";
        ASSERT_EQ(word.rfind(prefix, 0), 0u) << word;
        listed.push_back(word.substr(prefix.size()));
    }
    EXPECT_EQ(listed, measure_sources);
}

TEST(CacheInputs, MeasureHashFollowsTheSources)
{
    std::vector<std::pair<std::string, std::string>> files = measure_files();
    EXPECT_EQ(measure_hash_of(files), UNRIPPLE_MEASURE_HASH);

    // one byte more, or another order
    for (size_t i = 0; i < files.size(); ++i) {
        auto changed = files;
        changed[i].second += " ";
        EXPECT_NE(measure_hash_of(changed), UNRIPPLE_MEASURE_HASH) << files[i].first;
    }
    auto swapped = files;
    std::swap(swapped[0], swapped[1]);
    EXPECT_NE(measure_hash_of(swapped), UNRIPPLE_MEASURE_HASH);
}

TEST(CacheInputs, FitHashFollowsItsSourcesAndStaysOutOfPointKeys)
{
    std::string lists = read_file(source_dir + "/CMakeLists.txt");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(lists, match, std::regex(R"(set\(FIT_SOURCES([^)]*)\))")));
    std::vector<std::string> listed;
    for (std::string word : split_words(match[1].str()))
        listed.push_back(word.substr(std::string("${CMAKE_SOURCE_DIR}/").size()));
    EXPECT_EQ(listed, fit_sources);
    EXPECT_EQ(measure_hash_of(measure_files(fit_sources)), UNRIPPLE_FIT_HASH);

    // a planted fault in the scaling rule must not change any point's cache key
    for (const std::string& source : fit_sources)
        EXPECT_EQ(std::find(measure_sources.begin(), measure_sources.end(), source), measure_sources.end()) << source;
}

TEST(CacheInputs, RefineHashFollowsItsSourcesAndStaysOutOfPointKeys)
{
    std::string lists = read_file(source_dir + "/CMakeLists.txt");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(lists, match, std::regex(R"(set\(REFINE_SOURCES([^)]*)\))")));
    std::vector<std::string> listed;
    for (std::string word : split_words(match[1].str()))
        listed.push_back(word.substr(std::string("${CMAKE_SOURCE_DIR}/").size()));
    EXPECT_EQ(listed, refine_sources);
    EXPECT_EQ(measure_hash_of(measure_files(refine_sources)), UNRIPPLE_REFINE_HASH);
    EXPECT_NE(std::string(UNRIPPLE_REFINE_HASH), UNRIPPLE_FIT_HASH);

    // the refinement judges the tables that Liberty holds, so a database made by an older one
    // is stale for lib, while every point it simulated stays in the cache under its key
    for (const std::string& source : refine_sources)
        EXPECT_EQ(std::find(measure_sources.begin(), measure_sources.end(), source), measure_sources.end()) << source;
    EXPECT_NE(read_file(source_dir + "/src/char/characterise.cpp").find("UNRIPPLE_REFINE_HASH"), std::string::npos);
    EXPECT_EQ(read_file(source_dir + "/src/char/simulate.cpp").find("REFINE_HASH"), std::string::npos);
}

TEST(CacheInputs, PointKeyFollowsThresholdsAndCorner)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", folder.path());
    const CellSetup& setup = kit.setup;
    PointSpec spec = inv8_point();
    std::string key = point_key(setup, spec);
    EXPECT_EQ(key.size(), 64u);
    EXPECT_EQ(point_key(setup, spec), key);

    // each threshold one double step away, even those the deck never sees
    std::vector<std::pair<std::string, double Thresholds::*>> thresholds = {
        {"input_rise", &Thresholds::input_rise},           {"input_fall", &Thresholds::input_fall},
        {"output_rise", &Thresholds::output_rise},         {"output_fall", &Thresholds::output_fall},
        {"slew_lower_rise", &Thresholds::slew_lower_rise}, {"slew_lower_fall", &Thresholds::slew_lower_fall},
        {"slew_upper_rise", &Thresholds::slew_upper_rise}, {"slew_upper_fall", &Thresholds::slew_upper_fall},
        {"derate", &Thresholds::derate}};
    for (const auto& [name, member] : thresholds) {
        CellSetup changed = setup;
        changed.thresholds.*member = std::nextafter(setup.thresholds.*member, 2.0);
        EXPECT_NE(point_key(changed, spec), key) << name;
    }

    // other kit corners
    Kit kit_files = kit_for_cell(setup.cell);
    for (const std::string name : {"tt_100C_1v80", "ss_100C_1v60"}) {
        Corner corner = parse_corner(name);
        CellSetup changed = make_setup(setup.cell, corner, LibertyHeader{}, setup.netlist_path,
                                       kit_model_lines(kit_files.models(), corner));
        changed.thresholds = setup.thresholds;
        EXPECT_NE(point_key(changed, spec), key) << name;
    }

    // corner name alone
    CellSetup renamed = setup;
    renamed.corner.name = "tt_25C_1v80";
    EXPECT_NE(point_key(renamed, spec), key);
}

TEST(CacheInputs, ModelDigestDoesNotFollowWhereTheKitLies)
{
    // the same kit through a link in another folder gives the same digest, and another corner another one
    TempFolder folder;
    Corner corner = parse_corner("tt_025C_1v80");
    Kit kit = kit_for_cell("sky130_fd_sc_hd__inv_8");
    std::string models = kit.models();
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    std::string relative = fs::relative(models, root).string();
    ASSERT_EQ(relative.rfind("..", 0), std::string::npos) << models << " lies outside PDK_ROOT " << root;
    fs::create_directory_symlink(root, folder / "pdk");
    std::string moved = folder / ("pdk/" + relative);
    ASSERT_TRUE(file_exists(moved));

    std::string digest = model_digest(kit_model_lines(models, corner));
    EXPECT_EQ(model_digest(kit_model_lines(moved, corner)), digest);
    EXPECT_NE(model_digest(kit_model_lines(models, parse_corner("ss_100C_1v60"))), digest);
}
