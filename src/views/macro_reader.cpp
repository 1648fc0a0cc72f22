#include "views/macro_reader.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_header.h"
#include "views/macro_writer.h"

#include <algorithm>
#include <set>
#include <tuple>

namespace unripple {

namespace {

std::string join(const std::vector<std::string>& names, const std::string& separator)
{
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : separator) + name;
    return text;
}

struct Reader {
    std::string cell;
    double time_scale = 1, current_scale = 1, capacitance_scale = 1;
    std::map<std::string, std::vector<std::string>> templates;

    [[noreturn]] void fail(const LibGroup& group, const std::string& message) const
    {
        std::string name = group.type;
        if (!group.args.empty())
            name += " (" + group.args.front() + ")";
        throw Error(cell + ": " + name + " at line " + std::to_string(group.line) + ": " + message);
    }

    std::string text(const LibGroup& group, const std::string& name) const
    {
        const LibAttr* attr = group.find(name);
        if (!attr || attr->values.empty())
            fail(group, "no " + name);
        return trim(attr->values.front());
    }

    std::vector<double> numbers(const LibGroup& group, const std::string& name) const
    {
        const LibAttr* attr = group.find(name);
        if (!attr || attr->values.empty())
            fail(group, "no " + name);
        std::string joined;
        for (const std::string& value : attr->values)
            joined += (joined.empty() ? "" : ", ") + value;
        try {
            return parse_number_list(joined);
        } catch (const Error& error) {
            fail(group, name + ": " + error.what());
        }
    }

    double number(const LibGroup& group, const std::string& name) const
    {
        std::vector<double> values = numbers(group, name);
        if (values.size() != 1)
            fail(group, name + " holds " + std::to_string(values.size()) + " numbers, not one");
        return values.front();
    }

    Edge edge(const LibGroup& group, const std::string& name) const
    {
        try {
            return edge_from_name(name);
        } catch (const Error& error) {
            fail(group, error.what());
        }
    }

    std::map<std::string, int> side_state(const LibGroup& group, const std::vector<std::string>& inputs,
                                          const std::string& pin) const
    {
        std::map<std::string, int> state;
        if (group.has("when")) {
            std::string condition = text(group, "when");
            condition.erase(std::remove(condition.begin(), condition.end(), ' '), condition.end());
            size_t start = 0;
            while (true) {
                size_t end = condition.find('&', start);
                std::string literal = condition.substr(start, end == std::string::npos ? end : end - start);
                int value = 1;
                if (!literal.empty() && literal.front() == '!') {
                    value = 0;
                    literal.erase(0, 1);
                }
                if (literal == pin || std::find(inputs.begin(), inputs.end(), literal) == inputs.end() ||
                    state.count(literal))
                    fail(group, "when '" + text(group, "when") + "' is not a state of the inputs other than " + pin);
                state[literal] = value;
                if (end == std::string::npos)
                    break;
                start = end + 1;
            }
        }
        if (state.size() + 1 != inputs.size())
            fail(group, "the side state names " + std::to_string(state.size()) + " of the " +
                            std::to_string(inputs.size() - 1) + " inputs other than " + pin);
        return state;
    }

