#include "char/energy_check.h"
#include "common/error.h"
#include "common/files.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <unistd.h>

using namespace unripple;
namespace fs = std::filesystem;

namespace {

constexpr double fJ = 1e-15;
constexpr double ns = 1e-9;
constexpr double pJ = 1e-12;

// output groups for A under !B, for A always and for B under A, hidden groups of A by B
const char* demo_library = R"(library (demo) {
  cell (demo_cell) {
    pin (A) {
      direction : input;
      internal_power () {
        when : "!B";
        rise_power (p1) {
          index_1 ("0.01, 0.1");
          values ("1, 2");
        }
        fall_power (p1) {
          index_1 ("0.01, 0.1");
          values ("3, 4");
        }
      }
      internal_power () {
        when : "B";
        rise_power (p1) {
          index_1 ("0.01, 0.1");
          values ("5, 6");
        }
        fall_power (p1) {
          index_1 ("0.01, 0.1");
          values ("7, 8");
        }
      }
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("10, 20", "30, 40");
        }
        fall_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("50, 60", "70, 80");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("100, 110", "120, 130");
        }
        fall_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("200, 210", "220, 230");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("300, 300", "300, 300");
        }
        fall_power (p2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("400, 400", "400, 400");
        }
      }
    }
  }
}
)";

const LibGroup& demo_cell()
{
    static const LibGroup library = parse_liberty(demo_library, "demo.lib");
    return *library.child("cell", "demo_cell");
}

ModelEnergy energy(const std::string& pin, bool pin_rises, const std::map<std::string, int>& state,
                   const std::map<std::string, std::string>& switching, double transition, double load)
{
    return library_energy(demo_cell(), pin, pin_rises, state, switching, transition, load, ns, pJ);
}

// a file in a fresh folder, removed with it
struct PointsFile {
    fs::path folder;
    std::string path;

