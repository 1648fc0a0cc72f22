#include "char/measure.h"
#include "common/error.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace unripple {

double ramp_time(double slew, const Thresholds& thresholds, Edge edge)
{
    double span = edge == Edge::rise ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                     : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
    if (!(span > 0) || !(thresholds.derate > 0))
        throw Error("slew thresholds or derate out of range");
    return slew * thresholds.derate / span;
}

double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level,
                     bool rising, double from, bool last)
{
    double found = std::numeric_limits<double>::quiet_NaN();
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        double a = value[i - 1] - level, b = value[i] - level;
        bool crosses = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!crosses)
            continue;
        double t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
        if (t < from)
            continue;
        found = t;
        if (!last)
            break;
    }
    return found;
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    auto at = [&](double t) { return interpolate(time, value, t); };
    double sum = 0;
    double previous_time = from, previous_value = at(from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        sum += 0.5 * (value[i] + previous_value) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    sum += 0.5 * (at(to) + previous_value) * (to - previous_time);
    return sum;
}

PointResult measure_point(const Waveforms& waves, const PointSetup& setup, const Thresholds& thresholds)
{
    const std::vector<double>& time = waves.time;
    // wrdata prints nine significant digits
    if (time.back() < setup.stop * (1 - 1e-6))
        throw Error("the run ends at " + std::to_string(time.back() * 1e12) + " ps, before its stop time");

    PointResult result;
    result.window_start = setup.start;
    const std::vector<double>& input = waves.column(setup.input_column);
    bool input_rises = setup.input_edge == Edge::rise;
    double input_level = setup.vdd * (input_rises ? thresholds.input_rise : thresholds.input_fall);
    double input_cross = crossing_time(time, input, input_level, input_rises, setup.start, false);
    if (std::isnan(input_cross))
        throw Error("the input " + setup.input_column + " never crosses its threshold");

    // delay and slew of each switching output, from its last crossings
    for (const auto& [column, edge] : setup.switching) {
        const std::vector<double>& output = waves.column(column);
        bool rises = edge == Edge::rise;
        double middle = setup.vdd * (rises ? thresholds.output_rise : thresholds.output_fall);
        double lower = setup.vdd * (rises ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
        double upper = setup.vdd * (rises ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
        double first_level = rises ? lower : upper, second_level = rises ? upper : lower;

        double cross = crossing_time(time, output, middle, rises, setup.start, true);
        double first = crossing_time(time, output, first_level, rises, setup.start, true);
        double second = crossing_time(time, output, second_level, rises, setup.start, true);
        if (std::isnan(cross) || std::isnan(first) || std::isnan(second) || second < first)
            throw Error("the output " + column + " never completes its " + edge_name(edge));
        if (std::fabs(output.back() - (rises ? setup.vdd : 0.0)) > 0.1 * setup.vdd)
            throw Error("the output " + column + " ends away from its rail");
        result.delay[column] = cross - input_cross;
        result.slew[column] = (second - first) / thresholds.derate;
    }

    // the window ends when every pg current stays near zero for the rest of the run
    double largest = 0;
    for (const PgSupply& supply : setup.supplies) {
        const std::vector<double>& current = waves.column(supply.column);
        double peak = 0;
        for (size_t i = 0; i < time.size(); ++i)
            if (time[i] >= setup.start)
                peak = std::max(peak, std::fabs(current[i]));
        result.pg_peak[supply.pin] = peak;
        largest = std::max(largest, peak);
    }
    double end = setup.start + setup.ramp;
    for (const PgSupply& supply : setup.supplies) {
        const std::vector<double>& current = waves.column(supply.column);
        // Every pin is held to a share of the event's largest peak, not of its own: the node
        // between two series transistors can creep towards its rail for nanoseconds, and a
        // well pin with a small peak then carries that tail far past its own share.
        double limit = settle_fraction * largest;
        size_t last_above = 0;
        for (size_t i = 0; i < time.size(); ++i)
            if (time[i] >= setup.start && std::fabs(current[i]) > limit)
                last_above = i;
        if (last_above + 1 >= time.size())
            throw Unsettled("the current " + supply.column + " has not settled by the end of the run at " +
                        std::to_string(time.back() * 1e12) + " ps");
        end = std::max(end, time[last_above + 1]);
    }
    result.window_end = end;

    // energy from the pg sources, less leakage before and after the input crossing
    double power_before = 0, power_after = 0;
    for (const PgSupply& supply : setup.supplies) {
        const std::vector<double>& current = waves.column(supply.column);
        double charge = -integrate(time, current, setup.start, end);
        result.pg_charge[supply.pin] = charge;
        result.event_energy += supply.voltage * charge;
        power_before += -supply.voltage * current.front();
        power_after += -supply.voltage * current.back();
    }
    result.event_energy -= power_before * (input_cross - setup.start) + power_after * (end - input_cross);

    result.internal_energy = result.event_energy;
    for (const auto& [column, edge] : setup.switching)
        if (edge == Edge::rise) {
            auto load = setup.loads.find(column);
            if (load == setup.loads.end())
                throw Error("no load given for " + column);
            result.internal_energy -= load->second * setup.vdd * setup.vdd;
        }

    result.input_charge = std::fabs(integrate(time, waves.column(setup.input_current), setup.start, end));

    // Side inputs couple charge through their gates. A ring ties them to a rail, where this
    // charge flows, so it is kept for the replay and never enters the energies above.
    for (const auto& [pin, column] : setup.side_currents)
        result.side_charge[pin] = -integrate(time, waves.column(column), setup.start, end);

    // currents into the cell's pins over the window, time zero at the input's crossing
    double largest_charge = 0;
    for (const PgSupply& supply : setup.supplies)
        largest_charge = std::max(largest_charge, magnitude_charge(time, waves.column(supply.column), setup.start, end));
    auto into_pin = [&](const std::string& column) {
        std::vector<double> current = waves.column(column);
        for (double& value : current)
            value = -value;
        return reduce_waveform(time, current, setup.start, end, input_cross, waveform_budget,
                               event_charge_floor_share * largest_charge);
    };
    for (const PgSupply& supply : setup.supplies)
        result.waves[supply.pin] = into_pin(supply.column);
    for (const auto& [pin, column] : setup.side_currents)
        result.side_waves[pin] = into_pin(column);
    result.time_step = setup.max_step;
    return result;
}

}
