#include "views/change_report.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>

namespace unripple {

namespace {

void keep_larger(Change& change, double difference, double before, const std::string& where)
{
    ++change.count;
    if (change.count == 1 || std::fabs(difference) > std::fabs(change.largest) ||
        (std::fabs(difference) == std::fabs(change.largest) && difference > change.largest)) {
        change.largest = difference;
        change.before = before;
        change.where = where;
    }
}

// every entry at an index point of both tables
void compare_tables(const LibertyTable& before, const LibertyTable& after, double scale, const std::string& where,
                    Change& change)
{
    if (before.index_2.empty() != after.index_2.empty())
        throw Error(where + " has one axis in one library and two in the other");
    size_t common = 0;
    for (size_t i = 0; i < after.index_1.size(); ++i) {
        std::optional<size_t> earlier_i = index_of(before.index_1, after.index_1[i]);
        if (!earlier_i)
            continue;
        size_t columns = after.index_2.empty() ? 1 : after.index_2.size();
        for (size_t j = 0; j < columns; ++j) {
            std::optional<size_t> earlier_j =
                after.index_2.empty() ? std::optional<size_t>(0) : index_of(before.index_2, after.index_2[j]);
            if (!earlier_j)
                continue;
            ++common;
            double old_value = before.values[*earlier_i][*earlier_j] * scale;
            double new_value = after.values[i][j] * scale;
            std::string point = "(" + format_number(after.index_1[i]) +
                                (after.index_2.empty() ? "" : ", " + format_number(after.index_2[j])) + ")";
            keep_larger(change, new_value - old_value, old_value, where + " at " + point);
        }
    }
    if (common == 0)
        throw Error(where + " has no index point in both libraries");
}

void check_same(double first, double second, const std::string& what, const LibraryTables& before,
                const LibraryTables& after)
{
    if (std::fabs(first - second) > 1e-9 * std::max(std::fabs(first), std::fabs(second)))
        throw Error(after.origin + " has another " + what + " than " + before.origin);
}

std::string figure(const Change& change, double unit, const char* unit_name)
{
    if (change.count == 0)
        return "none | |";
    char text[96];
    std::snprintf(text, sizeof text, "%+.3f %s", change.largest / unit, unit_name);
    std::string cell = text;
    if (change.before != 0) {
        std::snprintf(text, sizeof text, " (%+.2f percent)", 100 * change.largest / std::fabs(change.before));
        cell += text;
    }
    return cell + " | " + change.where + " |";
}

}

std::vector<CellChange> compare_versions(const LibraryTables& before, const LibraryTables& after)
{
    check_same(before.time_scale, after.time_scale, "time unit", before, after);
    check_same(before.capacitance_scale, after.capacitance_scale, "capacitive load unit", before, after);
    check_same(before.voltage_scale, after.voltage_scale, "voltage unit", before, after);
    double energy_scale = after.capacitance_scale * after.voltage_scale * after.voltage_scale;

    for (const LibraryTables* library : {&before, &after})
        if (library->cells.empty())
            throw Error(library->origin + " holds no cell, so there is nothing to compare");
    for (const auto& [name, cell] : before.cells)
        if (!after.cells.count(name))
            throw Error(name + " is in " + before.origin + " but not in " + after.origin);
    std::vector<CellChange> changes;
    for (const auto& [name, cell] : after.cells) {
        auto found = before.cells.find(name);
        if (found == before.cells.end())
            throw Error(name + " is in " + after.origin + " but not in " + before.origin);
        const CellTables& earlier = found->second;
        CellChange change;
        change.cell = name;

        for (const TimingArc& arc : cell.timing) {
            const TimingArc* old_arc = find_arc(earlier, arc, cell.inputs);
            if (!old_arc) {
                change.unmatched.push_back(arc.name() + " only in " + after.origin);
                continue;
            }
            for (const auto& [table, values] : arc.tables) {
                auto old_table = old_arc->tables.find(table);
                if (old_table == old_arc->tables.end()) {
                    change.unmatched.push_back(arc.name() + " " + table + " only in " + after.origin);
                    continue;
                }
                bool delay = table == "cell_rise" || table == "cell_fall";
                compare_tables(old_table->second, values, after.time_scale, arc.name() + " " + table,
                               delay ? change.delay : change.slew);
            }
        }
        for (const TimingArc& arc : earlier.timing)
            if (!find_arc(cell, arc, earlier.inputs))
                change.unmatched.push_back(arc.name() + " only in " + before.origin);

        for (const PowerGroup& group : cell.power) {
            const PowerGroup* old_group = find_group(earlier, group, cell.inputs);
            if (!old_group) {
                change.unmatched.push_back("internal_power of " + group.name() + " only in " + after.origin);
                continue;
            }
            for (const auto& [table, values] : group.tables) {
                auto old_table = old_group->tables.find(table);
                if (old_table == old_group->tables.end()) {
                    change.unmatched.push_back("internal_power of " + group.name() + " " + table + " only in " +
                                               after.origin);
                    continue;
                }
                compare_tables(old_table->second, values, energy_scale, group.name() + " " + table, change.energy);
            }
        }
        for (const PowerGroup& group : earlier.power)
            if (!find_group(cell, group, earlier.inputs))
                change.unmatched.push_back("internal_power of " + group.name() + " only in " + before.origin);
        changes.push_back(change);
    }

    // a timing library against a macro library shares no table
    if (std::none_of(changes.begin(), changes.end(), [](const CellChange& change) {
            return change.delay.count + change.slew.count + change.energy.count > 0;
        }))
        throw Error("no timing or internal_power table of " + after.origin + " has its like in " + before.origin +
                    ", so there is nothing to compare");
    return changes;
}

std::string change_report(const std::vector<CellChange>& changes, const ChangeReportOptions& options)
{
    std::string commit = options.commit.empty() ? source_commit() : options.commit;
    std::string text = "# " + (options.title.empty() ? std::string("Library change") : options.title) +
                       "\n\nMade by `" + options.command + "` at commit " + commit + ".\n\n" +
                       "Each entry of " + options.after + " is compared with " + options.before +
                       " at the index points that both tables hold, so no value is interpolated. A change is the "
                       "later value less the earlier one, and the percentage is of the earlier value.\n\n"
                       "| cell | figure | entries | largest change | where |\n| --- | --- | --- | --- | --- |\n";
    for (const CellChange& change : changes) {
        text += "| " + change.cell + " | delay | " + std::to_string(change.delay.count) + " | " +
                figure(change.delay, 1e-12, "ps") + "\n";
        text += "| " + change.cell + " | slew | " + std::to_string(change.slew.count) + " | " +
                figure(change.slew, 1e-12, "ps") + "\n";
        text += "| " + change.cell + " | energy | " + std::to_string(change.energy.count) + " | " +
                figure(change.energy, 1e-15, "fJ") + "\n";
    }
    for (const CellChange& change : changes)
        for (const std::string& line : change.unmatched)
            text += "\nNot compared in " + change.cell + ": " + line + ".\n";
    return text;
}

void run_change_report(const ChangeReportOptions& options)
{
    LibraryTables before = read_library_tables(parse_liberty_file(options.before), options.before);
    LibraryTables after = read_library_tables(parse_liberty_file(options.after), options.after);
    write_atomic(options.output, change_report(compare_versions(before, after), options));
}

}