    explicit PointsFile(const std::string& text)
    {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path() /
                 ("unripple_points_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        path = (folder / "unseen.txt").string();
        write_atomic(path, text);
    }

    ~PointsFile() { fs::remove_all(folder); }
};

const std::string inv_8 = "sky130_fd_sc_hd__inv_8";

// inv_8 whose tables end at different values: transition 0.015 to 1.3 and load 0.0008 to 0.55
// hold in every table, while the timing tables alone reach 0.01 to 1.5 and 0.0005 to 0.7
const char* points_library = R"(library (points) {
  cell (sky130_fd_sc_hd__inv_8) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (p1) {
          index_1 ("0.015, 0.5, 1.5");
          values ("1, 2, 3");
        }
        fall_power (p1) {
          index_1 ("0.015, 0.5, 1.5");
          values ("1, 2, 3");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (p2) {
          index_1 ("0.01, 0.5, 1.3");
          index_2 ("0.0008, 0.1, 0.6");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        fall_power (p2) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.0005, 0.1, 0.55");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "A";
        rise_transition (d2) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.0005, 0.1, 0.7");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        fall_transition (d2) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.0005, 0.1, 0.7");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
)";

const LibGroup& points_cell()
{
    static const LibGroup library = parse_liberty(points_library, "points.lib");
    return *library.child("cell", inv_8);
}

std::vector<UnseenPoint> read_points(const PointsFile& file)
{
    return read_unseen_points(file.path, points_cell());
}

// the message of the error, or empty when the file reads
std::string read_error(const PointsFile& file)
{
    try {
        read_points(file);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}

TEST(EnergyModel, BoundForALargeEnergy)
{
    // 1 pJ is past the 40 fJ floor, so the error is relative to it
    double direct = 1000 * fJ;
    EXPECT_NEAR(energy_error_pct(1049.9 * fJ, direct), 4.99, 1e-9);
    EXPECT_LE(energy_error_pct(1049.9 * fJ, direct), energy_bound_pct);
    EXPECT_GT(energy_error_pct(1050.1 * fJ, direct), energy_bound_pct);
    EXPECT_LE(energy_error_pct(950.1 * fJ, direct), energy_bound_pct);
    EXPECT_GT(energy_error_pct(949.9 * fJ, direct), energy_bound_pct);

    // an energy drawn back from the supply counts by its size
    EXPECT_NEAR(energy_error_pct(-1049.9 * fJ, -direct), 4.99, 1e-9);
}

TEST(EnergyModel, BoundForASmallEnergy)
{
    // 10 fJ is under the floor, so 2 fJ off reads as 5 percent of 40 fJ
    double direct = 10 * fJ;
    EXPECT_NEAR(energy_error_pct(11.99 * fJ, direct), 1.99 / 40 * 100, 1e-9);
    EXPECT_LE(energy_error_pct(11.99 * fJ, direct), energy_bound_pct);
    EXPECT_GT(energy_error_pct(12.01 * fJ, direct), energy_bound_pct);
    EXPECT_LE(energy_error_pct(8.01 * fJ, direct), energy_bound_pct);
    EXPECT_GT(energy_error_pct(7.99 * fJ, direct), energy_bound_pct);
    EXPECT_GT(energy_error_pct(-2.01 * fJ, 0), energy_bound_pct);
    EXPECT_LE(energy_error_pct(-1.99 * fJ, 0), energy_bound_pct);
}

TEST(EnergyModel, GroupsChosenByRelatedPinAndWhen)
{
    // A rises with B low: the !B group and the unconditional one, summed
    ModelEnergy both = energy("A", true, {{"A", 0}, {"B", 0}}, {{"Y", "fall"}}, 0.01 * ns, 0.001);
    EXPECT_EQ(both.groups, 2);
    EXPECT_NEAR(both.joules, (50 + 200) * pJ, 1e-9 * pJ);

    // with B high only the unconditional group applies
    ModelEnergy one = energy("A", true, {{"A", 0}, {"B", 1}}, {{"Y", "fall"}}, 0.01 * ns, 0.001);
    EXPECT_EQ(one.groups, 1);
    EXPECT_NEAR(one.joules, 200 * pJ, 1e-9 * pJ);

    // the output edge picks the table, half way along both axes
    ModelEnergy rising = energy("A", false, {{"A", 1}, {"B", 0}}, {{"Y", "rise"}}, 0.055 * ns, 0.0055);
    EXPECT_EQ(rising.groups, 2);
    EXPECT_NEAR(rising.joules, (25 + 115) * pJ, 1e-9 * pJ);

    // B is related only to its own group
    ModelEnergy other = energy("B", true, {{"A", 1}, {"B", 0}}, {{"Y", "fall"}}, 0.1 * ns, 0.01);
    EXPECT_EQ(other.groups, 1);
    EXPECT_NEAR(other.joules, 400 * pJ, 1e-9 * pJ);
}

TEST(EnergyModel, NoMatchingGroup)
{
    ModelEnergy none = energy("B", true, {{"A", 0}, {"B", 0}}, {{"Y", "fall"}}, 0.01 * ns, 0.001);
    EXPECT_EQ(none.groups, 0);
    EXPECT_EQ(none.joules, 0);

    EXPECT_THROW(energy("A", true, {{"A", 0}, {"B", 0}}, {{"Z", "fall"}}, 0.01 * ns, 0.001), Error);
    EXPECT_THROW(energy("C", true, {{"A", 0}, {"B", 0}}, {}, 0.01 * ns, 0.001), Error);
}

TEST(EnergyModel, HiddenGroupsChosenByEdge)
{
    ModelEnergy rise_low = energy("A", true, {{"A", 0}, {"B", 0}}, {}, 0.01 * ns, 0);
    EXPECT_EQ(rise_low.groups, 1);
    EXPECT_NEAR(rise_low.joules, 1 * pJ, 1e-9 * pJ);

    ModelEnergy fall_low = energy("A", false, {{"A", 1}, {"B", 0}}, {}, 0.1 * ns, 0);
    EXPECT_EQ(fall_low.groups, 1);
    EXPECT_NEAR(fall_low.joules, 4 * pJ, 1e-9 * pJ);

    ModelEnergy rise_high = energy("A", true, {{"A", 0}, {"B", 1}}, {}, 0.055 * ns, 0);
    EXPECT_EQ(rise_high.groups, 1);
    EXPECT_NEAR(rise_high.joules, 5.5 * pJ, 1e-9 * pJ);

    ModelEnergy fall_high = energy("A", false, {{"A", 1}, {"B", 1}}, {}, 0.01 * ns, 0);
    EXPECT_NEAR(fall_high.joules, 7 * pJ, 1e-9 * pJ);

    // B has no hidden group at all
    EXPECT_EQ(energy("B", true, {{"A", 0}, {"B", 0}}, {}, 0.01 * ns, 0).groups, 0);
}

TEST(EnergyModel, UnseenPointsForOneCell)
{
    PointsFile file("# cell, transition (ns), load (pF)\n"
                    "\n" +
                    inv_8 + "  0.017  0.0011\n" +
                    "sky130_fd_sc_hd__nand3_2  0.09 0.006  # another cell\n" +
                    inv_8 + "  1.2  0.5\n");
    std::vector<UnseenPoint> points = read_points(file);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].transition, 0.017);
    EXPECT_DOUBLE_EQ(points[0].load, 0.0011);
    EXPECT_DOUBLE_EQ(points[1].transition, 1.2);
    EXPECT_DOUBLE_EQ(points[1].load, 0.5);
}

