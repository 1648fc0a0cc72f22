#include "header_test_support.h"
#include "char/logic.h"
#include "checks/energy_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/liberty_writer.h"

#include <gtest/gtest.h>

using namespace unripple;
using unripple_test::typical_header;
using nlohmann::json;

namespace {

const std::string header = "library (\"demo_tt\") {\n"
                           "  time_unit : \"1ns\";\n"
                           "  capacitive_load_unit (1, \"pf\");\n";

std::string delay_template(const std::string& index)
{
    return "  lu_table_template (\"unripple_delay_2x2\") {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"" + index + "\");\n"
           "    index_2 (\"1, 2\");\n"
           "  }\n";
}

const std::string power_template = "  power_lut_template (\"unripple_power_2x2\") {\n"
                                   "    variable_1 : input_transition_time;\n"
                                   "    index_1 (\"1, 2\");\n"
                                   "  }\n";

std::string cell(const std::string& name, double area)
{
    return "  cell (\"" + name + "\") {\n"
           "    area : " + format_number(area) + ";\n"
           "    pin (\"Y\") {\n"
           "      direction : output;\n"
           "    }\n"
           "  }\n";
}

const std::string inverter = header + delay_template("1, 2") + cell("sky130_fd_sc_hd__inv_1", 3.75) + "}\n";
const std::string nand = header + delay_template("1, 2") + power_template + cell("sky130_fd_sc_hd__nand2_1", 3.75) + "}\n";

const std::vector<double> transitions = {10e-12, 100e-12};
const std::vector<double> loads = {0.5e-15, 10e-15};

// a point whose figures are base + i + 2 j picoseconds and femtojoules
json point(size_t i, size_t j, double delay_ps, double slew_ps, double energy_fj, bool probe = false)
{
    double step = double(i) + 2.0 * double(j);
    return {{"transition", transitions[i]},
            {"loads", {{"Y", loads[j]}}},
            {"probe", probe},
            {"delay", {{"v(y)", (delay_ps + step) * 1e-12}}},
            {"slew", {{"v(y)", (slew_ps + step) * 1e-12}}},
            {"event_energy", (energy_fj + step) * 1e-15},
            {"internal_energy", (energy_fj + step) * 1e-15}};
}

json event(const std::string& edge, const std::string& output_edge, const json& side, double delay_ps,
           double slew_ps, double energy_fj)
{
    json points = json::array();
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j)
            points.push_back(point(i, j, delay_ps, slew_ps, energy_fj));
    return {{"pin", "A"}, {"edge", edge}, {"side", side}, {"switching", {{"Y", output_edge}}}, {"points", points}};
}

json inverter_database()
{
    json events = json::array();
    events.push_back(event("rise", "fall", json::object(), 10, 30, 1));
    events.push_back(event("fall", "rise", json::object(), 15, 40, 3));

    // a probe run far slower than the grid points, which the tables must not see
    events[0]["points"].push_back(point(0, 0, 900, 900, 900, true));

    return {{"cell", "sky130_fd_sc_hd__inv_1"},
            {"inputs_hash", "inverter inputs"},
            {"inputs", {"A"}},
            {"outputs", {"Y"}},
            {"functions", {{"Y", "(!A)"}}},
            {"leakage", {{{"row", 0}, {"when", "!A"}, {"power", 2e-12}}, {{"row", 1}, {"when", "A"}, {"power", 4e-12}}}},
            {"capacitance", {{"A", {{"rise", 2.0e-15}, {"fall", 2.4e-15}}}}},
            {"reference_load", {{"Y", loads[0]}}},
            {"events", events},
            {"arcs", {{{"pin", "A"}, {"output", "Y"}, {"transition", transitions}, {"load", loads}, {"events", {0, 1}}}}},
            {"hidden", json::array()}};
}

