#include "common/error.h"
#include "common/files.h"
#include "views/charge_file.h"
#include "views/library_check.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>

using namespace unripple;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string fa1 = "sky130_fd_sc_hd__fa_1";
const std::string origin = "committed/tt_025C_1v80/sky130_fd_sc_hd__inv_8.charge.json";

nlohmann::json inv8_database()
{
    return nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
}

// the file keeps nine significant digits, as the Liberty writer does
::testing::AssertionResult same_charge(double written, double expected)
{
    if (std::fabs(written - expected) <= 5e-9 * std::fabs(expected))
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << format_number(written) << " where " << format_number(expected)
                                         << " was expected to nine digits";
}

size_t position(const std::vector<double>& index, double value)
{
    auto found = std::find(index.begin(), index.end(), value);
    EXPECT_NE(found, index.end()) << value;
    return size_t(found - index.begin());
}

// fa_1 with A rising under two side states, each of which switches COUT and SUM
const double vdd = 1.8;
const std::vector<double> transitions = {1e-11, 1e-10};
const std::vector<double> cout_loads = {1e-15, 4e-15}, sum_loads = {2e-15, 8e-15};
const double cout_reference = 1e-15, sum_reference = 2e-15;
const std::vector<std::map<std::string, int>> sides = {{{"B", 1}, {"CIN", 0}}, {{"B", 0}, {"CIN", 1}}};

// every grid point's charge differs, and so does each side state's
double charge(size_t side, double transition, double cout, double sum)
{
    return 1e-14 + 2e-15 * double(side) + 1e-4 * transition + 0.5 * cout + 0.25 * sum;
}

nlohmann::json point(size_t side, double transition, double cout, double sum, bool probe = false)
{
    return {{"transition", transition},
            {"loads", {{"COUT", cout}, {"SUM", sum}}},
            {"input_charge", charge(side, transition, cout, sum)},
            {"probe", probe}};
}

nlohmann::json two_output_database()
{
    nlohmann::json events = nlohmann::json::array();
    for (size_t side = 0; side < sides.size(); ++side) {
        nlohmann::json points = nlohmann::json::array();
        for (double transition : transitions) {
            for (double load : cout_loads)
                points.push_back(point(side, transition, load, sum_reference));
            for (double load : sum_loads)
                if (load != sum_reference)
                    points.push_back(point(side, transition, cout_reference, load));

            // both outputs off their reference loads, which no sweep may take
            points.push_back(point(side, transition, cout_loads.back(), sum_loads.back()));
        }

        // a probe run at a grid point stops after the ramp, so its charge is short
        nlohmann::json probe = point(side, transitions.front(), cout_loads.back(), sum_reference, true);
        probe["input_charge"] = 1e-16;
        points.insert(points.begin(), probe);

        events.push_back({{"pin", "A"},
                          {"edge", "rise"},
                          {"side", sides[side]},
                          {"switching", {{"COUT", "rise"}, {"SUM", "fall"}}},
                          {"points", points}});
    }
    nlohmann::json arcs = nlohmann::json::array();
    for (const auto& [output, loads] : {std::pair{"COUT", cout_loads}, std::pair{"SUM", sum_loads}})
        arcs.push_back(
            {{"pin", "A"}, {"output", output}, {"transition", transitions}, {"load", loads}, {"events", {0, 1}}});
    return {{"cell", fa1},
            {"corner", "tt_025C_1v80"},
            {"netlist", "plain"},
            {"inputs_hash", "f00d"},
            {"vdd", vdd},
            {"reference_load", {{"COUT", cout_reference}, {"SUM", sum_reference}}},
            {"arcs", arcs},
            {"events", events}};
}

const ChargeSweep& sweep_of(const EventCharge& event, const std::string& output)
{
    for (const ChargeSweep& sweep : event.sweeps)
        if (sweep.output == output)
            return sweep;
    throw Error("no sweep of " + output);
}

// the one-line message of a charge file that must not read, which names its origin
std::string refusal(const std::string& text)
{
    try {
        read_charge_file(text, origin);
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind(origin + ": ", 0), 0u) << message;
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        return message;
    }
    ADD_FAILURE() << "read:\n" << text.substr(0, 400);
    return "";
}

}

