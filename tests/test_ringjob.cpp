// Ring job and ring gate tests
#include "bench/ring.h"
#include "flow/le.h"
#include "flow/ring.h"
#include "flow/rings.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;
using namespace opcorner;

namespace {

// Rising crossings every period ps from 100 ps, with one cycle stretched by share
std::vector<double> crossings(int count, double period, int stretched = 0, double share = 0) {
    std::vector<double> out;
    double at = 100e-12;
    for (int k = 1; k <= count; ++k) {
        out.push_back(at);
        at += period * 1e-12 * (k == stretched ? 1 + share : 1);
    }
    return out;
}

}  // namespace

TEST(RingJob, MeanOfCyclesTenToTwenty) {
    std::cout << "21 crossings 500 ps apart, the first cycles slower as a ring starts" << std::endl;
    auto times = crossings(21, 500);
    for (int k = 1; k < 4; ++k) times[k] += (4 - k) * 30e-12;
    for (std::size_t k = 4; k < times.size(); ++k) times[k] += 90e-12;
    auto cycles = bench::ring_cycles(times);
    std::cout << "  period " << cycles.period_s * 1e12 << " ps over " << cycles.cycles_s.size() << " cycles" << std::endl;
    EXPECT_NEAR(cycles.period_s, 500e-12, 1e-18);
    EXPECT_EQ(cycles.cycles_s.size(), 11u);
    EXPECT_NEAR(cycles.spread, 0, 1e-9);
    EXPECT_TRUE(bench::ring_settled(cycles));

    std::cout << "cycle 15 longer by 1%: the mean takes it and the spread shows it" << std::endl;
    cycles = bench::ring_cycles(crossings(25, 500, 15, 0.01));
    EXPECT_NEAR(cycles.period_s, 500e-12 * (1 + 0.01 / 11), 1e-18);
    EXPECT_NEAR(cycles.spread, 0.01 / (1 + 0.01 / 11), 1e-9);

    std::cout << "a cycle before 10 or after 20 is not counted" << std::endl;
    EXPECT_NEAR(bench::ring_cycles(crossings(25, 500, 9, 0.2)).period_s, 500e-12, 1e-18);
    EXPECT_NEAR(bench::ring_cycles(crossings(25, 500, 21, 0.2)).period_s, 500e-12, 1e-18);
}

TEST(RingJob, SettledJustInsideAndJustPast) {
    for (double share : {0.00099, 0.00101}) {
        auto cycles = bench::ring_cycles(crossings(21, 500, 12, share));
        std::cout << "cycle 12 longer by " << 100 * share << "%: spread " << 100 * cycles.spread << "%" << std::endl;
        EXPECT_EQ(bench::ring_settled(cycles), cycles.spread <= bench::kSettledShare);
    }
    EXPECT_TRUE(bench::ring_settled(bench::ring_cycles(crossings(21, 500, 12, 0.00099))));
    EXPECT_FALSE(bench::ring_settled(bench::ring_cycles(crossings(21, 500, 12, 0.00102))));

    std::cout << "a shorter cycle counts as much as a longer one" << std::endl;
    EXPECT_FALSE(bench::ring_settled(bench::ring_cycles(crossings(21, 500, 12, -0.00102))));
}

TEST(RingJob, TooFewOrGarbledCrossingsFail) {
    std::cout << "21 crossings make cycle 20, 20 do not" << std::endl;
    EXPECT_NO_THROW(bench::ring_cycles(crossings(21, 500)));
    EXPECT_THROW(bench::ring_cycles(crossings(20, 500)), std::runtime_error);
    EXPECT_THROW(bench::ring_cycles({}), std::runtime_error);

    std::cout << "crossings out of order or repeated" << std::endl;
    auto times = crossings(21, 500);
    std::swap(times[5], times[6]);
    EXPECT_THROW(bench::ring_cycles(times), std::runtime_error);
    times = crossings(21, 500);
    times[7] = times[6];
    EXPECT_THROW(bench::ring_cycles(times), std::runtime_error);
}

// Ring gate

