// opcorner command
#include <CLI/CLI.hpp>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <iostream>
#include <thread>

#include "bench/bench.h"
#include "bench/config.h"
#include "bench/jobs.h"
#include "kit/kit.h"
#include "validate/stages.h"
#include "validate/steps.h"

using namespace opcorner;

namespace {

std::filesystem::path self_path() {
    std::error_code error;
    auto path = std::filesystem::read_symlink("/proc/self/exe", error);
    if (error) throw std::runtime_error("cannot locate the opcorner binary");
    return path;
}

kit::Kit open(const bench::Config& config) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return kit::open_kit(root, config.variant, config.library);
}

void characterise(const bench::Config& config, const std::vector<std::string>& corners,
                  const std::vector<std::string>& cells, const std::filesystem::path& build,
                  const std::filesystem::path& config_file, int parallel) {
    auto self = self_path().string();
    auto base = [&](const std::string& corner) {
        return std::vector<std::string>{self, "--config", config_file.string(), "--build", build.string(),
                                        "--max-step-ps", std::to_string(config.max_step_ps), "worker", "--corner", corner};
    };

    // Reference slews first, because every other job of a corner reads s_ref
    std::vector<bench::JobSpec> references, capacitors;
    for (const auto& corner : corners) {
        auto argv = base(corner);
        argv.insert(argv.end(), {"--job", "reference"});
        references.push_back({corner + "/reference", argv, build / "run" / corner / "reference.log"});
        for (const auto& cell : cells) {
            auto cell_argv = base(corner);
            cell_argv.insert(cell_argv.end(), {"--job", "capacitor", "--cell", cell});
            capacitors.push_back({corner + "/" + cell + "/capacitor", cell_argv,
                                  build / "run" / corner / cell / "capacitor.log"});
        }
    }
    std::cout << "characterise: " << references.size() << " reference and " << capacitors.size()
              << " capacitor jobs on " << parallel << " workers" << std::endl;
    bench::run_jobs(references, parallel);
    bench::run_jobs(capacitors, parallel);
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

    int parallel = int(std::max(1u, std::thread::hardware_concurrency()));
    std::vector<std::string> corners;
    std::string corner, job, cell, run_label = "opcorner run";

    auto* corners_command = app.add_subcommand("corners", "list the kit's shipped corners and the configured ones");
    auto* worker_command = app.add_subcommand("worker", "run one job of one corner (started by characterise)");
    worker_command->add_option("--corner", corner)->required();
    worker_command->add_option("--job", job)->required()->check(CLI::IsMember({"reference", "capacitor"}));
    worker_command->add_option("--cell", cell);
    auto* characterise_command = app.add_subcommand("characterise", "run every job of the corners");
    characterise_command->add_option("--corner", corners)->required();
    characterise_command->add_option("-j", parallel, "workers at once");
    auto* fit_command = app.add_subcommand("fit", "fit the models of a corner");
    fit_command->add_option("--corner", corner)->required();
    auto* validate_command = app.add_subcommand("validate", "compare the models with unseen runs");
    validate_command->add_option("--corner", corner)->required();
    auto* study_command = app.add_subcommand("study", "fit every candidate basis and report its worst error");
    study_command->add_option("--corner", corner)->required();
    auto* liberty_command = app.add_subcommand("liberty", "write the Liberty file of a corner");
    liberty_command->add_option("--corner", corner)->required();
    liberty_command->add_option("--label", run_label, "run named in the file's comment");
    auto* steps_command = app.add_subcommand("steps", "rerun a cell at half the maximum step and compare");
    steps_command->add_option("--corner", corner)->required();
    steps_command->add_option("--cell", cell)->required();
    steps_command->add_option("-j", parallel, "workers at once");
    auto* run_command = app.add_subcommand("run", "characterise, fit, validate and write every configured corner");
    run_command->add_option("-j", parallel, "workers at once");
    run_command->add_option("--corner", corners, "corners (default: every configured one)");
    run_command->add_option("--label", run_label, "run named in the Liberty comment");

    CLI11_PARSE(app, argc, argv);
    try {
        auto config = bench::read_config(config_file);
        if (max_step_ps > 0) config.max_step_ps = max_step_ps;
        auto project = std::filesystem::absolute(config_file).parent_path().parent_path();
        stages::Paths paths{project, std::filesystem::absolute(build)};

        if (*corners_command) {
            auto kit = open(config);
            std::cout << "shipped corners of " << kit.library << " (" << kit.headers.size() << " Liberty headers)\n";
            for (const auto& header : kit.headers)
                std::cout << "  " << header.corner.name << "  " << header.corner.process << "  " << header.corner.voltage
                          << " V  " << header.corner.temperature << " C\n";
            std::cout << "configured corners\n";
            for (const auto& spec : config.corners)
                std::cout << "  " << spec.name << "  " << (kit.shipped(spec.name) ? "shipped" : "not shipped") << "  "
                          << spec.role << "\n";
            return 0;
        }
        if (*worker_command) {
            auto kit = open(config);
            bench::Worker worker(config, kit, corner, paths.build);
            if (job == "reference") {
                double s_ref = bench::run_reference(worker);
                std::cout << "s_ref = " << s_ref << " ps" << std::endl;
            } else {
                if (cell.empty()) throw std::runtime_error("the capacitor job needs --cell");
                bench::run_capacitor(worker, cell, bench::read_reference(paths.build, corner));
            }
            return 0;
        }
        if (*characterise_command) {
            characterise(config, corners, config.cells, paths.build, std::filesystem::absolute(config_file), parallel);
            return 0;
        }
        if (*fit_command) {
            stages::fit_corner(config, open(config), corner, paths);
            return 0;
        }
        if (*validate_command) return stages::validate_corner(config, corner, paths) == 0 ? 0 : 1;
        if (*study_command) {
            stages::study_corner(config, corner, paths);
            return 0;
        }
        if (*liberty_command) {
            stages::liberty_corner(config, open(config), corner, paths, run_label);
            return 0;
        }
        if (*steps_command) {
            // Configured step into the main build, half the step into its own folder and cache
            auto file = std::filesystem::absolute(config_file);
            characterise(config, {corner}, {cell}, paths.build, file, parallel);
            auto fine = config;
            fine.max_step_ps = config.max_step_ps / 2;
            characterise(fine, {corner}, {cell}, paths.build / "steps", file, parallel);
            auto records = [&](const std::filesystem::path& root) {
                return bench::read_records(root / "run" / corner / cell / "capacitor" / "measurements.csv");
            };
            auto worst = stages::compare_steps(records(paths.build), records(paths.build / "steps"));
            std::cout << "steps " << corner << " " << cell << ": max step " << config.max_step_ps << " ps against "
                      << fine.max_step_ps << " ps, worst change " << worst.change_ps << " ps at " << worst.where
                      << " (" << 100 * worst.ratio << "% of 0.1 ps or 0.5%)" << std::endl;
            return worst.ratio <= 1 ? 0 : 1;
        }
        if (*run_command) {
            if (corners.empty())
                for (const auto& spec : config.corners) corners.push_back(spec.name);
            auto kit = open(config);
            using clock = std::chrono::steady_clock;
            auto started = clock::now();
            characterise(config, corners, config.cells, paths.build, std::filesystem::absolute(config_file), parallel);
            std::cout << "characterise took " << int(std::chrono::duration<double>(clock::now() - started).count())
                      << " s" << std::endl;
            int problems = 0;
            for (const auto& name : corners) {
                stages::fit_corner(config, kit, name, paths);
                problems += stages::validate_corner(config, name, paths);
                stages::liberty_corner(config, kit, name, paths, run_label);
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