TEST(ChargeFile, ValueIsTheInputChargeOverTheSupply)
{
    nlohmann::json db = inv8_database();
    nlohmann::json file = nlohmann::json::parse(charge_file_text(db));
    EXPECT_EQ(file.at("cell"), inv8);
    EXPECT_EQ(file.at("corner"), "tt_025C_1v80");
    EXPECT_EQ(file.at("netlist"), "plain");
    EXPECT_EQ(file.at("inputs_hash"), db.at("inputs_hash"));
    EXPECT_EQ(file.at("vdd"), 1.8);
    ASSERT_EQ(file.at("events").size(), 2u);

    // one sweep an event, on its arc's grid
    const nlohmann::json& arc = db.at("arcs").at(0);
    std::map<std::string, const nlohmann::json*> sweeps;
    for (const nlohmann::json& event : file.at("events")) {
        EXPECT_EQ(event.at("pin"), "A");
        EXPECT_TRUE(event.at("side").empty());
        ASSERT_EQ(event.at("sweeps").size(), 1u);
        const nlohmann::json& sweep = event.at("sweeps").at(0);
        EXPECT_EQ(sweep.at("output"), "Y");
        EXPECT_TRUE(sweep.at("others").empty());
        EXPECT_EQ(sweep.at("transition"), arc.at("transition"));
        EXPECT_EQ(sweep.at("load"), arc.at("load"));
        sweeps[event.at("edge").get<std::string>()] = &sweep;
    }
    ASSERT_EQ(sweeps.size(), 2u);

    // every point of the database
    size_t points = 0;
    for (const nlohmann::json& event : db.at("events"))
        for (const nlohmann::json& point : event.at("points")) {
            if (point.value("probe", false))
                continue;
            const nlohmann::json& sweep = *sweeps.at(event.at("edge").get<std::string>());
            std::vector<double> transition = sweep.at("transition"), load = sweep.at("load");
            size_t i = position(transition, point.at("transition").get<double>());
            size_t j = position(load, point.at("loads").at("Y").get<double>());
            EXPECT_TRUE(same_charge(sweep.at("capacitance").at(i).at(j).get<double>(),
                                    point.at("input_charge").get<double>() / 1.8));
            ++points;
        }
    EXPECT_EQ(points, 8u);

    // A rising and falling at 1.5 ns into 0.5 fF, from the fixture by hand
    double rise = sweeps.at("rise")->at("capacitance").at(1).at(0).get<double>();
    double fall = sweeps.at("fall")->at("capacitance").at(1).at(0).get<double>();
    EXPECT_TRUE(same_charge(rise, 2.960362741787687e-14 / 1.8));
    EXPECT_TRUE(same_charge(fall, 2.9597758064694194e-14 / 1.8));
    EXPECT_NE(rise, fall);
}

TEST(ChargeFile, SweepOfOneOutputHoldsTheOtherAtItsReferenceLoad)
{
    ChargeFile file = read_charge_file(charge_file_text(two_output_database()), "fa_1");
    ASSERT_EQ(file.events.size(), sides.size());
    for (size_t side = 0; side < sides.size(); ++side) {
        const EventCharge& event = find_event_charge(file, "A", Edge::rise, sides[side]);
        EXPECT_EQ(event.switching, (std::map<std::string, Edge>{{"COUT", Edge::rise}, {"SUM", Edge::fall}}));
        ASSERT_EQ(event.sweeps.size(), 2u);

        const ChargeSweep& cout = sweep_of(event, "COUT");
        EXPECT_EQ(cout.others, (std::map<std::string, double>{{"SUM", sum_reference}}));
        EXPECT_EQ(cout.capacitance.index_1, transitions);
        EXPECT_EQ(cout.capacitance.index_2, cout_loads);
        const ChargeSweep& sum = sweep_of(event, "SUM");
        EXPECT_EQ(sum.others, (std::map<std::string, double>{{"COUT", cout_reference}}));
        EXPECT_EQ(sum.capacitance.index_1, transitions);
        EXPECT_EQ(sum.capacitance.index_2, sum_loads);

        for (size_t i = 0; i < transitions.size(); ++i)
            for (size_t j = 0; j < 2; ++j) {
                EXPECT_TRUE(same_charge(cout.capacitance.values.at(i).at(j),
                                        charge(side, transitions[i], cout_loads[j], sum_reference) / vdd));
                EXPECT_TRUE(same_charge(sum.capacitance.values.at(i).at(j),
                                        charge(side, transitions[i], cout_reference, sum_loads[j]) / vdd));
            }
    }
}

