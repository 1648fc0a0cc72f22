#include "header_test_support.h"
#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/liberty_writer.h"
#include "views/library.h"
#include "views/macro_reader.h"
#include "views/macro_writer.h"

#include <gtest/gtest.h>

#include <cmath>
#include <algorithm>
#include <tuple>

using namespace unripple;
using unripple_test::typical_header;
using nlohmann::json;
using unripple_test::TempFolder;

namespace {

const std::vector<double> transitions = {10e-12, 53.1329e-12, 122.474e-12};
const std::vector<double> loads = {0.5e-15, 10e-15};
const std::map<std::string, double> pin_factor = {{"VPWR", 1.0}, {"VGND", -0.8}, {"VPB", 0.01}, {"VNB", -0.02}};
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string fa = "sky130_fd_sc_hd__fa_1";

// peak amperes of a synthetic pulse, a figure of its own for each event, transition, load and pg pin
double peak(size_t event, size_t transition, double load, const std::string& pin)
{
    return (1.0 + double(event)) * 1e-3 * (1.0 + double(transition)) * (1.0 + load / 10e-15) * pin_factor.at(pin);
}

// a pulse that begins 8 ps before the input's threshold crossing
json pulse(double height)
{
    return {{"t", {-8e-12, 2e-12, 22e-12, 92e-12}}, {"i", {0.0, height, 0.4 * height, 0.0}}};
}

json point(size_t event, size_t i, const json& point_loads, double first_load)
{
    json waves;
    for (const auto& [pin, factor] : pin_factor)
        waves[pin] = pulse(peak(event, i, first_load, pin));
    return {{"transition", transitions[i]}, {"loads", point_loads}, {"probe", false}, {"grid", true},
            {"waves", waves}, {"side_waves", json::object()}};
}

json fit_entry(size_t event, const json& point_loads, size_t j)
{
    json paper = j == 0 ? json{{"width_ref", 12e-12}} : json{{"error", "width_ref at or below zero"}};
    return {{"loads", point_loads},
            {"strongest", "VGND"},
            {"time_step", 1e-12},
            {"widths", json::array()},
            {"project", {{"width_ref", 20e-12 + double(event) * 1e-12 + double(j) * 2e-12}, {"slope", 0.25}}},
            {"paper", paper},
            {"unseen", json::array()}};
}

// nand2 on an extracted netlist: A rise with B high switches Y, A rise with B low is hidden, A fall
// with B high is not kept
json nand2_database()
{
    json events = json::array();
    events.push_back({{"pin", "A"}, {"edge", "rise"}, {"side", {{"B", 1}}}, {"switching", {{"Y", "fall"}}}});
    events.push_back({{"pin", "A"}, {"edge", "rise"}, {"side", {{"B", 0}}}, {"switching", json::object()}});
    events.push_back({{"pin", "A"}, {"edge", "fall"}, {"side", {{"B", 1}}}, {"switching", {{"Y", "rise"}}}});
    json fits = json::array();
    for (size_t k = 0; k < events.size(); ++k) {
        events[k]["points"] = json::array();
        fits.push_back({{"event", k}, {"name", "event " + std::to_string(k)}, {"kept", k != 2}, {"reason", ""},
                        {"loads", json::array()}});
        for (size_t j = 0; j < loads.size(); ++j) {
            json point_loads = {{"Y", loads[j]}};
            for (size_t i = 0; i < transitions.size(); ++i)
                events[k]["points"].push_back(point(k, i, point_loads, loads[j]));
            fits[k]["loads"].push_back(fit_entry(k, point_loads, j));
        }
    }
    fits[2]["reason"] = "at 0.0231 ns and Y 0.0005 pF the scaled waveform's nrmse is 31 percent against 12 unscaled";

    // a probe run at the reference, which the library must not take
    json probe = point(0, 0, {{"Y", loads[0]}}, loads[0]);
    probe["probe"] = true;
    probe["waves"]["VPWR"] = pulse(9.0);
    events[0]["points"].insert(events[0]["points"].begin(), probe);

    json leakage = json::array();
    for (int row = 0; row < 4; ++row)
        leakage.push_back({{"row", row},
                           {"when", std::vector<std::string>{"!A&!B", "!A&B", "A&!B", "A&B"}[size_t(row)]},
                           {"power", 1.8e-12 * (row + 1)}});
    json states = json::array();
    for (int row = 0; row < 4; ++row)
        states.push_back({{"row", row},
                          {"when", leakage[size_t(row)]["when"]},
                          {"capacitance", json::array()},
                          {"c_cir", 115.8e-15 + row * 1e-15},
                          {"c_well", 0.5e-15 * row},
                          {"step", nullptr}});

    return {{"cell", nand2},
            {"netlist", "extracted"},
            {"inputs", {"A", "B"}},
            {"outputs", {"Y"}},
            {"functions", {{"Y", "(!A) | (!B)"}}},
            {"vdd", 1.8},
            {"leakage", leakage},
            {"reference_load", {{"Y", loads[0]}}},
            {"load_index", loads},
            {"transition_index", transitions},
            {"reference_transition", transitions[0]},
            {"events", events},
            {"scaling",
             {{"training", json::array()},
              {"unseen", json::array()},
              {"reference_transition", transitions[0]},
              {"events", fits}}},
            {"compact",
             {{"frequency", 1e6}, {"pins", {"VPWR", "VGND", "VPB", "VNB"}}, {"states", states}, {"ok", true},
              {"reason", ""}}}};
}

// fa-like cell whose one event switches both outputs, with each output's load varied alone
json two_output_database()
{
    json db = nand2_database();
    db["cell"] = fa;
    db["outputs"] = {"SUM", "COUT"};
    db["functions"] = {{"SUM", "(A&!B) | (!A&B)"}, {"COUT", "(A&B)"}};
    db["reference_load"] = {{"SUM", loads[0]}, {"COUT", loads[0]}};
    json event = {{"pin", "A"}, {"edge", "rise"}, {"side", {{"B", 1}}}, {"switching", {{"SUM", "fall"}, {"COUT", "rise"}}},
                  {"points", json::array()}};
    json fit = {{"event", 0}, {"name", "A rise B"}, {"kept", true}, {"reason", ""}, {"loads", json::array()}};
    std::vector<json> cross = {{{"SUM", loads[0]}, {"COUT", loads[0]}},
                               {{"SUM", loads[1]}, {"COUT", loads[0]}},
                               {{"SUM", loads[0]}, {"COUT", loads[1]}}};
    for (size_t j = 0; j < cross.size(); ++j) {
        event["points"].push_back(point(0, 0, cross[j], double(j) * 1e-15));
        fit["loads"].push_back(fit_entry(0, cross[j], j));
    }
    db["events"] = json::array({event});
    db["scaling"]["events"] = json::array({fit});
    return db;
}

// nand2 with both edges of A kept in both side states, A fall with B low being hidden too
json both_edges_database()
{
    json db = nand2_database();
    db["scaling"]["events"][2]["kept"] = true;
    db["scaling"]["events"][2]["reason"] = "";

    json event = {{"pin", "A"}, {"edge", "fall"}, {"side", {{"B", 0}}}, {"switching", json::object()},
                  {"points", json::array()}};
    json fit = {{"event", 3}, {"name", "event 3"}, {"kept", true}, {"reason", ""}, {"loads", json::array()}};
    for (size_t j = 0; j < loads.size(); ++j) {
        json point_loads = {{"Y", loads[j]}};
        for (size_t i = 0; i < transitions.size(); ++i)
            event["points"].push_back(point(3, i, point_loads, loads[j]));
        fit["loads"].push_back(fit_entry(3, point_loads, j));
    }
    db["events"].push_back(event);
    db["scaling"]["events"].push_back(fit);
    return db;
}

std::string whole_library(const std::vector<json>& databases, double reference = transitions[0])
{
    LibraryParts parts;
    parts.header = macro_library_header(typical_header(), "demo_tt_macro");
    for (const json& db : databases)
        parts.cells[db.at("cell")] = macro_cell(typical_header(), db, 3.75, reference).text;
    return render_library(parts);
}

LibGroup written_cell(const json& db, double reference = transitions[0])
{
    LibGroup library = parse_liberty(whole_library({db}, reference), "macro.lib");
    const LibGroup* found = library.child("cell", db.at("cell").get<std::string>());
    if (!found)
        throw Error("the macro library lacks its cell");
    return *found;
}

std::vector<const LibGroup*> dynamic_groups(const LibGroup& cell, const std::string& when)
{
    std::vector<const LibGroup*> found;
    for (const LibGroup* group : cell.children("dynamic_current"))
        if ((group->has("when") ? group->value("when") : "") == when)
            found.push_back(group);
    return found;
}

std::vector<double> list(const LibGroup& group, const std::string& name)
{
    return parse_number_list(group.find(name)->values.front());
}

}

