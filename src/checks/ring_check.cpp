#include "checks/ring_check.h"

#include "char/boolexpr.h"
#include "char/simulate.h"
#include "checks/energy_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "ring/ring.h"
#include "spice/netlist.h"
#include "spice/process.h"

#include "source_dir.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

const std::vector<std::string> ring_check_views = {"ring.json", "chain.v",    "ring.v",    "ring.spef",     "ring.sdf",
                                                   "ring_cells.v", "ring_tb.v", "ring.sp", "ring_cells.lib"};

namespace {

std::string ring_net(int k)
{
    return "n" + std::to_string(k);
}

std::string open_net(int k, const std::string& output)
{
    return "stage" + std::to_string(k) + "_" + lower(output);
}

// runs a tool in folder with its output in folder/log; returns the output, throwing on a failed exit
std::string run_tool(const std::vector<std::string>& arguments, const std::string& folder, const std::string& log,
                     const std::vector<std::string>& environment, const std::string& what)
{
    ChildCommand command;
    command.arguments = arguments;
    command.folder = folder;
    command.output = log;
    command.environment = environment;
    int status = wait_child(start_child(command));
    throw_if_stopped();
    std::string path = folder + "/" + log;
    std::string text = file_exists(path) ? read_file(path) : "";
    std::string how = failure_text(status);
    if (!how.empty()) {
        std::string first;
        for (const std::string& line : split_lines(text))
            if (!trim(line).empty()) {
                first = trim(line);
                break;
            }
        throw Error(what + " failed (" + how + ")" + (first.empty() ? "" : ": " + first) + "; see " + path);
    }
    return text;
}

// the first line of a tool's output that warns or errs, or empty
std::string complaint(const std::string& text)
{
    for (const std::string& line : split_lines(text)) {
        std::string low = lower(line);
        if (low.find("warning") != std::string::npos || low.find("error") != std::string::npos)
            return trim(line);
    }
    return "";
}

double json_number(const nlohmann::json& json, const char* key)
{
    return json.at(key).get<double>();
}

double signed_error_pct(double predicted, double measured)
{
    return 100 * (predicted - measured) / measured;
}

std::string signed_text(double value, int decimals)
{
    return (value > 0 ? "+" : "") + fixed_number(value, decimals);
}

}

RingFile read_ring_file(const std::string& folder)
{
    std::string path = folder + "/ring.json";
    if (!file_exists(path))
        throw Error("no ring " + folder + "; write it with unripple ro");
    RingFile ring;
    ring.folder = folder;
    try {
        nlohmann::json json = nlohmann::json::parse(read_file(path));
        ring.name = json.at("name").get<std::string>();
        ring.cell = json.at("cell").get<std::string>();
        ring.pin = json.at("pin").get<std::string>();
        ring.output = json.at("output").get<std::string>();
        ring.corner = json.at("corner").get<std::string>();
        ring.netlist_kind = json.at("netlist").get<std::string>();
        ring.commit = json.at("commit").get<std::string>();
        ring.stages = json.at("stages").get<int>();
        ring.side = json.at("side_state").get<std::map<std::string, int>>();
        ring.vdd = json_number(json, "vdd");
        ring.slew_rise_ns = json_number(json.at("slew_ns"), "rise");
        ring.slew_fall_ns = json_number(json.at("slew_ns"), "fall");
        const nlohmann::json& loads = json.at("loads_ff");
        ring.pin_rise_ff = json_number(loads, "liberty_pin_rise");
        ring.pin_fall_ff = json_number(loads, "liberty_pin_fall");
        ring.output_rise_ff = json_number(loads, "output_rise");
        ring.output_fall_ff = json_number(loads, "output_fall");
        ring.wire = json_number(loads, "wire") * 1e-15;
        for (const auto& [name, load] : loads.at("unused_outputs").get<std::map<std::string, double>>())
            ring.unused[name] = load * 1e-15;
        for (const nlohmann::json& path_json : json.at("open_output_delays"))
            ring.unused_positive[path_json.at("output").get<std::string>()] =
                path_json.at("sense").get<std::string>() == "positive_unate";
        for (const nlohmann::json& stage : json.at("stage_delays"))
            ring.sdf_ns.push_back({json_number(stage, "rise_ns"), json_number(stage, "fall_ns")});
        ring.period_ns = json_number(json, "period_ns");
        ring.stop = run_periods * ring.period_ns * 1e-9;
    } catch (const std::exception& error) {
        throw Error(path + " does not read as ro wrote it: " + error.what());
    }
    if (ring.stages < 3 || ring.stages % 2 == 0 || int(ring.sdf_ns.size()) != ring.stages || !(ring.vdd > 0) ||
        !(ring.period_ns > 0))
        throw Error(path + " does not read as ro wrote it: its stages, stage delays, vdd or period do not agree");
    check_ring_name(ring.name);
    return ring;
}

