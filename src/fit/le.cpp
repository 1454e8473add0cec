// Logical-effort fit of the fanout sweep
#include "fit/le.h"

#include <algorithm>
#include <cmath>

namespace opcorner::fit {

namespace {

const std::vector<std::pair<Bend, const char*>>& bend_names() {
    static const std::vector<std::pair<Bend, const char*>> names{
        {Bend::none, "none"}, {Bend::sqrt, "sqrt h"}, {Bend::log, "ln h"}, {Bend::hlog, "h ln h"}};
    return names;
}

// Core basis {1, h} and the bend's own term
Basis core_basis(Bend bend) {
    Basis basis{std::string("core ") + bend_name(bend), {Term::one, Term::linear}, {}, {}};
    if (bend == Bend::sqrt) basis.core.push_back(Term::sqrt);
    if (bend == Bend::log) basis.core.push_back(Term::log);
    if (bend == Bend::hlog) basis.core.push_back(Term::hlog);
    return basis;
}

double number(const nlohmann::json& json, const char* key) {
    if (!json.contains(key)) throw FitError(std::string("logical-effort model has no ") + key);
    if (!json.at(key).is_number()) throw FitError(std::string("logical-effort model has a garbled ") + key);
    double value = json.at(key).get<double>();
    if (!std::isfinite(value)) throw FitError(std::string("logical-effort model has a non-finite ") + key);
    return value;
}

}  // namespace

bool at_reference_slew(double x) { return std::fabs(x - 1.0) <= kReferenceSlewTolerance; }

bool same_effort(double a, double b) { return std::fabs(a - b) <= kEffortTolerance * std::max(std::fabs(a), std::fabs(b)); }

const std::vector<Bend>& all_bends() {
    static const std::vector<Bend> bends{Bend::none, Bend::sqrt, Bend::log, Bend::hlog};
    return bends;
}

const char* bend_name(Bend bend) {
    for (const auto& [candidate, name] : bend_names())
        if (candidate == bend) return name;
    throw FitError("unknown bend");
}

Bend bend_from_name(const std::string& name) {
    for (const auto& [bend, candidate] : bend_names())
        if (name == candidate) return bend;
    throw FitError("unknown bend shape '" + name + "'; the shapes are none, sqrt h, ln h and h ln h");
}

double bend_value(Bend bend, double h) {
    if (!(h > 0) || !std::isfinite(h)) throw FitError("bend at non-positive effort " + std::to_string(h));
    switch (bend) {
    case Bend::none: return 0;
    case Bend::sqrt: return std::sqrt(h);
    case Bend::log: return std::log(h);
    case Bend::hlog: return h * std::log(h);
    }
    throw FitError("unknown bend");
}

double EffortFit::core(double h) const { return a + b * h + c * bend_value(bend, h); }

double EffortFit::evaluate(double h, double x) const { return core(h) + term.evaluate(h, x); }

EffortFit fit_effort(const std::vector<Sample>& samples, Bend bend, const std::vector<Term>& slew,
                     const std::vector<Term>& load) {
    if (std::find(slew.begin(), slew.end(), Term::one) != slew.end())
        throw FitError("a slew term of one would vanish everywhere");

    // Fit the core through the runs at s_ref
    std::vector<Sample> at_reference;
    for (const Sample& sample : samples)
        if (at_reference_slew(sample.x)) at_reference.push_back(sample);
    auto core = fit_model(at_reference, core_basis(bend));
    EffortFit fit;
    fit.bend = bend;
    fit.a = core.coefficients.at(0);
    fit.b = core.coefficients.at(1);
    fit.c = bend == Bend::none ? 0.0 : core.coefficients.at(2);
    fit.term.basis = {"slew term", {}, slew, load};
    if (fit.term.basis.size() == 0) return fit;

    // Fit the slew term to what the core leaves elsewhere, weighted by the measured values
    std::vector<Sample> residuals;
    std::vector<double> measured;
    for (const Sample& sample : samples) {
        if (at_reference_slew(sample.x)) continue;
        residuals.push_back({sample.h, sample.x, sample.value - fit.core(sample.h)});
        measured.push_back(sample.value);
    }
    fit.term = fit_model(residuals, fit.term.basis, measured);
    return fit;
}

Line model_line(const EffortFit& fit, const std::vector<double>& efforts) {
    std::vector<double> values;
    for (double h : efforts) values.push_back(fit.core(h));
    return fit_line(efforts, values);
}

double Effort::evaluate(double tau, double h, double x) const {
    return tau * (a + b * h + c * bend_value(bend, h) + term.evaluate(h, x));
}

nlohmann::json Effort::to_json() const {
    return {{"bend", bend_name(bend)}, {"a", a}, {"b", b}, {"c", c}, {"g", g}, {"p", p}, {"term", term.to_json()}};
}

Effort Effort::from_json(const nlohmann::json& json) {
    Effort effort;
    if (!json.is_object()) throw FitError("garbled logical-effort model: not an object");
    if (!json.contains("bend") || !json.at("bend").is_string()) throw FitError("logical-effort model has no bend shape");
    effort.bend = bend_from_name(json.at("bend").get<std::string>());
    effort.a = number(json, "a");
    effort.b = number(json, "b");
    effort.c = number(json, "c");
    effort.g = number(json, "g");
    effort.p = number(json, "p");
    if (effort.bend == Bend::none && effort.c != 0) throw FitError("logical-effort model has a bend coefficient and no bend");
    if (!json.contains("term")) throw FitError("logical-effort model has no slew term");
    effort.term = Model::from_json(json.at("term"));
    if (!effort.term.basis.core.empty()) throw FitError("a slew term with a core does not vanish at s_ref");
    for (double coefficient : effort.term.coefficients)
        if (!std::isfinite(coefficient)) throw FitError("logical-effort model has a non-finite slew coefficient");
    return effort;
}

Effort in_units_of_tau(const EffortFit& fit, const Line& line, double tau) {
    if (!std::isfinite(tau) || !(tau > 0)) throw FitError("tau must be positive and finite");
    Effort effort{fit.bend, fit.a / tau, fit.b / tau, fit.c / tau, line.slope / tau, line.intercept / tau, fit.term};
    for (double& coefficient : effort.term.coefficients) coefficient /= tau;
    return effort;
}

Inverter reference_inverter(const Line& rise, const Line& fall) {
    double tau = 0.5 * (rise.slope + fall.slope);
    if (!std::isfinite(tau) || !(tau > 0))
        throw FitError("the reference inverter gives tau " + std::to_string(tau) + " ps");
    double p_inv = 0.5 * (rise.intercept + fall.intercept) / tau;
    if (!std::isfinite(p_inv)) throw FitError("the reference inverter gives a non-finite p_inv");
    return {tau, p_inv};
}

bool LineDifference::misses() const { return std::fabs(g) > kEffortLimit || std::fabs(p) > kEffortLimit; }

LineDifference line_difference(const Effort& effort, double tau, const Line& line) {
    if (!std::isfinite(tau) || !(tau > 0)) throw FitError("tau must be positive and finite");
    LineDifference difference{effort.g - line.slope / tau, effort.p - line.intercept / tau};
    if (!std::isfinite(difference.g) || !std::isfinite(difference.p)) throw FitError("non-finite g or p difference");
    return difference;
}

void Largest::take(double candidate, const std::string& place) {
    if (!std::isfinite(candidate)) throw FitError("non-finite value at " + place);
    if (count++ == 0 || std::fabs(candidate) > std::fabs(value)) {
        value = candidate;
        where = place;
    }
}

bool choose_bend(const std::vector<BendScore>& scores, Bend& chosen) {
    for (const auto& score : scores) {
        if (score.points == 0) throw FitError(std::string("bend ") + bend_name(score.bend) + " was scored at no point");
        if (!std::isfinite(score.ratio)) throw FitError(std::string("bend ") + bend_name(score.bend) + " has a non-finite score");
    }
    // The simplest that meets the bound, in the order of all_bends
    for (Bend bend : all_bends())
        for (const auto& score : scores)
            if (score.bend == bend && score.ratio <= 1) {
                chosen = bend;
                return true;
            }
    return false;
}

}  // namespace opcorner::fit
