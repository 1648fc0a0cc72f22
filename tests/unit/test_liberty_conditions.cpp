#include "sim_test_support.h"

#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"
#include "views/charge_file.h"
#include "views/liberty_input.h"
#include "views/library.h"
#include "views/library_check.h"
#include "views/sdf_condition.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;

namespace {

const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
const std::string states_file = "tests/fixtures/a2bb2o_1_states.lib";

// the three conditional groups of A1_N to X in the fixture
const std::string when_000 = "when : \"!A2_N&!B1&!B2\";";
const std::string when_001 = "when : \"!A2_N&!B1&B2\";";
const std::string when_010 = "when : \"!A2_N&B1&!B2\";";
const std::string sdf_001 = "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1\";";
const std::string sdf_010 = "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b1 && B2 == 1'b0\";";

int line_at(const std::string& text, size_t position)
{
    return 1 + int(std::count(text.begin(), text.begin() + long(position), '\n'));
}

// the fixture with each pair replaced in turn, the first occurrence after the timing groups begin
std::string edited(std::vector<std::pair<std::string, std::string>> edits)
{
    std::string text = read_file(states_file);
    size_t groups = text.find("        sdf_cond");
    for (const auto& [from, to] : edits) {
        size_t at = text.find(from, text.rfind("timing () {", groups));
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
    }
    return text;
}

int line_of(const std::string& text, const std::string& line)
{
    size_t at = text.find(line, text.find("        sdf_cond") - 200);
    EXPECT_NE(at, std::string::npos) << line;
    return line_at(text, at);
}

std::string fault(const std::string& text, const std::string& origin = "copy.lib")
{
    LibGroup library = parse_liberty(text, origin);
    const LibGroup* cell = library.child("cell", a2bb2o);
    if (!cell)
        return "no cell " + a2bb2o;
    try {
        check_liberty_cell(library, *cell, origin);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

void expect_start(const std::string& message, const std::string& start)
{
    EXPECT_EQ(message.rfind(start, 0), 0u) << "expected '" << start << "' at the start of: " << message;
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
}

std::string at_line(const std::string& text, const std::string& line)
{
    return "copy.lib:" + std::to_string(line_of(text, line)) + ": cell (" + a2bb2o + "), pin (X), timing: ";
}

const std::string arc = "arc A1_N to X, negative_unate, combinational: ";

}

TEST(SdfCondition, VerilogOperatorsAndConstantsOverEveryVector)
{
    for (int a = 0; a < 2; ++a)
        for (int b = 0; b < 2; ++b) {
            std::map<std::string, int> values = {{"A", a}, {"B", b}};
            EXPECT_EQ(eval_sdf_condition("A == 1'b1 && B == 1'b0", values), a && !b);
            EXPECT_EQ(eval_sdf_condition("A===1'B1&&B!==1'b1", values), a && !b);
            EXPECT_EQ(eval_sdf_condition("!A & ~B", values), !a && !b);
            EXPECT_EQ(eval_sdf_condition("A || B == 'b1", values), a || b);
            EXPECT_EQ(eval_sdf_condition("A ^ B", values), a != b);
            EXPECT_EQ(eval_sdf_condition("A ~^ B", values), a == b);
            EXPECT_EQ(eval_sdf_condition("A ^~ B", values), a == b);
            EXPECT_EQ(eval_sdf_condition("(A | B) && !(A & B)", values), a != b);
            // == binds tighter than &, and & tighter than ||
            EXPECT_EQ(eval_sdf_condition("A & B == 0", values), a && !b);
            EXPECT_EQ(eval_sdf_condition("A || B && 0", values), bool(a));
            EXPECT_EQ(eval_sdf_condition("1 && A != 0", values), bool(a));
        }
}

TEST(SdfCondition, GarbledConditionsAreRefused)
{
    std::map<std::string, int> values = {{"A", 0}, {"B", 1}};
    for (const char* text : {"", "A ==", "A = 1'b0", "A == 1'b2", "A == 2'b01", "A == 1'h1", "(A && B", "A B",
                             "A && && B", "A == 1'bx", "2"})
        EXPECT_THROW(eval_sdf_condition(text, values), Error) << text;
    EXPECT_THROW(eval_sdf_condition("A && C == 1'b0", values), Error);
    EXPECT_EQ(condition_names("A2_N == 1'b0 && b1 == 'b1 || !B2"), (std::vector<std::string>{"A2_N", "b1", "B2"}));
}

TEST(LibertyConditions, StateGroupsWithMatchingSdfCondsReadClean)
{
    EXPECT_EQ(fault(read_file(states_file)), "");
    LibGroup library = parse_liberty_file(states_file);
    size_t conditional = 0;
    for (const LibGroup* timing : library.child("cell", a2bb2o)->child("pin", "X")->children("timing"))
        conditional += timing->has("sdf_cond");
    EXPECT_EQ(conditional, 3u);

    // an sdf_cond of another form that holds in the same vectors
    EXPECT_EQ(fault(edited({{sdf_001, "sdf_cond : \"!(A2_N || B1) && B2 === 1'b1\";"},
                            {sdf_010, "sdf_cond : \"~A2_N & B1 & !B2\";"}})),
              "");

    // a when that holds in one vector more than before, which no other group holds
    EXPECT_EQ(fault(edited({{when_010, "when : \"!A2_N&B1\";"}, {sdf_010, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b1\";"}})),
              "");
}

TEST(LibertyConditions, OverlappingWhensOfOneArcFail)
{
    // !A2_N&!B2 holds in one vector of !A2_N&!B1&!B2, and in no vector of the other group
    std::string text = edited({{when_010, "when : \"!A2_N&!B2\";"}, {sdf_010, "sdf_cond : \"!A2_N && !B2\";"}});
    expect_start(fault(text), at_line(text, "when : \"!A2_N&!B2\";") + arc + "when \"!A2_N&!B2\" overlaps when \"!A2_N&!B1&!B2\" at line " +
                                  std::to_string(line_of(text, when_000)) + ", both hold at A2_N=0 B1=0 B2=0");

    // the same two groups the other way round: the later group is named first
    text = edited({{when_000, "when : \"!A2_N&!B2\";"},
                   {"sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";", "sdf_cond : \"!A2_N && !B2\";"},
                   {when_010, "when : \"!A2_N&!B1&!B2\";"},
                   {sdf_010, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    expect_start(fault(text), at_line(text, when_000) + arc + "when \"!A2_N&!B1&!B2\" overlaps when \"!A2_N&!B2\" at line " +
                                  std::to_string(line_of(text, "when : \"!A2_N&!B2\";")) + ", both hold at A2_N=0 B1=0 B2=0");

    // the same when twice
    text = edited({{when_001, when_000}, {sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    EXPECT_NE(fault(text).find(arc + "when \"!A2_N&!B1&!B2\" overlaps when \"!A2_N&!B1&!B2\""), std::string::npos)
        << fault(text);
}

TEST(LibertyConditions, GroupsOfAnotherSenseOrTypeOrWithoutWhenNeverOverlap)
{
    // the fixture's unconditional group holds in every vector beside its three states
    std::string text = read_file(states_file);
    ASSERT_NE(text.find("timing_sense : negative_unate;\n        timing_type : combinational;\n        cell_rise"),
              std::string::npos);

    // one sense of a non-unate arc per state, as lib writes xnor2_1 and fa_1
    std::string senses = edited({{"timing_sense : negative_unate;\n        timing_type : combinational;\n        " + when_001,
                                  "timing_sense : positive_unate;\n        timing_type : combinational;\n        " + when_000},
                                 {sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    EXPECT_EQ(fault(senses), "");
    std::string types = edited({{"timing_type : combinational;\n        " + when_001,
                                 "timing_type : combinational_rise;\n        " + when_000},
                                {sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    EXPECT_EQ(fault(types), "");

    // and the same when from another related pin
    std::string pins = edited({{"related_pin : \"A1_N\";\n        timing_sense : negative_unate;\n        timing_type : "
                                "combinational;\n        " + when_001,
                                "related_pin : \"A2_N\";\n        timing_sense : negative_unate;\n        timing_type : "
                                "combinational;\n        " + when_000},
                               {sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    EXPECT_EQ(fault(pins), "");
}

TEST(LibertyConditions, SdfCondThatDiffersFromItsWhenFails)
{
    // the other state's condition, and one that differs from the when in one vector alone
    std::string text = edited({{sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\";"}});
    std::string group = "copy.lib:" + std::to_string(line_of(text, when_001) + 1) + ": cell (" + a2bb2o + "), pin (X), timing: ";
    expect_start(fault(text), group + arc + "sdf_cond \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0\" holds at A2_N=0 B1=0 "
                                            "B2=0, where when \"!A2_N&!B1&B2\" does not");
    text = edited({{sdf_001, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0\";"}});
    std::string message = fault(text);
    expect_start(message, at_line(text, "sdf_cond : \"A2_N == 1'b0 && B1 == 1'b0\";") + arc +
                              "sdf_cond \"A2_N == 1'b0 && B1 == 1'b0\" holds at A2_N=0 B1=0 B2=0, where when \"!A2_N&!B1&B2\" does not");

    // one that holds in fewer vectors than its when
    text = edited({{when_010, "when : \"!A2_N&B1\";"}});
    expect_start(fault(text), at_line(text, sdf_010) + arc + "sdf_cond \"A2_N == 1'b0 && B1 == 1'b1 && B2 == 1'b0\" does "
                                                             "not hold at A2_N=0 B1=1 B2=1, where when \"!A2_N&B1\" holds");
}

TEST(LibertyConditions, GarbledSdfCondOrOneWithoutWhenFails)
{
    for (const std::string& garbled : {std::string("A2_N = 1'b0"), std::string("A2_N == 1'b0 && B1 == 1'b0 && B3 == 1'b1"),
                                       std::string("A2_N == 1'b0 && X == 1'b1"), std::string("")}) {
        std::string line = "sdf_cond : \"" + garbled + "\";";
        std::string text = edited({{sdf_001, line}});
        expect_start(fault(text), at_line(text, line) + "sdf_cond: ");
    }

    std::string text = edited({{when_001 + "\n        ", ""}});
    expect_start(fault(text), at_line(text, sdf_001) + "sdf_cond \"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1\" has no when beside it");
}

TEST(LibertyConditions, CommittedLibrariesHoldNoOverlapOrMismatch)
{
    for (const char* path : {"lib/unripple_tt.lib", "lib/unripple_tt_extracted.lib"}) {
        LibGroup library = parse_liberty_file(path);
        for (const LibGroup* cell : library.children("cell"))
            EXPECT_NO_THROW(check_liberty_cell(library, *cell, path)) << cell->args.front();
    }
}

namespace {

std::string overlapping()
{
    return edited({{when_010, "when : \"!A2_N&!B2\";"}, {sdf_010, "sdf_cond : \"!A2_N && !B2\";"}});
}

}

// refused before the dc run, with or without --report-only
TEST(LibertyConditions, EnergyCheckOfOverlappingGroupsIsAnInputError)
{
    TempFolder folder;
    std::string library = folder / "a2bb2o_1.lib", points = folder / "points.txt";
    std::string text = overlapping();
    write_atomic(library, text);
    write_atomic(points, a2bb2o + " 0.04 0.002\n");
    for (bool report_only : {false, true}) {
        std::vector<std::string> arguments = {"check", "energy", "--cell", a2bb2o, "--lib", library, "--points", points,
                                              "--workdir", folder / "check", "--cache", folder / "cache", "-j", "1",
                                              "--report", folder / "energy.md"};
        if (report_only)
            arguments.push_back("--report-only");
        CommandResult result = unripple_test::run_unripple(arguments, folder.path());
        EXPECT_EQ(result.status, 2) << result.out << result.err;
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        std::string start = "unripple: " + library + ":" + std::to_string(line_of(text, "when : \"!A2_N&!B2\";")) +
                            ": cell (" + a2bb2o + "), pin (X), timing: " + arc + "when \"!A2_N&!B2\" overlaps";
        EXPECT_EQ(lines.front().rfind(start, 0), 0u) << lines.front();
        EXPECT_FALSE(file_exists(folder / "energy.md"));
        EXPECT_FALSE(std::filesystem::exists(folder / "check/runs"));
    }
}

// A committed per-cell file whose conditional groups overlap or whose sdf_cond differs from its
// when. The file is inv_8's fresh file under nand2_1's name, as the release tests make it, with
// the conditions added to its one timing group, and its charge file is renamed the same way.
TEST(LibertyConditions, ReleaseMergeOfConditionalGroupsThatDisagreeIsRefused)
{
    TempFolder folder;
    const std::string corner = "tt_025C_1v80", inv8 = "sky130_fd_sc_hd__inv_8", nand2 = "sky130_fd_sc_hd__nand2_1";
    std::string build = folder / "build";
    std::string inv8_hash = unripple_test::kit_cell(inv8, corner, build).inputs_hash;
    std::string nand2_hash = unripple_test::kit_cell(nand2, corner, build).inputs_hash;
    nlohmann::json database = nlohmann::json::parse(read_file("tests/fixtures/inv_8_database.json"));
    database["inputs_hash"] = inv8_hash;
    write_atomic(database_path(build, corner, "plain", inv8), database.dump(1) + "\n");
    write_atomic(status_path(build, corner, "plain", inv8),
                 nlohmann::json({{"cell", inv8}, {"inputs_hash", inv8_hash}, {"status", "ok"}}).dump(2));

    LibOptions options;
    options.build = build;
    options.output = folder / "fresh/unripple_tt.lib";
    write_library(options);
    std::string text = read_file(folder / ("fresh/" + corner + "/" + inv8 + ".lib"));
    std::string charge = read_file(folder / ("fresh/" + corner + "/" + inv8 + charge_file_suffix));
    for (std::string* file : {&text, &charge})
        for (const auto& [from, to] : {std::pair{inv8_hash, nand2_hash}, std::pair{inv8, nand2}})
            for (size_t at = file->find(from); at != std::string::npos; at = file->find(from, at + to.size()))
                file->replace(at, from.size(), to);
    const std::string related = "        related_pin : \"A\";\n";
    size_t timing = text.find("      timing () {\n" + related);
    ASSERT_NE(timing, std::string::npos);
    std::string group = text.substr(timing, text.find("\n      }\n", timing) + 9 - timing);
    auto conditional = [&](const std::string& when, const std::string& sdf) {
        std::string copy = group;
        copy.insert(18 + related.size(), "        when : \"" + when + "\";\n        sdf_cond : \"" + sdf + "\";\n");
        return copy;
    };

    options.output = folder / "release/unripple_tt.lib";
    options.cells = {inv8};
    options.release = {inv8, nand2};
    options.committed = folder / "committed/unripple_tt.lib";
    std::string committed = folder / ("committed/" + corner + "/" + nand2 + ".lib");
    write_atomic(options.committed, "committed merge, never read\n");
    write_atomic(folder / ("committed/" + corner + "/" + nand2 + charge_file_suffix), charge);

    // two states and the unconditional group are merged
    std::string both = text.substr(0, timing) + conditional("A", "A == 1'b1") + conditional("!A", "A == 1'b0") +
                       text.substr(timing);
    write_atomic(committed, both);
    EXPECT_EQ(write_library(options).library_cells, 2u);
    std::string merged = read_file(options.output);
    EXPECT_EQ(read_written_library(merged, options.output).children("cell").size(), 2u);

    int first = line_at(text, timing) + 2;
    std::vector<std::pair<std::string, std::string>> cases = {
        {text.substr(0, timing) + conditional("A", "A == 1'b1") + conditional("A", "A == 1'b1") + text.substr(timing),
         ":" + std::to_string(first + int(std::count(group.begin(), group.end(), '\n')) + 2) + ": cell (" + nand2 +
             "), pin (Y), timing: arc A to Y, negative_unate, combinational: when \"A\" overlaps when \"A\" at line " +
             std::to_string(first) + ", both hold at A=1"},
        {text.substr(0, timing) + conditional("A", "A == 1'b0") + text.substr(timing),
         ":" + std::to_string(first + 1) + ": cell (" + nand2 +
             "), pin (Y), timing: arc A to Y, negative_unate, combinational: sdf_cond \"A == 1'b0\" holds at A=0, "
             "where when \"A\" does not"}};
    for (const auto& [committed_text, then] : cases) {
        write_atomic(committed, committed_text);
        std::string message;
        try {
            write_library(options);
            ADD_FAILURE() << "the release was written";
        } catch (const Error& error) {
            message = error.what();
        }
        EXPECT_EQ(message, committed + then);
        EXPECT_EQ(read_file(options.output), merged);
    }
}
