// Waveform measurement tests
#include "measure/waveform.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace opcorner::measure;

namespace {

constexpr double ps = 1e-12;

Levels supply(double vdd) {
    Levels levels;
    levels.vdd = vdd;
    return levels;
}

}  // namespace

TEST(Measure, CrossingInterpolatesOnRamp) {
    std::cout << "straight ramp 0, 0.6, 1.2 V at 0, 10, 20 ps" << std::endl;
    const std::vector<double> time{0, 10 * ps, 20 * ps};
    EXPECT_NEAR(crossing(time, {0, 0.6, 1.2}, 0.2, Edge::rise), 10.0 / 3 * ps, 1e-18);
    EXPECT_NEAR(crossing(time, {1.2, 0.6, 0}, 0.9, Edge::fall), 5 * ps, 1e-18);

    // The parabola through 0, 0.4 and 1.2 V is 0.002 t^2 + 0.02 t (t in ps), which crosses
    // 0.2 V at 5 (sqrt 5 - 1) = 6.1803 ps and 0.6 V at 5 (sqrt 13 - 3) = 13.0278 ps
    std::cout << "bending ramp 0, 0.4, 1.2 V at 0, 10, 20 ps" << std::endl;
    const std::vector<double> rising{0, 0.4, 1.2};
    EXPECT_NEAR(crossing(time, rising, 0.2, Edge::rise), 6.18034 * ps, 1e-17);
    EXPECT_NEAR(crossing(time, rising, 0.6, Edge::rise), 13.02776 * ps, 1e-17);

    std::cout << "falling mirror 1.2, 0.8, 0 V" << std::endl;
    const std::vector<double> falling{1.2, 0.8, 0};
    EXPECT_NEAR(crossing(time, falling, 1.0, Edge::fall), 6.18034 * ps, 1e-17);
    EXPECT_NEAR(crossing(time, falling, 0.6, Edge::fall), 13.02776 * ps, 1e-17);

    std::cout << "two samples only: a straight line" << std::endl;
    EXPECT_NEAR(crossing({0, 10 * ps}, {0, 1.0}, 0.3, Edge::rise), 3 * ps, 1e-18);

    std::cout << "a rising ramp has no fall crossing" << std::endl;
    EXPECT_THROW(crossing(time, rising, 0.6, Edge::fall), MeasureError);
}

TEST(Measure, CrossingFollowsCurvedEdge) {
    // 1 - exp(-(t - 8 ps) / 10 ps) sampled as ngspice does after a source corner: small steps
    // that double up to 4 ps. A straight line between samples errs by 0.12 ps at 50%.
    std::cout << "exponential edge at growing steps" << std::endl;
    const std::vector<double> time_ps{0, 4, 8, 8.25, 8.75, 9.75, 11.75, 15.75, 19.75, 23.75, 27.75};
    std::vector<double> time, value;
    for (double t : time_ps) {
        time.push_back(t * ps);
        value.push_back(t < 8 ? 0 : 1 - std::exp(-(t - 8) / 10));
    }
    for (double level : {0.2, 0.5, 0.8}) {
        double exact = (8 - 10 * std::log(1 - level)) * ps;
        double found = crossing(time, value, level, Edge::rise);
        std::cout << "  " << level << " V: " << found / ps << " ps against " << exact / ps << " ps" << std::endl;
        EXPECT_NEAR(found, exact, 0.04 * ps);
        EXPECT_NEAR(crossing(time, value, level, Edge::rise, 9 * ps), exact, 0.04 * ps);
    }

    std::cout << "the same edge falling" << std::endl;
    std::vector<double> falling;
    for (double v : value) falling.push_back(1 - v);
    EXPECT_NEAR(crossing(time, falling, 0.5, Edge::fall), (8 + 10 * std::log(2)) * ps, 0.04 * ps);
}

TEST(Measure, CrossingStartSkipsEarlierEdge) {
    const std::vector<double> time{0, 10 * ps, 20 * ps, 30 * ps, 40 * ps};
    const std::vector<double> value{0, 1, 0, 1, 0};
    // The samples turn back at every corner, so each crossing keeps the straight line
    std::cout << "two rising edges, first found from 0, second from 15 ps" << std::endl;
    EXPECT_NEAR(crossing(time, value, 0.5, Edge::rise), 5 * ps, 1e-18);
    EXPECT_NEAR(crossing(time, value, 0.5, Edge::rise, 15 * ps), 25 * ps, 1e-18);

    std::cout << "start inside the second edge, past its crossing" << std::endl;
    EXPECT_THROW(crossing(time, value, 0.5, Edge::rise, 26 * ps), MeasureError);
}

TEST(Measure, CrossingRejectsBadWaveforms) {
    const std::vector<double> time{0, 10 * ps, 20 * ps};
    std::cout << "level above the waveform" << std::endl;
    EXPECT_THROW(crossing(time, {0, 0.4, 1.2}, 2.0, Edge::rise), MeasureError);

    std::cout << "three times and two values" << std::endl;
    EXPECT_THROW(crossing(time, {0, 1}, 0.5, Edge::rise), MeasureError);

    std::cout << "a single sample" << std::endl;
    EXPECT_THROW(crossing({0}, {0}, 0.5, Edge::rise), MeasureError);
}

