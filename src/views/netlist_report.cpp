#include "views/netlist_report.h"

#include "char/boolexpr.h"
#include "char/characterise.h"
#include "char/nldm.h"
#include "checks/energy_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "views/liberty_input.h"
#include "views/library.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>
#include <set>

namespace unripple {

namespace {

const std::array<const char*, 4> timing_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::array<const char*, 3> power_tables = {"rise_power", "fall_power", "power"};

bool is_delay(const std::string& table)
{
    return table == "cell_rise" || table == "cell_fall";
}

std::string percent_of(double fraction)
{
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f", 100 * fraction);
    return text;
}

std::string fixed(double value, int decimals)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string cells_text(const std::vector<std::string>& cells)
{
    std::string text;
    for (const std::string& cell : cells)
        text += (text.empty() ? "" : ", ") + cell;
    return text;
}

std::vector<double> joined_numbers(const LibAttr& attr)
{
    std::string text;
    for (const std::string& value : attr.values)
        text += (text.empty() ? "" : ", ") + value;
    return parse_number_list(text);
}

std::string optional_value(const LibGroup& group, const std::string& name)
{
    return group.has(name) ? group.value(name) : "";
}

// two when conditions agree when they hold in the same input states; no condition agrees only with none
bool same_condition(const std::string& first, const std::string& second, const std::vector<std::string>& inputs,
                    const std::string& cell)
{
    if (first.empty() || second.empty())
        return first.empty() && second.empty();
    if (inputs.size() > 16)
        throw Error(cell + " has too many inputs to compare when conditions");
    for (unsigned long state = 0; state < (1ul << inputs.size()); ++state) {
        std::map<std::string, int> values;
        for (size_t k = 0; k < inputs.size(); ++k)
            values[inputs[k]] = int((state >> k) & 1);
        try {
            if (eval_bool(first, values) != eval_bool(second, values))
                return false;
        } catch (const Error& error) {
            throw Error(cell + ": when \"" + first + "\" or \"" + second + "\": " + error.what());
        }
    }
    return true;
}

const LibertyTable& table_of(const std::map<std::string, LibertyTable>& tables, const std::string& name,
                             const std::string& origin, const std::string& where)
{
    auto found = tables.find(name);
    if (found == tables.end())
        throw Error(origin + ": " + where + " has no " + name + " table");
    return found->second;
}

void check_same_scale(double first, double second, const std::string& what, const std::string& origin,
                      const std::string& reference)
{
    if (std::fabs(first - second) > 1e-9 * std::max(std::fabs(first), std::fabs(second)))
        throw Error(origin + " has another " + what + " than " + reference);
}

std::string point_text(const LibertyTable& table, size_t i, size_t j)
{
    std::string text = "(" + format_number(table.index_1[i]);
    if (!table.index_2.empty())
        text += ", " + format_number(table.index_2[j]);
    return text + ")";
}

}

const TimingArc* find_arc(const CellTables& cell, const TimingArc& arc, const std::vector<std::string>& inputs)
{
    for (const TimingArc& other : cell.timing)
        if (other.output == arc.output && other.related == arc.related && other.sense == arc.sense &&
            same_condition(other.when, arc.when, inputs, cell.name))
            return &other;
    return nullptr;
}

const PowerGroup* find_group(const CellTables& cell, const PowerGroup& group, const std::vector<std::string>& inputs)
{
    for (const PowerGroup& other : cell.power)
        if (other.pin == group.pin && other.related == group.related &&
            same_condition(other.when, group.when, inputs, cell.name))
            return &other;
    return nullptr;
}

std::optional<size_t> index_of(const std::vector<double>& index, double x)
{
    for (size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - x) <= 1e-9 * std::max(std::fabs(x), std::fabs(index[i])))
            return i;
    return std::nullopt;
}

Spread spread_of(const std::vector<Figure>& figures)
{
    if (figures.empty())
        throw Error("no entries to take a median and a worst of");
    std::vector<double> sorted;
    for (const Figure& figure : figures)
        sorted.push_back(figure.value);
    std::sort(sorted.begin(), sorted.end());
    size_t middle = sorted.size() / 2;

    Spread spread;
    spread.count = figures.size();
    spread.median = sorted.size() % 2 ? sorted[middle] : (sorted[middle - 1] + sorted[middle]) / 2;
    for (double& value : sorted)
        value = std::fabs(value);
    std::sort(sorted.begin(), sorted.end());
    spread.median_magnitude = sorted.size() % 2 ? sorted[middle] : (sorted[middle - 1] + sorted[middle]) / 2;
    const Figure* worst = &figures.front();
    for (const Figure& figure : figures)
        if (std::fabs(figure.value) > std::fabs(worst->value) ||
            (std::fabs(figure.value) == std::fabs(worst->value) && figure.value > worst->value))
            worst = &figure;
    spread.worst = worst->value;
    spread.worst_at = worst->where;
    return spread;
}

