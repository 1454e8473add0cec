// Time-step check
#pragma once

#include <string>
#include <vector>

#include "bench/records.h"

namespace opcorner::stages {

// Fixed fine maximum step that every configured step is compared with, and the bounds of a
// change: the larger of 0.5% and 0.1 ps for a delay or slew, or 0.005 fF for a capacitance
constexpr double kFineStepPs = 3;
constexpr double kStepPct = 0.5;
constexpr double kStepFloorPs = 0.1;
constexpr double kStepFloorFf = 0.005;

struct StepWorst {
    double ratio = 0;   // change over its bound; above 1 fails
    double change = 0;  // ps, or fF for a capacitance
    std::string where;
};

// Compares two runs of the same job row by row: the delays, slews and pin capacitances at the
// configured step (coarse) and at the fine step. Throws std::runtime_error when the rows do not
// pair up or hold nothing to compare. A load is named in load_unit (fF, or copies for a fanout job)
StepWorst compare_steps(const std::vector<bench::Record>& coarse, const std::vector<bench::Record>& fine,
                        const std::string& load_unit = "fF");

}  // namespace opcorner::stages
