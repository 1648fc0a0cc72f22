#pragma once

#include <nlohmann/json.hpp>

#include <string>

namespace unripple {

struct PlotOptions {
    std::string cell;
    std::string pin;
    std::string corner = "tt_025C_1v80";
    std::string netlist_kind = "plain";
    std::string build = "build";
    std::string python = "/usr/bin/python3";     // Debian's, which python3-matplotlib installs for
};

// The rows that scripts/plot_currents.py draws for one input pin of a characterised cell: every
// pg current of each event of the pin at the reference transition over the loads of its scaling
// fit, and at each unseen transition the strongest pin's direct waveform beside the unscaled
// reference and both rules' scaled waveforms, at the event's first load. Throws naming the pin
// when the cell has no such input, and on a database without its scaling section.
std::string plot_csv(const nlohmann::json& db, const std::string& pin);

// Writes BUILD/plots/CELL_PIN.csv and .png as a pair, or leaves the earlier pair as it was, and
// returns the picture's path. The script's output goes to BUILD/runs/plot.PID/plot.log.
std::string run_plot(const PlotOptions& options);

}