TEST(MacroWriter, SwitchingEventHasAVectorPerLoadOnEveryPgPin)
{
    LibGroup cell = written_cell(nand2_database());
    std::vector<const LibGroup*> groups = dynamic_groups(cell, "B");
    ASSERT_EQ(groups.size(), 1u);
    const LibGroup& group = *groups.front();
    EXPECT_EQ(group.value("related_inputs"), "A");
    EXPECT_EQ(group.value("related_outputs"), "Y");
    std::vector<const LibGroup*> switching = group.children("switching_group");
    ASSERT_EQ(switching.size(), 1u);
    EXPECT_EQ(switching.front()->value("input_switching_condition"), "rise");
    EXPECT_EQ(switching.front()->value("output_switching_condition"), "fall");

    std::vector<const LibGroup*> currents = switching.front()->children("pg_current");
    ASSERT_EQ(currents.size(), 4u);
    for (const LibGroup* current : currents) {
        std::vector<const LibGroup*> vectors = current->children("vector");
        ASSERT_EQ(vectors.size(), loads.size()) << current->args.front();
        for (size_t j = 0; j < loads.size(); ++j) {
            EXPECT_EQ(vectors[j]->args.front(), current_template(1));
            EXPECT_EQ(list(*vectors[j], "index_1"), std::vector<double>{0.01});
            EXPECT_EQ(list(*vectors[j], "index_2"), std::vector<double>{loads[j] / 1e-12});
            EXPECT_EQ(list(*vectors[j], "index_3").size(), 4u);
            EXPECT_FALSE(vectors[j]->has("index_4"));
        }
    }
}

TEST(MacroWriter, CurrentsAndTimesAreInLibraryUnits)
{
    LibGroup cell = written_cell(nand2_database());
    const LibGroup* current = dynamic_groups(cell, "B")
                                  .front()
                                  ->children("switching_group")
                                  .front()
                                  ->child("pg_current", "VGND");
    ASSERT_NE(current, nullptr);
    const LibGroup& vector = *current->children("vector").front();

    // by hand: VGND's peak at the reference and the smallest load is -0.8 x 1 x 1.05 mA, the axis
    // starts at the pulse's first point 8 ps before the crossing, and the crossing sits at 0.008 ns
    EXPECT_DOUBLE_EQ(vector.number("reference_time"), 0.008);
    std::vector<double> times = list(vector, "index_3");
    std::vector<double> values = list(vector, "values");
    ASSERT_EQ(times.size(), 4u);
    EXPECT_DOUBLE_EQ(times[0], 0.0);
    EXPECT_DOUBLE_EQ(times[1], 0.01);
    EXPECT_DOUBLE_EQ(times[3], 0.1);
    EXPECT_DOUBLE_EQ(values[1], -0.84);
    EXPECT_DOUBLE_EQ(values[2], -0.336);
}

