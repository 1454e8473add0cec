// Study job
#include <cmath>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include "bench/bench.h"
#include "bench/sweep.h"
#include "kit/logic.h"

namespace opcorner::bench {

using measure::Edge;

std::vector<double> study_points(const std::vector<double>& grid) {
    if (grid.size() < 2) throw std::invalid_argument("a grid needs two values for its study points");
    for (std::size_t i = 0; i < grid.size(); ++i) {
        if (!std::isfinite(grid[i]) || !(grid[i] > 0))
            throw std::invalid_argument("grid values must be positive and finite for their study points");
        if (i > 0 && !(grid[i] > grid[i - 1]))
            throw std::invalid_argument("grid values must rise strictly for their study points");
    }
    std::vector<double> points;
    for (std::size_t i = 0; i + 1 < grid.size(); ++i)
        points.push_back(std::pow(grid[i], 2.0 / 3.0) * std::pow(grid[i + 1], 1.0 / 3.0));
    return points;
}

void run_study(Worker& worker, const std::string& cell_name, double s_ref_ps) {
    const auto& config = worker.config();
    auto pins = read_pin_facts(worker.run_folder(cell_name, "pins") / "cell.json");

    // Study slews and loads between the grid values, one copy per load
    std::vector<double> slews, loads;
    for (double factor : config.slew_factors) slews.push_back(factor * s_ref_ps);
    for (double h : config.effort) loads.push_back(h * pins.cin_cell_ff);
    const SweepSet set{"study", study_points(loads)};
    const auto study_slews = study_points(slews);
    auto bench = sweep_bench(worker, pins, set.loads);

    // Every side state of every pin at every study slew
    std::vector<Record> records;
    for (const auto& pin : pins.inputs) {
        for (const auto& side : kit::side_states(pins.table, pin)) {
            Edge out_after_rise = output_after_rise(pins, pin, side);
            for (double slew_ps : study_slews)
                sweep_point(worker, bench, pin, side, out_after_rise, set, slew_ps, false, records);
            std::cout << pins.cell << " " << pin << " [" << kit::side_state_label(side) << "]: study done" << std::endl;
        }
    }

    // Write the cell's study runs and the points they lie at
    auto folder = worker.run_folder(pins.cell, "study");
    write_records(folder / "measurements.csv", records);
    nlohmann::json facts{{"cell", pins.cell},          {"s_ref_ps", s_ref_ps},   {"cin_cell_ff", pins.cin_cell_ff},
                         {"slews_ps", slews},          {"loads_ff", loads},      {"study_slews_ps", study_slews},
                         {"study_loads_ff", set.loads}};
    std::ofstream file(folder / "cell.json");
    file << facts.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + (folder / "cell.json").string());
    std::cout << pins.cell << ": " << worker.simulated << " runs simulated, " << worker.cached << " from the cache"
              << std::endl;
}

}  // namespace opcorner::bench
