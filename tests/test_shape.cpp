// Driver waveform tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "bench/bench.h"
#include "bench/config.h"
#include "measure/shape.h"
#include "scratch.h"

#include <toml++/toml.hpp>

namespace fs = std::filesystem;
using namespace opcorner;
using measure::Edge;
using measure::Shape;

namespace {

// A gate-like edge: slow tails, steeper middle, and a 20-80% time that is not one
Shape tailed() {
    return {{0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98},
            {-1.3, -1.0, -0.8, -0.55, -0.35, -0.18, 0.0, 0.15, 0.3, 0.5, 0.8, 1.1, 1.5}};
}

measure::Levels kit_levels() {
    measure::Levels levels;
    levels.vdd = 1.8;
    return levels;
}

// Share-wise time on a piecewise-linear edge
double time_of(const std::vector<std::pair<double, double>>& points, double share, bool rising) {
    for (std::size_t i = 1; i < points.size(); ++i) {
        double s0 = points[i - 1].second, s1 = points[i].second;
        if (rising ? (share >= s0 && share <= s1) : (share <= s0 && share >= s1))
            return points[i - 1].first + (points[i].first - points[i - 1].first) * (share - s0) / (s1 - s0);
    }
    throw std::runtime_error("share not on the edge");
}

// Samples of a closed edge every step seconds, at the given supply
void sample(const std::vector<std::pair<double, double>>& points, double offset, double vdd, double step,
            std::vector<double>& time, std::vector<double>& value) {
    double end = points.back().first;
    for (double t = 0; t <= end + 1e-15; t += step) {
        time.push_back(offset + t);
        double share = points.back().second;
        for (std::size_t i = 1; i < points.size(); ++i)
            if (t <= points[i].first) {
                share = points[i - 1].second + (points[i].second - points[i - 1].second) * (t - points[i - 1].first) /
                                                   (points[i].first - points[i - 1].first);
                break;
            }
        value.push_back(share * vdd);
    }
}

}  // namespace

TEST(Shape, ScalingPutsThresholdsOneTransitionApart) {
    auto levels = kit_levels();
    for (double slew : {5e-12, 37.5e-12, 400e-12}) {
        std::cout << "transition " << slew * 1e12 << " ps" << std::endl;
        auto rise = measure::scaled_edge(tailed(), slew, Edge::rise, levels);
        EXPECT_NEAR(time_of(rise, 0.8, true) - time_of(rise, 0.2, true), slew, 1e-9 * slew);
        auto fall = measure::scaled_edge(tailed(), slew, Edge::fall, levels);
        EXPECT_NEAR(time_of(fall, 0.2, false) - time_of(fall, 0.8, false), slew, 1e-9 * slew);
        EXPECT_DOUBLE_EQ(rise.front().first, 0);
    }

    std::cout << "thresholds at 10 and 90% with a derate of 0.8" << std::endl;
    levels.slew_lower_rise = 0.1;
    levels.slew_upper_rise = 0.9;
    levels.slew_derate = 0.8;
    auto rise = measure::scaled_edge(tailed(), 50e-12, Edge::rise, levels);
    EXPECT_NEAR(time_of(rise, 0.9, true) - time_of(rise, 0.1, true), 40e-12, 1e-20);
}

TEST(Shape, FallingEdgeIsTheMirror) {
    auto levels = kit_levels();
    auto rise = measure::scaled_edge(tailed(), 30e-12, Edge::rise, levels);
    auto fall = measure::scaled_edge(tailed(), 30e-12, Edge::fall, levels);
    ASSERT_EQ(rise.size(), fall.size());
    for (std::size_t i = 0; i < rise.size(); ++i) {
        EXPECT_DOUBLE_EQ(fall[i].first, rise[i].first);
        EXPECT_DOUBLE_EQ(fall[i].second, 1 - rise[i].second);
    }
}

TEST(Shape, EndSegmentsKeepTheEndSlopes) {
    auto points = tailed().closed();
    ASSERT_EQ(points.size(), 15u);
    EXPECT_DOUBLE_EQ(points.front().second, 0);
    EXPECT_DOUBLE_EQ(points.back().second, 1);

    // First interval 0.03 over 0.3, so share 0 lies 0.2 before -1.3
    EXPECT_NEAR(points.front().first, -1.5, 1e-12);
    // Last interval 0.03 over 0.4, so share 1 lies 0.02 / 0.075 after 1.5
    EXPECT_NEAR(points.back().first, 1.5 + 0.02 / 0.075, 1e-12);
}