StaPrediction run_sta_prediction(const RingFile& ring, StaSource source, const std::string& run)
{
    std::string script = std::string(UNRIPPLE_SOURCE_DIR) + "/tcl/ring_sta.tcl";
    std::string log = source == StaSource::sdf ? "sta_sdf.log" : source == StaSource::own ? "sta_own.log" : "sta_liberty.log";
    std::string what = std::string("OpenSTA ") +
                       (source == StaSource::sdf   ? "with ring.sdf"
                        : source == StaSource::own ? "without the SDF"
                                                   : "from the Liberty alone") +
                       " on " + ring.name;
    auto library_number = [](double value) { return fixed_number(value, 9); };
    std::string tied;
    for (const auto& [pin, level] : ring.side)
        tied += (tied.empty() ? "" : " ") + pin + " " + std::to_string(level);

    // without ring.spef, each chain net has the ring's wire and each open output its load
    std::string net_loads;
    if (source == StaSource::liberty) {
        for (int k = 0; k < ring.stages; ++k) {
            net_loads += (k + 1 < ring.stages ? ring_net(k) : std::string("out")) + " " +
                         library_number(ring.wire / 1e-12) + " ";
            for (const auto& [output, load] : ring.unused)
                net_loads += open_net(k, output) + " " + library_number(load / 1e-12) + " ";
        }
    }
    std::string text = run_tool({"sta", "-no_init", "-no_splash", "-exit", script}, run, log,
                                {"UNRIPPLE_RING=" + fs::absolute(ring.folder).string(),
                                 "UNRIPPLE_TOP=" + ring.name + "_chain",
                                 std::string("UNRIPPLE_SDF=") + (source == StaSource::sdf ? "1" : "0"),
                                 std::string("UNRIPPLE_SPEF=") + (source == StaSource::liberty ? "0" : "1"),
                                 "UNRIPPLE_NET_LOADS=" + trim(net_loads),
                                 "UNRIPPLE_PIN_RISE=" + library_number(ring.pin_rise_ff * 1e-3),
                                 "UNRIPPLE_PIN_FALL=" + library_number(ring.pin_fall_ff * 1e-3),
                                 "UNRIPPLE_SLEW_RISE=" + library_number(ring.slew_rise_ns),
                                 "UNRIPPLE_SLEW_FALL=" + library_number(ring.slew_fall_ns), "UNRIPPLE_TIED=" + tied},
                                what);
    std::string bad = complaint(text);
    if (!bad.empty())
        throw Error(what + " warned or erred: " + bad);

    StaPrediction sta;
    bool rise = false, fall = false, total = false;
    for (const std::string& line : split_lines(text)) {
        std::istringstream words(line);
        std::string first, second, third;
        words >> first >> second >> third;
        double value = 0;
        if (first == "unripple" && (second == "rise_path" || second == "fall_path")) {
            if (!read_double(third, value) || !(value > 0))
                throw Error(what + ": cannot read the path line '" + trim(line) + "'");
            (second == "rise_path" ? sta.rise_path : sta.fall_path) = value * 1e-9;
            (second == "rise_path" ? rise : fall) = true;
        } else if (first == "Total") {
            std::istringstream numbers(line.substr(line.find("Total") + 5));
            std::string internal, switching, leakage, all;
            numbers >> internal >> switching >> leakage >> all;
            if (!read_double(internal, sta.internal) || !read_double(switching, sta.switching) ||
                !read_double(leakage, sta.leakage) || !read_double(all, sta.total) || !(sta.total > 0))
                throw Error(what + ": cannot read report_power's line '" + trim(line) + "'");
            total = true;
        }
    }
    if (!rise || !fall || !total)
        throw Error(what + " printed no " + (!rise ? "rise path" : !fall ? "fall path" : "power total") + "; see " + run +
                    "/" + log);
    sta.period = sta.rise_path + sta.fall_path;
    sta.current = sta.total / ring.vdd;
    return sta;
}

