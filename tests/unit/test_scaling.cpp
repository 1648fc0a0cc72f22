#include "char/ibulk.h"
#include "char/scaling.h"
#include "common/error.h"
#include "common/files.h"
#include "sim_test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

using namespace unripple;
using json = nlohmann::json;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double fF = 1e-15;
constexpr double fC = 1e-15;
constexpr double mA = 1e-3;

// the kit's transition index at tt, and the spread width of a triangle over its base
const std::vector<double> kit_index = {0.01 * ns,     0.0230506 * ns, 0.0531329 * ns, 0.122474 * ns,
                                       0.282311 * ns, 0.650743 * ns,  1.5 * ns};
const std::vector<double> kit_unseen = {0.0230506 * ns, 0.282311 * ns, 0.650743 * ns, 1.5 * ns};
const double triangle_share = 1 - 2 * std::sqrt(0.025);

Pwl triangle(double start, double base, double peak)
{
    return {{start, start + base / 2, start + base}, {0, peak, 0}};
}

double peak_of(const Pwl& wave)
{
    double peak = 0;
    for (double value : wave.current)
        peak = std::max(peak, std::fabs(value));
    return peak;
}

std::string fixture(const std::string& name)
{
    return std::string(UNRIPPLE_SOURCE_DIR) + "/tests/fixtures/" + name;
}

// 5 to 95 percent width by dense sampling and a running sum, apart from the product's exact pieces
double sampled_width(const Pwl& wave)
{
    const int count = 1000000;
    double from = wave.time.front(), to = wave.time.back(), step = (to - from) / count;
    std::vector<double> running(count + 1, 0);
    double previous = std::fabs(pwl_value(wave, from));
    for (int i = 1; i <= count; ++i) {
        double now = std::fabs(pwl_value(wave, from + i * step));
        running[i] = running[i - 1] + 0.5 * (previous + now) * step;
        previous = now;
    }
    auto at = [&](double share) {
        double target = share * running.back();
        size_t i = size_t(std::lower_bound(running.begin(), running.end(), target) - running.begin());
        double fraction = (target - running[i - 1]) / (running[i] - running[i - 1]);
        return from + (double(i - 1) + fraction) * step;
    };
    return at(0.95) - at(0.05);
}

// width_ref and slope from the normal equations by Cramer's rule
std::pair<double, double> normal_equations(const std::vector<std::pair<double, double>>& points, double reference)
{
    double n = 0, sx = 0, sxx = 0, sw = 0, sxw = 0;
    for (const auto& [t, w] : points) {
        double x = t - reference;
        n += 1;
        sx += x;
        sxx += x * x;
        sw += w;
        sxw += x * w;
    }
    double determinant = n * sxx - sx * sx;
    return {(sw * sxx - sx * sxw) / determinant, (n * sxw - sx * sw) / determinant};
}

// A one-input cell whose pg currents are triangles from the input's crossing. The base follows
// base_at(transition) and the charge stays put, so the project's rule scales them exactly.
struct SyntheticCell {
    std::function<double(double)> base_at = [](double t) { return (20 * ps + 0.8 * (t - 10 * ps)) / triangle_share; };
    std::vector<double> loads = {1 * fF, 4 * fF};
    double time_step = 0.1 * ps;

    json waves(double base) const
    {
        double peak = 2 * 10 * fC / base;
        return {{"VPWR", pwl_json(triangle(0, base, peak))},
                {"VGND", pwl_json(triangle(0, base, -0.9 * peak))},
                {"VPB", pwl_json(triangle(0, base, 0.05 * peak))},
                {"VNB", pwl_json(triangle(0, base, -0.02 * peak))}};
    }

    json database() const
    {
        json events = json::array();
        for (const char* edge : {"rise", "fall"}) {
            json points = json::array();
            for (double t : kit_index)
                for (double load : loads)
                    points.push_back({{"transition", t},
                                      {"loads", {{"Y", load}}},
                                      {"grid", true},
                                      {"probe", false},
                                      {"time_step", time_step},
                                      {"pg_charge", {{"VPWR", 10 * fC}, {"VGND", -9 * fC}, {"VPB", 0.5 * fC}, {"VNB", -0.2 * fC}}},
                                      {"side_charge", json::object()},
                                      {"waves", waves(base_at(t))},
                                      {"side_waves", json::object()}});
            events.push_back({{"pin", "A"},
                              {"edge", edge},
                              {"side", json::object()},
                              {"switching", {{"Y", std::string(edge) == "rise" ? "fall" : "rise"}}},
                              {"from_row", 0},
                              {"to_row", 1},
                              {"points", points}});
        }
        return {{"cell", "testcell"},
                {"netlist", "plain"},
                {"inputs", {"A"}},
                {"outputs", {"Y"}},
                {"transition_index", kit_index},
                {"load_index", loads},
                {"reference_load", {{"Y", loads.front()}}},
                {"reference_transition", kit_index.front()},
                {"arcs", {{{"pin", "A"}, {"output", "Y"}, {"transition", kit_index}, {"load", loads}, {"events", {0, 1}}}}},
                {"hidden", json::array()},
                {"events", events}};
    }
};

json& point_at(json& db, size_t event, double transition, double load)
{
    for (json& point : db["events"][event]["points"])
        if (std::fabs(point["transition"].get<double>() - transition) < 1e-6 * transition &&
            std::fabs(point["loads"]["Y"].get<double>() - load) < 1e-6 * load)
            return point;
    throw std::runtime_error("no such point in the synthetic database");
}

void expect_throw_naming(const std::function<void()>& call, const std::vector<std::string>& words)
{
    try {
        call();
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        for (const std::string& word : words)
            EXPECT_NE(message.find(word), std::string::npos) << "'" << word << "' not in: " << message;
    }
}

std::string unseen_file(const unripple_test::TempFolder& folder, const std::string& text)
{
    std::string path = folder / "unseen.txt";
    write_atomic(path, text);
    return path;
}

}

TEST(ScalingWidth, TriangleSpreadIsItsClosedForm)
{
    // cumulative charge P t^2 / B up to the apex, so 5 percent falls at B sqrt(0.025)
    EXPECT_NEAR(charge_spread_width(triangle(-5 * ps, 20 * ps, 1 * mA)), 13.675445 * ps, 1e-6 * ps);
    EXPECT_NEAR(charge_spread_width(triangle(0, 20 * ps, -1 * mA)), 13.675445 * ps, 1e-6 * ps);
}

