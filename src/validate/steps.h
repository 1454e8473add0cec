// Time-step check
#pragma once

#include <string>
#include <vector>

#include "bench/records.h"

namespace opcorner::stages {

struct StepWorst {
    double ratio = 0;  // change over its bound max(pct |value|, floor); above 1 fails
    double change_ps = 0;
    std::string where;
};

// Compares two runs of the same job row by row: the same delays and slews at the configured
// and at half the maximum step; throws std::runtime_error when the rows do not pair up
StepWorst compare_steps(const std::vector<bench::Record>& coarse, const std::vector<bench::Record>& fine,
                        double pct = 0.5, double floor_ps = 0.1);

}  // namespace opcorner::stages
