#include "char/characterise.h"
#include "char/compact.h"
#include "char/ibulk.h"
#include "char/logic.h"
#include "char/nldm.h"
#include "char/scaling.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "spice/deck.h"
#include "spice/extract.h"
#include "spice/pool.h"
#include "spice/process.h"

#include "fit_hash.h"
#include "measure_hash.h"
#include "refine_hash.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

std::vector<std::string> read_cell_list(const std::string& path)
{
    std::vector<std::string> cells;
    for (const auto& [number, line] : content_lines(path)) {
        std::vector<std::string> words = split_words(line);
        if (words.size() != 1)
            throw Error(path + ": one cell a line, found '" + line + "'");
        if (std::find(cells.begin(), cells.end(), words[0]) != cells.end())
            throw Error(path + ": cell " + words[0] + " is listed twice");
        cells.push_back(words[0]);
    }
    if (cells.empty())
        throw Error(path + ": the cell list is empty");
    return cells;
}

std::string database_path(const std::string& build, const std::string& corner, const std::string& netlist,
                          const std::string& cell)
{
    return build + "/char/" + corner + "/" + netlist + "/" + cell + ".json";
}

std::string status_path(const std::string& build, const std::string& corner, const std::string& netlist,
                        const std::string& cell)
{
    return build + "/char/" + corner + "/" + netlist + "/" + cell + ".status.json";
}

Thresholds thresholds_from(const LibertyHeader& header)
{
    Thresholds t;
    t.input_rise = header.input_threshold_pct_rise / 100;
    t.input_fall = header.input_threshold_pct_fall / 100;
    t.output_rise = header.output_threshold_pct_rise / 100;
    t.output_fall = header.output_threshold_pct_fall / 100;
    t.slew_lower_rise = header.slew_lower_threshold_pct_rise / 100;
    t.slew_lower_fall = header.slew_lower_threshold_pct_fall / 100;
    t.slew_upper_rise = header.slew_upper_threshold_pct_rise / 100;
    t.slew_upper_fall = header.slew_upper_threshold_pct_fall / 100;
    t.derate = header.slew_derate_from_library;
    return t;
}

CellSetup make_setup(const std::string& cell, const Corner& corner, const LibertyHeader& header,
                     const std::string& netlist_path, const std::string& model_lines)
{
    CellSetup setup;
    setup.cell = cell;
    setup.corner = corner;
    setup.subckt = read_subckt(netlist_path, cell);
    setup.netlist_path = netlist_path;
    setup.netlist_digest = sha256_hex(resolved_netlist_text(netlist_path));
    setup.models = model_lines;
    setup.model_digest = model_digest(model_lines);
    setup.thresholds = thresholds_from(header);
    return setup;
}

namespace {

std::string describe(const Event& event)
{
    std::string text = event.pin + " " + edge_name(event.edge);
    for (const auto& [pin, value] : event.side)
        text += " " + pin + "=" + std::to_string(value);
    return text;
}

double midpoint(double a, double b)
{
    return 0.5 * (a + b);
}

}

std::map<std::pair<Sense, Edge>, ArcWorst> slowest_by_sense(const std::vector<const Event*>& events,
                                                           const std::vector<const PointResult*>& results,
                                                           const std::string& output)
{
    if (events.size() != results.size())
        throw Error("slowest_by_sense: " + std::to_string(events.size()) + " events against " +
                    std::to_string(results.size()) + " results");
    std::string column = "v(" + lower(output) + ")";
    std::map<std::pair<Sense, Edge>, ArcWorst> worst;
    for (size_t k = 0; k < events.size(); ++k) {
        auto edge = events[k]->switching.find(output);
        if (edge == events[k]->switching.end())
            continue;
        std::pair<Sense, Edge> group{arc_sense(*events[k], output), edge->second};
        double delay = results[k]->delay.at(column);
        auto found = worst.find(group);
        if (found == worst.end() || delay > found->second.delay)
            worst[group] = {delay, results[k]->slew.at(column)};
    }
    return worst;
}

double pin_capacitance(const std::vector<double>& charges, double vdd)
{
    if (charges.empty())
        throw Error("a pin has no event to take its capacitance from");
    if (!(vdd > 0) || !std::isfinite(vdd))
        throw Error("the supply for a pin capacitance is not a positive number");
    for (double charge : charges)
        if (!std::isfinite(charge))
            throw Error("an input charge of a pin is not a number");
    return *std::max_element(charges.begin(), charges.end()) / vdd;
}

double midpoint_error_estimate(const std::vector<double>& x, const std::vector<double>& y, size_t interval)
{
    if (x.size() < 3 || interval + 1 >= x.size())
        return 0;
    double h = x[interval + 1] - x[interval];
    double worst = 0;
    for (size_t first : {interval == 0 ? size_t(0) : interval - 1, interval}) {
        if (first + 2 >= x.size())
            continue;
        double d1 = (y[first + 1] - y[first]) / (x[first + 1] - x[first]);
        double d2 = (y[first + 2] - y[first + 1]) / (x[first + 2] - x[first + 1]);
        double second = (d2 - d1) / (x[first + 2] - x[first]);
        worst = std::max(worst, std::fabs(second) * h * h / 4);
    }
    return worst;
}

