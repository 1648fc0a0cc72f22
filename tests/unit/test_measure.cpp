#include "char/measure.h"
#include "common/error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <utility>

using namespace unripple;

namespace {

constexpr double ps = 1e-12;
constexpr double fC = 1e-15;
constexpr double fJ = 1e-15;
constexpr double mA = 1e-3;
constexpr double uA = 1e-6;
constexpr double vdd = 1.8;

using Corners = std::vector<std::pair<double, double>>;

// piecewise-linear value through the corners, flat outside them
std::vector<double> pwl(const Corners& corners, const std::vector<double>& time)
{
    std::vector<double> values;
    for (double t : time) {
        double value = t <= corners.front().first ? corners.front().second : corners.back().second;
        for (size_t i = 1; i < corners.size(); ++i)
            if (t >= corners[i - 1].first && t <= corners[i].first) {
                double share = (t - corners[i - 1].first) / (corners[i].first - corners[i - 1].first);
                value = corners[i - 1].second + share * (corners[i].second - corners[i - 1].second);
                break;
            }
        values.push_back(value);
    }
    return values;
}

// triangle pulse from begin to end, its peak half way
Corners triangle(double begin, double end, double peak, double base = 0)
{
    return {{begin, base}, {0.5 * (begin + end), base + peak}, {end, base}};
}

// samples every 10 ps from 0 to the end
std::vector<double> grid(double end = 1000 * ps)
{
    std::vector<double> time;
    for (int i = 0; i * 10 * ps <= end * (1 + 1e-9); ++i)
        time.push_back(i * 10 * ps);
    return time;
}

struct Bench {
    std::vector<double> time = grid();
    Corners input = {{100 * ps, 0}, {200 * ps, vdd}};
    Corners output = {{160 * ps, vdd}, {260 * ps, 0}};
    Corners input_current = triangle(100 * ps, 200 * ps, -0.1 * mA);
    Corners vpwr = triangle(150 * ps, 250 * ps, -1 * mA, -10e-9);
    Corners vgnd = triangle(160 * ps, 260 * ps, 2 * mA);
    Corners vpb = triangle(150 * ps, 250 * ps, -0.1 * mA);
    Corners vnb = {{0, 0}, {1000 * ps, 0}};

    Waveforms waves() const
    {
        Waveforms result;
        result.names = {"v(a)", "v(y)", "i(va)", "i(vvpwr)", "i(vvgnd)", "i(vvpb)", "i(vvnb)"};
        result.time = time;
        for (const Corners* corners : {&input, &output, &input_current, &vpwr, &vgnd, &vpb, &vnb})
            result.columns.push_back(pwl(*corners, time));
        return result;
    }
};

PointSetup falling_setup()
{
    PointSetup setup;
    setup.vdd = vdd;
    setup.start = 100 * ps;
    setup.ramp = 100 * ps;
    setup.stop = 1000 * ps;
    setup.input_column = "v(a)";
    setup.input_current = "i(va)";
    setup.input_edge = Edge::rise;
    setup.switching = {{"v(y)", Edge::fall}};
    setup.loads = {{"v(y)", 10e-15}};
    setup.supplies = {{"VPWR", "i(vvpwr)", vdd}, {"VGND", "i(vvgnd)", 0}, {"VPB", "i(vvpb)", vdd}, {"VNB", "i(vvnb)", 0}};
    return setup;
}

Thresholds derated()
{
    Thresholds thresholds;
    thresholds.derate = 0.5;
    return thresholds;
}

}

TEST(Measure, RampTimeWithDerate)
{
    // 100 ps between 20 and 80 percent after derating is 50 ps over 0.6 of the swing
    EXPECT_NEAR(ramp_time(100 * ps, derated(), Edge::rise), 100 * ps * 0.5 / 0.6, 1e-6 * ps);
    EXPECT_NEAR(ramp_time(100 * ps, derated(), Edge::fall), 83.3333333 * ps, 1e-6 * ps);

    Thresholds wide;
    wide.slew_lower_fall = 0.1;
    wide.slew_upper_fall = 0.9;
    EXPECT_NEAR(ramp_time(80 * ps, wide, Edge::fall), 100 * ps, 1e-6 * ps);

    Thresholds inverted;
    inverted.slew_lower_rise = 0.8;
    inverted.slew_upper_rise = 0.2;
    EXPECT_THROW(ramp_time(100 * ps, inverted, Edge::rise), Error);
}

