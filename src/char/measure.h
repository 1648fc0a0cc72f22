#pragma once

#include "common/error.h"

#include "char/logic.h"
#include "char/waveform.h"
#include "spice/wrdata.h"

#include <map>
#include <string>
#include <vector>

namespace unripple {

// fractions of the supply, from the corner's Liberty header
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.2, slew_lower_fall = 0.2;
    double slew_upper_rise = 0.8, slew_upper_fall = 0.8;
    double derate = 1.0;
};

// full-swing time of the driver ramp whose threshold-to-threshold time is slew times the derate
double ramp_time(double slew, const Thresholds& thresholds, Edge edge);

struct PgSupply {
    std::string pin;       // VPWR
    std::string column;    // i(vvpwr)
    double voltage = 0;
};

struct PointSetup {
    double vdd = 0;
    double start = 0;                       // the ramp starts here
    double ramp = 0;                        // full swing
    double stop = 0;                        // end of the transient
    double max_step = 0;                    // the transient's largest time step
    std::string input_column;               // v(a)
    std::string input_current;              // i(va)
    Edge input_edge = Edge::rise;
    std::map<std::string, Edge> switching;  // output column -> edge
    std::map<std::string, double> loads;    // output column -> farads
    std::vector<PgSupply> supplies;
    std::map<std::string, std::string> side_currents;   // static input pin -> i(vb)
};

struct PointResult {
    std::map<std::string, double> delay;    // seconds, by output column
    std::map<std::string, double> slew;     // seconds, threshold time divided by the derate
    double event_energy = 0;                // joules, from the pg pins, less leakage
    double internal_energy = 0;             // less C V^2 of every rising output
    double input_charge = 0;                // coulombs, magnitude
    double window_start = 0, window_end = 0;
    std::map<std::string, double> pg_charge;     // coulombs delivered by each pg source
    std::map<std::string, double> pg_peak;       // amperes, largest magnitude
    std::map<std::string, double> side_charge;   // coulombs delivered by each static input's source
    double time_step = 0;                        // the run's largest time step
    std::map<std::string, Pwl> waves;            // each pg pin's current over the window
    std::map<std::string, Pwl> side_waves;       // each static input's current over the window
};

// A pg current has settled when its magnitude stays within this share of the largest pg peak.
constexpr double settle_fraction = 1e-3;

// a run that ended while a pg current still crept towards zero; a longer run may settle
class Unsettled : public Error {
public:
    using Error::Error;
};

// throws Error when an output that must switch never crosses its thresholds or the run ends before
// its stop time, and Unsettled when a current has not settled by the end of the run
PointResult measure_point(const Waveforms& waves, const PointSetup& setup, const Thresholds& thresholds);

// crossing of level in the given direction by linear interpolation; the last such crossing
// at or after from when last is set, else the first; NaN when there is none
double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level,
                     bool rising, double from, bool last);

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

}