std::vector<ArcState> conditional_states(const std::vector<const Event*>& events, const std::string& output)
{
    std::vector<ArcState> states;
    for (size_t k = 0; k < events.size(); ++k) {
        if (!events[k]->switching.count(output))
            continue;
        Sense sense = arc_sense(*events[k], output);
        auto same = std::find_if(states.begin(), states.end(), [&](const ArcState& state) {
            return state.sense == sense && state.side == events[k]->side;
        });
        if (same == states.end())
            states.push_back({sense, events[k]->side, {k}});
        else
            same->events.push_back(k);
    }

    // a state alone in its sense is the sense's own group already
    std::map<Sense, int> per_sense;
    for (const ArcState& state : states)
        ++per_sense[state.sense];
    states.erase(std::remove_if(states.begin(), states.end(),
                                [&](const ArcState& state) { return per_sense[state.sense] < 2; }),
                 states.end());
    return states;
}

ArcJudgement judge_arc_tables(const std::vector<const Event*>& events, const std::string& output,
                              const std::vector<double>& transition, const std::vector<double>& load,
                              const ArcPoint& result, double time_scale, double cap_scale)
{
    size_t n1 = transition.size(), n2 = load.size();
    std::string column = "v(" + lower(output) + ")";
    auto empty_table = [&] {
        return Table2{transition, load, std::vector<std::vector<double>>(n1, std::vector<double>(n2))};
    };
    auto worst_at = [&](double t, double c) {
        std::vector<const PointResult*> results;
        for (size_t k = 0; k < events.size(); ++k)
            results.push_back(result(k, t, c));
        return slowest_by_sense(events, results, output);
    };

    // tables of the slowest side state per sense and output edge, of each conditional state's
    // events, and of each event's energy
    using Group = std::pair<Sense, Edge>;
    std::map<Group, Table2> delay, slew;
    std::map<size_t, Table2> state_delay, state_slew, energy;
    std::vector<size_t> conditional;
    for (const ArcState& state : conditional_states(events, output))
        for (size_t k : state.events) {
            conditional.push_back(k);
            state_delay[k] = empty_table();
            state_slew[k] = empty_table();
        }
    for (size_t k = 0; k < events.size(); ++k)
        energy[k] = empty_table();
    for (size_t i = 0; i < n1; ++i)
        for (size_t j = 0; j < n2; ++j) {
            for (const auto& [group, worst] : worst_at(transition[i], load[j])) {
                for (auto* tables : {&delay, &slew})
                    if (!tables->count(group))
                        (*tables)[group] = empty_table();
                delay[group].values[i][j] = worst.delay;
                slew[group].values[i][j] = worst.slew;
            }
            for (size_t k = 0; k < events.size(); ++k)
                energy[k].values[i][j] = result(k, transition[i], load[j])->internal_energy;
            for (size_t k : conditional) {
                const PointResult* point = result(k, transition[i], load[j]);
                state_delay[k].values[i][j] = point->delay.at(column);
                state_slew[k].values[i][j] = point->slew.at(column);
            }
        }

    // centres against bilinear interpolation
    ArcJudgement judgement;
    auto timing_bound = [](double value) {
        return std::max(refine_share * 0.05 * std::fabs(value), refine_share * 2e-12);
    };
    for (size_t i = 0; i + 1 < n1; ++i)
        for (size_t j = 0; j + 1 < n2; ++j) {
            double t = midpoint(transition[i], transition[i + 1]);
            double c = midpoint(load[j], load[j + 1]);
            std::vector<std::pair<const Table2*, double>> checks;   // table, simulated
            std::vector<double> bounds;
            std::vector<std::string> names;
            for (const auto& [group, worst] : worst_at(t, c)) {
                std::string name = std::string(sense_name(group.first)) + " " + edge_name(group.second);
                checks.push_back({&delay.at(group), worst.delay});
                bounds.push_back(timing_bound(worst.delay));
                names.push_back(name + " delay");
                checks.push_back({&slew.at(group), worst.slew});
                bounds.push_back(timing_bound(worst.slew));
                names.push_back(name + " slew");
            }
            for (size_t k : conditional) {
                const PointResult* point = result(k, t, c);
                double d = point->delay.at(column), s = point->slew.at(column);
                checks.push_back({&state_delay.at(k), d});
                bounds.push_back(timing_bound(d));
                names.push_back(describe(*events[k]) + " delay");
                checks.push_back({&state_slew.at(k), s});
                bounds.push_back(timing_bound(s));
                names.push_back(describe(*events[k]) + " slew");
            }
            for (size_t k = 0; k < events.size(); ++k) {
                double value = result(k, t, c)->internal_energy;
                checks.push_back({&energy.at(k), value});
                bounds.push_back(std::max(refine_share * 0.05 * std::fabs(value), refine_share * 2e-15));
                names.push_back(describe(*events[k]) + " energy");
            }
            for (size_t k = 0; k < checks.size(); ++k) {
                const Table2& table = *checks[k].first;
                double error = std::fabs(table.lookup(t, c) - checks[k].second);
                if (error <= bounds[k])
                    continue;

                // split the axis whose curvature explains the miss, or both when they compare
                std::vector<double> along_transition(n1), along_load(n2);
                double e1 = 0, e2 = 0;
                for (size_t jj : {j, j + 1}) {
                    for (size_t ii = 0; ii < n1; ++ii)
                        along_transition[ii] = table.values[ii][jj];
                    e1 = std::max(e1, midpoint_error_estimate(table.index_1, along_transition, i));
                }
                for (size_t ii : {i, i + 1}) {
                    for (size_t jj = 0; jj < n2; ++jj)
                        along_load[jj] = table.values[ii][jj];
                    e2 = std::max(e2, midpoint_error_estimate(table.index_2, along_load, j));
                }
                if (e1 >= 0.5 * e2 || n2 < 3)
                    judgement.split_transition.insert(i);
                if (e2 >= 0.5 * e1 || n1 < 3)
                    judgement.split_load.insert(j);
                std::ostringstream text;
                text << (events.empty() ? "" : events.front()->pin) << "-" << output << " " << names[k]
                     << " between points at " << t / time_scale << " ns, " << c / cap_scale
                     << " pF: interpolation off by " << error << " (bound " << bounds[k] << ")";
                judgement.misses.push_back(text.str());
            }
        }
    return judgement;
}