TEST(MacroWriter, ProbeRunAtTheReferenceIsNotTaken)
{
    std::string text = whole_library({nand2_database()});
    EXPECT_EQ(text.find("values (\"0, 9000"), std::string::npos);
}

TEST(MacroWriter, HiddenEventHasNoRelatedOutputsAndKeepsTheReferenceLoad)
{
    LibGroup cell = written_cell(nand2_database());
    std::vector<const LibGroup*> groups = dynamic_groups(cell, "!B");
    ASSERT_EQ(groups.size(), 1u);
    const LibGroup& group = *groups.front();
    EXPECT_FALSE(group.has("related_outputs"));
    const LibGroup& switching = *group.children("switching_group").front();
    EXPECT_EQ(switching.value("input_switching_condition"), "rise");
    EXPECT_FALSE(switching.has("output_switching_condition"));
    for (const LibGroup* current : switching.children("pg_current")) {
        std::vector<const LibGroup*> vectors = current->children("vector");
        ASSERT_EQ(vectors.size(), 1u);
        EXPECT_EQ(vectors.front()->args.front(), current_template(0));
        EXPECT_DOUBLE_EQ(vectors.front()->number(output_load_attribute), 0.0005);
        EXPECT_EQ(list(*vectors.front(), "index_2").size(), 4u);
        EXPECT_FALSE(vectors.front()->has("index_3"));
    }
}

TEST(MacroWriter, EventNotKeptIsAbsentAndReported)
{
    json db = nand2_database();
    MacroCell cell = macro_cell(typical_header(), db, 3.75, transitions[0]);
    ASSERT_EQ(cell.left_out.size(), 1u);
    EXPECT_EQ(cell.left_out.front(), nand2 + ": A fall B: " + db["scaling"]["events"][2]["reason"].get<std::string>());

    LibGroup written = written_cell(db);
    EXPECT_EQ(written.children("dynamic_current").size(), 2u);
    for (const LibGroup* group : written.children("dynamic_current"))
        EXPECT_EQ(group->children("switching_group").front()->value("input_switching_condition"), "rise");
}

TEST(MacroWriter, RiseAndFallKeptShareOneGroupWithTwoSwitchingGroups)
{
    LibGroup cell = written_cell(both_edges_database());
    std::vector<const LibGroup*> groups = dynamic_groups(cell, "B");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups.front()->value("related_inputs"), "A");
    EXPECT_EQ(groups.front()->value("related_outputs"), "Y");
    std::vector<const LibGroup*> switching = groups.front()->children("switching_group");
    ASSERT_EQ(switching.size(), 2u);
    EXPECT_EQ(switching[0]->value("input_switching_condition"), "rise");
    EXPECT_EQ(switching[0]->value("output_switching_condition"), "fall");
    EXPECT_EQ(switching[1]->value("input_switching_condition"), "fall");
    EXPECT_EQ(switching[1]->value("output_switching_condition"), "rise");

    // by hand: VPWR of the fall, event 2, peaks at 3 x 1 x 1.05 mA at the reference and smallest load
    const LibGroup& fall = *switching[1]->child("pg_current", "VPWR")->children("vector").front();
    EXPECT_DOUBLE_EQ(list(fall, "values")[1], 3.15);

    // the fall listed before the rise in the database keeps one group, in the database's order
    json db = both_edges_database();
    std::swap(db["events"][0], db["events"][2]);
    std::swap(db["scaling"]["events"][0], db["scaling"]["events"][2]);
    db["scaling"]["events"][0]["event"] = 0;
    db["scaling"]["events"][2]["event"] = 2;
    LibGroup reordered = written_cell(db);
    groups = dynamic_groups(reordered, "B");
    ASSERT_EQ(groups.size(), 1u);
    switching = groups.front()->children("switching_group");
    ASSERT_EQ(switching.size(), 2u);
    EXPECT_EQ(switching[0]->value("input_switching_condition"), "fall");
    EXPECT_EQ(switching[1]->value("input_switching_condition"), "rise");
}

TEST(MacroWriter, OneEdgeLeftOutLeavesOneSwitchingGroup)
{
    LibGroup cell = written_cell(nand2_database());
    std::vector<const LibGroup*> groups = dynamic_groups(cell, "B");
    ASSERT_EQ(groups.size(), 1u);
    std::vector<const LibGroup*> switching = groups.front()->children("switching_group");
    ASSERT_EQ(switching.size(), 1u);
    EXPECT_EQ(switching.front()->value("input_switching_condition"), "rise");

    json db = both_edges_database();
    db["scaling"]["events"][0]["kept"] = false;
    db["scaling"]["events"][0]["reason"] = "synthetic";
    LibGroup fall_only = written_cell(db);
    groups = dynamic_groups(fall_only, "B");
    ASSERT_EQ(groups.size(), 1u);
    switching = groups.front()->children("switching_group");
    ASSERT_EQ(switching.size(), 1u);
    EXPECT_EQ(switching.front()->value("input_switching_condition"), "fall");

    db["scaling"]["events"][2]["kept"] = false;
    LibGroup neither = written_cell(db);
    EXPECT_TRUE(dynamic_groups(neither, "B").empty());
    EXPECT_EQ(neither.children("dynamic_current").size(), 1u);
}

TEST(MacroWriter, EachSideStateHasItsOwnGroup)
{
    LibGroup cell = written_cell(both_edges_database());
    EXPECT_EQ(cell.children("dynamic_current").size(), 2u);
    std::vector<const LibGroup*> hidden = dynamic_groups(cell, "!B");
    ASSERT_EQ(hidden.size(), 1u);
    EXPECT_FALSE(hidden.front()->has("related_outputs"));
    std::vector<const LibGroup*> switching = hidden.front()->children("switching_group");
    ASSERT_EQ(switching.size(), 2u);
    EXPECT_EQ(switching[0]->value("input_switching_condition"), "rise");
    EXPECT_EQ(switching[1]->value("input_switching_condition"), "fall");
    for (const LibGroup* entry : switching)
        EXPECT_FALSE(entry->has("output_switching_condition"));
}