TEST(Measure, DelayPositiveAndNegative) {
    const auto levels = supply(1.8);
    const std::vector<double> time{0, 100 * ps, 200 * ps, 300 * ps};

    std::cout << "input rises through 0.9 V at 50 ps, output falls through it at 150 ps" << std::endl;
    const std::vector<double> fast_input{0, 1.8, 1.8, 1.8};
    const std::vector<double> late_output{1.8, 1.8, 0, 0};
    double value = delay(time, fast_input, Edge::rise, late_output, Edge::fall, levels, 0);
    std::cout << "  delay " << value / ps << " ps" << std::endl;
    EXPECT_NEAR(value, 100 * ps, 1e-18);

    std::cout << "input crosses at 150 ps, output already at 50 ps" << std::endl;
    const std::vector<double> slow_input{0, 0.6, 1.2, 1.8};
    const std::vector<double> early_output{1.8, 0, 0, 0};
    value = delay(time, slow_input, Edge::rise, early_output, Edge::fall, levels, 0);
    std::cout << "  delay " << value / ps << " ps" << std::endl;
    EXPECT_NEAR(value, -100 * ps, 1e-18);
}

TEST(Measure, SlewOnStraightRamp) {
    auto levels = supply(1.8);
    const std::vector<double> time{0, 100 * ps};

    std::cout << "100 ps full ramp, 20/80 thresholds, derate 1" << std::endl;
    EXPECT_NEAR(slew(time, {0, 1.8}, Edge::rise, levels, 0), 60 * ps, 1e-18);
    EXPECT_NEAR(slew(time, {1.8, 0}, Edge::fall, levels, 0), 60 * ps, 1e-18);

    std::cout << "derate 0.5 doubles the slew" << std::endl;
    levels.slew_derate = 0.5;
    EXPECT_NEAR(slew(time, {0, 1.8}, Edge::rise, levels, 0), 120 * ps, 1e-18);
    EXPECT_NEAR(slew(time, {1.8, 0}, Edge::fall, levels, 0), 120 * ps, 1e-18);
}

TEST(Measure, RampTimeMatchesSlew) {
    auto levels = supply(1.8);
    std::cout << "60 ps slew on 20/80 thresholds" << std::endl;
    EXPECT_NEAR(ramp_time(60 * ps, Edge::rise, levels), 100 * ps, 1e-18);
    EXPECT_NEAR(ramp_time(60 * ps, Edge::fall, levels), 100 * ps, 1e-18);

    // Measure the ramp that ramp_time returns, with and without a derate
    for (double derate : {1.0, 0.5}) {
        levels.slew_derate = derate;
        double ramp = ramp_time(60 * ps, Edge::rise, levels);
        double measured = slew({0, ramp}, {0, 1.8}, Edge::rise, levels, 0);
        std::cout << "derate " << derate << ": ramp " << ramp / ps << " ps measures " << measured / ps << " ps"
                  << std::endl;
        EXPECT_NEAR(measured, 60 * ps, 1e-18);
    }

    std::cout << "zero slew and an inverted span" << std::endl;
    EXPECT_THROW(ramp_time(0, Edge::rise, levels), MeasureError);
    levels.slew_lower_fall = 0.8;
    levels.slew_upper_fall = 0.2;
    EXPECT_THROW(ramp_time(60 * ps, Edge::fall, levels), MeasureError);
}

TEST(Measure, ChargeOfConstantAndTriangle) {
    std::cout << "1 mA over 10 ps" << std::endl;
    const std::vector<double> flat_time{0, 5 * ps, 20 * ps};
    EXPECT_NEAR(charge(flat_time, {1e-3, 1e-3, 1e-3}, 2 * ps, 12 * ps), 1e-14, 1e-26);

    std::cout << "triangle of 2 mA peak at 10 ps over 20 ps" << std::endl;
    const std::vector<double> time{0, 10 * ps, 20 * ps};
    const std::vector<double> triangle{0, 2e-3, 0};
    EXPECT_NEAR(charge(time, triangle, 0, 20 * ps), 2e-14, 1e-26);
    EXPECT_NEAR(charge(time, triangle, 5 * ps, 15 * ps), 1.5e-14, 1e-26);
    EXPECT_NEAR(charge(time, triangle, 0, 5 * ps), 2.5e-15, 1e-26);
}

TEST(Measure, ChargeRejectsBadWindows) {
    const std::vector<double> time{0, 10 * ps, 20 * ps};
    const std::vector<double> current{0, 2e-3, 0};
    std::cout << "window beyond either end" << std::endl;
    EXPECT_THROW(charge(time, current, -1 * ps, 10 * ps), MeasureError);
    EXPECT_THROW(charge(time, current, 10 * ps, 30 * ps), MeasureError);

    std::cout << "empty and reversed window" << std::endl;
    EXPECT_THROW(charge(time, current, 10 * ps, 10 * ps), MeasureError);
    EXPECT_THROW(charge(time, current, 15 * ps, 5 * ps), MeasureError);

    std::cout << "mismatched sizes" << std::endl;
    EXPECT_THROW(charge(time, {0, 1e-3}, 0, 10 * ps), MeasureError);
}
