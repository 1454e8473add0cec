// Time-step check of the characterisation jobs
#include "flow/steps.h"

#include <iomanip>
#include <iostream>
#include <tuple>

#include "bench/bench.h"
#include "bench/jobs.h"
#include "flow/characterise.h"
#include "measure/shape.h"
#include "validate/steps.h"

namespace opcorner::flow {

namespace fs = std::filesystem;

std::vector<bench::Record> step_records(const fs::path& build, const std::string& corner, const std::string& cell,
                                        const std::string& job, const std::vector<std::string>& inputs) {
    auto folder = build / "run" / corner / cell;
    if (job == "reference")
        return {{"slew", "s_ref", "", "", "", "", "", 0, 0, bench::read_reference(build, corner)}};
    if (job == "pins") return bench::read_records(folder / "pins" / "measurements.csv");
    if (job == "capacitor") return bench::read_records(folder / "capacitor" / "measurements.csv");
    if (job == "fanout") return bench::read_fanout_records(folder / "fanout", inputs);
    throw std::runtime_error("the step check has no job " + job);
}

int check_steps(const bench::Config& config, const kit::Kit& kit, const std::vector<std::string>& corners,
                const std::vector<std::string>& cells, const fs::path& build, int parallel) {
    // Run the configured step into the main build, the fine step into its own folder and cache
    auto fine = config;
    fine.max_step_ps = stages::kFineStepPs;
    const auto fine_build = build / "steps";
    for (const auto& [label, settings, folder] :
         {std::tuple{"configured", config, build}, std::tuple{"fine", fine, fine_build}}) {
        std::cout << "steps: " << label << " maximum step " << settings.max_step_ps << " ps into " << folder.string()
                  << std::endl;
        auto costs = characterise(settings, kit, corners, cells, folder, parallel);
        std::cout << "cost of every job at " << settings.max_step_ps << " ps\n";
        bench::print_costs(std::cout, costs);
    }

    // Compare every job of every cell, and s_ref once per corner
    int failed = 0;
    auto report = [&](const std::string& corner, const std::string& what, const stages::StepWorst& worst,
                      const std::string& unit) {
        bool fails = worst.ratio > 1;
        std::cout << "steps " << corner << " " << what << ": " << config.max_step_ps << " ps against "
                  << stages::kFineStepPs << " ps, worst change " << std::setprecision(4) << worst.change << " " << unit
                  << " at " << worst.where << ", " << std::setprecision(3) << worst.ratio << " of its bound"
                  << (fails ? ", FAIL" : "") << std::setprecision(6) << std::endl;
        if (fails) ++failed;
    };
    for (const auto& corner : corners) {
        auto compare = [&](const std::string& cell, const std::string& job, const std::vector<std::string>& inputs) {
            return stages::compare_steps(step_records(build, corner, cell, job, inputs),
                                         step_records(fine_build, corner, cell, job, inputs),
                                         job == "fanout" ? "h" : "fF");
        };
        report(corner, "reference", compare(config.reference_driver, "reference", {}), "ps");
        for (const auto& cell : cells) {
            auto inputs = kit::read_cell(kit, cell).inputs();
            for (const std::string job : {"pins", "capacitor", "fanout"})
                report(corner, cell + " " + job, compare(cell, job, inputs), job == "pins" ? "fF" : "ps");
        }

        // Hold the driver waveform that the reference job measured at both steps
        auto move = measure::largest_move(bench::read_reference_shape(build, corner),
                                          bench::read_reference_shape(fine_build, corner));
        bool stale = bench::shape_is_stale(move);
        std::cout << "steps " << corner << " driver waveform: largest move " << 100 * move.share
                  << "% of the swing at share " << move.at_share << " against " << 100 * bench::kShapeTolerance << "%"
                  << (stale ? ", FAIL" : "") << std::endl;
        if (stale) ++failed;
    }
    std::cout << "steps: " << failed << " of the comparisons failed" << std::endl;
    return failed;
}

}  // namespace opcorner::flow
