#include "char/boolexpr.h"
#include "char/logic.h"
#include "common/error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <random>

using namespace unripple;

namespace {

using Function = std::function<int(const std::vector<int>&)>;

std::vector<int> column_of(size_t inputs, const Function& function)
{
    std::vector<int> column;
    for (int row = 0; row < (1 << inputs); ++row) {
        std::vector<int> bits(inputs);
        for (size_t k = 0; k < inputs; ++k)
            bits[k] = (row >> (inputs - 1 - k)) & 1;
        column.push_back(function(bits) ? 1 : 0);
    }
    return column;
}

TruthTable table_of(const std::vector<std::string>& inputs, const std::vector<std::string>& outputs,
                    const std::vector<Function>& functions)
{
    TruthTable table;
    table.inputs = inputs;
    table.outputs = outputs;
    std::vector<std::vector<int>> columns;
    for (const Function& function : functions)
        columns.push_back(column_of(inputs.size(), function));
    for (int row = 0; row < table.rows(); ++row) {
        std::vector<int> values;
        for (const std::vector<int>& column : columns)
            values.push_back(column[row]);
        table.values.push_back(values);
    }
    return table;
}

void expect_sop_matches(const std::vector<std::string>& inputs, const std::vector<int>& column)
{
    TruthTable table;
    table.inputs = inputs;
    std::string sop = minimal_sop(inputs, column);
    for (int row = 0; row < table.rows(); ++row)
        ASSERT_EQ(eval_bool(sop, table.state(row)), column[row] != 0) << sop << " at row " << row;
}

int count_products(const std::string& sop)
{
    if (sop == "0")
        return 0;
    int products = 1;
    for (size_t at = sop.find(" | "); at != std::string::npos; at = sop.find(" | ", at + 1))
        ++products;
    return products;
}

int count_literals(const std::string& sop)
{
    if (sop == "0" || sop == "1")
        return 0;
    int literals = count_products(sop);
    for (char c : sop)
        literals += c == '&';
    return literals;
}

const Function full_adder_sum = [](const std::vector<int>& v) { return v[0] ^ v[1] ^ v[2]; };
const Function full_adder_carry = [](const std::vector<int>& v) {
    return (v[0] & v[1]) | (v[0] & v[2]) | (v[1] & v[2]);
};

}

// sum of products

TEST(MinimalSop, CommonCells)
{
    EXPECT_EQ(minimal_sop({"A"}, {1, 0}), "(!A)");
    EXPECT_EQ(minimal_sop({"A", "B", "C"}, column_of(3, [](auto& v) { return !(v[0] & v[1] & v[2]); })),
              "(!A) | (!B) | (!C)");
    EXPECT_EQ(minimal_sop({"A", "B"}, {1, 0, 0, 0}), "(!A&!B)");
    EXPECT_EQ(minimal_sop({"A", "B"}, {0, 0, 0, 1}), "(A&B)");
    EXPECT_EQ(minimal_sop({"A", "B"}, {0, 1, 1, 0}), "(A&!B) | (!A&B)");
    EXPECT_EQ(minimal_sop({"A", "B"}, {1, 0, 0, 1}), "(A&B) | (!A&!B)");
}

TEST(MinimalSop, Mux2i)
{
    auto mux2i = [](const std::vector<int>& v) { return !(v[2] ? v[1] : v[0]); };
    EXPECT_EQ(minimal_sop({"A0", "A1", "S"}, column_of(3, mux2i)), "(!A0&!S) | (!A1&S)");
}

TEST(MinimalSop, FullAdder)
{
    std::vector<std::string> inputs = {"A", "B", "CIN"};
    EXPECT_EQ(minimal_sop(inputs, column_of(3, full_adder_sum)),
              "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)");
    EXPECT_EQ(minimal_sop(inputs, column_of(3, full_adder_carry)), "(A&B) | (A&CIN) | (B&CIN)");
}

TEST(MinimalSop, A2bb2o)
{
    auto a2bb2o = [](const std::vector<int>& v) { return (!v[0] & !v[1]) | (v[2] & v[3]); };
    EXPECT_EQ(minimal_sop({"A1_N", "A2_N", "B1", "B2"}, column_of(4, a2bb2o)),
              "(!A1_N&!A2_N) | (B1&B2)");
}

TEST(MinimalSop, Constants)
{
    EXPECT_EQ(minimal_sop({"A", "B"}, {0, 0, 0, 0}), "0");
    EXPECT_EQ(minimal_sop({"A", "B"}, {1, 1, 1, 1}), "1");
    EXPECT_EQ(minimal_sop({}, {1}), "1");
    EXPECT_EQ(minimal_sop({}, {0}), "0");
}

