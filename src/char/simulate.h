#pragma once

#include "char/logic.h"
#include "char/measure.h"
#include "common/error.h"
#include "kit/corner.h"
#include "spice/cache.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"

#include <nlohmann/json.hpp>

#include <atomic>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace unripple {

// a netlist whose output sits between the rails at some input vector, which no logic cell does
class UndefinedLevel : public Error {
public:
    using Error::Error;
};

// what every deck of one cell shares
struct CellSetup {
    std::string cell;
    Corner corner;
    Subckt subckt;
    std::string netlist_path;       // the file the decks include
    std::string netlist_digest;
    std::string models;             // deck lines that load the device models, temperature and vdd
    std::string model_digest;       // over the content of every file those lines read
    Thresholds thresholds;
};

// device models from the kit (.lib section by process) or from a header file such as signoff's
std::string kit_model_lines(const std::string& models_path, const Corner& corner);
std::string header_model_lines(const std::string& header_path);
// SHA-256 over the content of every file that the lines include, followed recursively
std::string model_digest(const std::string& lines);

// one transient point: one event at one transition time and set of loads
struct PointSpec {
    Event event;
    double transition = 0;                  // the index value, seconds
    std::map<std::string, double> loads;    // output port -> farads
    double stop_after_ramp = 0;             // run length beyond the end of the ramp
    double max_step = 0;
};

struct PointOutcome {
    std::string key;
    bool ok = false;
    bool cached = false;
    bool unsettled = false;
    std::string error;
    PointResult result;
};

nlohmann::json to_json(const PointResult& result);
PointResult point_result_from_json(const nlohmann::json& value);

constexpr double ramp_start = 50e-12;

// A point whose currents still creep at the end of its run is run again with its time after the
// ramp doubled, at most this many times. Extracted netlists carry junction capacitance on the
// nodes between series transistors, whose leakage recharge outlasts the fixed stop of some runs
// (fa_1 B falling with A=CIN=0 at 0.12 ns still draws 50 nA of a 34 uA peak at 2.25 ns).
constexpr int settle_retries = 2;

// Decks run in a folder of their own under run_root, made fresh for each simulator, so runs
// that share a build folder never read each other's waveforms. The folder is removed at the
// end unless a deck failed, whose log is then kept there.
class Simulator {
public:
    Simulator(std::string run_root, Cache cache, SpiceOptions spice, int workers);
    ~Simulator();
    Simulator(const Simulator&) = delete;
    Simulator& operator=(const Simulator&) = delete;

    // truth table and leakage power per row (watts, every source counted) from one dc deck
    struct DcResult {
        TruthTable table;
        std::vector<double> leakage;
    };
    DcResult run_dc(const CellSetup& setup, int worker = 0);

    // every point, cached ones read back, the rest split over the workers as whole decks;
    // a point that fails keeps its error and the others go on, and an unsettled one is run
    // longer as settle_retries allows, its result then kept under its own key too
    std::vector<PointOutcome> run_points(const std::vector<std::pair<const CellSetup*, PointSpec>>& points,
                                         const std::string& label);

    int decks_run() const { return decks_run_; }
    int points_simulated() const { return points_simulated_; }
    int points_cached() const { return points_cached_; }
    int workers() const { return workers_; }
    const std::string& run_folder() const { return run_folder_; }
    void keep_folder() { keep_folder_ = true; }

private:
    std::vector<PointOutcome> run_once(const std::vector<std::pair<const CellSetup*, PointSpec>>& points,
                                       const std::string& label);

    std::string run_folder_;
    std::atomic<bool> keep_folder_{false};
    Cache cache_;
    SpiceOptions spice_;
    int workers_;
    std::atomic<int> decks_run_{0};
    std::atomic<int> points_simulated_{0};
    std::atomic<int> points_cached_{0};
};

// the vectors a transient deck saves and writes, in wrdata column order
std::vector<std::string> saved_vectors(const CellSetup& setup);

// the parts of a transient deck that depend on the point, and the measurement setup
std::string point_control(const CellSetup& setup, const PointSpec& point, const std::string& wrdata_file);
PointSetup point_setup(const CellSetup& setup, const PointSpec& point);
std::string point_key(const CellSetup& setup, const PointSpec& point);
std::string transient_deck(const CellSetup& setup, const std::string& points_text, bool for_key);

}
