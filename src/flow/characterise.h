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

// Worker process of one job (and pin), whose folder under build/run holds its log, stats and
// results; the job is answered in this process when the cache holds every point
bench::JobSpec worker_job(const bench::Config& config, const kit::Kit& kit, const std::string& corner,
                          const std::string& job, const std::string& cell, const std::string& pin,
                          const std::filesystem::path& build, std::vector<std::string> needs, double cost);

// Runs one job of one corner in this process: reference, pins, capacitor, study, fanout or drivers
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