// the inverter's database with more inputs and the function of an xnor of A and B
json xnor_database(const std::vector<std::string>& inputs)
{
    json db = inverter_database();
    db["inputs"] = inputs;
    db["functions"]["Y"] = "(A&B) | (!A&!B)";
    db["leakage"] = json::array();
    for (size_t i = 1; i < inputs.size(); ++i)
        db["capacitance"][inputs[i]] = {{"rise", 1e-15}, {"fall", 1e-15}};
    for (size_t row = 0; row < (size_t(1) << inputs.size()); ++row)
        db["leakage"].push_back({{"row", row}, {"when", "1"}, {"power", 1e-12}});
    return db;
}

// the timing groups of Y by sense; each must carry the when of its state of B
std::map<std::string, const LibGroup*> groups_by_sense(const LibGroup& written)
{
    std::map<std::string, const LibGroup*> groups;
    for (const LibGroup* group : written.child("pin", "Y")->children("timing")) {
        std::string sense = group->value("timing_sense");
        EXPECT_EQ(group->value("when"), sense == "positive_unate" ? "(B)" : "(!B)");
        EXPECT_EQ(group->value("sdf_cond"), sense == "positive_unate" ? "B == 1'b1" : "B == 1'b0");
        EXPECT_EQ(groups.count(sense), 0u) << sense;
        groups[sense] = group;
    }
    return groups;
}

std::vector<std::vector<double>> table_values(const LibGroup& table)
{
    std::vector<std::vector<double>> rows;
    for (const std::string& row : table.find("values")->values)
        rows.push_back(parse_number_list(row));
    return rows;
}

// base + i + 2 j in thousandths of the library unit
void expect_table(const LibGroup* table, double base)
{
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(parse_number_list(table->value("index_1")), (std::vector<double>{0.01, 0.1}));
    EXPECT_EQ(parse_number_list(table->value("index_2")), (std::vector<double>{0.0005, 0.01}));
    std::vector<std::vector<double>> values = table_values(*table);
    ASSERT_EQ(values.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
        ASSERT_EQ(values[i].size(), 2u);
        for (size_t j = 0; j < 2; ++j)
            EXPECT_NEAR(values[i][j], (base + double(i) + 2.0 * double(j)) * 1e-3, 1e-12) << i << ", " << j;
    }
}

LibGroup written_cell(const json& db)
{
    LibraryParts parts = cell_library(typical_header(), "demo_tt", db, 1.25);
    LibGroup library = parse_liberty(render_library(parts), "written.lib");
    const LibGroup* found = library.child("cell", db.at("cell").get<std::string>());
    if (!found)
        throw Error("the written library lacks its cell");
    return *found;
}

}

TEST(LibertyWriter, SplitAndRenderRoundTrip)
{
    LibraryParts parts = split_library(nand, "nand.lib");
    EXPECT_EQ(parts.header, header);
    ASSERT_EQ(parts.templates.size(), 2u);
    EXPECT_EQ(parts.templates.at("unripple_power_2x2"), power_template);
    ASSERT_EQ(parts.cells.size(), 1u);
    EXPECT_EQ(parts.cells.at("sky130_fd_sc_hd__nand2_1"), cell("sky130_fd_sc_hd__nand2_1", 3.75));
    EXPECT_EQ(render_library(parts), nand);
}

TEST(LibertyWriter, MergeIsTheSameInEitherOrder)
{
    std::string forward = merge_libraries({inverter, nand}, {"inv.lib", "nand.lib"});
    std::string backward = merge_libraries({nand, inverter}, {"nand.lib", "inv.lib"});
    EXPECT_EQ(forward, backward);
    EXPECT_EQ(forward, header + delay_template("1, 2") + power_template + cell("sky130_fd_sc_hd__inv_1", 3.75) +
                           cell("sky130_fd_sc_hd__nand2_1", 3.75) + "}\n");
    EXPECT_NO_THROW(parse_liberty(forward, "merged.lib"));
}