LibertyTable read_table(const LibGroup& group, const std::string& where)
{
    const LibAttr* index_1 = group.find("index_1");
    const LibAttr* index_2 = group.find("index_2");
    const LibAttr* values = group.find("values");
    if (!index_1 || !values)
        throw Error(where + " at line " + std::to_string(group.line) + " lacks index_1 or values");

    LibertyTable table;
    try {
        table.index_1 = joined_numbers(*index_1);
        if (index_2) {
            Table2 checked{table.index_1, joined_numbers(*index_2), {}};
            for (const std::string& row : values->values)
                checked.values.push_back(parse_number_list(row));
            check_table(checked);
            table.index_2 = checked.index_2;
            table.values = checked.values;
        } else {
            Table1 checked{table.index_1, joined_numbers(*values)};
            check_table(checked);
            for (double value : checked.values)
                table.values.push_back({value});
        }
    } catch (const Error& error) {
        throw Error(where + " at line " + std::to_string(group.line) + ": " + error.what());
    }
    return table;
}

double table_value(const LibertyTable& table, double x1, double x2, bool& interpolated)
{
    std::optional<size_t> i = index_of(table.index_1, x1);
    if (table.index_2.empty()) {
        if (i)
            return table.values[*i][0];
        interpolated = true;
        Table1 line{table.index_1, {}};
        for (const std::vector<double>& row : table.values)
            line.values.push_back(row[0]);
        return line.lookup(x1);
    }
    std::optional<size_t> j = index_of(table.index_2, x2);
    if (i && j)
        return table.values[*i][*j];
    interpolated = true;
    return Table2{table.index_1, table.index_2, table.values}.lookup(x1, x2);
}

std::string TimingArc::name() const
{
    return related + " to " + output + " " + sense + (when.empty() ? "" : " when " + when);
}

std::string PowerGroup::name() const
{
    return pin + (related.empty() ? "" : " from " + related) + (when.empty() ? "" : " when " + when);
}

LibraryTables read_library_tables(const LibGroup& library, const std::string& origin,
                                  const std::vector<std::string>& cells)
{
    LibraryTables tables;
    tables.origin = origin;
    try {
        LibertyHeader header;
        header.time_unit = library.value("time_unit");
        header.voltage_unit = library.value("voltage_unit");
        const LibAttr* load_unit = library.find("capacitive_load_unit");
        std::vector<double> load_value;
        if (!load_unit || load_unit->values.size() != 2 ||
            (load_value = parse_number_list(load_unit->values[0])).size() != 1)
            throw Error("no capacitive_load_unit of one number and a unit");
        header.capacitive_load_value = load_value[0];
        header.capacitive_load_unit = load_unit->values[1];
        tables.time_scale = header.time_scale();
        tables.voltage_scale = header.voltage_scale();
        tables.capacitance_scale = header.capacitance_scale();
        tables.nominal_voltage = library.number("nom_voltage");
    } catch (const Error& error) {
        throw Error(origin + ": " + error.what());
    }

    for (const LibGroup* cell : library.children("cell")) {
        if (cell->args.empty())
            throw Error(origin + ": line " + std::to_string(cell->line) + ": a cell group without a name");
        const std::string& name = cell->args.front();
        if (!cells.empty() && std::find(cells.begin(), cells.end(), name) == cells.end())
            continue;
        if (tables.cells.count(name))
            throw Error(origin + " has cell " + name + " twice");
        check_liberty_cell(library, *cell, origin);
        CellTables& entry = tables.cells[name];
        entry.name = name;

        try {
            for (const LibGroup* pin : cell->children("pin"))
                if (optional_value(*pin, "direction") == "input")
                    entry.inputs.push_back(pin->args.at(0));

            for (const LibGroup* pin : cell->children("pin")) {
                const std::string& pin_name = pin->args.at(0);
                for (const LibGroup* timing : pin->children("timing")) {
                    TimingArc arc{pin_name, timing->value("related_pin"), optional_value(*timing, "timing_sense"),
                                  optional_value(*timing, "when"), {}};
                    std::string type = optional_value(*timing, "timing_type");
                    if (!type.empty() && type != "combinational")
                        throw Error(arc.name() + " at line " + std::to_string(timing->line) + " has timing_type " +
                                    type + ", which is not compared");
                    if (find_arc(entry, arc, entry.inputs))
                        throw Error(arc.name() + " is given twice, again at line " + std::to_string(timing->line));
                    for (const char* table : timing_tables)
                        for (const LibGroup* group : timing->children(table))
                            arc.tables[table] = read_table(*group, arc.name() + " " + table);
                    entry.timing.push_back(arc);
                }
                for (const LibGroup* power : pin->children("internal_power")) {
                    PowerGroup group{pin_name, optional_value(*power, "related_pin"), optional_value(*power, "when"),
                                     {}};
                    if (find_group(entry, group, entry.inputs))
                        throw Error("internal_power of " + group.name() + " is given twice, again at line " +
                                    std::to_string(power->line));
                    for (const char* table : power_tables)
                        for (const LibGroup* child : power->children(table))
                            group.tables[table] = read_table(*child, "internal_power of " + group.name() + " " + table);
                    entry.power.push_back(group);
                }
            }
        } catch (const Error& error) {
            throw Error(origin + ": cell " + name + ": " + error.what());
        }
    }
    for (const std::string& name : cells)
        if (!tables.cells.count(name))
            throw Error(origin + " has no cell " + name);
    return tables;
}

