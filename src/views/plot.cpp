#include "views/plot.h"
#include "char/characterise.h"
#include "char/scaling.h"
#include "char/waveform.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "spice/netlist.h"
#include "spice/process.h"

#include "source_dir.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

namespace {

using json = nlohmann::json;

using Loads = std::map<std::string, double>;

// a fit's loads with every other output at its reference load
Loads full_loads(const json& db, const json& given)
{
    Loads loads = db.at("reference_load").get<Loads>();
    for (const auto& [output, load] : given.items())
        loads[output] = load.get<double>();
    return loads;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

void rows(std::ostringstream& out, const std::string& panel, const std::string& event, const std::string& pin,
          const std::string& curve, double transition, double load, const Pwl& wave)
{
    for (size_t i = 0; i < wave.time.size(); ++i)
        out << panel << "," << event << "," << pin << "," << curve << "," << number(transition * 1e9) << ","
            << number(load * 1e12) << "," << number(wave.time[i] * 1e9) << "," << number(wave.current[i] * 1e3)
            << "\n";
}

double first_load(const json& loads)
{
    double largest = 0;
    for (const auto& [output, load] : loads.items())
        largest = std::max(largest, load.get<double>());
    return largest;
}

}

std::string plot_csv(const json& db, const std::string& pin)
{
    std::string cell = db.value("cell", std::string("the cell"));
    std::vector<std::string> inputs = db.at("inputs").get<std::vector<std::string>>();
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end()) {
        std::string names;
        for (const std::string& input : inputs)
            names += (names.empty() ? "" : ", ") + input;
        throw Error(cell + " has no input pin " + pin + " (its inputs: " + names + ")");
    }
    if (!db.contains("scaling"))
        throw Error(cell + ": the database has no scaling section; run unripple char again");
    const json& scaling = db.at("scaling");
    double reference = scaling.at("reference_transition").get<double>();

    std::ostringstream out;
    out << "panel,event,pg_pin,curve,transition_ns,load_pf,time_ns,current_ma\n";
    for (const json& entry : scaling.at("events")) {
        size_t index = entry.at("event").get<size_t>();
        const json& event = db.at("events").at(index);
        if (event.at("pin") != pin)
            continue;
        std::string name = entry.at("name").get<std::string>();
        std::replace(name.begin(), name.end(), ',', ' ');
        if (!entry.at("kept").get<bool>())
            name += " (left out)";

        // every pg current at the reference transition over the loads
        for (const json& load : entry.at("loads")) {
            std::map<std::string, Pwl> waves = grid_point_waves(db, index, reference, full_loads(db, load.at("loads")));
            for (const auto& [pg, wave] : waves)
                rows(out, "loads", name, pg, "direct", reference, first_load(load.at("loads")), wave);
        }

        // the strongest pin at the unseen transitions, at the event's first load
        const json& load = entry.at("loads").at(0);
        std::string strongest = load.at("strongest").get<std::string>();
        Loads loads = full_loads(db, load.at("loads"));
        Pwl base = grid_point_waves(db, index, reference, loads).at(strongest);
        for (const json& figures : load.at("unseen")) {
            double transition = figures.at("transition").get<double>();
            double at = first_load(load.at("loads"));
            rows(out, "unseen", name, strongest, "direct", transition, at,
                 grid_point_waves(db, index, transition, loads).at(strongest));
            rows(out, "unseen", name, strongest, "reference", transition, at, base);
            for (const char* rule : {"paper", "project"}) {
                const json& fit = load.at(rule);
                if (!fit.contains("width_ref"))
                    continue;
                WidthFit line;
                line.width_ref = fit.at("width_ref").get<double>();
                line.slope = fit.value("slope", 1.0);
                double reference_time = reference;
                rows(out, "unseen", name, strongest, rule, transition, at,
                     scale_waveform(base, scaling_factor(line, transition, reference_time)));
            }
        }
    }
    return out.str();
}

std::string run_plot(const PlotOptions& options)
{
    // a kit cell, as char takes it, because the name goes into the output paths
    if (options.cell.find('/') != std::string::npos)
        throw Error("cell name '" + options.cell + "' holds a path separator");
    read_subckt(kit_for_cell(options.cell).netlist(), options.cell);
    check_netlist_kind(options.netlist_kind);

    std::string database = database_path(options.build, options.corner, options.netlist_kind, options.cell);
    if (!file_exists(database))
        throw Error("no characterisation database for " + options.cell + " at " + options.corner + " on " +
                    options.netlist_kind + " netlists (" + database + "); run unripple char first");
    json db;
    try {
        db = json::parse(read_file(database));
    } catch (const json::exception& error) {
        throw Error(database + " does not read: " + error.what());
    }
    std::string csv = plot_csv(db, options.pin);

    // outputs checked before anything is written
    std::string stem = options.build + "/plots/" + options.cell + "_" + options.pin +
                       (options.netlist_kind == "plain" ? "" : "_" + options.netlist_kind);
    std::string table = stem + ".csv", picture = stem + ".png";
    check_outputs({{table, "plot table"}, {picture, "plot picture"}});
    if (!file_exists(options.python))
        throw Error("plot needs " + options.python + " with matplotlib (Debian's python3-matplotlib)");

    // The pair is staged and renamed only once the picture exists. The staged picture keeps its
    // .png ending, because matplotlib takes the format from the name.
    StagedFiles staged;
    std::string new_table = staged.write(table, csv);
    std::string new_picture = staged.stage(picture);
    std::string run = options.build + "/runs/plot." + std::to_string(::getpid());
    fs::remove_all(run);
    fs::create_directories(run);
    ChildCommand command;
    command.arguments = {options.python,
                         std::string(UNRIPPLE_SOURCE_DIR) + "/scripts/plot_currents.py",
                         fs::absolute(new_table).string(),
                         fs::absolute(new_picture).string(),
                         "--title",
                         options.cell + " " + options.pin + " at " + options.corner + ", " + options.netlist_kind +
                             " netlist"};
    command.folder = run;
    command.output = "plot.log";
    int status = wait_child(start_child(command));
    throw_if_stopped();

    std::string log = run + "/plot.log";
    std::string how = failure_text(status);
    if (!how.empty() || !file_exists(new_picture)) {
        std::string last;
        for (const std::string& line : split_lines(file_exists(log) ? read_file(log) : ""))
            if (!trim(line).empty())
                last = trim(line);
        throw Error("plot_currents.py failed (" + (how.empty() ? "no picture" : how) + ")" +
                    (last.empty() ? "" : ": " + last) + "; see " + log);
    }

    staged.rename_all();
    fs::remove_all(run);
    return picture;
}

}
