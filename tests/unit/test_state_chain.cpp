#include "sim_test_support.h"

#include "char/boolexpr.h"
#include "char/nldm.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "views/netlist_report.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <functional>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;

namespace {

const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_1";
const std::string fixture = "tests/fixtures/a2bb2o_1_states.lib";
const std::string committed = "lib/tt_025C_1v80/sky130_fd_sc_hd__a2bb2o_1.lib";
constexpr double input_slew = 0.05, output_load = 0.005;    // ns and pF, as a2bb2o_chain.tcl sets them
const std::map<std::string, int> tied = {{"A1_N", 0}, {"A2_N", 0}, {"B1", 0}, {"B2", 0}};

struct Group {
    std::string related, when;
    std::map<std::string, Table2> tables;
};

struct Cell {
    std::vector<Group> groups;      // every timing group of X
    double rise_capacitance = 0, fall_capacitance = 0;    // of A1_N
};

Cell read_cell(const std::string& path)
{
    LibGroup library = parse_liberty_file(path);
    const LibGroup* cell = library.child("cell", a2bb2o);
    if (!cell)
        throw Error(path + " has no " + a2bb2o);
    Cell result;
    const LibGroup* a1_n = cell->child("pin", "A1_N");
    result.rise_capacitance = a1_n->number("rise_capacitance");
    result.fall_capacitance = a1_n->number("fall_capacitance");
    for (const LibGroup* timing : cell->child("pin", "X")->children("timing")) {
        Group group{timing->value("related_pin"), timing->has("when") ? timing->value("when") : "", {}};
        for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            LibertyTable table = read_table(*timing->children(name).at(0), name);
            group.tables[name] = Table2{table.index_1, table.index_2, table.values};
        }
        result.groups.push_back(group);
    }
    return result;
}

size_t conditional_groups_of_a1_n(const Cell& cell)
{
    size_t count = 0;
    for (const Group& group : cell.groups)
        count += group.related == "A1_N" && !group.when.empty();
    return count;
}

// What OpenSTA 3.1 gives, as its reports of a2bb2o_chain.tcl show: each stage's delay from the
// groups that it keeps for the arc, and the output slew as the largest of every group of X that
// has an input slew. A side pin held by a driver or by set_case_analysis has slew 0; a pin tied to
// a Verilog constant has none.
struct Expected {
    std::function<bool(const Group&)> delay_from;
    bool side_slews = false;
};

// arrival at out for out rising and falling, in ns
std::map<std::string, double> chain_arrivals(const Cell& cell, const Expected& expected)
{
    std::map<std::string, double> arrivals;
    for (const std::string first : {"rise", "fall"}) {
        std::string edge = first;
        double slew = input_slew, total = 0;
        for (int stage = 0; stage < 3; ++stage) {
            std::string out = edge == "rise" ? "fall" : "rise";
            double load = stage == 2 ? output_load : out == "rise" ? cell.rise_capacitance : cell.fall_capacitance;
            double delay = 0, next = 0;
            bool found = false;
            for (const Group& group : cell.groups) {
                if (group.related == "A1_N" && expected.delay_from(group)) {
                    delay = std::max(delay, group.tables.at("cell_" + out).lookup(slew, load));
                    found = true;
                }
                if (group.related == "A1_N")
                    next = std::max(next, group.tables.at(out + "_transition").lookup(slew, load));
                else if (expected.side_slews)
                    next = std::max(next, group.tables.at(out + "_transition").lookup(0, load));
            }
            EXPECT_TRUE(found) << "no group of A1_N for the delay";
            total += delay;
            slew = next;
            edge = out;
        }
        arrivals[edge] = total;
    }
    return arrivals;
}

bool tied_state(const Group& group)
{
    return !group.when.empty() && eval_bool(group.when, tied);
}

bool unconditional(const Group& group)
{
    return group.when.empty();
}