namespace {

// one timing arc's grid, shared by both edges and every side state of pin to output
struct ArcGrid {
    std::string pin, output;
    std::vector<double> transition, load;
    std::vector<size_t> events;
};

// one input toggle that leaves the outputs still, both edges
struct HiddenGrid {
    std::string pin;
    std::map<std::string, int> side;
    std::vector<double> transition;
    std::vector<size_t> events;
};

struct CellRun {
    std::string cell;
    CellSetup setup;
    CellGrids kit_grids;
    std::string inputs_hash;
    Simulator::DcResult dc;
    std::vector<Event> events;
    std::map<std::string, double> reference_load;          // output -> smallest load
    std::map<std::pair<size_t, std::string>, double> probe_slew;   // event, output -> slew at the largest load
    std::vector<ArcGrid> arcs;
    std::vector<HiddenGrid> hidden;
    std::map<std::string, PointResult> results;            // by point key
    std::map<std::string, std::pair<size_t, PointSpec>> specs;
    std::vector<std::string> misses;                       // refinement left over
    std::vector<double> unseen;                            // transitions the scaling fit leaves out
    std::string failure;
    nlohmann::json compact;
    std::string compact_failure;
    int decks = 0, points = 0, points_cached = 0;
    double seconds = 0;
    std::string undefined_level;
};


PointSpec make_point(const CellRun& run, size_t event_index, double transition, const std::string& varied,
                     double load)
{
    const Event& event = run.events[event_index];
    PointSpec spec;
    spec.event = event;
    spec.transition = transition;
    for (const auto& [output, reference] : run.reference_load)
        spec.loads[output] = output == varied ? load : reference;

    double ramp = ramp_time(transition, run.setup.thresholds, event.edge);
    double estimate = 0;
    for (const auto& [output, edge] : event.switching) {
        auto probe = run.probe_slew.find({event_index, output});
        if (probe == run.probe_slew.end())
            continue;
        double largest = run.kit_grids.load.back();
        estimate = std::max(estimate, probe->second * spec.loads.at(output) / largest);
    }
    if (event.hidden()) {
        // A hidden event still disturbs the output, which its driver then recharges through the
        // load, so the run grows with the slowest transition that any event of that output has.
        double recharge = 0;
        for (const auto& [key, slew] : run.probe_slew)
            if (key.second == varied)
                recharge = std::max(recharge, slew * load / run.kit_grids.load.back());
        spec.stop_after_ramp = std::max({hidden_floor, hidden_ramps * ramp, settle_transitions * recharge});
        spec.max_step = std::max(0.1e-12, ramp / 10);
        return spec;
    }
    spec.stop_after_ramp = std::max({switching_floor, switching_ramps * ramp, settle_transitions * estimate});
    spec.max_step = std::max(0.1e-12, std::max(ramp, estimate) / 10);
    return spec;
}

std::string inputs_hash(const CellSetup& setup, const CellGrids& grids, const std::string& netlist_kind)
{
    std::ostringstream text;
    text << "cell " << setup.cell << "\ncorner " << setup.corner.name << "\nnetlist " << netlist_kind << " "
         << setup.netlist_digest << "\nmodels " << setup.model_digest << "\nngspice " << ngspice_version()
         << "\nmeasure " << UNRIPPLE_MEASURE_HASH << "\nfit " << UNRIPPLE_FIT_HASH << "\nrefine code " << UNRIPPLE_REFINE_HASH << "\ndc " << sha256_hex(deck_template("dc")) << "\ntran "
         << sha256_hex(deck_template("tran")) << "\nac " << sha256_hex(deck_template("ac")) << "\nrefine "
         << refine_share << " " << refine_rounds << " "
         << max_index_points << " "  << settle_transitions << " " << switching_ramps << " " << hidden_ramps << " " << switching_floor << " " << hidden_floor << " "
         << probe_length;
    const Thresholds& t = setup.thresholds;
    text << "\nthresholds " << t.input_rise << " " << t.input_fall << " " << t.output_rise << " " << t.output_fall
         << " " << t.slew_lower_rise << " " << t.slew_lower_fall << " " << t.slew_upper_rise << " "
         << t.slew_upper_fall << " " << t.derate;
    for (const auto* axis : {&grids.transition, &grids.load, &grids.hidden_transition}) {
        text << "\naxis";
        for (double value : *axis)
            text << " " << format_number(value);
    }
    return sha256_hex(text.str());
}

class CharRun {
public:
    CharRun(std::vector<CellRun*> runs, Simulator& simulator, double time_scale, double cap_scale)
        : runs_(runs), simulator_(simulator), time_scale_(time_scale), cap_scale_(cap_scale)
    {
    }