TEST(Measure, DelayAndDeratedSlew)
{
    PointResult result = measure_point(Bench().waves(), falling_setup(), derated());

    // input 50 percent at 150 ps, output 50 percent at 210 ps
    EXPECT_NEAR(result.delay.at("v(y)"), 60 * ps, 1e-6 * ps);

    // output passes 80 percent at 180 ps and 20 percent at 240 ps, 60 ps over a derate of 0.5
    EXPECT_NEAR(result.slew.at("v(y)"), 120 * ps, 1e-6 * ps);
}

TEST(Measure, EventEnergyLessLeakage)
{
    PointResult result = measure_point(Bench().waves(), falling_setup(), derated());

    // triangles of 50 fC on VPWR and 5 fC on VPB, and 10 nA of VPWR leakage
    EXPECT_NEAR(result.window_end, 260 * ps, 1e-6 * ps);
    double leakage_charge = 10e-9 * (260 - 100) * ps;
    EXPECT_NEAR(result.pg_charge.at("VPWR"), 50 * fC + leakage_charge, 1e-6 * fC);
    EXPECT_NEAR(result.pg_charge.at("VPB"), 5 * fC, 1e-6 * fC);
    EXPECT_NEAR(result.pg_charge.at("VGND"), -100 * fC, 1e-6 * fC);
    EXPECT_NEAR(result.pg_peak.at("VGND"), 2 * mA, 1e-9 * mA);

    // 1.8 V times 55 fC, the leakage taken off exactly
    EXPECT_NEAR(result.event_energy, 99 * fJ, 1e-6 * fJ);
    EXPECT_NEAR(result.internal_energy, result.event_energy, 1e-9 * fJ);

    // input current triangle 100 ps wide, 0.1 mA high
    EXPECT_NEAR(result.input_charge, 5 * fC, 1e-6 * fC);
}

TEST(Measure, InternalEnergyOfARisingOutput)
{
    Bench bench;
    bench.input = {{100 * ps, vdd}, {200 * ps, 0}};
    bench.output = {{160 * ps, 0}, {260 * ps, vdd}};
    bench.vpwr = triangle(160 * ps, 260 * ps, -2 * mA);
    bench.vgnd = triangle(150 * ps, 250 * ps, 0.2 * mA);
    PointSetup setup = falling_setup();
    setup.input_edge = Edge::fall;
    setup.switching = {{"v(y)", Edge::rise}};

    PointResult result = measure_point(bench.waves(), setup, derated());

    // VPWR 100 fC and VPB 5 fC at 1.8 V, less 10 fF times 1.8 V squared for the load
    EXPECT_NEAR(result.event_energy, 189 * fJ, 1e-6 * fJ);
    EXPECT_NEAR(result.internal_energy, 189 * fJ - 32.4 * fJ, 1e-6 * fJ);
    EXPECT_NEAR(result.delay.at("v(y)"), 60 * ps, 1e-6 * ps);
    EXPECT_NEAR(result.slew.at("v(y)"), 120 * ps, 1e-6 * ps);

    // a rising output needs its load
    setup.loads.clear();
    EXPECT_THROW(measure_point(bench.waves(), setup, derated()), Error);
}

TEST(Measure, WindowEndsAfterTheLastSampleAboveTheShare)
{
    // a well current of 3 uA holds until 500 ps, above the share of 2 uA of the 2 mA peak
    Bench bench;
    bench.vpb = {{150 * ps, 0}, {200 * ps, -0.1 * mA}, {250 * ps, -3 * uA}, {500 * ps, -3 * uA}, {510 * ps, 0}};
    PointResult result = measure_point(bench.waves(), falling_setup(), derated());
    EXPECT_NEAR(result.window_end, 510 * ps, 1e-6 * ps);

    // the same tail at 1.5 uA is inside the share
    bench.vpb = {{150 * ps, 0}, {200 * ps, -0.1 * mA}, {250 * ps, -1.5 * uA}, {500 * ps, -1.5 * uA}, {510 * ps, 0}};
    result = measure_point(bench.waves(), falling_setup(), derated());
    EXPECT_NEAR(result.window_end, 260 * ps, 1e-6 * ps);
}

