#include "char/boolexpr.h"
#include "checks/energy_check.h"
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
    return library_energy(demo_cell(), pin, pin_rises, state, switching, transition, {{"Y", load}}, ns, pJ);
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
    EXPECT_DOUBLE_EQ(points[0].loads.at("Y"), 0.0011);
    EXPECT_DOUBLE_EQ(points[1].transition, 1.2);
    EXPECT_DOUBLE_EQ(points[1].loads.at("Y"), 0.5);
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
    // each end is met off the other axis's index, because an entry of a power table is not unseen
    PointsFile file(inv_8 + "  1.2999  0.00081\n" + inv_8 + "  1.3  0.05\n" + inv_8 + "  0.2  0.0008\n" + inv_8 +
                    "  0.0151  0.55\n" + "sky130_fd_sc_hd__nand3_2  5  5\n");
    std::vector<UnseenPoint> points = read_points(file);
    ASSERT_EQ(points.size(), 4u);
    EXPECT_DOUBLE_EQ(points[0].transition, 1.2999);
    EXPECT_DOUBLE_EQ(points[0].loads.at("Y"), 0.00081);
    EXPECT_DOUBLE_EQ(points[1].transition, 1.3);
    EXPECT_DOUBLE_EQ(points[2].loads.at("Y"), 0.0008);
    EXPECT_DOUBLE_EQ(points[3].loads.at("Y"), 0.55);
}

TEST(EnergyModel, CommittedPointsLieInsideTheCommittedLibrary)
{
    for (const char* path : {"lib/unripple_tt.lib", "lib/unripple_tt_extracted.lib"}) {
        LibGroup library = parse_liberty_file(path);
        for (const LibGroup* cell : library.children("cell")) {
            SCOPED_TRACE(std::string(path) + " " + cell->args.front());
            EXPECT_FALSE(read_unseen_points("tests/cases/energy_unseen.txt", *cell).empty());
        }
    }
}

