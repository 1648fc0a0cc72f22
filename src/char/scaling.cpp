#include "char/scaling.h"
#include "char/ibulk.h"
#include "char/logic.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

namespace unripple {

namespace {

// a stretch of |I| that is linear from a to b
struct MagnitudePiece {
    double begin = 0, end = 0;
    double a = 0, b = 0;
};

std::vector<MagnitudePiece> magnitude_pieces(const Pwl& wave)
{
    std::vector<MagnitudePiece> pieces;
    for (size_t i = 1; i < wave.time.size(); ++i) {
        double t0 = wave.time[i - 1], t1 = wave.time[i];
        double a = wave.current[i - 1], b = wave.current[i];
        if ((a < 0 && b > 0) || (a > 0 && b < 0)) {
            double crossing = t0 + (t1 - t0) * a / (a - b);
            pieces.push_back({t0, crossing, std::fabs(a), 0});
            pieces.push_back({crossing, t1, 0, std::fabs(b)});
        } else
            pieces.push_back({t0, t1, std::fabs(a), std::fabs(b)});
    }
    return pieces;
}

double time_at_charge(const std::vector<MagnitudePiece>& pieces, double target)
{
    double sum = 0;
    for (const MagnitudePiece& piece : pieces) {
        double h = piece.end - piece.begin;
        double area = 0.5 * (piece.a + piece.b) * h;
        if (sum + area < target) {
            sum += area;
            continue;
        }

        // a s + (b - a) s^2 / 2h = rest, in the form that keeps precision when b is near a
        double rest = target - sum;
        double curvature = (piece.b - piece.a) / (2 * h);
        double denominator = piece.a + std::sqrt(std::max(0.0, piece.a * piece.a + 4 * curvature * rest));
        double s = denominator > 0 ? 2 * rest / denominator : 0;
        return piece.begin + std::min(std::max(s, 0.0), h);
    }
    return pieces.empty() ? 0 : pieces.back().end;
}

double peak_magnitude(const Pwl& wave)
{
    double peak = 0;
    for (double value : wave.current)
        peak = std::max(peak, std::fabs(value));
    return peak;
}

std::string text(double value, int digits = 4)
{
    std::ostringstream out;
    out << std::setprecision(digits) << value;
    return out.str();
}

std::string picoseconds(double seconds)
{
    return text(seconds * 1e12) + " ps";
}

std::string nanoseconds(double seconds)
{
    return text(seconds * 1e9, 6) + " ns";
}

bool near(double a, double b, double share)
{
    return std::fabs(a - b) <= share * std::max(std::fabs(a), std::fabs(b));
}

// the share of the difference in the direct figure, model less direct
double error_pct(double model, double direct, const std::string& what)
{
    if (!(std::fabs(direct) > 0))
        throw Error("the direct run's " + what + " is zero");
    return 100 * (model - direct) / std::fabs(direct);
}

// value of a waveform at both ends of a span that lies between two neighbouring breakpoints of
// the union, zero when the span is outside the waveform's own points
std::pair<double, double> span_values(const Pwl& wave, double from, double to)
{
    if (wave.time.empty() || from < wave.time.front() || to > wave.time.back())
        return {0, 0};
    return {pwl_value(wave, from), pwl_value(wave, to)};
}

}

double charge_spread_width(const Pwl& wave)
{
    std::vector<MagnitudePiece> pieces = magnitude_pieces(wave);
    double total = 0;
    for (const MagnitudePiece& piece : pieces)
        total += 0.5 * (piece.a + piece.b) * (piece.end - piece.begin);
    if (!(total > 0))
        return 0;
    return time_at_charge(pieces, width_high_share * total) - time_at_charge(pieces, width_low_share * total);
}

std::string strongest_pin(const std::map<std::string, Pwl>& waves)
{
    if (waves.empty())
        throw Error("no pg waveform to choose the strongest pin from");
    std::string strongest;
    double largest = -1;
    for (const auto& [pin, wave] : waves) {
        double charge = pwl_magnitude_charge(wave);
        if (charge > largest) {
            largest = charge;
            strongest = pin;
        }
    }
    return strongest;
}

namespace {

// samples in transition order, so that the sums do not depend on the caller's order
std::vector<WidthSample> ordered(std::vector<WidthSample> samples)
{
    std::sort(samples.begin(), samples.end(), [](const WidthSample& a, const WidthSample& b) {
        return std::make_pair(a.transition, a.width) < std::make_pair(b.transition, b.width);
    });
    return samples;
}

std::string short_width(const std::vector<WidthSample>& samples)
{
    for (const WidthSample& sample : samples)
        if (sample.width < sample.time_step)
            return "width " + picoseconds(sample.width) + " at " + nanoseconds(sample.transition) +
                   " is under the time step of " + picoseconds(sample.time_step);
    return "";
}

}

WidthFit fit_project_rule(const std::vector<WidthSample>& given, double reference)
{
    std::vector<WidthSample> samples = ordered(given);
    WidthFit fit;
    if (samples.size() < 2 || samples.front().transition == samples.back().transition) {
        fit.error = "the fit needs widths at two transitions or more";
        return fit;
    }
    double n = double(samples.size()), mean_x = 0, mean_w = 0;
    for (const WidthSample& sample : samples) {
        mean_x += (sample.transition - reference) / n;
        mean_w += sample.width / n;
    }
    double sxx = 0, sxw = 0;
    for (const WidthSample& sample : samples) {
        double dx = sample.transition - reference - mean_x;
        sxx += dx * dx;
        sxw += dx * (sample.width - mean_w);
    }
    fit.slope = sxw / sxx;
    fit.width_ref = mean_w - fit.slope * mean_x;

    fit.error = short_width(samples);
    if (fit.error.empty() && !(fit.width_ref > 0))
        fit.error = "width_ref " + picoseconds(fit.width_ref) + " is at or below zero";
    if (fit.error.empty() && fit.slope < 0)
        fit.error = "slope " + text(fit.slope) + " is negative";
    return fit;
}

WidthFit fit_paper_rule(const std::vector<WidthSample>& given, double reference)
{
    std::vector<WidthSample> samples = ordered(given);
    WidthFit fit;
    fit.slope = 1;
    if (samples.empty()) {
        fit.error = "the fit needs a width at one transition or more";
        return fit;
    }
    for (const WidthSample& sample : samples)
        fit.width_ref += (sample.width - (sample.transition - reference)) / double(samples.size());

    fit.error = short_width(samples);
    if (fit.error.empty() && !(fit.width_ref > 0))
        fit.error = "width_ref " + picoseconds(fit.width_ref) + " is at or below zero";
    return fit;
}

double scaling_factor(const WidthFit& fit, double transition, double reference)
{
    return (fit.width_ref + fit.slope * (transition - reference)) / fit.width_ref;
}

Pwl scale_waveform(const Pwl& wave, double beta)
{
    if (!std::isfinite(beta) || !(beta > 0))
        throw Error("scaling factor " + text(beta) + " is not a positive number");
    Pwl scaled = wave;
    for (size_t i = 0; i < scaled.time.size(); ++i) {
        scaled.time[i] = wave.time[i] * beta;
        scaled.current[i] = wave.current[i] / beta;
    }
    return scaled;
}

double squared_difference(const Pwl& a, const Pwl& b)
{
    std::vector<double> breaks = a.time;
    breaks.insert(breaks.end(), b.time.begin(), b.time.end());
    std::sort(breaks.begin(), breaks.end());
    breaks.erase(std::unique(breaks.begin(), breaks.end()), breaks.end());

    double sum = 0;
    for (size_t k = 1; k < breaks.size(); ++k) {
        double from = breaks[k - 1], to = breaks[k];
        auto [a0, a1] = span_values(a, from, to);
        auto [b0, b1] = span_values(b, from, to);
        double d0 = a0 - b0, d1 = a1 - b1;
        sum += (to - from) * (d0 * d0 + d0 * d1 + d1 * d1) / 3;
    }
    return sum;
}

WaveFigures compare_waveforms(const std::map<std::string, Pwl>& model, const std::map<std::string, Pwl>& direct,
                              const std::string& pin)
{
    for (const auto& [name, wave] : model)
        if (!direct.count(name))
            throw Error("the direct run has no waveform of " + name);
    for (const auto& [name, wave] : direct)
        if (!model.count(name))
            throw Error("the model has no waveform of " + name);
    if (!direct.count(pin))
        throw Error("no waveform of " + pin + " to compare");

    WaveFigures figures;
    const Pwl& m = model.at(pin);
    const Pwl& d = direct.at(pin);
    figures.peak_error_pct = error_pct(peak_magnitude(m), peak_magnitude(d), pin + " peak");
    figures.width_error_pct = error_pct(charge_spread_width(m), charge_spread_width(d), pin + " width");
    figures.charge_error_pct = error_pct(pwl_magnitude_charge(m), pwl_magnitude_charge(d), pin + " charge");

    double difference = 0, reference = 0;
    for (const auto& [name, wave] : direct) {
        difference += squared_difference(model.at(name), wave);
        reference += squared_difference(wave, Pwl{});
    }
    if (!(reference > 0))
        throw Error("the direct run's pg currents are all zero");
    figures.nrmse_pct = 100 * std::sqrt(difference / reference);
    return figures;
}

double pin_nrmse_pct(const Pwl& model, const Pwl& direct)
{
    double reference = squared_difference(direct, Pwl{});
    if (!(reference > 0))
        return std::nan("");
    return 100 * std::sqrt(squared_difference(model, direct) / reference);
}

bool closer_than_reference(double project_nrmse_pct, double reference_nrmse_pct)
{
    return project_nrmse_pct < reference_nrmse_pct;
}

std::vector<double> read_unseen_transitions(const std::string& path, const std::vector<double>& index)
{
    if (index.empty())
        throw Error(path + ": the transition index is empty");
    double reference = *std::min_element(index.begin(), index.end());

    std::vector<double> unseen;
    for (const auto& [line_number, line] : content_lines(path)) {
        std::string where = path + ":" + std::to_string(line_number);
        double value = 0;
        if (!read_double(line, value) || !(value > 0))
            throw Error(where + ": '" + line + "' is not a positive transition in ns");
        value *= 1e-9;

        auto on = std::find_if(index.begin(), index.end(), [&](double entry) {
            return std::fabs(value - entry) <= index_tolerance * entry;
        });
        if (on == index.end())
            throw Error(where + ": " + nanoseconds(value) + " is on no value of the transition index");
        if (*on == reference)
            throw Error(where + ": " + nanoseconds(value) +
                        " is the reference transition, which every scaled waveform starts from");
        if (std::find(unseen.begin(), unseen.end(), *on) != unseen.end())
            throw Error(where + ": " + nanoseconds(value) + " is listed twice");
        unseen.push_back(*on);
    }
    if (unseen.empty())
        throw Error(path + ": the unseen list holds no transition");
    std::sort(unseen.begin(), unseen.end());
    return unseen;
}

namespace {

using json = nlohmann::json;
using Loads = std::map<std::string, double>;

double number(const json& value, const std::string& what)
{
    if (!value.is_number())
        throw Error(what + " is not a number");
    return value.get<double>();
}

std::vector<double> numbers(const json& value, const std::string& what)
{
    if (!value.is_array())
        throw Error(what + " is not a list");
    std::vector<double> list;
    for (const json& entry : value)
        list.push_back(number(entry, what));
    return list;
}

Loads loads_from(const json& value, const std::string& what)
{
    if (!value.is_object() || value.empty())
        throw Error(what + " is not a map of outputs to loads");
    Loads loads;
    for (const auto& [output, load] : value.items())
        loads[output] = number(load, what + " of " + output);
    return loads;
}

std::string loads_text(const Loads& loads)
{
    std::string result;
    for (const auto& [output, load] : loads)
        result += (result.empty() ? "" : ", ") + output + " " + text(load * 1e15) + " fF";
    return result;
}

bool same_loads(const Loads& a, const Loads& b)
{
    if (a.size() != b.size())
        return false;
    for (const auto& [output, load] : a) {
        auto other = b.find(output);
        if (other == b.end() || !near(load, other->second, point_tolerance))
            return false;
    }
    return true;
}

Event event_from(const json& value)
{
    Event event;
    try {
        event.pin = value.at("pin").get<std::string>();
        event.edge = edge_from_name(value.at("edge").get<std::string>());
        event.side = value.at("side").get<std::map<std::string, int>>();
        for (const auto& [output, output_edge] : value.at("switching").items())
            event.switching[output] = edge_from_name(output_edge.get<std::string>());
    } catch (const nlohmann::json::exception& error) {
        throw Error(std::string("an event of the database is garbled: ") + error.what());
    }
    return event;
}

// one cell's database, read for the scaling rule and the closure
class CellData {
public:
    explicit CellData(const json& db) : db_(db)
    {
        if (!db.is_object() || !db.contains("events") || !db.at("events").is_array())
            throw Error("the database holds no list of events");
        cell_ = db.value("cell", std::string("the cell"));
        for (const char* key : {"transition_index", "load_index", "reference_load", "reference_transition"})
            if (!db.contains(key))
                throw Error(cell_ + ": the database lacks " + key);
        transition_index_ = numbers(db.at("transition_index"), cell_ + " transition_index");
        load_index_ = numbers(db.at("load_index"), cell_ + " load_index");
        reference_load_ = loads_from(db.at("reference_load"), cell_ + " reference_load");
        reference_transition_ = number(db.at("reference_transition"), cell_ + " reference_transition");
        std::vector<std::string> inputs;
        if (db.contains("inputs") && db.at("inputs").is_array())
            for (const json& pin : db.at("inputs"))
                inputs.push_back(pin.get<std::string>());
        for (const json& event : db.at("events")) {
            events_.push_back(event_from(event));
            names_.push_back(event_name(events_.back(), inputs));
        }
    }