TEST(LibertyWriter, MergeRejectsDifferingHeaders)
{
    std::string other = inverter;
    other.replace(other.find("1ns"), 3, "1ps");
    EXPECT_THROW(merge_libraries({nand, other}, {"nand.lib", "inv.lib"}), Error);
    EXPECT_THROW(merge_libraries({other, nand}, {"inv.lib", "nand.lib"}), Error);
}

TEST(LibertyWriter, MergeRejectsACellInTwoFiles)
{
    std::string again = header + cell("sky130_fd_sc_hd__inv_1", 4.0) + "}\n";
    EXPECT_THROW(merge_libraries({inverter, again}, {"inv.lib", "again.lib"}), Error);
    EXPECT_THROW(merge_libraries({again, inverter}, {"again.lib", "inv.lib"}), Error);
    EXPECT_THROW(merge_libraries({inverter, inverter}, {"inv.lib", "inv.lib"}), Error);
}

TEST(LibertyWriter, MergeRejectsTemplatesThatDiffer)
{
    std::string other = header + delay_template("1, 3") + cell("sky130_fd_sc_hd__nand2_1", 3.75) + "}\n";
    EXPECT_THROW(merge_libraries({inverter, other}, {"inv.lib", "nand.lib"}), Error);
    EXPECT_THROW(merge_libraries({other, inverter}, {"nand.lib", "inv.lib"}), Error);
    EXPECT_THROW(merge_libraries({}, {}), Error);
}

TEST(LibertyWriter, CutShortLibraryThrows)
{
    // no closing brace of the library
    EXPECT_THROW(split_library(inverter.substr(0, inverter.size() - 2), "cut.lib"), Error);

    // cut inside the cell
    EXPECT_THROW(split_library(inverter.substr(0, inverter.find("    pin (")), "cut.lib"), Error);
    EXPECT_THROW(merge_libraries({nand, inverter.substr(0, inverter.size() - 2)}, {"nand.lib", "cut.lib"}), Error);

    // header text after a cell, a missing library group and text after the end
    EXPECT_THROW(split_library(header + cell("x", 1) + "  time_unit : \"1ps\";\n}\n", "mixed.lib"), Error);
    EXPECT_THROW(split_library(cell("x", 1) + "}\n", "headless.lib"), Error);
    EXPECT_THROW(split_library(inverter + "cell (y) {}\n", "trailing.lib"), Error);
}

TEST(LibertyWriter, CellCarriesTheInputsHashThatItsHeaderDeclares)
{
    json db = inverter_database();
    LibGroup library = parse_liberty(render_library(cell_library(typical_header(), "demo_tt", db, 1.25)), "written.lib");
    bool declared = false;
    for (const LibAttr& attr : library.attrs)
        declared |= attr.name == "define" && attr.values == std::vector<std::string>{inputs_hash_attribute, "cell", "string"};
    EXPECT_TRUE(declared);
    ASSERT_NE(library.child("cell", "sky130_fd_sc_hd__inv_1"), nullptr);
    EXPECT_EQ(library.child("cell", "sky130_fd_sc_hd__inv_1")->value(inputs_hash_attribute), "inverter inputs");

    db.erase("inputs_hash");
    EXPECT_ANY_THROW(cell_library(typical_header(), "demo_tt", db, 1.25));
}