// the data arrival time of each report_checks that a2bb2o_chain.tcl prints, by out's edge
std::map<std::string, double> sta_arrivals(const std::string& library, const std::string& top, const std::string& side,
                                           const std::string& scratch)
{
    CommandResult result = unripple_test::run_in(
        UNRIPPLE_SOURCE_DIR, "sta", {"-no_init", "-no_splash", "-exit", "tests/cases/a2bb2o_chain.tcl"}, scratch,
        {{"UNRIPPLE_LIB", std::filesystem::absolute(library).string()}, {"UNRIPPLE_TOP", top}, {"UNRIPPLE_SIDE", side}});
    EXPECT_EQ(result.status, 0) << result.out << result.err;
    EXPECT_EQ(result.out.find("Warning"), std::string::npos) << result.out;
    EXPECT_EQ(result.out.find("Error"), std::string::npos) << result.out;
    EXPECT_EQ(result.err, "");

    std::map<std::string, double> arrivals;
    std::string edge;
    for (const std::string& line : split_lines(result.out)) {
        std::vector<std::string> words = split_words(line);
        if (words.size() == 2 && words[0] == "out")
            edge = words[1];
        else if (line.find("data arrival time") != std::string::npos && !edge.empty() && !arrivals.count(edge))
            arrivals[edge] = std::stod(words.at(0));
    }
    EXPECT_EQ(arrivals.size(), 2u) << result.out;
    return arrivals;
}

// report_checks prints 6 digits, and each of three stages rounds its delay
constexpr double printed = 3e-6;

void expect_arrivals(const std::map<std::string, double>& got, const std::map<std::string, double>& want,
                     const std::string& what)
{
    for (const char* edge : {"rise", "fall"}) {
        ASSERT_TRUE(got.count(edge) && want.count(edge)) << what;
        EXPECT_NEAR(got.at(edge), want.at(edge), printed) << what << ", out " << edge;
    }
}

// the library with the kit's conb_1 added, for the chain tied by a tie cell
std::string with_tie_cell(const std::string& library, const std::string& folder)
{
    std::string kit = read_file(kit_for_cell(a2bb2o).liberty("tt_025C_1v80"));
    size_t start = kit.find("cell (\"sky130_fd_sc_hd__conb_1\")");
    EXPECT_NE(start, std::string::npos);
    size_t at = kit.find('{', start);
    for (int depth = 0; at < kit.size(); ++at) {
        depth += kit[at] == '{' ? 1 : kit[at] == '}' ? -1 : 0;
        if (depth == 0)
            break;
    }
    std::string text = read_file(library);
    std::string path = folder + "/with_conb_1.lib";
    write_atomic(path, text.substr(0, text.rfind('}')) + "  " + kit.substr(start, at + 1 - start) + "\n}\n");
    return path;
}

// Every way of holding the side inputs at 0 takes the conditional group of that state for the
// delay, and the free chain takes the unconditional group, which differs by far more than the
// rounding.
void expect_groups_taken(const std::string& library)
{
    TempFolder folder;
    Cell cell = read_cell(library);
    ASSERT_EQ(conditional_groups_of_a1_n(cell), 3u) << library;
    std::map<std::string, double> state = chain_arrivals(cell, {tied_state, false});
    std::map<std::string, double> state_with_sides = chain_arrivals(cell, {tied_state, true});
    std::map<std::string, double> slowest = chain_arrivals(cell, {unconditional, true});
    for (const char* edge : {"rise", "fall"})
        EXPECT_GT(slowest.at(edge) - state.at(edge), 0.05) << edge;

    std::map<std::string, double> constants = sta_arrivals(library, "a2bb2o_chain_tied", "free", folder.path());
    expect_arrivals(constants, state, "side inputs tied to 1'b0");
    expect_arrivals(sta_arrivals(with_tie_cell(library, folder.path()), "a2bb2o_chain_tie_cell", "free", folder.path()),
                    state_with_sides, "side inputs tied by conb_1");
    expect_arrivals(sta_arrivals(library, "a2bb2o_chain_free", "case", folder.path()), state_with_sides,
                    "set_case_analysis 0 on the side inputs");
    expect_arrivals(sta_arrivals(library, "a2bb2o_chain_free", "zero", folder.path()), state_with_sides,
                    "set_logic_zero on the side inputs");
    std::map<std::string, double> free = sta_arrivals(library, "a2bb2o_chain_free", "free", folder.path());
    expect_arrivals(free, slowest, "side inputs free");
    std::printf("%s: OpenSTA chain out rise / fall: tied %.6f / %.6f ns, free %.6f / %.6f ns\n", library.c_str(),
                constants.at("rise"), constants.at("fall"), free.at("rise"), free.at("fall"));
}

}