    const std::string& cell() const { return cell_; }
    size_t event_count() const { return events_.size(); }
    const Event& event(size_t k) const { return events_[k]; }
    const std::string& name(size_t k) const { return names_[k]; }
    const std::vector<double>& transition_index() const { return transition_index_; }
    double reference_transition() const { return reference_transition_; }
    const Loads& reference_load() const { return reference_load_; }

    // for each output the event switches, or for a hidden event the first output in name order
    // (the one char varies), every load of the index with the other outputs at their reference loads
    std::vector<Loads> event_loads(size_t k) const
    {
        std::vector<std::string> varied;
        for (const auto& [output, edge] : events_[k].switching)
            varied.push_back(output);
        if (varied.empty())
            varied.push_back(reference_load_.begin()->first);
        std::vector<Loads> list;
        for (const std::string& output : varied) {
            if (!reference_load_.count(output))
                throw Error(cell_ + ": " + names_[k] + " switches " + output + ", which has no reference load");
            for (double load : load_index_) {
                Loads loads = reference_load_;
                loads[output] = load;
                bool seen = std::any_of(list.begin(), list.end(), [&](const Loads& other) { return same_loads(other, loads); });
                if (!seen)
                    list.push_back(loads);
            }
        }
        return list;
    }

    // The event's own grid value next to an index value. The kit's output power tables round the
    // index apart from its delay tables (0.02305058 against 0.0230506 ns), and hidden events run
    // on a power table's index, so the exact match is made on the event's own grid.
    double grid_transition(size_t k, double index_value) const
    {
        std::vector<double> grid;
        for (const char* section : {"arcs", "hidden"}) {
            if (!db_.contains(section))
                continue;
            for (const json& entry : db_.at(section)) {
                if (!entry.contains("events") || !entry.contains("transition"))
                    throw Error(cell_ + ": an entry of " + section + " lacks its events or transitions");
                for (const json& member : entry.at("events"))
                    if (member.is_number_unsigned() && member.get<size_t>() == k) {
                        std::vector<double> values = numbers(entry.at("transition"), cell_ + " " + section);
                        grid.insert(grid.end(), values.begin(), values.end());
                    }
            }
        }
        double best = index_value;
        double distance = index_tolerance * index_value;
        for (double value : grid)
            if (std::fabs(value - index_value) <= distance) {
                best = value;
                distance = std::fabs(value - index_value);
            }
        return best;
    }