namespace {

void compare_timing(const CellTables& ours, const CellTables& other, const CellTables& reference,
                    const LibraryTables& plain, const LibraryTables& extracted, const LibraryTables& kit,
                    CellComparison& comparison)
{
    const std::string& name = ours.name;
    const std::vector<std::string>& inputs = ours.inputs;
    for (const TimingArc& arc : other.timing)
        if (!find_arc(ours, arc, inputs))
            throw Error(name + " " + arc.name() + " is in " + extracted.origin + " but not in " + plain.origin);
    if (ours.timing.empty())
        throw Error(plain.origin + ": cell " + name + " has no timing group");
    for (const TimingArc& arc : ours.timing) {
        const TimingArc* twin = find_arc(other, arc, inputs);
        if (!twin)
            throw Error(name + " " + arc.name() + " is in " + plain.origin + " but not in " + extracted.origin);

        std::vector<const TimingArc*> same_sense;
        for (const TimingArc& candidate : reference.timing)
            if (candidate.output == arc.output && candidate.related == arc.related &&
                candidate.sense == arc.sense)
                same_sense.push_back(&candidate);
        if (same_sense.empty())
            throw Error(kit.origin + ": cell " + name + " has no timing group of " + arc.related + " to " +
                        arc.output + " " + arc.sense);

        std::vector<const TimingArc*> kit_set = same_sense;
        bool against_kit = true;
        if (!arc.when.empty()) {
            const TimingArc* same_state = nullptr;
            for (const TimingArc* candidate : same_sense)
                if (!candidate->when.empty() && same_condition(candidate->when, arc.when, inputs, name))
                    same_state = candidate;
            TimingArc unconditional = arc;
            unconditional.when.clear();
            if (same_state)
                kit_set = {same_state};
            else if (find_arc(ours, unconditional, inputs))
                against_kit = false;
        }
        if (!against_kit)
            comparison.not_against_kit.push_back(arc.name());

        for (const char* table_name : timing_tables) {
            const LibertyTable& mine = table_of(arc.tables, table_name, plain.origin, name + " " + arc.name());
            const LibertyTable& theirs = table_of(twin->tables, table_name, extracted.origin, name + " " + arc.name());
            std::vector<const LibertyTable*> kit_tables;
            for (const TimingArc* kit_arc : kit_set)
                kit_tables.push_back(&table_of(kit_arc->tables, table_name, kit.origin, name + " " + kit_arc->name()));
            const LibertyTable& points = *kit_tables.front();

            KindFigures& kind = is_delay(table_name) ? comparison.delay : comparison.slew;
            comparison.by_table.push_back({arc.name() + " " + table_name, {}});
            KindFigures& detail = comparison.by_table.back().second;
            size_t columns = std::max<size_t>(1, points.index_2.size());
            for (size_t i = 0; i < points.index_1.size(); ++i)
                for (size_t j = 0; j < columns; ++j) {
                    double x1 = points.index_1[i];
                    double x2 = points.index_2.empty() ? 0 : points.index_2[j];
                    std::string where = name + " " + arc.name() + " " + table_name + " at " + point_text(points, i, j);
                    bool interpolated = false;
                    double plain_value = table_value(mine, x1, x2, interpolated);
                    comparison.timing_interpolated += interpolated;
                    interpolated = false;
                    double extracted_value = table_value(theirs, x1, x2, interpolated);
                    comparison.timing_interpolated += interpolated;
                    if (plain_value == 0)
                        throw Error(plain.origin + ": " + where + " is zero");
                    Figure between{extracted_value / plain_value - 1, where};
                    kind.extracted_plain.push_back(between);
                    detail.extracted_plain.push_back(between);
                    if (!against_kit)
                        continue;

                    double kit_value = 0;
                    for (size_t k = 0; k < kit_tables.size(); ++k) {
                        interpolated = false;
                        double value = table_value(*kit_tables[k], x1, x2, interpolated);
                        comparison.timing_interpolated += interpolated;
                        kit_value = k == 0 ? value : std::max(kit_value, value);
                    }
                    if (kit_value == 0)
                        throw Error(kit.origin + ": " + where + " is zero");
                    Figure plain_error{(plain_value - kit_value) / std::fabs(kit_value), where};
                    Figure extracted_error{(extracted_value - kit_value) / std::fabs(kit_value), where};
                    kind.plain_kit.push_back(plain_error);
                    kind.extracted_kit.push_back(extracted_error);
                    detail.plain_kit.push_back(plain_error);
                    detail.extracted_kit.push_back(extracted_error);
                }
        }
    }
}

void compare_energy(const CellTables& ours, const CellTables& other, const LibraryTables& plain,
                    const LibraryTables& extracted, CellComparison& comparison)
{
    const std::string& name = ours.name;
    const std::vector<std::string>& inputs = ours.inputs;
    double energy_scale = plain.capacitance_scale * plain.voltage_scale * plain.voltage_scale;
    for (const PowerGroup& group : other.power)
        if (!find_group(ours, group, inputs))
            throw Error(name + " internal_power of " + group.name() + " is in " + extracted.origin +
                        " but not in " + plain.origin);
    if (ours.power.empty())
        throw Error(plain.origin + ": cell " + name + " has no internal_power group");
    for (const PowerGroup& group : ours.power) {
        const PowerGroup* twin = find_group(other, group, inputs);
        if (!twin)
            throw Error(name + " internal_power of " + group.name() + " is in " + plain.origin + " but not in " +
                        extracted.origin);
        if (group.tables.empty())
            throw Error(plain.origin + ": " + name + " internal_power of " + group.name() + " has no table");
        for (const auto& [table_name, theirs] : twin->tables)
            if (!group.tables.count(table_name))
                throw Error(plain.origin + ": " + name + " internal_power of " + group.name() + " has no " +
                            table_name + " table");
        for (const auto& [table_name, mine] : group.tables) {
            const LibertyTable& theirs =
                table_of(twin->tables, table_name, extracted.origin, name + " internal_power of " + group.name());
            size_t columns = std::max<size_t>(1, mine.index_2.size());
            for (size_t i = 0; i < mine.index_1.size(); ++i)
                for (size_t j = 0; j < columns; ++j) {
                    double plain_value = mine.values[i][j];
                    std::string where = name + " internal_power of " + group.name() + " " + table_name + " at " +
                                        point_text(mine, i, j);
                    bool interpolated = false;
                    double extracted_value = table_value(theirs, mine.index_1[i],
                                                         mine.index_2.empty() ? 0 : mine.index_2[j], interpolated);
                    comparison.energy_interpolated += interpolated;
                    if (plain_value == 0 && extracted_value == 0) {
                        ++comparison.energy_both_zero;
                        continue;
                    }
                    if (plain_value == 0)
                        throw Error(plain.origin + ": " + where + " is zero where " + extracted.origin + " has " +
                                    format_number(extracted_value));
                    Figure ratio{extracted_value / plain_value - 1, where};
                    comparison.energy.push_back(ratio);
                    if (std::fabs(plain_value) * energy_scale >= energy_floor_joules)
                        comparison.energy_above_floor.push_back(ratio);
                    double difference = (extracted_value - plain_value) * energy_scale;
                    if (std::fabs(difference) > std::fabs(comparison.energy_largest_difference))
                        comparison.energy_largest_difference = difference;
                }
        }
    }
}

}

