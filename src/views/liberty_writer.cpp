#include "views/liberty_writer.h"
#include "char/boolexpr.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace unripple {

namespace {

std::string number(double value)
{
    if (std::fabs(value) < 1e-30)
        value = 0;
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string number_list(const std::vector<double>& values, double scale)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value / scale);
    return text;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

std::string placeholder_index(size_t count)
{
    std::string text;
    for (size_t i = 1; i <= count; ++i)
        text += (text.empty() ? "" : ", ") + std::to_string(i);
    return text;
}

std::string delay_template(size_t n1, size_t n2)
{
    return "unripple_delay_" + std::to_string(n1) + "x" + std::to_string(n2);
}

std::string power_template(size_t n1, size_t n2)
{
    return "unripple_power_" + std::to_string(n1) + "x" + std::to_string(n2);
}

std::string input_power_template(size_t n1)
{
    return "unripple_input_power_" + std::to_string(n1);
}

struct PointIndex {
    // event -> (transition, loads) -> point
    std::vector<std::map<std::pair<double, std::string>, const nlohmann::json*>> points;

    explicit PointIndex(const nlohmann::json& db)
    {
        for (const nlohmann::json& event : db.at("events")) {
            points.emplace_back();
            for (const nlohmann::json& point : event.at("points"))
                if (!point.at("probe").get<bool>())
                    points.back()[{point.at("transition").get<double>(), point.at("loads").dump()}] = &point;
        }
    }

    const nlohmann::json& at(size_t event, double transition, const nlohmann::json& loads, const std::string& cell) const
    {
        auto found = points.at(event).find({transition, loads.dump()});
        if (found == points.at(event).end())
            throw Error(cell + ": the database has no point for event " + std::to_string(event) + " at " +
                        format_number(transition) + " s, loads " + loads.dump());
        return *found->second;
    }
};

struct Units {
    double time, capacitance, energy, power, voltage;
};

std::string table(const std::string& kind, const std::string& template_name, const std::vector<double>& index_1,
                  const std::vector<double>* index_2, const std::vector<std::vector<double>>& values, double index_1_scale,
                  double index_2_scale, double value_scale, const std::string& indent)
{
    std::ostringstream text;
    text << indent << kind << " (" << template_name << ") {\n";
    text << indent << "  index_1 (" << quoted(number_list(index_1, index_1_scale)) << ");\n";
    if (index_2)
        text << indent << "  index_2 (" << quoted(number_list(*index_2, index_2_scale)) << ");\n";
    text << indent << "  values (";
    for (size_t i = 0; i < values.size(); ++i) {
        if (i)
            text << ", \\\n" << indent << "    ";
        text << quoted(number_list(values[i], value_scale));
    }
    text << ");\n" << indent << "}\n";
    return text.str();
}

Edge edge_of(const std::string& name)
{
    try {
        return edge_from_name(name);
    } catch (const Error& error) {
        throw Error(std::string("the database: ") + error.what());
    }
}

// side-state condition over the other inputs, as minimal sum of products of the states given
std::string states_condition(const std::vector<std::string>& others, const std::vector<std::map<std::string, int>>& states)
{
    if (others.empty())
        return "1";
    std::vector<int> column(size_t(1) << others.size(), 0);
    for (const auto& state : states) {
        size_t row = 0;
        for (size_t i = 0; i < others.size(); ++i)
            row = (row << 1) | size_t(state.at(others[i]));
        column[row] = 1;
    }
    return minimal_sop(others, column);
}

}

std::string render_library(const LibraryParts& parts)
{
    std::string text = parts.header;
    for (const auto& [name, body] : parts.templates)
        text += body;
    for (const auto& [name, body] : parts.cells)
        text += body;
    return text + "}\n";
}