std::map<std::string, DigitalEdges> parse_icarus_edges(const std::string& log, const std::string& origin)
{
    std::map<std::string, DigitalEdges> edges;
    std::map<std::string, char> last;
    int line_number = 0;
    for (const std::string& line : split_lines(log)) {
        ++line_number;
        if (line.rfind("edge ", 0) != 0)
            continue;
        std::istringstream words(line);
        std::string word, net, value, time;
        std::string extra;
        words >> word >> net >> value >> time >> extra;
        double at = 0;
        if (net.empty() || value.size() != 1 || !read_double(time, at) || !extra.empty())
            throw Error(origin + ":" + std::to_string(line_number) + ": cannot read the edge line '" + line + "'");
        char level = char(std::tolower(static_cast<unsigned char>(value[0])));
        if (level != '0' && level != '1' && level != 'x' && level != 'z')
            throw Error(origin + ":" + std::to_string(line_number) + ": '" + value + "' is not a logic value");
        auto previous = last.find(net);
        DigitalEdges& net_edges = edges[net];
        if (previous != last.end()) {
            if (previous->second == '0' && level == '1')
                net_edges.rises.push_back(at * 1e-9);
            if (previous->second == '1' && level == '0')
                net_edges.falls.push_back(at * 1e-9);
        }
        last[net] = level;
    }
    return edges;
}

RingEnergies ring_energies(const RingFile& ring)
{
    std::string path = ring.folder + "/ring_cells.lib";
    LibGroup library = parse_liberty_file(path);
    LibertyHeader header = read_header(library);
    const LibGroup* cell = library.child("cell", ring.cell);
    if (!cell)
        throw Error(path + " holds no cell " + ring.cell);
    double energy_unit = header.capacitance_scale() * header.voltage_scale() * header.voltage_scale();
    double time_unit = header.time_scale(), cap_unit = header.capacitance_scale();

    // the internal energy of a stage's event: every output group that the ring pin's edge triggers
    auto event_energy = [&](bool input_rises) {
        std::map<std::string, int> state = ring.side;
        state[ring.pin] = input_rises ? 0 : 1;
        std::map<std::string, std::string> switching = {{ring.output, input_rises ? "fall" : "rise"}};
        std::map<std::string, double> loads = {
            {ring.output, (input_rises ? ring.output_fall_ff : ring.output_rise_ff) * 1e-15 / cap_unit}};
        for (const auto& [name, load] : ring.unused) {
            auto follows = ring.unused_positive.find(name);
            if (follows == ring.unused_positive.end())
                continue;
            switching[name] = follows->second == input_rises ? "rise" : "fall";
            loads[name] = load / cap_unit;
        }
        ModelEnergy energy = library_energy(*cell, ring.pin, input_rises, state, switching,
                                            (input_rises ? ring.slew_rise_ns : ring.slew_fall_ns) * 1e-9, loads,
                                            time_unit, energy_unit);
        if (energy.groups != int(switching.size()))
            throw Error(path + ": the outputs that " + ring.pin + (input_rises ? " rising" : " falling") +
                        " switches need one internal_power group each, and " + std::to_string(energy.groups) +
                        " hold in the ring's state");
        return energy.joules;
    };

    // a ring net rises as its driver's input falls, and its driver's open outputs move with it
    RingEnergies energies;
    NetEnergy ring_edge;
    ring_edge.rise = event_energy(false);
    ring_edge.fall = event_energy(true);
    ring_edge.load = ring.output_rise_ff * 1e-15;
    for (int k = 0; k < ring.stages; ++k)
        energies.nets[ring_net(k)] = ring_edge;
    for (const auto& [name, load] : ring.unused)
        if (ring.unused_positive.count(name))
            for (int k = 0; k < ring.stages; ++k)
                energies.nets[open_net(k, name)] = NetEnergy{0, 0, load};

    // leakage of the two states that each stage spends half its time in
    double sum = 0;
    for (int level : {0, 1}) {
        std::map<std::string, int> state = ring.side;
        state[ring.pin] = level;
        const LibGroup* chosen = nullptr;
        const LibGroup* plain = nullptr;
        for (const LibGroup* group : cell->children("leakage_power")) {
            if (!group->has("when")) {
                plain = group;
                continue;
            }
            if (!eval_bool(group->value("when"), state))
                continue;
            if (chosen)
                throw Error(path + ": two leakage_power groups of " + ring.cell + " hold in one state");
            chosen = group;
        }
        if (!chosen)
            chosen = plain;
        double value = 0;
        if (chosen)
            value = chosen->number("value");
        else if (cell->has("cell_leakage_power"))
            value = cell->number("cell_leakage_power");
        else
            throw Error(path + ": " + ring.cell + " has no leakage power");
        sum += value * header.leakage_power_scale();
    }
    energies.leakage = ring.stages * sum / 2;
    return energies;
}