    // the point at this transition and these loads; with_waves asks for a grid point with waveforms
    const json& point(size_t k, double index_value, const Loads& loads, bool with_waves) const
    {
        double transition = grid_transition(k, index_value);
        const json& event = db_.at("events").at(k);
        std::string where = cell_ + " " + names_[k] + " at " + nanoseconds(index_value) + ", " + loads_text(loads);
        if (!event.contains("points") || !event.at("points").is_array())
            throw Error(where + ": the event has no list of points");
        for (const json& point : event.at("points")) {
            if (!point.is_object() || !point.contains("transition") || !point.contains("loads"))
                throw Error(where + ": a point lacks its transition or loads");
            if (point.value("probe", false))
                continue;
            if (!near(number(point.at("transition"), where + " transition"), transition, point_tolerance))
                continue;
            if (!same_loads(loads_from(point.at("loads"), where + " loads"), loads))
                continue;
            if (with_waves && (!point.value("grid", false) || !point.contains("waves")))
                throw Error(where + ": the point is not a grid point with waveforms");
            return point;
        }
        throw Error(where + ": no " + std::string(with_waves ? "grid " : "") + "point in the database");
    }

    std::map<std::string, Pwl> waves(size_t k, double index_value, const Loads& loads) const
    {
        const json& found = point(k, index_value, loads, true);
        std::string where = cell_ + " " + names_[k] + " at " + nanoseconds(index_value) + ", " + loads_text(loads);
        const json& waves = found.at("waves");
        if (!waves.is_object() || waves.empty())
            throw Error(where + ": the point's waves are not a map of pins to waveforms");
        std::map<std::string, Pwl> result;
        for (const auto& [pin, wave] : waves.items()) {
            try {
                result[pin] = pwl_from_json(wave);
            } catch (const Error& error) {
                throw Error(where + ", " + pin + ": " + error.what());
            }
        }
        return result;
    }