TEST(MacroWriter, EventWithoutAScalingFitIsReported)
{
    json db = nand2_database();
    db["scaling"]["events"].erase(1);
    MacroCell cell = macro_cell(typical_header(), db, 3.75, transitions[0]);
    ASSERT_EQ(cell.left_out.size(), 2u);
    EXPECT_EQ(cell.left_out.front(), nand2 + ": A rise !B hidden: no scaling fit");

    db.erase("scaling");
    cell = macro_cell(typical_header(), db, 3.75, transitions[0]);
    ASSERT_EQ(cell.left_out.size(), 1u);
    EXPECT_EQ(cell.left_out.front(), nand2 + ": every event: the database has no scaling fit");
    EXPECT_EQ(cell.text.find("dynamic_current"), std::string::npos);
}

TEST(MacroWriter, TwoOutputEventIndexesTheLoadOfEachOutput)
{
    LibGroup cell = written_cell(two_output_database());
    std::vector<const LibGroup*> groups = cell.children("dynamic_current");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups.front()->value("related_outputs"), "SUM COUT");
    const LibGroup& switching = *groups.front()->children("switching_group").front();
    const LibAttr* edges = switching.find("output_switching_condition");
    ASSERT_NE(edges, nullptr);
    EXPECT_EQ(edges->values, (std::vector<std::string>{"fall", "rise"}));

    std::vector<const LibGroup*> vectors = switching.child("pg_current", "VPWR")->children("vector");
    ASSERT_EQ(vectors.size(), 3u);
    std::vector<std::pair<double, double>> indexed;
    for (const LibGroup* vector : vectors) {
        EXPECT_EQ(vector->args.front(), current_template(2));
        indexed.push_back({vector->number("index_2"), vector->number("index_3")});
        EXPECT_EQ(list(*vector, "index_4").size(), 4u);
    }
    EXPECT_EQ(indexed, (std::vector<std::pair<double, double>>{{0.0005, 0.0005}, {0.01, 0.0005}, {0.0005, 0.01}}));
}

TEST(MacroWriter, CompactParametersPerStateInLibraryUnits)
{
    LibGroup cell = written_cell(nand2_database());
    std::vector<const LibGroup*> states = cell.children("intrinsic_parasitic");
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(states[2]->value("when"), "A&!B");
    const LibGroup* cir = states[2]->child("intrinsic_capacitance", "VPWR");
    const LibGroup* well = states[2]->child("intrinsic_capacitance", "VPB");
    ASSERT_NE(cir, nullptr);
    ASSERT_NE(well, nullptr);
    EXPECT_EQ(cir->value("reference_pg_pin"), "VGND");
    EXPECT_EQ(well->value("reference_pg_pin"), "VNB");

    // by hand: 117.8 fF and 1 fF in picofarads
    EXPECT_DOUBLE_EQ(cir->number("value"), 0.1178);
    EXPECT_DOUBLE_EQ(well->number("value"), 0.001);
}

TEST(MacroWriter, CompactThatFailedItsCheckIsLeftOut)
{
    json db = nand2_database();
    db["compact"]["ok"] = false;
    db["compact"]["reason"] = "state A&B: the step test gives 104.1 fF against 115.8 fF by AC";
    MacroCell cell = macro_cell(typical_header(), db, 3.75, transitions[0]);
    EXPECT_EQ(cell.text.find("intrinsic_parasitic"), std::string::npos);
    ASSERT_EQ(cell.left_out.size(), 2u);
    EXPECT_EQ(cell.left_out.front(), nand2 + ": intrinsic_parasitic: " + db["compact"]["reason"].get<std::string>());
}

TEST(MacroWriter, ExtractedNetlistCarriesTheBulkCurrentsAndCWell)
{
    LibGroup cell = written_cell(nand2_database());
    EXPECT_EQ(cell.value(netlist_attribute), "extracted");
    for (const LibGroup* group : cell.children("dynamic_current"))
        for (const LibGroup* switching : group->children("switching_group")) {
            std::vector<std::string> pins;
            for (const LibGroup* current : switching->children("pg_current"))
                pins.push_back(current->args.front());
            EXPECT_EQ(pins, (std::vector<std::string>{"VPWR", "VGND", "VPB", "VNB"}));
        }

    // by hand: VNB of A rise with B high peaks at -0.02 x 1 x 1.05 mA at the reference and smallest load
    const LibGroup& vnb =
        *dynamic_groups(cell, "B").front()->children("switching_group").front()->child("pg_current", "VNB")->children(
            "vector")[0];
    EXPECT_DOUBLE_EQ(list(vnb, "values")[1], -0.021);
    for (const LibGroup* state : cell.children("intrinsic_parasitic"))
        EXPECT_NE(state->child("intrinsic_capacitance", "VPB"), nullptr) << state->value("when");
}

TEST(MacroWriter, PlainNetlistCarriesVpwrAndVgndOnly)
{
    json db = nand2_database();
    db["netlist"] = "plain";
    LibGroup cell = written_cell(db);
    EXPECT_EQ(cell.value(netlist_attribute), "plain");
    ASSERT_EQ(cell.children("dynamic_current").size(), 2u);
    for (const LibGroup* group : cell.children("dynamic_current"))
        for (const LibGroup* switching : group->children("switching_group")) {
            std::vector<std::string> pins;
            for (const LibGroup* current : switching->children("pg_current"))
                pins.push_back(current->args.front());
            EXPECT_EQ(pins, (std::vector<std::string>{"VPWR", "VGND"}));
        }
    std::vector<const LibGroup*> states = cell.children("intrinsic_parasitic");
    ASSERT_EQ(states.size(), 4u);
    for (const LibGroup* state : states) {
        EXPECT_NE(state->child("intrinsic_capacitance", "VPWR"), nullptr);
        EXPECT_EQ(state->child("intrinsic_capacitance", "VPB"), nullptr);
    }

    // the well waveforms are never read on a plain netlist, so one that is missing does no harm
    for (json& event : db["events"])
        for (json& point : event["points"])
            point["waves"].erase("VNB");
    EXPECT_NO_THROW(macro_cell(typical_header(), db, 3.75, transitions[0]));
}