TEST(ChargeFile, MissingGridPointNamesTheCellAndPoint)
{
    nlohmann::json db = inv8_database();
    nlohmann::json& points = db.at("events").at(1).at("points");
    auto missing = std::find_if(points.begin(), points.end(), [](const nlohmann::json& point) {
        return point.at("transition").get<double>() > 1e-9 && point.at("loads").at("Y").get<double>() < 1e-15;
    });
    ASSERT_NE(missing, points.end());
    std::string transition = format_number(missing->at("transition").get<double>());

    // left out, and only a probe run at the point
    nlohmann::json left_out = db, probed = db;
    left_out.at("events").at(1).at("points").erase(size_t(missing - points.begin()));
    probed.at("events").at(1).at("points").at(size_t(missing - points.begin()))["probe"] = true;
    for (const nlohmann::json& broken : {left_out, probed}) {
        try {
            charge_file_text(broken);
            ADD_FAILURE() << "a charge file was made without a grid point";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(inv8 + ": ", 0), 0u) << message;
            EXPECT_NE(message.find(transition + " s"), std::string::npos) << message;
            EXPECT_NE(message.find("{\"Y\":5e-16}"), std::string::npos) << message;
            EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        }
    }
}

TEST(ChargeFile, ReadsBackWhatItWrote)
{
    for (const nlohmann::json& db : {inv8_database(), two_output_database()}) {
        std::string text = charge_file_text(db);
        nlohmann::json written = nlohmann::json::parse(text);
        ChargeFile file = read_charge_file(text, origin);
        EXPECT_EQ(file.cell, db.at("cell"));
        EXPECT_EQ(file.corner, db.at("corner"));
        EXPECT_EQ(file.netlist, db.at("netlist"));
        EXPECT_EQ(file.inputs_hash, db.at("inputs_hash"));
        EXPECT_EQ(file.vdd, db.at("vdd"));
        ASSERT_EQ(file.events.size(), written.at("events").size());
        for (size_t e = 0; e < file.events.size(); ++e) {
            const EventCharge& event = file.events[e];
            const nlohmann::json& entry = written.at("events").at(e);
            EXPECT_EQ(event.pin, entry.at("pin"));
            EXPECT_EQ(edge_name(event.edge), entry.at("edge"));
            EXPECT_EQ(event.side, (entry.at("side").get<std::map<std::string, int>>()));
            for (const auto& [output, edge] : entry.at("switching").items())
                EXPECT_EQ(edge_name(event.switching.at(output)), edge);
            EXPECT_EQ(event.switching.size(), entry.at("switching").size());
            ASSERT_EQ(event.sweeps.size(), entry.at("sweeps").size());
            for (size_t s = 0; s < event.sweeps.size(); ++s) {
                const ChargeSweep& sweep = event.sweeps[s];
                const nlohmann::json& item = entry.at("sweeps").at(s);
                EXPECT_EQ(sweep.output, item.at("output"));
                EXPECT_EQ(sweep.others, (item.at("others").get<std::map<std::string, double>>()));
                EXPECT_EQ(sweep.capacitance.index_1, item.at("transition").get<std::vector<double>>());
                EXPECT_EQ(sweep.capacitance.index_2, item.at("load").get<std::vector<double>>());
                EXPECT_EQ(sweep.capacitance.values, item.at("capacitance").get<std::vector<std::vector<double>>>());
            }
        }
    }
}

