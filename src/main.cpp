// opcorner command
#include <CLI/CLI.hpp>

#include <chrono>
#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "bench/bench.h"
#include "bench/config.h"
#include "bench/jobs.h"
#include "flow/chains.h"
#include "flow/rings.h"
#include "flow/characterise.h"
#include "flow/drivers.h"
#include "flow/map.h"
#include "flow/path.h"
#include "flow/ring.h"
#include "flow/stages.h"
#include "flow/steps.h"
#include "flow/study.h"
#include "kit/kit.h"

using namespace opcorner;

namespace {

kit::Kit open(const bench::Config& config) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    auto kit = kit::open_kit(root, config.variant, config.library);
    for (const auto& spec : config.corners)
        kit::check_corner(kit, {spec.name, spec.process, spec.vdd, spec.temperature, false, {}}, spec.kind == "new");
    return kit;
}

// Characterises and prints the cost of every job
void characterise(const bench::Config& config, const kit::Kit& kit, const std::vector<std::string>& corners,
                  const std::vector<std::string>& cells, const std::filesystem::path& build, int parallel) {
    auto costs = flow::characterise(config, kit, corners, cells, build, parallel);
    std::cout << "cost of every job\n";
    bench::print_costs(std::cout, costs);
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"opcorner: characterise sky130_fd_sc_hd cells at unshipped corners"};
    app.require_subcommand(1);
    std::string config_file = "config/opcorner.toml", build = "build";
    app.add_option("--config", config_file, "run configuration");
    app.add_option("--build", build, "build folder");
    double max_step_ps = 0;
    app.add_option("--max-step-ps", max_step_ps, "override the configured maximum time step");
    double edge_spacing_ps = 0;
    app.add_option("--edge-spacing-ps", edge_spacing_ps, "override the configured longest step across an edge");

    int parallel = bench::available_cores();
    std::vector<std::string> corners;
    std::string corner, job, cell, run_label = "opcorner run";

    auto* corners_command = app.add_subcommand("corners", "list the kit's shipped corners and the configured ones");
    auto* worker_command = app.add_subcommand("worker", "run one job of one corner (started by characterise)");
    worker_command->add_option("--corner", corner)->required();
    worker_command->add_option("--job", job)->required()->check(
        CLI::IsMember({"reference", "pins", "capacitor", "study", "fanout", "fanout_study", "drivers", "chain", "ring"}));
    worker_command->add_option("--cell", cell)->required();
    std::string pin;
    worker_command->add_option("--pin", pin, "input pin of a fanout, fanout_study or drivers job");
    auto* characterise_command = app.add_subcommand("characterise", "run every job of the corners");
    characterise_command->add_option("--corner", corners)->required();
    characterise_command->add_option("-j", parallel, "workers at once");
    auto* fit_command = app.add_subcommand("fit", "fit the models of a corner");
    fit_command->add_option("--corner", corner)->required();
    auto* validate_command = app.add_subcommand("validate", "compare the models with unseen runs");
    validate_command->add_option("--corner", corner)->required();
    auto* study_command = app.add_subcommand("study", "choose the basis on study points of its own");
    study_command->add_option("--corner", corners, "corners (default: every configured one)");
    study_command->add_option("-j", parallel, "workers at once");
    auto* liberty_command = app.add_subcommand("liberty", "write the Liberty file of a corner");
    liberty_command->add_option("--corner", corner)->required();
    liberty_command->add_option("--label", run_label, "run named in the file's comment");
    auto* steps_command = app.add_subcommand("steps", "rerun cells at a fine maximum step and compare every job");
    steps_command->add_option("--corner", corners, "corners, each run in parallel with the others")->required();
    std::vector<std::string> step_cells;
    steps_command->add_option("--cell", step_cells, "cells")->required();
    steps_command->add_option("-j", parallel, "workers at once");
    auto* shape_command =
        app.add_subcommand("shape", "print the driver waveform that the reference job of a corner measured");
    shape_command->add_option("--corner", corner)->required();
    auto* drivers_command = app.add_subcommand("drivers", "pin capacitance with every study driver (a study)");
    drivers_command->add_option("--corner", corner)->required();
    drivers_command->add_option("--cell", cell)->required();
    std::vector<std::string> pins;
    drivers_command->add_option("--pin", pins, "input pins, one per job")->required();
    drivers_command->add_option("-j", parallel, "workers at once");
    auto* run_command = app.add_subcommand("run", "characterise, fit, validate and write every configured corner");
    run_command->add_option("-j", parallel, "workers at once");
    run_command->add_option("--corner", corners, "corners (default: every configured one)");
    run_command->add_option("--label", run_label, "run named in the Liberty comment");
    bool no_pending = false;
    run_command->add_flag("--no-pending", no_pending,
                          "print the misses and leave their arcs out without comparing them with signoff/pending");
    auto* path_command = app.add_subcommand("path", "time a path by the lecture's method of logical effort");
    std::string path_file;
    path_command->add_option("FILE", path_file, "path file (TOML)")->required();
    path_command->add_option("--corner", corner, "corner whose model file times a path of cells in ps");
    double input_slew_ps = 0;
    auto* input_slew_option =
        path_command->add_option("--input-slew-ps", input_slew_ps, "input slew in ps, in place of the file's");
    auto* ring_command = app.add_subcommand("ring", "predict the period of an odd ring of one cell from the model file");
    ring_command->add_option("--corner", corner, "corner whose model file times the ring")->required();
    ring_command->add_option("--cell", cell, "cell, entered at the configured ring pin")->required();
    int ring_stages = 0;
    ring_command->add_option("--stages", ring_stages, "stages in the ring, odd and at least 3")->required();
    auto* map_command =
        app.add_subcommand("map", "map synth/design.v onto each written library with Yosys and prove it equal");
    map_command->add_option("--corner", corners, "corners (default: every configured one)");
    auto* rings_command =
        app.add_subcommand("rings", "hold the ring periods that the model predicts to the ring job within 10%");
    rings_command->add_option("--corner", corners, "corners (default: every configured one)");
    auto* chains_command =
        app.add_subcommand("chains", "time the chains with OpenSTA and hold them to the ngspice chain runs");
    chains_command->add_option("--corner", corners, "corners (default: every configured one)");

    CLI11_PARSE(app, argc, argv);
    try {
        auto config = bench::read_config(config_file);
        if (max_step_ps > 0) config.max_step_ps = max_step_ps;
        if (edge_spacing_ps > 0) config.edge_spacing_ps = edge_spacing_ps;

        // Check the asked corners and cell before any worker starts or any file is read
        auto asked = corners;
        if (!corner.empty()) asked.push_back(corner);
        bench::require_corners(config, asked);
        if (!cell.empty()) bench::require_cells(config, {cell});
        bench::require_cells(config, step_cells);
        auto project = std::filesystem::absolute(config_file).parent_path().parent_path();
        flow::Paths paths{project, std::filesystem::absolute(build)};

        if (*corners_command) {
            auto kit = open(config);
            std::cout << "shipped corners of " << kit.library << " (" << kit.headers.size() << " Liberty headers)\n";
            for (const auto& header : kit.headers)
                std::cout << "  " << header.corner.name << "  " << header.corner.process << "  " << header.corner.voltage
                          << " V  " << header.corner.temperature << " C\n";
            std::cout << "configured corners\n";
            for (const auto& spec : config.corners)
                std::cout << "  " << spec.name << "  " << spec.process << "  " << spec.vdd << " V  " << spec.temperature
                          << " C  "
                          << kit::corner_status(kit, {spec.name, spec.process, spec.vdd, spec.temperature, false, {}})
                          << "  " << spec.role << "\n";
            return 0;
        }
        if (*worker_command) {
            bench::Worker worker(config, open(config), corner, paths.build);
            flow::run_job(worker, job, cell, paths.build, pin);
            worker.write_stats(worker.run_folder(cell, job) / pin / "stats.json");
            return 0;
        }
        if (*characterise_command) {
            characterise(config, open(config), corners, config.cells, paths.build, parallel);
            return 0;
        }
        if (*fit_command) {
            flow::fit_corner(config, open(config), corner, paths);
            return 0;
        }
        if (*validate_command) return flow::validate_corner(config, corner, paths) == 0 ? 0 : 1;
        if (*study_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            return flow::study(config, open(config), corners, paths, parallel) ? 0 : 1;
        }
        if (*liberty_command) {
            flow::liberty_corner(config, open(config), corner, paths, run_label);
            return 0;
        }
        if (*shape_command) {
            auto measured = bench::read_reference_shape(paths.build, corner);
            auto moves = measure::share_moves(config.driver.shape, measured);
            for (auto& move : moves) move *= 100;
            auto list = [](const std::vector<double>& values, int digits) {
                std::ostringstream text;
                text << std::setprecision(digits) << "[";
                for (std::size_t i = 0; i < values.size(); ++i) text << (i ? ", " : "") << values[i];
                return text.str() + "]";
            };
            std::cout << "# driver waveform of the reference job of " << corner << "\n"
                      << "shares = " << list(measured.shares, 6) << "\n"
                      << "times = " << list(measured.times, 5) << "\n"
                      << "# share moves at the configured times, in % of the swing: " << list(moves, 3) << "\n";

            // Print the configured points closed and counted from the start of the edge, as signoff takes them
            auto closed = config.driver.shape.closed();
            std::ostringstream waveform;
            waveform << std::setprecision(5) << "waveform = [";
            for (std::size_t i = 0; i < closed.size(); ++i)
                waveform << (i ? ", " : "") << "[" << closed[i].first - closed.front().first << ", " << closed[i].second
                         << "]";
            std::cout << "# [models] waveform for signoff, from the configured points\n" << waveform.str() << "]\n";
            return 0;
        }
        if (*steps_command) return flow::check_steps(config, open(config), corners, step_cells, paths.build, parallel) ? 1 : 0;
        if (*drivers_command) {
            flow::drivers(config, open(config), corner, cell, pins, paths.build, parallel);
            return 0;
        }
        if (*path_command) {
            flow::path_command(std::cout, path_file, corner, paths.build,
                               input_slew_option->count() ? std::optional<double>(input_slew_ps) : std::nullopt);
            return 0;
        }
        if (*ring_command) {
            flow::ring_command(std::cout, corner, cell, config.fanout.ring_pin, ring_stages, paths.build);
            return 0;
        }
        if (*map_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            return flow::map_command(std::cout, std::cerr, corners, paths) ? 0 : 1;
        }
        if (*rings_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            return flow::rings_command(std::cout, std::cerr, corners, paths) ? 0 : 1;
        }
        if (*chains_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            return flow::chains_command(std::cout, std::cerr, corners, paths) ? 0 : 1;
        }
        if (*run_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            auto kit = open(config);
            using clock = std::chrono::steady_clock;
            auto started = clock::now();
            characterise(config, kit, corners, config.cells, paths.build, parallel);
            std::cout << "characterise took " << int(std::chrono::duration<double>(clock::now() - started).count())
                      << " s" << std::endl;
            int problems = 0;
            for (const auto& name : corners) {
                flow::fit_corner(config, kit, name, paths);
                problems += flow::validate_corner(config, name, paths, !no_pending);
                flow::liberty_corner(config, kit, name, paths, run_label);
            }
            if (problems) {
                std::cerr << "opcorner run: " << problems << " validation problems (see above)" << std::endl;
                return 1;
            }
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "opcorner: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