TEST(MacroWriter, ExtractedDatabaseWithoutAVnbWaveFails)
{
    json db = nand2_database();
    json& points = db["events"][0]["points"];
    for (json& point : points)
        if (!point["probe"].get<bool>() && point["transition"] == transitions[0] && point["loads"]["Y"] == loads[1])
            point["waves"].erase("VNB");
    try {
        macro_cell(typical_header(), db, 3.75, transitions[0]);
        FAIL() << "an extracted cell without its VNB waveform was written";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(nand2 + ": A rise B: VNB at Y 1e-14 F"), std::string::npos) << message;
    }

    db = nand2_database();
    db["events"][1]["points"][0]["waves"]["VPB"] = "garbled";
    EXPECT_THROW(macro_cell(typical_header(), db, 3.75, transitions[0]), Error);
}

TEST(MacroWriter, DatabaseWithoutAKnownNetlistKindFails)
{
    json db = nand2_database();
    db.erase("netlist");
    try {
        macro_cell(typical_header(), db, 3.75, transitions[0]);
        FAIL() << "a database without its netlist kind was written";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), nand2 + ": the database does not name its netlist kind");
    }
    db["netlist"] = "layout";
    EXPECT_THROW(macro_cell(typical_header(), db, 3.75, transitions[0]), Error);
    db["netlist"] = 1;
    EXPECT_THROW(macro_cell(typical_header(), db, 3.75, transitions[0]), Error);
}

TEST(MacroWriter, LeakageCurrentIsTheStatePowerOverTheSupply)
{
    LibGroup cell = written_cell(nand2_database());
    std::vector<const LibGroup*> states = cell.children("leakage_current");
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(states[1]->value("when"), "!A&B");

    // by hand: 3.6 pW over 1.8 V is 2 pA, 2e-9 mA
    EXPECT_DOUBLE_EQ(states[1]->child("pg_current", "VPWR")->number("value"), 2e-9);
    EXPECT_DOUBLE_EQ(states[1]->child("pg_current", "VGND")->number("value"), -2e-9);
}

TEST(MacroWriter, KeptEventWithoutAWaveformAtTheReferenceFails)
{
    json db = nand2_database();
    json& points = db["events"][0]["points"];
    for (size_t i = points.size(); i-- > 0;)
        if (points[i]["transition"] == transitions[0] && points[i]["loads"]["Y"] == loads[1])
            points.erase(i);
    try {
        macro_cell(typical_header(), db, 3.75, transitions[0]);
        FAIL() << "a kept event without its waveform was written";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(nand2 + ": A rise B: no waveform at 1e-11 s with Y 1e-14 F"), std::string::npos)
            << message;
    }

    db = nand2_database();
    db["events"][0]["points"][1]["waves"]["VNB"]["i"].erase(0);
    EXPECT_THROW(macro_cell(typical_header(), db, 3.75, transitions[0]), Error);
}

TEST(MacroWriter, RefSlewOnTheIndexWithinItsToleranceOnly)
{
    json db = nand2_database();
    double value = 0.0531329;
    EXPECT_DOUBLE_EQ(reference_for_slew(db, value, 1e-9), transitions[1]);
    EXPECT_DOUBLE_EQ(reference_for_slew(db, value * 1.0009, 1e-9), transitions[1]);
    EXPECT_DOUBLE_EQ(reference_for_slew(db, value * 0.9991, 1e-9), transitions[1]);
    for (double off : {value * 1.0011, value * 0.9989, 0.02, 0.0}) {
        try {
            reference_for_slew(db, off, 1e-9);
            FAIL() << "--ref-slew " << off << " was taken";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind("--ref-slew " + format_number(off) + " is not on the transition index of " + nand2,
                                    0),
                      0u)
                << message;
            EXPECT_EQ(message.find('\n'), std::string::npos);
        }
    }
}

TEST(MacroWriter, RefSlewTakesThatTransitionsWaveformsAndReanchorsTheWidth)
{
    LibGroup cell = written_cell(nand2_database(), transitions[1]);
    const LibGroup& vector =
        *dynamic_groups(cell, "B").front()->children("switching_group").front()->child("pg_current", "VPWR")->children(
            "vector")[1];
    EXPECT_DOUBLE_EQ(vector.number("index_1"), 0.0531329);
    EXPECT_DOUBLE_EQ(vector.number("index_2"), 0.01);

    // by hand: VPWR of event 0 at the second transition and 10 fF peaks at 2 x 2 mA; the fitted
    // line at the second load, 22 ps + 0.25 (53.1329 - 10) ps, gives 32.783225 ps, and the paper's
    // failed there, so it is absent
    EXPECT_DOUBLE_EQ(list(vector, "values")[1], 4.0);
    EXPECT_NEAR(vector.number(width_ref_attribute), 0.032783225, 1e-15);
    EXPECT_DOUBLE_EQ(vector.number(slope_attribute), 0.25);
    EXPECT_FALSE(vector.has(paper_width_ref_attribute));

    // the paper's line has a slope of one: 12 ps + (53.1329 - 10) ps
    const LibGroup& first =
        *dynamic_groups(cell, "B").front()->children("switching_group").front()->child("pg_current", "VPWR")->children(
            "vector")[0];
    EXPECT_NEAR(first.number(paper_width_ref_attribute), 0.0551329, 1e-15);
}