TEST(MinimalSop, CyclicCoverIsDeterministic)
{
    // two covers of three products and six literals exist; the one listed first in product order wins
    std::vector<int> column = {1, 1, 1, 0, 0, 1, 1, 1};
    EXPECT_EQ(minimal_sop({"A", "B", "C"}, column), "(A&B) | (!A&!C) | (!B&C)");
}

TEST(MinimalSop, WrongColumnLengthThrows)
{
    EXPECT_THROW(minimal_sop({"A", "B"}, {0, 1, 1}), Error);
}

TEST(MinimalSop, EvaluatesToItsColumn)
{
    expect_sop_matches({"A"}, {1, 0});
    expect_sop_matches({"A", "B", "C"}, column_of(3, full_adder_sum));
    expect_sop_matches({"A", "B", "CIN"}, column_of(3, full_adder_carry));
    expect_sop_matches({"A0", "A1", "S"}, column_of(3, [](auto& v) { return !(v[2] ? v[1] : v[0]); }));
    expect_sop_matches({"A1_N", "A2_N", "B1", "B2"},
                       column_of(4, [](auto& v) { return (!v[0] & !v[1]) | (v[2] & v[3]); }));
    expect_sop_matches({"A1", "A2", "B1", "B2", "C1"},
                       column_of(5, [](auto& v) { return !((v[0] & v[1]) | (v[2] & v[3]) | v[4]); }));

    std::mt19937 generator(7);
    for (int trial = 0; trial < 200; ++trial) {
        std::vector<int> column(32);
        for (int& value : column)
            value = int(generator() & 1);
        expect_sop_matches({"A", "B", "C", "D", "E"}, column);
    }
}

TEST(MinimalSop, MinimumOverEveryThreeInputFunction)
{
    // brute force over all implicants: fewest products, then fewest literals
    const int n = 3;
    std::vector<std::pair<int, int>> products;      // care, value
    for (int care = 0; care < (1 << n); ++care)
        for (int value = 0; value < (1 << n); ++value)
            if ((value & ~care) == 0)
                products.push_back({care, value});

    for (int function = 0; function < (1 << (1 << n)); ++function) {
        std::vector<int> column(1 << n);
        int onset = 0;
        for (int row = 0; row < (1 << n); ++row) {
            column[row] = (function >> row) & 1;
            onset |= column[row] << row;
        }

        std::vector<std::pair<int, int>> implicants;    // rows covered, literals
        for (auto [care, value] : products) {
            int rows = 0;
            for (int row = 0; row < (1 << n); ++row)
                if ((row & care) == value)
                    rows |= 1 << row;
            if ((rows & ~onset) == 0)
                implicants.push_back({rows, __builtin_popcount(care)});
        }

        int best_products = onset ? 99 : 0, best_literals = 0;
        int count = int(implicants.size());
        for (int a = 0; a < count && onset; ++a)
            for (int b = a; b < count; ++b)
                for (int c = b; c < count; ++c)
                    for (int d = c; d < count; ++d) {
                        std::vector<int> chosen = {a, b, c, d};
                        std::sort(chosen.begin(), chosen.end());
                        chosen.erase(std::unique(chosen.begin(), chosen.end()), chosen.end());
                        int rows = 0, literals = 0;
                        for (int index : chosen) {
                            rows |= implicants[index].first;
                            literals += implicants[index].second;
                        }
                        int used = int(chosen.size());
                        if (rows != onset)
                            continue;
                        if (used < best_products || (used == best_products && literals < best_literals)) {
                            best_products = used;
                            best_literals = literals;
                        }
                    }

        std::string sop = minimal_sop({"A", "B", "C"}, column);
        EXPECT_EQ(count_products(sop), best_products) << sop;
        EXPECT_EQ(count_literals(sop), best_literals) << sop;
    }
}

// truth table helpers

TEST(TruthTable, FirstInputIsMostSignificant)
{
    TruthTable table;
    table.inputs = {"A", "B", "C"};
    EXPECT_EQ(table.rows(), 8);
    EXPECT_EQ(table.input_value(4, 0), 1);
    EXPECT_EQ(table.input_value(4, 2), 0);
    EXPECT_EQ(table.state(6), (std::map<std::string, int>{{"A", 1}, {"B", 1}, {"C", 0}}));
    for (int row = 0; row < table.rows(); ++row)
        EXPECT_EQ(table.row_of(table.state(row)), row);
    EXPECT_THROW(table.row_of({{"A", 1}, {"B", 0}}), Error);
}

// events

