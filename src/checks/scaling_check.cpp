#include "checks/scaling_check.h"
#include "char/boolexpr.h"
#include "char/characterise.h"
#include "char/scaling.h"
#include "char/simulate.h"
#include "checks/energy_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "views/liberty_input.h"
#include "views/macro_reader.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>

namespace unripple {

std::string event_key(const Event& event)
{
    std::string key = event.pin + "_" + edge_name(event.edge);
    for (const auto& [pin, value] : event.side)
        key += "_" + pin + "=" + std::to_string(value);
    return key;
}

std::string left_out_key(const std::string& cell, const Event& event, const std::string& netlist_kind)
{
    return (netlist_kind == "plain" ? std::string("macro:") : "macro_" + netlist_kind + ":") + cell + "/" +
           event_key(event) + "/present";
}

std::set<std::string> pending_keys(const std::string& path)
{
    if (!file_exists(path))
        throw Error("missing pending list " + path);
    std::set<std::string> keys;
    for (const std::string& raw : list_lines(path)) {
        std::string line = trim(raw);
        if (line.empty() || line.front() == '#')
            continue;
        keys.insert(split_words(line).front());
    }
    return keys;
}

namespace {

struct TimingTables {
    std::vector<double> transitions;                        // index_1 of every delay table, library units
    std::map<std::string, double> smallest_load;            // by output, library units
};

TimingTables timing_tables(const LibGroup& cell, const std::string& name)
{
    TimingTables tables;
    for (const LibGroup* pin : cell.children("pin")) {
        std::string output = pin->args.empty() ? "" : pin->args.front();
        for (const LibGroup* timing : pin->children("timing"))
            for (const LibGroup* table : timing->children("cell_rise")) {
                const LibAttr* index_1 = table->find("index_1");
                const LibAttr* index_2 = table->find("index_2");
                if (!index_1 || !index_2)
                    throw Error(name + ": a cell_rise table at line " + std::to_string(table->line) +
                                " lacks index_1 or index_2");
                for (const std::string& text : index_1->values)
                    for (double value : parse_number_list(text))
                        tables.transitions.push_back(value);
                for (const std::string& text : index_2->values)
                    for (double value : parse_number_list(text)) {
                        auto found = tables.smallest_load.find(output);
                        if (found == tables.smallest_load.end() || value < found->second)
                            tables.smallest_load[output] = value;
                    }
            }
    }
    if (tables.transitions.empty())
        throw Error(name + " has no delay table in the timing library");
    std::sort(tables.transitions.begin(), tables.transitions.end());
    tables.transitions.erase(std::unique(tables.transitions.begin(), tables.transitions.end()),
                             tables.transitions.end());
    return tables;
}

// the slowest output transition that the timing library gives an output at this point
double output_transition(const LibGroup& cell, const std::string& output, const std::string& related,
                         double transition, double load, double time_unit, double cap_unit)
{
    const LibGroup* pin = cell.child("pin", output);
    if (!pin)
        return 0;
    double longest = 0;
    for (const LibGroup* timing : pin->children("timing")) {
        if (!related.empty() && (!timing->has("related_pin") || timing->value("related_pin") != related))
            continue;
        for (const char* kind : {"rise_transition", "fall_transition"})
            for (const LibGroup* table : timing->children(kind))
                longest = std::max(longest, table_lookup(*table, transition / time_unit, load / cap_unit) * time_unit);
    }
    return longest;
}

bool same_state(const MacroEvent& macro, const Event& event)
{
    if (macro.pin != event.pin || macro.edge != event.edge || macro.side != event.side)
        return false;
    return macro.switching == event.switching;
}

std::string percent(double value)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << value;
    return text.str();
}

std::string loads_text(const std::map<std::string, double>& loads)
{
    std::string text;
    for (const auto& [output, load] : loads)
        text += (text.empty() ? "" : ", ") + output + " " + format_number(load * 1e12) + " pF";
    return text;
}

std::string names_text(const std::vector<std::string>& names)
{
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : " ") + name;
    return text;
}

std::string switching_text(const std::map<std::string, Edge>& switching)
{
    if (switching.empty())
        return "no output";
    std::string text;
    for (const auto& [output, edge] : switching)
        text += (text.empty() ? "" : " and ") + output + " " + edge_name(edge);
    return text;
}

