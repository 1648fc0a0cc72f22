#include "checks/energy_check.h"
#include "char/boolexpr.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "char/nldm.h"
#include "char/scaling.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "views/liberty_input.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <utility>

namespace unripple {

namespace {

std::vector<double> joined_numbers(const LibAttr& attr)
{
    std::string text;
    for (const std::string& value : attr.values)
        text += (text.empty() ? "" : ", ") + value;
    return parse_number_list(text);
}

// index of one table and its ends
struct TableSpan {
    std::string pin;
    std::string table;
    bool power = false;
    std::vector<double> transitions, loads;
    double transition_low = 0, transition_high = 0;
    bool has_load = false;
    double load_low = 0, load_high = 0;
};

std::vector<double> index_values(const LibAttr& index, const std::string& table)
{
    std::vector<double> numbers;
    try {
        numbers = joined_numbers(index);
    } catch (const Error& error) {
        throw Error(table + ": " + error.what());
    }
    if (numbers.empty())
        throw Error(table + " has an empty " + index.name);
    return numbers;
}

TableSpan table_span(const LibGroup& table, const std::string& cell, const std::string& pin)
{
    TableSpan span;
    span.pin = pin;
    span.table = table.type + " table of " + cell + " at Liberty line " + std::to_string(table.line);
    span.power = table.type == "rise_power" || table.type == "fall_power";
    const LibAttr* index_1 = table.find("index_1");
    if (!index_1)
        throw Error(span.table + " lacks index_1");
    span.transitions = index_values(*index_1, span.table);
    span.transition_low = *std::min_element(span.transitions.begin(), span.transitions.end());
    span.transition_high = *std::max_element(span.transitions.begin(), span.transitions.end());
    if (const LibAttr* index_2 = table.find("index_2")) {
        span.has_load = true;
        span.loads = index_values(*index_2, span.table);
        span.load_low = *std::min_element(span.loads.begin(), span.loads.end());
        span.load_high = *std::max_element(span.loads.begin(), span.loads.end());
    }
    return span;
}

// on an index value, by the rule of check scaling
bool on_index(double value, const std::vector<double>& index)
{
    return std::any_of(index.begin(), index.end(),
                       [&](double entry) { return std::fabs(value - entry) <= index_tolerance * entry; });
}

bool same_value(double first, double second)
{
    return std::fabs(first - second) <= index_tolerance * std::max(std::fabs(first), std::fabs(second));
}

bool same_point(const UnseenPoint& first, const UnseenPoint& second)
{
    if (!same_value(first.transition, second.transition) || first.loads.size() != second.loads.size())
        return false;
    for (const auto& [output, load] : first.loads) {
        auto other = second.loads.find(output);
        if (other == second.loads.end() || !same_value(load, other->second))
            return false;
    }
    return true;
}

// every table the check looks up: output transitions to size the runs, and the energies
std::vector<TableSpan> table_spans(const LibGroup& cell, const std::string& name)
{
    std::vector<TableSpan> spans;
    for (const LibGroup* pin : cell.children("pin")) {
        std::string pin_name = pin->args.empty() ? std::string() : pin->args.front();
        for (const LibGroup* timing : pin->children("timing"))
            for (const char* kind : {"rise_transition", "fall_transition"})
                for (const LibGroup* table : timing->children(kind))
                    spans.push_back(table_span(*table, name, pin_name));
        for (const LibGroup* power : pin->children("internal_power"))
            for (const char* kind : {"rise_power", "fall_power"})
                for (const LibGroup* table : power->children(kind))
                    spans.push_back(table_span(*table, name, pin_name));
    }
    return spans;
}

std::string joined(const std::vector<std::string>& names)
{
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

}

std::vector<UnseenPoint> read_unseen_points(const std::string& path, const LibGroup& cell)
{
    const std::string name = cell.args.empty() ? std::string() : cell.args.front();
    std::vector<TableSpan> spans = table_spans(cell, name);
    std::vector<std::string> outputs = cell_pins(cell, "output");

    std::vector<UnseenPoint> points;
    for (const auto& [line_number, line] : content_lines(path)) {
        std::string where = path + ":" + std::to_string(line_number);
        std::vector<std::string> words = split_words(line);
        if (words.size() < 3)
            throw Error(where + ": expected CELL TRANSITION LOAD, or CELL TRANSITION OUTPUT=LOAD for each output");

        // no SPICE suffix, because the numbers are taken in the library's units
        auto plain = [&](const std::string& word, const std::string& what) {
            double value = 0;
            if (!read_double(word, value))
                throw Error(where + ": " + what + " '" + word + "' is not a plain number in library units");
            if (!(value > 0))
                throw Error(where + ": " + what + " must be positive");
            return value;
        };
        UnseenPoint point;
        point.where = where;
        point.transition = plain(words[1], "transition");
        bool named = words[2].find('=') != std::string::npos;
        if (!named && words.size() != 3)
            throw Error(where + ": expected one load, or OUTPUT=LOAD for each output");
        for (size_t k = 2; k < words.size(); ++k) {
            size_t equals = words[k].find('=');
            if (!named) {
                point.loads[""] = plain(words[k], "load");
                continue;
            }
            if (equals == std::string::npos || equals == 0)
                throw Error(where + ": '" + words[k] + "' is not OUTPUT=LOAD");
            std::string output = words[k].substr(0, equals);
            if (point.loads.count(output))
                throw Error(where + ": output " + output + " is loaded twice");
            point.loads[output] = plain(words[k].substr(equals + 1), "load of " + output);
        }
        if (words[0] != name)
            continue;

        if (!named) {
            if (outputs.size() != 1)
                throw Error(where + ": " + name + " has outputs " + joined(outputs) +
                            ", so each load is written OUTPUT=LOAD");
            point.loads = {{outputs.front(), point.loads.at("")}};
        }
        for (const auto& [output, load] : point.loads)
            if (std::find(outputs.begin(), outputs.end(), output) == outputs.end())
                throw Error(where + ": " + name + " has no output " + output);

        // off a table, the check would judge extrapolated figures
        for (const TableSpan& span : spans) {
            if (point.transition < span.transition_low || point.transition > span.transition_high)
                throw Error(where + ": transition " + words[1] + " lies outside index_1 (" +
                            format_number(span.transition_low) + " to " + format_number(span.transition_high) +
                            ") of the " + span.table);
            auto load = point.loads.find(span.pin);
            if (span.has_load && load != point.loads.end() &&
                (load->second < span.load_low || load->second > span.load_high))
                throw Error(where + ": load " + format_number(load->second) + " of " + span.pin +
                            " lies outside index_2 (" + format_number(span.load_low) + " to " +
                            format_number(span.load_high) + ") of the " + span.table);
        }

        // the library holds a characterised energy at an entry of its tables
        for (const TableSpan& span : spans) {
            if (!span.power || !on_index(point.transition, span.transitions))
                continue;
            if (!span.has_load)
                throw Error(where + ": transition " + words[1] + " lies on index_1 of the " + span.table +
                            ", where the library holds a characterised value, so it is not an unseen point");
            auto load = point.loads.find(span.pin);
            if (load != point.loads.end() && on_index(load->second, span.loads))
                throw Error(where + ": transition " + words[1] + " and load " + format_number(load->second) +
                            " of " + span.pin + " lie on an entry of the " + span.table +
                            ", where the library holds a characterised value, so it is not an unseen point");
        }
        for (const UnseenPoint& earlier : points)
            if (same_point(earlier, point))
                throw Error(where + ": the point is listed twice, first at " + earlier.where);
        points.push_back(point);
    }
    if (points.empty())
        throw Error(path + ": no unseen point for " + name);
    return points;
}

void check_point_loads(const std::vector<UnseenPoint>& points, const std::vector<Event>& events,
                       const std::vector<std::string>& outputs, const std::vector<std::string>& inputs)
{
    for (const UnseenPoint& point : points) {
        for (const Event& event : events)
            for (const auto& [output, edge] : event.switching)
                if (!point.loads.count(output))
                    throw CheckFailed(point.where + ": " + event_name(event, inputs) + " switches " + output +
                                      ", which this point does not load");
        for (const std::string& output : outputs)
            if (!point.loads.count(output))
                throw CheckFailed(point.where + ": the point does not load " + output);
    }
}

double energy_error_pct(double model, double direct)
{
    double scale = std::max(std::fabs(direct), energy_floor_joules * 100 / energy_bound_pct);
    return 100 * std::fabs(model - direct) / scale;
}

double table_lookup(const LibGroup& group, double transition, double load)
{
    const LibAttr* index_1 = group.find("index_1");
    const LibAttr* values = group.find("values");
    if (!index_1 || !values)
        throw Error(group.type + " table at line " + std::to_string(group.line) + " lacks index_1 or values");
    const LibAttr* index_2 = group.find("index_2");
    if (!index_2) {
        Table1 table{joined_numbers(*index_1), joined_numbers(*values)};
        check_table(table);
        return table.lookup(transition);
    }
    Table2 table{joined_numbers(*index_1), joined_numbers(*index_2), {}};
    for (const std::string& row : values->values)
        table.values.push_back(parse_number_list(row));
    check_table(table);
    return table.lookup(transition, load);
}

namespace {

bool applies(const LibGroup& group, const std::map<std::string, int>& state)
{
    const LibAttr* when = group.find("when");
    return !when || eval_bool(when->values.at(0), state);
}

// the internal_power groups that one event triggers under one pin
std::vector<const LibGroup*> triggered_groups(const LibGroup& cell, const std::string& pin_name, const std::string& related,
                                              const std::map<std::string, int>& state)
{
    const LibGroup* pin = cell.child("pin", pin_name);
    if (!pin)
        throw Error("cell has no pin " + pin_name);
    std::vector<const LibGroup*> groups;
    for (const LibGroup* power : pin->children("internal_power")) {
        bool related_to = power->has("related_pin") && power->value("related_pin") == related;
        if ((related.empty() ? !power->has("related_pin") : related_to) && applies(*power, state))
            groups.push_back(power);
    }
    return groups;
}

std::map<std::string, int> state_before(const Event& event)
{
    std::map<std::string, int> state = event.side;
    state[event.pin] = event.edge == Edge::rise ? 0 : 1;
    return state;
}

const LibGroup& table_of(const LibGroup& power, const std::string& kind)
{
    auto tables = power.children(kind);
    if (tables.size() != 1)
        throw Error("internal_power group at line " + std::to_string(power.line) + " has " +
                    std::to_string(tables.size()) + " " + kind + " tables");
    return *tables.front();
}

}

void check_group_cover(const LibGroup& cell, const std::vector<Event>& events, const std::vector<std::string>& inputs)
{
    const std::string name = cell.args.empty() ? std::string() : cell.args.front();
    for (const Event& event : events) {
        std::map<std::string, int> state = state_before(event);
        std::vector<std::pair<std::string, std::string>> covers;   // pin, related pin
        if (event.hidden())
            covers.push_back({event.pin, ""});
        for (const auto& [output, edge] : event.switching)
            covers.push_back({output, event.pin});
        for (const auto& [pin, related] : covers) {
            size_t count = triggered_groups(cell, pin, related, state).size();
            std::string what = name + " " + event_name(event, inputs) + ": ";
            if (count == 0)
                throw CheckFailed(what + "no internal_power group of pin " + pin + " covers it");
            if (count > 1)
                throw CheckFailed(what + std::to_string(count) + " internal_power groups of pin " + pin +
                                  " cover it, which would count its energy " + std::to_string(count) + " times");
        }
    }
}

ModelEnergy library_energy(const LibGroup& cell, const std::string& pin, bool pin_rises,
                           const std::map<std::string, int>& state, const std::map<std::string, std::string>& switching,
                           double transition, const std::map<std::string, double>& loads, double time_unit,
                           double energy_unit)
{
    ModelEnergy energy;
    double t = transition / time_unit;
    if (switching.empty()) {
        for (const LibGroup* power : triggered_groups(cell, pin, "", state)) {
            energy.joules += table_lookup(table_of(*power, pin_rises ? "rise_power" : "fall_power"), t, 0) * energy_unit;
            ++energy.groups;
        }
        return energy;
    }
    for (const auto& [output, edge] : switching) {
        auto load = loads.find(output);
        if (load == loads.end())
            throw Error("no load given for output " + output);
        for (const LibGroup* power : triggered_groups(cell, output, pin, state)) {
            energy.joules +=
                table_lookup(table_of(*power, edge == "rise" ? "rise_power" : "fall_power"), t, load->second) *
                energy_unit;
            ++energy.groups;
        }
    }
    return energy;
}

// output transition the library gives, to size the run
static double library_transition(const LibGroup& cell, const Event& event, double transition,
                                 const std::map<std::string, double>& loads, double time_unit)
{
    double longest = 0;
    for (const auto& [output, edge] : event.switching) {
        const LibGroup* group = cell.child("pin", output);
        if (!group)
            continue;
        for (const LibGroup* timing : group->children("timing")) {
            if (!timing->has("related_pin") || timing->value("related_pin") != event.pin)
                continue;
            for (const LibGroup* table : timing->children(edge == Edge::rise ? "rise_transition" : "fall_transition"))
                longest = std::max(longest, table_lookup(*table, transition / time_unit, loads.at(output)) * time_unit);
        }
    }
    return longest;
}

int run_energy_check(const EnergyCheckOptions& options)
{
    LibGroup library = parse_liberty_file(options.liberty);
    LibertyHeader header = read_liberty_header(library, options.liberty);
    const LibGroup* cell = library.child("cell", options.cell);
    if (!cell)
        throw Error(options.liberty + " has no cell " + options.cell);
    check_liberty_cell(library, *cell, options.liberty);
    Corner corner = parse_corner(header.operating.name);
    std::vector<UnseenPoint> unseen = read_unseen_points(options.points, *cell);

    // the checks have no build folder, so they share the cache of the default one
    Cache cache(options.cache.empty() ? default_cache_folder("build") : options.cache, options.use_cache);
    cache.check();

    // the circuit and models: the kit's, or the files a sign-off run gives
    Kit kit = kit_for_cell(options.cell);
    Subckt kit_cell = read_subckt(kit.netlist(), options.cell);
    std::string netlist = options.netlist;
    if (netlist.empty()) {
        netlist = options.workdir + "/netlists/" + options.cell + ".spice";
        write_atomic(netlist, kit_cell.text);
    }
    std::string models = options.header.empty() ? kit_model_lines(kit.models(), corner) : header_model_lines(options.header);
    CellSetup setup = make_setup(options.cell, corner, header, netlist, models);
    check_kit_ports(setup.subckt, kit_cell, netlist);

    Simulator simulator(options.workdir + "/runs", cache, options.spice, options.workers);
    Simulator::DcResult dc = simulator.run_dc(setup);
    std::vector<Event> events = enumerate_events(dc.table);
    try {
        check_point_loads(unseen, events, setup.subckt.outputs, setup.subckt.inputs);
        check_group_cover(*cell, events, setup.subckt.inputs);
    } catch (const CheckFailed& failure) {
        std::cout << "energy check failed: " << failure.what() << std::endl;
        return 1;
    }

    double time_unit = header.time_scale();
    double cap_unit = header.capacitance_scale();
    double energy_unit = cap_unit * header.voltage_scale() * header.voltage_scale();

    std::vector<std::pair<const CellSetup*, PointSpec>> points;
    std::vector<std::pair<size_t, size_t>> owners;   // event, unseen point
    for (size_t e = 0; e < events.size(); ++e)
        for (size_t u = 0; u < unseen.size(); ++u) {
            PointSpec spec;
            spec.event = events[e];
            spec.transition = unseen[u].transition * time_unit;
            for (const std::string& output : setup.subckt.outputs)
                spec.loads[output] = unseen[u].loads.at(output) * cap_unit;
            double ramp = ramp_time(spec.transition, setup.thresholds, spec.event.edge);
            double output_transition = library_transition(*cell, spec.event, spec.transition, unseen[u].loads, time_unit);
            spec.stop_after_ramp =
                spec.event.hidden()
                    ? std::max(hidden_floor, hidden_ramps * ramp)
                    : std::max({switching_floor, switching_ramps * ramp, settle_transitions * output_transition});
            spec.max_step = std::max(0.1e-12, std::max(ramp, output_transition) / 10);
            points.push_back({&setup, spec});
            owners.push_back({e, u});
        }
    std::vector<PointOutcome> outcomes = simulator.run_points(points, "energy");

    auto load_text = [&](const UnseenPoint& point) {
        std::ostringstream text;
        if (point.loads.size() == 1)
            text << point.loads.begin()->second;
        else
            for (const auto& [output, load] : point.loads)
                text << (output == point.loads.begin()->first ? "" : ", ") << output << " " << load;
        return text.str();
    };
    double worst = 0;
    std::string worst_text = "none";
    std::ostringstream table;
    table << "| event | transition (ns) | load (pF) | groups | library (fJ) | ngspice (fJ) | error (%) |\n"
          << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (size_t i = 0; i < points.size(); ++i) {
        const Event& event = events[owners[i].first];
        const UnseenPoint& point = unseen[owners[i].second];
        std::string name = event_name(event, setup.subckt.inputs);
        if (!outcomes[i].ok)
            throw Error(options.cell + " " + name + ": " + outcomes[i].error);
        double direct = event.hidden() ? outcomes[i].result.event_energy : outcomes[i].result.internal_energy;

        std::map<std::string, std::string> switching;
        for (const auto& [output, edge] : event.switching)
            switching[output] = edge_name(edge);
        ModelEnergy model = library_energy(*cell, event.pin, event.edge == Edge::rise, state_before(event), switching,
                                           points[i].second.transition, point.loads, time_unit, energy_unit);
        double error = energy_error_pct(model.joules, direct);
        if (worst_text == "none" || error > worst) {
            worst = error;
            worst_text = name + " at " + format_number(point.transition) + " ns, " + load_text(point) + " pF";
        }
        table << "| " << name << " | " << point.transition << " | " << load_text(point) << " | " << model.groups
              << " | " << std::setprecision(4) << model.joules * 1e15 << " | " << direct * 1e15 << " | " << error
              << " |\n";
    }

    bool pass = worst <= energy_bound_pct;
    std::cout << "energy: " << options.cell << ": " << points.size() << " direct runs, worst at " << worst_text
              << std::endl;
    std::cout << "worst_error_pct = " << std::setprecision(6) << worst << std::endl;
    std::cout << "energy check " << (pass ? "passed" : "failed") << ": worst error " << std::setprecision(4) << worst
              << " % against the bound of " << energy_bound_pct << " % or 2 fJ" << std::endl;
    if (!options.report.empty())
        write_atomic(options.report, table.str());
    if (options.report_only)
        return 0;
    return pass ? 0 : 1;
}

}
