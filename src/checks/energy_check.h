#pragma once

#include "char/logic.h"
#include "common/error.h"
#include "kit/liberty_parse.h"
#include "spice/ngspice.h"

#include <map>
#include <string>
#include <vector>

namespace unripple {

struct EnergyCheckOptions {
    std::string cell;
    std::string liberty;
    std::string points;                 // the fixed list of unseen points
    std::string header;                 // model header to include instead of the kit's models
    std::string netlist;                // netlist to include instead of the kit's
    std::string workdir = "build/check/energy";
    std::string cache;
    bool use_cache = true;
    int workers = 2;
    SpiceOptions spice;
    std::string report;
    bool report_only = false;           // leave the verdict to the caller, as a signoff bench does
};

// Within 5 percent or 2 fJ, whichever is larger, is the specification's bound; the printed
// error divides by the larger of the direct energy and 40 fJ, so that bound reads as 5 percent.
constexpr double energy_bound_pct = 5.0;
constexpr double energy_floor_joules = 2e-15;

// a verdict of the check on readable inputs, which exits 1 where an unreadable input exits 2
class CheckFailed : public Error {
public:
    using Error::Error;
};

struct UnseenPoint {
    double transition = 0;                  // library time unit
    std::map<std::string, double> loads;    // output -> library capacitance unit
    std::string where;                      // file and line
};

// The cell's lines, plain numbers in library units: "CELL TRANSITION LOAD" for a cell with one
// output, "CELL TRANSITION SUM=LOAD COUT=LOAD" for several. Throws naming the line on a garbled
// number, a suffix or an unknown output on any line, and on a point of the cell off any of its
// rise_transition, fall_transition, rise_power or fall_power tables, at an entry of one of its
// rise_power or fall_power tables, or listed twice. A value lies on an index value, and two points
// are the same, within index_tolerance, as check scaling takes its unseen transitions.
std::vector<UnseenPoint> read_unseen_points(const std::string& path, const LibGroup& cell);

// throws naming the point and the first event that switches an output the point leaves unloaded
void check_point_loads(const std::vector<UnseenPoint>& points, const std::vector<Event>& events,
                       const std::vector<std::string>& outputs, const std::vector<std::string>& inputs);

// Throws naming the first event that a switching output or, for a hidden event, its input pin
// covers with no internal_power group or with more than one. The groups of one event must add up
// to its energy, so a missing group or a second one is an error before anything runs.
void check_group_cover(const LibGroup& cell, const std::vector<Event>& events, const std::vector<std::string>& inputs);

// one NLDM table of a Liberty group at a point in library units, as OpenSTA looks it up
double table_lookup(const LibGroup& group, double transition, double load);

// the error figure of one comparison
double energy_error_pct(double model, double direct);

// the energy a library gives for one event: every internal_power group that the event
// triggers, each chosen by related pin and by evaluating its when on the event's state.
// groups counts the groups found; zero means no group covers the event
struct ModelEnergy {
    double joules = 0;
    int groups = 0;
};
ModelEnergy library_energy(const LibGroup& cell, const std::string& pin, bool pin_rises,
                           const std::map<std::string, int>& state, const std::map<std::string, std::string>& switching,
                           double transition, const std::map<std::string, double>& loads, double time_unit,
                           double energy_unit);

// returns the exit status: 0 within the bound, 1 outside it, and throws when a run fails
int run_energy_check(const EnergyCheckOptions& options);

}