TEST(ScalingWidth, BipolarPulseTakesTheMagnitudeWhoseNetChargeIsZero)
{
    // out of the pin for 10 ps, back in for 10 ps: charge over peak would be zero
    Pwl wave{{0, 5 * ps, 10 * ps, 15 * ps, 20 * ps}, {0, 1 * mA, 0, -1 * mA, 0}};
    EXPECT_NEAR(pwl_charge(wave), 0, 1e-30);
    EXPECT_NEAR(charge_spread_width(wave), (20 - 2 * std::sqrt(5.0)) * ps, 1e-6 * ps);

    // a zero crossing inside a segment splits it
    Pwl crossing{{0, 10 * ps, 20 * ps}, {1 * mA, -1 * mA, 0}};
    EXPECT_NEAR(charge_spread_width(crossing), sampled_width(crossing), 1e-4 * ps);
}

TEST(ScalingWidth, TwoHumpSpreadStaysPutWhenTheTallerHumpChanges)
{
    // a second hump just under and just over half the first
    auto humps = [](double second) {
        return Pwl{{0, 20 * ps, 40 * ps, 150 * ps, 170 * ps, 190 * ps}, {0, 1 * mA, 0, 0, second * mA, 0}};
    };
    // the span above half the peak, a peak-based width
    auto half_peak_span = [](const Pwl& wave) {
        double half = 0.5 * peak_of(wave), first = 0, last = 0;
        bool found = false;
        for (double t = wave.time.front(); t <= wave.time.back(); t += 0.01 * ps)
            if (std::fabs(pwl_value(wave, t)) >= half) {
                if (!found)
                    first = t;
                found = true;
                last = t;
            }
        return last - first;
    };
    double lower = charge_spread_width(humps(0.49)), upper = charge_spread_width(humps(0.51));
    EXPECT_LT(std::fabs(upper - lower), 0.01 * lower);
    EXPECT_GT(half_peak_span(humps(0.51)), 5 * half_peak_span(humps(0.49)));

    // the taller hump swapped: a mirror image has the same spread
    Pwl first_taller{{0, 20 * ps, 40 * ps, 150 * ps, 170 * ps, 190 * ps}, {0, 1 * mA, 0, 0, 0.9 * mA, 0}};
    Pwl second_taller{{0, 20 * ps, 40 * ps, 150 * ps, 170 * ps, 190 * ps}, {0, 0.9 * mA, 0, 0, 1 * mA, 0}};
    EXPECT_NEAR(charge_spread_width(first_taller), charge_spread_width(second_taller), 1e-6 * ps);
}

TEST(ScalingWidth, StrongestPinHasTheLargestMagnitudeChargeInEitherOrder)
{
    std::map<std::string, Pwl> waves = {{"VGND", triangle(0, 10 * ps, -2 * mA)}, {"VPWR", triangle(0, 10 * ps, 1 * mA)}};
    EXPECT_EQ(strongest_pin(waves), "VGND");
    waves = {{"VGND", triangle(0, 10 * ps, -1 * mA)}, {"VPWR", triangle(0, 10 * ps, 2 * mA)}};
    EXPECT_EQ(strongest_pin(waves), "VPWR");
    EXPECT_THROW(strongest_pin({}), Error);
}

TEST(ScalingFit, ExactLineGivesItsWidthRefAndSlope)
{
    std::vector<WidthSample> samples;
    for (double t : {10 * ps, 53.1329 * ps, 122.474 * ps})
        samples.push_back({t, 30 * ps + 0.9 * (t - 10 * ps), 1 * ps});
    WidthFit project = fit_project_rule(samples, 10 * ps);
    EXPECT_EQ(project.error, "");
    EXPECT_NEAR(project.width_ref, 30 * ps, 1e-9 * ps);
    EXPECT_NEAR(project.slope, 0.9, 1e-9);

    // slope 1: mean of width less (t - t_ref) = 30 - 0.1 * 51.8690 ps
    WidthFit paper = fit_paper_rule(samples, 10 * ps);
    EXPECT_EQ(paper.error, "");
    EXPECT_NEAR(paper.width_ref, 30 * ps - 0.1 * 51.869 * ps, 1e-3 * ps);
    EXPECT_EQ(paper.slope, 1);
}

TEST(ScalingFit, TrainingPointsInEitherOrderGiveTheSameFit)
{
    std::vector<WidthSample> samples = {
        {10 * ps, 31.7 * ps, 1 * ps}, {53.1329 * ps, 40.2 * ps, 1 * ps}, {122.474 * ps, 71.9 * ps, 1 * ps}};
    std::vector<WidthSample> reversed(samples.rbegin(), samples.rend());
    std::vector<WidthSample> shuffled = {samples[1], samples[2], samples[0]};
    for (const auto& other : {reversed, shuffled}) {
        EXPECT_EQ(fit_project_rule(samples, 10 * ps).width_ref, fit_project_rule(other, 10 * ps).width_ref);
        EXPECT_EQ(fit_project_rule(samples, 10 * ps).slope, fit_project_rule(other, 10 * ps).slope);
        EXPECT_EQ(fit_paper_rule(samples, 10 * ps).width_ref, fit_paper_rule(other, 10 * ps).width_ref);
    }
}

TEST(ScalingFit, WidthRefAtOrBelowZeroFails)
{
    // widths 2 (t - t0) meet zero at t0, which sits just after and just before the reference
    auto samples_through = [](double zero_at) {
        std::vector<WidthSample> samples;
        for (double t : {53.1329 * ps, 122.474 * ps})
            samples.push_back({t, 2 * (t - zero_at), 1 * ps});
        return samples;
    };
    WidthFit below = fit_project_rule(samples_through(10.01 * ps), 10 * ps);
    EXPECT_NE(below.error.find("width_ref"), std::string::npos) << below.error;
    EXPECT_NE(below.error.find("at or below zero"), std::string::npos) << below.error;
    EXPECT_EQ(fit_project_rule(samples_through(9.99 * ps), 10 * ps).error, "");

    // the paper's rule: widths that grow by less than the transition take width_ref under zero
    std::vector<WidthSample> slow = {{10 * ps, 5 * ps, 1 * ps}, {122.474 * ps, 20 * ps, 1 * ps}};
    EXPECT_NE(fit_paper_rule(slow, 10 * ps).error.find("at or below zero"), std::string::npos);
}

