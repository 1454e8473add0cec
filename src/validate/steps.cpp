// Time-step check
#include "validate/steps.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace opcorner::stages {

StepWorst compare_steps(const std::vector<bench::Record>& coarse, const std::vector<bench::Record>& fine, double pct,
                        double floor_ps) {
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
        if (a.kind != "delay" && a.kind != "slew") continue;
        if (!std::isfinite(a.value) || !std::isfinite(b.value)) throw std::runtime_error("non-finite step record");
        double change = a.value - b.value;
        double ratio = std::fabs(change) / std::max(pct / 100 * std::fabs(b.value), floor_ps);
        ++compared;
        if (ratio > worst.ratio) {
            bool fanout = a.set == "fanout" || a.set == "unseen" || a.set == "check" || a.set == "ring";
            auto load = fanout ? "k = " + std::to_string(int(a.load_ff)) : std::to_string(a.load_ff) + " fF";
            worst = {ratio, change,
                     a.kind + " " + a.pin + " input " + a.input_edge + " at " + std::to_string(a.slew_ps) + " ps, " +
                         load + " (" + a.set + ")"};
        }
    }
    if (!compared) throw std::runtime_error("step runs hold no delay or slew");
    return worst;
}

}  // namespace opcorner::stages
