// Worker processes
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace opcorner::bench {

struct JobSpec {
    std::string label;              // corner/cell/job
    std::vector<std::string> argv;  // full command line of the worker
    std::filesystem::path log;
};

// Runs the jobs with at most `parallel` at once; stops the rest and throws with the tail of
// the log when one exits nonzero or is killed
void run_jobs(const std::vector<JobSpec>& jobs, int parallel);

}  // namespace opcorner::bench
