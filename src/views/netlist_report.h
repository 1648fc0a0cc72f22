#pragma once

#include "kit/liberty_parse.h"

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace unripple {

struct NetlistReportOptions {
    std::string plain;                 // Liberty of plain netlists
    std::string extracted;             // Liberty of extracted netlists
    std::string corner = "tt_025C_1v80";
    std::string build = "build";
    std::string kit_liberty;           // empty: the kit's own Liberty of the corner
    std::string output;
    std::string command;
    std::string commit;                // empty: git rev-parse --short HEAD of the source folder
    double kit_limit_pct = 0;          // a cell whose extracted kit median is above this fails; 0: no gate
    // With a release list, only its cells must meet the limit. A cell above it outside the list is
    // reported as left out, and a cell within it outside the list, or a listed cell missing from the
    // extracted library, fails.
    std::string release;
};

// one compared entry and where it lies
struct Figure {
    double value = 0;
    std::string where;
};

// The median of an even count is the mean of the middle two. The worst is the value of largest
// magnitude with its sign; of two equal magnitudes the positive one is taken, so the order of
// the entries never changes the result. Throws on an empty list.
struct Spread {
    size_t count = 0;
    double median = 0;
    double median_magnitude = 0;
    double worst = 0;
    std::string worst_at;
};
Spread spread_of(const std::vector<Figure>& figures);

// a Liberty table on its own index; index_2 is empty for a table of one axis
struct LibertyTable {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};
LibertyTable read_table(const LibGroup& group, const std::string& where);

// the position of x in an index, within one part in 1e9
std::optional<size_t> index_of(const std::vector<double>& index, double x);

// The value at an index point, taken from the table's own entry when both coordinates are index
// points within one part in 1e9, and interpolated bilinearly otherwise, which sets interpolated.
double table_value(const LibertyTable& table, double x1, double x2, bool& interpolated);

struct TimingArc {
    std::string output, related, sense, when;
    std::map<std::string, LibertyTable> tables;      // cell_rise, cell_fall, rise_transition, fall_transition
    std::string name() const;
};

struct PowerGroup {
    std::string pin, related, when;
    std::map<std::string, LibertyTable> tables;      // rise_power, fall_power, power
    std::string name() const;
};

struct CellTables {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<TimingArc> timing;
    std::vector<PowerGroup> power;
};

struct LibraryTables {
    std::string origin;
    double time_scale = 0;             // seconds per library unit
    double capacitance_scale = 0;      // farads per library unit
    double voltage_scale = 0;
    double nominal_voltage = 0;        // library units
    std::map<std::string, CellTables> cells;
};

// Throws Error naming the file, cell and group on a timing group of another type than
// combinational, a group given twice or a garbled table. With cells set, only those are read.
LibraryTables read_library_tables(const LibGroup& library, const std::string& origin,
                                  const std::vector<std::string>& cells = {});

// the group of the same pins and sense, whose when holds in the same input states, or nullptr
const TimingArc* find_arc(const CellTables& cell, const TimingArc& arc, const std::vector<std::string>& inputs);
const PowerGroup* find_group(const CellTables& cell, const PowerGroup& group, const std::vector<std::string>& inputs);

// every figure of one cell; errors are fractions, not percent
struct KindFigures {
    std::vector<Figure> plain_kit, extracted_kit, extracted_plain;
};
struct CellComparison {
    std::string cell;
    KindFigures delay, slew;
    std::vector<std::pair<std::string, KindFigures>> by_table;   // "arc table" -> figures, in library order
    std::vector<Figure> energy;                      // extracted over plain, less one
    std::vector<Figure> energy_above_floor;          // those whose plain energy is 2 fJ or more
    int energy_both_zero = 0;                        // entries zero in both, as superposition leaves some
    double energy_largest_difference = 0;            // joules, with its sign
    std::vector<std::string> not_against_kit;        // state groups with no counterpart in the kit
    int timing_interpolated = 0;                     // values read off their own index, ours and the kit's
    int energy_interpolated = 0;                     // extracted values read off their own index
};

// Every timing group is compared at the kit's index points of its related pin and sense. The kit's
// figure for an unconditional group is the largest of the kit's groups of that pin and sense at each
// entry. A group with a when takes the kit's group of the same condition; without one, it is compared
// like an unconditional group when the library has no unconditional group of that pin and sense,
// and is left out against the kit otherwise. Energy is compared between the two netlist kinds at the
// plain table's index points, where an entry that is zero in both is counted apart. Throws Error on
// other units in one library, a cell or group in one library only, a missing table, a kit value of
// zero or a plain value of zero beside a nonzero extracted one.
std::vector<CellComparison> compare_libraries(const LibraryTables& plain, const LibraryTables& extracted,
                                              const LibraryTables& kit);

// A cell's kit median is the median magnitude of its delay and slew errors against the kit, taken
// together, as the specification's bound on extracted netlists reads it.
double kit_median(const KindFigures& delay, const KindFigures& slew, bool extracted);

struct NetlistReport {
    std::string text;
    std::vector<std::string> over_limit;     // a line for each cell that misses the limit or the release list
};

// the whole report; throws Error on any input it cannot read or match
NetlistReport netlist_report(const NetlistReportOptions& options);

// writes the report, then returns 1 when a cell's extracted kit median is over the limit, else 0
int run_netlist_report(const NetlistReportOptions& options);

}
