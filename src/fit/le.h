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

// Two efforts are the same when they agree within this share; records hold 12 digits
constexpr double kEffortTolerance = 1e-9;
bool same_effort(double a, double b);

// Core shape of the logical-effort model at x = 1: a bend u(h) of a + b h + c u(h), simplest
// first, and last the monotone cubic in ln h, which passes through the runs themselves
enum class Bend { none, sqrt, log, hlog, cubic };
const std::vector<Bend>& all_bends();
const char* bend_name(Bend bend);  // "none", "sqrt h", "ln h", "h ln h", "monotone cubic in ln h"
Bend bend_from_name(const std::string& name);  // throws FitError on an unknown shape
double bend_value(Bend bend, double h);         // throws FitError unless h > 0, and for the cubic

// Knot of the monotone cubic: an effort and the value there
struct Knot {
    double h = 0, value = 0;
};

// Throws FitError on fewer than three knots, a non-finite value, an effort that is not positive
// and finite, or efforts out of order or repeated (by same_effort)
void check_knots(const std::vector<Knot>& knots);

// Fritsch and Carlson's monotone piecewise cubic in ln h through the knots. Throws FitError on
// knots that check_knots refuses, or on an effort beyond the knots' range by more than
// kEffortTolerance, because the cubic is never extrapolated
double monotone_cubic(const std::vector<Knot>& knots, double h);

// The core at x = 1, either a + b h + c u(h) fitted there or the cubic through the runs there, and
// a slew term fitted to what it leaves at the other slews, all in ps. The term has no core, so it
// vanishes at x = 1
struct EffortFit {
    Bend bend = Bend::none;
    double a = 0, b = 0, c = 0;  // zero for the cubic
    std::vector<Knot> knots;     // the cubic's, least effort first
    Model term;
    double core(double h) const;
    double evaluate(double h, double x) const;
};

// a, b and c by weighted least squares on the runs at x = 1 (c is zero for no bend), or for the
// cubic one knot at each of their efforts, then the slew term on the other runs, weighted by the
// measured values. Throws FitError when the runs at x = 1 cannot carry the core, when several of
// them share an effort of the cubic or a run elsewhere has no knot at its effort, when no run
// lies elsewhere for a non-empty slew term, or on a non-finite coefficient
EffortFit fit_effort(const std::vector<Sample>& samples, Bend bend, const std::vector<Term>& slew,
                     const std::vector<Term>& load);

// The model's straight line: the weighted least-squares line through its own values at x = 1
// at the given efforts
Line model_line(const EffortFit& fit, const std::vector<double>& efforts);

// One delay or slew model in units of tau: tau (core(h) + Q(h, x)), the core a + b h + c u(h) or
// the cubic through the knots, with g and p the model's straight line over tau
struct Effort {
    Bend bend = Bend::none;
    double a = 0, b = 0, c = 0, g = 0, p = 0;
    std::vector<Knot> knots;  // the cubic's, values in units of tau
    Model term;
    double core(double h) const;
    double evaluate(double tau, double h, double x) const;
    nlohmann::json to_json() const;
    // Throws FitError on a missing, garbled or non-finite coefficient, an unknown shape, a bend
    // coefficient without a bend, a cubic with a nonzero a, b or c or with knots that
    // check_knots refuses, knots on a bend, or a slew term with a core
    static Effort from_json(const nlohmann::json& json);
};
Effort in_units_of_tau(const EffortFit& fit, const Line& line, double tau);

// tau is the mean slope of the reference inverter's two delay lines in ps, p_inv the mean
// intercept over tau; throws FitError unless tau is positive and finite
struct Inverter {
    double tau = 0, p_inv = 0;
};
Inverter reference_inverter(const Line& rise, const Line& fall);

// Fitted g and p less those of the same line through the runs, in units of tau; each may
// differ by 0.05 at most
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

// Worst share of the bound of one bend at the study efforts
struct BendScore {
    Bend bend = Bend::none;
    double ratio = 0;  // worst share of 5% or 2 ps
    int points = 0;
    std::string where;
};
// The simplest bend whose worst share is at most 1, or none when no bend meets the bound.
// Throws FitError on a score of no point or a non-finite share
bool choose_bend(const std::vector<BendScore>& scores, Bend& chosen);

}  // namespace opcorner::fit