namespace {

const fs::path source_dir = OPCORNER_SOURCE_DIR;

// A build with the path tests' inv_2 model file and rings.json of the given rings
flow::Paths ring_build(const Scratch& scratch, const nlohmann::json& rings) {
    fs::create_directories(scratch.path / "build" / "model");
    fs::copy_file(source_dir / "tests" / "cases" / "path" / "model" / "tt_025C_1v80.json",
                  scratch.path / "build" / "model" / "tt_025C_1v80.json");
    scratch.write("build/run/tt_025C_1v80/ring/rings.json",
                  nlohmann::json{{"corner", "tt_025C_1v80"}, {"stages", 11}, {"rings", rings}}.dump(1));
    return {source_dir, scratch.path / "build"};
}

double predicted_inv2() {
    auto json = flow::read_json(source_dir / "tests" / "cases" / "path" / "model" / "tt_025C_1v80.json");
    return flow::ring_period(flow::read_le_model(json.at("le")), "sky130_fd_sc_hd__inv_2", "A", 11).period_ps;
}

}  // namespace

TEST(RingGate, TenPercentInBothDirections) {
    const double model_ps = predicted_inv2();
    std::cout << "the test model predicts " << model_ps << " ps for 11 stages of inv_2" << std::endl;
    for (double share : {0.101, -0.101, 0.099, -0.099}) {
        Scratch scratch("ring_gate");
        const auto paths = ring_build(scratch, {{"sky130_fd_sc_hd__inv_2", {{"pin", "A"}, {"period_ps", model_ps / (1 + share)}}}});
        std::ostringstream out, error;
        const bool passed = flow::rings_command(out, error, {"tt_025C_1v80"}, paths);
        std::cout << "  model " << (share > 0 ? "above" : "below") << " the ring by " << std::fabs(100 * share) << "%: "
                  << (passed ? "passes" : "fails") << std::endl;
        EXPECT_EQ(passed, std::fabs(share) < 0.1) << out.str() << error.str();
        EXPECT_TRUE(fs::is_regular_file(paths.build / "rings" / "tt_025C_1v80.json"));
    }
}

TEST(RingGate, WorstRingInBothOrders) {
    flow::RingRow small{"a", "A", 11, 100, 103, 0.03, true, ""};
    flow::RingRow large{"b", "A", 11, 100, 94, -0.06, true, ""};
    flow::RingRow failed{"c", "A", 11, 100, 0, 0, false, "model left out"};
    std::cout << "the larger magnitude wins in either order, and a ring that was not predicted is passed over" << std::endl;
    EXPECT_EQ(flow::worst_ring({small, large}), 1u);
    EXPECT_EQ(flow::worst_ring({large, small}), 0u);
    EXPECT_EQ(flow::worst_ring({failed, small}), 1u);
    EXPECT_THROW(flow::worst_ring({failed}), std::runtime_error);
    EXPECT_THROW(flow::worst_ring({}), std::runtime_error);
}

TEST(RingGate, MissingOrUnpredictableRingFails) {
    std::cout << "no rings.json" << std::endl;
    {
        Scratch scratch("ring_gate_missing");
        const auto paths = ring_build(scratch, nlohmann::json::object());
        fs::remove(paths.build / "run" / "tt_025C_1v80" / "ring" / "rings.json");
        std::ostringstream out, error;
        EXPECT_FALSE(flow::rings_command(out, error, {"tt_025C_1v80"}, paths));
        std::cout << "  " << error.str();
    }
    std::cout << "rings.json with no ring, and with a ring without its period" << std::endl;
    for (const auto& rings : {nlohmann::json::object(), nlohmann::json{{"sky130_fd_sc_hd__inv_2", {{"pin", "A"}}}}}) {
        Scratch scratch("ring_gate_garbled");
        const auto paths = ring_build(scratch, rings);
        std::ostringstream out, error;
        EXPECT_FALSE(flow::rings_command(out, error, {"tt_025C_1v80"}, paths));
        std::cout << "  " << error.str();
    }
    std::cout << "a ring of a cell that the model file lacks" << std::endl;
    {
        Scratch scratch("ring_gate_absent");
        const auto paths = ring_build(scratch, {{"sky130_fd_sc_hd__inv_2", {{"pin", "A"}, {"period_ps", predicted_inv2()}}},
                                                {"sky130_fd_sc_hd__nand3_1", {{"pin", "A"}, {"period_ps", 900.0}}}});
        std::ostringstream out, error;
        EXPECT_FALSE(flow::rings_command(out, error, {"tt_025C_1v80"}, paths));
        std::cout << out.str();
    }
}
