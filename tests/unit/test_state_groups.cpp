#include "header_test_support.h"
#include "char/boolexpr.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/liberty_writer.h"

#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <functional>
#include <set>

using namespace unripple;
using unripple_test::typical_header;
using nlohmann::json;

namespace {

const std::vector<double> transitions = {10e-12, 100e-12};
const std::vector<double> loads = {0.5e-15, 10e-15};
constexpr double reference_load = 0.5e-15;

// An SDF condition as IEEE 1497 writes it, reduced to scalar nets: names, 1'b0 and 1'b1 (or 'b0,
// 0 and the like), ! and ~, == and !=, & ^ |, && and ||, and parentheses, in Verilog's precedence.
class SdfCondition {
public:
    SdfCondition(const std::string& text, const std::map<std::string, int>& values) : text_(text), values_(values) {}

    int evaluate()
    {
        int value = binary(0);
        skip_space();
        if (position_ != text_.size())
            fail("unexpected text");
        return value;
    }

private:
    const std::string& text_;
    const std::map<std::string, int>& values_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error("sdf_cond \"" + text_ + "\" at " + std::to_string(position_) + ": " + what);
    }

    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(const std::string& token)
    {
        skip_space();
        if (text_.compare(position_, token.size(), token) != 0)
            return false;
        // a single & or | must not eat half of && or ||, nor ! the start of !=
        if (token.size() == 1 && position_ + 1 < text_.size() &&
            ((token == "&" && text_[position_ + 1] == '&') || (token == "|" && text_[position_ + 1] == '|') ||
             (token == "!" && text_[position_ + 1] == '=')))
            return false;
        position_ += token.size();
        return true;
    }

    // levels from the loosest: || && | ^ & (== !=)
    int binary(int level)
    {
        static const std::vector<std::vector<std::string>> operators = {{"||"}, {"&&"}, {"|"}, {"^"}, {"&"},
                                                                        {"==", "!="}};
        if (level == int(operators.size()))
            return unary();
        int value = binary(level + 1);
        while (true) {
            std::string found;
            for (const std::string& op : operators[level])
                if (take(op)) {
                    found = op;
                    break;
                }
            if (found.empty())
                return value;
            int right = binary(level + 1);
            if (found == "||")
                value = value || right;
            else if (found == "&&")
                value = value && right;
            else if (found == "|")
                value = value | right;
            else if (found == "^")
                value = value ^ right;
            else if (found == "&")
                value = value & right;
            else if (found == "==")
                value = value == right;
            else
                value = value != right;
        }
    }

    int unary()
    {
        if (take("!") || take("~"))
            return !unary();
        if (take("(")) {
            int value = binary(0);
            if (!take(")"))
                fail("no closing parenthesis");
            return value;
        }
        skip_space();
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_' ||
                text_[position_] == '\''))
            ++position_;
        std::string word = text_.substr(start, position_ - start);
        if (word.empty())
            fail("no operand");
        for (const std::string constant : {"1'b0", "'b0", "1'B0", "0"})
            if (word == constant)
                return 0;
        for (const std::string constant : {"1'b1", "'b1", "1'B1", "1"})
            if (word == constant)
                return 1;
        auto found = values_.find(word);
        if (found == values_.end())
            fail("unknown name " + word);
        return found->second;
    }
};

int sdf_value(const std::string& text, const std::map<std::string, int>& values)
{
    return SdfCondition(text, values).evaluate();
}