TEST(ScalingFit, NegativeSlopeFails)
{
    std::vector<WidthSample> falling = {{10 * ps, 50 * ps, 1 * ps}, {122.474 * ps, 50 * ps - 1e-6 * ps, 1 * ps}};
    WidthFit fit = fit_project_rule(falling, 10 * ps);
    EXPECT_GT(fit.width_ref, 0);
    EXPECT_NE(fit.error.find("negative"), std::string::npos) << fit.error;

    std::vector<WidthSample> flat = {{10 * ps, 50 * ps, 1 * ps}, {122.474 * ps, 50 * ps, 1 * ps}};
    EXPECT_EQ(fit_project_rule(flat, 10 * ps).error, "");
    EXPECT_EQ(fit_project_rule(flat, 10 * ps).slope, 0);
}

TEST(ScalingFit, WidthUnderOneTimeStepFails)
{
    auto samples_with = [](double first_width) {
        return std::vector<WidthSample>{{10 * ps, first_width, 2 * ps}, {122.474 * ps, 60 * ps, 2 * ps}};
    };
    EXPECT_EQ(fit_project_rule(samples_with(2.001 * ps), 10 * ps).error, "");
    WidthFit under = fit_project_rule(samples_with(1.999 * ps), 10 * ps);
    EXPECT_NE(under.error.find("under the time step"), std::string::npos) << under.error;
    EXPECT_NE(fit_paper_rule(samples_with(1.999 * ps), 10 * ps).error.find("under the time step"), std::string::npos);
}

TEST(ScalingFit, OneTransitionCannotFitTheSlope)
{
    std::vector<WidthSample> one = {{10 * ps, 30 * ps, 1 * ps}, {10 * ps, 31 * ps, 1 * ps}};
    EXPECT_NE(fit_project_rule(one, 10 * ps).error, "");
    EXPECT_NE(fit_paper_rule({}, 10 * ps).error, "");
}

TEST(ScalingWaveform, ScaledPeakAgainstEachRuleByHand)
{
    // reference: a triangle of base 20 ps and peak 1 mA, spread width 20 (1 - 2 sqrt(0.025)) = 13.67544 ps;
    // training triangles widen by 0.8 ps per ps of transition
    double reference_width = 20 * ps * triangle_share;
    std::vector<WidthSample> samples;
    for (double t : {10 * ps, 53.1329 * ps, 122.474 * ps}) {
        double width = reference_width + 0.8 * (t - 10 * ps);
        Pwl wave = triangle(0, width / triangle_share, 2 * mA * 20 * ps / (width / triangle_share));
        samples.push_back({t, charge_spread_width(wave), 0.1 * ps});
    }
    WidthFit project = fit_project_rule(samples, 10 * ps);
    WidthFit paper = fit_paper_rule(samples, 10 * ps);
    ASSERT_EQ(project.error, "");
    ASSERT_EQ(paper.error, "");

    // at 0.282311 ns: project beta = (13.67544 + 0.8 * 272.311) / 13.67544 = 16.92992, peak 0.0590670 mA;
    // paper width_ref = 13.67544 - 0.2 * 51.86897 = 3.301651 ps, beta = (3.301651 + 272.311) / 3.301651
    // = 83.47721, peak 0.0119793 mA
    Pwl reference = triangle(0, 20 * ps, 1 * mA);
    double unseen = 282.311 * ps;
    Pwl by_project = scale_waveform(reference, scaling_factor(project, unseen, 10 * ps));
    Pwl by_paper = scale_waveform(reference, scaling_factor(paper, unseen, 10 * ps));
    EXPECT_NEAR(paper.width_ref, 3.301651 * ps, 1e-5 * ps);
    EXPECT_NEAR(peak_of(by_project), 0.0590670 * mA, 1e-5 * 0.0590670 * mA);
    EXPECT_NEAR(peak_of(by_paper), 0.0119793 * mA, 1e-5 * 0.0119793 * mA);
    EXPECT_NEAR(charge_spread_width(by_project), 16.92992 * reference_width, 1e-5 * reference_width);

    // the charge is kept and time zero stays at the input's crossing
    EXPECT_NEAR(pwl_charge(by_project), pwl_charge(reference), 1e-12 * pwl_charge(reference));
    EXPECT_EQ(by_project.time.front(), 0);
}

TEST(ScalingWaveform, FactorThatIsNotPositiveFails)
{
    Pwl wave = triangle(0, 20 * ps, 1 * mA);
    EXPECT_THROW(scale_waveform(wave, 0), Error);
    EXPECT_THROW(scale_waveform(wave, -0.57), Error);
    EXPECT_THROW(scale_waveform(wave, std::nan("")), Error);
}

TEST(ScalingWaveform, NrmseOverTheUnionOfBreakpointsByHand)
{
    // a unit square of current against nothing: the whole waveform is the error
    Pwl square{{0, 10 * ps}, {1 * mA, 1 * mA}};
    EXPECT_NEAR(squared_difference(square, Pwl{}), 1e-6 * 10 * ps, 1e-24);

    // triangles of equal peak, one shifted by half a base: overlap of 10 ps on a 20 ps base
    std::map<std::string, Pwl> model = {{"VPWR", triangle(10 * ps, 20 * ps, 1 * mA)}};
    std::map<std::string, Pwl> direct = {{"VPWR", triangle(0, 20 * ps, 1 * mA)}};
    // integral of direct^2 = P^2 B / 3; integral of the difference^2 = 2 P^2 B / 3 less twice the
    // overlap integral P^2 B / 12, so NRMSE = sqrt(1.5) = 1.224745
    EXPECT_NEAR(compare_waveforms(model, direct, "VPWR").nrmse_pct, 122.4745, 1e-3);
    EXPECT_NEAR(compare_waveforms(model, direct, "VPWR").peak_error_pct, 0, 1e-9);
}

TEST(ScalingWaveform, ComparisonNeedsTheSamePins)
{
    std::map<std::string, Pwl> model = {{"VPWR", triangle(0, 20 * ps, 1 * mA)}};
    std::map<std::string, Pwl> direct = {{"VGND", triangle(0, 20 * ps, 1 * mA)}};
    EXPECT_THROW(compare_waveforms(model, direct, "VPWR"), Error);
}

