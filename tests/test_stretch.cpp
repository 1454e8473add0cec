// Forced stretches of the benches
#include "bench/bench.h"
#include "bench/config.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace opcorner;
using bench::Probe;
using measure::Edge;

namespace {

constexpr double ps = 1e-12;

// A pulse that rises at 50 ps and falls at 3 ns, at a 50 ps maximum step
bench::Pulse test_pulse() {
    bench::Pulse pulse;
    pulse.rise_start = 50 * ps;
    pulse.fall_start = 3000 * ps;
    pulse.stop = 6000 * ps;
    pulse.max_step = 50 * ps;
    return pulse;
}

measure::Levels test_levels() {
    measure::Levels levels;
    levels.vdd = 1.4;
    levels.input_rise = 0.5;
    levels.input_fall = 0.45;
    levels.output_rise = 0.55;
    levels.output_fall = 0.5;
    levels.slew_upper_rise = 0.8;
    levels.slew_lower_fall = 0.2;
    return levels;
}

// Delay and slew of an inverting copy for both input edges, and a shape probe on the rising one
std::vector<Probe> test_probes() {
    return {{"delay_y1_rise", "delay", "in_a", "y1", Edge::rise, Edge::fall, 50 * ps, 0},
            {"slew_y1_rise", "slew", "in_a", "y1", Edge::rise, Edge::fall, 50 * ps, 0},
            {"delay_y1_fall", "delay", "in_a", "y1", Edge::fall, Edge::rise, 3000 * ps, 0},
            {"slew_y1_fall", "slew", "in_a", "y1", Edge::fall, Edge::rise, 3000 * ps, 0},
            {"charge_fall", "charge", "", "vin_a#branch", Edge::fall, Edge::fall, 3000 * ps, 5900 * ps},
            {"shape_y7", "shape", "", "y7", Edge::rise, Edge::rise, 50 * ps, 0}};
}

}  // namespace

TEST(Stretch, OnePerInputEdgeUntilTheNext) {
    auto stretches = bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {0.02, 0.5, 0.98}, 10 * ps);
    ASSERT_EQ(stretches.size(), 2u);
    const auto& rise = stretches[0];
    const auto& fall = stretches[1];
    std::cout << "rising input: " << rise.start / ps << " to " << rise.deadline / ps << " ps, " << rise.watches.size()
              << " watches; falling input: " << fall.start / ps << " to " << fall.deadline / ps << " ps, "
              << fall.watches.size() << " watches" << std::endl;
    EXPECT_DOUBLE_EQ(rise.start, 50 * ps);
    EXPECT_DOUBLE_EQ(rise.deadline, 3000 * ps);
    EXPECT_DOUBLE_EQ(fall.start, 3000 * ps);
    EXPECT_DOUBLE_EQ(fall.deadline, 6000 * ps);
    EXPECT_DOUBLE_EQ(rise.spacing, 10 * ps);

    // Each level lies the margin past its threshold, toward the edge's final rail
    auto expect_watch = [](const spice::Watch& watch, const std::string& node, double share, bool rising) {
        std::cout << "  " << node << (rising ? " rising" : " falling") << " past " << watch.level << " V" << std::endl;
        EXPECT_EQ(watch.node, node);
        EXPECT_NEAR(watch.level, share * 1.4, 1e-12);
        EXPECT_EQ(watch.rising, rising);
    };
    ASSERT_EQ(rise.watches.size(), 4u);
    expect_watch(rise.watches[0], "in_a", 0.55, true);
    expect_watch(rise.watches[1], "y1", 0.45, false);
    expect_watch(rise.watches[2], "y1", 0.15, false);
    expect_watch(rise.watches[3], "y7", 0.99, true);
    ASSERT_EQ(fall.watches.size(), 3u);
    expect_watch(fall.watches[0], "in_a", 0.40, false);
    expect_watch(fall.watches[1], "y1", 0.60, true);
    expect_watch(fall.watches[2], "y1", 0.85, true);
}