TEST(MacroReader, RoundTripOfEveryValue)
{
    json plain = both_edges_database();
    plain["netlist"] = "plain";
    for (const json& db : {nand2_database(), both_edges_database(), two_output_database(), plain}) {
        std::string cell = db.at("cell");
        MacroModel model = read_macro_cell(parse_liberty(whole_library({db}), "macro.lib"), cell);
        bool extracted = db.at("netlist") == "extracted";
        EXPECT_EQ(model.netlist, db.at("netlist").get<std::string>());
        EXPECT_EQ(model.pins, extracted ? (std::vector<std::string>{"VPWR", "VGND", "VPB", "VNB"})
                                        : (std::vector<std::string>{"VPWR", "VGND"}));
        ASSERT_EQ(model.states.size(), 4u);
        for (const MacroState& state : model.states)
            EXPECT_EQ(state.c_well.has_value(), extracted);
        EXPECT_EQ(model.inputs, db.at("inputs").get<std::vector<std::string>>());
        EXPECT_EQ(model.outputs, db.at("outputs").get<std::vector<std::string>>());

        const json& fits = db.at("scaling").at("events");
        size_t kept = 0;
        for (const json& fit : fits)
            kept += fit.at("kept").get<bool>();
        ASSERT_EQ(model.events.size(), kept) << cell;

        for (const MacroEvent& event : model.events) {
            size_t k = db.at("events").size();
            for (size_t i = 0; i < db.at("events").size(); ++i) {
                const json& entry = db.at("events")[i];
                if (entry.at("pin") == event.pin && entry.at("edge") == edge_name(event.edge) &&
                    entry.at("side").get<std::map<std::string, int>>() == event.side)
                    k = i;
            }
            ASSERT_LT(k, db.at("events").size()) << cell << " " << event.pin;
            const json& entry = db.at("events")[k];
            EXPECT_EQ(event.switching.size(), entry.at("switching").size());
            for (const auto& [output, edge] : event.switching)
                EXPECT_EQ(edge_name(edge), entry.at("switching").at(output).get<std::string>());
            EXPECT_NEAR(event.transition, transitions[0], 1e-20);

            bool hidden = entry.at("switching").empty();
            ASSERT_EQ(event.loads.size(), hidden ? 1u : fits[k].at("loads").size());
            for (size_t j = 0; j < event.loads.size(); ++j) {
                const MacroLoad& load = event.loads[j];
                const json& fit = fits[k].at("loads")[j];
                for (const auto& [output, farads] : load.loads)
                    EXPECT_NEAR(farads, fit.at("loads").at(output).get<double>(), 1e-9 * farads);
                EXPECT_EQ(load.loads.size(), hidden ? 1u : entry.at("switching").size());
                EXPECT_NEAR(load.width_ref, fit.at("project").at("width_ref").get<double>(), 1e-20);
                EXPECT_DOUBLE_EQ(load.slope, fit.at("project").at("slope").get<double>());
                EXPECT_EQ(load.paper_width_ref.has_value(), fit.at("paper").contains("width_ref"));
                if (load.paper_width_ref) {
                    EXPECT_NEAR(*load.paper_width_ref, fit.at("paper").at("width_ref").get<double>(), 1e-20);
                }

                const json* source = nullptr;
                for (const json& point : entry.at("points"))
                    if (!point.at("probe").get<bool>() && point.at("transition") == transitions[0] &&
                        point.at("loads") == fit.at("loads"))
                        source = &point;
                ASSERT_NE(source, nullptr);
                ASSERT_EQ(load.waves.size(), extracted ? 4u : 2u);
                for (const auto& [pin, wave] : load.waves) {
                    Pwl direct = pwl_from_json(source->at("waves").at(pin));
                    ASSERT_EQ(wave.time.size(), direct.time.size()) << pin;
                    for (size_t i = 0; i < wave.time.size(); ++i) {
                        EXPECT_NEAR(wave.time[i], direct.time[i], 1e-20) << pin << " " << i;
                        EXPECT_NEAR(wave.current[i], direct.current[i], 1e-9 * std::fabs(direct.current[i]))
                            << pin << " " << i;
                    }
                }
            }
        }
    }

    MacroModel model =
        read_macro_cell(parse_liberty(whole_library({nand2_database()}), "macro.lib"), nand2);
    ASSERT_EQ(model.states.size(), 4u);
    EXPECT_EQ(model.states[3].when, "A&B");
    EXPECT_NEAR(model.states[3].c_cir, 118.8e-15, 1e-24);
    ASSERT_TRUE(model.states[3].c_well.has_value());
    EXPECT_NEAR(*model.states[3].c_well, 1.5e-15, 1e-24);
}

TEST(MacroReader, GarbledCellFailsWithOneLineNamingTheCellAndGroup)
{
    std::string good = whole_library({both_edges_database()});
    ASSERT_NO_THROW(read_macro_cell(parse_liberty(good, "macro.lib"), nand2));

    auto replace_first = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };
    std::vector<std::pair<std::string, std::string>> cases = {
        {"unequal lengths", replace_first("values (\"0, ", "values (\"")},
        {"a word among the values", replace_first("values (\"0, ", "values (\"zero, ")},
        {"a missing time axis", replace_first("index_3 (", "index_9 (")},
        {"a missing fitted width", replace_first(std::string(width_ref_attribute) + " :", "unripple_other :")},
        {"times that do not increase", replace_first("index_3 (\"0, 0.01,", "index_3 (\"0, 0,")},
        {"a missing pg pin", replace_first("pg_current (VNB)", "pg_current (VNX)")},
        {"an unknown edge", replace_first("input_switching_condition (rise)", "input_switching_condition (up)")},
        {"a side state of an unknown pin", replace_first("when : \"B\"", "when : \"Q\"")},
        {"a missing reference time", replace_first("reference_time :", "referenced_time :")},
    };
    for (const auto& [name, text] : cases) {
        try {
            read_macro_cell(parse_liberty(text, "macro.lib"), nand2);
            ADD_FAILURE() << name << " was read";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(nand2 + ": ", 0), 0u) << name << ": " << message;
            EXPECT_NE(message.find(" at line "), std::string::npos) << name << ": " << message;
            EXPECT_EQ(message.find('\n'), std::string::npos) << name << ": " << message;
        }
    }
    EXPECT_THROW(read_macro_cell(parse_liberty(good, "macro.lib"), fa), Error);
}

