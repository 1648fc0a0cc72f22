#include "ring/spice_ring.h"

#include "char/measure.h"
#include "common/error.h"
#include "common/files.h"
#include "ring/ring.h"
#include "spice/ngspice.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

std::vector<double> full_swing_rises(const std::vector<double>& time, const std::vector<double>& value, double vdd)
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

    std::vector<double> rises;
    for (size_t c = 0; c < crossings.size(); ++c) {
        if (!crossings[c].rising)
            continue;
        size_t from = c > 0 ? crossings[c - 1].index : 0;
        size_t to = c + 1 < crossings.size() ? crossings[c + 1].index : time.size();
        double least = *std::min_element(value.begin() + long(from), value.begin() + long(crossings[c].index));
        double most = *std::max_element(value.begin() + long(crossings[c].index), value.begin() + long(to));
        if (least < low && most > high)
            rises.push_back(crossings[c].at);
    }
    return rises;
}

SpiceRing measure_spice_ring(const Waveforms& waves, double vdd)
{
    SpiceRing ring;
    ring.rises = full_swing_rises(waves.time, waves.column("v(n0)"), vdd);
    size_t needed = size_t(skipped_edges + measured_cycles + 1);
    if (ring.rises.size() < needed)
        throw Error("stage 0 of the transistor ring gave " + std::to_string(ring.rises.size()) +
                    " full-swing rising edges in " + format_number(waves.time.back() / 1e-9) + " ns, fewer than the " +
                    std::to_string(needed) + " that the period needs, so the ring did not oscillate");
    double start = ring.rises[skipped_edges], end = ring.rises[skipped_edges + measured_cycles];
    ring.period = (end - start) / measured_cycles;

    std::vector<double> supply(waves.time.size());
    const std::vector<double>& vpwr = waves.column("i(vvpwr)");
    const std::vector<double>& vpb = waves.column("i(vvpb)");
    for (size_t i = 0; i < supply.size(); ++i)
        supply[i] = -(vpwr[i] + vpb[i]);
    ring.current = integrate(waves.time, supply, start, end) / (end - start);
    return ring;
}

SpiceRing run_spice_ring(const std::string& folder, const std::string& build, double vdd)
{
    std::string deck = folder + "/ring.sp";
    if (!file_exists(deck))
        throw Error("no transistor ring " + deck + "; write it with unripple ro --emit spice");
    std::string run = build + "/runs/ring." + fs::path(folder).filename().string() + "." + std::to_string(::getpid());
    std::error_code error;
    fs::remove_all(run, error);
    fs::create_directories(run, error);
    if (error)
        throw Error("cannot make the run folder " + run + ": " + error.message());
    fs::copy_file(deck, run + "/ring.sp", fs::copy_options::overwrite_existing, error);
    if (error)
        throw Error("cannot copy " + deck + " to " + run + ": " + error.message());

    run_ngspice(run, "ring.sp", SpiceOptions{});
    SpiceRing ring = measure_spice_ring(read_wrdata(run + "/ring_spice.dat", {"v(n0)", "i(vvpwr)", "i(vvpb)"}), vdd);
    fs::remove_all(run, error);
    return ring;
}

RingCheck run_ring_check(const std::string& folder, const std::string& build)
{
    std::string json_path = folder + "/ring.json";
    if (!file_exists(json_path))
        throw Error("no ring " + folder + "; write it with unripple ro");
    RingCheck check;
    double vdd = 0;
    try {
        nlohmann::json ring = nlohmann::json::parse(read_file(json_path));
        vdd = ring.at("vdd").get<double>();
        check.predicted_period = ring.at("period_ns").get<double>() * 1e-9;
    } catch (const std::exception& error) {
        throw Error(json_path + " does not read as ro wrote it: " + error.what());
    }
    check.spice = run_spice_ring(folder, build, vdd);
    nlohmann::json result = {{"period_ns", check.spice.period / 1e-9},
                             {"supply_current_ma", check.spice.current / 1e-3},
                             {"measured_cycles", measured_cycles},
                             {"skipped_edges", skipped_edges},
                             {"rises_ns", nlohmann::json::array()}};
    for (double rise : check.spice.rises)
        result["rises_ns"].push_back(rise / 1e-9);
    write_atomic(folder + "/spice.json", result.dump(2) + "\n");
    return check;
}

}