TEST(LibertyWriter, CellInLibraryUnits)
{
    LibGroup written = written_cell(inverter_database());
    EXPECT_DOUBLE_EQ(written.number("area"), 1.25);

    // leakage 2 nW and 4 nW, their mean 3 nW
    EXPECT_NEAR(written.number("cell_leakage_power"), 0.003, 1e-12);
    std::vector<const LibGroup*> leakage = written.children("leakage_power");
    ASSERT_EQ(leakage.size(), 2u);
    EXPECT_EQ(leakage[0]->value("when"), "!A");
    EXPECT_NEAR(leakage[0]->number("value"), 0.002, 1e-12);

    // input capacitance in pF
    const LibGroup* input = written.child("pin", "A");
    ASSERT_NE(input, nullptr);
    EXPECT_NEAR(input->number("rise_capacitance"), 0.002, 1e-12);
    EXPECT_NEAR(input->number("fall_capacitance"), 0.0024, 1e-12);
    EXPECT_NEAR(input->number("capacitance"), 0.0022, 1e-12);
    EXPECT_TRUE(input->children("internal_power").empty());

    // delays and slews in ns, energies in pJ
    const LibGroup* output = written.child("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->value("function"), "(!A)");
    std::vector<const LibGroup*> timing = output->children("timing");
    ASSERT_EQ(timing.size(), 1u);
    EXPECT_EQ(timing[0]->value("related_pin"), "A");
    EXPECT_EQ(timing[0]->value("timing_sense"), "negative_unate");
    expect_table(timing[0]->child("cell_fall", "unripple_delay_2x2"), 10);
    expect_table(timing[0]->child("fall_transition", "unripple_delay_2x2"), 30);
    expect_table(timing[0]->child("cell_rise", "unripple_delay_2x2"), 15);
    expect_table(timing[0]->child("rise_transition", "unripple_delay_2x2"), 40);

    std::vector<const LibGroup*> power = output->children("internal_power");
    ASSERT_EQ(power.size(), 1u);
    EXPECT_EQ(power[0]->value("related_pin"), "A");
    EXPECT_FALSE(power[0]->has("when"));
    expect_table(power[0]->child("fall_power", "unripple_power_2x2"), 1);
    expect_table(power[0]->child("rise_power", "unripple_power_2x2"), 3);
}

TEST(LibertyWriter, TableTakesTheSlowestSideState)
{
    // Side input B leaves the function alone but changes the delay. The slower state is
    // given the sharper edge, so a table of the larger slews would not match.
    json db = inverter_database();
    db["inputs"] = {"A", "B"};
    db["capacitance"]["B"] = {{"rise", 1e-15}, {"fall", 1e-15}};
    db["leakage"] = json::array();
    for (int row = 0; row < 4; ++row)
        db["leakage"].push_back({{"row", row}, {"when", "1"}, {"power", 1e-12}});

    for (bool slower_first : {true, false}) {
        SCOPED_TRACE(slower_first ? "slower first" : "quicker first");
        json quick = event("rise", "fall", {{"B", slower_first ? 1 : 0}}, 10, 50, 1);
        json slow = event("rise", "fall", {{"B", slower_first ? 0 : 1}}, 25, 20, 2);
        db["events"] = slower_first ? json{slow, quick} : json{quick, slow};
        db["arcs"][0]["events"] = {0, 1};

        // the group without a condition holds the slower state, and each state has its own
        LibGroup written = written_cell(db);
        std::string slow_when = slower_first ? "!B" : "B";
        std::vector<const LibGroup*> timing = written.child("pin", "Y")->children("timing");
        ASSERT_EQ(timing.size(), 3u);
        EXPECT_FALSE(timing[0]->has("when"));
        EXPECT_FALSE(timing[0]->has("sdf_cond"));
        expect_table(timing[0]->child("cell_fall", "unripple_delay_2x2"), 25);
        expect_table(timing[0]->child("fall_transition", "unripple_delay_2x2"), 20);
        EXPECT_EQ(timing[0]->child("cell_rise", "unripple_delay_2x2"), nullptr);
        for (size_t k = 1; k < 3; ++k) {
            bool slow_state = timing[k]->value("when") == slow_when;
            expect_table(timing[k]->child("cell_fall", "unripple_delay_2x2"), slow_state ? 25 : 10);
            expect_table(timing[k]->child("fall_transition", "unripple_delay_2x2"), slow_state ? 20 : 50);
        }

        // switching power keeps a group per side state
        std::vector<const LibGroup*> power = written.child("pin", "Y")->children("internal_power");
        ASSERT_EQ(power.size(), 2u);
        for (const LibGroup* group : power)
            expect_table(group->child("fall_power", "unripple_power_2x2"), group->value("when") == slow_when ? 2 : 1);
    }
}

TEST(LibertyWriter, NonUnateArcSplitsBySense)
{
    // xnor-like: A to Y follows A when B is high and inverts it when B is low
    json db = xnor_database({"A", "B"});
    db["events"] = json{event("rise", "rise", {{"B", 1}}, 20, 30, 1), event("fall", "fall", {{"B", 1}}, 21, 31, 2),
                        event("rise", "fall", {{"B", 0}}, 10, 40, 3), event("fall", "rise", {{"B", 0}}, 11, 41, 4)};
    db["arcs"][0]["events"] = {0, 1, 2, 3};

    LibGroup written = written_cell(db);
    std::map<std::string, const LibGroup*> groups = groups_by_sense(written);
    ASSERT_EQ(groups.size(), 2u);
    for (const auto& [sense, group] : groups) {
        bool positive = sense == "positive_unate";
        expect_table(group->child("cell_rise", "unripple_delay_2x2"), positive ? 20 : 11);
        expect_table(group->child("cell_fall", "unripple_delay_2x2"), positive ? 21 : 10);
        expect_table(group->child("rise_transition", "unripple_delay_2x2"), positive ? 30 : 41);
    }
}

TEST(LibertyWriter, NonUnateSenseOfSeveralSideStatesHasAGroupPerState)
{
    // xnor of A and B, with C changing only the delay: each sense has two states of C, so each
    // state has its own group and neither sense has a group whose when covers both
    json db = xnor_database({"A", "B", "C"});

    for (bool slower_first : {true, false}) {
        SCOPED_TRACE(slower_first ? "slower first" : "quicker first");
        json along_quick = event("rise", "rise", {{"B", 1}, {"C", 0}}, 20, 40, 1);
        json along_slow = event("rise", "rise", {{"B", 1}, {"C", 1}}, 26, 30, 2);
        json against_quick = event("rise", "fall", {{"B", 0}, {"C", 1}}, 10, 36, 3);
        json against_slow = event("rise", "fall", {{"B", 0}, {"C", 0}}, 14, 33, 4);
        db["events"] = slower_first ? json{along_slow, along_quick, against_slow, against_quick}
                                    : json{along_quick, along_slow, against_quick, against_slow};
        db["arcs"][0]["events"] = {0, 1, 2, 3};

        struct Expected {
            std::string sense, edge;
            double delay, slew;
        };
        std::map<std::string, Expected> expected = {{"B&!C", {"positive_unate", "rise", 20, 40}},
                                                    {"B&C", {"positive_unate", "rise", 26, 30}},
                                                    {"!B&C", {"negative_unate", "fall", 10, 36}},
                                                    {"!B&!C", {"negative_unate", "fall", 14, 33}}};
        LibGroup written = written_cell(db);
        std::vector<const LibGroup*> timing = written.child("pin", "Y")->children("timing");
        ASSERT_EQ(timing.size(), 4u);
        for (const LibGroup* group : timing) {
            ASSERT_TRUE(group->has("when"));
            std::string when = group->value("when");
            ASSERT_EQ(expected.count(when), 1u) << when;
            const Expected& state = expected.at(when);
            EXPECT_EQ(group->value("timing_sense"), state.sense) << when;
            expect_table(group->child("cell_" + state.edge, "unripple_delay_2x2"), state.delay);
            expect_table(group->child(state.edge + "_transition", "unripple_delay_2x2"), state.slew);
            expected.erase(when);
        }
        EXPECT_TRUE(expected.empty());
    }
}

namespace {

// A half adder (COUT = A&B, SUM = A^B) whose internal energy is a known function of transition and
// the loads of the outputs that switch: linear in each load apart, bilinear with the transition,
// so every table interpolates it exactly. Each event has its own terms, so a table taken from the
// wrong event or edge shows.
constexpr double reference_load = 0.0005e-12;

std::vector<Event> adder_events();

double adder_energy(size_t event, double transition, double sum_load, double cout_load)
{
    double t = transition / 1e-9, s = sum_load / 1e-12, c = cout_load / 1e-12;
    double e = double(event);
    bool cout_switches = adder_events().at(event).switching.count("COUT") == 1;
    return (5 + e + 2 * t + (40 + e) * s + 3 * t * s + (cout_switches ? (70 + 10 * e) * c + 5 * t * c : 0)) * 1e-15;
}

std::vector<Event> adder_events()
{
    TruthTable table;
    table.inputs = {"A", "B"};
    table.outputs = {"COUT", "SUM"};
    for (int row = 0; row < 4; ++row) {
        int a = row >> 1, b = row & 1;
        table.values.push_back({a & b, a ^ b});
    }
    return enumerate_events(table);
}

json adder_database()
{
    std::vector<Event> events = adder_events();
    json event_list = json::array();
    for (size_t e = 0; e < events.size(); ++e) {
        const Event& event = events[e];
        json switching = json::object();
        for (const auto& [output, edge] : event.switching)
            switching[output] = edge_name(edge);
        json points = json::array();
        for (const auto& [varied, edge] : event.switching)
            for (double t : transitions)
                for (double c : loads) {
                    double sum_load = varied == "SUM" ? c : reference_load;
                    double cout_load = varied == "COUT" ? c : reference_load;
                    json delay = json::object(), slew = json::object();
                    for (const auto& [output, output_edge] : event.switching) {
                        delay["v(" + lower(output) + ")"] = 20e-12 + t;
                        slew["v(" + lower(output) + ")"] = 30e-12 + t;
                    }
                    double energy = adder_energy(e, t, sum_load, cout_load);
                    points.push_back({{"transition", t},
                                      {"loads", {{"COUT", cout_load}, {"SUM", sum_load}}},
                                      {"probe", false},
                                      {"delay", delay},
                                      {"slew", slew},
                                      {"event_energy", energy},
                                      {"internal_energy", energy}});
                }
        event_list.push_back({{"pin", event.pin},
                              {"edge", edge_name(event.edge)},
                              {"side", event.side},
                              {"switching", switching},
                              {"points", points}});
    }

    json arcs = json::array();
    for (const std::string pin : {"A", "B"})
        for (const std::string output : {"COUT", "SUM"}) {
            std::vector<size_t> members;
            for (size_t e = 0; e < events.size(); ++e)
                if (events[e].pin == pin && events[e].switching.count(output))
                    members.push_back(e);
            arcs.push_back(
                {{"pin", pin}, {"output", output}, {"transition", transitions}, {"load", loads}, {"events", members}});
        }
    json leakage = json::array();
    for (int row = 0; row < 4; ++row)
        leakage.push_back({{"row", row}, {"when", "1"}, {"power", 1e-12}});
    return {{"cell", "demo_half_adder"},
            {"inputs_hash", "half adder inputs"},
            {"inputs", {"A", "B"}},
            {"outputs", {"COUT", "SUM"}},
            {"functions", {{"COUT", "(A&B)"}, {"SUM", "(A&!B) | (!A&B)"}}},
            {"leakage", leakage},
            {"capacitance",
             {{"A", {{"rise", 1e-15}, {"fall", 1e-15}}}, {"B", {{"rise", 1e-15}, {"fall", 1e-15}}}}},
            {"reference_load", {{"COUT", reference_load}, {"SUM", reference_load}}},
            {"events", event_list},
            {"arcs", arcs},
            {"hidden", json::array()}};
}

// every group the event triggers, added, at library units of ns, pF and pJ
ModelEnergy adder_model(const LibGroup& cell, const Event& event, double transition, double sum_load,
                        double cout_load)
{
    std::map<std::string, int> state = event.side;
    state[event.pin] = event.edge == Edge::rise ? 0 : 1;
    std::map<std::string, std::string> switching;
    for (const auto& [output, edge] : event.switching)
        switching[output] = edge_name(edge);
    return library_energy(cell, event.pin, event.edge == Edge::rise, state, switching, transition,
                          {{"SUM", sum_load / 1e-12}, {"COUT", cout_load / 1e-12}}, 1e-9, 1e-12);
}

}

TEST(LibertyWriter, TwoOutputGroupsSumToTheEvent)
{
    LibGroup written = written_cell(adder_database());
    std::vector<Event> events = adder_events();
    check_group_cover(written, events, {"A", "B"});

    // at the reference loads, off them, and with a pair of loads in both orders
    struct Loads {
        double sum, cout;
    };
    const double t = 0.037e-9;
    for (const Loads& loads : {Loads{reference_load, reference_load}, Loads{4e-15, 7e-15}, Loads{7e-15, 4e-15},
                               Loads{reference_load, 9e-15}, Loads{9e-15, reference_load}}) {
        for (size_t e = 0; e < events.size(); ++e) {
            SCOPED_TRACE(event_name(events[e], {"A", "B"}) + " at SUM " + std::to_string(loads.sum * 1e15) +
                         " fF, COUT " + std::to_string(loads.cout * 1e15) + " fF");
            ModelEnergy model = adder_model(written, events[e], t, loads.sum, loads.cout);
            EXPECT_EQ(model.groups, int(events[e].switching.size()));
            double direct = adder_energy(e, t, loads.sum, loads.cout);
            EXPECT_NEAR(model.joules, direct, 1e-9 * direct);
        }
    }
}

TEST(LibertyWriter, EventSwitchingBothOutputsInOppositeDirections)
{
    LibGroup written = written_cell(adder_database());
    std::vector<Event> events = adder_events();

    // A rising with B high: SUM falls while COUT rises
    size_t rising = 0;
    while (!(events[rising].pin == "A" && events[rising].edge == Edge::rise && events[rising].side.at("B") == 1))
        ++rising;
    ASSERT_EQ(events[rising].switching.at("SUM"), Edge::fall);
    ASSERT_EQ(events[rising].switching.at("COUT"), Edge::rise);

    // SUM's group holds the whole event with COUT at its reference load, COUT's group the change
    // alone; COUT switches from A only while B is high, so its group needs no when
    auto group = [&](const std::string& pin) -> const LibGroup* {
        for (const LibGroup* power : written.child("pin", pin)->children("internal_power"))
            if (power->value("related_pin") == "A" && (!power->has("when") || power->value("when") == "B"))
                return power;
        return nullptr;
    };
    ASSERT_NE(group("SUM"), nullptr);
    ASSERT_NE(group("COUT"), nullptr);
    std::vector<std::vector<double>> sum_fall = table_values(*group("SUM")->child("fall_power", "unripple_power_2x2"));
    std::vector<std::vector<double>> cout_rise = table_values(*group("COUT")->child("rise_power", "unripple_power_2x2"));
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j) {
            double whole = adder_energy(rising, transitions[i], loads[j], reference_load);
            double change = adder_energy(rising, transitions[i], reference_load, loads[j]) -
                            adder_energy(rising, transitions[i], reference_load, reference_load);
            EXPECT_NEAR(sum_fall[i][j] * 1e-12, whole, 1e-9 * whole) << i << ", " << j;
            EXPECT_NEAR(cout_rise[i][j] * 1e-12, change, 1e-21) << i << ", " << j;
        }
    EXPECT_DOUBLE_EQ(cout_rise[0][0], 0);
    EXPECT_GT(cout_rise[0][1], 0);

    // the comment names the reference loads that the tables hold
    std::string text = render_library(cell_library(typical_header(), "demo_tt", adder_database(), 1.25));
    EXPECT_NE(text.find("(COUT 0.0005 pf, SUM 0.0005 pf)"), std::string::npos);
}