TEST(StateChain, OpenStaTakesTheTiedStatesGroupInTheFixture)
{
    expect_groups_taken(fixture);
}

// the same on the committed file that lib writes
TEST(StateChain, OpenStaTakesTheTiedStatesGroupInTheCommittedLibrary)
{
    ASSERT_EQ(conditional_groups_of_a1_n(read_cell(committed)), 3u) << committed;
    expect_groups_taken(committed);
}

// The tied chain in ngspice against OpenSTA. OpenSTA reads the Liberty pin capacitance in place of
// the next stage's gate and a ramp in place of its edge, and its slews at X are the largest of
// every group of A1_N, so the tied figure is allowed 2 percent. The free chain's figure, from the
// slowest state, must miss by far more.
TEST(StateChain, TiedChainAgreesWithNgspice)
{
    TempFolder folder;
    Cell cell = read_cell(fixture);
    std::map<std::string, double> tied_sta = sta_arrivals(fixture, "a2bb2o_chain_tied", "free", folder.path());
    std::map<std::string, double> free_sta = sta_arrivals(fixture, "a2bb2o_chain_free", "free", folder.path());
    std::map<std::string, double> own_slews;
    {
        // the state's delays with its own slews, as a figure for the difference
        Cell state = cell;
        std::vector<Group> kept;
        for (const Group& group : state.groups)
            if (group.related != "A1_N" || tied_state(group))
                kept.push_back(group);
        state.groups = kept;
        own_slews = chain_arrivals(state, {tied_state, false});
    }

    unripple_test::KitCell kit = unripple_test::kit_cell(a2bb2o, "tt_025C_1v80", folder.path());
    std::string path = "tests/cases/a2bb2o_chain_tied.sp";
    std::map<std::string, std::string> fields = {
        {"models", kit.setup.models}, {"netlist", std::filesystem::absolute(kit.setup.netlist_path).string()}};
    write_atomic(folder / "chain/chain.sp", render_template(read_file(path), fields, path));
    run_ngspice(folder / "chain", "chain.sp", {});
    std::map<std::string, double> values = unripple_test::measurements(read_file(folder / "chain/chain.log"));
    ASSERT_TRUE(values.count("in_fall_out_rise") && values.count("in_rise_out_fall"));
    std::map<std::string, double> spice = {{"rise", values.at("in_fall_out_rise") * 1e9},
                                           {"fall", values.at("in_rise_out_fall") * 1e9}};

    for (const char* edge : {"rise", "fall"}) {
        std::printf("out %s: ngspice %.4f ns; OpenSTA tied %.4f ns (%+.2f percent), free %.4f ns (%+.2f percent); "
                    "the state's own slews %.4f ns (%+.2f percent)\n",
                    edge, spice.at(edge), tied_sta.at(edge), 100 * (tied_sta.at(edge) / spice.at(edge) - 1),
                    free_sta.at(edge), 100 * (free_sta.at(edge) / spice.at(edge) - 1), own_slews.at(edge),
                    100 * (own_slews.at(edge) / spice.at(edge) - 1));
        EXPECT_TRUE(unripple_test::agrees(tied_sta.at(edge), spice.at(edge), 0.02, 0)) << edge;
        EXPECT_FALSE(unripple_test::agrees(free_sta.at(edge), spice.at(edge), 0.10, 0)) << edge;
    }
    std::printf("n1 slew in ngspice: %.2f ps falling, %.2f ps rising\n", values.at("n1_fall_slew") * 1e12,
                values.at("n1_rise_slew") * 1e12);
}