// A cell's database made up from its functions. Every event has the 2 by 2 grid, and its delay
// and slew at point (i, j) are delay(event) + i + 2 j and slew(event) + i + 2 j picoseconds, so a
// table taken from another event shows.
json made_up_database(const std::string& cell, const std::vector<std::string>& inputs,
                      const std::map<std::string, std::string>& functions,
                      const std::function<double(const Event&)>& delay, const std::function<double(const Event&)>& slew)
{
    TruthTable table;
    table.inputs = inputs;
    for (const auto& [output, function] : functions)
        table.outputs.push_back(output);
    for (int row = 0; row < table.rows(); ++row) {
        std::vector<int> values;
        for (const auto& [output, function] : functions)
            values.push_back(eval_bool(function, table.state(row)) ? 1 : 0);
        table.values.push_back(values);
    }
    std::vector<Event> events = enumerate_events(table);

    json reference = json::object();
    for (const std::string& output : table.outputs)
        reference[output] = reference_load;
    json event_list = json::array();
    for (const Event& event : events) {
        json switching = json::object();
        for (const auto& [output, edge] : event.switching)
            switching[output] = edge_name(edge);
        json points = json::array();
        for (const auto& [varied, edge] : event.switching)
            for (size_t i = 0; i < transitions.size(); ++i)
                for (size_t j = 0; j < loads.size(); ++j) {
                    double step = double(i) + 2.0 * double(j);
                    json point_loads = reference;
                    point_loads[varied] = loads[j];
                    json delays = json::object(), slews = json::object();
                    for (const auto& [output, output_edge] : event.switching) {
                        delays["v(" + lower(output) + ")"] = (delay(event) + step) * 1e-12;
                        slews["v(" + lower(output) + ")"] = (slew(event) + step) * 1e-12;
                    }
                    points.push_back({{"transition", transitions[i]},
                                      {"loads", point_loads},
                                      {"probe", false},
                                      {"delay", delays},
                                      {"slew", slews},
                                      {"event_energy", 1e-15},
                                      {"internal_energy", 1e-15}});
                }
        event_list.push_back({{"pin", event.pin},
                              {"edge", edge_name(event.edge)},
                              {"side", event.side},
                              {"switching", switching},
                              {"points", points}});
    }

    json arcs = json::array();
    for (const std::string& pin : inputs)
        for (const std::string& output : table.outputs) {
            std::vector<size_t> members;
            for (size_t e = 0; e < events.size(); ++e)
                if (events[e].pin == pin && events[e].switching.count(output))
                    members.push_back(e);
            if (!members.empty())
                arcs.push_back({{"pin", pin},
                                {"output", output},
                                {"transition", transitions},
                                {"load", loads},
                                {"events", members}});
        }
    json leakage = json::array(), capacitance = json::object();
    for (int row = 0; row < table.rows(); ++row)
        leakage.push_back({{"row", row}, {"when", state_condition(inputs, table.state(row))}, {"power", 1e-12}});
    for (const std::string& pin : inputs)
        capacitance[pin] = {{"rise", 1e-15}, {"fall", 1e-15}};
    return {{"cell", cell},
            {"inputs_hash", cell + " inputs"},
            {"inputs", inputs},
            {"outputs", table.outputs},
            {"functions", functions},
            {"leakage", leakage},
            {"capacitance", capacitance},
            {"reference_load", reference},
            {"events", event_list},
            {"arcs", arcs},
            {"hidden", json::array()}};
}

// delays that differ for every pin, edge and side state
double by_state(const Event& event)
{
    double value = 100 + 7 * double(event.edge == Edge::fall);
    int weight = 1;
    for (const auto& [pin, level] : event.side) {
        value += 10 * weight * level;
        weight *= 3;
    }
    return value + double(event.pin.size());
}

double fixed_slew(const Event&)
{
    return 40;
}

LibGroup written_cell(const json& db)
{
    LibGroup library = parse_liberty(render_library(cell_library(typical_header(), "demo_tt", db, 1.25)), "written.lib");
    const LibGroup* found = library.child("cell", db.at("cell").get<std::string>());
    if (!found)
        throw Error("the written library lacks its cell");
    return *found;
}

std::vector<const LibGroup*> timing_groups(const LibGroup& cell, const std::string& output, const std::string& pin)
{
    std::vector<const LibGroup*> groups;
    for (const LibGroup* group : cell.child("pin", output)->children("timing"))
        if (group->value("related_pin") == pin)
            groups.push_back(group);
    return groups;
}

std::vector<std::vector<double>> table_values(const LibGroup* table)
{
    std::vector<std::vector<double>> rows;
    for (const std::string& row : table->find("values")->values)
        rows.push_back(parse_number_list(row));
    return rows;
}

