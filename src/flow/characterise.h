// Characterisation jobs of the corners
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/config.h"
#include "bench/jobs.h"
#include "kit/kit.h"

namespace opcorner::flow {

// Runs one job of one corner in this process: reference, pins, capacitor or study
void run_job(bench::Worker& worker, const std::string& job, const std::string& cell,
             const std::filesystem::path& build, const std::string& pin = "");

// Runs the reference job of every corner and the pins and capacitor jobs of every cell, one
// worker process each, at most `parallel` at once; a job wholly in the cache starts no worker.
// With study set, the study job of every cell is added after its corner's reference and its
// cell's pins job. Returns the cost of every job.
std::vector<bench::JobCost> characterise(const bench::Config& config, const kit::Kit& kit,
                                         const std::vector<std::string>& corners,
                                         const std::vector<std::string>& cells, const std::filesystem::path& build,
                                         int parallel, bool study = false);

}  // namespace opcorner::flow
