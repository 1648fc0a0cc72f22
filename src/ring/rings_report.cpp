#include "ring/rings_report.h"

#include "checks/ring_check.h"
#include "common/error.h"
#include "common/files.h"
#include "ring/ring.h"

#include <nlohmann/json.hpp>

namespace unripple {

namespace {

std::string signed_percent(double value)
{
    return (value > 0 ? "+" : "") + fixed_number(value, 2) + " %";
}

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
    std::string rows, period_rows, current_rows, histogram, histogram_ring;
    for (const std::string& folder : options.rings) {
        std::string path = folder + "/ring.json";
        if (!file_exists(path))
            throw Error("no ring.json in " + folder + "; write the ring with unripple ro");
        std::string reading = path, writer = "ro";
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
            std::string check_path = folder + "/check.json";
            if (file_exists(check_path)) {
                reading = check_path;
                writer = "check";
                nlohmann::json check = nlohmann::json::parse(read_file(check_path));
                std::string name = ring.at("name").get<std::string>();
                const nlohmann::json& spice = check.at("ngspice");
                std::string period_row = "| " + name + " | " + fixed_number(spice.at("period_ns").get<double>(), 4);
                std::string current_row = "| " + name + " | " + fixed_number(spice.at("current_ma").get<double>(), 5);
                for (const char* key : {"sta_sdf", "sta_own", "icarus"}) {
                    const nlohmann::json& prediction = check.at(key);
                    period_row += " | " + fixed_number(prediction.at("period_ns").get<double>(), 4) + " (" +
                                  signed_percent(prediction.at("period_error_pct").get<double>()) + ")";
                    current_row += " | " + fixed_number(prediction.at("current_ma").get<double>(), 5) + " (" +
                                   signed_percent(prediction.at("current_error_pct").get<double>()) + ")";
                }
                const nlohmann::json& liberty = check.at("sta_liberty");
                period_row += " | " + fixed_number(liberty.at("period_ns").get<double>(), 4) + " (" +
                              signed_percent(liberty.at("period_error_pct").get<double>()) + ")";
                std::string verdict = check.at("passed").get<bool>() ? "within" : "outside";
                period_rows += period_row + " | " + verdict + " | " + check.at("commit").get<std::string>() + " |\n";
                current_rows += current_row + " | " + verdict + " |\n";
                if (histogram.empty() && (options.histogram.empty() || options.histogram == name)) {
                    histogram_ring = name;
                    for (const nlohmann::json& line : check.at("stage_error_histogram"))
                        histogram += line.get<std::string>() + "\n";
                }
            }
        } catch (const Error&) {
            throw;
        } catch (const std::exception& error) {
            throw Error(reading + " does not read as " + writer + " wrote it: " + error.what());
        }
    }

    std::string text = "# Rings\n\nMade by `" + options.command + "` at commit " + commit + ".\n\n";
    text += "Every stage of a ring drives the next stage's pin, and the ring load is that pin's input charge over the "
            "supply in the ring's own rising and falling events, from the charge file beside the Liberty, taken at the "
            "ring's steady slews and loads and averaged over the two edges. The Liberty pin capacitance is the largest "
            "charge over the side states at the smallest transition and the reference load. The slew pair is the rise and fall slew that repeat around the ring, and the SDF delays are "
            "the state's cell_rise at the fall slew and cell_fall at the rise slew. The SDF period is the sum of every "
            "stage's rise and fall delay. Loads are in fF and times in ps unless a column says ns.\n\n";
    text += "| ring | cell | arc | side state | timing group | stages | Liberty pin | ring charge, rise / fall | ring load "
            "| wire | slew, rise / fall | SDF delay, rise / fall | SDF period, ns |\n"
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n" + rows;
    if (!options.histogram.empty() && histogram.empty())
        throw Error("--histogram " + options.histogram + " names no ring with a check.json among the folders");
    if (!period_rows.empty()) {
        text += "\n## Predictions\n\n`unripple check NAME` predicts each ring's period and average supply current "
                "three ways and compares each with the transistor ring in ngspice. OpenSTA times chain.v, the ring "
                "opened at stage 0's input, and the period is the rise path plus the fall path, with ring.sdf and with "
                "OpenSTA's own delay calculation. report_power reads ring_cells.lib at that period, with the chain's "
                "input at two transitions a period and each side input still at the duty of its level. Icarus runs the "
                "ring with ring.sdf annotated, and its current is the toggle count of every net times the Liberty "
                "energies of the ring's state, plus C V squared on each rise, over VDD and time, plus leakage. ngspice "
                "gives the mean period over " + std::to_string(measured_cycles) + " cycles after " +
                std::to_string(skipped_edges) + " rising edges of stage 0 and the mean of I(VPWR) plus I(VPB) over "
                "them. Each error against ngspice is bounded by " + format_number(ring_bound_pct) +
                " percent, the specification's bound for whole timed paths. A fourth period is OpenSTA's from the "
                "Liberty alone, without ring.spef, as a design is timed without parasitics: each net carries the next "
                "pin's rise or fall capacitance, the wire and the open outputs' loads.\n\n";
        text += "| ring | ngspice period, ns | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with "
                "-gspecify | OpenSTA from the Liberty alone | the bound | checked at |\n"
                "| --- | --- | --- | --- | --- | --- | --- | --- |\n" + period_rows;
        text += "\n| ring | ngspice current, mA | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with "
                "-gspecify | the bound |\n| --- | --- | --- | --- | --- | --- |\n" + current_rows;
        text += "\nEach prediction is given with its error against ngspice in percent.\n";
        text += "\n## Stage delays of " + histogram_ring + "\n\nThe error of each stage's SDF delay against the "
                "delay between 50 percent crossings of the stage's input and output in the transistor ring, over the "
                "measured cycles, one count a stage and edge:\n\n```\n" + histogram + "```\n";
    }
    return text;
}

void run_rings_report(const RingsReportOptions& options)
{
    write_atomic(options.output, rings_report(options));
}

}