IcarusPrediction icarus_current(const RingFile& ring, const RingEnergies& energies,
                                const std::map<std::string, DigitalEdges>& edges)
{
    IcarusPrediction icarus;
    auto first = edges.find(ring_net(0));
    icarus.window = period_window(first == edges.end() ? std::vector<double>{} : first->second.rises,
                                  "the Icarus ring " + ring.name);
    double v2 = ring.vdd * ring.vdd;
    for (const auto& [name, energy] : energies.nets) {
        auto found = edges.find(name);
        int rises = 0, falls = 0;
        if (found != edges.end()) {
            auto inside = [&](double at) { return at >= icarus.window.start && at < icarus.window.end; };
            rises = int(std::count_if(found->second.rises.begin(), found->second.rises.end(), inside));
            falls = int(std::count_if(found->second.falls.begin(), found->second.falls.end(), inside));
        }
        icarus.toggles[name] = {rises, falls};
        icarus.energy += rises * (energy.rise + energy.load * v2) + falls * energy.fall;
    }
    double time = icarus.window.end - icarus.window.start;
    icarus.leakage = energies.leakage / ring.vdd;
    icarus.current = icarus.energy / (ring.vdd * time) + icarus.leakage;
    return icarus;
}

IcarusPrediction run_icarus_prediction(const RingFile& ring, const std::string& run)
{
    std::string what = "Icarus on " + ring.name;
    std::error_code error;
    fs::copy_file(ring.folder + "/ring.sdf", run + "/ring.sdf", fs::copy_options::overwrite_existing, error);
    if (error)
        throw Error("cannot copy " + ring.folder + "/ring.sdf to " + run + ": " + error.message());
    std::string folder = fs::absolute(ring.folder).string();
    std::string compiled = run_tool({"iverilog", "-gspecify", "-o", "ring.vvp", folder + "/ring_tb.v", folder + "/ring.v",
                                     folder + "/ring_cells.v"},
                                    run, "iverilog.log", {}, what + " (iverilog)");
    std::string bad = complaint(compiled);
    if (!bad.empty())
        throw Error(what + " (iverilog) warned or erred: " + bad);
    std::string log = run_tool({"vvp", "-n", "ring.vvp"}, run, "vvp.log", {}, what + " (vvp)");
    // vvp exits 0 after dropping an SDF that it cannot read
    for (const std::string& line : split_lines(log))
        if (line.find("SDF ERROR") != std::string::npos || line.find("SDF WARNING") != std::string::npos)
            throw Error(what + ": vvp did not take ring.sdf: " + trim(line));
    bad = complaint(log);
    if (!bad.empty())
        throw Error(what + " (vvp) warned or erred: " + bad);
    return icarus_current(ring, ring_energies(ring), parse_icarus_edges(log, run + "/vvp.log"));
}

