#include "views/charge_file.h"

#include "common/error.h"
#include "common/files.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace unripple {

namespace {

std::string describe(const std::string& pin, Edge edge, const std::map<std::string, int>& side)
{
    std::string text = pin + " " + edge_name(edge);
    for (const auto& [name, value] : side)
        text += " " + name + "=" + std::to_string(value);
    return text;
}

// nine significant digits, as the Liberty writer keeps
double significant(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return std::strtod(text, nullptr);
}

}

std::string charge_file_text(const nlohmann::json& db)
{
    const std::string cell = db.at("cell").get<std::string>();
    const double vdd = db.at("vdd").get<double>();
    const nlohmann::json& reference = db.at("reference_load");
    const nlohmann::json& events = db.at("events");

    // event -> (transition, loads) -> input charge
    std::vector<std::map<std::pair<double, std::string>, double>> charge(events.size());
    for (size_t e = 0; e < events.size(); ++e)
        for (const nlohmann::json& point : events[e].at("points"))
            if (!point.value("probe", false))
                charge[e][{point.at("transition").get<double>(), point.at("loads").dump()}] =
                    point.at("input_charge").get<double>();

    nlohmann::json out_events = nlohmann::json::array();
    std::vector<nlohmann::json> sweeps(events.size(), nlohmann::json::array());
    for (const nlohmann::json& arc : db.at("arcs")) {
        const std::string output = arc.at("output").get<std::string>();
        std::vector<double> transition = arc.at("transition").get<std::vector<double>>();
        std::vector<double> load = arc.at("load").get<std::vector<double>>();
        nlohmann::json others = nlohmann::json::object();
        for (const auto& [name, value] : reference.items())
            if (name != output)
                others[name] = value;

        for (size_t e : arc.at("events").get<std::vector<size_t>>()) {
            nlohmann::json values = nlohmann::json::array();
            for (double t : transition) {
                nlohmann::json row = nlohmann::json::array();
                for (double c : load) {
                    nlohmann::json loads = reference;
                    loads[output] = c;
                    auto found = charge.at(e).find({t, loads.dump()});
                    if (found == charge.at(e).end())
                        throw Error(cell + ": the database has no point of " +
                                    describe(events[e].at("pin").get<std::string>(),
                                             edge_from_name(events[e].at("edge").get<std::string>()),
                                             events[e].at("side").get<std::map<std::string, int>>()) +
                                    " at " + format_number(t) + " s, loads " + loads.dump());
                    row.push_back(significant(found->second / vdd));
                }
                values.push_back(row);
            }
            sweeps[e].push_back(
                {{"output", output}, {"others", others}, {"transition", transition}, {"load", load}, {"capacitance", values}});
        }
    }
    for (size_t e = 0; e < events.size(); ++e) {
        if (sweeps[e].empty())
            continue;
        const nlohmann::json& event = events[e];
        out_events.push_back({{"pin", event.at("pin")},
                              {"edge", event.at("edge")},
                              {"side", event.at("side")},
                              {"switching", event.at("switching")},
                              {"sweeps", sweeps[e]}});
    }

    nlohmann::json file = {{"cell", cell},
                           {"corner", db.at("corner")},
                           {"netlist", db.at("netlist")},
                           {"inputs_hash", db.at("inputs_hash")},
                           {"vdd", vdd},
                           {"about", "input charge over the supply of each switching event at its arc's grid "
                                     "points, in farads; transitions in seconds and loads in farads; written by "
                                     "unripple lib from the characterisation database"},
                           {"events", out_events}};
    return file.dump(1) + "\n";
}

ChargeFile read_charge_file(const std::string& text, const std::string& origin)
{
    ChargeFile file;
    try {
        nlohmann::json json = nlohmann::json::parse(text);
        file.cell = json.at("cell").get<std::string>();
        file.corner = json.at("corner").get<std::string>();
        file.netlist = json.at("netlist").get<std::string>();
        file.inputs_hash = json.at("inputs_hash").get<std::string>();
        file.vdd = json.at("vdd").get<double>();
        if (!(file.vdd > 0) || !std::isfinite(file.vdd))
            throw Error("vdd is not a positive number");
        for (const nlohmann::json& entry : json.at("events")) {
            EventCharge event;
            event.pin = entry.at("pin").get<std::string>();
            event.edge = edge_from_name(entry.at("edge").get<std::string>());
            event.side = entry.at("side").get<std::map<std::string, int>>();
            for (const auto& [output, edge] : entry.at("switching").items())
                event.switching[output] = edge_from_name(edge.get<std::string>());
            for (const nlohmann::json& item : entry.at("sweeps")) {
                ChargeSweep sweep;
                sweep.output = item.at("output").get<std::string>();
                sweep.others = item.at("others").get<std::map<std::string, double>>();
                sweep.capacitance.index_1 = item.at("transition").get<std::vector<double>>();
                sweep.capacitance.index_2 = item.at("load").get<std::vector<double>>();
                sweep.capacitance.values = item.at("capacitance").get<std::vector<std::vector<double>>>();
                check_table(sweep.capacitance);
                for (const auto& row : sweep.capacitance.values)
                    for (double value : row)
                        if (!std::isfinite(value) || value < 0)
                            throw Error("a capacitance of " + describe(event.pin, event.edge, event.side) +
                                        " is not a number of zero or more");
                event.sweeps.push_back(sweep);
            }
            file.events.push_back(event);
        }
    } catch (const Error& error) {
        throw Error(origin + ": " + error.what());
    } catch (const std::exception& error) {
        throw Error(origin + ": not a charge file: " + error.what());
    }
    return file;
}

const EventCharge& find_event_charge(const ChargeFile& file, const std::string& pin, Edge edge,
                                     const std::map<std::string, int>& side)
{
    for (const EventCharge& event : file.events)
        if (event.pin == pin && event.edge == edge && event.side == side)
            return event;
    throw Error(file.cell + ": no switching event " + describe(pin, edge, side) + " in its charge file");
}

}