TEST(Stretch, NoneAtOrAboveTheMaximumStep) {
    std::cout << "spacing equal to the 50 ps maximum step" << std::endl;
    EXPECT_TRUE(bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {0.98}, 50 * ps).empty());
    std::cout << "spacing just below it" << std::endl;
    EXPECT_EQ(bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {0.98}, 49.9 * ps).size(), 2u);
    std::cout << "spacing of zero and below" << std::endl;
    EXPECT_THROW(bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {0.98}, 0), std::runtime_error);
    EXPECT_THROW(bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {0.98}, -1 * ps), std::runtime_error);
    std::cout << "shape probe without shares" << std::endl;
    EXPECT_THROW(bench::edge_stretches(test_probes(), test_pulse(), test_levels(), {}, 10 * ps), std::runtime_error);
}

TEST(Stretch, SpacingInTheConfiguration) {
    Scratch scratch("stretch_config");
    const auto source = fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml";
    std::ifstream in(source);
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto config = bench::read_config(source);
    std::cout << "configured spacing " << config.edge_spacing_ps << " ps at a maximum step of " << config.max_step_ps
              << " ps" << std::endl;
    EXPECT_GT(config.edge_spacing_ps, 0);
    EXPECT_LE(config.edge_spacing_ps, config.max_step_ps);

    // Write a copy beside the project's decks with the spacing line replaced
    auto with_spacing = [&](const std::string& line) {
        auto start = text.find("\nedge_spacing_ps");
        EXPECT_NE(start, std::string::npos);
        auto end = text.find('\n', start + 1);
        fs::create_directories(scratch.path / "config");
        auto path = scratch.path / "config" / "opcorner.toml";
        std::ofstream(path) << text.substr(0, start + 1) + line + text.substr(end);
        for (const char* folder : {"paths", "decks"})
            if (!fs::exists(scratch.path / folder))
                fs::create_directory_symlink(fs::path(OPCORNER_SOURCE_DIR) / folder, scratch.path / folder);
        return path;
    };
    const std::string max_step = std::to_string(config.max_step_ps);
    for (const auto& [what, line] : std::vector<std::pair<std::string, std::string>>{
             {"missing", ""},
             {"text", "edge_spacing_ps = \"12\""},
             {"zero", "edge_spacing_ps = 0"},
             {"negative", "edge_spacing_ps = -3"},
             {"above the maximum step", "edge_spacing_ps = " + max_step + "1"}}) {
        std::cout << "spacing " << what << std::endl;
        EXPECT_THROW(bench::read_config(with_spacing(line)), bench::ConfigError) << what;
    }
    std::cout << "spacing equal to the maximum step" << std::endl;
    EXPECT_NO_THROW(bench::read_config(with_spacing("edge_spacing_ps = " + max_step)));
}

TEST(Stretch, ChainsOfOneTransientKeepTheirOwnDeadlines) {
    // Two chains rise together at 50 ps and fall at 3000 and 3500 ps
    std::vector<Probe> probes{{"a_rise", "delay", "a0", "a8", Edge::rise, Edge::fall, 50 * ps, 0},
                              {"b_rise", "delay", "b0", "b8", Edge::rise, Edge::fall, 50 * ps, 0},
                              {"a_fall", "delay", "a0", "a8", Edge::fall, Edge::rise, 3000 * ps, 0},
                              {"b_fall", "delay", "b0", "b8", Edge::fall, Edge::rise, 3500 * ps, 0}};
    auto stretches = bench::edge_stretches(probes, test_pulse(), test_levels(), {0.98}, 10 * ps);
    ASSERT_EQ(stretches.size(), 3u);
    for (const auto& stretch : stretches)
        std::cout << "stretch from " << stretch.start / ps << " ps until " << stretch.deadline / ps << " ps, "
                  << stretch.watches.size() << " watches" << std::endl;
    EXPECT_DOUBLE_EQ(stretches[0].deadline, 3000 * ps);
    EXPECT_EQ(stretches[0].watches.size(), 4u);
    std::cout << "chain a's falling edge is not cut short by chain b's" << std::endl;
    EXPECT_DOUBLE_EQ(stretches[1].start, 3000 * ps);
    EXPECT_DOUBLE_EQ(stretches[1].deadline, 6000 * ps);
    EXPECT_DOUBLE_EQ(stretches[2].deadline, 6000 * ps);
}
