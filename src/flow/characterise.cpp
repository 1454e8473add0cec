// Characterisation jobs of the corners
#include "flow/characterise.h"

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <fstream>
#include <iostream>

#include "bench/bench.h"
#include "bench/chain.h"
#include "bench/ring.h"
#include "bench/sweep.h"

namespace opcorner::flow {

namespace fs = std::filesystem;

namespace {

// Estimated seconds of the chain and ring jobs, only used to order the jobs
constexpr double kChainCost = 20, kRingCost = 10;

fs::path self_path() {
    std::error_code error;
    auto path = fs::read_symlink("/proc/self/exe", error);
    if (error) throw std::runtime_error("cannot locate the opcorner binary");
    return path;
}

// Runs the job in the parent from the cache alone; false at the first point that would need
// a simulation, before any circuit or model is loaded
bool answer_from_cache(const bench::Config& config, const kit::Kit& kit, const std::string& corner,
                       const std::string& job, const std::string& cell, const std::string& pin, const fs::path& build,
                       const fs::path& folder) {
    fs::create_directories(folder);
    std::ofstream log(folder / "job.log");
    auto* console = std::cout.rdbuf(log.rdbuf());
    try {
        bench::Worker worker(config, kit, corner, build);
        worker.cache_only = true;
        std::cout << "answering " << job << " of " << cell << " at " << corner << " from the cache" << std::endl;
        run_job(worker, job, cell, build, pin);
        worker.write_stats(folder / "stats.json");
    } catch (const bench::CacheMiss&) {
        std::cout.rdbuf(console);
        return false;
    } catch (...) {
        std::cout.rdbuf(console);
        throw;
    }
    std::cout.rdbuf(console);
    return true;
}

}  // namespace

bench::JobSpec worker_job(const bench::Config& config, const kit::Kit& kit, const std::string& corner,
                          const std::string& job, const std::string& cell, const std::string& pin,
                          const fs::path& build, std::vector<std::string> needs, double cost) {
    auto folder = build / "run" / corner / cell / job;
    if (!pin.empty()) folder /= pin;
    bench::JobSpec spec;
    spec.label = corner + "/" + (job == "reference" || cell.empty() ? "" : cell + "/") + job +
                 (pin.empty() ? "" : "/" + pin);
    spec.argv = {self_path().string(), "--config", fs::absolute(config.file).string(), "--build", build.string(),
                 "--max-step-ps", std::to_string(config.max_step_ps), "--edge-spacing-ps",
                 std::to_string(config.edge_spacing_ps), "worker", "--corner", corner,
                 "--job", job, "--cell", cell};
    if (!pin.empty()) spec.argv.insert(spec.argv.end(), {"--pin", pin});
    spec.log = folder / "job.log";
    spec.stats = folder / "stats.json";
    spec.needs = std::move(needs);
    spec.cost = cost;
    spec.from_cache = [&config, &kit, corner, job, cell, pin, build, folder] {
        return answer_from_cache(config, kit, corner, job, cell, pin, build, folder);
    };
    return spec;
}

void run_job(bench::Worker& worker, const std::string& job, const std::string& cell, const fs::path& build,
             const std::string& pin) {
    if (job == "reference") {
        bench::run_reference(worker);
        return;
    }
    if (job == "chain") {
        if (!cell.empty()) throw std::runtime_error("the chain job runs every chain of the corner and takes no cell");
        bench::run_chain(worker, bench::read_reference(build, worker.corner().name));
        return;
    }
    if (job == "ring") {
        if (!cell.empty()) throw std::runtime_error("the ring job runs every ring of the corner and takes no cell");
        bench::run_ring(worker);
        return;
    }
    if (cell.empty()) throw std::runtime_error("the " + job + " job needs a cell");
    double s_ref = bench::read_reference(build, worker.corner().name);
    if (job == "pins") bench::run_pins(worker, cell, s_ref);
    else if (job == "capacitor") bench::run_capacitor(worker, cell, s_ref);
    else if (job == "study") bench::run_study(worker, cell, s_ref);
    else if (job == "fanout") bench::run_fanout(worker, cell, pin, s_ref);
    else if (job == "fanout_study") bench::run_fanout(worker, cell, pin, s_ref, true);
    else if (job == "drivers") bench::run_drivers(worker, cell, pin, s_ref);
    else throw std::runtime_error("unknown job " + job);
}

std::vector<bench::JobCost> characterise(const bench::Config& config, const kit::Kit& kit,
                                         const std::vector<std::string>& corners,
                                         const std::vector<std::string>& cells, const fs::path& build,
                                         int parallel, bool study) {
    std::vector<bench::JobSpec> jobs;
    auto add = [&](const std::string& corner, const std::string& job, const std::string& cell,
                   std::vector<std::string> needs, double cost, const std::string& pin = "") {
        jobs.push_back(worker_job(config, kit, corner, job, cell, pin, build, std::move(needs), cost));
        return jobs.back().label;
    };

    // Take the chain job where every cell of the chains and every ring cell they take a slew from
    // is characterised; the step check characterises two cells and leaves it out
    auto chains = bench::read_chains(config);
    auto chain_cells = bench::chain_cells(chains);
    std::vector<std::string> ring_cells;
    for (const auto& chain : chains) {
        auto ring = bench::chain_ring_cell(chain, config);
        if (std::find(ring_cells.begin(), ring_cells.end(), ring) == ring_cells.end()) ring_cells.push_back(ring);
    }
    std::vector<std::string> absent;
    for (const auto& list : {chain_cells, ring_cells})
        for (const auto& cell : list)
            if (std::find(cells.begin(), cells.end(), cell) == cells.end() &&
                std::find(absent.begin(), absent.end(), cell) == absent.end())
                absent.push_back(cell);
    if (!absent.empty()) {
        std::string names;
        for (const auto& cell : absent) names += " " + cell;
        std::cout << "characterise: no chain job, because the chains need" << names << std::endl;
    }

    // Order by what later jobs read, then by an estimate of the transients
    for (const auto& corner : corners) {
        auto reference = add(corner, "reference", config.reference_driver, {}, 10);
        std::map<std::string, std::string> pins_jobs, ring_jobs;
        for (const auto& cell : cells) {
            auto cell_inputs = kit::read_cell(kit, cell).inputs();
            double inputs = double(cell_inputs.size());
            auto pins = add(corner, "pins", cell, {reference}, 20 * inputs);
            pins_jobs[cell] = pins;
            auto capacitor = add(corner, "capacitor", cell, {reference, pins}, 30 * inputs * inputs);
            for (const auto& pin : cell_inputs) {
                auto fanout = add(corner, "fanout", cell, {reference, pins, capacitor}, 25 * inputs, pin);
                if (pin == config.fanout.ring_pin) ring_jobs[cell] = fanout;
            }
            if (study) add(corner, "study", cell, {reference, pins}, 15 * inputs * inputs);
            if (study)
                for (const auto& pin : cell_inputs)
                    add(corner, "fanout_study", cell, {reference, pins, capacitor}, 12 * inputs, pin);
        }

        // Chains after the pins of their cells and the fanout jobs that find the ring slews
        if (absent.empty()) {
            std::vector<std::string> needs{reference};
            for (const auto& cell : chain_cells) needs.push_back(pins_jobs.at(cell));
            for (const auto& cell : ring_cells) needs.push_back(ring_jobs.at(cell));
            auto chain = add(corner, "chain", "", needs, kChainCost);

            // Rings after the chain job, whose opened rings give their length
            std::vector<std::string> ring_needs{chain};
            for (const auto& cell : config.fanout.ring_cells) ring_needs.push_back(pins_jobs.at(cell));
            add(corner, "ring", "", ring_needs, kRingCost);
        }
    }
    std::cout << "characterise: " << jobs.size() << " jobs for " << corners.size() << " corners and " << cells.size()
              << " cells on " << parallel << " workers" << std::endl;
    return bench::run_jobs(jobs, parallel);
}

}  // namespace opcorner::flow
