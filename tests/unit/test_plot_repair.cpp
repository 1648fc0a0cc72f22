#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/scaling.h"
#include "common/files.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>
#include <map>
#include <string>
#include <vector>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::one_line_error;
using unripple_test::snapshot;
using unripple_test::TempFolder;

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double fF = 1e-15;

// a two-input cell whose pulses widen with the transition, as in test_plot.cpp
json database(const std::string& cell)
{
    const std::vector<double> transitions = {0.01 * ns,     0.0230506 * ns, 0.0531329 * ns, 0.122474 * ns,
                                             0.282311 * ns, 0.650743 * ns,  1.5 * ns};
    const std::vector<double> unseen = {0.0230506 * ns, 0.282311 * ns, 0.650743 * ns, 1.5 * ns};
    const std::vector<double> loads = {1 * fF, 4 * fF};

    auto waves = [](double transition) {
        double base = 20 * ps + 2 * (transition - 0.01 * ns);
        auto triangle = [&](double peak) {
            return pwl_json(Pwl{{0, base / 2, base}, {0, peak * 20 * ps / base, 0}});
        };
        return json{{"VPWR", triangle(1e-3)}, {"VGND", triangle(-0.9e-3)}, {"VPB", triangle(1e-5)},
                    {"VNB", triangle(-1e-5)}};
    };

    json events = json::array();
    for (const char* edge : {"rise", "fall"}) {
        json points = json::array();
        for (double transition : transitions)
            for (double load : loads)
                points.push_back({{"transition", transition}, {"loads", {{"Y", load}}}, {"grid", true},
                                  {"probe", false}, {"time_step", 0.1 * ps}, {"waves", waves(transition)},
                                  {"side_waves", json::object()}});
        events.push_back({{"pin", "A"}, {"edge", edge}, {"side", {{"B", 1}}},
                          {"switching", {{"Y", std::string(edge) == "rise" ? "fall" : "rise"}}}, {"points", points}});
    }
    json db = {{"cell", cell},
               {"inputs", {"A", "B"}},
               {"outputs", {"Y"}},
               {"transition_index", transitions},
               {"load_index", loads},
               {"reference_load", {{"Y", loads.front()}}},
               {"reference_transition", transitions.front()},
               {"arcs", {{{"pin", "A"}, {"output", "Y"}, {"transition", transitions}, {"load", loads},
                          {"events", {0, 1}}}}},
               {"hidden", json::array()},
               {"events", events}};
    db["scaling"] = scaling_section(db, unseen);
    return db;
}

void write_database(const std::string& build, const std::string& cell)
{
    write_atomic(database_path(build, corner, "plain", cell), database(cell).dump() + "\n");
}

CommandResult plot(const std::string& build, const std::string& cell, const std::string& scratch,
                   const std::map<std::string, std::string>& environment = {})
{
    return unripple_test::run_unripple({"plot", "--cell", cell, "--arc", "A", "--build", build}, scratch,
                                       environment);
}

bool is_png(const std::string& path)
{
    return file_exists(path) && read_file(path).compare(0, 8, "\x89PNG\r\n\x1a\n") == 0;
}

}

TEST(PlotRepair, BuildFolderWithAQuoteSemicolonAndSpacePlots)
{
    TempFolder folder;
    std::string injected = folder / "injected";
    std::string build = folder / ("first run/a';touch " + injected + ";'b");
    write_database(build, nand2);

    CommandResult result = plot(build, nand2, folder.path());
    EXPECT_EQ(result.status, 0) << result.out << result.err;
    EXPECT_FALSE(fs::exists(injected)) << "the build folder's name ran as a command";
    EXPECT_TRUE(is_png(build + "/plots/" + nand2 + "_A.png")) << result.err;
    EXPECT_TRUE(file_exists(build + "/plots/" + nand2 + "_A.csv"));
}

TEST(PlotRepair, FailedScriptLeavesTheEarlierCsvAndPngAsTheyWere)
{
    TempFolder folder;
    std::string build = folder / "build";
    write_database(build, nand2);
    std::string plots = build + "/plots";
    write_atomic(plots + "/" + nand2 + "_A.csv", "earlier table\n");
    write_atomic(plots + "/" + nand2 + "_A.png", "earlier picture\n");
    std::map<std::string, std::string> before = snapshot(plots);

    // a matplotlib on PYTHONPATH that writes half a picture and exits 1
    std::string standin = folder / "standin/matplotlib";
    write_atomic(standin + "/__init__.py", "import sys\n"
                                           "with open(sys.argv[2], 'wb') as picture:\n"
                                           "    picture.write(b'\\x89PNG half')\n"
                                           "sys.exit('matplotlib stand-in gave up after half a picture')\n");

    CommandResult result = plot(build, nand2, folder.path(), {{"PYTHONPATH", folder / "standin"}});
    std::string line = one_line_error(result);
    EXPECT_NE(line.find("plot_currents.py failed (exit 1): matplotlib stand-in gave up"), std::string::npos) << line;
    size_t see = line.find("; see ");
    ASSERT_NE(see, std::string::npos) << line;
    std::string log = line.substr(see + 6);
    EXPECT_EQ(log.rfind(build + "/runs/", 0), 0u) << log;
    EXPECT_TRUE(file_exists(log) && read_file(log).find("half a picture") != std::string::npos) << log;

    // the earlier pair exactly, and no partial file beside it
    std::map<std::string, std::string> after = snapshot(plots);
    ASSERT_EQ(after.size(), before.size()) << result.err;
    for (const auto& [path, bytes] : before)
        EXPECT_TRUE(after.count(path) && after.at(path) == bytes) << path << " changed";
}

TEST(PlotRepair, PictureThatIsAFolderIsRefusedBeforeAnythingRuns)
{
    TempFolder folder;
    std::string build = folder / "build";
    write_database(build, nand2);
    std::string picture = build + "/plots/" + nand2 + "_A.png";
    fs::create_directories(picture);

    std::string line = one_line_error(plot(build, nand2, folder.path()));
    EXPECT_NE(line.find(picture), std::string::npos) << line;
    EXPECT_EQ(line.find(".part"), std::string::npos) << line;
    std::vector<std::string> left;
    for (const auto& entry : fs::recursive_directory_iterator(build + "/plots"))
        left.push_back(entry.path().string());
    EXPECT_EQ(left, std::vector<std::string>{picture});
    EXPECT_FALSE(fs::exists(build + "/runs"));
}

TEST(PlotRepair, CellNameWithAPathSeparatorIsRefused)
{
    TempFolder folder;
    std::string build = folder / "build";
    std::string inv8 = "sky130_fd_sc_hd__inv_8";
    write_database(build, inv8);

    std::string cell = "../plain/" + inv8;
    std::string line = one_line_error(plot(build, cell, folder.path()));
    EXPECT_NE(line.find(cell), std::string::npos) << line;
    EXPECT_FALSE(fs::exists(build + "/plain"));
    EXPECT_FALSE(fs::exists(build + "/plots"));
}

TEST(PlotRepair, CellOutsideTheKitIsRefused)
{
    TempFolder folder;
    std::string build = folder / "build";
    std::string cell = "sky130_fd_sc_hd__inv_99";
    write_database(build, cell);

    std::string line = one_line_error(plot(build, cell, folder.path()));
    EXPECT_NE(line.find(cell), std::string::npos) << line;
    EXPECT_FALSE(fs::exists(build + "/plots"));
}
