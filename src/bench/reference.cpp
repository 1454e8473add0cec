// Reference slew job
#include <cmath>
#include <fstream>
#include <iostream>

#include "bench/bench.h"
#include "measure/shape.h"
#include "spice/deck.h"

namespace opcorner::bench {

using measure::Edge;

double run_reference(Worker& worker) {
    const auto& config = worker.config();
    auto driver = worker.cell(config.reference_driver);
    if (driver.inputs().size() != 1 || driver.outputs().size() != 1)
        throw std::runtime_error(driver.name + " is not an inverter and cannot set the reference slew");
    const auto in = driver.inputs().at(0);
    const auto out = driver.outputs().at(0);

    // Render the fanout-of-four bench
    std::string bench = instance("xdut", driver, {{in, "in"}, {out, "out"}}) + "\n";
    for (int k = 1; k <= 4; ++k)
        bench += instance("xload" + std::to_string(k), driver, {{in, "out"}, {out, "open" + std::to_string(k)}}) + "\n";

    // Render the chain of six with one more copy on its end
    std::string chain;
    for (int stage = 1; stage <= kChainStages + 1; ++stage)
        chain += instance("xchain" + std::to_string(stage), driver,
                          {{in, "chain" + std::to_string(stage - 1)}, {out, "chain" + std::to_string(stage)}}) +
                 "\n";
    const std::string shape_node = "chain" + std::to_string(kShapeStage);

    auto values = worker.deck_values({driver.name});
    values["driver"] = driver.name;
    values["bench"] = bench;
    values["chain"] = chain;
    values["shape_node"] = shape_node;
    auto deck = spice::render_file(worker.project() / "decks" / "reference.sp", values);

    // Scale the start by 1.80 V over the supply, because a lower supply slows every edge and
    // a start of 20 ps at 1.40 V lies too far out for a fixed count of iterations
    const double start_ps = config.reference_start_ps * kNominalSupply / worker.corner().vdd;
    std::vector<double> sequence{start_ps};
    for (int i = 0; i < config.reference_iterations; ++i) {
        auto pulse = worker.pulse(sequence.back(), config.settle_ps);
        std::vector<Probe> probes{
            {"rise", "slew", "in", "out", Edge::fall, Edge::rise, pulse.fall_start, 0},
            {"fall", "slew", "in", "out", Edge::rise, Edge::fall, pulse.rise_start, 0},
        };
        auto figures =
            worker.point(deck, {worker.pulse_alter("vin", pulse), worker.level_alter("vchain", 0)}, pulse, probes);
        sequence.push_back(0.5 * (figures.at("rise") + figures.at("fall")));
        std::cout << "reference iteration " << i + 1 << ": input " << pulse.slew_ps << " ps, output "
                  << sequence.back() << " ps" << std::endl;
    }

    // Require the last step to be small against the grid
    double last = sequence.back(), residual = last - sequence[sequence.size() - 2];
    std::cout << "reference " << worker.corner().name << ": s_ref " << last << " ps after "
              << config.reference_iterations << " iterations from " << start_ps << " ps, residual " << residual
              << " ps" << std::endl;
    if (!reference_converged(last, residual))
        throw std::runtime_error("reference slew did not converge: last step " + std::to_string(residual) +
                                 " ps at " + std::to_string(last) + " ps");

    // Measure the driver waveform on the chain's fourth stage, driven by a straight edge at s_ref
    auto pulse = worker.pulse(last, config.settle_ps, true);
    std::vector<Probe> probes{
        {"rise", "shape", "", shape_node, Edge::rise, Edge::rise, pulse.rise_start, 0},
        {"fall", "shape", "", shape_node, Edge::fall, Edge::fall, pulse.fall_start, 0},
    };
    auto figures =
        worker.point(deck, {worker.level_alter("vin", 0), worker.pulse_alter("vchain", pulse)}, pulse, probes);
    const auto& configured = config.driver.shape;
    measure::Shape rise{configured.shares, {}}, fall{configured.shares, {}};
    for (std::size_t i = 0; i < configured.shares.size(); ++i) {
        rise.times.push_back(figures.at("rise_" + std::to_string(i)));
        fall.times.push_back(figures.at("fall_" + std::to_string(i)));
    }
    auto shape = measure::mean_shape(rise, fall);
    auto moves = measure::share_moves(configured, shape);
    const bool held = worker.corner().name == config.driver.corner;
    std::cout << "driver waveform at " << worker.corner().name << " from " << shape_node << " against the configured one of "
              << config.driver.corner << (held ? ", held to " : ", reported only; held at the configured corner to ")
              << 100 * kShapeTolerance << "% of the swing" << std::endl;
    for (std::size_t i = 0; i < configured.shares.size(); ++i)
        std::cout << "  share " << configured.shares[i] << ": time " << shape.times[i] << " (configured "
                  << configured.times[i] << "), share at the configured time moves by " << 100 * moves[i] << "%"
                  << std::endl;

    auto folder = worker.run_folder(driver.name, "reference");
    std::filesystem::create_directories(folder);
    nlohmann::json result{{"s_ref_ps", last},        {"sequence_ps", sequence},
                          {"driver", driver.name},   {"start_ps", start_ps},
                          {"residual_ps", residual}, {"shape", {{"node", shape_node},
                                                                {"shares", shape.shares},
                                                                {"times", shape.times},
                                                                {"rise_times", rise.times},
                                                                {"fall_times", fall.times},
                                                                {"moves", moves},
                                                                {"held", held}}}};
    std::ofstream(folder / "result.json") << result.dump(2) << "\n";

    // Fail on a stale shape at the corner where it was measured
    auto worst = measure::largest_move(configured, shape);
    if (held && shape_is_stale(worst))
        throw std::runtime_error("the driver waveform measured at " + worker.corner().name + " moves by " +
                                 std::to_string(100 * worst.share) + "% of the swing at share " +
                                 std::to_string(worst.at_share) + ", more than " +
                                 std::to_string(100 * kShapeTolerance) +
                                 "%; print the new points with `opcorner shape` and put them in the configuration");
    return last;
}

bool shape_is_stale(const measure::ShapeMove& move) {
    if (!std::isfinite(move.share)) throw std::runtime_error("the driver waveform's move is not a finite number");
    return std::fabs(move.share) > kShapeTolerance;
}

measure::Shape read_reference_shape(const std::filesystem::path& build, const std::string& corner) {
    for (const auto& entry : std::filesystem::directory_iterator(build / "run" / corner)) {
        auto path = entry.path() / "reference" / "result.json";
        if (!std::filesystem::exists(path)) continue;
        try {
            auto json = nlohmann::json::parse(std::ifstream(path));
            measure::Shape shape{json.at("shape").at("shares").get<std::vector<double>>(),
                                 json.at("shape").at("times").get<std::vector<double>>()};
            shape.check();
            return shape;
        } catch (const std::exception& error) {
            throw std::runtime_error(path.string() + " holds no valid driver waveform: " + error.what());
        }
    }
    throw std::runtime_error("no reference job result for corner " + corner + "; run its reference job first");
}

bool reference_converged(double s_ref_ps, double residual_ps) {
    if (!std::isfinite(s_ref_ps) || !std::isfinite(residual_ps) || !(s_ref_ps > 0))
        throw std::runtime_error("reference slew is not a positive finite number");
    return std::fabs(residual_ps) <= std::fmax(0.01 * s_ref_ps, 0.2);
}

double read_reference(const std::filesystem::path& build, const std::string& corner) {
    for (const auto& entry : std::filesystem::directory_iterator(build / "run" / corner)) {
        auto path = entry.path() / "reference" / "result.json";
        if (!std::filesystem::exists(path)) continue;
        auto json = nlohmann::json::parse(std::ifstream(path));
        double value = json.at("s_ref_ps").get<double>();
        if (!(value > 0) || !std::isfinite(value)) throw std::runtime_error(path.string() + " holds no valid s_ref");
        return value;
    }
    throw std::runtime_error("no reference slew for corner " + corner + "; run its reference job first");
}

}  // namespace opcorner::bench
