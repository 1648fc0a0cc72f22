#include "ring/rings_report.h"

#include "common/error.h"
#include "common/files.h"

#include <nlohmann/json.hpp>


namespace unripple {

namespace {

std::string side_text(const nlohmann::json& side)
{
    std::string text;
    for (const auto& [pin, value] : side.items())
        text += (text.empty() ? "" : ", ") + pin + "=" + std::to_string(value.get<int>());
    return text.empty() ? "none" : text;
}

}

std::string rings_report(const RingsReportOptions& options)
{
    std::string commit = options.commit.empty() ? source_commit() : options.commit;
    std::string rows, spice_rows;
    for (const std::string& folder : options.rings) {
        std::string path = folder + "/ring.json";
        if (!file_exists(path))
            throw Error("no ring.json in " + folder + "; write the ring with unripple ro");
        try {
            nlohmann::json ring = nlohmann::json::parse(read_file(path));
            const nlohmann::json& loads = ring.at("loads_ff");
            const nlohmann::json& first = ring.at("stage_delays").at(0);
            rows += "| " + ring.at("name").get<std::string>() + " | " + ring.at("cell").get<std::string>() + " | " +
                    ring.at("pin").get<std::string>() + " to " + ring.at("output").get<std::string>() + " | " +
                    side_text(ring.at("side_state")) + " | " + ring.at("timing_group").get<std::string>() + " | " +
                    std::to_string(ring.at("stages").get<int>()) + " | " + fixed_number(loads.at("liberty_pin").get<double>(), 3) +
                    " | " + fixed_number(loads.at("ring_charge_rise").get<double>(), 3) + " / " +
                    fixed_number(loads.at("ring_charge_fall").get<double>(), 3) + " | " + fixed_number(loads.at("ring").get<double>(), 3) +
                    " | " + fixed_number(loads.at("wire").get<double>(), 3) + " | " +
                    fixed_number(ring.at("slew_ns").at("rise").get<double>() * 1e3, 1) + " / " +
                    fixed_number(ring.at("slew_ns").at("fall").get<double>() * 1e3, 1) + " | " +
                    fixed_number(first.at("rise_ns").get<double>() * 1e3, 1) + " / " +
                    fixed_number(first.at("fall_ns").get<double>() * 1e3, 1) + " | " +
                    fixed_number(ring.at("period_ns").get<double>(), 4) + " |\n";
            std::string spice = folder + "/spice.json";
            if (file_exists(spice)) {
                nlohmann::json result = nlohmann::json::parse(read_file(spice));
                double period = result.at("period_ns").get<double>();
                double predicted = ring.at("period_ns").get<double>();
                spice_rows += "| " + ring.at("name").get<std::string>() + " | " + fixed_number(predicted, 4) + " | " +
                              fixed_number(period, 4) + " | " + fixed_number(100 * (predicted - period) / period, 1) + " | " +
                              fixed_number(result.at("supply_current_ma").get<double>(), 4) + " |\n";
            }
        } catch (const Error&) {
            throw;
        } catch (const std::exception& error) {
            throw Error(path + " does not read as ro wrote it: " + error.what());
        }
    }

    std::string text = "# Rings\n\nMade by `" + options.command + "` at commit " + commit + ".\n\n";
    text += "Every stage of a ring drives the next stage's pin, and the ring load is that pin's input charge over the "
            "supply in the ring's own rising and falling events, from the charge file beside the Liberty, taken at the "
            "ring's steady slews and loads and averaged over the two edges. The Liberty pin capacitance averages every "
            "side state. The slew pair is the rise and fall slew that repeat around the ring, and the SDF delays are "
            "the state's cell_rise at the fall slew and cell_fall at the rise slew. The SDF period is the sum of every "
            "stage's rise and fall delay. Loads are in fF and times in ps unless a column says ns.\n\n";
    text += "| ring | cell | arc | side state | timing group | stages | Liberty pin | ring charge, rise / fall | ring load "
            "| wire | slew, rise / fall | SDF delay, rise / fall | SDF period, ns |\n"
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n" + rows;
    if (!spice_rows.empty())
        text += "\nThe transistor rings in ngspice (`unripple check ring`), with the period and the mean supply "
                "current over the measured cycles:\n\n| ring | SDF period, ns | ngspice period, ns | SDF against "
                "ngspice, percent | ngspice supply current, mA |\n| --- | --- | --- | --- | --- |\n" + spice_rows;
    return text;
}

void run_rings_report(const RingsReportOptions& options)
{
    write_atomic(options.output, rings_report(options));
}

}