std::vector<CellComparison> compare_libraries(const LibraryTables& plain, const LibraryTables& extracted,
                                              const LibraryTables& kit)
{
    for (const LibraryTables* library : {&extracted, &kit}) {
        check_same_scale(library->time_scale, plain.time_scale, "time unit", library->origin, plain.origin);
        check_same_scale(library->capacitance_scale, plain.capacitance_scale, "capacitive load unit",
                         library->origin, plain.origin);
        check_same_scale(library->voltage_scale, plain.voltage_scale, "voltage unit", library->origin, plain.origin);
    }
    std::vector<std::string> extracted_only;
    for (const auto& [name, cell] : extracted.cells)
        if (!plain.cells.count(name))
            extracted_only.push_back(name);
    if (!extracted_only.empty())
        throw Error((extracted_only.size() == 1 ? "cell " : "cells ") + cells_text(extracted_only) +
                    (extracted_only.size() == 1 ? " is" : " are") + " in " + extracted.origin + " but not in " +
                    plain.origin);

    std::vector<CellComparison> comparisons;
    for (const auto& [name, ours] : plain.cells) {
        auto extracted_cell = extracted.cells.find(name);
        if (extracted_cell == extracted.cells.end())
            throw Error("cell " + name + " is in " + plain.origin + " but not in " + extracted.origin);
        auto kit_cell = kit.cells.find(name);
        if (kit_cell == kit.cells.end())
            throw Error("cell " + name + " is not in the kit's " + kit.origin);
        CellComparison comparison;
        comparison.cell = name;

        compare_timing(ours, extracted_cell->second, kit_cell->second, plain, extracted, kit, comparison);
        compare_energy(ours, extracted_cell->second, plain, extracted, comparison);
        comparisons.push_back(std::move(comparison));
    }
    return comparisons;
}

