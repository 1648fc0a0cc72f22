#include "views/states_report.h"

#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <optional>

namespace unripple {

namespace {

double share(double spread, double slowest)
{
    return slowest > 0 ? spread / slowest : 0;
}

std::string arc_name(const TimingArc& arc)
{
    return arc.related + " to " + arc.output + (arc.sense.empty() ? "" : " " + arc.sense);
}

// every state of one arc in one table, at the first state's index points that all of them hold
void compare_states(const std::vector<const TimingArc*>& states, const std::string& name, double time_scale,
                    const std::string& arc, StateSpread& largest)
{
    std::vector<const LibertyTable*> tables;
    std::vector<const TimingArc*> holders;
    for (const TimingArc* state : states) {
        auto found = state->tables.find(name);
        if (found != state->tables.end()) {
            tables.push_back(&found->second);
            holders.push_back(state);
        }
    }
    if (tables.size() < 2)
        return;

    const LibertyTable& first = *tables.front();
    size_t columns = first.index_2.empty() ? 1 : first.index_2.size();
    size_t common = 0;
    for (size_t i = 0; i < first.index_1.size(); ++i)
        for (size_t j = 0; j < columns; ++j) {
            std::vector<double> values;
            for (const LibertyTable* table : tables) {
                std::optional<size_t> row = index_of(table->index_1, first.index_1[i]);
                std::optional<size_t> column =
                    first.index_2.empty() ? std::optional<size_t>(0) : index_of(table->index_2, first.index_2[j]);
                if (!row || !column || table->index_2.empty() != first.index_2.empty())
                    break;
                values.push_back(table->values[*row][*column] * time_scale);
            }
            if (values.size() != tables.size())
                continue;
            ++common;

            size_t slowest = 0;
            for (size_t k = 1; k < values.size(); ++k)
                if (values[k] > values[slowest])
                    slowest = k;
            for (size_t k = 0; k < values.size(); ++k) {
                ++largest.entries;
                double spread = values[slowest] - values[k];
                if (largest.entries > 1 && !(share(spread, values[slowest]) > share(largest.spread, largest.slowest)))
                    continue;
                largest.spread = spread;
                largest.slowest = values[slowest];
                largest.arc = arc;
                largest.table = name;
                largest.state = holders[k]->when;
                largest.slowest_state = holders[slowest]->when;
                largest.point = "(" + format_number(first.index_1[i]) +
                                (first.index_2.empty() ? "" : ", " + format_number(first.index_2[j])) + ")";
            }
        }
    if (common == 0)
        throw Error(arc + " " + name + " has no index point that every state table holds");
}

std::string percent(double spread, double slowest)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.1f", 100 * share(spread, slowest));
    return text;
}

// a when may hold the bar of an or, which would end a table cell
std::string cell_text(const std::string& text)
{
    std::string escaped;
    for (char c : text)
        escaped += c == '|' ? std::string("\\|") : std::string(1, c);
    return escaped;
}

std::string picoseconds(double seconds)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.1f", seconds / 1e-12);
    return text;
}

}

std::vector<CellStates> state_spreads(const LibraryTables& library)
{
    std::vector<CellStates> cells;
    for (const auto& [name, cell] : library.cells) {
        CellStates entry;
        entry.cell = name;
        std::vector<std::string> order;
        std::map<std::string, std::vector<const TimingArc*>> arcs;
        for (const TimingArc& arc : cell.timing) {
            if (arc.when.empty())
                continue;
            ++entry.conditional;
            std::string key = arc_name(arc);
            if (!arcs.count(key))
                order.push_back(key);
            arcs[key].push_back(&arc);
        }
        for (const std::string& key : order) {
            const std::vector<const TimingArc*>& states = arcs.at(key);
            if (states.size() < 2)
                continue;
            ++entry.arcs;
            for (const char* table : {"cell_rise", "cell_fall"})
                compare_states(states, table, library.time_scale, key, entry.largest);
        }
        cells.push_back(entry);
    }
    return cells;
}

std::string states_report(const std::vector<CellStates>& cells, const StatesReportOptions& options)
{
    std::string commit = options.commit.empty() ? source_commit() : options.commit;
    std::string text =
        "# Conditional timing groups\n\nMade by `" + options.command + "` at commit " + commit + ".\n\n" +
        "A conditional group of " + options.liberty +
        " is a timing group with a when, and an arc with states is a related pin, output and sense that holds two or "
        "more of them. At every index point that all the state tables of an arc hold, each state's cell_rise and "
        "cell_fall is compared with the slowest state's there, so no value is interpolated. The largest spread of a "
        "cell is the slowest state's delay less the state's, as a percentage of the slowest state's delay, at the "
        "point (input transition, load) where that percentage is largest.\n\n"
        "| cell | conditional groups | arcs with states | entries | largest spread | percent | arc | state | slowest "
        "state | at |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const CellStates& cell : cells) {
        text += "| " + cell.cell + " | " + std::to_string(cell.conditional) + " | " + std::to_string(cell.arcs) + " | ";
        const StateSpread& largest = cell.largest;
        if (largest.entries == 0) {
            text += "0 | none | | | | | |\n";
            continue;
        }
        text += std::to_string(largest.entries) + " | " + picoseconds(largest.spread) + " ps | " +
                percent(largest.spread, largest.slowest) + " | " + largest.arc + " " + largest.table + " | " +
                cell_text(largest.state) + " | " + cell_text(largest.slowest_state) + " | " + largest.point + " |\n";
    }
    return text;
}

void run_states_report(const StatesReportOptions& options)
{
    LibraryTables library = read_library_tables(parse_liberty_file(options.liberty), options.liberty);
    if (library.cells.empty())
        throw Error(options.liberty + " has no cell");
    write_atomic(options.output, states_report(state_spreads(library), options));
}

}