// base + i + 2 j picoseconds in the library's ns
void expect_table(const LibGroup* table, double base)
{
    ASSERT_NE(table, nullptr);
    std::vector<std::vector<double>> values = table_values(table);
    ASSERT_EQ(values.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
        ASSERT_EQ(values[i].size(), 2u);
        for (size_t j = 0; j < 2; ++j)
            EXPECT_NEAR(values[i][j], (base + double(i) + 2.0 * double(j)) * 1e-3, 1e-9) << i << ", " << j;
    }
}

// with the number of timing groups that carry a condition
struct CellFunction {
    std::string cell;
    std::vector<std::string> inputs;
    std::map<std::string, std::string> functions;
    size_t conditional;
};

const std::vector<CellFunction> kit_functions = {
    {"sky130_fd_sc_hd__nand2_1", {"A", "B"}, {{"Y", "!(A&B)"}}, 0},
    {"sky130_fd_sc_hd__nand3_2", {"A", "B", "C"}, {{"Y", "!(A&B&C)"}}, 0},
    {"sky130_fd_sc_hd__xnor2_1", {"A", "B"}, {{"Y", "!(A^B)"}}, 4},
    {"sky130_fd_sc_hd__a2bb2o_1", {"A1_N", "A2_N", "B1", "B2"}, {{"X", "(!A1_N&!A2_N) | (B1&B2)"}}, 12},
    {"sky130_fd_sc_hd__mux2i_1", {"A0", "A1", "S"}, {{"Y", "!((A0&!S) | (A1&S))"}}, 6},
    {"sky130_fd_sc_hd__fa_1", {"A", "B", "CIN"}, {{"COUT", "(A&B) | (A&CIN) | (B&CIN)"}, {"SUM", "A^B^CIN"}}, 18},
};

json kit_database(const std::string& cell)
{
    for (const CellFunction& function : kit_functions)
        if (function.cell == cell)
            return made_up_database(cell, function.inputs, function.functions, by_state, fixed_slew);
    throw Error("no function for " + cell);
}

std::map<std::string, int> vector_of(const std::vector<std::string>& inputs, size_t row)
{
    std::map<std::string, int> values;
    for (size_t k = 0; k < inputs.size(); ++k)
        values[inputs[k]] = int((row >> (inputs.size() - 1 - k)) & 1);
    return values;
}

}

TEST(StateGroups, SdfConditionFollowsInputOrder)
{
    EXPECT_EQ(sdf_condition({"A1_N", "A2_N", "B1", "B2"}, {{"B2", 1}, {"A2_N", 0}, {"B1", 0}}),
              "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1");
    EXPECT_EQ(sdf_condition({"A", "B"}, {{"B", 1}}), "B == 1'b1");
    EXPECT_EQ(sdf_condition({"A"}, {}), "1'b1");
    EXPECT_THROW(sdf_condition({"A", "B"}, {{"C", 1}}), Error);
}

