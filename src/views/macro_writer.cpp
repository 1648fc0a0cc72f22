#include "views/macro_writer.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "char/waveform.h"
#include "common/error.h"
#include "common/files.h"
#include "views/liberty_writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>

namespace unripple {

namespace {

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

// library units to ten digits, which the reduced waveforms' seven-digit figures fit in
std::string number(double value, int digits = 10)
{
    if (std::fabs(value) < 1e-30)
        value = 0;
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string number_list(const std::vector<double>& values, int digits = 10)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value, digits);
    return text;
}

// a time axis to ten digits, or to more where ten would not keep the times apart
std::string time_list(const std::vector<double>& times)
{
    for (int digits = 10; digits <= 17; ++digits) {
        bool increasing = true;
        for (size_t i = 1; i < times.size(); ++i)
            increasing &= std::strtod(number(times[i], digits).c_str(), nullptr) >
                          std::strtod(number(times[i - 1], digits).c_str(), nullptr);
        if (increasing)
            return number_list(times, digits);
    }
    throw Error("the times of a waveform cannot be told apart in library units");
}

Edge edge_of(const std::string& name)
{
    try {
        return edge_from_name(name);
    } catch (const Error& error) {
        throw Error(std::string("the database: ") + error.what());
    }
}

bool same_value(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

bool same_loads(const nlohmann::json& a, const nlohmann::json& b)
{
    if (a.size() != b.size())
        return false;
    for (const auto& [output, load] : a.items())
        if (!b.contains(output) || !same_value(load.get<double>(), b.at(output).get<double>()))
            return false;
    return true;
}

std::string loads_text(const nlohmann::json& loads)
{
    std::string text;
    for (const auto& [output, load] : loads.items())
        text += (text.empty() ? "" : ", ") + output + " " + format_number(load.get<double>()) + " F";
    return text;
}

struct Scales {
    double time, current, capacitance;
};

struct KeptEvent {
    size_t index;
    Event event;
    std::string name;
    const nlohmann::json* fit;
};

struct Writer {
    const nlohmann::json& db;
    const Scales& scales;
    std::string cell;
    std::vector<std::string> inputs, outputs;
    std::vector<std::string> pins;
    double reference;
    double fit_reference;

    // a fit's loads with every output it leaves out at its reference load
    nlohmann::json full_loads(const nlohmann::json& loads) const
    {
        nlohmann::json full = db.at("reference_load");
        for (const auto& [output, load] : loads.items())
            full[output] = load;
        return full;
    }

    const nlohmann::json& point_at(size_t event, const std::string& name, const nlohmann::json& loads) const
    {
        for (const nlohmann::json& point : db.at("events").at(event).at("points"))
            if (!point.value("probe", false) && point.value("grid", false) &&
                same_value(point.at("transition").get<double>(), reference) && same_loads(point.at("loads"), loads) &&
                point.contains("waves"))
                return point;
        throw Error(cell + ": " + name + ": no waveform at " + format_number(reference) + " s with " +
                    loads_text(loads));
    }

    // one load's vector of one pg pin
    std::string vector(const std::string& name, const Pwl& wave, const nlohmann::json& fit,
                       const std::vector<std::string>& related, const nlohmann::json& loads, bool hidden) const
    {
        const nlohmann::json& project = fit.at("project");
        if (project.contains("error"))
            throw Error(cell + ": " + name + ": kept with a failed fit at " + loads_text(loads));
        double shift = reference - fit_reference;
        double width_ref = project.at("width_ref").get<double>() + project.at("slope").get<double>() * shift;
        const nlohmann::json& paper = fit.at("paper");

        // the axis starts at zero and reference_time marks the input's threshold crossing on it,
        // because a waveform begins with the input ramp, before that crossing
        double offset = std::min(0.0, wave.time.front());
        std::vector<double> times, currents;
        for (size_t i = 0; i < wave.time.size(); ++i) {
            times.push_back((wave.time[i] - offset) / scales.time);
            currents.push_back(wave.current[i] / scales.current);
        }
        std::string axis;
        try {
            axis = time_list(times);
        } catch (const Error& error) {
            throw Error(cell + ": " + name + ": at " + loads_text(loads) + ": " + error.what());
        }

        std::ostringstream text;
        text << "          vector (" << quoted(current_template(related.size())) << ") {\n"
             << "            reference_time : " << number(-offset / scales.time) << ";\n"
             << "            " << width_ref_attribute << " : " << number(width_ref / scales.time) << ";\n"
             << "            " << slope_attribute << " : " << number(project.at("slope").get<double>())
             << ";\n";
        if (paper.contains("width_ref"))
            text << "            " << paper_width_ref_attribute << " : "
                 << number((paper.at("width_ref").get<double>() + shift) / scales.time) << ";\n";
        if (hidden)
            text << "            " << output_load_attribute << " : "
                 << number(loads.at(outputs.front()).get<double>() / scales.capacitance) << ";\n";
        text << "            index_1 (" << quoted(number(reference / scales.time)) << ");\n";
        size_t index = 2;
        for (const std::string& output : related)
            text << "            index_" << index++ << " ("
                 << quoted(number(loads.at(output).get<double>() / scales.capacitance)) << ");\n";
        text << "            index_" << index << " (" << quoted(axis) << ");\n"
             << "            values (" << quoted(number_list(currents)) << ");\n"
             << "          }\n";
        return text.str();
    }

    std::vector<std::string> related_outputs(const Event& event) const
    {
        std::vector<std::string> related;
        for (const std::string& output : outputs)
            if (event.switching.count(output))
                related.push_back(output);
        return related;
    }

    std::string switching_group(const KeptEvent& kept) const
    {
        const Event& event = kept.event;
        const std::string& name = kept.name;
        std::vector<std::string> related = related_outputs(event);

        // An event that switches no output is written without related_outputs and so without a
        // load axis, because output_switching_condition must give an edge for each output named
        // there. Its vectors are the reference load's, recorded in unripple_output_load, and its
        // other loads stay in the database. OpenSTA and Yosys read either form without a warning.
        std::vector<const nlohmann::json*> entries;
        for (const nlohmann::json& entry : kept.fit->at("loads"))
            if (!event.hidden() || same_loads(full_loads(entry.at("loads")), db.at("reference_load")))
                entries.push_back(&entry);
        if (entries.empty())
            throw Error(cell + ": " + name + ": the scaling fit lists " +
                        (event.hidden() ? "no entry at the reference load" : "no load"));

        std::map<std::string, std::string> vectors;
        for (const nlohmann::json* entry : entries) {
            nlohmann::json loads = full_loads(entry->at("loads"));
            const nlohmann::json& point = point_at(kept.index, name, loads);
            for (const std::string& pin : pins) {
                Pwl wave;
                try {
                    wave = pwl_from_json(point.at("waves").at(pin));
                } catch (const std::exception& error) {
                    throw Error(cell + ": " + name + ": " + pin + " at " + loads_text(loads) + ": " + error.what());
                }
                vectors[pin] += vector(name, wave, *entry, related, loads, event.hidden());
            }
        }

        std::ostringstream text;
        text << "      switching_group () {\n"
             << "        input_switching_condition (" << edge_name(event.edge) << ");\n";
        if (!related.empty()) {
            std::string edges;
            for (const std::string& output : related)
                edges += (edges.empty() ? "" : ", ") + std::string(edge_name(event.switching.at(output)));
            text << "        output_switching_condition (" << edges << ");\n";
        }
        for (const std::string& pin : pins)
            text << "        pg_current (" << pin << ") {\n" << vectors.at(pin) << "        }\n";
        text << "      }\n";
        return text.str();
    }

    // kept events of one pin, side state and switching outputs
    std::string dynamic_group(const std::vector<KeptEvent>& events) const
    {
        const Event& first = events.front().event;
        std::vector<std::string> related = related_outputs(first);

        std::ostringstream text;
        text << "    dynamic_current () {\n"
             << "      related_inputs : " << quoted(first.pin) << ";\n";
        if (!related.empty()) {
            std::string names;
            for (const std::string& output : related)
                names += (names.empty() ? "" : " ") + output;
            text << "      related_outputs : " << quoted(names) << ";\n";
        }
        if (!first.side.empty())
            text << "      when : " << quoted(state_condition(inputs, first.side)) << ";\n";
        for (const KeptEvent& kept : events)
            text << switching_group(kept);
        text << "    }\n";
        return text.str();
    }
};

}

const std::vector<std::string>& macro_pg_pins()
{
    static const std::vector<std::string> pins = {"VPWR", "VGND", "VPB", "VNB"};
    return pins;
}

std::vector<std::string> macro_current_pins(const std::string& netlist_kind)
{
    check_netlist_kind(netlist_kind);
    if (netlist_kind == "extracted")
        return macro_pg_pins();
    return {"VPWR", "VGND"};
}

std::string current_template(size_t loads)
{
    std::string name = "unripple_current_slew";
    for (size_t i = 0; i < loads; ++i)
        name += "_load";
    return name + "_time";
}

std::string macro_library_header(const LibertyHeader& header, const std::string& name)
{
    std::ostringstream text;
    text << library_header(header, name);
    for (const char* attribute : {width_ref_attribute, slope_attribute, paper_width_ref_attribute, output_load_attribute})
        text << "  define (" << attribute << ", vector, float);\n";
    text << "  define (" << netlist_attribute << ", cell, string);\n";
    for (size_t loads = 0; loads <= 2; ++loads) {
        text << "  pg_current_template (" << quoted(current_template(loads)) << ") {\n"
             << "    variable_1 : input_net_transition;\n";
        for (size_t i = 0; i < loads; ++i)
            text << "    variable_" << i + 2 << " : total_output_net_capacitance;\n";
        text << "    variable_" << loads + 2 << " : time;\n  }\n";
    }
    return text.str();
}

double reference_for_slew(const nlohmann::json& db, double slew, double time_scale)
{
    if (!db.contains("transition_index"))
        throw Error(db.at("cell").get<std::string>() + ": the database has no transition index for --ref-slew " +
                    format_number(slew));
    double wanted = slew * time_scale;
    for (const nlohmann::json& value : db.at("transition_index")) {
        double transition = value.get<double>();
        if (std::fabs(wanted - transition) <= reference_slew_tolerance * transition)
            return transition;
    }
    std::string values;
    for (const nlohmann::json& value : db.at("transition_index"))
        values += (values.empty() ? "" : ", ") + number(value.get<double>() / time_scale);
    throw Error("--ref-slew " + format_number(slew) + " is not on the transition index of " +
                db.at("cell").get<std::string>() + " (" + values + ")");
}

MacroCell macro_cell(const LibertyHeader& header, const nlohmann::json& db, double area, double reference)
{
    Scales scales{header.time_scale(), header.current_scale(), header.capacitance_scale()};
    Writer writer{db, scales, db.at("cell"), db.at("inputs"), db.at("outputs"), {}, reference, 0};
    const std::string& cell = writer.cell;
    MacroCell result;
    if (!db.contains("netlist") || !db.at("netlist").is_string())
        throw Error(cell + ": the database does not name its netlist kind");
    std::string kind = db.at("netlist");
    try {
        writer.pins = macro_current_pins(kind);
    } catch (const Error& error) {
        throw Error(cell + ": " + error.what());
    }
    bool extracted = kind == "extracted";

    std::ostringstream text;
    text << "  cell (" << quoted(cell) << ") {\n"
         << "    area : " << number(area) << ";\n"
         << "    " << netlist_attribute << " : " << quoted(kind) << ";\n"
         << pg_pin_groups();
    for (const std::string& pin : writer.inputs)
        text << "    pin (" << quoted(pin) << ") {\n"
             << "      direction : input;\n"
             << "      related_power_pin : \"VPWR\";\n"
             << "      related_ground_pin : \"VGND\";\n"
             << "    }\n";
    for (const std::string& output : writer.outputs)
        text << "    pin (" << quoted(output) << ") {\n"
             << "      direction : output;\n"
             << "      function : " << quoted(db.at("functions").at(output).get<std::string>()) << ";\n"
             << "      related_power_pin : \"VPWR\";\n"
             << "      related_ground_pin : \"VGND\";\n"
             << "    }\n";

    // leakage per state, all of it into VPWR and out of VGND, because the database keeps each
    // state's supply power and not each pin's current
    double vdd = db.at("vdd");
    for (const nlohmann::json& state : db.at("leakage")) {
        double current = state.at("power").get<double>() / vdd / scales.current;
        text << "    leakage_current () {\n"
             << "      when : " << quoted(state.at("when").get<std::string>()) << ";\n"
             << "      pg_current (VPWR) {\n        value : " << number(current) << ";\n      }\n"
             << "      pg_current (VGND) {\n        value : " << number(-current) << ";\n      }\n"
             << "    }\n";
    }

    // compact parameters per state
    if (!db.contains("compact"))
        result.left_out.push_back(cell + ": intrinsic_parasitic: the database has no compact parameters");
    else if (!db.at("compact").at("ok").get<bool>())
        result.left_out.push_back(cell + ": intrinsic_parasitic: " + db.at("compact").at("reason").get<std::string>());
    else
        for (const nlohmann::json& state : db.at("compact").at("states")) {
            text << "    intrinsic_parasitic () {\n"
                 << "      when : " << quoted(state.at("when").get<std::string>()) << ";\n"
                 << "      intrinsic_capacitance (VPWR) {\n"
                 << "        value : " << number(state.at("c_cir").get<double>() / scales.capacitance) << ";\n"
                 << "        reference_pg_pin : VGND;\n      }\n";
            if (extracted)
                text << "      intrinsic_capacitance (VPB) {\n"
                     << "        value : " << number(state.at("c_well").get<double>() / scales.capacitance) << ";\n"
                     << "        reference_pg_pin : VNB;\n      }\n";
            text << "    }\n";
        }

    // events the scaling fit kept
    std::map<size_t, const nlohmann::json*> fits;
    if (db.contains("scaling")) {
        writer.fit_reference = db.at("scaling").at("reference_transition").get<double>();
        for (const nlohmann::json& fit : db.at("scaling").at("events"))
            fits[fit.at("event").get<size_t>()] = &fit;
    } else
        result.left_out.push_back(cell + ": every event: the database has no scaling fit");
    const nlohmann::json& events = db.at("events");
    std::vector<std::vector<KeptEvent>> groups;
    for (size_t k = 0; k < events.size(); ++k) {
        const nlohmann::json& entry = events[k];
        Event event;
        event.pin = entry.at("pin");
        event.edge = edge_of(entry.at("edge"));
        event.side = entry.at("side").get<std::map<std::string, int>>();
        for (const auto& [output, edge] : entry.at("switching").items())
            event.switching[output] = edge_of(edge);
        std::string name = event_name(event, writer.inputs);

        auto fit = fits.find(k);
        if (fit == fits.end()) {
            if (db.contains("scaling"))
                result.left_out.push_back(cell + ": " + name + ": no scaling fit");
            continue;
        }
        if (!fit->second->at("kept").get<bool>()) {
            result.left_out.push_back(cell + ": " + name + ": " + fit->second->at("reason").get<std::string>());
            continue;
        }

        KeptEvent kept{k, event, name, fit->second};
        auto group = std::find_if(groups.begin(), groups.end(), [&](const std::vector<KeptEvent>& members) {
            const Event& other = members.front().event;
            return other.pin == event.pin && other.side == event.side &&
                   writer.related_outputs(other) == writer.related_outputs(event);
        });
        if (group == groups.end())
            groups.push_back({kept});
        else
            group->push_back(kept);
    }
    for (const std::vector<KeptEvent>& group : groups)
        text << writer.dynamic_group(group);
    text << "  }\n";
    result.text = text.str();
    return result;
}

}