namespace {

// a two-output cell whose COUT tables end at 0.1 pF and SUM tables at 0.2 pF
const char* adder_library = R"(library (adder) {
  cell (demo_adder) {
    pin (A) {
      direction : input;
    }
    pin (COUT) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        rise_transition (d2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (SUM) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        fall_transition (d2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.2");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
)";

std::vector<UnseenPoint> read_adder_points(const PointsFile& file)
{
    static const LibGroup library = parse_liberty(adder_library, "adder.lib");
    return read_unseen_points(file.path, *library.child("cell", "demo_adder"));
}

// the message of the error without the file's path, or empty when the file reads
std::string adder_error(const std::string& text)
{
    PointsFile file(text);
    try {
        read_adder_points(file);
    } catch (const Error& error) {
        std::string message = error.what();
        return message.rfind(file.path, 0) == 0 ? message.substr(file.path.size()) : message;
    }
    return "";
}

// the truth table of a written cell from its functions, and its events
std::vector<Event> events_of(const LibGroup& cell, std::vector<std::string>& inputs)
{
    TruthTable table;
    for (const LibGroup* pin : cell.children("pin"))
        (pin->value("direction") == "input" ? table.inputs : table.outputs).push_back(pin->args.front());
    for (int row = 0; row < table.rows(); ++row) {
        std::vector<int> values;
        for (const std::string& output : table.outputs)
            values.push_back(eval_bool(cell.child("pin", output)->value("function"), table.state(row)) ? 1 : 0);
        table.values.push_back(values);
    }
    inputs = table.inputs;
    return enumerate_events(table);
}

const std::string fa_1 = "sky130_fd_sc_hd__fa_1";
const std::string fa_1_lib = "lib/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib";

std::string cover_error(const LibGroup& cell)
{
    std::vector<std::string> inputs;
    std::vector<Event> events = events_of(cell, inputs);
    try {
        check_group_cover(cell, events, inputs);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// COUT's group for A with B high and CIN low, or its index among the pin's groups
LibGroup* cout_group_of_a(LibGroup& cell, size_t* index = nullptr)
{
    LibGroup* cout = nullptr;
    for (LibGroup& pin : cell.groups)
        if (pin.type == "pin" && pin.args.front() == "COUT")
            cout = &pin;
    for (size_t k = 0; cout && k < cout->groups.size(); ++k) {
        LibGroup& group = cout->groups[k];
        if (group.type == "internal_power" && group.value("related_pin") == "A" && group.value("when") == "B&!CIN") {
            if (index)
                *index = k;
            return &group;
        }
    }
    return nullptr;
}

LibGroup committed_fa_1()
{
    LibGroup library = parse_liberty_file(fa_1_lib);
    return *library.child("cell", fa_1);
}

}

TEST(EnergyModel, NamedLoadsOfATwoOutputCell)
{
    PointsFile file("demo_adder  0.05  SUM=0.15  COUT=0.05\ndemo_adder  0.3  COUT=0.1  SUM=0.0005\n");
    std::vector<UnseenPoint> points = read_adder_points(file);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].loads.at("SUM"), 0.15);
    EXPECT_DOUBLE_EQ(points[0].loads.at("COUT"), 0.05);
    EXPECT_DOUBLE_EQ(points[1].loads.at("COUT"), 0.1);
    EXPECT_EQ(points[1].where, file.path + ":2");

    // each load is held to its own output's tables
    EXPECT_EQ(adder_error("demo_adder  0.05  SUM=0.05  COUT=0.15\n").rfind(":1: load 0.15 of COUT lies outside", 0),
              0u);
    EXPECT_EQ(adder_error("demo_adder  0.05  SUM=0.2001  COUT=0.05\n").rfind(":1: load 0.2001 of SUM lies outside", 0),
              0u);
}

TEST(EnergyModel, TwoOutputCellRefusesAPlainOrMisnamedLoad)
{
    EXPECT_EQ(adder_error("demo_adder  0.05  0.01\n"),
              ":1: demo_adder has outputs COUT, SUM, so each load is written OUTPUT=LOAD");
    EXPECT_EQ(adder_error("demo_adder  0.05  SUM=0.01  CARRY=0.01\n"), ":1: demo_adder has no output CARRY");
    EXPECT_EQ(adder_error("demo_adder  0.05  SUM=0.01  SUM=0.02\n"), ":1: output SUM is loaded twice");
    EXPECT_EQ(adder_error("demo_adder  0.05  SUM=0.01  0.02\n"), ":1: '0.02' is not OUTPUT=LOAD");
    EXPECT_EQ(adder_error("demo_adder  0.05  =0.01\n"), ":1: '=0.01' is not OUTPUT=LOAD");
    EXPECT_NE(adder_error("demo_adder  0.05  SUM=\n").find("not a plain number"), std::string::npos);
    EXPECT_NE(adder_error("demo_adder  0.05  SUM=0.01p  COUT=0.01\n").find("not a plain number"), std::string::npos);
    EXPECT_NE(adder_error("demo_adder  0.05  SUM=-0.01  COUT=0.01\n").find("must be positive"), std::string::npos);
}

TEST(EnergyModel, PointLoadingOneOutputFailsNamingTheEvent)
{
    TruthTable table;
    table.inputs = {"A", "B", "CIN"};
    table.outputs = {"COUT", "SUM"};
    for (int row = 0; row < 8; ++row) {
        int a = row >> 2, b = (row >> 1) & 1, c = row & 1;
        table.values.push_back({(a & b) | (a & c) | (b & c), a ^ b ^ c});
    }
    std::vector<Event> events = enumerate_events(table);
    auto message = [&](const std::map<std::string, double>& loads) {
        UnseenPoint point;
        point.transition = 0.05;
        point.loads = loads;
        point.where = "points.txt:7";
        try {
            check_point_loads({point}, events, table.outputs, table.inputs);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    EXPECT_EQ(message({{"SUM", 0.01}}), "points.txt:7: A rise !B&CIN switches COUT, which this point does not load");
    EXPECT_EQ(message({{"COUT", 0.01}}), "points.txt:7: A rise !B&!CIN switches SUM, which this point does not load");
    EXPECT_EQ(message({{"COUT", 0.01}, {"SUM", 0.02}}), "");

    // an output that no event switches still needs its load for the run
    std::vector<Event> sum_only;
    for (const Event& event : events)
        if (!event.switching.count("COUT"))
            sum_only.push_back(event);
    UnseenPoint point;
    point.loads = {{"SUM", 0.01}};
    point.where = "points.txt:3";
    EXPECT_THROW(check_point_loads({point}, sum_only, table.outputs, table.inputs), Error);
}

TEST(EnergyModel, CommittedLibraryCoversEveryEventOnce)
{
    LibGroup library = parse_liberty_file("lib/unripple_tt.lib");
    for (const LibGroup* cell : library.children("cell")) {
        SCOPED_TRACE(cell->args.front());
        EXPECT_EQ(cover_error(*cell), "");
    }
}

TEST(EnergyModel, TwoOutputEventWithAGroupMissingFailsNamingTheEvent)
{
    LibGroup cell = committed_fa_1();
    size_t index = 0;
    ASSERT_NE(cout_group_of_a(cell, &index), nullptr);
    for (LibGroup& pin : cell.groups)
        if (pin.type == "pin" && pin.args.front() == "COUT")
            pin.groups.erase(pin.groups.begin() + long(index));
    EXPECT_EQ(cover_error(cell), fa_1 + " A rise B&!CIN: no internal_power group of pin COUT covers it");
}

TEST(EnergyModel, TwoOutputEventWithAGroupTwiceFailsNamingTheEvent)
{
    LibGroup cell = committed_fa_1();
    LibGroup* group = cout_group_of_a(cell);
    ASSERT_NE(group, nullptr);
    LibGroup copy = *group;
    for (LibGroup& pin : cell.groups)
        if (pin.type == "pin" && pin.args.front() == "COUT")
            pin.groups.push_back(copy);
    EXPECT_EQ(cover_error(cell),
              fa_1 + " A rise B&!CIN: 2 internal_power groups of pin COUT cover it, which would count its energy 2 times");
}