TEST(Shape, InterpolatesBetweenPointsAndOnTheEnds) {
    auto shape = tailed();
    std::cout << "between the 0.3 and 0.4 points, and back" << std::endl;
    EXPECT_NEAR(shape.share_at(-0.265), 0.35, 1e-12);
    EXPECT_NEAR(shape.time_at(0.35), -0.265, 1e-12);
    std::cout << "in the last interval, on the end segment" << std::endl;
    EXPECT_NEAR(shape.share_at(1.5 + 0.01 / 0.075), 0.99, 1e-12);
    EXPECT_NEAR(shape.time_at(0.99), 1.5 + 0.01 / 0.075, 1e-12);
    std::cout << "before and after the edge" << std::endl;
    EXPECT_DOUBLE_EQ(shape.share_at(-10), 0);
    EXPECT_DOUBLE_EQ(shape.share_at(10), 1);
    EXPECT_THROW(shape.time_at(1.2), measure::MeasureError);
}

TEST(Shape, RefusesPointsThatDoNotRise) {
    auto shape = tailed();
    shape.shares[4] = shape.shares[3];
    EXPECT_THROW(shape.check(), measure::MeasureError);
    shape = tailed();
    shape.times[6] = shape.times[5] - 0.01;
    EXPECT_THROW(shape.check(), measure::MeasureError);
    shape = tailed();
    shape.shares.back() = 1.0;
    EXPECT_THROW(shape.check(), measure::MeasureError);
    shape = tailed();
    shape.times.pop_back();
    EXPECT_THROW(shape.check(), measure::MeasureError);
    shape = tailed();
    shape.times[2] = std::nan("");
    EXPECT_THROW(shape.check(), measure::MeasureError);
    EXPECT_THROW(measure::scaled_edge(tailed(), 0, Edge::rise, kit_levels()), measure::MeasureError);
}

TEST(Shape, MeasuresBothEdgesOfASampledWaveform) {
    // Sample the edge, rising then falling, at a fine step and read it back
    auto levels = kit_levels();
    auto rise = measure::scaled_edge(tailed(), 40e-12, Edge::rise, levels);
    auto fall = measure::scaled_edge(tailed(), 40e-12, Edge::fall, levels);
    std::vector<double> time, value;
    sample(rise, 0, levels.vdd, 0.05e-12, time, value);
    sample(fall, 1e-9, levels.vdd, 0.05e-12, time, value);
    auto shares = tailed().shares;
    auto up = measure::measure_shape(time, value, Edge::rise, levels, shares, 0);
    auto down = measure::measure_shape(time, value, Edge::fall, levels, shares, 0.9e-9);
    auto mean = measure::mean_shape(up, down);
    for (std::size_t i = 0; i < shares.size(); ++i) {
        EXPECT_NEAR(up.times[i], tailed().times[i] / 1.05, 2e-3) << shares[i];
        EXPECT_NEAR(down.times[i], up.times[i], 1e-3) << shares[i];
        EXPECT_NEAR(mean.times[i], up.times[i], 1e-3) << shares[i];
    }

    std::cout << "an edge that never reaches 98%" << std::endl;
    for (auto& v : value) v = std::fmin(v, 0.97 * levels.vdd);
    EXPECT_THROW(measure::measure_shape(time, value, Edge::rise, levels, shares, 0), measure::MeasureError);
    std::cout << "shapes on other shares" << std::endl;
    Shape other{{0.1, 0.5, 0.9}, {-1, 0, 1}};
    EXPECT_THROW(measure::mean_shape(up, other), measure::MeasureError);
}

TEST(Shape, StaleAtJustPastHalfAPercent) {
    // Shift every time so that the share moves by the wanted amount in the steepest intervals,
    // 0.1 per 0.15 between 0.5 and 0.7
    auto configured = tailed();
    for (double move : {0.0049, 0.0051, -0.0049, -0.0051}) {
        auto measured = configured;
        for (auto& time : measured.times) time -= move * 0.15 / 0.1;
        auto worst = measure::largest_move(configured, measured);
        bool stale = bench::shape_is_stale(worst);
        std::cout << "move " << move << ": largest " << worst.share << " at share " << worst.at_share
                  << (stale ? ", stale" : ", held") << std::endl;
        EXPECT_EQ(stale, std::fabs(move) > 0.005);
    }

    std::cout << "the larger of two moves, in both orders" << std::endl;
    auto measured = configured;
    measured.times[3] -= 0.002;
    measured.times[9] += 0.004;
    auto worst = measure::largest_move(configured, measured);
    EXPECT_DOUBLE_EQ(worst.at_share, 0.8);
    EXPECT_LT(worst.share, 0);
    measured = configured;
    measured.times[3] -= 0.004;
    measured.times[9] += 0.002;
    worst = measure::largest_move(configured, measured);
    EXPECT_DOUBLE_EQ(worst.at_share, 0.2);
    EXPECT_GT(worst.share, 0);
    EXPECT_THROW(bench::shape_is_stale({std::nan(""), 0.5}), std::runtime_error);
}