    Pwl pin_wave(size_t k, double index_value, const Loads& loads, const std::string& pin) const
    {
        std::map<std::string, Pwl> found = waves(k, index_value, loads);
        if (!found.count(pin))
            throw Error(cell_ + " " + names_[k] + " at " + nanoseconds(index_value) + ", " + loads_text(loads) +
                        ": the point has no waveform of " + pin);
        return found.at(pin);
    }

    double time_step(size_t k, double index_value, const Loads& loads) const
    {
        const json& found = point(k, index_value, loads, true);
        std::string where = cell_ + " " + names_[k] + " at " + nanoseconds(index_value) + ", " + loads_text(loads);
        double step = number(found.value("time_step", json()), where + " time_step");
        if (!(step > 0))
            throw Error(where + ": time_step " + text(step) + " is not positive");
        return step;
    }

    std::map<std::string, double> charges(size_t k, const Loads& loads, const std::string& field) const
    {
        const json& found = point(k, reference_transition_, loads, false);
        std::string where = cell_ + " " + names_[k] + " at " + loads_text(loads) + " " + field;
        if (!found.contains(field) || !found.at(field).is_object())
            throw Error(where + " is missing");
        std::map<std::string, double> result;
        for (const auto& [pin, charge] : found.at(field).items())
            result[pin] = number(charge, where + " of " + pin);
        return result;
    }

private:
    const json& db_;
    std::string cell_;
    std::vector<double> transition_index_, load_index_;
    Loads reference_load_;
    double reference_transition_ = 0;
    std::vector<Event> events_;
    std::vector<std::string> names_;
};

json figures_json(const WaveFigures& figures)
{
    return {{"peak_error_pct", figures.peak_error_pct},
            {"width_error_pct", figures.width_error_pct},
            {"charge_error_pct", figures.charge_error_pct},
            {"nrmse_pct", figures.nrmse_pct}};
}

json figure_or_null(double value)
{
    return std::isfinite(value) ? json(value) : json(nullptr);
}

json fit_json(const WidthFit& fit, bool with_slope)
{
    if (!fit.error.empty())
        return {{"error", fit.error}};
    json result = {{"width_ref", fit.width_ref}};
    if (with_slope)
        result["slope"] = fit.slope;
    return result;
}

}

json scaling_section(const json& db, const std::vector<double>& unseen)
{
    CellData data(db);
    const std::vector<double>& index = data.transition_index();
    double reference = data.reference_transition();
    if (index.empty() || reference != *std::min_element(index.begin(), index.end()))
        throw Error(data.cell() + ": reference_transition is not the smallest value of the transition index");

    // training is every index value off the unseen list
    std::vector<double> training;
    for (double value : index)
        if (std::none_of(unseen.begin(), unseen.end(),
                         [&](double listed) { return near(listed, value, index_tolerance); }))
            training.push_back(value);
    for (double listed : unseen)
        if (std::none_of(index.begin(), index.end(), [&](double value) { return near(listed, value, index_tolerance); }))
            throw Error(data.cell() + ": unseen transition " + nanoseconds(listed) + " is on no value of the index");

    json events = json::array();
    for (size_t k = 0; k < data.event_count(); ++k) {
        json entry = {{"event", k}, {"name", data.name(k)}, {"kept", true}, {"reason", ""}};
        std::vector<std::string> reasons;
        json loads_list = json::array();
        for (const Loads& loads : data.event_loads(k)) {
            std::map<std::string, Pwl> reference_waves = data.waves(k, reference, loads);
            double reference_time = data.grid_transition(k, reference);
            std::string pin = strongest_pin(reference_waves);

            // widths of the strongest pin on the training runs
            std::vector<WidthSample> samples;
            json widths = json::array();
            for (double value : training) {
                double transition = data.grid_transition(k, value);
                double width = charge_spread_width(data.pin_wave(k, value, loads, pin));
                samples.push_back({transition, width, data.time_step(k, value, loads)});
                widths.push_back({transition, width});
            }
            WidthFit project = fit_project_rule(samples, reference_time);
            WidthFit paper = fit_paper_rule(samples, reference_time);
            if (!project.error.empty())
                reasons.push_back("at " + loads_text(loads) + ": " + project.error);

            // each rule against the direct run at the transitions the fit never used
            json figures = json::array();
            for (double value : unseen) {
                double transition = data.grid_transition(k, value);
                std::map<std::string, Pwl> direct = data.waves(k, value, loads);
                std::string where = data.cell() + " " + data.name(k) + " at " + nanoseconds(value) + ", " +
                                    loads_text(loads);
                auto scaled = [&](const WidthFit& fit) {
                    std::map<std::string, Pwl> model;
                    double beta = scaling_factor(fit, transition, reference_time);
                    for (const auto& [name, wave] : reference_waves)
                        model[name] = scale_waveform(wave, beta);
                    return model;
                };
                try {
                    WaveFigures unscaled = compare_waveforms(reference_waves, direct, pin);
                    json point = {{"transition", transition},
                                  {"direct_width", charge_spread_width(direct.at(pin))},
                                  {"reference", figures_json(unscaled)},
                                  {"paper", nullptr},
                                  {"project", nullptr},
                                  {"closer", false}};

                    // each pin's own error as well, reported and never gated
                    json pins = json::object();
                    for (const auto& [name, wave] : direct)
                        pins[name] = {{"reference", figure_or_null(pin_nrmse_pct(reference_waves.at(name), wave))},
                                      {"paper", nullptr},
                                      {"project", nullptr}};
                    auto add_pins = [&](const char* rule, const std::map<std::string, Pwl>& model) {
                        for (const auto& [name, wave] : direct)
                            pins[name][rule] = figure_or_null(pin_nrmse_pct(model.at(name), wave));
                    };

                    if (paper.error.empty()) {
                        std::map<std::string, Pwl> model = scaled(paper);
                        point["paper"] = figures_json(compare_waveforms(model, direct, pin));
                        add_pins("paper", model);
                    }
                    if (project.error.empty()) {
                        std::map<std::string, Pwl> model = scaled(project);
                        add_pins("project", model);
                        WaveFigures own = compare_waveforms(model, direct, pin);
                        point["project"] = figures_json(own);
                        point["closer"] = closer_than_reference(own.nrmse_pct, unscaled.nrmse_pct);
                        if (!point["closer"].get<bool>())
                            reasons.push_back("at " + loads_text(loads) + " and " + nanoseconds(transition) +
                                              ": NRMSE " + text(own.nrmse_pct) + " percent scaled against " +
                                              text(unscaled.nrmse_pct) + " percent unscaled");
                    }
                    point["pin_nrmse_pct"] = pins;
                    figures.push_back(point);
                } catch (const Error& error) {
                    throw Error(where + ": " + error.what());
                }
            }

            loads_list.push_back({{"loads", loads},
                                  {"strongest", pin},
                                  {"time_step", data.time_step(k, reference, loads)},
                                  {"widths", widths},
                                  {"project", fit_json(project, true)},
                                  {"paper", fit_json(paper, false)},
                                  {"unseen", figures}});
        }
        if (!reasons.empty()) {
            entry["kept"] = false;
            std::string joined;
            for (const std::string& reason : reasons)
                joined += (joined.empty() ? "" : "; ") + reason;
            entry["reason"] = joined;
        }
        entry["loads"] = loads_list;
        events.push_back(entry);
    }
    return {{"training", training}, {"unseen", unseen}, {"reference_transition", reference}, {"events", events}};
}

std::map<std::string, Pwl> grid_point_waves(const json& db, size_t event, double transition, const Loads& loads)
{
    CellData data(db);
    if (event >= data.event_count())
        throw Error(data.cell() + ": no event " + std::to_string(event));
    return data.waves(event, transition, loads);
}

json closure_section(const json& db)
{
    CellData data(db);
    double reference = data.reference_transition();
    json pairs = json::array();
    json worst;
    for (size_t k = 0; k < data.event_count(); ++k) {
        const Event& rise = data.event(k);
        if (rise.edge != Edge::rise)
            continue;
        size_t fall = data.event_count();
        for (size_t m = 0; m < data.event_count(); ++m)
            if (data.event(m).edge == Edge::fall && data.event(m).pin == rise.pin && data.event(m).side == rise.side)
                fall = m;
        if (fall == data.event_count())
            throw Error(data.cell() + ": " + data.name(k) + " has no falling event in the same side state");

        for (const Loads& loads : data.event_loads(k)) {
            std::map<std::string, double> pg, side;
            for (size_t e : {k, fall}) {
                for (const auto& [pin, charge] : data.charges(e, loads, "pg_charge"))
                    pg[pin] += charge;
                for (const auto& [pin, charge] : data.charges(e, loads, "side_charge"))
                    side[pin] += charge;
            }
            for (const char* pin : {"VPWR", "VGND"})
                if (!pg.count(pin))
                    throw Error(data.cell() + ": " + data.name(k) + " has no " + pin + " charge");
            double imbalance = pg["VPWR"] + pg["VGND"];
            double larger = std::max(std::fabs(pg["VPWR"]), std::fabs(pg["VGND"]));
            double net = 0;
            for (const auto& [pin, charge] : pg)
                net += charge;
            for (const auto& [pin, charge] : side)
                net += charge;
            json pair = {{"pin", rise.pin},
                         {"side", rise.side},
                         {"loads", loads},
                         {"pg", pg},
                         {"side_inputs", side},
                         {"imbalance", imbalance},
                         {"imbalance_pct", larger > 0 ? 100 * imbalance / larger : 0.0},
                         {"net", net}};

            // worst by charge rather than percent, because a toggle that moves little charge on
            // either rail can show a large percent
            if (worst.is_null() || std::fabs(imbalance) > std::fabs(worst["imbalance"].get<double>()))
                worst = pair;
            pairs.push_back(pair);
        }
    }
    return {{"transition", reference}, {"pairs", pairs}, {"worst", worst}};
}

namespace {

struct Column {
    std::vector<double> values;

