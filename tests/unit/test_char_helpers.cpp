#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <unistd.h>

using namespace unripple;
namespace fs = std::filesystem;

namespace {

// a cell list in a fresh folder, removed with it
struct ListFile {
    fs::path folder;
    std::string path;

    explicit ListFile(const std::string& text)
    {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path() /
                 ("unripple_cells_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        path = (folder / "cells.txt").string();
        write_atomic(path, text);
    }

    ~ListFile() { fs::remove_all(folder); }
};

}

TEST(CharHelpers, CellListSkipsCommentsAndBlankLines)
{
    ListFile file("# cells for the nightly run\n"
                  "\n"
                  "sky130_fd_sc_hd__inv_8\n"
                  "   \t\n"
                  "  sky130_fd_sc_hd__nand3_2   # three inputs\r\n"
                  "#sky130_fd_sc_hd__nor2_1\n");
    EXPECT_EQ(read_cell_list(file.path),
              (std::vector<std::string>{"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2"}));
}

TEST(CharHelpers, EmptyCellListThrows)
{
    ListFile comments("# nothing yet\n\n");
    EXPECT_THROW(read_cell_list(comments.path), Error);

    ListFile empty("");
    EXPECT_THROW(read_cell_list(empty.path), Error);
}

TEST(CharHelpers, DuplicateCellThrows)
{
    ListFile file("sky130_fd_sc_hd__inv_8\nsky130_fd_sc_hd__nand3_2\nsky130_fd_sc_hd__inv_8  # again\n");
    EXPECT_THROW(read_cell_list(file.path), Error);
}

TEST(CharHelpers, TwoNamesOnALineThrow)
{
    ListFile file("sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand3_2\n");
    EXPECT_THROW(read_cell_list(file.path), Error);
}

TEST(CharHelpers, MissingCellListThrows)
{
    EXPECT_THROW(read_cell_list("tests/fixtures/no_such_cells.txt"), Error);
}

TEST(CharHelpers, MidpointErrorOfAParabola)
{
    // y = x^2 has a second divided difference of 1, so the estimate is h^2 / 4
    std::vector<double> x = {0, 1, 3, 7};
    std::vector<double> y;
    for (double value : x)
        y.push_back(value * value);

    EXPECT_DOUBLE_EQ(midpoint_error_estimate(x, y, 0), 1.0 / 4);
    EXPECT_DOUBLE_EQ(midpoint_error_estimate(x, y, 1), 4.0 / 4);
    EXPECT_DOUBLE_EQ(midpoint_error_estimate(x, y, 2), 16.0 / 4);

    // the true error of a chord of x^2 at the middle of an interval is h^2 / 4
    double h = x[2] - x[1], middle = 0.5 * (x[1] + x[2]);
    EXPECT_DOUBLE_EQ(0.5 * (y[1] + y[2]) - middle * middle, h * h / 4);
}

TEST(CharHelpers, MidpointErrorOfAStraightLine)
{
    std::vector<double> x = {0.01, 0.02, 0.05, 0.2, 1.5};
    std::vector<double> y;
    for (double value : x)
        y.push_back(3 * value - 0.5);
    for (size_t interval = 0; interval + 1 < x.size(); ++interval)
        EXPECT_NEAR(midpoint_error_estimate(x, y, interval), 0, 1e-12) << interval;

    // two points have no curvature to measure, and there is no interval past the end
    EXPECT_EQ(midpoint_error_estimate({0, 1}, {0, 1}, 0), 0);
    EXPECT_EQ(midpoint_error_estimate(x, y, x.size() - 1), 0);
}

TEST(CharHelpers, MidpointErrorTakesTheLargerNeighbour)
{
    // flat, then a kink at x = 3 that the interval 1..3 sees from the right
    std::vector<double> x = {0, 1, 3, 4};
    std::vector<double> y = {0, 0, 0, 2};

    // second divided difference over 1, 3, 4 is (2 - 0) / 3, the interval is 2 wide
    EXPECT_DOUBLE_EQ(midpoint_error_estimate(x, y, 1), 2.0 / 3 * 4 / 4);

    // mirrored, the kink is seen from the left
    std::vector<double> mirrored_x = {-4, -3, -1, 0};
    std::vector<double> mirrored_y = {2, 0, 0, 0};
    EXPECT_DOUBLE_EQ(midpoint_error_estimate(mirrored_x, mirrored_y, 1), 2.0 / 3 * 4 / 4);
}

TEST(CharHelpers, ThresholdsFromPercentages)
{
    LibertyHeader header;
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 45;
    header.output_threshold_pct_rise = 55;
    header.output_threshold_pct_fall = 40;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 10;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 90;
    header.slew_derate_from_library = 0.5;

    Thresholds thresholds = thresholds_from(header);
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.45);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.55);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.4);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.1);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.9);

    // the derate is a ratio already
    EXPECT_DOUBLE_EQ(thresholds.derate, 0.5);
}