TEST(ScalingGate, CloserOnlyWithAStrictlyLowerError)
{
    EXPECT_TRUE(closer_than_reference(10.0, 20.0));
    EXPECT_FALSE(closer_than_reference(20.0, 10.0));
    EXPECT_FALSE(closer_than_reference(15.0, 15.0));
}

TEST(ScalingSection, SyntheticCellScaledExactlyIsKept)
{
    json db = SyntheticCell().database();
    json scaling = scaling_section(db, kit_unseen);
    ASSERT_EQ(scaling["events"].size(), 2u);
    EXPECT_EQ(scaling["training"].size(), 3u);
    EXPECT_EQ(scaling["reference_transition"].get<double>(), 0.01 * ns);
    const json& event = scaling["events"][0];
    EXPECT_EQ(event["name"], "A rise");
    EXPECT_TRUE(event["kept"].get<bool>()) << event["reason"];
    ASSERT_EQ(event["loads"].size(), 2u);
    const json& load = event["loads"][0];
    EXPECT_EQ(load["strongest"], "VPWR");
    EXPECT_NEAR(load["project"]["slope"].get<double>(), 0.8, 1e-6);
    EXPECT_NEAR(load["project"]["width_ref"].get<double>(), 20 * ps, 1e-6 * ps);
    ASSERT_EQ(load["unseen"].size(), 4u);
    for (const json& point : load["unseen"]) {
        EXPECT_NEAR(point["project"]["nrmse_pct"].get<double>(), 0, 1e-3);
        EXPECT_GT(point["reference"]["nrmse_pct"].get<double>(), 10);
        EXPECT_TRUE(point["closer"].get<bool>());
    }

    // the paper's rule widens by 1 ps per ps, too fast, and is never gated
    EXPECT_GT(load["unseen"][3]["paper"]["width_error_pct"].get<double>(), 20);
}

TEST(ScalingSection, EventThatMissesTheGateIsLeftOutNamingLoadTransitionAndFigures)
{
    SyntheticCell cell;
    json db = cell.database();
    point_at(db, 0, 0.650743 * ns, 4 * fF)["waves"] = cell.waves(cell.base_at(0.01 * ns));
    json scaling = scaling_section(db, kit_unseen);
    const json& event = scaling["events"][0];
    EXPECT_FALSE(event["kept"].get<bool>());
    std::string reason = event["reason"];
    for (const char* word : {"Y 4 fF", "0.650743 ns", "NRMSE", "percent unscaled"})
        EXPECT_NE(reason.find(word), std::string::npos) << reason;
    EXPECT_TRUE(scaling["events"][1]["kept"].get<bool>());
}

TEST(ScalingSection, EqualErrorsAreNotCloser)
{
    // every transition alike: the slope is zero, beta is one and both errors are zero
    SyntheticCell cell;
    cell.base_at = [](double) { return 30 * ps; };
    json scaling = scaling_section(cell.database(), kit_unseen);
    const json& point = scaling["events"][0]["loads"][0]["unseen"][0];
    EXPECT_EQ(point["project"]["nrmse_pct"].get<double>(), point["reference"]["nrmse_pct"].get<double>());
    EXPECT_FALSE(point["closer"].get<bool>());
    EXPECT_FALSE(scaling["events"][0]["kept"].get<bool>());
}

TEST(ScalingSection, FitErrorLeavesTheEventOutAndKeepsTheCell)
{
    // widths shrink with the transition at the second load
    SyntheticCell cell;
    json db = cell.database();
    for (double t : {0.0531329 * ns, 0.122474 * ns})
        point_at(db, 1, t, 4 * fF)["waves"] = cell.waves(cell.base_at(0.01 * ns) * 0.5);
    json scaling = scaling_section(db, kit_unseen);
    const json& event = scaling["events"][1];
    EXPECT_FALSE(event["kept"].get<bool>());
    EXPECT_NE(event["reason"].get<std::string>().find("Y 4 fF: slope"), std::string::npos) << event["reason"];
    EXPECT_TRUE(event["loads"][1]["project"].contains("error"));
    EXPECT_TRUE(event["loads"][1]["unseen"][0]["project"].is_null());
    EXPECT_TRUE(scaling["events"][0]["kept"].get<bool>());
}

TEST(ScalingSection, GarbledOrMissingWaveformFailsNamingThePoint)
{
    SyntheticCell cell;
    auto garbled = [&](const std::function<void(json&)>& change, const std::vector<std::string>& words) {
        json db = cell.database();
        change(point_at(db, 0, 0.282311 * ns, 4 * fF));
        expect_throw_naming([&] { scaling_section(db, kit_unseen); }, words);
    };
    garbled([](json& point) { point["waves"]["VGND"]["t"][1] = 0.0; }, {"A rise", "0.282311 ns", "VGND", "increase"});
    garbled([](json& point) { point["waves"]["VPWR"]["i"].erase(2); }, {"A rise", "VPWR", "3 times and 2 currents"});
    garbled([](json& point) { point["waves"]["VPB"]["i"][1] = "0.1"; }, {"VPB", "not a number"});
    garbled([](json& point) { point.erase("waves"); }, {"A rise", "0.282311 ns", "Y 4 fF", "waveforms"});
    garbled([](json& point) { point["grid"] = false; }, {"0.282311 ns", "not a grid point"});
    garbled([](json& point) { point["transition"] = 0.29 * ns; }, {"A rise", "0.282311 ns", "Y 4 fF", "no grid point"});
}

TEST(ScalingSection, MissingTrainingPointFails)
{
    json db = SyntheticCell().database();
    json& points = db["events"][1]["points"];
    points.erase(std::remove_if(points.begin(), points.end(),
                                [](const json& point) {
                                    return std::fabs(point["transition"].get<double>() - 0.0531329 * ns) < 1e-15;
                                }),
                 points.end());
    expect_throw_naming([&] { scaling_section(db, kit_unseen); }, {"A fall", "0.0531329 ns", "Y 1 fF", "no grid point"});
}