// Another cell's macro matches no event of the truth table, which shows only after the runs, so its
// pins and events are held to the timing library's cell and functions first.
void check_macro_against_timing(const MacroModel& model, const LibGroup& cell, const std::string& macro,
                                const std::string& liberty)
{
    std::vector<std::string> inputs = cell_pins(cell, "input"), outputs = cell_pins(cell, "output");
    std::vector<std::string> macro_inputs = model.inputs, macro_outputs = model.outputs;
    std::sort(macro_inputs.begin(), macro_inputs.end());
    std::sort(macro_outputs.begin(), macro_outputs.end());
    if (macro_inputs != inputs || macro_outputs != outputs)
        throw Error(macro + ": " + model.cell + " has inputs " + names_text(macro_inputs) + " and outputs " +
                    names_text(macro_outputs) + ", but in " + liberty + " it has inputs " + names_text(inputs) +
                    " and outputs " + names_text(outputs) + ", so the macro library holds another cell");

    std::map<std::string, std::string> functions;
    for (const std::string& output : outputs) {
        const LibGroup* pin = cell.child("pin", output);
        if (!pin->has("function"))
            throw Error(liberty + ": " + model.cell + " pin " + output + " has no function to judge the macro "
                        "library's events by");
        functions[output] = pin->value("function");
    }
    for (const MacroEvent& macro_event : model.events) {
        std::map<std::string, int> before = macro_event.side;
        before[macro_event.pin] = macro_event.edge == Edge::rise ? 0 : 1;
        std::map<std::string, int> after = before;
        after[macro_event.pin] = 1 - before[macro_event.pin];
        std::map<std::string, Edge> switching;
        for (const auto& [output, function] : functions) {
            bool was = eval_bool(function, before), now = eval_bool(function, after);
            if (was != now)
                switching[output] = now ? Edge::rise : Edge::fall;
        }
        if (switching != macro_event.switching) {
            std::string name = macro_event.pin + " " + edge_name(macro_event.edge);
            if (!macro_event.side.empty())
                name += " " + state_condition(model.inputs, macro_event.side);
            throw Error(macro + ": " + model.cell + " " + name + " switches " + switching_text(macro_event.switching) +
                        ", but the functions of " + liberty + " switch " + switching_text(switching) +
                        ", so the macro library holds another cell's currents");
        }
    }
}

}