TEST(StateGroups, ConditionalStatesAreThoseSharingASense)
{
    auto states_of = [](const std::string& cell, const std::string& pin, const std::string& output) {
        json db = kit_database(cell);
        std::vector<Event> events;
        for (const json& event : db.at("events")) {
            Event parsed;
            parsed.pin = event.at("pin");
            parsed.edge = edge_from_name(event.at("edge"));
            parsed.side = event.at("side").get<std::map<std::string, int>>();
            for (const auto& [name, edge] : event.at("switching").items())
                parsed.switching[name] = edge_from_name(edge);
            if (parsed.pin == pin)
                events.push_back(parsed);
        }
        std::vector<const Event*> pointers;
        for (const Event& event : events)
            pointers.push_back(&event);
        std::vector<ArcState> states = conditional_states(pointers, output);
        for (const ArcState& state : states) {
            // each state holds the rise and the fall of the pin, and nothing else
            EXPECT_EQ(state.events.size(), 2u);
            for (size_t k : state.events)
                EXPECT_EQ(events.at(k).side, state.side);
        }
        return states;
    };

    // one sensitising state, or one per sense
    EXPECT_TRUE(states_of("sky130_fd_sc_hd__nand2_1", "A", "Y").empty());
    EXPECT_TRUE(states_of("sky130_fd_sc_hd__xnor2_1", "A", "Y").empty());

    // A1_N with A2_N low and B1&B2 low, in truth-table order
    std::vector<ArcState> a2bb2o = states_of("sky130_fd_sc_hd__a2bb2o_1", "A1_N", "X");
    ASSERT_EQ(a2bb2o.size(), 3u);
    std::vector<std::map<std::string, int>> sides = {{{"A2_N", 0}, {"B1", 0}, {"B2", 0}},
                                                     {{"A2_N", 0}, {"B1", 0}, {"B2", 1}},
                                                     {{"A2_N", 0}, {"B1", 1}, {"B2", 0}}};
    for (size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(a2bb2o[k].side, sides[k]);
        EXPECT_EQ(a2bb2o[k].sense, Sense::negative);
    }

    // two states of each sense for SUM, two of one sense for COUT
    std::vector<ArcState> sum = states_of("sky130_fd_sc_hd__fa_1", "A", "SUM");
    ASSERT_EQ(sum.size(), 4u);
    EXPECT_EQ(std::count_if(sum.begin(), sum.end(), [](const ArcState& s) { return s.sense == Sense::positive; }), 2);
    EXPECT_EQ(states_of("sky130_fd_sc_hd__fa_1", "A", "COUT").size(), 2u);
    EXPECT_EQ(states_of("sky130_fd_sc_hd__mux2i_1", "A0", "Y").size(), 2u);
    EXPECT_TRUE(states_of("sky130_fd_sc_hd__mux2i_1", "S", "Y").empty());
}

TEST(StateGroups, ArcWithOneSensitisingStateHasNoConditionalGroup)
{
    LibGroup nand2 = written_cell(kit_database("sky130_fd_sc_hd__nand2_1"));
    for (const std::string pin : {"A", "B"}) {
        std::vector<const LibGroup*> groups = timing_groups(nand2, "Y", pin);
        ASSERT_EQ(groups.size(), 1u) << pin;
        EXPECT_FALSE(groups[0]->has("when"));
        EXPECT_FALSE(groups[0]->has("sdf_cond"));
    }

    // each sense of xnor2's A has one state, so it keeps one group per sense
    LibGroup xnor2 = written_cell(kit_database("sky130_fd_sc_hd__xnor2_1"));
    std::vector<const LibGroup*> groups = timing_groups(xnor2, "Y", "A");
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0]->value("timing_sense"), "negative_unate");
    EXPECT_EQ(groups[0]->value("sdf_cond"), "B == 1'b0");
    EXPECT_EQ(groups[1]->value("timing_sense"), "positive_unate");
    EXPECT_EQ(groups[1]->value("sdf_cond"), "B == 1'b1");
}

TEST(StateGroups, A2bb2oA1NHasAGroupPerSideState)
{
    LibGroup written = written_cell(kit_database("sky130_fd_sc_hd__a2bb2o_1"));
    std::vector<const LibGroup*> groups = timing_groups(written, "X", "A1_N");
    ASSERT_EQ(groups.size(), 4u);
    EXPECT_FALSE(groups[0]->has("when"));
    EXPECT_FALSE(groups[0]->has("sdf_cond"));

    struct State {
        std::string when, sdf_cond;
        std::map<std::string, int> side;
    };
    std::vector<State> states = {
        {"!A2_N&!B1&!B2", "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0", {{"A2_N", 0}, {"B1", 0}, {"B2", 0}}},
        {"!A2_N&!B1&B2", "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1", {{"A2_N", 0}, {"B1", 0}, {"B2", 1}}},
        {"!A2_N&B1&!B2", "A2_N == 1'b0 && B1 == 1'b1 && B2 == 1'b0", {{"A2_N", 0}, {"B1", 1}, {"B2", 0}}}};
    for (size_t k = 0; k < states.size(); ++k) {
        SCOPED_TRACE(states[k].when);
        const LibGroup* group = groups[k + 1];
        EXPECT_EQ(group->value("timing_sense"), "negative_unate");
        EXPECT_EQ(group->value("timing_type"), "combinational");
        EXPECT_EQ(group->value("when"), states[k].when);
        EXPECT_EQ(group->value("sdf_cond"), states[k].sdf_cond);

        // A1_N falling makes X rise, and each table is the state's own
        Event rising{"A1_N", Edge::fall, states[k].side, 0, 0, {{"X", Edge::rise}}};
        Event falling{"A1_N", Edge::rise, states[k].side, 0, 0, {{"X", Edge::fall}}};
        expect_table(group->child("cell_rise", "unripple_delay_2x2"), by_state(rising));
        expect_table(group->child("cell_fall", "unripple_delay_2x2"), by_state(falling));
        expect_table(group->child("rise_transition", "unripple_delay_2x2"), 40);
    }

    // every pin of a2bb2o_1 has three sensitising states
    size_t conditional = 0;
    for (const LibGroup* group : written.child("pin", "X")->children("timing"))
        conditional += group->has("when");
    EXPECT_EQ(conditional, 12u);
}