TEST(ScalingSection, NandThreeRealWidthsAndFitsAgainstASeparateCalculation)
{
    json source = json::parse(read_file(fixture("nand3_2_waveforms.json")));
    const json& db = source["scaling"];
    std::vector<double> training = {0.01 * ns, 0.0531329 * ns, 0.122474 * ns};
    json scaling = scaling_section(db, kit_unseen);
    ASSERT_EQ(scaling["events"].size(), 2u);
    for (size_t k = 0; k < 2; ++k) {
        const json& event = db["events"][k];
        const json& load = scaling["events"][k]["loads"][0];
        std::string pin = load["strongest"];

        // widths of the strongest pin, by the running sum
        std::vector<std::pair<double, double>> widths;
        for (double t : training)
            for (const json& point : event["points"])
                if (std::fabs(point["transition"].get<double>() - t) < 1e-3 * t)
                    widths.push_back({point["transition"].get<double>(), sampled_width(pwl_from_json(point["waves"][pin]))});
        ASSERT_EQ(widths.size(), 3u);
        for (size_t i = 0; i < 3; ++i)
            EXPECT_NEAR(load["widths"][i][1].get<double>(), widths[i].second, 1e-4 * widths[i].second) << k << " " << i;

        auto [width_ref, slope] = normal_equations(widths, 0.01 * ns);
        EXPECT_NEAR(load["project"]["width_ref"].get<double>(), width_ref, 1e-3 * width_ref) << k;
        EXPECT_NEAR(load["project"]["slope"].get<double>(), slope, 1e-3 * std::max(slope, 0.1)) << k;
        double paper = 0;
        for (const auto& [t, w] : widths)
            paper += (w - (t - 0.01 * ns)) / 3;
        if (load["paper"].contains("width_ref"))
            EXPECT_NEAR(load["paper"]["width_ref"].get<double>(), paper, 1e-3 * std::fabs(paper)) << k;
        else
            EXPECT_LE(paper, 0) << k;
        std::cout << scaling["events"][k]["name"].get<std::string>() << " strongest " << pin << ", widths "
                  << widths[0].second / ps << ", " << widths[1].second / ps << ", " << widths[2].second / ps
                  << " ps, width_ref " << width_ref / ps << " ps, slope " << slope << ", paper width_ref "
                  << paper / ps << " ps" << std::endl;
    }
}