    void add(double value) { values.push_back(value); }

    std::string median() const
    {
        if (values.empty())
            return "none";
        std::vector<double> magnitudes;
        for (double value : values)
            magnitudes.push_back(std::fabs(value));
        std::sort(magnitudes.begin(), magnitudes.end());
        size_t n = magnitudes.size();
        double middle = n % 2 ? magnitudes[n / 2] : 0.5 * (magnitudes[n / 2 - 1] + magnitudes[n / 2]);
        return fixed(middle);
    }

    std::string worst() const
    {
        if (values.empty())
            return "none";
        double found = values.front();
        for (double value : values)
            if (std::fabs(value) > std::fabs(found))
                found = value;
        return fixed(found);
    }

    static std::string fixed(double value)
    {
        std::ostringstream out;
        out << std::fixed << std::setprecision(1) << value;
        return out.str();
    }
};

const char* figure_keys[] = {"peak_error_pct", "width_error_pct", "charge_error_pct", "nrmse_pct"};

struct RuleFigures {
    Column columns[4];
    int points = 0, closer = 0;

    void add(const json& figures, bool is_closer)
    {
        if (figures.is_null())
            return;
        for (int f = 0; f < 4; ++f)
            columns[f].add(figures.at(figure_keys[f]).get<double>());
        ++points;
        closer += is_closer;
    }
};

const char* rule_keys[] = {"reference", "paper", "project"};
const char* rule_names[] = {"unscaled", "paper's rule", "project's rule"};

struct CellFigures {
    RuleFigures rules[3];
    int events = 0, kept = 0, loads = 0, paper_errors = 0, points = 0;
};

void add_cell(CellFigures& figures, const json& scaling)
{
    for (const json& event : scaling.at("events")) {
        ++figures.events;
        figures.kept += event.at("kept").get<bool>();
        for (const json& load : event.at("loads")) {
            ++figures.loads;
            figures.paper_errors += load.at("paper").contains("error");
            for (const json& point : load.at("unseen")) {
                ++figures.points;
                double reference_nrmse = point.at("reference").at("nrmse_pct").get<double>();
                for (int r = 0; r < 3; ++r) {
                    const json& rule = point.at(rule_keys[r]);
                    bool closer = !rule.is_null() && r > 0 &&
                                  closer_than_reference(rule.at("nrmse_pct").get<double>(), reference_nrmse);
                    figures.rules[r].add(rule, closer);
                }
            }
        }
    }
}

std::string short_cell(const std::string& cell)
{
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.compare(0, prefix.size(), prefix) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string femtocoulombs(double charge)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(3) << charge * 1e15;
    return out.str();
}

}

std::string scaling_report(const std::vector<json>& databases)
{
    std::ostringstream out;
    std::vector<std::pair<std::string, CellFigures>> cells;
    CellFigures all;
    std::vector<std::string> training, unseen;
    for (const json& db : databases) {
        std::string cell = short_cell(db.value("cell", std::string("cell")));
        if (!db.contains("scaling") || !db.at("scaling").contains("events"))
            throw Error(cell + ": the database holds no scaling section");
        CellFigures figures;
        add_cell(figures, db.at("scaling"));
        add_cell(all, db.at("scaling"));
        cells.push_back({cell, figures});
        if (training.empty()) {
            for (const json& value : db.at("scaling").at("training"))
                training.push_back(text(value.get<double>() * 1e9, 6));
            for (const json& value : db.at("scaling").at("unseen"))
                unseen.push_back(text(value.get<double>() * 1e9, 6));
        }
    }
    auto joined = [](const std::vector<std::string>& list) {
        std::string result;
        for (size_t i = 0; i < list.size(); ++i)
            result += (i == 0 ? "" : i + 1 == list.size() ? " and " : ", ") + list[i];
        return result;
    };

    out << "Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by "
           "a factor beta fitted at each load on the widths of its strongest pg pin at "
        << joined(training)
        << " ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the "
           "slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with "
           "Multiple Supplies, section 4). Both are compared with the direct runs at "
        << joined(unseen)
        << " ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the "
           "project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the "
           "unscaled one at every unseen point. The paper's rule is reported and never gated.\n\n";

    out << "## Events\n\n"
        << "| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than "
           "unscaled | project closer than unscaled |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    auto events_row = [&](const std::string& name, const CellFigures& figures) {
        out << "| " << name << " | " << figures.events << " | " << figures.kept << " | "
            << figures.events - figures.kept << " | " << figures.loads << " | " << figures.points << " | "
            << figures.paper_errors << " | " << figures.rules[1].closer << " of " << figures.rules[1].points << " | "
            << figures.rules[2].closer << " of " << figures.rules[2].points << " |\n";
    };
    for (const auto& [cell, figures] : cells)
        events_row(cell, figures);
    if (cells.size() > 1)
        events_row("all cells", all);

