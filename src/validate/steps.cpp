// Time-step check
#include "validate/steps.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace opcorner::stages {

namespace {

// Point of a record in a report line
std::string describe(const bench::Record& r, const std::string& load_unit) {
    if (r.set == "s_ref") return "s_ref";
    std::ostringstream text;
    text << r.kind << " " << r.pin;
    if (!r.side.empty()) text << " [" << r.side << "]";
    if (r.kind == "capacitance") {
        text << " " << r.input_edge << " (" << r.set << ")";
        return text.str();
    }
    text << " input " << r.input_edge << " at " << r.slew_ps << " ps into ";
    if (load_unit == "h") text << "h = " << r.load_ff;
    else text << r.load_ff << " " << load_unit;
    text << " (" << r.set << ")";
    return text.str();
}

}  // namespace

StepWorst compare_steps(const std::vector<bench::Record>& coarse, const std::vector<bench::Record>& fine,
                        const std::string& load_unit) {
    if (coarse.size() != fine.size())
        throw std::runtime_error("step runs differ in length: " + std::to_string(coarse.size()) + " and " +
                                 std::to_string(fine.size()) + " records");
    StepWorst worst;
    int compared = 0;
    for (std::size_t i = 0; i < coarse.size(); ++i) {
        const auto& a = coarse[i];
        const auto& b = fine[i];

        // Pair only the same point; s_ref and Cin move slightly with the step, so grids may differ by 1%
        auto near = [](double x, double y) { return std::fabs(x - y) <= 0.01 * std::max(std::fabs(x), std::fabs(y)); };
        if (a.kind != b.kind || a.set != b.set || a.pin != b.pin || a.side != b.side || a.input_edge != b.input_edge ||
            a.output != b.output || a.output_edge != b.output_edge || !near(a.slew_ps, b.slew_ps) ||
            !near(a.load_ff, b.load_ff))
            throw std::runtime_error("step runs differ at record " + std::to_string(i + 1));

        // Hold delays and slews in ps, capacitances in fF
        double floor = 0;
        if (a.kind == "delay" || a.kind == "slew")
            floor = kStepFloorPs;
        else if (a.kind == "capacitance")
            floor = kStepFloorFf;
        else
            continue;
        if (!std::isfinite(a.value) || !std::isfinite(b.value)) throw std::runtime_error("non-finite step record");
        double change = a.value - b.value;
        double ratio = std::fabs(change) / std::max(kStepPct / 100 * std::fabs(b.value), floor);
        ++compared;
        if (ratio > worst.ratio || compared == 1) worst = {ratio, change, describe(a, load_unit)};
    }
    if (!compared) throw std::runtime_error("step runs hold no delay, slew or capacitance");
    return worst;
}

}  // namespace opcorner::stages