TEST(EnergyModel, GarbledUnseenPointThrows)
{
    PointsFile file(inv_8 + "  0.017  0.0011\n" + inv_8 + "  fast  0.0011\n");
    EXPECT_THROW(read_points(file), Error);

    PointsFile dotted(inv_8 + "  0.017  0.0.011\n");
    EXPECT_THROW(read_points(dotted), Error);

    // a garbled line of another cell is still an error
    PointsFile other(inv_8 + "  0.017  0.0011\nsky130_fd_sc_hd__nand3_2  0.09  slow\n");
    EXPECT_THROW(read_points(other), Error);
}

TEST(EnergyModel, WrongColumnCountThrows)
{
    PointsFile short_line(inv_8 + "  0.017\n");
    EXPECT_THROW(read_points(short_line), Error);

    PointsFile long_line(inv_8 + "  0.017  0.0011  0.2\n");
    EXPECT_THROW(read_points(long_line), Error);
}

TEST(EnergyModel, NoPointForTheCellThrows)
{
    PointsFile file("sky130_fd_sc_hd__nand3_2  0.09  0.006\n");
    EXPECT_THROW(read_points(file), Error);

    PointsFile empty("# nothing here\n\n");
    EXPECT_THROW(read_points(empty), Error);

    EXPECT_THROW(read_unseen_points("tests/fixtures/no_such_points.txt", points_cell()), Error);
}

TEST(EnergyModel, NonPositiveValueThrows)
{
    for (const char* row : {"0  0.0011", "0.017  0", "-0.017  0.0011", "0.017  -1e-4"}) {
        PointsFile file(inv_8 + "  " + row + "\n");
        EXPECT_THROW(read_points(file), Error) << row;
    }
}

TEST(EnergyModel, SuffixedUnseenPointThrowsNamingTheLine)
{
    for (const char* row : {"0.09ns 0.016pF", "0.09n 0.016", "0.09 0.016p"}) {
        PointsFile file(inv_8 + "  0.017  0.0011\n" + inv_8 + "  " + row + "\n");
        std::string message = read_error(file);
        EXPECT_EQ(message.rfind(file.path + ":2: ", 0), 0u) << row << ": " << message;
        EXPECT_NE(message.find("plain number"), std::string::npos) << message;
    }

    // another cell's line is not judged on this cell's tables, but its numbers must be plain
    PointsFile other(inv_8 + "  0.017  0.0011\nsky130_fd_sc_hd__nand3_2  0.09n  0.006\n");
    EXPECT_EQ(read_error(other).rfind(other.path + ":2: ", 0), 0u) << read_error(other);
}

TEST(EnergyModel, GarbledUnseenPointNamesTheLine)
{
    PointsFile file("# cell, transition, load\n" + inv_8 + "  0.017  0.0011\n" + inv_8 + "  0.09  0.0.016\n");
    EXPECT_EQ(read_error(file).rfind(file.path + ":3: ", 0), 0u) << read_error(file);
}

TEST(EnergyModel, UnseenPointOffTheTablesThrowsNamingTheLine)
{
    struct Case {
        const char* row;
        const char* axis;
    };
    // past the largest index_1 of the library and of the narrowest table, under the smallest
    // index_2 of each, and under the one-axis input power table
    for (const Case& off : {Case{"1.5001  0.01", "transition"}, Case{"1.3001  0.01", "transition"},
                            Case{"0.09  0.00049", "load"}, Case{"0.09  0.00079", "load"},
                            Case{"0.09  0.5501", "load"}, Case{"0.0149  0.01", "transition"}}) {
        PointsFile file(inv_8 + "  0.017  0.0011\n" + inv_8 + "  " + off.row + "\n");
        std::string message = read_error(file);
        EXPECT_EQ(message.rfind(file.path + ":2: " + off.axis, 0), 0u) << off.row << ": " << message;
        EXPECT_NE(message.find(" table of " + inv_8), std::string::npos) << message;
    }
}

TEST(EnergyModel, UnseenPointJustInsideTheTablesReads)
{
    PointsFile file(inv_8 + "  1.2999  0.00081\n" + inv_8 + "  1.3  0.0008\n" + inv_8 + "  0.015  0.55\n" +
                    "sky130_fd_sc_hd__nand3_2  5  5\n");
    std::vector<UnseenPoint> points = read_points(file);
    ASSERT_EQ(points.size(), 3u);
    EXPECT_DOUBLE_EQ(points[0].transition, 1.2999);
    EXPECT_DOUBLE_EQ(points[0].load, 0.00081);
    EXPECT_DOUBLE_EQ(points[2].load, 0.55);
}

TEST(EnergyModel, CommittedPointsLieInsideTheCommittedLibrary)
{
    LibGroup library = parse_liberty_file("lib/unripple_tt.lib");
    for (const LibGroup* cell : library.children("cell")) {
        SCOPED_TRACE(cell->args.front());
        EXPECT_FALSE(read_unseen_points("tests/cases/energy_unseen.txt", *cell).empty());
    }
}
