#include "common/error.h"
#include "spice/wrdata.h"

#include <gtest/gtest.h>

using namespace unripple;

namespace {

const std::vector<std::string> names = {"v(a)", "v(y)"};

const char* good_text =
    " 0.000000000e+00  0.000000000e+00  1.800000000e+00\n"
    " 1.000000000e-11  9.000000000e-01  1.750000000e+00\n"
    "\n"
    " 2.000000000e-11  1.800000000e+00  2.500000000e-02\n";

}

TEST(Wrdata, GoodText)
{
    Waveforms waves = parse_wrdata(good_text, names, "good.txt");
    ASSERT_EQ(waves.time.size(), 3u);
    EXPECT_DOUBLE_EQ(waves.time[1], 1e-11);
    EXPECT_DOUBLE_EQ(waves.column("v(a)")[1], 0.9);
    EXPECT_DOUBLE_EQ(waves.column("v(y)")[2], 0.025);
    EXPECT_THROW(waves.column("v(b)"), Error);
}

TEST(Wrdata, MissingColumnThrows)
{
    std::string text = " 0 0 1.8\n 1e-11 0.9\n 2e-11 1.8 0\n";
    EXPECT_THROW(parse_wrdata(text, names, "short.txt"), Error);
}

TEST(Wrdata, ExtraColumnThrows)
{
    std::string text = " 0 0 1.8\n 1e-11 0.9 1.7 0.3\n 2e-11 1.8 0\n";
    EXPECT_THROW(parse_wrdata(text, names, "long.txt"), Error);
}

TEST(Wrdata, GarbledNumberThrows)
{
    for (const char* word : {"1.8x", "nan", "inf", "--1", "1e999"}) {
        std::string text = std::string(" 0 0 1.8\n 1e-11 0.9 ") + word + "\n 2e-11 1.8 0\n";
        EXPECT_THROW(parse_wrdata(text, names, "garbled.txt"), Error) << word;
    }
}

TEST(Wrdata, TimeRunningBackwardsThrows)
{
    std::string text = " 0 0 1.8\n 2e-11 0.9 1.7\n 1e-11 1.8 0\n";
    EXPECT_THROW(parse_wrdata(text, names, "backwards.txt"), Error);
}

TEST(Wrdata, FewerThanTwoRowsThrows)
{
    EXPECT_THROW(parse_wrdata(" 0 0 1.8\n", names, "one.txt"), Error);
    EXPECT_THROW(parse_wrdata("", names, "empty.txt"), Error);

    // a repeated time point is one row
    EXPECT_THROW(parse_wrdata(" 0 0 1.8\n 0 0.1 1.7\n", names, "repeat.txt"), Error);
}

TEST(Wrdata, MissingFileThrows)
{
    EXPECT_THROW(read_wrdata("tests/fixtures/no_such_run.txt", names), Error);
}

TEST(Wrdata, RepeatedTimeKeepsTheLaterSample)
{
    std::string text = " 0 0 1.8\n 1e-11 0.5 1.7\n 1e-11 0.9 1.6\n 2e-11 1.8 0\n";
    Waveforms waves = parse_wrdata(text, names, "breakpoint.txt");
    ASSERT_EQ(waves.time.size(), 3u);
    EXPECT_DOUBLE_EQ(waves.column("v(a)")[1], 0.9);
    EXPECT_DOUBLE_EQ(waves.column("v(y)")[1], 1.6);
    EXPECT_DOUBLE_EQ(waves.time[2], 2e-11);
}