TEST(Shape, ConfigurationRefusesAGarbledOrMissingShape) {
    Scratch scratch("config_driver");
    const auto path = fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml";
    const auto text = read_text(path);
    auto config = bench::read_config(path);
    EXPECT_EQ(config.driver.shape.shares.size(), config.driver.shape.times.size());
    EXPECT_NO_THROW(config.corner(config.driver.corner));

    auto line = [&](const std::string& key) {
        auto start = text.find("\n" + key + " = ", text.find("[driver]"));
        auto end = text.find('\n', start + 1);
        return std::make_pair(start + 1, end);
    };
    struct Case {
        const char* what;
        std::string key, replacement;
    };
    for (const Case& c : {Case{"shares that do not rise", "shares",
                               "shares = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98, 0.95]"},
                          Case{"a garbled time", "times", "times = [\"fast\"]"},
                          Case{"no times", "times", ""},
                          Case{"a corner that is not configured", "corner", "corner = \"nokit_corner\""}}) {
        std::cout << c.what << std::endl;
        auto [start, end] = line(c.key);
        auto edited = text.substr(0, start) + c.replacement + text.substr(end);
        EXPECT_THROW(bench::read_config(write_config(scratch, "driver.toml", edited)), bench::ConfigError) << c.what;
    }

    std::cout << "no [driver] section" << std::endl;
    auto start = text.find("[driver]");
    auto end = text.find("\n[", start + 1);
    EXPECT_THROW(bench::read_config(write_config(scratch, "none.toml", text.substr(0, start) + text.substr(end + 1))),
                 bench::ConfigError);
}

TEST(Shape, SignoffTakesTheConfiguredPoints) {
    // Read the waveform that signoff's own runs use and compare it with the closed configured points
    auto config = bench::read_config(fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml");
    auto closed = config.driver.shape.closed();
    auto table = toml::parse_file((fs::path(OPCORNER_SOURCE_DIR) / "signoff" / "opcorner.toml").string());
    auto* waveform = table["models"]["waveform"].as_array();
    ASSERT_NE(waveform, nullptr) << "signoff/opcorner.toml has no [models] waveform";
    ASSERT_EQ(waveform->size(), closed.size());
    for (std::size_t i = 0; i < closed.size(); ++i) {
        auto* point = waveform->get(i)->as_array();
        ASSERT_NE(point, nullptr);
        ASSERT_EQ(point->size(), 2u);
        double time = point->get(0)->value<double>().value(), share = point->get(1)->value<double>().value();
        std::cout << "point " << i << ": " << time << ", " << share << std::endl;
        EXPECT_NEAR(time, closed[i].first - closed.front().first, 1e-4 * std::fmax(1, std::fabs(time)));
        EXPECT_NEAR(share, closed[i].second, 1e-9);
    }
}

TEST(Shape, ReferenceResultMissingOrGarbledFails) {
    Scratch scratch("reference_shape");
    const auto result = "run/tt_025C_1v80/sky130_fd_sc_hd__inv_2/reference/result.json";
    std::cout << "no reference job yet" << std::endl;
    scratch.write("run/tt_025C_1v80/sky130_fd_sc_hd__inv_2/pins/cell.json", "{}\n");
    EXPECT_THROW(bench::read_reference_shape(scratch.path, "tt_025C_1v80"), std::runtime_error);

    std::cout << "a result without a shape, and one with times that do not rise" << std::endl;
    scratch.write(result, "{\"s_ref_ps\": 84}\n");
    EXPECT_THROW(bench::read_reference_shape(scratch.path, "tt_025C_1v80"), std::runtime_error);
    scratch.write(result, "{\"shape\": {\"shares\": [0.2, 0.5, 0.8], \"times\": [-0.5, 0.1, 0]}}\n");
    EXPECT_THROW(bench::read_reference_shape(scratch.path, "tt_025C_1v80"), std::runtime_error);
    scratch.write(result, "{\"shape\": {\"shares\": [0.2, 0.5, 0.8], \"times\": [-0.5, 0, ");
    EXPECT_THROW(bench::read_reference_shape(scratch.path, "tt_025C_1v80"), std::runtime_error);

    std::cout << "a whole result" << std::endl;
    scratch.write(result, "{\"shape\": {\"shares\": [0.2, 0.5, 0.8], \"times\": [-0.5, 0, 0.5]}}\n");
    EXPECT_EQ(bench::read_reference_shape(scratch.path, "tt_025C_1v80").times.size(), 3u);
}
