#include "ring/spice_ring.h"

#include "char/measure.h"
#include "common/error.h"
#include "common/files.h"
#include "ring/ring.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <cmath>

namespace unripple {

Crossings full_swing_crossings(const std::vector<double>& time, const std::vector<double>& value, double vdd)
{
    if (time.size() != value.size() || time.size() < 2)
        throw Error("a waveform needs two or more samples and a value for each time");
    double middle = 0.5 * vdd, low = 0.1 * vdd, high = 0.9 * vdd;

    // every 50 percent crossing, with its direction and sample position
    struct Crossing {
        double at;
        bool rising;
        size_t index;
    };
    std::vector<Crossing> crossings;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1] - middle, b = value[i] - middle;
        if ((a < 0 && b >= 0) || (a >= 0 && b < 0)) {
            double at = time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a);
            crossings.push_back({at, b >= 0, i});
        }
    }

    Crossings out;
    for (size_t c = 0; c < crossings.size(); ++c) {
        size_t from = c > 0 ? crossings[c - 1].index : 0;
        size_t to = c + 1 < crossings.size() ? crossings[c + 1].index : time.size();
        auto before = std::minmax_element(value.begin() + long(from), value.begin() + long(crossings[c].index));
        auto after = std::minmax_element(value.begin() + long(crossings[c].index), value.begin() + long(to));
        if (crossings[c].rising && *before.first < low && *after.second > high)
            out.rises.push_back(crossings[c].at);
        if (!crossings[c].rising && *before.second > high && *after.first < low)
            out.falls.push_back(crossings[c].at);
    }
    return out;
}

PeriodWindow period_window(const std::vector<double>& rises, const std::string& what)
{
    size_t needed = size_t(skipped_edges + measured_cycles + 1);
    if (rises.size() < needed)
        throw Error(what + " gave " + std::to_string(rises.size()) + " rising edges of stage 0, fewer than the " +
                    std::to_string(needed) + " that the period needs, so the ring did not oscillate");
    PeriodWindow window;
    window.start = rises[skipped_edges];
    window.end = rises[skipped_edges + measured_cycles];
    window.period = (window.end - window.start) / measured_cycles;
    return window;
}

namespace {

// the mean time from the latest input edge before each output edge in the window
double mean_delay(const std::vector<double>& outputs, const std::vector<double>& inputs, const PeriodWindow& window,
                  int stage, const char* edge)
{
    double sum = 0;
    int count = 0;
    for (double at : outputs) {
        if (at < window.start || at >= window.end)
            continue;
        auto after = std::lower_bound(inputs.begin(), inputs.end(), at);
        if (after == inputs.begin())
            continue;
        sum += at - *(after - 1);
        ++count;
    }
    if (count == 0)
        throw Error("stage " + std::to_string(stage) + " has no " + edge + " output edge after an input edge in the measured cycles");
    return sum / count;
}

}

std::vector<StageDelay> stage_delays(const std::vector<Crossings>& nets, const PeriodWindow& window)
{
    std::vector<StageDelay> delays;
    int stages = int(nets.size());
    for (int k = 0; k < stages; ++k) {
        const Crossings& input = nets[size_t((k + stages - 1) % stages)];
        const Crossings& output = nets[size_t(k)];
        delays.push_back({mean_delay(output.rises, input.falls, window, k, "rising"),
                          mean_delay(output.falls, input.rises, window, k, "falling")});
    }
    return delays;
}

std::vector<std::string> ring_columns(int stages)
{
    std::vector<std::string> names;
    for (int k = 0; k < stages; ++k)
        names.push_back("v(n" + std::to_string(k) + ")");
    names.push_back("i(vvpwr)");
    names.push_back("i(vvpb)");
    return names;
}

SpiceRing measure_spice_ring(const Waveforms& waves, double vdd, int stages)
{
    SpiceRing ring;
    std::vector<Crossings> nets;
    for (int k = 0; k < stages; ++k)
        nets.push_back(full_swing_crossings(waves.time, waves.column("v(n" + std::to_string(k) + ")"), vdd));
    ring.rises = nets.front().rises;
    ring.window = period_window(ring.rises, "the transistor ring, in " + format_number(waves.time.back() / 1e-9) + " ns,");
    ring.stages = stage_delays(nets, ring.window);

    std::vector<double> supply(waves.time.size());
    const std::vector<double>& vpwr = waves.column("i(vvpwr)");
    const std::vector<double>& vpb = waves.column("i(vvpb)");
    for (size_t i = 0; i < supply.size(); ++i)
        supply[i] = -(vpwr[i] + vpb[i]);
    ring.current = integrate(waves.time, supply, ring.window.start, ring.window.end) / (ring.window.end - ring.window.start);
    return ring;
}

SpiceRing run_spice_ring(const std::string& run, double vdd, int stages)
{
    run_ngspice(run, "ring.sp", SpiceOptions{});
    return measure_spice_ring(read_wrdata(run + "/ring_spice.dat", ring_columns(stages)), vdd, stages);
}

}