    out << "\n## Errors at unseen transitions\n\n"
        << "Peak, width and charge are those of the strongest pg pin, the charge being the integral of its "
           "magnitude. Each error is the model less the direct run, in percent of the direct figure. NRMSE is the "
           "RMS of the difference over the RMS of the direct waveforms, over all four pg pins together. A median "
           "is taken over magnitudes, and the worst is the error of largest magnitude with its sign.\n\n"
        << "| cell | waveform | points | peak median | peak worst | width median | width worst | charge median | "
           "charge worst | NRMSE median | NRMSE worst |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    auto figures_rows = [&](const std::string& name, const CellFigures& figures) {
        for (int r = 0; r < 3; ++r) {
            const RuleFigures& rule = figures.rules[r];
            out << "| " << name << " | " << rule_names[r] << " | " << rule.points;
            for (const Column& column : rule.columns)
                out << " | " << column.median() << " | " << column.worst();
            out << " |\n";
        }
    };
    for (const auto& [cell, figures] : cells)
        figures_rows(cell, figures);
    if (cells.size() > 1)
        figures_rows("all cells", all);

    std::ostringstream left_out;
    for (const json& db : databases)
        for (const json& event : db.at("scaling").at("events"))
            if (!event.at("kept").get<bool>())
                left_out << "| " << short_cell(db.value("cell", std::string())) << " | "
                         << event.at("name").get<std::string>() << " | " << event.at("reason").get<std::string>()
                         << " |\n";
    out << "\n## Events left out\n\n";
    if (left_out.str().empty())
        out << "Every event is kept.\n";
    else
        out << "| cell | event | reason |\n| --- | --- | --- |\n" << left_out.str();

    out << "\n## Charge closure\n\n"
        << "Each pair is a rise and a fall of one input in one side state at the reference transition and one "
           "load of the index, and its figures are the charge into each pin over both events. A periodic circuit "
           "needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net "
           "figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that "
           "leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node "
           "does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.\n\n"
        << "| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | "
           "imbalance (fC) | imbalance (%) | net (fC) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const json& db : databases) {
        std::string cell = short_cell(db.value("cell", std::string()));
        if (!db.contains("closure"))
            throw Error(cell + ": the database holds no closure section");
        const json& closure = db.at("closure");
        const json& worst = closure.at("worst");
        if (worst.is_null()) {
            out << "| " << cell << " | none | | | 0 | | | | | | | | |\n";
            continue;
        }
        std::string side, side_charges;
        for (const auto& [pin, value] : worst.at("side").items())
            side += (side.empty() ? "" : " ") + pin + "=" + std::to_string(value.get<int>());
        for (const auto& [pin, charge] : worst.at("side_inputs").items())
            side_charges += (side_charges.empty() ? "" : ", ") + pin + " " + femtocoulombs(charge.get<double>());
        const json& pg = worst.at("pg");
        auto pg_text = [&](const char* pin) { return pg.contains(pin) ? femtocoulombs(pg.at(pin).get<double>()) : "none"; };
        out << "| " << cell << " | " << worst.at("pin").get<std::string>() << " | "
            << (side.empty() ? "none" : side) << " | " << loads_text(loads_from(worst.at("loads"), cell + " closure"))
            << " | " << closure.at("pairs").size() << " | " << pg_text("VPWR")
            << " | " << pg_text("VGND") << " | " << pg_text("VPB") << " | " << pg_text("VNB") << " | "
            << (side_charges.empty() ? "none" : side_charges) << " | "
            << femtocoulombs(worst.at("imbalance").get<double>()) << " | "
            << Column::fixed(worst.at("imbalance_pct").get<double>()) << " | "
            << femtocoulombs(worst.value("net", 0.0)) << " |\n";
    }
    out << "\n" << ibulk_report(databases);
    return out.str();
}

}
