#include "char/ibulk.h"
#include "char/scaling.h"
#include "char/waveform.h"
#include "common/error.h"

#include <cmath>
#include <iomanip>
#include <map>
#include <sstream>

namespace unripple {

namespace {

using json = nlohmann::json;

const char* bulk_pins[] = {"VNB", "VPB"};

double number(const json& value, const std::string& what)
{
    if (!value.is_number())
        throw Error(what + " is not a number");
    return value.get<double>();
}

std::map<std::string, double> loads_of(const json& value, const std::string& what)
{
    if (!value.is_object() || value.empty())
        throw Error(what + " is not a map of outputs to loads");
    std::map<std::string, double> loads;
    for (const auto& [output, load] : value.items())
        loads[output] = number(load, what + " of " + output);
    return loads;
}

bool same_loads(const std::map<std::string, double>& a, const std::map<std::string, double>& b)
{
    if (a.size() != b.size())
        return false;
    for (const auto& [output, load] : a) {
        auto other = b.find(output);
        if (other == b.end() ||
            std::fabs(load - other->second) > point_tolerance * std::max(std::fabs(load), std::fabs(other->second)))
            return false;
    }
    return true;
}

// the current of largest magnitude, with its sign
double signed_peak(const Pwl& wave)
{
    double peak = 0;
    for (double value : wave.current)
        if (std::fabs(value) > std::fabs(peak))
            peak = value;
    return peak;
}

// the scaling fit's entry of one event, and its load entry at the reference load
const json& fit_of(const json& db, size_t k, const std::string& cell)
{
    if (!db.contains("scaling") || !db.at("scaling").contains("events"))
        throw Error(cell + ": the database holds no scaling section");
    for (const json& entry : db.at("scaling").at("events"))
        if (entry.contains("event") && entry.at("event").is_number_unsigned() && entry.at("event").get<size_t>() == k)
            return entry;
    throw Error(cell + ": event " + std::to_string(k) + " has no scaling entry");
}

const json& reference_fit(const json& fit, const std::map<std::string, double>& reference, const std::string& where)
{
    if (!fit.contains("loads") || !fit.at("loads").is_array())
        throw Error(where + ": the scaling entry has no loads");
    for (const json& entry : fit.at("loads"))
        if (entry.contains("loads") && same_loads(loads_of(entry.at("loads"), where + " fit loads"), reference))
            return entry;
    throw Error(where + ": the scaling fit has no entry at the reference load");
}

// the largest of one pin's NRMSE under one rule over the unseen points, null when the rule has none
json worst_nrmse(const json& fit_load, const std::string& pin, const char* rule, const std::string& where)
{
    json worst;
    if (!fit_load.contains("unseen") || !fit_load.at("unseen").is_array())
        throw Error(where + ": the scaling fit has no unseen points");
    for (const json& point : fit_load.at("unseen")) {
        if (!point.contains("pin_nrmse_pct") || !point.at("pin_nrmse_pct").contains(pin))
            throw Error(where + ": an unseen point holds no NRMSE of " + pin);
        const json& value = point.at("pin_nrmse_pct").at(pin).at(rule);
        if (value.is_null())
            continue;
        double figure = number(value, where + " " + pin + " " + rule + " NRMSE");
        if (worst.is_null() || figure > worst.get<double>())
            worst = figure;
    }
    return worst;
}

std::string fixed(double value, int digits)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

std::string nrmse_text(const json& scaled, const json& unscaled)
{
    auto one = [](const json& value) { return value.is_null() ? std::string("none") : fixed(value.get<double>(), 1); };
    return one(scaled) + " / " + one(unscaled);
}

std::string short_cell(const std::string& cell)
{
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.compare(0, prefix.size(), prefix) == 0 ? cell.substr(prefix.size()) : cell;
}

}

json ibulk_section(const json& db)
{
    std::string cell = db.value("cell", std::string("the cell"));
    for (const char* key : {"events", "reference_transition", "reference_load", "compact"})
        if (!db.contains(key))
            throw Error(cell + ": the database lacks " + std::string(key));
    double reference = number(db.at("reference_transition"), cell + " reference_transition");
    std::map<std::string, double> reference_load = loads_of(db.at("reference_load"), cell + " reference_load");

    // mean C_well over the states
    const json& compact = db.at("compact");
    if (!compact.contains("states") || !compact.at("states").is_array() || compact.at("states").empty())
        throw Error(cell + ": the compact parameters hold no state");
    double c_well = 0;
    for (const json& state : compact.at("states"))
        c_well += number(state.value("c_well", json()), cell + " C_well") / double(compact.at("states").size());

    json events = json::array();
    for (size_t k = 0; k < db.at("events").size(); ++k) {
        const json& fit = fit_of(db, k, cell);
        std::string name = fit.value("name", "event " + std::to_string(k));
        std::string where = cell + " " + name;
        std::map<std::string, Pwl> waves = grid_point_waves(db, k, reference, reference_load);
        for (const char* pin : {"VPWR", "VNB", "VPB"})
            if (!waves.count(pin))
                throw Error(where + " at the reference: the point has no waveform of " + std::string(pin));
        double vpwr = pwl_magnitude_charge(waves.at("VPWR"));
        if (!(vpwr > 0))
            throw Error(where + " at the reference: VPWR carries no charge");

        const json& fit_load = reference_fit(fit, reference_load, where);
        json pins = json::object();
        double bulk = 0;
        for (const char* pin : bulk_pins) {
            const Pwl& wave = waves.at(pin);
            double magnitude = pwl_magnitude_charge(wave);
            bulk += magnitude;
            pins[pin] = {{"net", pwl_charge(wave)},
                         {"magnitude", magnitude},
                         {"peak", signed_peak(wave)},
                         {"nrmse_project_worst", worst_nrmse(fit_load, pin, "project", where)},
                         {"nrmse_reference_worst", worst_nrmse(fit_load, pin, "reference", where)}};
        }
        events.push_back({{"event", k},
                          {"name", name},
                          {"kept", fit.value("kept", false)},
                          {"strongest", fit_load.value("strongest", std::string())},
                          {"vpwr_magnitude", vpwr},
                          {"bulk_share_pct", 100 * bulk / vpwr},
                          {"pins", pins}});
    }
    return {{"transition", reference},
            {"loads", reference_load},
            {"c_well_mean", c_well},
            {"compact_ok", compact.value("ok", false)},
            {"events", events}};
}

std::string ibulk_report(const std::vector<json>& summaries)
{
    std::ostringstream rows;
    int extracted = 0, events = 0, bulk_strongest = 0;
    for (const json& summary : summaries) {
        std::string cell = short_cell(summary.value("cell", std::string("cell")));
        if (!summary.contains("netlist") || !summary.at("netlist").is_string())
            throw Error(cell + ": the summary names no netlist kind");
        if (summary.at("netlist") != "extracted")
            continue;
        if (!summary.contains("ibulk"))
            throw Error(cell + ": the database of an extracted netlist holds no Ibulk section");
        ++extracted;
        const json& section = summary.at("ibulk");
        std::string c_well = fixed(section.at("c_well_mean").get<double>() * 1e15, 3);
        if (!section.at("compact_ok").get<bool>())
            c_well += " (step check failed)";
        for (const json& event : section.at("events")) {
            ++events;
            std::string strongest = event.at("strongest").get<std::string>();
            bulk_strongest += strongest == "VNB" || strongest == "VPB";
            rows << "| " << cell << " | " << event.at("name").get<std::string>();
            for (const char* pin : bulk_pins) {
                const json& figures = event.at("pins").at(pin);
                rows << " | " << fixed(figures.at("net").get<double>() * 1e15, 3) << " | "
                     << fixed(figures.at("magnitude").get<double>() * 1e15, 3) << " | "
                     << fixed(figures.at("peak").get<double>() * 1e6, 2);
            }
            rows << " | " << fixed(event.at("bulk_share_pct").get<double>(), 2) << " | " << c_well;
            for (const char* pin : bulk_pins) {
                const json& figures = event.at("pins").at(pin);
                rows << " | " << nrmse_text(figures.at("nrmse_project_worst"), figures.at("nrmse_reference_worst"));
            }
            rows << " |\n";
        }
    }

    std::ostringstream out;
    out << "## Ibulk\n\n";
    if (extracted == 0) {
        out << "Ibulk, the current of the VNB and VPB pins, is reported for extracted netlists only, because a plain "
               "netlist has no junction areas or perimeters.\n";
        return out.str();
    }
    out << "Each row is one event at the reference transition and reference load. Charges and peaks are those of "
           "the current into the cell's pin, as the macro library holds it, and a peak is the current of largest "
           "magnitude with its sign. The bulk share is the sum of the VNB and VPB magnitude charges over the VPWR "
           "magnitude charge. C_well is the mean over the cell's states of the AC capacitance between VPB and VNB "
           "(the compact report gives each state).\n\n"
        << "The scaling factor of each event and load is fitted on the widths of its strongest pg pin alone, which "
           "is a bulk pin in "
        << bulk_strongest << " of these " << events
        << " events. The gate's NRMSE sums the squared error over all pg pins, so each pin weighs by its squared "
           "amplitude, and a bulk waveform that is small beside the rail currents can scale badly without moving "
           "the gate. The last two columns therefore give "
           "each bulk pin's own NRMSE against the direct run, worst over the unseen transitions at the reference "
           "load, for the project's scaled waveform and for the unscaled reference waveform. They are reported and "
           "never gated, and read none where the project's fit failed.\n\n"
        << "| cell | event | VNB net (fC) | VNB magnitude (fC) | VNB peak (uA) | VPB net (fC) | VPB magnitude (fC) | "
           "VPB peak (uA) | bulk / VPWR (%) | C_well mean (fF) | VNB NRMSE scaled / unscaled (%) | VPB NRMSE "
           "scaled / unscaled (%) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
        << rows.str();
    return out.str();
}

}