TEST(StateGroups, SlowestStateIsTakenWithUnequalDelaysInEitherOrder)
{
    // mux2i_1 A0: the slower state for Y rising is A1=1 and for Y falling A1=0, and the slower one
    // comes first in truth-table order in one run and last in the other
    for (bool first_slower : {true, false}) {
        SCOPED_TRACE(first_slower ? "first state slower" : "second state slower");
        auto delay = [&](const Event& event) {
            bool second = event.side.count("A1") && event.side.at("A1") == 1;
            bool rising = event.switching.count("Y") && event.switching.at("Y") == Edge::rise;
            bool slower = (second == rising) != first_slower;
            return slower ? (rising ? 160.0 : 130.0) : (rising ? 120.0 : 100.0);
        };
        auto slew = [&](const Event& event) { return delay(event) / 2; };
        json db = made_up_database("sky130_fd_sc_hd__mux2i_1", {"A0", "A1", "S"},
                                   {{"Y", "!((A0&!S) | (A1&S))"}}, delay, slew);
        LibGroup written = written_cell(db);
        std::vector<const LibGroup*> groups = timing_groups(written, "Y", "A0");
        ASSERT_EQ(groups.size(), 3u);
        EXPECT_FALSE(groups[0]->has("when"));
        expect_table(groups[0]->child("cell_rise", "unripple_delay_2x2"), 160);
        expect_table(groups[0]->child("cell_fall", "unripple_delay_2x2"), 130);
        expect_table(groups[0]->child("rise_transition", "unripple_delay_2x2"), 80);
        expect_table(groups[0]->child("fall_transition", "unripple_delay_2x2"), 65);
        for (size_t k = 1; k < 3; ++k) {
            bool second = groups[k]->value("when") == "A1&!S";
            ASSERT_TRUE(second || groups[k]->value("when") == "!A1&!S") << groups[k]->value("when");
            bool rise_slower = second != first_slower;
            expect_table(groups[k]->child("cell_rise", "unripple_delay_2x2"), rise_slower ? 160 : 120);
            expect_table(groups[k]->child("cell_fall", "unripple_delay_2x2"), rise_slower ? 100 : 130);
        }
    }
}