TEST(MacroReader, PinsOtherThanTheNetlistKindGivesFail)
{
    json plain_db = both_edges_database();
    plain_db["netlist"] = "plain";
    std::string extracted = whole_library({both_edges_database()});
    std::string plain = whole_library({plain_db});
    ASSERT_NO_THROW(read_macro_cell(parse_liberty(plain, "macro.lib"), nand2));

    auto replace_first = [](std::string text, const std::string& from, const std::string& to) {
        size_t at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };
    std::string vnb_group = "        pg_current (VNB) {";
    size_t vnb_start = extracted.find(vnb_group);
    size_t vnb_end = extracted.find("\n        }\n", vnb_start);
    ASSERT_NE(vnb_end, std::string::npos);
    std::string vnb_text = extracted.substr(vnb_start, vnb_end + 11 - vnb_start);
    std::string well = "      intrinsic_capacitance (VPB) {\n        value : 0;\n        reference_pg_pin : VNB;\n      }\n";

    std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"an extracted cell without one VNB current", replace_first(extracted, vnb_text, ""), "no pg_current of VNB"},
        {"an extracted cell without one C_well", replace_first(extracted, well, ""),
         "lacks the capacitance from VPB to VNB"},
        {"an extracted cell with C_well to another pin",
         replace_first(extracted, "intrinsic_capacitance (VPB)", "intrinsic_capacitance (VPX)"),
         "neither VPWR to VGND nor VPB to VNB"},
        {"a plain cell with a VNB current",
         replace_first(plain, "        pg_current (VGND) {", vnb_text + "        pg_current (VGND) {"),
         "not a pg pin whose current a cell of plain netlists carries (VPWR, VGND)"},
        {"a plain cell with a C_well",
         replace_first(plain, "        reference_pg_pin : VGND;\n      }\n", "        reference_pg_pin : VGND;\n      }\n" + well),
         "not VPWR to VGND"},
        {"an unknown netlist kind",
         replace_first(plain, std::string(netlist_attribute) + " : \"plain\"", std::string(netlist_attribute) + " : \"layout\""),
         "netlist kind 'layout' is neither plain nor extracted"},
        {"no netlist kind", replace_first(plain, std::string(netlist_attribute) + " :", "unripple_other :"),
         "no " + std::string(netlist_attribute)},
    };
    for (const auto& [name, text, expected] : cases) {
        try {
            read_macro_cell(parse_liberty(text, "macro.lib"), nand2);
            ADD_FAILURE() << name << " was read";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(nand2 + ": ", 0), 0u) << name << ": " << message;
            EXPECT_NE(message.find(expected), std::string::npos) << name << ": " << message;
            EXPECT_EQ(message.find('\n'), std::string::npos) << name << ": " << message;
        }
    }
}

TEST(MacroReader, ConditionOrEdgesWrittenTwiceFail)
{
    std::string good = whole_library({both_edges_database()});
    size_t first = good.find("    dynamic_current () {");
    size_t second = good.find("    dynamic_current () {", first + 1);
    ASSERT_NE(second, std::string::npos);
    std::string twice = good;
    twice.insert(second, good.substr(first, second - first));

    auto replace_first = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };
    std::string switching = "input_switching_condition (fall);\n        output_switching_condition (rise);";
    std::string hidden = "input_switching_condition (fall);\n        pg_current";
    std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"a dynamic_current written twice", twice, "a second dynamic_current of the same when"},
        {"a switching_group written twice",
         replace_first(switching, "input_switching_condition (rise);\n        output_switching_condition (fall);"),
         "a second switching_group of the same input and output edges"},
        {"a hidden switching_group written twice",
         replace_first(hidden, "input_switching_condition (rise);\n        pg_current"),
         "a second switching_group of the same input and output edges"},
    };
    for (const auto& [name, text, expected] : cases) {
        try {
            read_macro_cell(parse_liberty(text, "macro.lib"), nand2);
            ADD_FAILURE() << name << " was read";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(nand2 + ": ", 0), 0u) << name << ": " << message;
            EXPECT_NE(message.find(expected), std::string::npos) << name << ": " << message;
            EXPECT_EQ(message.find('\n'), std::string::npos) << name << ": " << message;
        }
    }

    // the same edges under another side state are a separate event
    MacroModel model = read_macro_cell(parse_liberty(good, "macro.lib"), nand2);
    EXPECT_EQ(model.events.size(), 4u);
}

TEST(MacroLibrary, OpenStaAndYosysReadItWithNoWarning)
{
    TempFolder folder;
    std::string file = folder / "macro.lib";
    json plain = nand2_database();
    plain["netlist"] = "plain";
    plain["cell"] = "sky130_fd_sc_hd__nand2_2";
    write_atomic(file, whole_library({both_edges_database(), two_output_database(), plain}));
    std::string command = "cd " + unripple_test::shell_quote(UNRIPPLE_SOURCE_DIR) + " && scripts/read_views.sh " +
                          unripple_test::shell_quote(file) + " > " + unripple_test::shell_quote(folder / "log") +
                          " 2>&1";
    int status = std::system(command.c_str());
    EXPECT_EQ(status, 0) << read_file(folder / "log");
}

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";

