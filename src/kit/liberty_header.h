#pragma once

#include "kit/liberty_parse.h"

#include <string>
#include <utility>
#include <vector>

namespace unripple {

struct OperatingConditions {
    std::string name;
    double process = 0, temperature = 0, voltage = 0;
    std::string tree_type;
};

// what a corner's own kit Liberty says about units, thresholds and conditions
struct LibertyHeader {
    std::string library_name;
    std::string delay_model;
    std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
    double capacitive_load_value = 1;
    std::string capacitive_load_unit;            // "pf", "ff"
    double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 1;
    double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
    std::string default_operating_conditions;
    OperatingConditions operating;
    std::vector<std::pair<std::string, double>> voltage_map;

    // SI value of one unit: seconds, volts, amperes, watts, farads
    double time_scale() const;
    double voltage_scale() const;
    double current_scale() const;
    double leakage_power_scale() const;
    double capacitance_scale() const;
};

// index values of a cell's tables; the table values are never read
struct CellGrids {
    std::vector<double> transition;          // index_1 of the cell's delay tables
    std::vector<double> load;                // index_2 of the cell's delay tables
    std::vector<double> hidden_transition;   // index_1 of the input pins' power tables
};

// throws Error naming the missing attribute
LibertyHeader read_header(const LibGroup& library);
// throws Error when the cell is absent or has no delay table
CellGrids read_cell_grids(const LibGroup& library, const std::string& cell);

// "1ns" -> 1e-9, "1mA" -> 1e-3, "1nW" -> 1e-9, "1V" -> 1; throws on an unknown unit
double parse_unit(const std::string& text, const std::string& base);

}
