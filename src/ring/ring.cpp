#include "ring/ring.h"

#include "char/boolexpr.h"
#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "views/charge_file.h"
#include "views/liberty_writer.h"
#include "views/netlist_report.h"
#include "views/verilog_writer.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

namespace {

const std::set<std::string> emit_kinds = {"sdf", "specify", "spice"};

std::string optional_value(const LibGroup& group, const std::string& name)
{
    return group.has(name) ? group.value(name) : "";
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    size_t start = 0;
    while (true) {
        size_t comma = text.find(',', start);
        items.push_back(trim(text.substr(start, comma == std::string::npos ? std::string::npos : comma - start)));
        if (comma == std::string::npos)
            return items;
        start = comma + 1;
    }
}

std::string state_text(const std::map<std::string, int>& side, const std::vector<std::string>& inputs)
{
    std::string text;
    for (const std::string& input : inputs)
        if (side.count(input))
            text += (text.empty() ? "" : ",") + input + "=" + std::to_string(side.at(input));
    return text.empty() ? "no side input" : text;
}

// the output's value with the ring pin at value and the others in side
int output_value(const std::string& function, const std::string& pin, int value, const std::map<std::string, int>& side)
{
    std::map<std::string, int> values = side;
    values[pin] = value;
    return eval_bool(function, values) ? 1 : 0;
}

// the first output, in Liberty order, that inverts the pin in this side state, or empty
std::string inverting_output(const std::vector<std::string>& outputs, const std::map<std::string, std::string>& functions,
                             const std::string& pin, const std::map<std::string, int>& side)
{
    for (const std::string& output : outputs) {
        const std::string& function = functions.at(output);
        if (output_value(function, pin, 0, side) == 1 && output_value(function, pin, 1, side) == 0)
            return output;
    }
    return "";
}

// every side state of a pin in truth-table order, the first other input the most significant
std::vector<std::map<std::string, int>> side_states(const std::string& pin, const std::vector<std::string>& inputs)
{
    std::vector<std::string> others;
    for (const std::string& input : inputs)
        if (input != pin)
            others.push_back(input);
    std::vector<std::map<std::string, int>> states;
    for (size_t row = 0; row < (size_t(1) << others.size()); ++row) {
        std::map<std::string, int> state;
        for (size_t k = 0; k < others.size(); ++k)
            state[others[k]] = int((row >> (others.size() - 1 - k)) & 1);
        states.push_back(state);
    }
    return states;
}

Table2 stage_table(const TimingArc& arc, const std::string& name, const std::string& cell)
{
    auto found = arc.tables.find(name);
    if (found == arc.tables.end())
        throw Error(cell + ": the timing group of " + arc.name() + " has no " + name);
    const LibertyTable& table = found->second;
    if (table.index_2.empty())
        throw Error(cell + ": " + arc.name() + " " + name + " has no load index");
    Table2 out{table.index_1, table.index_2, table.values};
    check_table(out);
    return out;
}

// the state's own timing group of a pin pair and sense, else the unconditional one, or nullptr
const TimingArc* state_group(const CellTables& cell, const std::string& pin, const std::string& output,
                             const std::map<std::string, int>& side, const std::string& sense)
{
    const TimingArc* chosen = nullptr;
    for (const TimingArc& arc : cell.timing)
        if (arc.related == pin && arc.output == output && !arc.when.empty() && arc.sense == sense &&
            eval_bool(arc.when, side)) {
            if (chosen)
                throw Error(cell.name + ": two timing groups of " + pin + " to " + output + " hold in one side state");
            chosen = &arc;
        }
    if (!chosen)
        for (const TimingArc& arc : cell.timing)
            if (arc.related == pin && arc.output == output && arc.when.empty() && arc.sense == sense)
                chosen = &arc;
    return chosen;
}

// an SI charge sweep in library units
Table2 library_units(const Table2& table, double time_scale, double capacitance_scale)
{
    Table2 out = table;
    for (double& value : out.index_1)
        value /= time_scale;
    for (double& value : out.index_2)
        value /= capacitance_scale;
    for (auto& row : out.values)
        for (double& value : row)
            value /= capacitance_scale;
    return out;
}

double pin_number(const LibGroup& pin, const std::string& name, double fallback)
{
    if (!pin.has(name))
        return fallback;
    double value = 0;
    if (!read_double(pin.value(name), value) || !(value > 0))
        throw Error("pin " + pin.args.at(0) + " has a " + name + " that is not a positive number");
    return value;
}

// the per-cell folder's name from the library's own name, as lib makes it
std::string folder_of_library(const LibGroup& library, const std::string& cell, const std::string& origin)
{
    if (library.args.empty())
        throw Error(origin + ": the library group has no name");
    const std::string& name = library.args.front();
    std::string prefix = "unripple_" + kit_for_cell(cell).library + "__";
    if (name.compare(0, prefix.size(), prefix) != 0 || name.size() == prefix.size())
        throw Error(origin + ": library " + name + " was not written by unripple lib, so its charge file is unknown");
    return name.substr(prefix.size());
}

bool holds(const std::string& when, const std::map<std::string, int>& side, const std::string& pin,
           const std::string& where)
{
    std::string text = trim(when);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        text = text.substr(1, text.size() - 2);
    std::map<std::string, int> values = side;
    try {
        values[pin] = 0;
        bool low = eval_bool(text, values);
        values[pin] = 1;
        if (eval_bool(text, values) != low)
            throw Error(where + ": when \"" + text + "\" names the ring pin " + pin);
        return low;
    } catch (const Error&) {
        throw;
    } catch (const std::exception& failure) {
        throw Error(where + ": when \"" + text + "\" does not read: " + failure.what());
    }
}

std::string quoted_value(const std::string& line)
{
    size_t open = line.find('"'), close = line.rfind('"');
    if (open == std::string::npos || close == open)
        return "";
    return line.substr(open + 1, close - open - 1);
}

}

