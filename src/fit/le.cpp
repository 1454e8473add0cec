// Logical-effort fit of the fanout sweep
#include "fit/le.h"

#include <algorithm>
#include <cmath>

namespace opcorner::fit {

bool at_reference_slew(double x) { return std::fabs(x - 1.0) <= kReferenceSlewTolerance; }

double EffortFit::evaluate(double h, double x) const { return line.intercept + line.slope * h + term.evaluate(h, x); }

EffortFit fit_effort(const std::vector<Sample>& samples, const std::vector<Term>& slew, const std::vector<Term>& load) {
    if (std::find(slew.begin(), slew.end(), Term::one) != slew.end())
        throw FitError("a slew term of one would vanish everywhere");

    // Fit the line through the runs at s_ref
    std::vector<double> h, value;
    for (const Sample& sample : samples)
        if (at_reference_slew(sample.x)) {
            h.push_back(sample.h);
            value.push_back(sample.value);
        }
    EffortFit fit;
    fit.line = fit_line(h, value);
    fit.term.basis = {"slew term", {}, slew, load};
    if (fit.term.basis.size() == 0) return fit;

    // Fit the slew term to what the line leaves elsewhere, weighted by the measured values
    std::vector<Sample> residuals;
    std::vector<double> measured;
    for (const Sample& sample : samples) {
        if (at_reference_slew(sample.x)) continue;
        residuals.push_back({sample.h, sample.x, sample.value - fit.line.intercept - fit.line.slope * sample.h});
        measured.push_back(sample.value);
    }
    fit.term = fit_model(residuals, fit.term.basis, measured);
    return fit;
}

double Effort::evaluate(double tau, double h, double x) const { return tau * (g * h + p + term.evaluate(h, x)); }

nlohmann::json Effort::to_json() const { return {{"g", g}, {"p", p}, {"term", term.to_json()}}; }

Effort Effort::from_json(const nlohmann::json& json) {
    Effort effort;
    try {
        effort.g = json.at("g").get<double>();
        effort.p = json.at("p").get<double>();
        effort.term = Model::from_json(json.at("term"));
    } catch (const nlohmann::json::exception& error) {
        throw FitError(std::string("garbled logical-effort model: ") + error.what());
    }
    if (!std::isfinite(effort.g) || !std::isfinite(effort.p)) throw FitError("non-finite g or p");
    if (!effort.term.basis.core.empty()) throw FitError("a slew term with a core does not vanish at s_ref");
    return effort;
}

Effort in_units_of_tau(const EffortFit& fit, double tau) {
    if (!std::isfinite(tau) || !(tau > 0)) throw FitError("tau must be positive and finite");
    Effort effort{fit.line.slope / tau, fit.line.intercept / tau, fit.term};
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

}  // namespace opcorner::fit