const Prediction& worst_prediction(const std::vector<Prediction>& predictions, bool period)
{
    if (predictions.empty())
        throw Error("no prediction to judge");
    const Prediction* worst = &predictions.front();
    for (const Prediction& prediction : predictions) {
        double error = std::fabs(period ? prediction.period_error_pct : prediction.current_error_pct);
        double most = std::fabs(period ? worst->period_error_pct : worst->current_error_pct);
        if (error > most)
            worst = &prediction;
    }
    return *worst;
}

std::string error_histogram(const std::vector<double>& errors_pct)
{
    if (errors_pct.empty())
        throw Error("no stage delay to draw");
    for (double error : errors_pct)
        if (!std::isfinite(error))
            throw Error("a stage delay error is not a number");
    auto [least, most] = std::minmax_element(errors_pct.begin(), errors_pct.end());
    int low = int(std::floor(*least)), high = int(std::floor(*most));
    std::map<int, int> counts;
    for (double error : errors_pct)
        ++counts[int(std::floor(error))];
    std::ostringstream text;
    for (int bin = low; bin <= high; ++bin) {
        int count = counts.count(bin) ? counts.at(bin) : 0;
        std::string range = signed_text(bin, 0) + " to " + signed_text(bin + 1, 0) + " %";
        text << "  " << std::setw(14) << std::left << range << std::string(size_t(count), '#')
             << (count ? " " : "") << count << "\n";
    }
    return text.str();
}

namespace {

// ring.sp as ro wrote it, or the same ring on a bench's own models and netlist
std::string spice_deck(const RingFile& ring, const RingCheckOptions& options)
{
    if (options.header.empty() && options.netlist.empty())
        return read_file(ring.folder + "/ring.sp");
    Kit kit = kit_for_cell(ring.cell);
    std::string models = options.header.empty() ? "" : header_model_lines(options.header);
    if (models.empty())
        throw Error("--netlist-file needs --header, because ring.sp's models name the kit's own files");
    if (options.netlist.empty() && ring.netlist_kind != "plain")
        throw Error("--header on a ring of " + ring.netlist_kind + " netlists needs --netlist-file");
    Subckt subckt = read_subckt(options.netlist.empty() ? kit.netlist() : options.netlist, ring.cell);
    if (!options.netlist.empty())
        check_kit_ports(subckt, read_subckt(kit.netlist(), ring.cell), options.netlist);
    return transistor_ring(ring, models, subckt);
}

nlohmann::json prediction_json(const Prediction& prediction)
{
    return {{"title", prediction.title},
            {"period_ns", prediction.period / 1e-9},
            {"current_ma", prediction.current / 1e-3},
            {"period_error_pct", prediction.period_error_pct},
            {"current_error_pct", prediction.current_error_pct}};
}

}