TEST(Events, Nand3)
{
    TruthTable table = table_of({"A", "B", "C"}, {"Y"},
                                {[](auto& v) { return !(v[0] & v[1] & v[2]); }});
    std::vector<Event> events = enumerate_events(table);
    ASSERT_EQ(events.size(), 24u);
    int switching = 0, hidden = 0;
    for (const Event& event : events)
        (event.hidden() ? hidden : switching)++;
    EXPECT_EQ(switching, 6);
    EXPECT_EQ(hidden, 18);

    const Event& first = events[0];
    EXPECT_EQ(first.pin, "A");
    EXPECT_EQ(first.edge, Edge::rise);
    EXPECT_EQ(first.side, (std::map<std::string, int>{{"B", 0}, {"C", 0}}));
    EXPECT_EQ(first.from_row, 0);
    EXPECT_EQ(first.to_row, 4);
    EXPECT_TRUE(first.hidden());

    const Event& arc = events[3];
    EXPECT_EQ(arc.side, (std::map<std::string, int>{{"B", 1}, {"C", 1}}));
    EXPECT_EQ(arc.from_row, 3);
    EXPECT_EQ(arc.to_row, 7);
    ASSERT_EQ(arc.switching.size(), 1u);
    EXPECT_EQ(arc.switching.at("Y"), Edge::fall);

    EXPECT_EQ(events[4].edge, Edge::fall);
    EXPECT_EQ(events[4].from_row, 4);
    EXPECT_EQ(events[8].pin, "B");
    EXPECT_EQ(events[16].pin, "C");
}

TEST(Events, Inverter)
{
    TruthTable table = table_of({"A"}, {"Y"}, {[](auto& v) { return !v[0]; }});
    std::vector<Event> events = enumerate_events(table);
    ASSERT_EQ(events.size(), 2u);
    EXPECT_EQ(events[0].switching.at("Y"), Edge::fall);
    EXPECT_EQ(events[1].switching.at("Y"), Edge::rise);
    EXPECT_TRUE(events[0].side.empty());
}

TEST(Events, FullAdder)
{
    TruthTable table = table_of({"A", "B", "CIN"}, {"COUT", "SUM"}, {full_adder_carry, full_adder_sum});
    std::vector<Event> events = enumerate_events(table);
    int switching = 0, both = 0;
    for (const Event& event : events) {
        switching += !event.hidden();
        both += event.switching.size() == 2;
    }
    EXPECT_EQ(switching, 24);
    EXPECT_EQ(both, 12);
}

TEST(PrimaryOutput, FullAdderSumSwitchesInEveryEvent)
{
    TruthTable table = table_of({"A", "B", "CIN"}, {"COUT", "SUM"}, {full_adder_carry, full_adder_sum});
    std::vector<Event> events = enumerate_events(table);
    EXPECT_EQ(primary_output(events, {"COUT", "SUM"}), "SUM");
    EXPECT_EQ(primary_output(events, {"SUM", "COUT"}), "SUM");
}

TEST(PrimaryOutput, MoreEventsWinInEitherOrderAndTiesGoFirst)
{
    Event x_only, y_only, both;
    x_only.switching["X"] = Edge::rise;
    y_only.switching["Y"] = Edge::fall;
    both.switching = {{"X", Edge::fall}, {"Y", Edge::rise}};
    EXPECT_EQ(primary_output({x_only, both, y_only, y_only}, {"X", "Y"}), "Y");
    EXPECT_EQ(primary_output({x_only, both, y_only, y_only}, {"Y", "X"}), "Y");
    EXPECT_EQ(primary_output({x_only, x_only, both, y_only}, {"Y", "X"}), "X");
    EXPECT_EQ(primary_output({x_only, both, y_only}, {"X", "Y"}), "X");
    EXPECT_EQ(primary_output({x_only, both, y_only}, {"Y", "X"}), "Y");
    EXPECT_THROW(primary_output({x_only}, {}), Error);
}

// conditions

TEST(StateCondition, InputOrder)
{
    std::vector<std::string> inputs = {"A", "B", "C"};
    EXPECT_EQ(state_condition(inputs, {{"C", 1}, {"B", 0}}), "!B&C");
    EXPECT_EQ(state_condition(inputs, {{"A", 1}, {"B", 1}, {"C", 0}}), "A&B&!C");
    EXPECT_EQ(state_condition(inputs, {}), "1");
    EXPECT_THROW(state_condition(inputs, {{"D", 1}}), Error);
}

TEST(EdgeName, Text)
{
    EXPECT_STREQ(edge_name(Edge::rise), "rise");
    EXPECT_STREQ(edge_name(Edge::fall), "fall");
}