namespace {

struct CompactMeans {
    bool found = false;
    size_t states = 0;
    double c_cir = 0, c_well = 0;
    std::string miss;                  // the step test's reason when it failed
};

CompactMeans compact_means(const NetlistReportOptions& options, const std::string& kind, const std::string& cell)
{
    std::string path = database_path(options.build, options.corner, kind, cell);
    if (!file_exists(path))
        throw Error(cell + " has no " + kind + " database at " + path);
    CompactMeans means;
    means.found = true;
    try {
        nlohmann::json db = nlohmann::json::parse(read_file(path));
        if (!db.contains("compact"))
            throw Error("no compact parameters");
        const nlohmann::json& compact = db.at("compact");
        for (const nlohmann::json& state : compact.at("states")) {
            means.c_cir += state.at("c_cir").get<double>();
            means.c_well += state.at("c_well").get<double>();
            ++means.states;
        }
        if (means.states == 0)
            throw Error("no state in its compact parameters");
        means.c_cir /= double(means.states);
        means.c_well /= double(means.states);
        if (!compact.at("ok").get<bool>())
            means.miss = compact.at("reason").get<std::string>();
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": " + error.what());
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    return means;
}

double median_of(const std::vector<double>& values)
{
    std::vector<Figure> figures;
    for (double value : values)
        figures.push_back({value, ""});
    return spread_of(figures).median;
}

// along the load axis at the smallest transition, in library energy units per library load unit
std::vector<double> load_slopes(const LibraryTables& library, const std::vector<std::string>& cells,
                                const std::string& table_name)
{
    std::vector<double> slopes;
    for (const std::string& cell : cells)
        for (const PowerGroup& group : library.cells.at(cell).power) {
            auto found = group.tables.find(table_name);
            if (found == group.tables.end() || found->second.index_2.size() < 2)
                continue;
            const LibertyTable& table = found->second;
            slopes.push_back((table.values[0].back() - table.values[0].front()) /
                             (table.index_2.back() - table.index_2.front()));
        }
    return slopes;
}

std::string kit_energy_sentence(const LibraryTables& plain, const LibraryTables& kit,
                                const std::vector<std::string>& cells)
{
    std::vector<double> kit_rise = load_slopes(kit, cells, "rise_power");
    std::vector<double> kit_fall = load_slopes(kit, cells, "fall_power");
    std::vector<double> our_rise = load_slopes(plain, cells, "rise_power");
    std::vector<double> our_fall = load_slopes(plain, cells, "fall_power");
    if (kit_rise.empty() || kit_fall.empty() || our_rise.empty() || our_fall.empty())
        return "The kit's internal_power is not compared, because the kit or the plain library has no output "
               "internal_power table of these cells with a load axis.";
    // energy per load in library units is volts squared times the voltage scale squared
    double squared = plain.voltage_scale * plain.voltage_scale;
    double half = 0.5 * std::pow(kit.nominal_voltage * kit.voltage_scale, 2);
    return "The kit's internal_power is not compared, because along the load axis at the smallest transition its "
           "rise_power changes by a median " + fixed(median_of(kit_rise) * squared, 3) +
           " pJ/pF and its fall_power by " + fixed(median_of(kit_fall) * squared, 3) +
           " pJ/pF, near plus and minus half of V squared (" + fixed(half, 3) +
           " pJ/pF), while the plain library's tables change by " + fixed(median_of(our_rise) * squared, 3) + " and " +
           fixed(median_of(our_fall) * squared, 3) +
           " pJ/pF, so each of the kit's edges holds half of the load's switching energy, which ours leave out, "
           "and the kit has one group per related pin where ours have one per side-input state.";
}

void spread_cells(std::string& text, const std::vector<Figure>& figures, bool present)
{
    if (!present || figures.empty()) {
        text += " | |";
        return;
    }
    Spread spread = spread_of(figures);
    text += " " + percent_of(spread.median) + " | " + percent_of(spread.worst) + " |";
}

std::string interpolation_sentence(const std::vector<CellComparison>& comparisons, int CellComparison::*count,
                                   const std::string& which)
{
    int total = 0;
    std::string cells;
    for (const CellComparison& comparison : comparisons) {
        total += comparison.*count;
        if (comparison.*count)
            cells += std::string(cells.empty() ? "" : ", ") + comparison.cell + " " + std::to_string(comparison.*count);
    }
    if (total == 0)
        return "\nEvery " + which + "value was read from an entry of its own table, and none was interpolated.\n";
    return "\n" + std::to_string(total) + " " + which +
           "values lay off the index points of their own table and were interpolated bilinearly (" + cells + ").\n";
}

// the worst entry's group, table and index point, without the cell's name
std::string worst_place(const std::vector<Figure>& figures, const std::string& cell)
{
    if (figures.empty())
        return "";
    std::string where = spread_of(figures).worst_at;
    return where.compare(0, cell.size() + 1, cell + " ") == 0 ? where.substr(cell.size() + 1) : where;
}

void append(std::vector<Figure>& into, const std::vector<Figure>& from)
{
    into.insert(into.end(), from.begin(), from.end());
}

// the netlist kind that lib names a library by, empty for a name that lib does not give
std::string named_kind(const LibGroup& library, const std::string& corner)
{
    std::vector<const LibGroup*> cells = library.children("cell");
    if (library.args.empty() || cells.empty() || cells.front()->args.empty())
        return "";
    const std::string& cell = cells.front()->args.front();
    size_t split = cell.find("__");
    if (split == std::string::npos)
        return "";
    for (const char* kind : {"plain", "extracted"})
        if (library.args.front() == library_name(cell.substr(0, split), corner, kind))
            return kind;
    return "";
}

// Swapped arguments would otherwise fail as a cell-set mismatch, because the extracted release
// leaves cells out.
void check_kinds(const LibGroup& plain, const LibGroup& extracted, const NetlistReportOptions& options)
{
    bool plain_swapped = named_kind(plain, options.corner) == "extracted";
    bool extracted_swapped = named_kind(extracted, options.corner) == "plain";
    if (plain_swapped && extracted_swapped)
        throw Error("--plain " + options.plain + " is the library of extracted netlists (" + plain.args.front() +
                    ") and --extracted " + options.extracted + " that of plain netlists (" +
                    extracted.args.front() + "), so the two are given the other way round");
    if (plain_swapped)
        throw Error("--plain " + options.plain + " is a library of extracted netlists (" + plain.args.front() + ")");
    if (extracted_swapped)
        throw Error("--extracted " + options.extracted + " is a library of plain netlists (" +
                    extracted.args.front() + ")");
}

}