TEST(StateGroups, WhenAndSdfCondAgreeOverEveryInputVector)
{
    // the reader of sdf_cond refuses what it cannot read, so that agreement means something
    std::map<std::string, int> values = {{"A", 1}, {"B", 0}};
    EXPECT_EQ(sdf_value("A == 1'b1 && B == 1'b0", values), 1);
    EXPECT_EQ(sdf_value("A == 1'b1 && !(B == 1'b0)", values), 0);
    EXPECT_EQ(sdf_value("(A ^ B) & ~B | 1'b0", values), 1);
    for (const std::string garbled : {"A == ", "A == 1'b1 &&", "(A", "A B", "C == 1'b1", ""})
        EXPECT_THROW(sdf_value(garbled, values), Error) << garbled;

    for (const CellFunction& function : kit_functions) {
        SCOPED_TRACE(function.cell);
        LibGroup written = written_cell(kit_database(function.cell));
        size_t checked = 0;
        for (const auto& [output, expression] : function.functions)
            for (const std::string& pin : function.inputs) {
                std::vector<const LibGroup*> groups = timing_groups(written, output, pin);
                for (const LibGroup* group : groups) {
                    ASSERT_EQ(group->has("when"), group->has("sdf_cond"));
                    if (!group->has("when"))
                        continue;
                    for (size_t row = 0; row < (size_t(1) << function.inputs.size()); ++row) {
                        std::map<std::string, int> vector = vector_of(function.inputs, row);
                        EXPECT_EQ(int(eval_bool(group->value("when"), vector)),
                                  sdf_value(group->value("sdf_cond"), vector))
                            << pin << " to " << output << ", " << group->value("when") << " at row " << row;
                    }
                    ++checked;
                }

                // no input vector meets two conditions of one sense
                for (size_t row = 0; row < (size_t(1) << function.inputs.size()); ++row) {
                    std::map<std::string, int> met;
                    for (const LibGroup* group : groups)
                        if (group->has("when") && eval_bool(group->value("when"), vector_of(function.inputs, row)))
                            ++met[group->value("timing_sense")];
                    for (const auto& [sense, count] : met)
                        EXPECT_EQ(count, 1) << pin << " to " << output << ", " << sense << " at row " << row;
                }
            }
        EXPECT_EQ(checked, function.conditional);
    }
}

namespace {

// Two side states of one sense of a made-up cell on a 3 by 3 grid. The slower state's delay is
// bilinear in transition and load, so its table interpolates exactly; the quicker state's is
// bilinear too, or grows with the square of the transition when curved is set.
struct TwoStates {
    Event slow, quick;
    bool curved = false;
    std::map<std::tuple<int, double, double>, PointResult> points;

    TwoStates()
    {
        slow = {"A", Edge::rise, {{"B", 0}}, 0, 0, {{"Y", Edge::fall}}};
        quick = {"A", Edge::rise, {{"B", 1}}, 0, 0, {{"Y", Edge::fall}}};
    }

    const PointResult* at(const Event* event, double t, double c)
    {
        bool is_slow = event == &slow;
        PointResult& point = points[{is_slow ? 0 : 1, t, c}];
        double delay = is_slow ? 100e-12 + 0.1 * t + 1e3 * c
                               : (curved ? 20e-12 + 1e8 * t * t : 20e-12 + 0.1 * t) + 1e3 * c;
        point.delay["v(y)"] = delay;
        point.slew["v(y)"] = 30e-12 + 0.2 * t + 2e3 * c;
        point.internal_energy = 1e-15 + 1e-6 * t;
        return &point;
    }
};

const std::vector<double> grid_transitions = {0.01e-9, 0.1e-9, 1e-9};
const std::vector<double> grid_loads = {1e-15, 10e-15, 100e-15};

}

TEST(StateGroups, RefinementSplitsWhereAConditionalTableMisses)
{
    for (bool curved : {false, true})
        for (bool slow_first : {true, false}) {
            SCOPED_TRACE(std::string(curved ? "curved" : "bilinear") + (slow_first ? ", slow first" : ", quick first"));
            TwoStates cell;
            cell.curved = curved;
            std::vector<const Event*> events = slow_first ? std::vector<const Event*>{&cell.slow, &cell.quick}
                                                          : std::vector<const Event*>{&cell.quick, &cell.slow};
            ArcJudgement judgement = judge_arc_tables(
                events, "Y", grid_transitions, grid_loads,
                [&](size_t k, double t, double c) { return cell.at(events.at(k), t, c); }, 1e-9, 1e-12);
            if (!curved) {
                EXPECT_TRUE(judgement.split_transition.empty());
                EXPECT_TRUE(judgement.split_load.empty());
                EXPECT_TRUE(judgement.misses.empty());
                continue;
            }

            // the slowest state's table holds, so every miss is the quicker state's delay, and
            // its curvature lies along the transition
            EXPECT_EQ(judgement.split_transition, (std::set<size_t>{1}));
            EXPECT_TRUE(judgement.split_load.empty());
            ASSERT_FALSE(judgement.misses.empty());
            for (const std::string& miss : judgement.misses)
                EXPECT_EQ(miss.rfind("A-Y A rise B=1 delay between points at ", 0), 0u) << miss;
        }
}