std::string ring_cell_library(const std::string& library_text, const std::string& origin, const std::string& cell,
                              const std::string& pin, const std::map<std::string, int>& side)
{
    LibraryParts parts = split_library(library_text, origin);
    auto found = parts.cells.find(cell);
    if (found == parts.cells.end())
        throw Error(cell + " is not a cell of " + origin);

    // the cell's groups, line by line: an internal_power group is held back until its end
    std::vector<std::string> lines = split_lines(found->second);
    std::string body, current_pin, group;
    std::string group_indent;
    int kept = 0, cut = 0;
    std::string related, when;
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        std::string text = trim(line);
        if (!group_indent.empty()) {
            group += line + "\n";
            if (text.rfind("related_pin", 0) == 0)
                related = quoted_value(text);
            else if (text.rfind("when", 0) == 0)
                when = quoted_value(text);
            if (line == group_indent + "}") {
                bool ours = current_pin == pin ? related.empty() || related == pin : related == pin;
                std::string where = origin + ": " + cell + " pin " + current_pin + " internal_power" +
                                    (related.empty() ? "" : " of " + related);
                if (!ours || when.empty() || holds(when, side, pin, where)) {
                    body += group;
                    kept += ours && current_pin != pin;
                } else
                    ++cut;
                group_indent.clear();
            }
            continue;
        }
        if (text.rfind("pin (", 0) == 0)
            current_pin = quoted_value(text);
        if (text == "internal_power () {") {
            group_indent = line.substr(0, line.find_first_not_of(' '));
            group = line + "\n";
            related.clear();
            when.clear();
            continue;
        }
        body += line + "\n";
    }
    if (!group_indent.empty())
        throw Error(origin + ": " + cell + " ends inside an internal_power group");
    if (kept == 0)
        throw Error(origin + ": " + cell + " has no internal_power group of an output related to " + pin +
                    " that holds in the ring's state");

    // the header, a note of the cut, the templates that the cell names
    LibraryParts ring;
    std::vector<std::string> header = split_lines(parts.header);
    if (header.empty())
        throw Error(origin + ": the library has no header");
    std::string state;
    for (const auto& [input, value] : side)
        state += (state.empty() ? "" : ", ") + input + "=" + std::to_string(value);
    ring.header = header.front() + "\n  /* cut by unripple ro for report_power on a ring through " + pin + " with " +
                  (state.empty() ? "no side input" : state) + ": " + std::to_string(cut) +
                  (cut == 1 ? " internal_power group" : " internal_power groups") + " of " + pin +
                  " whose when does not hold left out */\n";
    for (size_t i = 1; i < header.size(); ++i)
        ring.header += header[i] + "\n";
    for (const auto& [name, template_text] : parts.templates)
        if (body.find("(" + name + ")") != std::string::npos)
            ring.templates[name] = template_text;
    ring.cells[cell] = body;
    return render_library(ring);
}

std::string short_cell_name(const std::string& cell)
{
    std::string name = cell;
    size_t split = name.rfind("__");
    if (split != std::string::npos)
        name = name.substr(split + 2);
    size_t drive = name.rfind('_');
    if (drive != std::string::npos && drive + 1 < name.size() &&
        std::all_of(name.begin() + long(drive) + 1, name.end(), [](char c) { return std::isdigit(c); }))
        name = name.substr(0, drive);
    return name;
}

