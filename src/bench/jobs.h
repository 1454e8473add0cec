// Worker processes
#pragma once

#include <filesystem>
#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

namespace opcorner::bench {

struct JobSpec {
    std::string label;              // corner/cell/job
    std::vector<std::string> argv;  // full command line of the worker
    std::filesystem::path log;
    std::vector<std::string> needs;  // labels of jobs whose results this one reads
    double cost = 0;                 // estimated seconds, only used to order
    std::filesystem::path stats;     // relative paths are taken from the log's folder
    std::function<bool()> from_cache;
};

struct JobCost {
    std::string label;
    double wall_s = 0;
    double cpu_s = 0;
    long transients = 0;
    long cached = 0;
    double transient_s = 0;
    double model_load_s = 0;
    double peak_mb = 0;
    bool from_cache = false;
};

// Runs each job once its needs have finished, with at most `parallel` at once. A need that
// names no job of the list counts as met. When a job fails, the running ones are stopped and
// the error carries the tail of its log. The costs come back in finishing order.
std::vector<JobCost> run_jobs(const std::vector<JobSpec>& jobs, int parallel);

void print_costs(std::ostream& out, const std::vector<JobCost>& costs);

// CPUs in this process's affinity mask, at least 1
int available_cores();

}  // namespace opcorner::bench
