#include "char/simulate.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/deck.h"
#include "spice/pool.h"
#include "spice/process.h"
#include "spice/wrdata.h"

#include "measure_hash.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cerrno>
#include <condition_variable>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <optional>
#include <set>
#include <thread>

namespace fs = std::filesystem;

namespace unripple {

std::string kit_model_lines(const std::string& models_path, const Corner& corner)
{
    if (!file_exists(models_path))
        throw Error("missing kit file: " + models_path);
    return ".lib " + models_path + " " + corner.process + "\n.temp " + format_number(corner.temperature) +
           "\n.param vdd=" + format_number(corner.vdd);
}

std::string header_model_lines(const std::string& header_path)
{
    if (!file_exists(header_path))
        throw Error("missing model header: " + header_path);
    return ".include \"" + fs::absolute(header_path).string() + "\"";
}

static std::string unquote(std::string text)
{
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

// files read by .include and .lib lines, in order, each once
static void collect_model_files(const std::string& text, const std::string& folder, const std::string& section,
                                std::vector<std::string>& files, std::set<std::string>& seen, int depth)
{
    if (depth > 20)
        throw Error("model files include each other too deeply under " + folder);
    bool inside = section.empty();
    for (const std::string& raw : split_lines(text)) {
        std::vector<std::string> words = split_words(raw);
        if (words.empty())
            continue;
        std::string keyword = lower(words[0]);
        if (!section.empty()) {
            if (keyword == ".lib" && words.size() == 2 && lower(words[1]) == lower(section)) {
                inside = true;
                continue;
            }
            if (keyword == ".endl" && inside)
                break;
        }
        if (!inside)
            continue;
        std::string target, target_section;
        if (keyword == ".include" && words.size() >= 2)
            target = unquote(words[1]);
        else if (keyword == ".lib" && words.size() >= 3) {
            target = unquote(words[1]);
            target_section = words[2];
        } else
            continue;
        fs::path path = fs::path(target).is_absolute() ? fs::path(target) : fs::path(folder) / target;
        std::string name = path.lexically_normal().string();
        std::string tag = name + "#" + target_section;
        if (seen.count(tag))
            continue;
        seen.insert(tag);
        if (!file_exists(name))
            throw Error("missing model file: " + name);
        files.push_back(tag);
        collect_model_files(read_file(name), path.parent_path().string(), target_section, files, seen, depth + 1);
    }
}

std::string model_digest(const std::string& lines)
{
    static std::mutex lock;
    static std::map<std::string, std::string> known;
    std::lock_guard<std::mutex> guard(lock);
    auto found = known.find(lines);
    if (found != known.end())
        return found->second;

    std::vector<std::string> files;
    std::set<std::string> seen;
    collect_model_files(lines, fs::current_path().string(), "", files, seen, 0);
    std::string text = lines + "\n";
    for (const std::string& tag : files) {
        std::string path = tag.substr(0, tag.rfind('#'));
        text += fs::path(path).filename().string() + tag.substr(tag.rfind('#')) + " " + sha256_file(path) + "\n";
    }
    // the digest stands for the content, not where the kit lies
    for (const std::string& tag : files) {
        std::string path = tag.substr(0, tag.rfind('#'));
        size_t at;
        while ((at = text.find(path)) != std::string::npos)
            text.replace(at, path.size(), fs::path(path).filename().string());
    }
    std::string digest = sha256_hex(text);
    known[lines] = digest;
    return digest;
}

static nlohmann::json waves_json(const std::map<std::string, Pwl>& waves)
{
    nlohmann::json value = nlohmann::json::object();
    for (const auto& [pin, wave] : waves)
        value[pin] = pwl_json(wave);
    return value;
}

static std::map<std::string, Pwl> waves_from_json(const nlohmann::json& value)
{
    if (!value.is_object())
        throw Error("waveforms must be an object by pin");
    std::map<std::string, Pwl> waves;
    for (const auto& [pin, wave] : value.items())
        waves[pin] = pwl_from_json(wave);
    return waves;
}

nlohmann::json to_json(const PointResult& result)
{
    return {{"delay", result.delay},
            {"slew", result.slew},
            {"event_energy", result.event_energy},
            {"internal_energy", result.internal_energy},
            {"input_charge", result.input_charge},
            {"window", {result.window_start, result.window_end}},
            {"pg_charge", result.pg_charge},
            {"pg_peak", result.pg_peak},
            {"side_charge", result.side_charge},
            {"time_step", result.time_step},
            {"waves", waves_json(result.waves)},
            {"side_waves", waves_json(result.side_waves)}};
}

PointResult point_result_from_json(const nlohmann::json& value)
{
    PointResult result;
    result.delay = value.at("delay").get<std::map<std::string, double>>();
    result.slew = value.at("slew").get<std::map<std::string, double>>();
    result.event_energy = value.at("event_energy").get<double>();
    result.internal_energy = value.at("internal_energy").get<double>();
    result.input_charge = value.at("input_charge").get<double>();
    result.window_start = value.at("window").at(0).get<double>();
    result.window_end = value.at("window").at(1).get<double>();
    result.pg_charge = value.at("pg_charge").get<std::map<std::string, double>>();
    result.pg_peak = value.at("pg_peak").get<std::map<std::string, double>>();
    result.side_charge = value.at("side_charge").get<std::map<std::string, double>>();
    result.time_step = value.at("time_step").get<double>();
    result.waves = waves_from_json(value.at("waves"));
    result.side_waves = waves_from_json(value.at("side_waves"));
    return result;
}

static std::string node(const std::string& port)
{
    return lower(port);
}

static std::string level_parameters(const CellSetup& setup)
{
    std::string text;
    for (const std::string& pin : setup.subckt.inputs)
        text += node(pin) + "_from=0 " + node(pin) + "_to=0 ";
    for (const std::string& pin : setup.subckt.outputs)
        text += "cl_" + node(pin) + "=1f ";
    return trim(text);
}

std::vector<std::string> saved_vectors(const CellSetup& setup)
{
    std::vector<std::string> names;
    for (const std::string& pin : setup.subckt.inputs)
        names.push_back("v(" + node(pin) + ")");
    for (const std::string& pin : setup.subckt.outputs)
        names.push_back("v(" + node(pin) + ")");
    for (const std::string& pin : setup.subckt.inputs)
        names.push_back("i(v" + node(pin) + ")");
    for (const char* pin : pg_pins)
        names.push_back("i(v" + node(pin) + ")");
    return names;
}

static std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// a key stands for the content of the models and netlist, not for where they lie
static std::map<std::string, std::string> common_fields(const CellSetup& setup, bool for_key)
{
    return {{"cell", setup.cell},
            {"corner", setup.corner.name},
            {"models", for_key ? "models " + setup.model_digest : setup.models},
            {"netlist", for_key ? "netlist " + setup.netlist_digest : fs::absolute(setup.netlist_path).string()},
            {"instance", instance_line(setup.subckt, "xdut")}};
}

std::string transient_deck(const CellSetup& setup, const std::string& points_text, bool for_key)
{
    std::string inputs, loads;
    for (const std::string& pin : setup.subckt.inputs) {
        std::string n = node(pin);
        inputs += "v" + n + " " + n + " 0 pwl(0 {" + n + "_from} {tstart} {" + n + "_from} {tstart+tramp} {" + n +
                  "_to})\n";
    }
    for (const std::string& pin : setup.subckt.outputs)
        loads += "cl_" + node(pin) + " " + node(pin) + " 0 {cl_" + node(pin) + "}\n";
    std::map<std::string, std::string> fields = common_fields(setup, for_key);
    fields["levels"] = level_parameters(setup);
    fields["inputs"] = trim(inputs);
    fields["loads"] = trim(loads);
    fields["saved"] = joined(saved_vectors(setup));
    fields["points"] = points_text;
    return render_template(deck_template("tran"), fields, "decks/tran.sp");
}

static double level(int value, double vdd)
{
    return value ? vdd : 0.0;
}

std::string point_control(const CellSetup& setup, const PointSpec& point, const std::string& wrdata_file)
{
    const Event& event = point.event;
    double vdd = setup.corner.vdd;
    double ramp = ramp_time(point.transition, setup.thresholds, event.edge);
    std::string text = "alterparam tramp=" + format_number(ramp) + "\n";
    for (const std::string& pin : setup.subckt.inputs) {
        double from, to;
        if (pin == event.pin) {
            from = level(event.edge == Edge::fall, vdd);
            to = level(event.edge == Edge::rise, vdd);
        } else {
            auto side = event.side.find(pin);
            if (side == event.side.end())
                throw Error("event on " + event.pin + " gives no level for " + pin);
            from = to = level(side->second, vdd);
        }
        text += "alterparam " + node(pin) + "_from=" + format_number(from) + "\n";
        text += "alterparam " + node(pin) + "_to=" + format_number(to) + "\n";
    }
    for (const std::string& pin : setup.subckt.outputs) {
        auto load = point.loads.find(pin);
        if (load == point.loads.end())
            throw Error("no load given for output " + pin);
        text += "alterparam cl_" + node(pin) + "=" + format_number(load->second) + "\n";
    }
    double stop = ramp_start + ramp + point.stop_after_ramp;
    text += "reset\n";
    text += "tran " + format_number(point.max_step) + " " + format_number(stop) + " 0 " +
            format_number(point.max_step) + "\n";
    text += "wrdata " + wrdata_file + " " + joined(saved_vectors(setup)) + "\n";
    text += "destroy all\n";
    return text;
}

PointSetup point_setup(const CellSetup& setup, const PointSpec& point)
{
    PointSetup result;
    result.vdd = setup.corner.vdd;
    result.start = ramp_start;
    result.ramp = ramp_time(point.transition, setup.thresholds, point.event.edge);
    result.stop = ramp_start + result.ramp + point.stop_after_ramp;
    result.max_step = point.max_step;
    result.input_column = "v(" + node(point.event.pin) + ")";
    result.input_current = "i(v" + node(point.event.pin) + ")";
    result.input_edge = point.event.edge;
    for (const std::string& pin : setup.subckt.inputs)
        if (pin != point.event.pin)
            result.side_currents[pin] = "i(v" + node(pin) + ")";
    for (const auto& [pin, edge] : point.event.switching)
        result.switching["v(" + node(pin) + ")"] = edge;
    for (const auto& [pin, load] : point.loads)
        result.loads["v(" + node(pin) + ")"] = load;
    for (const char* pin : pg_pins) {
        std::string name(pin);
        double voltage = (name == "VPWR" || name == "VPB") ? setup.corner.vdd : 0.0;
        result.supplies.push_back({name, "i(v" + node(name) + ")", voltage});
    }
    return result;
}

static std::string thresholds_text(const Thresholds& t)
{
    return format_number(t.input_rise) + " " + format_number(t.input_fall) + " " + format_number(t.output_rise) +
           " " + format_number(t.output_fall) + " " + format_number(t.slew_lower_rise) + " " +
           format_number(t.slew_lower_fall) + " " + format_number(t.slew_upper_rise) + " " +
           format_number(t.slew_upper_fall) + " " + format_number(t.derate);
}

std::string point_key(const CellSetup& setup, const PointSpec& point)
{
    PointSetup measure = point_setup(setup, point);
    std::string text = transient_deck(setup, point_control(setup, point, "point.txt"), true);
    text += "\nngspice " + ngspice_version();
    text += "\nmeasure " + std::string(UNRIPPLE_MEASURE_HASH);
    text += "\nthresholds " + thresholds_text(setup.thresholds);
    text += "\nsettle " + format_number(settle_fraction) + " " + std::to_string(settle_retries);
    text += "\nvdd " + format_number(measure.vdd);
    for (const auto& [column, edge] : measure.switching)
        text += "\nswitching " + column + " " + edge_name(edge);
    return sha256_hex(text);
}

Simulator::Simulator(std::string run_root, Cache cache, SpiceOptions spice, int workers)
    : cache_(std::move(cache)), spice_(std::move(spice)), workers_(std::max(1, workers))
{
    fs::create_directories(run_root);
    std::string pattern = run_root + "/run-XXXXXX";
    std::vector<char> name(pattern.begin(), pattern.end());
    name.push_back('\0');
    if (!mkdtemp(name.data()))
        throw Error("cannot make a run folder under " + run_root + ": " + std::strerror(errno));
    run_folder_ = name.data();
}

Simulator::~Simulator()
{
    if (keep_folder_ && !stop_signal())
        return;
    std::error_code ignored;
    fs::remove_all(run_folder_, ignored);
}

static std::string worker_folder(const std::string& root, int worker)
{
    std::string folder = root + "/w" + std::to_string(worker);
    fs::create_directories(folder);
    return folder;
}

// a dc entry must hold every printed value of every row, as a point entry must read back whole
static bool dc_values_whole(const nlohmann::json& values, int rows, const std::vector<std::string>& printed)
{
    if (!values.is_array() || int(values.size()) != rows)
        return false;
    for (const nlohmann::json& row : values) {
        if (!row.is_object())
            return false;
        for (const std::string& name : printed)
            if (!row.contains(name) || !row.at(name).is_number())
                return false;
    }
    return true;
}

Simulator::DcResult Simulator::run_dc(const CellSetup& setup, int worker)
{
    const std::vector<std::string>& inputs = setup.subckt.inputs;
    const std::vector<std::string>& outputs = setup.subckt.outputs;
    double vdd = setup.corner.vdd;
    int rows = 1 << inputs.size();

    std::vector<std::string> printed;
    for (const std::string& pin : outputs)
        printed.push_back("v(" + node(pin) + ")");
    for (const char* pin : pg_pins)
        printed.push_back("i(v" + node(pin) + ")");
    for (const std::string& pin : inputs)
        printed.push_back("i(v" + node(pin) + ")");

    std::string rows_text, sources;
    for (int row = 0; row < rows; ++row) {
        for (size_t i = 0; i < inputs.size(); ++i) {
            int value = (row >> (inputs.size() - 1 - i)) & 1;
            rows_text += "alterparam " + node(inputs[i]) + "_from=" + format_number(level(value, vdd)) + "\n";
        }
        rows_text += "reset\nop\necho \"unripple row " + std::to_string(row) + "\"\nprint " + joined(printed) + "\n";
    }
    std::string levels;
    for (const std::string& pin : inputs) {
        levels += node(pin) + "_from=0 ";
        sources += "v" + node(pin) + " " + node(pin) + " 0 {" + node(pin) + "_from}\n";
    }
    auto deck = [&](bool for_key) {
        std::map<std::string, std::string> fields = common_fields(setup, for_key);
        fields["levels"] = trim(levels);
        fields["inputs"] = trim(sources);
        fields["rows"] = rows_text;
        return render_template(deck_template("dc"), fields, "decks/dc.sp");
    };
    std::string key = sha256_hex(deck(true) + "\nngspice " + ngspice_version() + "\ndc 1");

    nlohmann::json values;
    std::optional<nlohmann::json> cached = cache_.get(key);
    if (cached && dc_values_whole(*cached, rows, printed)) {
        values = *cached;
        ++points_cached_;
    } else {
        std::string folder = worker_folder(run_folder_, worker);
        std::string name = "dc_" + setup.cell + ".sp";
        write_atomic(folder + "/" + name, deck(false));
        try {
            run_ngspice(folder, name, spice_);
        } catch (const Stopped&) {
            throw;
        } catch (const std::exception&) {
            keep_folder_ = true;
            throw;
        }
        ++decks_run_;
        ++points_simulated_;

        std::string log = read_file(folder + "/dc_" + setup.cell + ".log");
        int current = -1;
        values = nlohmann::json::array();
        for (const std::string& line : split_lines(log)) {
            std::string text = trim(line);
            if (text.rfind("unripple row ", 0) == 0) {
                current = std::stoi(text.substr(13));
                if (current != int(values.size()))
                    throw Error("dc deck of " + setup.cell + " printed row " + std::to_string(current) + " out of order");
                values.push_back(nlohmann::json::object());
                continue;
            }
            size_t equals = text.find(" = ");
            if (current < 0 || equals == std::string::npos)
                continue;
            std::string name = trim(text.substr(0, equals));
            if (std::find(printed.begin(), printed.end(), name) == printed.end())
                continue;
            values[current][name] = parse_spice_number(text.substr(equals + 3));
        }
        if (int(values.size()) != rows)
            throw Error("dc deck of " + setup.cell + " printed " + std::to_string(values.size()) + " of " +
                        std::to_string(rows) + " rows");
        for (int row = 0; row < rows; ++row)
            for (const std::string& name : printed)
                if (!values[row].contains(name))
                    throw Error("dc deck of " + setup.cell + " lacks " + name + " at row " + std::to_string(row));
        cache_.put(key, values);
    }

    DcResult result;
    result.table.inputs = inputs;
    result.table.outputs = outputs;
    for (int row = 0; row < rows; ++row) {
        std::vector<int> bits;
        for (const std::string& pin : outputs) {
            double v = values[row].at("v(" + node(pin) + ")").get<double>();
            if (v >= 0.9 * vdd)
                bits.push_back(1);
            else if (v <= 0.1 * vdd)
                bits.push_back(0);
            else
                throw UndefinedLevel(setup.cell + ": output " + pin + " is " + format_number(v) + " V, neither high nor low, at " +
                            state_condition(inputs, result.table.state(row)));
        }
        result.table.values.push_back(bits);

        double power = 0;
        power -= vdd * values[row].at("i(vvpwr)").get<double>();
        power -= vdd * values[row].at("i(vvpb)").get<double>();
        for (size_t i = 0; i < inputs.size(); ++i) {
            int value = (row >> (inputs.size() - 1 - i)) & 1;
            power -= level(value, vdd) * values[row].at("i(v" + node(inputs[i]) + ")").get<double>();
        }
        result.leakage.push_back(power);
    }
    return result;
}

std::vector<PointOutcome> Simulator::run_points(const std::vector<std::pair<const CellSetup*, PointSpec>>& points,
                                                const std::string& label)
{
    std::vector<PointOutcome> outcomes = run_once(points, label);
    for (int round = 1; round <= settle_retries; ++round) {
        std::vector<std::pair<const CellSetup*, PointSpec>> longer;
        std::map<std::string, size_t> longer_of_key;
        std::vector<size_t> owners;
        for (size_t i = 0; i < outcomes.size(); ++i) {
            if (outcomes[i].ok || !outcomes[i].unsettled)
                continue;
            if (!longer_of_key.count(outcomes[i].key)) {
                PointSpec spec = points[i].second;
                spec.stop_after_ramp *= double(1 << round);
                longer_of_key[outcomes[i].key] = longer.size();
                longer.push_back({points[i].first, spec});
            }
            owners.push_back(i);
        }
        if (longer.empty())
            break;

        std::vector<PointOutcome> retried =
            run_once(longer, label + " (" + std::to_string(longer.size()) + " unsettled, run " +
                                 std::to_string(1 << round) + " times as long after the ramp)");
        for (size_t i : owners) {
            std::string key = outcomes[i].key;
            const PointOutcome& longer_outcome = retried[longer_of_key.at(key)];
            if (longer_outcome.ok) {
                outcomes[i] = longer_outcome;
                outcomes[i].key = key;
                cache_.put(key, to_json(outcomes[i].result));
                continue;
            }
            outcomes[i].unsettled = longer_outcome.unsettled;
            outcomes[i].error = longer_outcome.error + " (the run " + std::to_string(1 << round) +
                                " times as long after the ramp)";
        }
    }
    return outcomes;
}

std::vector<PointOutcome> Simulator::run_once(const std::vector<std::pair<const CellSetup*, PointSpec>>& points,
                                              const std::string& label)
{
    std::vector<PointOutcome> outcomes(points.size());
    std::map<std::string, size_t> first_of_key;
    std::map<const CellSetup*, std::vector<size_t>> to_run;
    for (size_t i = 0; i < points.size(); ++i) {
        outcomes[i].key = point_key(*points[i].first, points[i].second);
        if (first_of_key.count(outcomes[i].key))
            continue;
        first_of_key[outcomes[i].key] = i;
        if (auto cached = cache_.get(outcomes[i].key)) {
            try {
                outcomes[i].result = point_result_from_json(*cached);
                outcomes[i].ok = true;
                outcomes[i].cached = true;
                ++points_cached_;
                continue;
            } catch (const std::exception&) {
            }
        }
        to_run[points[i].first].push_back(i);
    }

    // one deck a cell and worker share
    struct Deck {
        const CellSetup* setup;
        std::vector<size_t> members;
        std::string name;
    };
    std::string tag;
    for (char c : label)
        if (std::isalnum(static_cast<unsigned char>(c)))
            tag += c;
    std::vector<Deck> decks;
    size_t total = 0;
    for (auto& [setup, members] : to_run) {
        size_t shares = std::min<size_t>(size_t(workers_), members.size());
        size_t base = decks.size();
        for (size_t share = 0; share < shares; ++share)
            decks.push_back({setup, {}, tag + "_" + setup->cell + "_" + std::to_string(share)});
        for (size_t i = 0; i < members.size(); ++i)
            decks[base + i % shares].members.push_back(members[i]);
        total += members.size();
    }
    std::cerr << label << ": " << decks.size() << " decks, " << total << " points to simulate, "
              << (first_of_key.size() - total) << " from the cache" << std::endl;

    // a progress line at each tenth of the points
    size_t done = 0, printed_tenth = 0;
    std::mutex print_lock;
    auto report = [&](size_t more) {
        std::lock_guard<std::mutex> guard(print_lock);
        done += more;
        size_t tenth = total ? done * 10 / total : 10;
        if (tenth > printed_tenth) {
            printed_tenth = tenth;
            std::cerr << label << ": " << done << "/" << total << " points run" << std::endl;
        }
    };
    std::vector<std::function<void(int)>> jobs;
    for (const Deck& deck : decks) {
        jobs.push_back([&, deck](int worker) {
            std::string folder = worker_folder(run_folder_, worker);
            auto point_file = [&](size_t n) { return folder + "/" + deck.name + "_p" + std::to_string(n) + ".txt"; };
            std::string control;
            for (size_t n = 0; n < deck.members.size(); ++n)
                control += point_control(*deck.setup, points[deck.members[n]].second,
                                         deck.name + "_p" + std::to_string(n) + ".txt");
            for (size_t n = 0; n < deck.members.size(); ++n)
                fs::remove(point_file(n));
            write_atomic(folder + "/" + deck.name + ".sp", transient_deck(*deck.setup, trim(control), false));
            std::string failure;
            bool stopped = false;
            std::atomic<bool> finished{false};
            std::thread runner([&] {
                try {
                    run_ngspice(folder, deck.name + ".sp", spice_);
                } catch (const Stopped& error) {
                    failure = error.what();
                    stopped = true;
                } catch (const std::exception& error) {
                    failure = error.what();
                    keep_folder_ = true;
                }
                finished = true;
            });

            // ngspice writes the points in order, so a point's file is whole once the next one
            // has appeared, and the file of the point still running may be cut short by a stop
            std::vector<std::string> names = saved_vectors(*deck.setup);
            size_t measured = 0;
            auto measure_until = [&](size_t end) {
                size_t first = measured;
                for (; measured < end; ++measured) {
                    PointOutcome& outcome = outcomes[deck.members[measured]];
                    const PointSpec& spec = points[deck.members[measured]].second;
                    std::string file = point_file(measured);
                    try {
                        Waveforms waves = read_wrdata(file, names);
                        fs::remove(file);
                        outcome.result = measure_point(waves, point_setup(*deck.setup, spec), deck.setup->thresholds);
                        outcome.ok = true;
                        cache_.put(outcome.key, to_json(outcome.result));
                    } catch (const Unsettled& error) {
                        outcome.error = error.what();
                        outcome.unsettled = true;
                        std::error_code ignored;
                        fs::remove(file, ignored);
                    } catch (const std::exception& error) {
                        outcome.error = error.what();
                        std::error_code ignored;
                        fs::remove(file, ignored);
                    }
                }
                if (measured > first)
                    report(measured - first);
            };
            auto whole_files = [&] {
                size_t written = measured;
                while (written < deck.members.size() && file_exists(point_file(written)))
                    ++written;
                return written > measured ? written - 1 : measured;
            };
            while (!finished) {
                std::this_thread::sleep_for(std::chrono::milliseconds(500));
                measure_until(whole_files());
            }
            runner.join();

            if (failure.empty()) {
                measure_until(deck.members.size());
                return;
            }
            measure_until(whole_files());
            for (size_t n = measured; n < deck.members.size(); ++n) {
                outcomes[deck.members[n]].error = failure;
                std::error_code ignored;
                fs::remove(point_file(n), ignored);
            }
            if (!stopped)
                report(deck.members.size() - measured);
        });
    }
    run_pool(jobs, workers_);
    if (stop_signal() && total)
        std::cerr << label << ": " << done << "/" << total << " points run before the stop" << std::endl;
    throw_if_stopped();
    decks_run_ += int(decks.size());
    points_simulated_ += int(total);

    for (size_t i = 0; i < points.size(); ++i) {
        size_t first = first_of_key[outcomes[i].key];
        if (first != i) {
            std::string key = outcomes[i].key;
            outcomes[i] = outcomes[first];
            outcomes[i].key = key;
        }
    }
    return outcomes;
}

}