TEST(ChargeFile, BadTextIsRefusedNamingItsOrigin)
{
    std::string text = charge_file_text(inv8_database());
    nlohmann::json good = nlohmann::json::parse(text);
    auto edited = [&](const std::function<void(nlohmann::json&)>& edit) {
        nlohmann::json copy = good;
        edit(copy);
        return copy.dump(1);
    };
    auto table = [](nlohmann::json& file) -> nlohmann::json& {
        return file.at("events").at(0).at("sweeps").at(0).at("capacitance");
    };

    // garbled, and a key left out at the top and in a sweep
    refusal(text.substr(0, text.size() / 2));
    refusal("");
    EXPECT_NE(refusal(edited([](nlohmann::json& file) { file.erase("inputs_hash"); })).find("inputs_hash"),
              std::string::npos);
    EXPECT_NE(refusal(edited([](nlohmann::json& file) { file.at("events").at(1).at("sweeps").at(0).erase("load"); }))
                  .find("load"),
              std::string::npos);

    // a row one value short or long of the load index, and a row left out
    refusal(edited([&](nlohmann::json& file) { table(file).at(0).erase(1); }));
    refusal(edited([&](nlohmann::json& file) { table(file).at(1).push_back(1e-14); }));
    refusal(edited([&](nlohmann::json& file) { table(file).erase(1); }));

    // a negative value, and values that are not numbers
    EXPECT_NE(refusal(edited([&](nlohmann::json& file) { table(file).at(1).at(0) = -1.6e-14; })).find("A rise"),
              std::string::npos);
    refusal(edited([&](nlohmann::json& file) { table(file).at(1).at(0) = "1.6e-14"; }));
    refusal(edited([&](nlohmann::json& file) { table(file).at(1).at(0) = nullptr; }));
    refusal(edited([](nlohmann::json& file) { file["vdd"] = -1.8; }));
}

TEST(ChargeFile, EventIsFoundByPinEdgeAndSide)
{
    ChargeFile file = read_charge_file(charge_file_text(two_output_database()), "fa_1");
    for (size_t side = 0; side < sides.size(); ++side) {
        const EventCharge& event = find_event_charge(file, "A", Edge::rise, sides[side]);
        EXPECT_EQ(event.side, sides[side]);
        EXPECT_TRUE(same_charge(sweep_of(event, "SUM").capacitance.values[0][0],
                                charge(side, transitions[0], cout_reference, sum_loads[0]) / vdd));
    }

    ChargeFile inv = read_charge_file(charge_file_text(inv8_database()), origin);
    EXPECT_EQ(find_event_charge(inv, "A", Edge::fall, {}).switching.at("Y"), Edge::rise);

    // another edge, pin or side state
    std::vector<std::pair<std::string, std::string>> absent = {{"A", "A fall B=1 CIN=0"}, {"B", "B rise B=1 CIN=0"}};
    for (const auto& [pin, named] : absent) {
        Edge edge = pin == "A" ? Edge::fall : Edge::rise;
        try {
            find_event_charge(file, pin, edge, sides[0]);
            ADD_FAILURE() << named << " was found";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(fa1 + ": ", 0), 0u) << message;
            EXPECT_NE(message.find(named), std::string::npos) << message;
        }
    }
    try {
        find_event_charge(file, "A", Edge::rise, {{"B", 1}, {"CIN", 1}});
        ADD_FAILURE() << "A rise B=1 CIN=1 was found";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("A rise B=1 CIN=1"), std::string::npos) << error.what();
    }
    EXPECT_THROW(find_event_charge(inv, "A", Edge::rise, {{"B", 0}}), Error);
}

// a release takes these with their Liberty files, so each must read and carry its cell and hash
TEST(ChargeFile, CommittedFilesGoWithTheirLiberty)
{
    size_t files = 0;
    for (const char* folder : {"lib/tt_025C_1v80", "lib/tt_025C_1v80_extracted"})
        for (const auto& entry : std::filesystem::directory_iterator(folder)) {
            if (entry.path().extension() != ".lib")
                continue;
            std::string cell = entry.path().stem().string();
            std::string liberty = entry.path().string();
            std::string path = std::string(folder) + "/" + cell + charge_file_suffix;
            ASSERT_TRUE(file_exists(path)) << path;
            ChargeFile file = read_charge_file(read_file(path), path);
            EXPECT_EQ(file.cell, cell) << path;
            EXPECT_EQ(file.inputs_hash, read_cell_file(read_file(liberty), liberty, cell)) << path;
            EXPECT_FALSE(file.events.empty()) << path;
            ++files;
        }
    EXPECT_EQ(files, 8u + 6u);
}