TEST(Measure, UnsettledCurrentThrows)
{
    double limit = settle_fraction * 2 * mA;
    Bench bench;

    bench.vgnd = {{160 * ps, 0}, {210 * ps, 2 * mA}, {260 * ps, 1.01 * limit}, {1000 * ps, 1.01 * limit}};
    EXPECT_THROW(measure_point(bench.waves(), falling_setup(), derated()), Error);

    bench.vgnd = {{160 * ps, 0}, {210 * ps, 2 * mA}, {260 * ps, 0.99 * limit}, {1000 * ps, 0.99 * limit}};
    PointResult result = measure_point(bench.waves(), falling_setup(), derated());
    EXPECT_NEAR(result.window_end, 260 * ps, 1e-6 * ps);
}

TEST(Measure, OutputThatNeverCrossesThrows)
{
    Bench bench;
    bench.output = {{0, vdd}, {1000 * ps, vdd}};
    EXPECT_THROW(measure_point(bench.waves(), falling_setup(), derated()), Error);

    // half a swing is not a transition either
    bench.output = {{160 * ps, vdd}, {260 * ps, 0.5 * vdd}};
    EXPECT_THROW(measure_point(bench.waves(), falling_setup(), derated()), Error);
}

TEST(Measure, TruncatedRunThrows)
{
    PointSetup setup = falling_setup();
    setup.stop = 1001 * ps;
    EXPECT_THROW(measure_point(Bench().waves(), setup, derated()), Error);

    // wrdata rounds the last time to nine digits
    setup.stop = 1000.0001 * ps;
    EXPECT_NO_THROW(measure_point(Bench().waves(), setup, derated()));
}

TEST(Measure, NegativeDelayIsMeasured)
{
    // a slow input reaches 50 percent at 300 ps, after the output has fallen through 230 ps
    Bench bench;
    bench.input = {{100 * ps, 0}, {500 * ps, vdd}};
    bench.output = {{200 * ps, vdd}, {260 * ps, 0}};
    bench.vgnd = triangle(200 * ps, 260 * ps, 2 * mA);
    PointSetup setup = falling_setup();
    setup.ramp = 400 * ps;

    PointResult result = measure_point(bench.waves(), setup, derated());
    EXPECT_NEAR(result.delay.at("v(y)"), -70 * ps, 1e-6 * ps);
    EXPECT_NEAR(result.slew.at("v(y)"), 2 * 36 * ps, 1e-6 * ps);
}

TEST(Measure, CrossingTimeFirstOrLast)
{
    std::vector<double> time = grid();
    std::vector<double> pulses =
        pwl({{100 * ps, 0}, {200 * ps, 1}, {300 * ps, 1}, {400 * ps, 0}, {500 * ps, 0}, {600 * ps, 1}}, time);

    EXPECT_NEAR(crossing_time(time, pulses, 0.5, true, 0, false), 150 * ps, 1e-6 * ps);
    EXPECT_NEAR(crossing_time(time, pulses, 0.5, true, 0, true), 550 * ps, 1e-6 * ps);
    EXPECT_NEAR(crossing_time(time, pulses, 0.25, false, 0, false), 375 * ps, 1e-6 * ps);
    EXPECT_NEAR(crossing_time(time, pulses, 0.5, true, 200 * ps, false), 550 * ps, 1e-6 * ps);
    EXPECT_TRUE(std::isnan(crossing_time(time, pulses, 0.5, true, 560 * ps, false)));
    EXPECT_TRUE(std::isnan(crossing_time(time, pulses, 1.5, true, 0, true)));
}

TEST(Measure, IntegrateTrapezoid)
{
    std::vector<double> time = {0, 1, 3, 4};
    std::vector<double> value = {0, 2, 2, 0};

    // rise 1, flat 4, fall 1
    EXPECT_DOUBLE_EQ(integrate(time, value, 0, 4), 6);

    // ends at 1 from 0.5 to 3.5, so 0.75 + 4 + 0.75
    EXPECT_DOUBLE_EQ(integrate(time, value, 0.5, 3.5), 5.5);

    // inside one segment
    EXPECT_DOUBLE_EQ(integrate(time, value, 1.5, 2.5), 2);
}
