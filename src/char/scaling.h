#pragma once

#include "char/waveform.h"

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace unripple {

// shares of the cumulative magnitude charge that bound a pulse's width
constexpr double width_low_share = 0.05;
constexpr double width_high_share = 0.95;

// an unseen value lies on an index value within this share of it
constexpr double index_tolerance = 1e-3;

// points of the database match a transition or load within this share
constexpr double point_tolerance = 1e-9;

// time between 5 and 95 percent of the integral of |I|; zero for a waveform with no charge
double charge_spread_width(const Pwl& wave);

// the pin whose integral of |I| is largest, the earlier name on a tie
std::string strongest_pin(const std::map<std::string, Pwl>& waves);

struct WidthSample {
    double transition = 0;
    double width = 0;
    double time_step = 0;
};

// width(t) = width_ref + slope (t - reference); error is empty when the fit can be used
struct WidthFit {
    double width_ref = 0;
    double slope = 1;
    std::string error;
};

// width_ref and slope by least squares over the samples in transition order
WidthFit fit_project_rule(const std::vector<WidthSample>& samples, double reference);

// the slope held at 1 and width_ref fitted
WidthFit fit_paper_rule(const std::vector<WidthSample>& samples, double reference);

// width at the transition over width_ref
double scaling_factor(const WidthFit& fit, double transition, double reference);

// I(t) = I_ref(t / beta) / beta about the waveform's own time zero; throws on a beta that is
// not a positive finite number
Pwl scale_waveform(const Pwl& wave, double beta);

// figures of a model against the direct run: peak, width and charge of the named pin in percent
// of the direct figure (model less direct), and the RMS of the difference over every pin over
// the RMS of the direct waveforms, in percent
struct WaveFigures {
    double peak_error_pct = 0;
    double width_error_pct = 0;
    double charge_error_pct = 0;
    double nrmse_pct = 0;
};
WaveFigures compare_waveforms(const std::map<std::string, Pwl>& model, const std::map<std::string, Pwl>& direct,
                              const std::string& pin);

// integral of (a - b)^2 over the union of both breakpoints, each zero outside its own points
double squared_difference(const Pwl& a, const Pwl& b);

// RMS of the difference over the RMS of the direct waveform, one pin, in percent; NaN when the
// direct waveform is zero
double pin_nrmse_pct(const Pwl& model, const Pwl& direct);

// the gate on one unseen point: strictly lower normalised RMS error than the unscaled waveform
bool closer_than_reference(double project_nrmse_pct, double reference_nrmse_pct);

// One value a line in ns, # starts a comment. Returns the index values (seconds) that the
// listed values lie on. Throws naming the file and line on a garbled value, a value on no index
// value, a value listed twice or the reference (smallest) index value, and on an empty list.
std::vector<double> read_unseen_transitions(const std::string& path, const std::vector<double>& index);

// the pg waveforms of a grid point of one event of a database, at an index transition and the
// loads of every output; throws naming the event when there is none
std::map<std::string, Pwl> grid_point_waves(const nlohmann::json& db, size_t event, double transition,
                                            const std::map<std::string, double>& loads);

// db["scaling"] of one cell's database; throws on a missing or garbled point or waveform, while
// an event whose fit fails or whose scaled waveform misses the gate is only marked as not kept
nlohmann::json scaling_section(const nlohmann::json& db, const std::vector<double>& unseen);

// db["closure"]: pg and side-input charge of a rise plus a fall of each pin and side state at
// the reference transition and reference load
nlohmann::json closure_section(const nlohmann::json& db);

// markdown body of the scaling, closure and Ibulk report over cells' databases (or summaries
// holding their cell, netlist, scaling, closure and ibulk), with no title line
std::string scaling_report(const std::vector<nlohmann::json>& databases);

}
