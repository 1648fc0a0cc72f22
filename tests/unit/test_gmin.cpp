// The transient deck's gmin against the delay of a floating stack node (issue 17, case 10).
// ngspice's default gmin of 1e-12 S shunts the nodes between nand3_2's series transistors while
// C rises slowly with A=B=1 and Y falls (the cell_fall table of pin C, which the issue names as
// C falling), and the delay comes out about 1.9 ps short. The deck's own gmin is
// converged when halving and doubling it moves that delay by no more than 0.05 ps.

#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "common/files.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <regex>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

const std::string cell = "sky130_fd_sc_hd__nand3_2";
constexpr double transition = 0.65e-9;
constexpr double load = 1.42e-15;
// a converged gmin moves the delay by less than this when it is halved or doubled
constexpr double converged = 0.05e-12;
// the default gmin's error at this point, less a margin, so the test is seen to tell them apart
constexpr double default_error = 1e-12;

// sets UNRIPPLE_DECKS for one scope
class DeckFolder {
public:
    explicit DeckFolder(const std::string& folder) { setenv("UNRIPPLE_DECKS", folder.c_str(), 1); }
    ~DeckFolder() { unsetenv("UNRIPPLE_DECKS"); }
    DeckFolder(const DeckFolder&) = delete;
    DeckFolder& operator=(const DeckFolder&) = delete;
};

const std::regex gmin_option(R"(\bgmin=([-+0-9.eE]+))");

// the gmin that decks/tran.sp sets; throws when it sets none
double deck_gmin(const std::string& text)
{
    std::smatch match;
    if (!std::regex_search(text, match, gmin_option))
        throw Error("decks/tran.sp sets no gmin");
    return std::stod(match[1]);
}

// decks/tran.sp with its gmin replaced, or with the option removed when gmin is 0
std::string with_gmin(const std::string& text, double gmin)
{
    return std::regex_replace(text, gmin_option, gmin > 0 ? "gmin=" + format_number(gmin) : "");
}

// the delay of the point, run through char's own deck and measurement with tran.sp as given
double delay_with(const std::string& tran, const std::string& folder, const CellSetup& setup)
{
    for (const char* name : {"dc", "ac"})
        write_atomic(folder + "/decks/" + std::string(name) + ".sp", deck_template(name));
    write_atomic(folder + "/decks/tran.sp", tran);
    DeckFolder decks(folder + "/decks");

    PointSpec spec;
    spec.event.pin = "C";
    spec.event.edge = Edge::rise;
    spec.event.side = {{"A", 1}, {"B", 1}};
    spec.event.switching["Y"] = Edge::fall;
    spec.transition = transition;
    spec.loads["Y"] = load;
    double ramp = ramp_time(transition, setup.thresholds, Edge::rise);
    spec.stop_after_ramp = std::max(switching_floor, switching_ramps * ramp);
    spec.max_step = std::max(0.1e-12, ramp / 10);
    Simulator simulator(folder + "/runs", Cache(folder + "/cache"), SpiceOptions{}, 1);
    std::vector<PointOutcome> outcomes = simulator.run_points({{&setup, spec}}, "gmin");
    if (outcomes.size() != 1 || !outcomes[0].ok)
        throw Error("the gmin point failed: " + (outcomes.empty() ? std::string("no outcome") : outcomes[0].error));
    return outcomes[0].result.delay.at("v(y)");
}

}

TEST(Gmin, DeckGminIsReadAndReplaced)
{
    EXPECT_DOUBLE_EQ(deck_gmin(".option gmin=1e-15 method=gear"), 1e-15);
    EXPECT_EQ(with_gmin(".option gmin=1e-15 method=gear", 5e-16), ".option gmin=5e-16 method=gear");
    EXPECT_THROW(deck_gmin(".option method=gear"), Error);
}

TEST(Gmin, Nand3StackDelayHasConvergedAtTheDeckGmin)
{
    TempFolder folder;
    unripple_test::KitCell kit = unripple_test::kit_cell(cell, "tt_025C_1v80", folder.path());
    std::string tran = deck_template("tran");
    double gmin = deck_gmin(tran);

    double at_deck = delay_with(tran, folder / "deck", kit.setup);
    double halved = delay_with(with_gmin(tran, gmin / 2), folder / "halved", kit.setup);
    double doubled = delay_with(with_gmin(tran, gmin * 2), folder / "doubled", kit.setup);
    double at_default = delay_with(with_gmin(tran, 0), folder / "default", kit.setup);
    std::printf("nand3_2 C rise, Y fall, A=B=1, %g ns, %g fF: delay %.4f ps at gmin %g, %.4f ps at %g, %.4f ps at %g, "
                "%.4f ps at ngspice's default\n",
                transition * 1e9, load * 1e15, at_deck * 1e12, gmin, halved * 1e12, gmin / 2, doubled * 1e12,
                gmin * 2, at_default * 1e12);

    EXPECT_LE(std::fabs(halved - at_deck), converged);
    EXPECT_LE(std::fabs(doubled - at_deck), converged);
    // the point is one where gmin matters, so the agreement above is not that of an insensitive node
    EXPECT_GE(at_deck - at_default, default_error);
}