namespace {

Event xnor_event(Edge input, int side, Edge output)
{
    Event event;
    event.pin = "A";
    event.edge = input;
    event.side = {{"B", side}};
    event.switching["Y"] = output;
    return event;
}

PointResult timed(double delay, double slew)
{
    PointResult result;
    result.delay["v(y)"] = delay;
    result.slew["v(y)"] = slew;
    return result;
}

}

// xnor2_1 B: both side states make Y fall, one through each sense, and their delays cross over
// the grid. A table of the slower of the two would carry a jump in slew where they cross.
TEST(CharHelpers, SlowestBySenseKeepsEachSenseApart)
{
    Event against = xnor_event(Edge::rise, 0, Edge::fall);
    Event along = xnor_event(Edge::fall, 1, Edge::fall);
    PointResult slow = timed(500e-12, 540e-12), quick = timed(490e-12, 390e-12);
    auto worst = slowest_by_sense({&against, &along}, {&quick, &slow}, "Y");
    ASSERT_EQ(worst.size(), 2u);
    EXPECT_DOUBLE_EQ(worst.at({Sense::negative, Edge::fall}).delay, 490e-12);
    EXPECT_DOUBLE_EQ(worst.at({Sense::negative, Edge::fall}).slew, 390e-12);
    EXPECT_DOUBLE_EQ(worst.at({Sense::positive, Edge::fall}).delay, 500e-12);
    EXPECT_DOUBLE_EQ(worst.at({Sense::positive, Edge::fall}).slew, 540e-12);
    EXPECT_STREQ(sense_name(arc_sense(against, "Y")), "negative_unate");
    EXPECT_STREQ(sense_name(arc_sense(along, "Y")), "positive_unate");
}

TEST(CharHelpers, SlowestBySenseTakesTheSlowerSideStateInEitherOrder)
{
    // two side states of one sense; the slower has the sharper edge, so its slew must go with it
    Event first = xnor_event(Edge::rise, 0, Edge::fall), second = xnor_event(Edge::rise, 1, Edge::fall);
    second.side["C"] = 1;
    first.side["C"] = 0;
    PointResult slow = timed(30e-12, 20e-12), quick = timed(12e-12, 50e-12);
    for (bool slow_first : {true, false}) {
        SCOPED_TRACE(slow_first ? "slow first" : "quick first");
        auto worst = slow_first ? slowest_by_sense({&first, &second}, {&slow, &quick}, "Y")
                                : slowest_by_sense({&first, &second}, {&quick, &slow}, "Y");
        ASSERT_EQ(worst.size(), 1u);
        EXPECT_DOUBLE_EQ(worst.at({Sense::negative, Edge::fall}).delay, 30e-12);
        EXPECT_DOUBLE_EQ(worst.at({Sense::negative, Edge::fall}).slew, 20e-12);
    }
}

TEST(CharHelpers, SlowestBySenseRefusesMismatchedInputs)
{
    Event event = xnor_event(Edge::rise, 0, Edge::fall);
    PointResult result = timed(1e-12, 1e-12), untimed;
    EXPECT_THROW(slowest_by_sense({&event}, {}, "Y"), Error);
    EXPECT_THROW(slowest_by_sense({&event}, {&untimed}, "Y"), std::out_of_range);
    EXPECT_TRUE(slowest_by_sense({&event}, {&result}, "X").empty());
}

TEST(CharHelpers, PinCapacitanceTakesTheLargestChargeInEitherOrder)
{
    // 3.2 fC and 4.1 fC over 1.8 V
    EXPECT_DOUBLE_EQ(pin_capacitance({3.2e-15, 4.1e-15, 2.9e-15}, 1.8), 4.1e-15 / 1.8);
    EXPECT_DOUBLE_EQ(pin_capacitance({4.1e-15, 3.2e-15, 2.9e-15}, 1.8), 4.1e-15 / 1.8);
    EXPECT_DOUBLE_EQ(pin_capacitance({2.9e-15, 3.2e-15, 4.1e-15}, 1.8), 4.1e-15 / 1.8);
    EXPECT_DOUBLE_EQ(pin_capacitance({3.2e-15}, 1.6), 2e-15);
}

TEST(CharHelpers, PinCapacitanceRefusesNoChargeAndOneThatIsNotANumber)
{
    EXPECT_THROW(pin_capacitance({}, 1.8), Error);
    EXPECT_THROW(pin_capacitance({3.2e-15, std::nan("")}, 1.8), Error);
    EXPECT_THROW(pin_capacitance({3.2e-15, HUGE_VAL}, 1.8), Error);
    EXPECT_THROW(pin_capacitance({3.2e-15}, 0), Error);
}