TEST(ScalingClosure, RiseAndFallChargesAddByHand)
{
    json db = SyntheticCell().database();
    point_at(db, 0, 0.01 * ns, 1 * fF)["pg_charge"] = {{"VPWR", 1 * fC}, {"VGND", -3 * fC}, {"VPB", 0.0}, {"VNB", 0.0}};
    point_at(db, 1, 0.01 * ns, 1 * fF)["pg_charge"] = {{"VPWR", 5 * fC}, {"VGND", -2.5 * fC}, {"VPB", 0.0}, {"VNB", 0.0}};
    json closure = closure_section(db);

    // one pair at each load of the index, the first at 1 fF
    ASSERT_EQ(closure["pairs"].size(), 2u);
    const json& pair = closure["pairs"][0];
    EXPECT_EQ(pair["loads"]["Y"].get<double>(), 1 * fF);
    EXPECT_NEAR(pair["pg"]["VPWR"].get<double>(), 6 * fC, 1e-9 * fC);
    EXPECT_NEAR(pair["pg"]["VGND"].get<double>(), -5.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(pair["imbalance"].get<double>(), 0.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(pair["imbalance_pct"].get<double>(), 100 * 0.5 / 6, 1e-9);
    EXPECT_NEAR(pair["net"].get<double>(), 0.5 * fC, 1e-9 * fC);
    EXPECT_EQ(closure["pairs"][1]["loads"]["Y"].get<double>(), 4 * fF);
    EXPECT_NEAR(closure["pairs"][1]["imbalance"].get<double>(), 2 * fC, 1e-9 * fC);
    EXPECT_EQ(closure["worst"]["loads"]["Y"].get<double>(), 4 * fF);
}

TEST(ScalingClosure, WorstPairHasTheLargestImbalanceInEitherOrder)
{
    // two pins, each a rise and a fall in one side state, imbalance all on the rise's VGND
    auto cell_with = [](double imbalance_a, double imbalance_b) {
        json db = SyntheticCell().database();
        json events = json::array();
        for (const auto& [pin, other, imbalance] :
             {std::make_tuple("A", "B", imbalance_a), std::make_tuple("B", "A", imbalance_b)})
            for (const char* edge : {"rise", "fall"}) {
                json point = {{"transition", 0.01 * ns},
                              {"loads", {{"Y", 1 * fF}}},
                              {"pg_charge", {{"VPWR", 4 * fC}, {"VGND", -4 * fC + (std::string(edge) == "rise" ? imbalance : 0)}}},
                              {"side_charge", {{other, 0.1 * fC}}}};
                events.push_back({{"pin", pin}, {"edge", edge}, {"side", {{other, 1}}}, {"switching", json::object()},
                                  {"points", {point}}});
            }
        db["inputs"] = {"A", "B"};
        db["events"] = events;
        db["load_index"] = {1 * fF};
        db["arcs"] = json::array();
        db["hidden"] = {{{"pin", "A"}, {"transition", kit_index}, {"events", {0, 1}}},
                        {{"pin", "B"}, {"transition", kit_index}, {"events", {2, 3}}}};
        return closure_section(db);
    };
    EXPECT_EQ(cell_with(0.2 * fC, 0.5 * fC)["worst"]["pin"], "B");
    EXPECT_EQ(cell_with(0.5 * fC, 0.2 * fC)["worst"]["pin"], "A");
    EXPECT_EQ(cell_with(-0.6 * fC, 0.5 * fC)["worst"]["pin"], "A");
    EXPECT_EQ(cell_with(0.5 * fC, 0.5 * fC)["worst"]["pin"], "A");
    json closure = cell_with(0.2 * fC, 0.5 * fC);
    EXPECT_NEAR(closure["pairs"][1]["side_inputs"]["A"].get<double>(), 0.2 * fC, 1e-9 * fC);

    // the net adds the side input's charge to the rails' imbalance
    EXPECT_NEAR(closure["pairs"][1]["net"].get<double>(), 0.5 * fC + 0.2 * fC, 1e-9 * fC);
}

TEST(ScalingClosure, EventWithoutItsOppositeEdgeFails)
{
    json db = SyntheticCell().database();
    db["events"].erase(1);
    expect_throw_naming([&] { closure_section(db); }, {"A rise", "no falling event"});
}

TEST(ScalingClosure, NandThreeStackChargeMatchesTheExpectedFigures)
{
    // C with A=B=1 from dc points. The expected 17.9 fC through VPWR against 18.5 fC through VGND
    // come from a 13-stage ring, whose stage load is 4.115 fF and whose inputs are driven by the
    // ring's own waveforms, so the index load nearest it (4.02 fF) stands in and each figure must
    // agree within 5 percent. The imbalance itself, which the dc start makes, must show.
    json source = json::parse(read_file(fixture("nand3_2_waveforms.json")));
    json closure = closure_section(source["closure"]);
    ASSERT_EQ(closure["pairs"].size(), 7u);
    const json* pair = nullptr;
    for (const json& candidate : closure["pairs"])
        if (std::fabs(candidate["loads"]["Y"].get<double>() - 4.02083e-15) < 1e-20)
            pair = &candidate;
    ASSERT_NE(pair, nullptr);
    EXPECT_EQ((*pair)["pin"], "C");
    double vpwr = (*pair)["pg"]["VPWR"].get<double>(), vgnd = (*pair)["pg"]["VGND"].get<double>();
    double imbalance = (*pair)["imbalance"].get<double>();
    std::cout << "nand3_2 C with A=B=1 at 4.02 fF: VPWR " << vpwr / fC << " fC, VGND " << vgnd / fC << " fC, VPB "
              << (*pair)["pg"]["VPB"].get<double>() / fC << " fC, VNB " << (*pair)["pg"]["VNB"].get<double>() / fC
              << " fC, imbalance " << imbalance / fC << " fC, " << (*pair)["imbalance_pct"].get<double>()
              << " percent" << std::endl;
    EXPECT_NEAR(vpwr, 17.9 * fC, 0.05 * 17.9 * fC);
    EXPECT_NEAR(vgnd, -18.5 * fC, 0.05 * 18.5 * fC);
    EXPECT_LT(imbalance, -0.3 * fC);
    EXPECT_GT(imbalance, -1.2 * fC);

    // the load's charge cancels over a rise and a fall, so the imbalance hardly moves with it
    for (const json& other : closure["pairs"])
        EXPECT_NEAR(other["imbalance"].get<double>(), imbalance, 0.3 * fC) << other["loads"].dump();
}

TEST(ScalingClosure, NandThreeChargeAgainstTheIntegralOfItsWaveforms)
{
    json source = json::parse(read_file(fixture("nand3_2_waveforms.json")));
    json closure = closure_section(source["closure"]);
    const json& pair = closure["pairs"][0];
    for (const char* pin : {"VPWR", "VGND", "VPB", "VNB"}) {
        double integral = 0, magnitude = 0;
        for (const json& event : source["closure"]["events"]) {
            Pwl wave = pwl_from_json(event["points"][0]["waves"][pin]);
            integral += pwl_charge(wave);
            magnitude += pwl_magnitude_charge(wave);
        }
        EXPECT_NEAR(pair["pg"][pin].get<double>(), integral, 2e-3 * magnitude) << pin;
    }
}
TEST(ScalingUnseen, ListIsReadOntoTheIndex)
{
    unripple_test::TempFolder folder;
    std::vector<double> found = read_unseen_transitions(
        unseen_file(folder, "# ns\n1.5\n0.0230506\n  0.282311  # beyond the training\n\n0.650743\n"), kit_index);
    ASSERT_EQ(found.size(), 4u);
    EXPECT_EQ(found, kit_unseen);

    // within 0.1 percent of an index value is on it
    EXPECT_EQ(read_unseen_transitions(unseen_file(folder, "0.2825\n"), kit_index).front(), 0.282311 * ns);
    expect_throw_naming([&] { read_unseen_transitions(unseen_file(folder, "0.2826\n"), kit_index); },
                        {"unseen.txt:1", "on no value"});
}

TEST(ScalingUnseen, CommittedListLiesOnTheKitIndex)
{
    std::vector<double> found =
        read_unseen_transitions(std::string(UNRIPPLE_SOURCE_DIR) + "/tests/cases/beta_unseen.txt", kit_index);
    EXPECT_EQ(found, kit_unseen);
}

TEST(ScalingUnseen, GarbledOffIndexEmptyOrMissingListFails)
{
    unripple_test::TempFolder folder;
    auto fails = [&](const std::string& text, const std::vector<std::string>& words) {
        std::string path = unseen_file(folder, text);
        expect_throw_naming([&] { read_unseen_transitions(path, kit_index); }, words);
    };
    fails("0.0230506\n0.28x\n", {"unseen.txt:2", "0.28x"});
    fails("0.0230506\n0.282311 0.650743\n", {"unseen.txt:2"});
    fails("-1.5\n", {"unseen.txt:1"});
    fails("0.3\n", {"unseen.txt:1", "on no value"});
    fails("# nothing\n\n", {"unseen.txt", "no transition"});
    fails("", {"no transition"});
    fails("1.5\n1.5\n", {"unseen.txt:2", "twice"});
    fails("0.01\n", {"unseen.txt:1", "reference"});
    expect_throw_naming([&] { read_unseen_transitions(folder / "absent.txt", kit_index); }, {"absent.txt"});
}

TEST(ScalingUnseen, CharStopsBeforeAnyRunOnABadList)
{
    unripple_test::TempFolder folder;
    std::string cells = folder / "cells.txt";
    write_atomic(cells, "sky130_fd_sc_hd__inv_8\n");
    std::string garbled = unseen_file(folder, "0.0230506\nfast\n");
    for (const std::string& list : {folder / "absent.txt", garbled}) {
        std::string build = folder / "build";
        unripple_test::CommandResult result = unripple_test::run_unripple(
            {"char", "--cells", cells, "--build", build, "--cache", folder / "cache", "-j", "1", "--unseen", list},
            folder.path());
        EXPECT_NE(result.status, 0);
        std::vector<std::string> lines = unripple_test::text_lines(result.err);
        ASSERT_EQ(lines.size(), 1u) << result.err;
        EXPECT_NE(lines.front().find(list == garbled ? "unseen.txt:2" : "absent.txt"), std::string::npos)
            << lines.front();
        EXPECT_FALSE(std::filesystem::exists(build + "/runs"));
        EXPECT_FALSE(std::filesystem::exists(build + "/char"));
        EXPECT_FALSE(std::filesystem::exists(folder / "cache"));
    }
}

TEST(ScalingReport, TablesPerCellWithEventsLeftOutAndClosure)
{
    SyntheticCell cell;
    json db = cell.database();
    point_at(db, 0, 1.5 * ns, 1 * fF)["waves"] = cell.waves(cell.base_at(0.01 * ns));
    db["scaling"] = scaling_section(db, kit_unseen);
    db["closure"] = closure_section(db);
    json other = db;
    other["cell"] = "sky130_fd_sc_hd__othercell";
    std::string report = scaling_report({db, other});

    EXPECT_NE(report.substr(0, 1), "#");
    for (const char* text :
         {"| testcell | 2 | 1 | 1 | 4 | 16 | 0 |", "| othercell | 2 | 1 | 1 |", "| all cells | 4 | 2 | 2 | 8 | 32 |",
          "| testcell | unscaled | 16 |", "| testcell | project's rule | 16 |", "| all cells | paper's rule | 32 |",
          "| testcell | A rise | at Y 1 fF and 1.5 ns: NRMSE", "| testcell | A | none | Y 1 fF | 2 | 20.000 | -18.000 |",
          "15 of 16", "0.01, 0.0531329 and 0.122474 ns"})
        EXPECT_NE(report.find(text), std::string::npos) << "'" << text << "' not in:\n" << report;
}

TEST(ScalingReport, DatabaseWithoutItsSectionsFails)
{
    json db = SyntheticCell().database();
    expect_throw_naming([&] { scaling_report({db}); }, {"testcell", "no scaling section"});
    db["scaling"] = scaling_section(db, kit_unseen);
    expect_throw_naming([&] { scaling_report({db}); }, {"testcell", "no closure section"});
}

TEST(ScalingWaveform, OnePinsNrmseByHand)
{
    Pwl direct = triangle(0, 20 * ps, 1 * mA);
    Pwl doubled = triangle(0, 20 * ps, 2 * mA);
    EXPECT_NEAR(pin_nrmse_pct(doubled, direct), 100, 1e-9);
    EXPECT_NEAR(pin_nrmse_pct(direct, doubled), 50, 1e-9);
    EXPECT_NEAR(pin_nrmse_pct(triangle(10 * ps, 20 * ps, 1 * mA), direct), 122.4745, 1e-3);
    EXPECT_TRUE(std::isnan(pin_nrmse_pct(direct, Pwl{{0, 10 * ps}, {0, 0}})));
}

TEST(ScalingSection, BulkPinThatScalesBadlyPassesTheGateAndShowsInItsOwnNrmse)
{
    // only VNB keeps its reference width at one unseen point; it carries a fiftieth of VPWR's peak,
    // so the gate over all pins still passes while VNB's own error is large
    SyntheticCell cell;
    json db = cell.database();
    json& point = point_at(db, 0, 0.650743 * ns, 1 * fF);
    point["waves"]["VNB"] = cell.waves(cell.base_at(0.01 * ns))["VNB"];
    json scaling = scaling_section(db, kit_unseen);
    const json& event = scaling["events"][0];
    EXPECT_TRUE(event["kept"].get<bool>()) << event["reason"];

    const json& unseen = event["loads"][0]["unseen"];
    ASSERT_EQ(unseen.size(), 4u);
    for (size_t i = 0; i < unseen.size(); ++i) {
        const json& pins = unseen[i]["pin_nrmse_pct"];
        ASSERT_EQ(pins.size(), 4u);
        EXPECT_NEAR(pins["VPWR"]["project"].get<double>(), 0, 1e-3);
        EXPECT_GT(pins["VPWR"]["reference"].get<double>(), 10);
        EXPECT_FALSE(pins["VPWR"]["paper"].is_null());
        if (i == 2)
            EXPECT_GT(pins["VNB"]["project"].get<double>(), 50);
        else
            EXPECT_NEAR(pins["VNB"]["project"].get<double>(), 0, 1e-3);
    }

    // by hand: a triangle of charge Q and base B has a squared integral of (2Q)^2 / 3B, so the direct
    // run holds 1 + 0.9^2 + 0.05^2 over the base at 0.650743 ns and VNB's 0.02^2 over the reference
    // base, and the gate's NRMSE is VNB's own times the square root of VNB's part of that sum
    double vnb = 0.02 * 0.02 / cell.base_at(0.01 * ns);
    double rails = (1 + 0.81 + 0.0025) / cell.base_at(0.650743 * ns);
    double share = std::sqrt(vnb / (vnb + rails));
    EXPECT_NEAR(unseen[2]["project"]["nrmse_pct"].get<double>(),
                unseen[2]["pin_nrmse_pct"]["VNB"]["project"].get<double>() * share, 1e-3);
    EXPECT_LT(unseen[2]["project"]["nrmse_pct"].get<double>(), unseen[2]["reference"]["nrmse_pct"].get<double>());
}

namespace {

// the synthetic cell on an extracted netlist, with its scaling section and compact parameters
json extracted_cell()
{
    SyntheticCell cell;
    json db = cell.database();
    db["netlist"] = "extracted";

    // a bipolar VNB current at the reference point of A rise: pulses of 1 fC and -0.5 fC, 0.1 mA peak
    point_at(db, 0, 0.01 * ns, 1 * fF)["waves"]["VNB"] =
        pwl_json({{0, 10 * ps, 20 * ps, 30 * ps, 40 * ps}, {0, 0.1 * mA, 0, -0.05 * mA, 0}});
    db["scaling"] = scaling_section(db, kit_unseen);
    db["compact"] = {{"ok", true},
                     {"reason", ""},
                     {"states", {{{"when", "!A"}, {"c_cir", 50 * fF}, {"c_well", 1 * fF}},
                                 {{"when", "A"}, {"c_cir", 52 * fF}, {"c_well", 2 * fF}}}}};
    return db;
}

}

TEST(IbulkSection, ChargesPeaksShareAndCWellByHand)
{
    json section = ibulk_section(extracted_cell());
    EXPECT_NEAR(section["c_well_mean"].get<double>(), 1.5 * fF, 1e-9 * fF);
    EXPECT_TRUE(section["compact_ok"].get<bool>());
    ASSERT_EQ(section["events"].size(), 2u);

    // A rise: the bipolar VNB above; VPB a triangle of 0.5 fC; VPWR a triangle of 10 fC
    const json& rise = section["events"][0];
    EXPECT_EQ(rise["name"], "A rise");
    EXPECT_EQ(rise["strongest"], "VPWR");
    const json& vnb = rise["pins"]["VNB"];
    EXPECT_NEAR(vnb["net"].get<double>(), 0.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(vnb["magnitude"].get<double>(), 1.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(vnb["peak"].get<double>(), 0.1 * mA, 1e-12 * mA);
    const json& vpb = rise["pins"]["VPB"];
    EXPECT_NEAR(vpb["net"].get<double>(), 0.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(vpb["magnitude"].get<double>(), 0.5 * fC, 1e-9 * fC);
    EXPECT_NEAR(rise["vpwr_magnitude"].get<double>(), 10 * fC, 1e-9 * fC);
    EXPECT_NEAR(rise["bulk_share_pct"].get<double>(), 20, 1e-6);

    // A fall: VNB a negative triangle of 0.2 fC, with its peak's sign
    const json& fall = section["events"][1]["pins"]["VNB"];
    EXPECT_NEAR(fall["net"].get<double>(), -0.2 * fC, 1e-9 * fC);
    EXPECT_NEAR(fall["magnitude"].get<double>(), 0.2 * fC, 1e-9 * fC);
    EXPECT_LT(fall["peak"].get<double>(), 0);
    EXPECT_NEAR(section["events"][1]["bulk_share_pct"].get<double>(), 7, 1e-6);
}

TEST(IbulkSection, WorstNrmseIsTheLargestInEitherOrder)
{
    for (const std::vector<double>& values : {std::vector<double>{10, 30, 20, 5}, std::vector<double>{30, 10, 5, 20}}) {
        json db = extracted_cell();
        json& unseen = db["scaling"]["events"][0]["loads"][0]["unseen"];
        for (size_t i = 0; i < unseen.size(); ++i) {
            unseen[i]["pin_nrmse_pct"]["VPB"]["project"] = values[i];
            unseen[i]["pin_nrmse_pct"]["VPB"]["reference"] = 100 - values[i];
        }
        json section = ibulk_section(db);
        EXPECT_EQ(section["events"][0]["pins"]["VPB"]["nrmse_project_worst"].get<double>(), 30);
        EXPECT_EQ(section["events"][0]["pins"]["VPB"]["nrmse_reference_worst"].get<double>(), 95);
    }

    // a failed fit leaves no scaled figure
    json db = extracted_cell();
    for (json& point : db["scaling"]["events"][1]["loads"][0]["unseen"])
        point["pin_nrmse_pct"]["VNB"]["project"] = nullptr;
    EXPECT_TRUE(ibulk_section(db)["events"][1]["pins"]["VNB"]["nrmse_project_worst"].is_null());
}

TEST(IbulkSection, MissingOrGarbledInputFails)
{
    auto garbled = [](const std::function<void(json&)>& change, const std::vector<std::string>& words) {
        json db = extracted_cell();
        change(db);
        expect_throw_naming([&] { ibulk_section(db); }, words);
    };
    garbled([](json& db) { point_at(db, 1, 0.01 * ns, 1 * fF)["waves"].erase("VNB"); },
            {"testcell", "A fall", "no waveform of VNB"});
    garbled([](json& db) { point_at(db, 0, 0.01 * ns, 1 * fF)["waves"]["VPB"]["i"][1] = "0.1"; },
            {"A rise", "VPB", "not a number"});
    garbled([](json& db) { db.erase("compact"); }, {"testcell", "compact"});
    garbled([](json& db) { db["compact"]["states"][1].erase("c_well"); }, {"testcell", "C_well"});
    garbled([](json& db) { db.erase("scaling"); }, {"testcell", "no scaling section"});
    garbled([](json& db) { db["scaling"]["events"][0]["loads"][0]["unseen"][1].erase("pin_nrmse_pct"); },
            {"A rise", "NRMSE of VNB"});
    garbled([](json& db) { db["scaling"]["events"][0]["loads"].erase(0); }, {"A rise", "reference load"});
}

TEST(IbulkReport, ExtractedCellsGetATableAndPlainOnesOneSentence)
{
    json db = extracted_cell();
    db["closure"] = closure_section(db);
    db["ibulk"] = ibulk_section(db);
    std::string report = scaling_report({db});
    for (const char* text : {"## Ibulk", "strongest pg pin alone, which is a bulk pin in 0 of these 2 events",
                             "| testcell | A rise | 0.500 | 1.500 | 100.00 | 0.500 | 0.500 |", "| 20.00 | 1.500 | ",
                             "| testcell | A fall | -0.200 | 0.200 |", "| 7.00 | 1.500 | 0.0 / "})
        EXPECT_NE(report.find(text), std::string::npos) << "'" << text << "' not in:\n" << report;

    json plain = SyntheticCell().database();
    plain["scaling"] = scaling_section(plain, kit_unseen);
    plain["closure"] = closure_section(plain);
    report = scaling_report({plain});
    EXPECT_NE(report.find("Ibulk, the current of the VNB and VPB pins, is reported for extracted netlists only"),
              std::string::npos)
        << report;
    EXPECT_EQ(report.find("VNB net (fC)"), std::string::npos);
}

TEST(IbulkReport, SummaryWithoutItsKindOrSectionFails)
{
    json db = extracted_cell();
    db["closure"] = closure_section(db);
    expect_throw_naming([&] { ibulk_report({db}); }, {"testcell", "no Ibulk section"});
    db.erase("netlist");
    expect_throw_naming([&] { ibulk_report({db}); }, {"testcell", "no netlist kind"});
}

// a char run that stops on bad input leaves earlier reports as they were, unstamped again
TEST(ScalingUnseen, CharStoppedOnBadInputLeavesEarlierReports)
{
    unripple_test::TempFolder folder;
    std::string cells = folder / "cells.txt";
    write_atomic(cells, "sky130_fd_sc_hd__inv_8\n");
    std::vector<std::string> reports = {folder / "char.md", folder / "scaling.md", folder / "compact.md"};
    for (const std::string& report : reports)
        write_atomic(report, "# an earlier report\n");
    unripple_test::CommandResult result = unripple_test::run_unripple(
        {"char", "--cells", cells, "--build", folder / "build", "--cache", folder / "cache", "-j", "1", "--unseen",
         folder / "absent.txt", "--report", reports[0], "--scaling-report", reports[1], "--compact-report", reports[2]},
        folder.path());
    EXPECT_NE(result.status, 0);
    for (const std::string& report : reports)
        EXPECT_EQ(read_file(report), "# an earlier report\n") << report;
}