void check_ring_name(const std::string& name)
{
    if (name.empty())
        throw Error("the ring name is empty");
    if (name.front() == '.')
        throw Error("the ring name " + name + " starts with a dot; it must name a folder inside build/ro");
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-' && c != '.')
            throw Error("the ring name " + name + " holds '" + std::string(1, c) +
                        "'; use letters, digits, dots, dashes and underscores, so that it stays inside build/ro");
}

std::map<std::string, int> parse_side_state(const std::string& text, const std::string& pin,
                                            const std::vector<std::string>& inputs)
{
    std::map<std::string, int> state;
    for (const std::string& item : split_list(text)) {
        size_t equals = item.find('=');
        if (item.empty() || equals == std::string::npos)
            throw Error("--state " + text + ": each item must read PIN=0 or PIN=1");
        std::string name = trim(item.substr(0, equals));
        std::string value = trim(item.substr(equals + 1));
        if (name == pin)
            throw Error("--state " + text + " names the ring pin " + pin + ", which the ring drives");
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw Error("--state " + text + ": " + name + " is not an input of the cell");
        if (value != "0" && value != "1")
            throw Error("--state " + text + ": " + name + " must be 0 or 1, not " + value);
        if (!state.emplace(name, value == "1").second)
            throw Error("--state " + text + " names " + name + " twice");
    }
    for (const std::string& input : inputs)
        if (input != pin && !state.count(input))
            throw Error("--state " + text + " leaves out the side input " + input);
    return state;
}