    void probe();
    void refine();

private:
    void request(CellRun& run, const PointSpec& spec, size_t event_index);
    void run_requests(const std::string& label);
    const PointResult* result(const CellRun& run, size_t event_index, double transition, const std::string& output,
                              double load) const;
    bool judge_arc(CellRun& run, ArcGrid& arc, bool last_round);
    bool judge_hidden(CellRun& run, HiddenGrid& grid, bool last_round);

    std::vector<CellRun*> runs_;
    Simulator& simulator_;
    double time_scale_, cap_scale_;
    std::vector<std::pair<const CellSetup*, PointSpec>> pending_;
    std::vector<std::pair<CellRun*, size_t>> pending_owner_;
};

void CharRun::request(CellRun& run, const PointSpec& spec, size_t event_index)
{
    std::string key = point_key(run.setup, spec);
    if (run.results.count(key) || run.specs.count(key))
        return;
    run.specs[key] = {event_index, spec};
    pending_.push_back({&run.setup, spec});
    pending_owner_.push_back({&run, event_index});
}

void CharRun::run_requests(const std::string& label)
{
    if (pending_.empty())
        return;
    std::vector<PointOutcome> outcomes = simulator_.run_points(pending_, label);
    for (size_t i = 0; i < outcomes.size(); ++i) {
        CellRun& run = *pending_owner_[i].first;
        const Event& event = run.events[pending_owner_[i].second];
        if (outcomes[i].ok)
            run.results[outcomes[i].key] = outcomes[i].result;
        else if (run.failure.empty()) {
            const PointSpec& spec = pending_[i].second;
            std::ostringstream where;
            where << describe(event) << " at " << spec.transition / time_scale_ << " ns";
            for (const auto& [output, load] : spec.loads)
                where << ", " << output << " " << load / cap_scale_ << " pF";
            run.failure = where.str() + ": " + outcomes[i].error;
        }
    }
    pending_.clear();
    pending_owner_.clear();
}

const PointResult* CharRun::result(const CellRun& run, size_t event_index, double transition,
                                   const std::string& output, double load) const
{
    std::string key = point_key(run.setup, make_point(run, event_index, transition, output, load));
    auto found = run.results.find(key);
    if (found == run.results.end())
        throw Error(run.cell + ": no result for " + describe(run.events[event_index]) + " at " +
                    format_number(transition / time_scale_) + " ns, " + format_number(load / cap_scale_) + " pF");
    return &found->second;
}

void CharRun::probe()
{
    for (CellRun* cell_run : runs_) {
        CellRun& run = *cell_run;
        if (!run.failure.empty())
            continue;
        for (size_t e = 0; e < run.events.size(); ++e) {
            const Event& event = run.events[e];
            if (event.hidden())
                continue;
            PointSpec spec;
            spec.event = event;
            spec.transition = run.kit_grids.transition.front();
            for (const auto& [output, reference] : run.reference_load)
                spec.loads[output] = event.switching.count(output) ? run.kit_grids.load.back() : reference;
            spec.stop_after_ramp = probe_length;
            spec.max_step = probe_length / 4000;
            request(run, spec, e);
        }
    }
    run_requests("char: probe");

    for (CellRun* cell_run : runs_) {
        CellRun& run = *cell_run;
        if (!run.failure.empty())
            continue;
        for (const auto& [key, entry] : run.specs) {
            const auto& [event_index, spec] = entry;
            auto found = run.results.find(key);
            if (found == run.results.end())
                continue;
            for (const auto& [output, edge] : spec.event.switching)
                run.probe_slew[{event_index, output}] = found->second.slew.at("v(" + lower(output) + ")");
        }
    }
}

static std::vector<double> with_midpoints(const std::vector<double>& axis)
{
    std::vector<double> points = axis;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        points.push_back(midpoint(axis[i], axis[i + 1]));
    return points;
}

bool CharRun::judge_arc(CellRun& run, ArcGrid& arc, bool last_round)
{
    std::vector<const Event*> members;
    for (size_t e : arc.events)
        members.push_back(&run.events[e]);
    ArcJudgement judgement = judge_arc_tables(
        members, arc.output, arc.transition, arc.load,
        [&](size_t k, double transition, double load) {
            return result(run, arc.events.at(k), transition, arc.output, load);
        },
        time_scale_, cap_scale_);
    if (last_round) {
        run.misses.insert(run.misses.end(), judgement.misses.begin(), judgement.misses.end());
        return false;
    }

    bool changed = false;
    for (size_t i : judgement.split_transition)
        if (arc.transition.size() < max_index_points) {
            arc.transition.push_back(midpoint(arc.transition[i], arc.transition[i + 1]));
            changed = true;
        }
    for (size_t j : judgement.split_load)
        if (arc.load.size() < max_index_points) {
            arc.load.push_back(midpoint(arc.load[j], arc.load[j + 1]));
            changed = true;
        }
    std::sort(arc.transition.begin(), arc.transition.end());
    std::sort(arc.load.begin(), arc.load.end());
    return changed;
}

bool CharRun::judge_hidden(CellRun& run, HiddenGrid& grid, bool last_round)
{
    const std::string& output = run.reference_load.begin()->first;
    double load = run.reference_load.begin()->second;
    std::set<size_t> split;
    for (size_t e : grid.events) {
        Table1 table{grid.transition, {}};
        for (double t : grid.transition)
            table.values.push_back(result(run, e, t, output, load)->event_energy);
        for (size_t i = 0; i + 1 < grid.transition.size(); ++i) {
            double t = midpoint(grid.transition[i], grid.transition[i + 1]);
            double value = result(run, e, t, output, load)->event_energy;
            double error = std::fabs(table.lookup(t) - value);
            double bound = std::max(refine_share * 0.05 * std::fabs(value), refine_share * 2e-15);
            if (error <= bound)
                continue;
            split.insert(i);
            if (last_round) {
                std::ostringstream text;
                text << describe(run.events[e]) << " hidden energy between points at " << t / time_scale_
                     << " ns: interpolation off by " << error << " J (bound " << bound << ")";
                run.misses.push_back(text.str());
            }
        }
    }
    if (last_round)
        return false;
    bool changed = false;
    for (size_t i : split)
        if (grid.transition.size() < max_index_points) {
            grid.transition.push_back(midpoint(grid.transition[i], grid.transition[i + 1]));
            changed = true;
        }
    std::sort(grid.transition.begin(), grid.transition.end());
    return changed;
}

void CharRun::refine()
{
    for (int round = 0; round <= refine_rounds; ++round) {
        bool last_round = round == refine_rounds;
        for (CellRun* cell_run : runs_) {
            CellRun& run = *cell_run;
            if (!run.failure.empty())
                continue;
            for (const ArcGrid& arc : run.arcs)
                for (size_t e : arc.events) {
                    for (double t : arc.transition)
                        for (double c : arc.load)
                            request(run, make_point(run, e, t, arc.output, c), e);
                    for (size_t i = 0; i + 1 < arc.transition.size(); ++i)
                        for (size_t j = 0; j + 1 < arc.load.size(); ++j)
                            request(run,
                                    make_point(run, e, midpoint(arc.transition[i], arc.transition[i + 1]), arc.output,
                                               midpoint(arc.load[j], arc.load[j + 1])),
                                    e);
                }
            const std::string& output = run.reference_load.begin()->first;
            double load = run.reference_load.begin()->second;
            for (const HiddenGrid& grid : run.hidden)
                for (size_t e : grid.events) {
                    for (double t : with_midpoints(grid.transition))
                        request(run, make_point(run, e, t, output, load), e);

                    // the supply currents of a hidden event at every load of the index, for the macro models
                    for (double t : grid.transition)
                        for (double c : run.kit_grids.load)
                            request(run, make_point(run, e, t, output, c), e);
                }
        }
        run_requests(round == 0 ? "char: grid" : "char: refine " + std::to_string(round));

        bool changed = false;
        for (CellRun* cell_run : runs_) {
            CellRun& run = *cell_run;
            if (!run.failure.empty())
                continue;
            try {
                for (ArcGrid& arc : run.arcs)
                    changed |= judge_arc(run, arc, last_round);
                for (HiddenGrid& grid : run.hidden)
                    changed |= judge_hidden(run, grid, last_round);
            } catch (const std::exception& error) {
                run.failure = error.what();
            }
        }
        if (!changed)
            break;
    }
}

nlohmann::json event_json(const Event& event)
{
    nlohmann::json switching = nlohmann::json::object();
    for (const auto& [output, edge] : event.switching)
        switching[output] = edge_name(edge);
    return {{"pin", event.pin},
            {"edge", edge_name(event.edge)},
            {"side", event.side},
            {"switching", switching},
            {"from_row", event.from_row},
            {"to_row", event.to_row}};
}

// the keys of every point on an arc's grid or on a hidden event's transitions at the loads of
// the index: the points whose waveforms the macro models and the scaling rule read
std::set<std::string> grid_keys(const CellRun& run)
{
    std::set<std::string> keys;
    for (const ArcGrid& arc : run.arcs)
        for (size_t e : arc.events)
            for (double t : arc.transition)
                for (double c : arc.load)
                    keys.insert(point_key(run.setup, make_point(run, e, t, arc.output, c)));
    const std::string& output = run.reference_load.begin()->first;
    for (const HiddenGrid& hidden : run.hidden)
        for (size_t e : hidden.events)
            for (double t : hidden.transition)
                for (double c : run.kit_grids.load)
                    keys.insert(point_key(run.setup, make_point(run, e, t, output, c)));
    return keys;
}

nlohmann::json database(const CellRun& run, const CharOptions& options)
{
    const Subckt& subckt = run.setup.subckt;
    nlohmann::json db;
    db["cell"] = run.cell;
    db["corner"] = run.setup.corner.name;
    db["netlist"] = options.netlist_kind;
    db["inputs_hash"] = run.inputs_hash;
    db["vdd"] = run.setup.corner.vdd;
    db["temperature"] = run.setup.corner.temperature;
    db["inputs"] = subckt.inputs;
    db["outputs"] = subckt.outputs;
    db["truth_table"] = run.dc.table.values;
    nlohmann::json functions = nlohmann::json::object();
    for (size_t o = 0; o < subckt.outputs.size(); ++o) {
        std::vector<int> column;
        for (const auto& row : run.dc.table.values)
            column.push_back(row[o]);
        functions[subckt.outputs[o]] = minimal_sop(subckt.inputs, column);
    }
    db["functions"] = functions;

    nlohmann::json leakage = nlohmann::json::array();
    for (int row = 0; row < run.dc.table.rows(); ++row)
        leakage.push_back({{"row", row},
                           {"when", state_condition(subckt.inputs, run.dc.table.state(row))},
                           {"power", run.dc.leakage[row]}});
    db["leakage"] = leakage;

    // every point of every event, with the settings that placed it; only grid points keep
    // their reduced waveforms, the refinement's centres and the probes drop them
    std::set<std::string> grid = grid_keys(run);
    nlohmann::json events = nlohmann::json::array();
    std::vector<nlohmann::json> points(run.events.size(), nlohmann::json::array());
    for (const auto& [key, entry] : run.specs) {
        auto found = run.results.find(key);
        if (found == run.results.end())
            continue;
        const PointSpec& spec = entry.second;
        nlohmann::json point = to_json(found->second);
        point["grid"] = grid.count(key) > 0;
        if (!grid.count(key)) {
            point.erase("waves");
            point.erase("side_waves");
        }
        point["transition"] = spec.transition;
        point["loads"] = spec.loads;
        point["probe"] = spec.stop_after_ramp == probe_length;
        points[entry.first].push_back(point);
    }
    for (size_t e = 0; e < run.events.size(); ++e) {
        nlohmann::json event = event_json(run.events[e]);
        std::sort(points[e].begin(), points[e].end(), [](const nlohmann::json& a, const nlohmann::json& b) {
            return std::make_tuple(a["probe"].get<bool>(), a["transition"].get<double>(), a["loads"].dump()) <
                   std::make_tuple(b["probe"].get<bool>(), b["transition"].get<double>(), b["loads"].dump());
        });
        event["points"] = points[e];
        events.push_back(event);
    }
    db["events"] = events;

    nlohmann::json arcs = nlohmann::json::array();
    for (const ArcGrid& arc : run.arcs)
        arcs.push_back({{"pin", arc.pin},
                        {"output", arc.output},
                        {"transition", arc.transition},
                        {"load", arc.load},
                        {"events", arc.events}});
    db["arcs"] = arcs;
    nlohmann::json hidden = nlohmann::json::array();
    for (const HiddenGrid& grid : run.hidden)
        hidden.push_back({{"pin", grid.pin}, {"side", grid.side}, {"transition", grid.transition}, {"events", grid.events}});
    db["hidden"] = hidden;
    db["reference_load"] = run.reference_load;
    db["transition_index"] = run.kit_grids.transition;
    db["load_index"] = run.kit_grids.load;
    db["reference_transition"] = run.kit_grids.transition.front();
    db["refinement_misses"] = run.misses;
    return db;
}

}

