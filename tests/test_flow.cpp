// Job results and the cache-only worker
#include "bench/bench.h"
#include "bench/config.h"
#include "kit/kit.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <sstream>

using namespace opcorner;

namespace {

// Worker of the repository's configuration at a corner, writing below build
bench::Worker repository_worker(const std::string& corner, const fs::path& build) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    auto config = bench::read_config(fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml");
    auto kit = kit::open_kit(root, config.variant, config.library);
    return bench::Worker(config, kit, corner, build);
}

bench::PinFacts nand2_facts() {
    bench::PinFacts facts;
    facts.cell = "sky130_fd_sc_hd__nand2_1";
    facts.inputs = {"A", "B"};
    facts.output = "Y";
    facts.function = "!A | !B";
    facts.table = {{"A", "B"}, {1, 1, 1, 0}};
    facts.cin_cell_ff = 2.3;
    facts.area_um2 = 3.75;
    facts.netlist = "sky130_fd_sc_hd.spice";
    return facts;
}

}  // namespace

TEST(Flow, ReferenceConvergence) {
    // The last step may be 1% of s_ref or 0.2 ps, whichever is larger
    std::cout << "percent part at 72 ps: 0.72 ps" << std::endl;
    EXPECT_TRUE(bench::reference_converged(72, 0.719));
    EXPECT_FALSE(bench::reference_converged(72, 0.721));
    EXPECT_TRUE(bench::reference_converged(72, -0.719));
    EXPECT_FALSE(bench::reference_converged(72, -0.721));

    std::cout << "floor at 10 ps: 0.2 ps" << std::endl;
    EXPECT_TRUE(bench::reference_converged(10, 0.199));
    EXPECT_FALSE(bench::reference_converged(10, 0.201));

    std::cout << "garbled values" << std::endl;
    EXPECT_THROW(bench::reference_converged(0, 0.1), std::runtime_error);
    EXPECT_THROW(bench::reference_converged(std::nan(""), 0.1), std::runtime_error);
    EXPECT_THROW(bench::reference_converged(72, INFINITY), std::runtime_error);
}

TEST(Flow, PinFactsRoundTrip) {
    Scratch scratch("pinfacts");
    auto path = scratch.path / "pins" / "cell.json";
    std::cout << "write and read the facts of a two-input NAND" << std::endl;
    bench::write_pin_facts(path, nand2_facts());
    auto facts = bench::read_pin_facts(path);
    EXPECT_EQ(facts.cell, "sky130_fd_sc_hd__nand2_1");
    EXPECT_EQ(facts.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(facts.table.rows, (std::vector<int>{1, 1, 1, 0}));
    EXPECT_DOUBLE_EQ(facts.cin_cell_ff, 2.3);
    EXPECT_NE(read_text(path).find("\"side_states\""), std::string::npos);
}

TEST(Flow, PinFactsMissingOrGarbledThrow) {
    Scratch scratch("pinfacts");
    std::cout << "missing file names the pins job" << std::endl;
    try {
        bench::read_pin_facts(scratch.path / "absent.json");
        ADD_FAILURE() << "no error for a missing file";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("pins job"), std::string::npos) << error.what();
    }

    auto good = read_text([&] {
        auto path = scratch.path / "good.json";
        bench::write_pin_facts(path, nand2_facts());
        return path;
    }());
    auto garbled = [&](const std::string& from, const std::string& to) {
        auto text = good;
        auto at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("text not found: " + from);
        return scratch.write("garbled.json", text.replace(at, from.size(), to));
    };
    std::cout << "truncated JSON" << std::endl;
    EXPECT_THROW(bench::read_pin_facts(scratch.write("garbled.json", good.substr(0, good.size() / 2))),
                 std::runtime_error);
    std::cout << "truth table of the wrong length" << std::endl;
    EXPECT_THROW(bench::read_pin_facts(garbled("\"truth_rows\": [\n    1,", "\"truth_rows\": [")), std::runtime_error);
    std::cout << "zero input capacitance" << std::endl;
    EXPECT_THROW(bench::read_pin_facts(garbled("\"cin_cell_ff\": 2.3", "\"cin_cell_ff\": 0")), std::runtime_error);
    std::cout << "missing function" << std::endl;
    EXPECT_THROW(bench::read_pin_facts(garbled("\"function\"", "\"functions\"")), std::runtime_error);
}