Ring plan_ring(const RingOptions& options)
{
    Ring ring;
    ring.cell = options.cell;
    ring.stages = options.stages;
    ring.command = options.command;

    // options that need no library
    if (options.stages < 3 || options.stages % 2 == 0)
        throw Error("a ring needs an odd number of stages, three or more, not " + std::to_string(options.stages));
    if (!std::isfinite(options.wire_cap) || options.wire_cap < 0)
        throw Error("--wire-cap must be zero or more, not " + format_number(options.wire_cap));
    for (const std::string& kind : split_list(options.emit)) {
        if (!emit_kinds.count(kind))
            throw Error("--emit " + options.emit + ": unknown kind '" + kind + "'; the kinds are sdf, specify and spice");
        ring.emit.insert(kind);
    }
    ring.name = options.name.empty() ? "ro" + std::to_string(options.stages) + "_" + short_cell_name(options.cell)
                                     : options.name;
    check_ring_name(ring.name);

    // the ring folder is replaced whole, so the library must lie outside it
    fs::path ring_folder = fs::weakly_canonical(fs::absolute(fs::path(options.build) / "ro" / ring.name));
    fs::path library_file = fs::weakly_canonical(fs::absolute(options.lib));
    if (std::mismatch(ring_folder.begin(), ring_folder.end(), library_file.begin(), library_file.end()).first ==
        ring_folder.end())
        throw Error("the library " + options.lib + " lies in the ring folder " + (fs::path(options.build) / "ro" / ring.name).string() +
                    ", which ro replaces whole; give a library outside it");

    // the cell in the library
    if (!file_exists(options.lib))
        throw Error("no library " + options.lib);
    ring.liberty = options.lib;
    ring.liberty_sha256 = sha256_file(options.lib);
    LibGroup library = parse_liberty_file(options.lib);
    const LibGroup* cell = library.child("cell", options.cell);
    if (!cell)
        throw Error(options.cell + " is not a cell of " + options.lib);
    LibraryTables tables = read_library_tables(library, options.lib, {options.cell});
    const CellTables& cell_tables = tables.cells.at(options.cell);
    ring.time_scale = tables.time_scale;
    ring.capacitance_scale = tables.capacitance_scale;

    std::map<std::string, std::string> functions;
    std::map<std::string, const LibGroup*> pins;
    for (const LibGroup* pin : cell->children("pin")) {
        const std::string& name = pin->args.at(0);
        pins[name] = pin;
        std::string direction = optional_value(*pin, "direction");
        if (direction == "input")
            ring.inputs.push_back(name);
        else if (direction == "output") {
            ring.outputs.push_back(name);
            functions[name] = pin->value("function");
        } else
            throw Error(options.cell + ": pin " + name + " is neither an input nor an output, which a ring cannot use");
    }
    if (ring.outputs.empty())
        throw Error(options.cell + " has no output");

    // the pin, the side state and the output through which the ring inverts
    std::vector<std::string> candidates = ring.inputs;
    if (!options.pin.empty()) {
        if (std::find(ring.inputs.begin(), ring.inputs.end(), options.pin) == ring.inputs.end())
            throw Error(options.pin + " is not an input pin of " + options.cell);
        candidates = {options.pin};
    } else if (!options.state.empty()) {
        // the one input that the state leaves out is the ring pin
        candidates.clear();
        std::set<std::string> named;
        for (std::string item : split_list(options.state))
            named.insert(trim(item.substr(0, item.find('='))));
        for (const std::string& input : ring.inputs)
            if (!named.count(input))
                candidates.push_back(input);
        if (candidates.size() != 1)
            candidates = ring.inputs;
    }
    for (const std::string& pin : candidates) {
        std::vector<std::map<std::string, int>> states;
        if (options.state.empty())
            states = side_states(pin, ring.inputs);
        else
            states = {parse_side_state(options.state, pin, ring.inputs)};
        for (const auto& state : states) {
            std::string output = inverting_output(ring.outputs, functions, pin, state);
            if (!output.empty()) {
                ring.pin = pin;
                ring.side = state;
                ring.output = output;
                break;
            }
        }
        if (!ring.pin.empty())
            break;
    }
    if (ring.pin.empty()) {
        if (!options.state.empty())
            throw Error(options.cell + " does not invert through " + candidates.front() + " with " + options.state +
                        ", so no ring can run in that state");
        if (!options.pin.empty())
            throw Error(options.cell + " does not invert through " + options.pin + " in any side state");
        throw Error(options.cell + " does not invert through any pin, so it cannot make a ring");
    }

    const TimingArc* chosen = state_group(cell_tables, ring.pin, ring.output, ring.side, "negative_unate");
    if (!chosen)
        throw Error(options.cell + ": no negative_unate timing group of " + ring.pin + " to " + ring.output +
                    " holds in " + state_text(ring.side, ring.inputs));
    ring.when = chosen->when;
    ring.sense = chosen->sense;
    StageTables stage{stage_table(*chosen, "cell_rise", options.cell), stage_table(*chosen, "cell_fall", options.cell),
                      stage_table(*chosen, "rise_transition", options.cell),
                      stage_table(*chosen, "fall_transition", options.cell)};

    // the next stage's input from the charge file beside the library
    std::string folder = folder_of_library(library, options.cell, options.lib);
    fs::path lib_folder = fs::path(options.lib).parent_path();
    fs::path charge_path = lib_folder.filename() == folder ? lib_folder / (options.cell + charge_file_suffix)
                                                           : lib_folder / folder / (options.cell + charge_file_suffix);
    ring.charge_file = charge_path.string();
    if (!file_exists(ring.charge_file))
        throw Error("no charge file " + ring.charge_file + " beside " + options.lib + "; unripple lib writes it");
    ChargeFile charge = read_charge_file(read_file(ring.charge_file), ring.charge_file);
    std::string hash = optional_value(*cell, "unripple_inputs_hash");
    if (charge.cell != options.cell || hash.empty() || charge.inputs_hash != hash)
        throw Error(ring.charge_file + " was not written with the library's " + options.cell +
                    ", whose inputs hash differs; write both again with unripple lib");
    ring.corner = charge.corner;
    ring.netlist_kind = charge.netlist;
    ring.vdd = charge.vdd;
    std::string operating = optional_value(library, "default_operating_conditions");
    if (operating != charge.corner)
        throw Error(options.lib + " is at " + (operating.empty() ? "no named corner" : operating) + " but " +
                    ring.charge_file + " at " + charge.corner);

    const LibGroup& ring_pin = *pins.at(ring.pin);
    ring.input.pin = pin_number(ring_pin, "capacitance", 0);
    if (!(ring.input.pin > 0))
        throw Error(options.cell + ": pin " + ring.pin + " has no capacitance");
    ring.input.pin_rise = pin_number(ring_pin, "rise_capacitance", ring.input.pin);
    ring.input.pin_fall = pin_number(ring_pin, "fall_capacitance", ring.input.pin);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const EventCharge& event = find_event_charge(charge, ring.pin, edge, ring.side);
        const ChargeSweep* sweep = nullptr;
        for (const ChargeSweep& candidate : event.sweeps)
            if (candidate.output == ring.output)
                sweep = &candidate;
        if (!sweep)
            throw Error(ring.charge_file + ": " + ring.pin + " " + edge_name(edge) + " has no sweep of " + ring.output);
        Table2 table = library_units(sweep->capacitance, ring.time_scale, ring.capacitance_scale);
        (edge == Edge::rise ? ring.input.charge_rise : ring.input.charge_fall) = table;
        if (edge == Edge::rise)
            for (const auto& [output, load] : sweep->others)
                ring.unused[output] = load / ring.capacitance_scale;
    }

    ring.steady = steady_state(stage, ring.input, options.wire_cap, 0.1e-12 / ring.time_scale);
    // arcs to the outputs that the ring leaves open, which move with the pin in this state
    for (const auto& [output, load] : ring.unused) {
        const std::string& function = functions.at(output);
        int low = output_value(function, ring.pin, 0, ring.side), high = output_value(function, ring.pin, 1, ring.side);
        if (low == high)
            continue;
        std::string sense = high ? "positive_unate" : "negative_unate";
        const TimingArc* arc = state_group(cell_tables, ring.pin, output, ring.side, sense);
        if (!arc)
            throw Error(options.cell + ": no " + sense + " timing group of " + ring.pin + " to " + output + " holds in " +
                        state_text(ring.side, ring.inputs));
        Table2 rise = stage_table(*arc, "cell_rise", options.cell), fall = stage_table(*arc, "cell_fall", options.cell);
        bool negative = sense == "negative_unate";
        OpenPath path{output, arc->when, sense, 0, 0};
        path.rise = checked_lookup(rise, negative ? ring.steady.slews.fall : ring.steady.slews.rise, load,
                                   ring.pin + " to " + output + " cell_rise");
        path.fall = checked_lookup(fall, negative ? ring.steady.slews.rise : ring.steady.slews.fall, load,
                                   ring.pin + " to " + output + " cell_fall");
        ring.open_paths.push_back(path);
    }

    // the cell's own views
    ring.cell_verilog = verilog_model(library, *cell, options.lib);
    ring.cell_library = ring_cell_library(read_file(options.lib), options.lib, options.cell, ring.pin, ring.side);
    Kit kit = kit_for_cell(options.cell);
    if (ring.netlist_kind == "plain")
        ring.subckt = read_subckt(kit.netlist(), options.cell);
    else {
        std::string netlist = options.build + "/netlists/extracted/" + options.cell + ".spice";
        if (!file_exists(netlist))
            throw Error("no extracted netlist " + netlist + "; make it with unripple extract --cells FILE");
        ring.subckt = read_subckt(netlist, options.cell);
    }
    for (const std::string& port : ring.subckt.ports)
        if (!is_pg_pin(port) && !pins.count(port))
            throw Error(options.cell + ": the netlist's port " + port + " is not a pin of the library's cell");
    for (const auto& [name, pin] : pins)
        if (std::find(ring.subckt.ports.begin(), ring.subckt.ports.end(), name) == ring.subckt.ports.end())
            throw Error(options.cell + ": the library's pin " + name + " is not a port of its netlist");
    ring.models = kit_model_lines(kit.models(), parse_corner(ring.corner));
    ring.commit = source_commit();
    return ring;
}