void prepare_netlists(const std::vector<std::string>& cells, const std::string& build, const std::string& netlist_kind)
{
    check_netlist_kind(netlist_kind);
    if (netlist_kind != "extracted" || cells.empty())
        return;
    ExtractOptions options;
    if (const char* magic = std::getenv("UNRIPPLE_MAGIC"); magic && *magic)
        options.magic = magic;
    options.run_folder = build + "/runs/extract." + std::to_string(::getpid());
    extract_cells(kit_for_cell(cells.front()), cells, build + "/netlists/extracted", options);
}

void check_netlist_kind(const std::string& netlist_kind)
{
    if (netlist_kind != "plain" && netlist_kind != "extracted")
        throw Error("netlist kind '" + netlist_kind + "' is neither plain nor extracted");
}

CellInputs cell_inputs(const std::string& cell, const Corner& corner, const LibertyHeader& header,
                       const LibGroup& kit_library, const std::string& build, const std::string& netlist_kind)
{
    check_netlist_kind(netlist_kind);
    Kit kit = kit_for_cell(cell);
    CellInputs inputs;
    inputs.grids = read_cell_grids(kit_library, cell);
    for (double& value : inputs.grids.transition)
        value *= header.time_scale();
    for (double& value : inputs.grids.hidden_transition)
        value *= header.time_scale();
    for (double& value : inputs.grids.load)
        value *= header.capacitance_scale();

    std::string netlist = build + "/netlists/" + netlist_kind + "/" + cell + ".spice";
    if (netlist_kind == "plain") {
        Subckt subckt = read_subckt(kit.netlist(), cell);
        if (!file_exists(netlist) || read_file(netlist) != subckt.text)
            write_atomic(netlist, subckt.text);
    } else if (!file_exists(netlist)) {
        throw Error("no extracted netlist " + netlist + "; it is made by char or lib with --netlist extracted");
    }
    inputs.setup = make_setup(cell, corner, header, netlist, kit_model_lines(kit.models(), corner));
    inputs.hash = inputs_hash(inputs.setup, inputs.grids, netlist_kind);
    return inputs;
}