// Runs in its own process, like every test that touches the ngspice session
TEST(Flow, CacheOnlyWorkerStopsBeforeLoading) {
    Scratch scratch("cacheonly");

    std::cout << "a cache-only worker with an empty cache" << std::endl;
    auto worker = repository_worker("tt_025C_1v80", scratch.path);
    worker.cache_only = true;
    auto pulse = worker.pulse(72, 2500);
    EXPECT_THROW(worker.point("* never loaded\n.end\n", {}, pulse, {}), bench::CacheMiss);
    EXPECT_THROW(worker.operating_point("* never loaded\n.end\n", {}, {"y"}), bench::CacheMiss);
    EXPECT_EQ(worker.simulated, 0);
    EXPECT_DOUBLE_EQ(worker.load_seconds, 0);

    std::cout << "its stats say that nothing was simulated" << std::endl;
    worker.write_stats(scratch.path / "stats.json");
    auto stats = read_text(scratch.path / "stats.json");
    EXPECT_NE(stats.find("\"transients\": 0"), std::string::npos) << stats;
    EXPECT_NE(stats.find("\"model_load_s\": 0"), std::string::npos) << stats;
}

TEST(Flow, SweepSettleScalesWithReferenceSlew) {
    Scratch scratch("settle");
    auto worker = repository_worker("tt_025C_1v40", scratch.path);
    const auto& config = worker.config();

    std::cout << "no reference slew yet: the sweep settle cannot be set" << std::endl;
    EXPECT_THROW(worker.pulse(50), std::runtime_error);

    // The edges lie one ramp, the settle time and a second ramp apart
    std::cout << "s_ref 110 ps: the sweep settles " << config.settle_s_ref << " s_ref" << std::endl;
    scratch.write("run/tt_025C_1v40/sky130_fd_sc_hd__inv_2/reference/result.json", "{\"s_ref_ps\": 110}\n");
    auto pulse = worker.pulse(50);
    EXPECT_NEAR(pulse.fall_start - pulse.rise_start - 2 * pulse.rise_ramp, config.settle_s_ref * 110e-12, 1e-18);

    std::cout << "an explicit settle time wins" << std::endl;
    auto held = worker.pulse(50, 1000);
    EXPECT_NEAR(held.fall_start - held.rise_start - 2 * held.rise_ramp, 1000e-12, 1e-18);
}

TEST(Flow, PulseTakesTheDriverWaveform) {
    Scratch scratch("driver_pulse");
    auto worker = repository_worker("tt_025C_1v40", scratch.path);
    const auto& config = worker.config();
    const double vdd = 1.4;

    // Read the source's points back from the alter line
    auto points = [](const std::string& line) {
        auto open = line.find("= [") + 2, close = line.rfind(']');
        std::istringstream numbers(line.substr(open + 1, close - open - 1));
        std::vector<std::pair<double, double>> out;
        for (double time, volts; numbers >> time >> volts;) out.emplace_back(time, volts);
        return out;
    };
    auto crossing = [](const std::vector<std::pair<double, double>>& wave, double level, bool rising, double after) {
        for (std::size_t i = 1; i < wave.size(); ++i) {
            auto [t0, v0] = wave[i - 1];
            auto [t1, v1] = wave[i];
            if (t1 < after || v0 == v1) continue;
            if (rising ? (v0 <= level && v1 >= level) : (v0 >= level && v1 <= level))
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
        }
        throw std::runtime_error("no crossing");
    };

    for (double slew_ps : {10.0, 126.8, 900.0}) {
        auto pulse = worker.pulse(slew_ps, 1000);
        auto line = worker.pulse_alter("vin", pulse);
        std::cout << "transition " << slew_ps << " ps: " << line.substr(0, 60) << "..." << std::endl;
        ASSERT_EQ(line.rfind("alter @vin[pwl] = [ 0 0 ", 0), 0u) << line;
        auto wave = points(line);
        ASSERT_EQ(wave.size(), 1 + 2 * (config.driver.shape.shares.size() + 2));
        EXPECT_NEAR(wave[1].first, pulse.rise_start, 1e-20);
        EXPECT_NEAR(wave.back().second, 0, 1e-12);

        // Slew thresholds one transition apart on both edges, falling mirrored
        double rise = crossing(wave, 0.8 * vdd, true, 0) - crossing(wave, 0.2 * vdd, true, 0);
        double fall = crossing(wave, 0.2 * vdd, false, pulse.fall_start) - crossing(wave, 0.8 * vdd, false, pulse.fall_start);
        EXPECT_NEAR(rise, slew_ps * 1e-12, 1e-8 * slew_ps * 1e-12);
        EXPECT_NEAR(fall, slew_ps * 1e-12, 1e-8 * slew_ps * 1e-12);
        EXPECT_NEAR(pulse.fall_start + pulse.fall_ramp, wave.back().first, 1e-8 * pulse.fall_ramp);
    }

    std::cout << "a straight pulse keeps the ramp" << std::endl;
    auto straight = worker.pulse(50, 1000, true);
    EXPECT_EQ(worker.pulse_alter("vin", straight).rfind("alter @vin[pulse] = [ 0 1.4 ", 0), 0u);
    EXPECT_NEAR(straight.rise_ramp, 50e-12 / 0.6, 1e-20);
}