LibraryParts split_library(const std::string& text, const std::string& origin)
{
    LibraryParts parts;
    std::vector<std::string> lines = split_lines(text);
    std::string* block = nullptr;
    bool body_started = false;
    size_t line_number = 0;
    bool closed = false;
    for (const std::string& line : lines) {
        ++line_number;
        if (closed) {
            if (!trim(line).empty())
                throw Error(origin + ":" + std::to_string(line_number) + ": text after the library's end");
            continue;
        }
        if (block) {
            *block += line + "\n";
            if (line == "  }")
                block = nullptr;
            continue;
        }
        auto name_of = [&](size_t prefix) {
            size_t open = line.find('"', prefix), close = line.find('"', open + 1);
            if (open == std::string::npos || close == std::string::npos)
                throw Error(origin + ":" + std::to_string(line_number) + ": group without a quoted name");
            return line.substr(open + 1, close - open - 1);
        };
        if (line.rfind("  lu_table_template (", 0) == 0 || line.rfind("  power_lut_template (", 0) == 0) {
            std::string name = name_of(0);
            if (parts.templates.count(name))
                throw Error(origin + ": template " + name + " is written twice");
            block = &parts.templates[name];
            *block = line + "\n";
            body_started = true;
            continue;
        }
        if (line.rfind("  cell (", 0) == 0) {
            std::string name = name_of(0);
            if (parts.cells.count(name))
                throw Error(origin + ": cell " + name + " is written twice");
            block = &parts.cells[name];
            *block = line + "\n";
            body_started = true;
            continue;
        }
        if (line == "}") {
            closed = true;
            continue;
        }
        if (body_started)
            throw Error(origin + ":" + std::to_string(line_number) + ": header text among the cells");
        parts.header += line + "\n";
    }
    if (block || !closed)
        throw Error(origin + ": the library is cut short");
    if (parts.header.rfind("library (", 0) != 0)
        throw Error(origin + ": does not begin with a library group");
    return parts;
}

std::string merge_libraries(const std::vector<std::string>& texts, const std::vector<std::string>& origins)
{
    if (texts.empty())
        throw Error("no library to merge");
    LibraryParts merged;
    for (size_t i = 0; i < texts.size(); ++i) {
        LibraryParts parts = split_library(texts[i], origins.at(i));
        if (i == 0)
            merged.header = parts.header;
        else if (parts.header != merged.header)
            throw Error(origins[i] + ": its header differs from " + origins[0] + "'s");
        for (const auto& [name, body] : parts.templates) {
            auto found = merged.templates.find(name);
            if (found != merged.templates.end() && found->second != body)
                throw Error(origins[i] + ": template " + name + " differs from an earlier file's");
            merged.templates[name] = body;
        }
        for (const auto& [name, body] : parts.cells) {
            if (merged.cells.count(name))
                throw Error(origins[i] + ": cell " + name + " is in an earlier file too");
            merged.cells[name] = body;
        }
    }
    return render_library(merged);
}

std::string pg_pin_groups()
{
    return "    pg_pin (\"VGND\") {\n      pg_type : primary_ground;\n      related_bias_pin : \"VNB\";\n"
           "      voltage_name : \"VGND\";\n    }\n"
           "    pg_pin (\"VNB\") {\n      pg_type : pwell;\n      physical_connection : device_layer;\n"
           "      voltage_name : \"VNB\";\n    }\n"
           "    pg_pin (\"VPB\") {\n      pg_type : nwell;\n      physical_connection : device_layer;\n"
           "      voltage_name : \"VPB\";\n    }\n"
           "    pg_pin (\"VPWR\") {\n      pg_type : primary_power;\n      related_bias_pin : \"VPB\";\n"
           "      voltage_name : \"VPWR\";\n    }\n";
}

