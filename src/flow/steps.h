// Time-step check of the characterisation jobs
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "bench/config.h"
#include "bench/records.h"
#include "kit/kit.h"

namespace opcorner::flow {

// Figures of one job that the step check pairs: s_ref of the corner's reference job, every pin
// capacitance of the pins job, every delay and slew of the capacitor and fanout jobs
std::vector<bench::Record> step_records(const std::filesystem::path& build, const std::string& corner,
                                        const std::string& cell, const std::string& job,
                                        const std::vector<std::string>& inputs);

// Runs the cells at the configured maximum step into build and at the fine step into
// build/steps, and compares every job and the driver waveform at each corner. Prints a line per
// corner, cell and job and returns the number of failures
int check_steps(const bench::Config& config, const kit::Kit& kit, const std::vector<std::string>& corners,
                const std::vector<std::string>& cells, const std::filesystem::path& build, int parallel);

}  // namespace opcorner::flow