int run_ring_check(const RingCheckOptions& options)
{
    check_ring_name(options.name);
    std::string folder = options.build + "/ro/" + options.name;
    if (!fs::is_directory(folder))
        throw Error("no ring folder " + folder + "; write it with unripple ro");
    for (const std::string& view : ring_check_views)
        if (!file_exists(folder + "/" + view))
            throw Error(folder + " has no " + view + "; write the ring again with unripple ro --emit sdf,specify,spice");
    RingFile ring = read_ring_file(folder);
    if (ring.name != options.name)
        throw Error(folder + "/ring.json names the ring " + ring.name + ", not " + options.name);

    std::string run = options.workdir.empty()
                          ? options.build + "/runs/check." + options.name + "." + std::to_string(::getpid())
                          : options.workdir;
    std::error_code error;
    if (options.workdir.empty())
        fs::remove_all(run, error);
    fs::create_directories(run, error);
    if (error)
        throw Error("cannot make the run folder " + run + ": " + error.message());
    write_atomic(run + "/ring.sp", spice_deck(ring, options));

    // the predictions first, as they take seconds and the transistor ring minutes
    StaPrediction sdf = run_sta_prediction(ring, StaSource::sdf, run);
    StaPrediction own = run_sta_prediction(ring, StaSource::own, run);
    StaPrediction liberty = run_sta_prediction(ring, StaSource::liberty, run);
    IcarusPrediction icarus = run_icarus_prediction(ring, run);
    SpiceRing spice = run_spice_ring(run, ring.vdd, ring.stages);

    std::vector<Prediction> predictions = {{"sta_sdf", "OpenSTA with the SDF", sdf.period, sdf.current},
                                           {"sta_own", "OpenSTA's own delay calculation", own.period, own.current},
                                           {"icarus", "Icarus with -gspecify", icarus.window.period, icarus.current}};
    for (Prediction& prediction : predictions) {
        prediction.period_error_pct = signed_error_pct(prediction.period, spice.window.period);
        prediction.current_error_pct = signed_error_pct(prediction.current, spice.current);
    }
    const Prediction& worst_period = worst_prediction(predictions, true);
    const Prediction& worst_current = worst_prediction(predictions, false);
    double period_error = std::fabs(worst_period.period_error_pct);
    double current_error = std::fabs(worst_current.current_error_pct);

    // the Liberty alone is how a design without parasitics is timed, so its period is held apart
    // from the ring views' figures
    double liberty_error = signed_error_pct(liberty.period, spice.window.period);
    bool passed = period_error <= ring_bound_pct && current_error <= ring_bound_pct &&
                  std::fabs(liberty_error) <= ring_bound_pct;

    std::vector<double> stage_errors;
    nlohmann::json stages = nlohmann::json::array();
    for (int k = 0; k < ring.stages; ++k) {
        const StageDelay& measured = spice.stages[size_t(k)];
        const StageDelay& sdf_delay = ring.sdf_ns[size_t(k)];
        double rise = signed_error_pct(sdf_delay.rise * 1e-9, measured.rise);
        double fall = signed_error_pct(sdf_delay.fall * 1e-9, measured.fall);
        stage_errors.push_back(rise);
        stage_errors.push_back(fall);
        stages.push_back({{"instance", "stage" + std::to_string(k)},
                          {"ngspice_rise_ns", measured.rise / 1e-9},
                          {"ngspice_fall_ns", measured.fall / 1e-9},
                          {"sdf_rise_ns", sdf_delay.rise},
                          {"sdf_fall_ns", sdf_delay.fall},
                          {"rise_error_pct", rise},
                          {"fall_error_pct", fall}});
    }
    std::string histogram = error_histogram(stage_errors);

    nlohmann::json toggles = nlohmann::json::object();
    for (const auto& [name, count] : icarus.toggles)
        toggles[name] = {{"rises", count.first}, {"falls", count.second}};
    nlohmann::json result = {
        {"name", ring.name},
        {"cell", ring.cell},
        {"pin", ring.pin},
        {"output", ring.output},
        {"side_state", ring.side},
        {"stages", ring.stages},
        {"bound_pct", ring_bound_pct},
        {"passed", passed},
        {"models", options.header.empty() ? "ring.sp" : options.header},
        {"netlist", options.netlist.empty() ? (options.header.empty() ? "ring.sp" : "the kit's") : options.netlist},
        {"ngspice",
         {{"period_ns", spice.window.period / 1e-9},
          {"current_ma", spice.current / 1e-3},
          {"skipped_edges", skipped_edges},
          {"measured_cycles", measured_cycles},
          {"rises_ns", nlohmann::json::array()}}},
        {"sta_sdf", prediction_json(predictions[0])},
        {"sta_own", prediction_json(predictions[1])},
        {"icarus", prediction_json(predictions[2])},
        {"sta_liberty",
         {{"title", "OpenSTA from the Liberty alone"},
          {"period_ns", liberty.period / 1e-9},
          {"period_error_pct", liberty_error}}},
        {"sta_power_mw",
         {{"sdf", {{"internal", sdf.internal / 1e-3}, {"switching", sdf.switching / 1e-3}, {"leakage", sdf.leakage / 1e-3}}},
          {"own", {{"internal", own.internal / 1e-3}, {"switching", own.switching / 1e-3}, {"leakage", own.leakage / 1e-3}}}}},
        {"icarus_toggles", toggles},
        {"worst_period", {{"prediction", worst_period.key}, {"error_pct", worst_period.period_error_pct}}},
        {"worst_current", {{"prediction", worst_current.key}, {"error_pct", worst_current.current_error_pct}}},
        {"stage_delays", stages},
        {"commit", source_commit()},
        {"ring_commit", ring.commit}};
    for (double rise : spice.rises)
        result["ngspice"]["rises_ns"].push_back(rise / 1e-9);
    nlohmann::json& histogram_json = result["stage_error_histogram"] = nlohmann::json::array();
    for (const std::string& line : split_lines(histogram))
        histogram_json.push_back(line);
    write_atomic(folder + "/check.json", result.dump(2) + "\n");

    // the table, the histogram and the figures of a bench
    std::cout << "check " << ring.name << ": " << ring.stages << "-stage ring of " << ring.cell << " through " << ring.pin
              << " to " << ring.output << "\n";
    std::cout << "  prediction                        period ns   error %   current mA   error %\n";
    for (const Prediction& prediction : predictions)
        std::cout << "  " << std::setw(32) << std::left << prediction.title << std::right << std::setw(10)
                  << fixed_number(prediction.period / 1e-9, 4) << std::setw(10)
                  << signed_text(prediction.period_error_pct, 2) << std::setw(13)
                  << fixed_number(prediction.current / 1e-3, 5) << std::setw(10)
                  << signed_text(prediction.current_error_pct, 2) << "\n";
    std::cout << "  " << std::setw(32) << std::left << "OpenSTA from the Liberty alone" << std::right << std::setw(10)
              << fixed_number(liberty.period / 1e-9, 4) << std::setw(10) << signed_text(liberty_error, 2) << "\n";
    std::cout << "  " << std::setw(32) << std::left << "ngspice, transistor level" << std::right << std::setw(10)
              << fixed_number(spice.window.period / 1e-9, 4) << std::setw(10) << "" << std::setw(13)
              << fixed_number(spice.current / 1e-3, 5) << "\n";
    std::cout << "SDF stage delay error against ngspice, " << stage_errors.size() << " edges:\n" << histogram;
    std::cout << std::setprecision(6);
    for (const Prediction& prediction : predictions)
        std::cout << prediction.key << "_period_error_pct = " << prediction.period_error_pct << "\n"
                  << prediction.key << "_current_error_pct = " << prediction.current_error_pct << "\n";
    std::cout << "period_error_pct = " << period_error << "\ncurrent_error_pct = " << current_error << "\n"
              << "liberty_period_error_pct = " << liberty_error << std::endl;
    std::cout << "check " << ring.name << (passed ? " passed" : " failed") << ": worst period error "
              << fixed_number(worst_period.period_error_pct, 2) << " % (" << worst_period.title
              << "), worst current error " << fixed_number(worst_current.current_error_pct, 2) << " % ("
              << worst_current.title << "), period error from the Liberty alone " << fixed_number(liberty_error, 2)
              << " % against the bound of " << format_number(ring_bound_pct) << " %" << std::endl;

    if (options.workdir.empty())
        fs::remove_all(run, error);
    return passed || options.report_only ? 0 : 1;
}

}
