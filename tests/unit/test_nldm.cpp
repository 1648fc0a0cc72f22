#include "char/nldm.h"
#include "common/error.h"

#include <gtest/gtest.h>

using namespace unripple;

namespace {

// f(x, y) = x*x + 3*y + x*y on unequal spacings, so no cell is bilinear itself
Table2 sample_table()
{
    Table2 table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {0, 1, 3, 7};
    table.values = {
        {1, 5, 13, 29},
        {4, 9, 19, 39},
        {16, 23, 37, 65},
    };
    return table;
}

}

TEST(Table2Lookup, OnGridPoints)
{
    Table2 table = sample_table();
    for (size_t i = 0; i < table.index_1.size(); ++i)
        for (size_t j = 0; j < table.index_2.size(); ++j)
            EXPECT_DOUBLE_EQ(table.lookup(table.index_1[i], table.index_2[j]), table.values[i][j]);
}

TEST(Table2Lookup, InteriorCell)
{
    // cell x 1..2, y 1..3 at x = 1.25, y = 1.5, so t1 = 0.25 and t2 = 0.25
    double expected = 0.75 * 0.75 * 5 + 0.25 * 0.75 * 9 + 0.75 * 0.25 * 13 + 0.25 * 0.25 * 19;
    EXPECT_DOUBLE_EQ(expected, 8.125);
    EXPECT_DOUBLE_EQ(sample_table().lookup(1.25, 1.5), 8.125);

    // the true function differs, which shows the table is interpolated and not fitted
    EXPECT_NE(1.25 * 1.25 + 3 * 1.5 + 1.25 * 1.5, 8.125);
}

TEST(Table2Lookup, LastIntervalOfEachAxis)
{
    // cell x 2..4, y 3..7 at x = 3.5, y = 4, so t1 = 0.75 and t2 = 0.25
    double expected = 0.25 * 0.75 * 19 + 0.75 * 0.75 * 37 + 0.25 * 0.25 * 39 + 0.75 * 0.25 * 65;
    EXPECT_DOUBLE_EQ(expected, 39.0);
    EXPECT_DOUBLE_EQ(sample_table().lookup(3.5, 4), 39.0);
}

TEST(Table2Lookup, OnAnInteriorGridLine)
{
    // x = 2 lies on index_1[1], y = 2 is half way from 1 to 3
    EXPECT_DOUBLE_EQ(sample_table().lookup(2, 2), 0.5 * 9 + 0.5 * 19);
}

TEST(Table2Lookup, ExtrapolatesFromTheEndIntervals)
{
    // beyond both high ends: t1 = (5 - 2) / 2 = 1.5, t2 = (9 - 3) / 4 = 1.5
    double above = (-0.5) * (-0.5) * 19 + 1.5 * (-0.5) * 37 + (-0.5) * 1.5 * 39 + 1.5 * 1.5 * 65;
    EXPECT_DOUBLE_EQ(above, 94.0);
    EXPECT_DOUBLE_EQ(sample_table().lookup(5, 9), 94.0);

    // below the low end of x, inside the first cell of y: t1 = -0.5, t2 = 0.5
    double below = 1.5 * 0.5 * 1 + (-0.5) * 0.5 * 4 + 1.5 * 0.5 * 5 + (-0.5) * 0.5 * 9;
    EXPECT_DOUBLE_EQ(below, 1.25);
    EXPECT_DOUBLE_EQ(sample_table().lookup(0.5, 0.5), 1.25);
}

TEST(Table2Lookup, OnePointAxisIsConstant)
{
    Table2 table;
    table.index_1 = {1};
    table.index_2 = {0, 2};
    table.values = {{3, 7}};
    check_table(table);
    EXPECT_DOUBLE_EQ(table.lookup(5, 1), 5.0);
    EXPECT_DOUBLE_EQ(table.lookup(-5, 4), 11.0);
}

TEST(Table1Lookup, InterpolatesAndExtrapolates)
{
    Table1 table;
    table.index_1 = {0.1, 0.3, 0.9};
    table.values = {2, 5, 20};
    check_table(table);

    EXPECT_DOUBLE_EQ(table.lookup(0.3), 5.0);
    EXPECT_DOUBLE_EQ(table.lookup(0.2), 3.5);
    // last interval: 5 + (0.7 - 0.3) / 0.6 * 15
    EXPECT_NEAR(table.lookup(0.7), 15.0, 1e-12);
    EXPECT_NEAR(table.lookup(1.2), 27.5, 1e-12);
    EXPECT_NEAR(table.lookup(0.0), 0.5, 1e-12);
}

TEST(Table1Lookup, OnePoint)
{
    Table1 table;
    table.index_1 = {0.5};
    table.values = {4};
    check_table(table);
    EXPECT_DOUBLE_EQ(table.lookup(3), 4.0);
}

TEST(CheckTable, GoodTablePasses)
{
    EXPECT_NO_THROW(check_table(sample_table()));
}

TEST(CheckTable, UnsortedIndexThrows)
{
    Table2 table = sample_table();
    table.index_1 = {1, 4, 2};
    EXPECT_THROW(check_table(table), Error);

    table = sample_table();
    table.index_2 = {0, 1, 1, 7};
    EXPECT_THROW(check_table(table), Error);

    Table1 line;
    line.index_1 = {0.3, 0.1};
    line.values = {1, 2};
    EXPECT_THROW(check_table(line), Error);
}

TEST(CheckTable, WrongShapeThrows)
{
    Table2 table = sample_table();
    table.values.pop_back();
    EXPECT_THROW(check_table(table), Error);

    table = sample_table();
    table.values[1].push_back(50);
    EXPECT_THROW(check_table(table), Error);

    table = sample_table();
    table.index_2.clear();
    table.values = {{}, {}, {}};
    EXPECT_THROW(check_table(table), Error);

    Table1 line;
    line.index_1 = {0.1, 0.3};
    line.values = {1, 2, 3};
    EXPECT_THROW(check_table(line), Error);
}