NetlistReport netlist_report(const NetlistReportOptions& options)
{
    NetlistReport report;
    LibGroup plain_library = parse_liberty_file(options.plain);
    LibGroup extracted_library = parse_liberty_file(options.extracted);
    check_kinds(plain_library, extracted_library, options);
    LibraryTables plain = read_library_tables(plain_library, options.plain);
    LibraryTables extracted = read_library_tables(extracted_library, options.extracted);
    if (plain.cells.empty())
        throw Error(options.plain + " has no cell");
    std::set<std::string> release;
    if (!options.release.empty())
        for (const std::string& cell : read_cell_list(options.release))
            release.insert(cell);

    // a release of extracted netlists may leave out cells that miss the limit
    std::vector<std::string> plain_only;
    for (auto cell = plain.cells.begin(); cell != plain.cells.end();) {
        if (extracted.cells.count(cell->first)) {
            ++cell;
            continue;
        }
        if (release.empty() || release.count(cell->first))
            throw Error("cell " + cell->first + " is in " + options.plain + " but not in " + options.extracted +
                        (release.empty() ? "" : ", and " + options.release + " lists it"));
        plain_only.push_back(cell->first);
        cell = plain.cells.erase(cell);
    }
    if (plain.cells.empty())
        throw Error(options.extracted + " holds no cell of " + options.plain);
    for (const std::string& cell : release)
        if (!extracted.cells.count(cell))
            throw Error(options.release + " lists " + cell + ", which " + options.extracted + " does not hold");
    std::vector<std::string> cells;
    for (const auto& [name, cell] : plain.cells)
        cells.push_back(name);

    std::string kit_path = options.kit_liberty;
    if (kit_path.empty()) {
        Kit kit = kit_for_cell(cells.front());
        check_corner_in_kit(kit, options.corner);
        kit_path = kit.liberty(options.corner);
    }
    std::set<std::string> wanted(cells.begin(), cells.end());
    LibraryTables kit = read_library_tables(parse_liberty_file_cells(kit_path, wanted), kit_path);
    std::vector<CellComparison> comparisons = compare_libraries(plain, extracted, kit);

    // A release built from a sample takes the other cells from committed files, whose databases
    // are not in the build, and the two kinds can have different samples. Such a cell's C_cir row
    // names the missing kinds.
    std::map<std::string, std::pair<CompactMeans, CompactMeans>> compact;
    for (const std::string& cell : cells) {
        bool plain_found = file_exists(database_path(options.build, options.corner, "plain", cell));
        bool extracted_found = file_exists(database_path(options.build, options.corner, "extracted", cell));
        if (plain_found && extracted_found)
            compact[cell] = {compact_means(options, "plain", cell), compact_means(options, "extracted", cell)};
        else {
            compact[cell].first.found = plain_found;
            compact[cell].second.found = extracted_found;
        }
    }

    std::string commit = options.commit.empty() ? source_commit() : options.commit;
    std::string text = "# Plain against extracted netlists at " + options.corner + "\n\nMade by `" + options.command +
                       "` at commit " + commit + ".\n\n";
    text += "The plain library is " + options.plain + " and the extracted one " + options.extracted +
            ". Both are compared with the kit's own Liberty of the corner, " + kit_path +
            ", at the kit's index points, where each of ours is read at the same point of its own table. "
            "The error against the kit is (ours - kit) / |kit| and the error between the netlist kinds is "
            "extracted / plain - 1, both in percent. For each group of figures the median and the worst, the "
            "entry of largest magnitude with its sign, are given.\n\n"
            "Delay is cell_rise and cell_fall, slew is rise_transition and fall_transition. A timing group "
            "without a when condition holds the slowest side state, so the kit's figure for it is the largest of "
            "the kit's groups of the same related pin and sense at each entry. A group with a when condition "
            "is compared with the kit's group of the same condition. Where the kit has none, it is compared "
            "like an unconditional group when the library has no unconditional group of that pin and sense, "
            "and only between the netlist kinds otherwise.\n\n";

    // delay and slew per cell
    text += "## Delay and slew\n\n"
            "| cell | figure | entries against the kit | plain against kit, median (%) "
            "| plain against kit, median magnitude (%) | plain against kit, worst (%) "
            "| extracted against kit, median (%) | extracted against kit, median magnitude (%) "
            "| extracted against kit, worst (%) | entries between kinds | extracted against plain, median (%) "
            "| extracted against plain, worst (%) |\n"
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    KindFigures all_delay, all_slew;
    auto against_kit = [](const std::vector<Figure>& figures) {
        if (figures.empty())
            return std::string(" | | |");
        Spread spread = spread_of(figures);
        return " " + percent_of(spread.median) + " | " + fixed(100 * spread.median_magnitude, 2) + " | " +
               percent_of(spread.worst) + " |";
    };
    auto kind_row = [&](const std::string& cell, const std::string& figure, const KindFigures& kind) {
        std::string row = "| " + cell + " | " + figure + " | " + std::to_string(kind.plain_kit.size()) + " |" +
                          against_kit(kind.plain_kit) + against_kit(kind.extracted_kit) + " " +
                          std::to_string(kind.extracted_plain.size()) + " |";
        spread_cells(row, kind.extracted_plain, true);
        return row + "\n";
    };
    auto place_row = [&](const std::string& cell, const std::string& figure, const KindFigures& kind) {
        return "| " + cell + " | " + figure + " | " + worst_place(kind.plain_kit, cell) + " | " +
               worst_place(kind.extracted_kit, cell) + " | " + worst_place(kind.extracted_plain, cell) + " |\n";
    };
    std::string places = "\nThe worst entries lie at these groups, tables and index points (transition, load).\n\n"
                         "| cell | figure | plain against kit | extracted against kit | extracted against plain |\n"
                         "| --- | --- | --- | --- | --- |\n";
    for (const CellComparison& comparison : comparisons) {
        text += kind_row(comparison.cell, "delay", comparison.delay);
        text += kind_row(comparison.cell, "slew", comparison.slew);
        places += place_row(comparison.cell, "delay", comparison.delay);
        places += place_row(comparison.cell, "slew", comparison.slew);
        for (auto [all, kind] : {std::pair{&all_delay, &comparison.delay}, std::pair{&all_slew, &comparison.slew}}) {
            append(all->plain_kit, kind->plain_kit);
            append(all->extracted_kit, kind->extracted_kit);
            append(all->extracted_plain, kind->extracted_plain);
        }
    }
    text += kind_row("every cell", "delay", all_delay);
    text += kind_row("every cell", "slew", all_slew);
    text += places;

    // the kit median of each cell, gated on extracted netlists
    text += "\n## Kit median per cell\n\nThe kit median of a cell is the median magnitude of its delay and slew "
            "errors against the kit, taken together.";
    if (options.kit_limit_pct > 0)
        text += " A cell whose extracted kit median is above " + format_number(options.kit_limit_pct) +
                " percent, the specification's bound for extracted netlists, fails this report and must be left "
                "out of the extracted library.";
    if (!release.empty())
        text += " Only the cells of " + options.release + " make up the extracted release.";
    text += "\n\n| cell | entries | plain against kit (%) | extracted against kit (%) |\n| --- | --- | --- | --- |\n";
    std::string left_out_text;
    for (const CellComparison& comparison : comparisons) {
        double plain_median = kit_median(comparison.delay, comparison.slew, false);
        double extracted_median = kit_median(comparison.delay, comparison.slew, true);
        std::string figure = fixed(100 * extracted_median, 2);
        text += "| " + comparison.cell + " | " +
                std::to_string(comparison.delay.extracted_kit.size() + comparison.slew.extracted_kit.size()) + " | " +
                fixed(100 * plain_median, 2) + " | " + figure + " |\n";
        bool over = options.kit_limit_pct > 0 && 100 * extracted_median > options.kit_limit_pct;
        bool released = release.empty() || release.count(comparison.cell);
        if (over && released)
            report.over_limit.push_back(comparison.cell + ": extracted kit median " + figure +
                                        " percent, above the limit of " + format_number(options.kit_limit_pct));
        else if (over)
            left_out_text += "- " + comparison.cell + ", " + figure + " percent\n";
        else if (!released)
            report.over_limit.push_back(comparison.cell + ": extracted kit median " + figure +
                                        " percent is within the limit, but " + options.release + " leaves it out");
    }
    text += "| every cell | " + std::to_string(all_delay.extracted_kit.size() + all_slew.extracted_kit.size()) + " | " +
            fixed(100 * kit_median(all_delay, all_slew, false), 2) + " | " +
            fixed(100 * kit_median(all_delay, all_slew, true), 2) + " |\n";
    if (!left_out_text.empty())
        text += "\nThese cells are above the limit and are left out of the extracted release:\n\n" + left_out_text;
    if (!plain_only.empty()) {
        text += "\nThese cells are in the plain library only, and are left out of the extracted release:\n\n";
        for (const std::string& cell : plain_only)
            text += "- " + cell + "\n";
    }

    std::vector<std::string> left_out;
    for (const CellComparison& comparison : comparisons)
        for (const std::string& arc : comparison.not_against_kit)
            left_out.push_back(comparison.cell + " " + arc);
    text += interpolation_sentence(comparisons, &CellComparison::timing_interpolated, "");
    if (!left_out.empty()) {
        text += "\nThese state groups are compared between the netlist kinds only, because the kit has no group of "
                "their condition:\n\n";
        for (const std::string& arc : left_out)
            text += "- " + arc + "\n";
    }

    // every timing table
    text += "\n## Timing tables\n\n"
            "| cell | group and table | entries | plain against kit, median (%) | plain against kit, worst (%) "
            "| extracted against kit, median (%) | extracted against kit, worst (%) "
            "| extracted against plain, median (%) | extracted against plain, worst (%) |\n"
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const CellComparison& comparison : comparisons)
        for (const auto& [table, figures] : comparison.by_table) {
            std::string row = "| " + comparison.cell + " | " + table + " | " +
                              std::to_string(figures.extracted_plain.size()) + " |";
            bool against_kit = !figures.plain_kit.empty();
            spread_cells(row, figures.plain_kit, against_kit);
            spread_cells(row, figures.extracted_kit, against_kit);
            spread_cells(row, figures.extracted_plain, true);
            text += row + "\n";
        }

    // energy
    text += "\n## Energy\n\nEvery internal_power entry of the plain library is compared with the extracted "
            "library's value at the same index point. Entries that are zero in both, as the split of a two-output "
            "event leaves some, are counted apart. Because the ratio of two small energies can be large, the worst "
            "ratio is also given over the entries whose plain energy is " +
            format_number(energy_floor_joules * 1e15) + " fJ or more in magnitude, beside the largest difference. " +
            kit_energy_sentence(plain, kit, cells) +
            "\n\n| cell | entries | zero in both | extracted against plain, median (%) "
            "| extracted against plain, worst (%) | worst at " +
            format_number(energy_floor_joules * 1e15) +
            " fJ or more (%) | largest difference (fJ) |\n| --- | --- | --- | --- | --- | --- | --- |\n";
    CellComparison all;
    auto energy_row = [&](const std::string& cell, const CellComparison& comparison) {
        std::string row = "| " + cell + " | " + std::to_string(comparison.energy.size()) + " | " +
                          std::to_string(comparison.energy_both_zero) + " |";
        spread_cells(row, comparison.energy, true);
        row += comparison.energy_above_floor.empty() ? " |"
                                                     : " " + percent_of(spread_of(comparison.energy_above_floor).worst) + " |";
        return row + " " + fixed(comparison.energy_largest_difference * 1e15, 3) + " |\n";
    };
    for (const CellComparison& comparison : comparisons) {
        text += energy_row(comparison.cell, comparison);
        append(all.energy, comparison.energy);
        append(all.energy_above_floor, comparison.energy_above_floor);
        all.energy_both_zero += comparison.energy_both_zero;
        if (std::fabs(comparison.energy_largest_difference) > std::fabs(all.energy_largest_difference))
            all.energy_largest_difference = comparison.energy_largest_difference;
    }
    text += energy_row("every cell", all);
    text += "\nThe worst ratio lies at " + spread_of(all.energy).worst_at + ".\n";
    text += interpolation_sentence(comparisons, &CellComparison::energy_interpolated, "extracted ");

    // compact parameters
    text += "\n## C_cir\n\nC_cir and C_well are the means over every state of each cell's compact parameters in "
            "the databases of " +
            options.build + "/char/" + options.corner +
            ", one per netlist kind.\n\n"
            "| cell | states | plain C_cir (fF) | extracted C_cir (fF) | extracted against plain (%) "
            "| plain C_well (fF) | extracted C_well (fF) |\n| --- | --- | --- | --- | --- | --- | --- |\n";
    std::string misses;
    for (const std::string& cell : cells) {
        const auto& [ours, theirs] = compact.at(cell);
        if (!ours.found || !theirs.found) {
            std::string missing = !ours.found && !theirs.found ? "either kind" : !ours.found ? "plain netlists" : "extracted netlists";
            text += "| " + cell + " | no database of " + missing + " in " + options.build + " | | | | | |\n";
            continue;
        }
        if (ours.states != theirs.states)
            throw Error(cell + " has " + std::to_string(ours.states) + " plain and " + std::to_string(theirs.states) +
                        " extracted states in its compact parameters");
        if (!(ours.c_cir > 0))
            throw Error(cell + " has a plain C_cir of " + format_number(ours.c_cir) + " F");
        text += "| " + cell + " | " + std::to_string(ours.states) + " | " + fixed(ours.c_cir * 1e15, 4) + " | " +
                fixed(theirs.c_cir * 1e15, 4) + " | " + percent_of(theirs.c_cir / ours.c_cir - 1) + " | " +
                fixed(ours.c_well * 1e15, 4) + " | " + fixed(theirs.c_well * 1e15, 4) + " |\n";
        if (!ours.miss.empty())
            misses += "\nIn the plain database of " + cell + " " + ours.miss + ".\n";
        if (!theirs.miss.empty())
            misses += "\nIn the extracted database of " + cell + " " + theirs.miss + ".\n";
    }
    report.text = text + misses;
    return report;
}

double kit_median(const KindFigures& delay, const KindFigures& slew, bool extracted)
{
    std::vector<Figure> figures = extracted ? delay.extracted_kit : delay.plain_kit;
    append(figures, extracted ? slew.extracted_kit : slew.plain_kit);
    return spread_of(figures).median_magnitude;
}

int run_netlist_report(const NetlistReportOptions& options)
{
    if (options.output.empty())
        throw Error("report netlists needs an output file");
    NetlistReport report = netlist_report(options);
    write_atomic(options.output, report.text);
    for (const std::string& line : report.over_limit)
        std::cerr << "report: " << line << std::endl;
    return report.over_limit.empty() ? 0 : 1;
}

}