    void read_switching_group(const LibGroup& dynamic, const LibGroup& group, const MacroModel& model,
                              const std::vector<std::string>& related, MacroEvent& event) const
    {
        const LibAttr* input = group.find("input_switching_condition");
        if (!input || input->values.size() != 1)
            fail(group, "input_switching_condition must name one edge");
        event.edge = edge(group, trim(input->values.front()));
        const LibAttr* output = group.find("output_switching_condition");
        size_t output_edges = output ? output->values.size() : 0;
        if (output_edges != related.size())
            fail(group, "output_switching_condition names " + std::to_string(output_edges) + " edges for " +
                            std::to_string(related.size()) + " related outputs");
        for (size_t i = 0; i < related.size(); ++i)
            event.switching[related[i]] = edge(group, trim(output->values[i]));

        // vectors of one load, joined over the pg pins
        std::map<std::vector<double>, MacroLoad> by_load;
        std::vector<std::vector<double>> order;
        std::set<std::string> pins_seen;
        bool transition_read = false;
        for (const LibGroup* current : group.children("pg_current")) {
            if (current->args.empty())
                fail(*current, "no pg pin named");
            std::string pin = current->args.front();
            const std::vector<std::string>& pins = model.pins;
            if (std::find(pins.begin(), pins.end(), pin) == pins.end())
                fail(*current, "not a pg pin whose current a cell of " + model.netlist + " netlists carries (" +
                                   join(pins, ", ") + ")");
            if (!pins_seen.insert(pin).second)
                fail(*current, "written twice");
            for (const LibGroup* vector : current->children("vector")) {
                if (vector->args.empty() || !templates.count(vector->args.front()))
                    fail(*vector, "no pg_current_template of that name");
                const std::vector<std::string>& variables = templates.at(vector->args.front());
                if (variables.size() != related.size() + 2)
                    fail(*vector, "its template has " + std::to_string(variables.size()) + " variables for " +
                                      std::to_string(related.size()) + " related outputs");

                double transition = number(*vector, "index_1") * time_scale;
                if (transition_read && transition != event.transition)
                    fail(*vector, "its transition differs from the event's other vectors");
                event.transition = transition;
                transition_read = true;

                std::vector<double> key;
                std::map<std::string, double> loads;
                for (size_t i = 0; i < related.size(); ++i) {
                    double load = number(*vector, "index_" + std::to_string(i + 2)) * capacitance_scale;
                    loads[related[i]] = load;
                    key.push_back(load);
                }
                if (related.empty()) {
                    double load = number(*vector, output_load_attribute) * capacitance_scale;
                    loads[model.outputs.front()] = load;
                    key.push_back(load);
                }

                std::vector<double> times = numbers(*vector, "index_" + std::to_string(related.size() + 2));
                std::vector<double> values = numbers(*vector, "values");
                if (times.size() != values.size())
                    fail(*vector, std::to_string(times.size()) + " times and " + std::to_string(values.size()) +
                                      " values");
                if (times.size() < 2)
                    fail(*vector, "fewer than two points");
                double origin = number(*vector, "reference_time");
                Pwl wave;
                for (size_t i = 0; i < times.size(); ++i) {
                    if (i > 0 && !(times[i] > times[i - 1]))
                        fail(*vector, "its times do not increase at point " + std::to_string(i));
                    wave.time.push_back((times[i] - origin) * time_scale);
                    wave.current.push_back(values[i] * current_scale);
                }

                double width_ref = number(*vector, width_ref_attribute) * time_scale;
                double slope = number(*vector, slope_attribute);
                std::optional<double> paper;
                if (vector->has(paper_width_ref_attribute))
                    paper = number(*vector, paper_width_ref_attribute) * time_scale;

                auto found = by_load.find(key);
                if (found == by_load.end()) {
                    order.push_back(key);
                    MacroLoad load{loads, {}, width_ref, slope, paper};
                    found = by_load.emplace(key, load).first;
                } else if (found->second.width_ref != width_ref || found->second.slope != slope ||
                           found->second.paper_width_ref != paper)
                    fail(*vector, "its fitted widths differ from another pg pin's at the same load");
                if (!found->second.waves.emplace(pin, wave).second)
                    fail(*vector, "a second vector of " + pin + " at the same load");
            }
        }
        for (const std::string& pin : model.pins)
            if (!pins_seen.count(pin))
                fail(group, "no pg_current of " + pin + ", which a cell of " + model.netlist + " netlists carries");
        if (order.empty())
            fail(dynamic, "no vector");
        for (const std::vector<double>& key : order) {
            const MacroLoad& load = by_load.at(key);
            if (load.waves.size() != model.pins.size())
                fail(group, "a load has vectors of " + std::to_string(load.waves.size()) + " of the " +
                                std::to_string(model.pins.size()) + " pg pins");
            event.loads.push_back(load);
        }
    }
};

}