std::string write_ring(const RingOptions& options)
{
    Ring ring = plan_ring(options);
    std::map<std::string, std::string> views = ring_views(ring);

    fs::path root = fs::path(options.build) / "ro";
    fs::path target = root / ring.name;
    std::error_code error;
    if (fs::exists(target, error) && !fs::is_directory(target, error))
        throw Error(target.string() + " is taken by a file");
    fs::create_directories(root, error);
    if (error)
        throw Error("cannot make " + root.string() + ": " + error.message());

    // the whole folder under a hidden name, then swapped in
    fs::path staging = root / ("." + ring.name + ".unripple." + std::to_string(::getpid()));
    fs::path old = root / ("." + ring.name + ".old." + std::to_string(::getpid()));
    fs::remove_all(staging, error);
    fs::create_directory(staging, error);
    if (error)
        throw Error("cannot make " + staging.string() + ": " + error.message());
    try {
        for (const auto& [file, text] : views) {
            std::ofstream out(staging / file, std::ios::binary | std::ios::trunc);
            out << text;
            out.close();
            if (!out)
                throw Error("cannot write " + (target / file).string());
        }
        bool replaced = fs::exists(target, error);
        if (replaced)
            fs::rename(target, old);
        fs::rename(staging, target, error);
        if (error) {
            std::error_code ignored;
            if (replaced)
                fs::rename(old, target, ignored);
            throw Error("cannot write " + target.string() + ": " + error.message());
        }
    } catch (const fs::filesystem_error& failure) {
        fs::remove_all(staging, error);
        throw Error("cannot write " + target.string() + ": " + failure.code().message());
    } catch (...) {
        fs::remove_all(staging, error);
        throw;
    }
    fs::remove_all(old, error);
    return target.string();
}

}
