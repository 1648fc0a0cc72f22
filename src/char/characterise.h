#pragma once

#include "char/simulate.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"

#include <nlohmann/json.hpp>

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace unripple {

struct CharOptions {
    std::string corner = "tt_025C_1v80";
    std::string netlist_kind = "plain";
    int workers = 2;
    std::string build = "build";
    std::string cache;                 // empty: UNRIPPLE_CACHE, or else BUILD/cache
    bool use_cache = true;
    SpiceOptions spice;
    std::string report;                // markdown report of counts and times, when set
    std::string compact_report;        // markdown report of C_cir and C_well, when set
    std::string unseen = "tests/cases/beta_unseen.txt";
    std::string scaling_report;        // markdown report of the scaling rule and charge closure, when set
};

// names from a cell list, one a line, # starts a comment; throws on an empty list
std::vector<std::string> read_cell_list(const std::string& path);

// characterises every cell; returns the exit status. Bad input throws before anything runs;
// a cell whose runs fail keeps its earlier results and gets a failed status beside them
int run_char(const std::vector<std::string>& cells, const CharOptions& options);

// the refinement bound is this share of the sign-off bound (5 percent or 2 ps, 5 percent or 2 fJ),
// leaving room for the sign-off's own simulator settings
constexpr double refine_share = 0.6;
constexpr int refine_rounds = 4;
constexpr size_t max_index_points = 16;
// Runs last this many output transition times past the ramp, and never less than the floor or
// a number of ramps. The node between series transistors creeps to its rail with a current that
// falls as 1/t, and a slower input leaves a smaller peak to settle against, so the tail grows
// with the ramp. A hidden event has the smallest peaks and needs the most ramps.
constexpr double settle_transitions = 10;
constexpr double switching_ramps = 4;
constexpr double hidden_ramps = 30;
constexpr double switching_floor = 2e-9;
constexpr double hidden_floor = 5e-9;
constexpr double probe_length = 40e-9;

std::string database_path(const std::string& build, const std::string& corner, const std::string& netlist,
                          const std::string& cell);
std::string status_path(const std::string& build, const std::string& corner, const std::string& netlist,
                        const std::string& cell);

// what a cell's results depend on: its setup for decks, its grids in SI units and the hash of
// all of it with the code and decks, which lib compares with the database's
struct CellInputs {
    CellSetup setup;
    CellGrids grids;
    std::string hash;
};
// throws Error for a kind other than plain and extracted
void check_netlist_kind(const std::string& netlist_kind);

// Extracted netlists are made afresh by Magic from the kit's GDS into build/netlists/extracted,
// one Magic run for every cell, in build/runs/extract; UNRIPPLE_MAGIC names another Magic.
// Plain netlists are copied from the kit by cell_inputs. Bad input throws.
void prepare_netlists(const std::vector<std::string>& cells, const std::string& build, const std::string& netlist_kind);

CellInputs cell_inputs(const std::string& cell, const Corner& corner, const LibertyHeader& header,
                       const LibGroup& kit_library, const std::string& build, const std::string& netlist_kind);

// the cell's own setup for decks, from the kit or from files given instead
CellSetup make_setup(const std::string& cell, const Corner& corner, const LibertyHeader& header,
                     const std::string& netlist_path, const std::string& model_lines);
Thresholds thresholds_from(const LibertyHeader& header);

// The slowest side state's delay, with its slew, for each sense and output edge of an arc at one
// point. The Liberty writer tables an arc in these groups, so the refinement judges the same ones.
struct ArcWorst {
    double delay = 0, slew = 0;
};
std::map<std::pair<Sense, Edge>, ArcWorst> slowest_by_sense(const std::vector<const Event*>& events,
                                                           const std::vector<const PointResult*>& results,
                                                           const std::string& output);

// A side state that sensitises an arc and shares its sense with another such state, so that the
// Liberty writer gives it a timing group of its own. events holds the positions of its events in
// the list given, and the states come in the order of their first event.
struct ArcState {
    Sense sense = Sense::positive;
    std::map<std::string, int> side;
    std::vector<size_t> events;
};
std::vector<ArcState> conditional_states(const std::vector<const Event*>& events, const std::string& output);

// Every table that Liberty holds for an arc against the point at the centre of each cell of its
// grid: the slowest side state per sense and output edge, each conditional state's own delay and
// slew, and each event's energy. result gives the point of the k-th event; a miss names its
// centre in the library's units of time and capacitance.
struct ArcJudgement {
    std::set<size_t> split_transition, split_load;
    std::vector<std::string> misses;
};
using ArcPoint = std::function<const PointResult*(size_t k, double transition, double load)>;
ArcJudgement judge_arc_tables(const std::vector<const Event*>& events, const std::string& output,
                              const std::vector<double>& transition, const std::vector<double>& load,
                              const ArcPoint& result, double time_scale, double cap_scale);

// An input's rise or fall capacitance from the input charge of each of its events of that edge, at
// the smallest transition and the reference load. The largest is taken, because on a timed path the
// input is in a side state that switches the output, and only that state's charge holds the
// gate-to-drain charge of the output's swing. Throws on no charge or one that is not a number.
double pin_capacitance(const std::vector<double>& charges, double vdd);

// estimate of error in the middle of an interval from the second divided difference of
// three neighbouring points
double midpoint_error_estimate(const std::vector<double>& x, const std::vector<double>& y, size_t interval);

}