MacroModel read_macro_cell(const LibGroup& library, const std::string& cell)
{
    Reader reader;
    reader.cell = cell;
    try {
        LibertyHeader header = read_header(library);
        reader.time_scale = header.time_scale();
        reader.current_scale = header.current_scale();
        reader.capacitance_scale = header.capacitance_scale();
    } catch (const Error& error) {
        throw Error(cell + ": the macro library's header: " + error.what());
    }
    for (const LibGroup* group : library.children("pg_current_template")) {
        if (group->args.empty())
            reader.fail(*group, "no name");
        std::vector<std::string>& variables = reader.templates[group->args.front()];
        for (size_t i = 1; group->has("variable_" + std::to_string(i)); ++i)
            variables.push_back(reader.text(*group, "variable_" + std::to_string(i)));
        if (variables.size() < 2 || variables.front() != "input_net_transition" || variables.back() != "time" ||
            std::any_of(variables.begin() + 1, variables.end() - 1,
                        [](const std::string& name) { return name != "total_output_net_capacitance"; }))
            reader.fail(*group, "not a transition, output loads and time");
    }

    const LibGroup* group = library.child("cell", cell);
    if (!group)
        throw Error(cell + ": not in the macro library");
    MacroModel model;
    model.cell = cell;
    model.netlist = reader.text(*group, netlist_attribute);
    try {
        model.pins = macro_current_pins(model.netlist);
    } catch (const Error& error) {
        reader.fail(*group, error.what());
    }
    bool extracted = model.netlist == "extracted";
    for (const LibGroup* pin : group->children("pin")) {
        if (pin->args.empty())
            reader.fail(*pin, "no pin name");
        std::string direction = reader.text(*pin, "direction");
        if (direction == "input")
            model.inputs.push_back(pin->args.front());
        else if (direction == "output")
            model.outputs.push_back(pin->args.front());
        else
            reader.fail(*pin, "direction '" + direction + "'");
    }
    if (model.inputs.empty() || model.outputs.empty())
        reader.fail(*group, "no input or no output pin");

    std::set<std::tuple<std::string, std::map<std::string, int>, std::vector<std::string>>> conditions;
    for (const LibGroup* dynamic : group->children("dynamic_current")) {
        std::string pin = reader.text(*dynamic, "related_inputs");
        if (std::find(model.inputs.begin(), model.inputs.end(), pin) == model.inputs.end())
            reader.fail(*dynamic, "related_inputs '" + pin + "' is not one input of the cell");
        std::vector<std::string> related;
        if (dynamic->has("related_outputs"))
            related = split_words(reader.text(*dynamic, "related_outputs"));
        for (const std::string& output : related)
            if (std::find(model.outputs.begin(), model.outputs.end(), output) == model.outputs.end())
                reader.fail(*dynamic, "related_outputs names " + output + ", not an output of the cell");
        std::map<std::string, int> side = reader.side_state(*dynamic, model.inputs, pin);
        if (!conditions.insert({pin, side, related}).second)
            reader.fail(*dynamic, "a second dynamic_current of the same when, related_inputs and related_outputs");

        std::vector<const LibGroup*> switching = dynamic->children("switching_group");
        if (switching.empty())
            reader.fail(*dynamic, "no switching_group");
        std::set<std::pair<Edge, std::map<std::string, Edge>>> edges;
        for (const LibGroup* entry : switching) {
            MacroEvent event;
            event.pin = pin;
            event.side = side;
            reader.read_switching_group(*dynamic, *entry, model, related, event);
            if (!edges.insert({event.edge, event.switching}).second)
                reader.fail(*entry, "a second switching_group of the same input and output edges");
            model.events.push_back(event);
        }
    }

    for (const LibGroup* parasitic : group->children("intrinsic_parasitic")) {
        MacroState state;
        state.when = reader.text(*parasitic, "when");
        bool cir = false, well = false;
        for (const LibGroup* capacitance : parasitic->children("intrinsic_capacitance")) {
            std::string from = capacitance->args.empty() ? "" : capacitance->args.front();
            std::string to = reader.text(*capacitance, "reference_pg_pin");
            double value = reader.number(*capacitance, "value") * reader.capacitance_scale;
            if (from == "VPWR" && to == "VGND" && !cir) {
                state.c_cir = value;
                cir = true;
            } else if (from == "VPB" && to == "VNB" && !well && extracted) {
                state.c_well = value;
                well = true;
            } else
                reader.fail(*capacitance, extracted ? "neither VPWR to VGND nor VPB to VNB, or written twice"
                                                    : "not VPWR to VGND, the one capacitance of a plain netlist's "
                                                      "cell, or written twice");
        }
        if (!cir)
            reader.fail(*parasitic, "lacks the capacitance from VPWR to VGND");
        if (extracted && !well)
            reader.fail(*parasitic, "lacks the capacitance from VPB to VNB, which an extracted netlist's cell holds");
        model.states.push_back(state);
    }
    return model;
}

MacroModel read_macro_cell_file(const std::string& path, const std::string& cell)
{
    return read_macro_cell(parse_liberty_file_cells(path, {cell}), cell);
}

}
