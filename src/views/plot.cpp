#include "views/plot.h"
#include "char/characterise.h"
#include "char/scaling.h"
#include "char/waveform.h"
#include "common/error.h"
#include "common/files.h"

#include "source_dir.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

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

    std::string stem = options.build + "/plots/" + options.cell + "_" + options.pin +
                       (options.netlist_kind == "plain" ? "" : "_" + options.netlist_kind);
    write_atomic(stem + ".csv", csv);
    std::string script = std::string(UNRIPPLE_SOURCE_DIR) + "/scripts/plot_currents.py";
    std::string title = options.cell + " " + options.pin + " at " + options.corner + ", " + options.netlist_kind +
                        " netlist";
    std::string picture = stem + ".png", partial = stem + ".part.png";
    std::string command = options.python + " '" + script + "' '" + stem + ".csv' '" + partial + "' --title '" +
                          title + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Error("cannot start " + options.python);
    std::string said;
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe))
        said += buffer;
    int status = pclose(pipe);
    if (status != 0 || !file_exists(partial)) {
        std::error_code ignored;
        fs::remove(partial, ignored);
        std::string line = trim(said);
        if (line.find('\n') != std::string::npos)
            line = trim(line.substr(line.rfind('\n')));
        throw Error("plot_currents.py failed" + (line.empty() ? std::string() : ": " + line));
    }
    fs::rename(partial, picture);
    return picture;
}

}