std::string library_header(const LibertyHeader& h, const std::string& name)
{
    std::ostringstream text;
    text << "library (" << quoted(name) << ") {\n"
         << "  /* written by unripple lib from its own ngspice runs; only header values and index grids come from the kit */\n"
         << "  technology (\"cmos\");\n"
         << "  delay_model : \"table_lookup\";\n"
         << "  time_unit : " << quoted(h.time_unit) << ";\n"
         << "  voltage_unit : " << quoted(h.voltage_unit) << ";\n"
         << "  current_unit : " << quoted(h.current_unit) << ";\n"
         << "  leakage_power_unit : " << quoted(h.leakage_power_unit) << ";\n"
         << "  pulling_resistance_unit : " << quoted(h.pulling_resistance_unit) << ";\n"
         << "  capacitive_load_unit (" << number(h.capacitive_load_value) << ", " << quoted(h.capacitive_load_unit)
         << ");\n"
         << "  nom_process : " << number(h.nom_process) << ";\n"
         << "  nom_temperature : " << number(h.nom_temperature) << ";\n"
         << "  nom_voltage : " << number(h.nom_voltage) << ";\n"
         << "  default_operating_conditions : " << quoted(h.default_operating_conditions) << ";\n"
         << "  operating_conditions (" << quoted(h.operating.name) << ") {\n"
         << "    process : " << number(h.operating.process) << ";\n"
         << "    temperature : " << number(h.operating.temperature) << ";\n"
         << "    voltage : " << number(h.operating.voltage) << ";\n"
         << "    tree_type : " << quoted(h.operating.tree_type) << ";\n"
         << "  }\n";
    for (const auto& [supply, voltage] : h.voltage_map)
        text << "  voltage_map (" << supply << ", " << number(voltage) << ");\n";
    text << "  input_threshold_pct_rise : " << number(h.input_threshold_pct_rise) << ";\n"
         << "  input_threshold_pct_fall : " << number(h.input_threshold_pct_fall) << ";\n"
         << "  output_threshold_pct_rise : " << number(h.output_threshold_pct_rise) << ";\n"
         << "  output_threshold_pct_fall : " << number(h.output_threshold_pct_fall) << ";\n"
         << "  slew_lower_threshold_pct_rise : " << number(h.slew_lower_threshold_pct_rise) << ";\n"
         << "  slew_lower_threshold_pct_fall : " << number(h.slew_lower_threshold_pct_fall) << ";\n"
         << "  slew_upper_threshold_pct_rise : " << number(h.slew_upper_threshold_pct_rise) << ";\n"
         << "  slew_upper_threshold_pct_fall : " << number(h.slew_upper_threshold_pct_fall) << ";\n"
         << "  slew_derate_from_library : " << number(h.slew_derate_from_library) << ";\n"
         << "  default_cell_leakage_power : 0;\n"
         << "  default_inout_pin_cap : 0;\n"
         << "  default_input_pin_cap : 0;\n"
         << "  default_output_pin_cap : 0;\n"
         << "  default_fanout_load : 1;\n";
    return text.str();
}