int run_scaling_check(const ScalingCheckOptions& options)
{
    LibGroup macro_library = parse_liberty_file_cells(options.macro, {options.cell});
    LibertyHeader header = read_liberty_header(macro_library, options.macro);
    if (const LibGroup* cell = macro_library.child("cell", options.cell))
        check_liberty_cell(macro_library, *cell, options.macro);
    MacroModel model;
    try {
        model = read_macro_cell(macro_library, options.cell);
    } catch (const Error& error) {
        throw Error(options.macro + ": " + error.what());
    }

    // the kit's netlist is the plain one, so a library of extracted currents needs its own netlist
    if (model.netlist != "plain" && options.netlist.empty())
        throw Error(options.cell + ": the macro library holds currents of " + model.netlist +
                    " netlists, so the check needs --netlist-file with that netlist");

    LibGroup timing = parse_liberty_file_cells(options.liberty, {options.cell});
    const LibGroup* timing_cell = timing.child("cell", options.cell);
    if (!timing_cell)
        throw Error(options.liberty + " has no cell " + options.cell);
    check_liberty_cell(timing, *timing_cell, options.liberty);
    check_macro_against_timing(model, *timing_cell, options.macro, options.liberty);
    double time_unit = header.time_scale();
    double cap_unit = header.capacitance_scale();
    TimingTables tables;
    try {
        tables = timing_tables(*timing_cell, options.cell);
    } catch (const Error& error) {
        throw Error(options.liberty + ": " + error.what());
    }
    std::vector<double> index;
    for (double value : tables.transitions)
        index.push_back(value * time_unit);
    std::vector<double> unseen = read_unseen_transitions(options.points, index);
    std::set<std::string> pending = pending_keys(options.pending);
    Corner corner = parse_corner(header.operating.name);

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
    std::vector<Event> events = enumerate_events(simulator.run_dc(setup).table);

    // every event of the truth table, held by the macro library or listed as left out
    struct Judged {
        const Event* event;
        const MacroEvent* macro;
        size_t load;
        double transition;
    };
    std::vector<Judged> judged;
    std::vector<std::pair<const CellSetup*, PointSpec>> points;
    std::vector<std::string> left_out, unlisted;
    for (const Event& event : events) {
        auto found = std::find_if(model.events.begin(), model.events.end(),
                                  [&](const MacroEvent& macro) { return same_state(macro, event); });
        if (found == model.events.end()) {
            left_out.push_back(event_name(event, setup.subckt.inputs));
            std::string key = left_out_key(options.cell, event, model.netlist);
            if (!pending.count(key))
                unlisted.push_back(key);
            continue;
        }
        for (size_t l = 0; l < found->loads.size(); ++l)
            for (double transition : unseen) {
                PointSpec spec;
                spec.event = event;
                spec.transition = transition;
                for (const std::string& output : setup.subckt.outputs) {
                    auto load = found->loads[l].loads.find(output);
                    if (load != found->loads[l].loads.end())
                        spec.loads[output] = load->second;
                    else if (tables.smallest_load.count(output))
                        spec.loads[output] = tables.smallest_load.at(output) * cap_unit;
                    else
                        throw Error(options.cell + ": no load for " + output);
                }
                double ramp = ramp_time(transition, setup.thresholds, event.edge);
                double settle = 0;
                if (event.hidden()) {
                    const std::string& output = found->loads[l].loads.begin()->first;
                    settle = output_transition(*timing_cell, output, "", index.front(),
                                               spec.loads.at(output), time_unit, cap_unit);
                    spec.stop_after_ramp = std::max({hidden_floor, hidden_ramps * ramp, settle_transitions * settle});
                    spec.max_step = std::max(0.1e-12, ramp / 10);
                } else {
                    for (const auto& [output, edge] : event.switching)
                        settle = std::max(settle, output_transition(*timing_cell, output, event.pin, transition,
                                                                    spec.loads.at(output), time_unit, cap_unit));
                    spec.stop_after_ramp =
                        std::max({switching_floor, switching_ramps * ramp, settle_transitions * settle});
                    spec.max_step = std::max(0.1e-12, std::max(ramp, settle) / 10);
                }
                points.push_back({&setup, spec});
                judged.push_back({&event, &*found, l, transition});
            }
    }
    std::vector<PointOutcome> outcomes = simulator.run_points(points, "scaling");

    int not_closer = 0;
    double worst_ratio = 0;
    std::string worst_text = "none";
    std::ostringstream table;
    table << "| event | load | transition (ns) | beta | unscaled NRMSE (%) | scaled NRMSE (%) | closer |\n"
          << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (size_t i = 0; i < judged.size(); ++i) {
        const Judged& item = judged[i];
        std::string name = event_name(*item.event, setup.subckt.inputs);
        const MacroLoad& load = item.macro->loads[item.load];
        if (!outcomes[i].ok)
            throw Error(options.cell + " " + name + " at " + format_number(item.transition * 1e9) + " ns: " +
                        outcomes[i].error);
        WidthFit fit;
        fit.width_ref = load.width_ref;
        fit.slope = load.slope;
        double beta = scaling_factor(fit, item.transition, item.macro->transition);
        std::map<std::string, Pwl> scaled;
        for (const auto& [pin, wave] : load.waves)
            scaled[pin] = scale_waveform(wave, beta);

        // the pins the macro library holds, each of which the direct run must have
        std::map<std::string, Pwl> direct;
        for (const std::string& held : model.pins) {
            auto found = outcomes[i].result.waves.find(held);
            if (found == outcomes[i].result.waves.end())
                throw Error(options.cell + " " + name + " at " + format_number(item.transition * 1e9) +
                            " ns: the direct run has no waveform of " + held);
            direct[held] = found->second;
        }
        std::string pin = strongest_pin(load.waves);
        WaveFigures unscaled_figures = compare_waveforms(load.waves, direct, pin);
        WaveFigures scaled_figures = compare_waveforms(scaled, direct, pin);
        bool closer = closer_than_reference(scaled_figures.nrmse_pct, unscaled_figures.nrmse_pct);
        not_closer += !closer;
        double ratio = scaled_figures.nrmse_pct / unscaled_figures.nrmse_pct;
        if (worst_text == "none" || ratio > worst_ratio) {
            worst_ratio = ratio;
            worst_text = name + " at " + loads_text(load.loads) + ", " + format_number(item.transition * 1e9) + " ns";
        }
        table << "| " << name << " | " << loads_text(load.loads) << " | " << item.transition * 1e9 << " | "
              << std::setprecision(4) << beta << " | " << percent(unscaled_figures.nrmse_pct) << " | "
              << percent(scaled_figures.nrmse_pct) << " | " << (closer ? "yes" : "no") << " |\n";
    }

    int failures = not_closer + int(unlisted.size());
    std::string pins;
    for (const std::string& held : model.pins)
        pins += (pins.empty() ? "" : " ") + held;
    std::cout << "scaling: " << options.cell << ": currents of " << model.netlist << " netlists, pins compared: "
              << pins << std::endl;
    std::cout << "scaling: " << options.cell << ": " << events.size() << " events, " << left_out.size()
              << " left out of the macro library, " << judged.size() << " direct runs, worst ratio of scaled to "
              << "unscaled NRMSE at " << worst_text << std::endl;
    for (const std::string& key : unlisted)
        std::cout << "scaling: left out of the macro library and not on " << options.pending << ": " << key << std::endl;
    std::cout << "points = " << judged.size() << std::endl;
    std::cout << "pins = " << model.pins.size() << std::endl;
    std::cout << "points_not_closer = " << not_closer << std::endl;
    std::cout << "events_left_out = " << left_out.size() << std::endl;
    std::cout << "events_unlisted = " << unlisted.size() << std::endl;
    std::cout << "worst_ratio = " << std::setprecision(6) << worst_ratio << std::endl;
    std::cout << "failures = " << failures << std::endl;
    std::cout << "scaling check " << (failures == 0 ? "passed" : "failed") << ": " << not_closer
              << " points where the scaled waveform is not closer than the unscaled one, " << unlisted.size()
              << " events left out and not listed" << std::endl;
    if (!options.report.empty()) {
        std::string text = "The macro library holds currents of " + model.netlist + " netlists, and NRMSE is taken over " +
                           std::to_string(model.pins.size()) + " pg pins together (" + pins + ").\n\n" + table.str();
        if (!left_out.empty()) {
            text += "\nLeft out of the macro library:";
            for (size_t k = 0; k < left_out.size(); ++k)
                text += std::string(k ? "," : "") + " " + left_out[k];
            text += ".\n";
        }
        write_atomic(options.report, text);
    }
    if (options.report_only)
        return 0;
    return failures == 0 ? 0 : 1;
}

}