// the inv_8 fixture, fresh by its hash, with synthetic waveforms, fits and compact parameters, and
// with its falling input event not kept
json inv8_database(const std::string& build)
{
    json db = json::parse(read_file("tests/fixtures/inv_8_database.json"));
    db["inputs_hash"] = unripple_test::kit_cell(inv8, corner, build).inputs_hash;
    std::vector<double> grid = db["arcs"][0]["transition"];
    std::vector<double> load_index = db["arcs"][0]["load"];
    db["transition_index"] = grid;
    db["reference_transition"] = grid.front();
    db["load_index"] = load_index;
    json fits = json::array();
    for (size_t k = 0; k < db["events"].size(); ++k) {
        fits.push_back({{"event", k}, {"name", "A"}, {"kept", k == 0}, {"reason", k == 0 ? "" : "synthetic"},
                        {"loads", json::array()}});
        for (json& entry : db["events"][k]["points"]) {
            size_t i = size_t(std::find(grid.begin(), grid.end(), entry["transition"].get<double>()) - grid.begin());
            json waves;
            for (const auto& [pin, factor] : pin_factor)
                waves[pin] = pulse(peak(k, i, entry["loads"]["Y"].get<double>(), pin));
            entry["grid"] = true;
            entry["waves"] = waves;
        }
        for (size_t j = 0; j < load_index.size(); ++j)
            fits[k]["loads"].push_back(fit_entry(k, {{"Y", load_index[j]}}, j));
    }
    db["scaling"] = {{"training", json::array()}, {"unseen", json::array()}, {"reference_transition", grid.front()},
                     {"events", fits}};
    json states = json::array();
    for (const json& state : db["leakage"])
        states.push_back({{"row", state["row"]}, {"when", state["when"]}, {"capacitance", json::array()},
                          {"c_cir", 58e-15}, {"c_well", 0.0}, {"step", nullptr}});
    db["compact"] = {{"frequency", 1e6}, {"pins", {"VPWR", "VGND", "VPB", "VNB"}}, {"states", states}, {"ok", true},
                     {"reason", ""}};
    return db;
}

struct MacroBuild {
    TempFolder folder;
    std::string build = folder / "build";
    std::string output = folder / "out/unripple_tt.lib";
    std::string macro = build + "/lib/unripple_" + corner + "_macro.lib";

    MacroBuild()
    {
        json db = inv8_database(build);
        write_atomic(database_path(build, corner, "plain", inv8), db.dump(1) + "\n");
        json status = {{"cell", inv8}, {"inputs_hash", db["inputs_hash"]}, {"status", "ok"}};
        write_atomic(status_path(build, corner, "plain", inv8), status.dump(2) + "\n");
    }

    unripple_test::CommandResult lib(const std::vector<std::string>& extra) const
    {
        std::vector<std::string> arguments = {"lib", "--build", build, "-o", output};
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return unripple_test::run_unripple(arguments, folder.path());
    }

    std::map<std::string, std::string> files() const
    {
        std::map<std::string, std::string> found = unripple_test::snapshot(folder / "out");
        found.merge(unripple_test::snapshot(build + "/lib"));
        return found;
    }
};

}

TEST(LibMacro, DefaultMacroIsUnderTheBuildFolderAndListsWhatItLeavesOut)
{
    MacroBuild setup;
    unripple_test::CommandResult result = setup.lib({});
    ASSERT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("lib: macro library leaves out " + inv8 + ": A fall: synthetic\n"), std::string::npos)
        << result.out;
    EXPECT_NE(result.out.find("lib: 1 cells written to " + setup.macro + "\n"), std::string::npos) << result.out;

    MacroModel model = read_macro_cell_file(setup.macro, inv8);
    ASSERT_EQ(model.events.size(), 1u);
    EXPECT_EQ(model.events.front().edge, Edge::rise);
    EXPECT_EQ(model.events.front().loads.size(), 2u);
    EXPECT_EQ(model.states.size(), 2u);
    EXPECT_EQ(read_file(setup.output).find("dynamic_current"), std::string::npos);
}

TEST(LibMacro, RefSlewOnTheIndexTakesThatTransitionsWaveforms)
{
    MacroBuild setup;
    unripple_test::CommandResult result = setup.lib({"--ref-slew", "1.5"});
    ASSERT_EQ(result.status, 0) << result.err;
    MacroModel model = read_macro_cell_file(setup.macro, inv8);
    ASSERT_EQ(model.events.size(), 1u);
    const MacroEvent& event = model.events.front();
    EXPECT_NEAR(event.transition, 1.5e-9, 1e-20);

    // by hand: VGND at the second transition and the smallest load peaks at -0.8 x 2 x 1.05 mA
    ASSERT_EQ(event.loads.size(), 2u);
    EXPECT_NEAR(event.loads.front().waves.at("VGND").current[1], -1.68e-3, 1e-15);
}

TEST(LibMacro, RefSlewOffTheIndexIsOneLineAndKeepsEarlierFiles)
{
    MacroBuild setup;
    write_atomic(setup.output, "earlier library\n");
    write_atomic(setup.macro, "earlier macro library\n");
    std::map<std::string, std::string> before = setup.files();
    for (std::string slew : {"0.02", "1.5017", "0"}) {
        unripple_test::CommandResult result = setup.lib({"--ref-slew", slew});
        EXPECT_EQ(result.status, 2) << slew << ": " << result.out;
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_NE(lines.front().find("--ref-slew " + slew + " is not on the transition index"), std::string::npos)
            << lines.front();
        EXPECT_EQ(setup.files(), before) << slew;
    }
}

TEST(LibMacro, MacroUnderTheCommittedLibFolderIsRefused)
{
    MacroBuild setup;
    std::string committed = std::string(UNRIPPLE_SOURCE_DIR) + "/lib";
    std::map<std::string, std::string> before = unripple_test::snapshot(committed);
    unripple_test::CommandResult result = setup.lib({"--macro", committed + "/" + corner + "/macro.lib"});
    EXPECT_EQ(result.status, 2);
    std::vector<std::string> lines = unripple_test::text_lines(result.err);
    ASSERT_EQ(lines.size(), 1u) << result.err;
    EXPECT_NE(lines.front().find("never written under"), std::string::npos) << lines.front();
    EXPECT_EQ(unripple_test::snapshot(committed), before);
    EXPECT_FALSE(file_exists(setup.output));
}