LibraryParts cell_library(const LibertyHeader& header, const std::string& library_name, const nlohmann::json& db,
                          double area)
{
    LibraryParts parts;
    parts.header = library_header(header, library_name) + "  define (" + inputs_hash_attribute + ", cell, string);\n";
    Units units{header.time_scale(), header.capacitance_scale(),
                header.capacitance_scale() * header.voltage_scale() * header.voltage_scale(),
                header.leakage_power_scale(), header.voltage_scale()};

    std::string cell = db.at("cell");
    std::vector<std::string> inputs = db.at("inputs");
    std::vector<std::string> outputs = db.at("outputs");
    PointIndex index(db);
    nlohmann::json reference = db.at("reference_load");
    std::vector<nlohmann::json> events(db.at("events").begin(), db.at("events").end());

    auto loads_with = [&](const std::string& output, double load) {
        nlohmann::json loads = reference;
        loads[output] = load;
        return loads;
    };
    auto add_template = [&](const std::string& name, const std::string& kind, size_t n1, size_t n2) {
        if (parts.templates.count(name))
            return;
        std::ostringstream text;
        text << "  " << kind << " (" << quoted(name) << ") {\n";
        if (kind == "lu_table_template")
            text << "    variable_1 : input_net_transition;\n";
        else
            text << "    variable_1 : input_transition_time;\n";
        if (n2)
            text << "    variable_2 : total_output_net_capacitance;\n";
        text << "    index_1 (" << quoted(placeholder_index(n1)) << ");\n";
        if (n2)
            text << "    index_2 (" << quoted(placeholder_index(n2)) << ");\n";
        text << "  }\n";
        parts.templates[name] = text.str();
    };

    std::vector<Event> switching_events;
    for (const nlohmann::json& event : events) {
        Event parsed;
        parsed.pin = event.at("pin");
        parsed.edge = edge_of(event.at("edge"));
        parsed.side = event.at("side").get<std::map<std::string, int>>();
        for (const auto& [output, edge] : event.at("switching").items())
            parsed.switching[output] = edge_of(edge);
        switching_events.push_back(parsed);
    }
    std::string primary = primary_output(switching_events, outputs);

    std::ostringstream text;
    text << "  cell (" << quoted(cell) << ") {\n";
    if (outputs.size() > 1) {
        std::string held, others;
        for (const std::string& output : outputs) {
            held += (held.empty() ? "" : ", ") + output + " " +
                    number(reference.at(output).get<double>() / units.capacitance) + " " +
                    header.capacitive_load_unit;
            if (output != primary)
                others += (others.empty() ? "" : ", ") + output;
        }
        text << "    /* Each output's tables hold the other outputs at their reference loads (" << held
             << "). An event that switches more than one output keeps its internal energy under " << primary
             << " and only the change with the other output's load under " << others << ". */\n";
    }
    text << "    area : " << number(area) << ";\n";
    text << "    " << inputs_hash_attribute << " : " << quoted(db.at("inputs_hash").get<std::string>()) << ";\n";

    // leakage per state, and their mean
    double leakage_sum = 0;
    std::ostringstream leakage;
    for (const nlohmann::json& state : db.at("leakage")) {
        double value = state.at("power").get<double>() / units.power;
        leakage_sum += value;
        leakage << "    leakage_power () {\n      value : " << number(value) << ";\n      when : "
                << quoted(state.at("when").get<std::string>()) << ";\n    }\n";
    }
    text << "    cell_leakage_power : " << number(leakage_sum / db.at("leakage").size()) << ";\n" << leakage.str();

    text << pg_pin_groups();

    // inputs, with hidden power per side state that leaves the outputs still
    for (const std::string& pin : inputs) {
        const nlohmann::json& capacitance = db.at("capacitance").at(pin);
        double rise = capacitance.at("rise").get<double>() / units.capacitance;
        double fall = capacitance.at("fall").get<double>() / units.capacitance;
        text << "    pin (" << quoted(pin) << ") {\n"
             << "      direction : input;\n"
             << "      capacitance : " << number(0.5 * (rise + fall)) << ";\n"
             << "      rise_capacitance : " << number(rise) << ";\n"
             << "      fall_capacitance : " << number(fall) << ";\n"
             << "      related_power_pin : \"VPWR\";\n"
             << "      related_ground_pin : \"VGND\";\n";
        for (const nlohmann::json& grid : db.at("hidden")) {
            if (grid.at("pin") != pin)
                continue;
            std::vector<double> transition = grid.at("transition");
            std::string name = input_power_template(transition.size());
            add_template(name, "power_lut_template", transition.size(), 0);
            std::map<std::string, int> side = grid.at("side");
            text << "      internal_power () {\n"
                 << "        when : " << quoted(state_condition(inputs, side)) << ";\n";
            for (size_t e : grid.at("events").get<std::vector<size_t>>()) {
                const nlohmann::json& event = events.at(e);
                std::vector<double> values;
                for (double t : transition)
                    values.push_back(index.at(e, t, reference, cell).at("event_energy").get<double>());
                text << table(event.at("edge") == "rise" ? "rise_power" : "fall_power", name, transition, nullptr,
                              {values}, units.time, 1, units.energy, "        ");
            }
            text << "      }\n";
        }
        text << "    }\n";
    }

    // outputs: function, switching power and timing
    for (const std::string& output : outputs) {
        text << "    pin (" << quoted(output) << ") {\n"
             << "      direction : output;\n"
             << "      function : " << quoted(db.at("functions").at(output).get<std::string>()) << ";\n"
             << "      related_power_pin : \"VPWR\";\n"
             << "      related_ground_pin : \"VGND\";\n";
        for (const nlohmann::json& arc : db.at("arcs")) {
            if (arc.at("output") != output)
                continue;
            std::string pin = arc.at("pin");
            std::vector<double> transition = arc.at("transition"), load = arc.at("load");
            std::vector<size_t> members = arc.at("events");
            std::vector<std::string> others;
            for (const std::string& input : inputs)
                if (input != pin)
                    others.push_back(input);

            // switching power, a group per sensitising side state when there are several
            std::vector<std::map<std::string, int>> states;
            for (size_t e : members) {
                std::map<std::string, int> side = events.at(e).at("side");
                if (std::find(states.begin(), states.end(), side) == states.end())
                    states.push_back(side);
            }
            std::string power_name = power_template(transition.size(), load.size());
            add_template(power_name, "power_lut_template", transition.size(), load.size());
            for (const auto& side : states) {
                text << "      internal_power () {\n"
                     << "        related_pin : " << quoted(pin) << ";\n";
                if (states.size() > 1)
                    text << "        when : " << quoted(state_condition(inputs, side)) << ";\n";
                for (Edge edge : {Edge::rise, Edge::fall}) {
                    for (size_t e : members) {
                        const nlohmann::json& event = events.at(e);
                        if (event.at("side").get<std::map<std::string, int>>() != side ||
                            edge_of(event.at("switching").at(output)) != edge)
                            continue;
                        // superposition: the primary output's group carries the event at the reference
                        // loads, so the other output's group adds only what its own load changes
                        bool change_only = switching_events.at(e).switching.size() > 1 && output != primary;
                        std::vector<std::vector<double>> values(transition.size());
                        for (size_t i = 0; i < transition.size(); ++i) {
                            double base = change_only
                                              ? index.at(e, transition[i], reference, cell).at("internal_energy").get<double>()
                                              : 0.0;
                            for (double c : load)
                                values[i].push_back(
                                    index.at(e, transition[i], loads_with(output, c), cell).at("internal_energy").get<double>() -
                                    base);
                        }
                        text << table(edge == Edge::rise ? "rise_power" : "fall_power", power_name, transition, &load,
                                      values, units.time, units.capacitance, units.energy, "        ");
                    }
                }
                text << "      }\n";
            }

            // Timing, split by sense where the arc is not unate, with a group per side state where
            // a sense has several. A non-unate sense then has no group of its own, because its when
            // would hold beside the state's and OpenSTA would take the slower of the two.
            std::map<std::string, std::vector<size_t>> by_sense;
            for (size_t e : members) {
                const nlohmann::json& event = events.at(e);
                bool same = event.at("edge") == event.at("switching").at(output);
                by_sense[same ? "positive_unate" : "negative_unate"].push_back(e);
            }
            std::vector<const Event*> member_events;
            for (size_t e : members)
                member_events.push_back(&switching_events.at(e));
            std::vector<ArcState> conditional = conditional_states(member_events, output);
            struct TimingGroup {
                std::string sense, when, sdf_cond;
                std::vector<size_t> events;
            };
            std::vector<TimingGroup> groups;
            for (const auto& [sense, sense_events] : by_sense) {
                std::vector<const ArcState*> states;
                for (const ArcState& state : conditional)
                    if (sense_name(state.sense) == sense)
                        states.push_back(&state);
                if (by_sense.size() == 1) {
                    groups.push_back({sense, "", "", sense_events});
                } else if (states.empty()) {
                    std::map<std::string, int> side = switching_events.at(sense_events.front()).side;
                    groups.push_back({sense, states_condition(others, {side}), sdf_condition(inputs, side), sense_events});
                }
                for (const ArcState* state : states) {
                    std::vector<size_t> state_events;
                    for (size_t k : state->events)
                        state_events.push_back(members.at(k));
                    groups.push_back({sense, state_condition(inputs, state->side), sdf_condition(inputs, state->side),
                                      state_events});
                }
            }
            std::string delay_name = delay_template(transition.size(), load.size());
            add_template(delay_name, "lu_table_template", transition.size(), load.size());
            for (const TimingGroup& group : groups) {
                text << "      timing () {\n"
                     << "        related_pin : " << quoted(pin) << ";\n"
                     << "        timing_sense : " << group.sense << ";\n"
                     << "        timing_type : combinational;\n";
                if (!group.when.empty())
                    text << "        when : " << quoted(group.when) << ";\n"
                         << "        sdf_cond : " << quoted(group.sdf_cond) << ";\n";
                for (Edge edge : {Edge::rise, Edge::fall}) {
                    std::vector<std::vector<double>> delay(transition.size()), slew(transition.size());
                    bool any = false;
                    for (size_t i = 0; i < transition.size(); ++i)
                        for (double c : load) {
                            double worst_delay = -1e300, worst_slew = 0;
                            for (size_t e : group.events) {
                                const nlohmann::json& event = events.at(e);
                                if (edge_of(event.at("switching").at(output)) != edge)
                                    continue;
                                const nlohmann::json& point = index.at(e, transition[i], loads_with(output, c), cell);
                                std::string column = "v(" + lower(output) + ")";
                                double d = point.at("delay").at(column);
                                if (d > worst_delay) {
                                    worst_delay = d;
                                    worst_slew = point.at("slew").at(column);
                                }
                                any = true;
                            }
                            delay[i].push_back(worst_delay);
                            slew[i].push_back(worst_slew);
                        }
                    if (!any)
                        continue;
                    std::string side = edge == Edge::rise ? "rise" : "fall";
                    text << table("cell_" + side, delay_name, transition, &load, delay, units.time, units.capacitance,
                                  units.time, "        ");
                    text << table(side + "_transition", delay_name, transition, &load, slew, units.time,
                                  units.capacitance, units.time, "        ");
                }
                text << "      }\n";
            }
        }
        text << "    }\n";
    }
    text << "  }\n";
    parts.cells[cell] = text.str();
    return parts;
}

}