int run_char(const std::vector<std::string>& cells, const CharOptions& options)
{
    auto started = std::chrono::steady_clock::now();
    check_netlist_kind(options.netlist_kind);
    if (cells.empty())
        throw Error("no cell to characterise");
    Corner corner = parse_corner(options.corner);

    // every input is checked before the first run
    std::vector<CellRun> runs;
    std::set<std::string> names(cells.begin(), cells.end());
    Kit kit = kit_for_cell(cells.front());
    for (const std::string& cell : cells)
        kit_for_cell(cell);
    check_corner_in_kit(kit, corner.name);
    LibGroup kit_library = parse_liberty_file_cells(kit.liberty(corner.name), names);
    LibertyHeader header = read_header(kit_library);
    Cache cache(options.cache.empty() ? default_cache_folder(options.build) : options.cache, options.use_cache);
    cache.check();
    prepare_netlists(cells, options.build, options.netlist_kind);
    for (const std::string& cell : cells) {
        CellInputs inputs = cell_inputs(cell, corner, header, kit_library, options.build, options.netlist_kind);
        CellRun run;
        run.cell = cell;
        run.kit_grids = inputs.grids;
        run.setup = inputs.setup;
        run.inputs_hash = inputs.hash;
        run.unseen = read_unseen_transitions(options.unseen, inputs.grids.transition);
        runs.push_back(std::move(run));
    }

    // one char run at a time writes a corner's database in one build folder
    FolderLock lock(options.build + "/char/" + corner.name + "/" + options.netlist_kind,
                    "char at " + corner.name);

    Simulator simulator(options.build + "/runs", cache, options.spice, options.workers);

    // truth tables, leakage and compact parameters, two decks a cell
    std::vector<std::function<void(int)>> dc_jobs;
    std::atomic<int> ac_decks{0};
    for (CellRun& run : runs) {
        dc_jobs.push_back([&run, &simulator](int worker) {
            try {
                run.dc = simulator.run_dc(run.setup, worker);
            } catch (const UndefinedLevel& error) {
                run.undefined_level = error.what();
            } catch (const std::exception& error) {
                run.failure = error.what();
            }
        });
        dc_jobs.push_back([&run, &simulator, &cache, &options, &ac_decks](int worker) {
            try {
                CompactRun compact = run_compact(run.setup, cache, options.spice,
                                                 simulator.run_folder() + "/w" + std::to_string(worker));
                run.compact = compact.result;
                ac_decks += !compact.cached;
            } catch (const std::exception& error) {
                simulator.keep_folder();
                run.compact_failure = error.what();
            }
        });
    }
    std::cerr << "char: " << runs.size() << " cells at " << corner.name << " on " << options.netlist_kind
              << " netlists, " << simulator.workers() << " workers" << std::endl;
    auto dc_started = std::chrono::steady_clock::now();
    run_pool(dc_jobs, options.workers);
    throw_if_stopped();
    double dc_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - dc_started).count();
    int dc_decks = simulator.decks_run() + ac_decks;
    for (CellRun& run : runs)
        if (run.failure.empty() && !run.compact_failure.empty())
            run.failure = "compact parameters: " + run.compact_failure;

    // a netlist that is not logic is bad input, so nothing is written for any cell
    for (const CellRun& run : runs)
        if (!run.undefined_level.empty())
            throw Error(run.undefined_level + "; no cell is characterised and every earlier result is kept");

    size_t switching_count = 0, hidden_count = 0;
    for (CellRun& run : runs) {
        if (!run.failure.empty())
            continue;
        run.events = enumerate_events(run.dc.table);
        for (const std::string& output : run.setup.subckt.outputs)
            run.reference_load[output] = run.kit_grids.load.front();
        for (const std::string& pin : run.setup.subckt.inputs)
            for (const std::string& output : run.setup.subckt.outputs) {
                ArcGrid arc{pin, output, run.kit_grids.transition, run.kit_grids.load, {}};
                for (size_t e = 0; e < run.events.size(); ++e)
                    if (run.events[e].pin == pin && run.events[e].switching.count(output))
                        arc.events.push_back(e);
                if (!arc.events.empty())
                    run.arcs.push_back(arc);
            }
        for (size_t e = 0; e < run.events.size(); ++e) {
            const Event& event = run.events[e];
            if (!event.hidden()) {
                ++switching_count;
                continue;
            }
            ++hidden_count;
            auto same = std::find_if(run.hidden.begin(), run.hidden.end(), [&](const HiddenGrid& grid) {
                return grid.pin == event.pin && grid.side == event.side;
            });
            if (same == run.hidden.end())
                run.hidden.push_back({event.pin, event.side, run.kit_grids.hidden_transition, {e}});
            else
                same->events.push_back(e);
        }
    }
    std::cerr << "char: " << switching_count << " switching events and " << hidden_count << " hidden events"
              << std::endl;

    // a cell at a time, so that each cell's runs and time are its own
    for (CellRun& run : runs) {
        if (!run.failure.empty())
            continue;
        auto cell_started = std::chrono::steady_clock::now();
        int decks = simulator.decks_run(), points = simulator.points_simulated(), cached = simulator.points_cached();
        std::cerr << "char: " << run.cell << std::endl;
        CharRun characterisation({&run}, simulator, header.time_scale(), header.capacitance_scale());
        characterisation.probe();
        characterisation.refine();
        throw_if_stopped();
        run.decks = simulator.decks_run() - decks;
        run.points = simulator.points_simulated() - points;
        run.points_cached = simulator.points_cached() - cached;
        run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - cell_started).count();
    }

    // pin capacitance from the fastest point of the pin's events, per edge
    int exit_status = 0;
    std::vector<nlohmann::json> scaled;
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::ostringstream report;
    for (CellRun& run : runs) {
        std::string db_file = database_path(options.build, corner.name, options.netlist_kind, run.cell);
        std::string status_file = status_path(options.build, corner.name, options.netlist_kind, run.cell);
        nlohmann::json status = {{"cell", run.cell}, {"inputs_hash", run.inputs_hash}};

        // a fit that fails leaves its event out; a database the scaling rule cannot read fails the cell
        nlohmann::json db;
        if (run.failure.empty()) {
            db = database(run, options);
            db["compact"] = run.compact;
            try {
                db["scaling"] = scaling_section(db, run.unseen);
                db["closure"] = closure_section(db);
                if (options.netlist_kind == "extracted")
                    db["ibulk"] = ibulk_section(db);
            } catch (const std::exception& error) {
                run.failure = error.what();
            }
        }
        if (!run.failure.empty()) {
            status["status"] = "failed";
            status["reason"] = run.failure;
            write_atomic(status_file, status.dump(2) + "\n");
            std::cerr << "char: " << run.cell << " failed: " << run.failure << std::endl;
            exit_status = 1;
            continue;
        }
        nlohmann::json capacitance = nlohmann::json::object();
        for (const std::string& pin : run.setup.subckt.inputs) {
            for (Edge edge : {Edge::rise, Edge::fall}) {
                std::vector<double> charges;
                for (size_t e = 0; e < run.events.size(); ++e) {
                    const Event& event = run.events[e];
                    if (event.pin != pin || event.edge != edge)
                        continue;
                    const std::string& output =
                        event.hidden() ? run.reference_load.begin()->first : event.switching.begin()->first;
                    double load = run.reference_load.at(output);
                    std::string key = point_key(run.setup, make_point(run, e, run.kit_grids.transition.front(), output, load));
                    charges.push_back(run.results.at(key).input_charge);
                }
                capacitance[pin][edge_name(edge)] = pin_capacitance(charges, corner.vdd);
            }
        }
        db["capacitance"] = capacitance;
        if (!run.compact.at("ok").get<bool>())
            std::cerr << "char: " << run.cell << " compact parameters: " << run.compact.at("reason").get<std::string>()
                      << std::endl;
        db["counts"] = {{"events", run.events.size()}};
        write_atomic(db_file, db.dump() + "\n");
        nlohmann::json summary = {
            {"cell", run.cell}, {"netlist", db["netlist"]}, {"scaling", db["scaling"]}, {"closure", db["closure"]}};
        if (db.contains("ibulk"))
            summary["ibulk"] = db["ibulk"];
        scaled.push_back(summary);
        status["status"] = "ok";
        write_atomic(status_file, status.dump(2) + "\n");
        std::cerr << "char: " << run.cell << " written to " << db_file << std::endl;
    }

    seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::cerr << "char: " << simulator.decks_run() << " decks, " << simulator.points_simulated()
              << " points simulated, " << simulator.points_cached() << " from the cache, " << std::fixed
              << std::setprecision(1) << seconds << " s" << std::endl;

    if (!options.report.empty()) {
        report << "| cell | switching events | hidden events | arcs | grid, transition x load | decks | points "
                  "simulated | points from the cache | points with waveforms | wall time | refinement misses |\n"
               << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
        for (const CellRun& run : runs) {
            size_t switching = 0, hidden = 0;
            for (const Event& event : run.events)
                (event.hidden() ? hidden : switching)++;
            std::string grids;
            for (const ArcGrid& arc : run.arcs)
                grids += (grids.empty() ? "" : ", ") + arc.pin + "-" + arc.output + " " +
                         std::to_string(arc.transition.size()) + "x" + std::to_string(arc.load.size());
            report << "| " << run.cell << " | " << switching << " | " << hidden << " | " << run.arcs.size() << " | "
                   << (grids.empty() ? "none" : grids) << " | " << run.decks << " | " << run.points << " | "
                   << run.points_cached << " | " << (run.failure.empty() ? grid_keys(run).size() : 0) << " | "
                   << std::fixed << std::setprecision(0) << run.seconds << " s | "
                   << (run.failure.empty() ? std::to_string(run.misses.size()) : "failed: " + run.failure) << " |\n";
        }
        report << "\n| figure | value |\n| --- | --- |\n"
               << "| workers | " << simulator.workers() << " |\n"
               << "| truth tables, leakage and compact parameters, every cell | " << dc_decks << " decks, " << std::fixed
               << std::setprecision(0) << dc_seconds << " s |\n"
               << "| decks run | " << simulator.decks_run() << " |\n"
               << "| points simulated | " << simulator.points_simulated() << " |\n"
               << "| points from the cache | " << simulator.points_cached() << " |\n"
               << "| wall time | " << std::fixed << std::setprecision(0) << seconds << " s |\n";
        for (const CellRun& run : runs) {
            if (run.reference_load.size() < 2)
                continue;
            std::string held;
            for (const auto& [output, load] : run.reference_load)
                held += (held.empty() ? "" : ", ") + output + " " + format_number(load / 1e-12) + " pF";
            report << "\nEach output of " << run.cell
                   << " has its delay, slew and energy tables taken with the other outputs at their reference loads ("
                   << held << ").\n";
        }
        for (const CellRun& run : runs)
            for (const std::string& miss : run.misses)
                report << "\nRefinement miss in " << run.cell << ": " << miss << "\n";
        write_atomic(options.report, report.str());
    }
    if (!options.compact_report.empty()) {
        std::vector<CompactEntry> entries;
        for (const CellRun& run : runs)
            entries.push_back({run.cell, run.failure.empty() ? run.compact : nlohmann::json(), run.failure});
        write_atomic(options.compact_report, compact_report(entries));
    }
    if (!options.scaling_report.empty())
        write_atomic(options.scaling_report, scaling_report(scaled));
    return exit_status;
}

}
