// Logical-effort fit of the fanout sweep
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "fit/model.h"

namespace opcorner::fit {

// Fanout runs lie at x = 1 when the slew is within this share of s_ref
constexpr double kReferenceSlewTolerance = 1e-9;
bool at_reference_slew(double x);

// Line through the runs at x = 1 and a slew term fitted to what the line leaves at the other
// slews, both in ps. The term has no core, so it vanishes at x = 1 and the line stays exact there
struct EffortFit {
    Line line;
    Model term;
    double evaluate(double h, double x) const;
};

// Throws FitError when the runs at x = 1 cannot carry a line, when no run lies elsewhere for a
// non-empty slew term, or on a non-finite coefficient
EffortFit fit_effort(const std::vector<Sample>& samples, const std::vector<Term>& slew, const std::vector<Term>& load);

// One delay or slew model in units of tau: tau (g h + p + Q(h, x))
struct Effort {
    double g = 0, p = 0;
    Model term;
    double evaluate(double tau, double h, double x) const;
    nlohmann::json to_json() const;
    static Effort from_json(const nlohmann::json& json);  // throws FitError when garbled
};
Effort in_units_of_tau(const EffortFit& fit, double tau);

// tau is the mean delay slope per unit h of the reference inverter's two output edges at s_ref,
// p_inv the mean intercept over tau; throws FitError unless tau is positive and finite
struct Inverter {
    double tau = 0, p_inv = 0;
};
Inverter reference_inverter(const Line& rise, const Line& fall);

// Fitted g and p less those of a line through more runs, in units of tau; each may differ by
// 0.05 at most
constexpr double kEffortLimit = 0.05;
struct LineDifference {
    double g = 0, p = 0;
    bool misses() const;
};
LineDifference line_difference(const Effort& effort, double tau, const Line& line);  // throws FitError when non-finite

// Largest magnitude among the values taken, with where it was
struct Largest {
    double value = 0;
    std::string where;
    int count = 0;
    void take(double candidate, const std::string& place);
};

}  // namespace opcorner::fit
