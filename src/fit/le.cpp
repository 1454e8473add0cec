// Logical-effort fit of the fanout sweep
#include "fit/le.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

namespace opcorner::fit {

namespace {

const std::vector<std::pair<Bend, const char*>>& bend_names() {
    static const std::vector<std::pair<Bend, const char*>> names{
        {Bend::none, "none"},
        {Bend::sqrt, "sqrt h"},
        {Bend::log, "ln h"},
        {Bend::hlog, "h ln h"},
        {Bend::cubic, "monotone cubic in ln h"}};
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

std::string effort_text(double h) {
    std::ostringstream text;
    text << std::setprecision(12) << h;
    return text.str();
}

// Tangents in ln h: inside, the weighted harmonic mean of the adjacent secants (Fritsch and
// Butland's form of Fritsch and Carlson's), or zero where they differ in sign or one is flat. Each
// end takes the three-point formula rather than the end secant, because slew grows about like h
// near h = 16, and the end secant made the last interval overshoot: it left 17 of 174 slew models
// of a 12 ps run of 8767a3d over the bound at h = 6 and 12, against 6 with this formula
std::vector<double> cubic_tangents(const std::vector<double>& t, const std::vector<double>& y) {
    std::size_t n = t.size();
    std::vector<double> width(n - 1), secant(n - 1), tangent(n, 0.0);
    for (std::size_t i = 0; i + 1 < n; ++i) {
        width[i] = t[i + 1] - t[i];
        secant[i] = (y[i + 1] - y[i]) / width[i];
    }
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (!(secant[i - 1] * secant[i] > 0)) continue;
        double before = 2 * width[i] + width[i - 1], after = width[i] + 2 * width[i - 1];
        tangent[i] = (before + after) / (before / secant[i - 1] + after / secant[i]);
    }

    // Keep each end tangent to the sign of its secant, and within three times it where the secants turn
    auto end = [](double near_width, double far_width, double near, double far) {
        double value = ((2 * near_width + far_width) * near - near_width * far) / (near_width + far_width);
        if (!(value * near > 0)) return 0.0;
        if (near * far < 0 && std::fabs(value) > 3 * std::fabs(near)) return 3 * near;
        return value;
    };
    tangent.front() = end(width.front(), width[1], secant.front(), secant[1]);
    tangent.back() = end(width.back(), width[n - 3], secant.back(), secant[n - 3]);

    // Scale each interval's pair into alpha^2 + beta^2 <= 9, where the piece stays monotone
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            tangent[i] = tangent[i + 1] = 0;
            continue;
        }
        double alpha = tangent[i] / secant[i], beta = tangent[i + 1] / secant[i];
        double radius = alpha * alpha + beta * beta;
        if (radius <= 9) continue;
        double scale = 3 / std::sqrt(radius);
        tangent[i] = scale * alpha * secant[i];
        tangent[i + 1] = scale * beta * secant[i];
    }
    return tangent;
}

Knot knot_from_json(const nlohmann::json& json) {
    if (!json.is_object() || !json.contains("effort") || !json.contains("value"))
        throw FitError("logical-effort model has a garbled knot: " + json.dump());
    Knot knot;
    for (const auto& [key, field] : {std::pair{"effort", &knot.h}, std::pair{"value", &knot.value}}) {
        if (!json.at(key).is_number()) throw FitError(std::string("logical-effort model has a knot with a garbled ") + key);
        *field = json.at(key).get<double>();
    }
    return knot;
}

}  // namespace

bool at_reference_slew(double x) { return std::fabs(x - 1.0) <= kReferenceSlewTolerance; }

bool same_effort(double a, double b) { return std::fabs(a - b) <= kEffortTolerance * std::max(std::fabs(a), std::fabs(b)); }

const std::vector<Bend>& all_bends() {
    static const std::vector<Bend> bends{Bend::none, Bend::sqrt, Bend::log, Bend::hlog, Bend::cubic};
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
    throw FitError("unknown bend shape '" + name +
                   "'; the shapes are none, sqrt h, ln h, h ln h and monotone cubic in ln h");
}

double bend_value(Bend bend, double h) {
    if (!(h > 0) || !std::isfinite(h)) throw FitError("bend at non-positive effort " + std::to_string(h));
    switch (bend) {
    case Bend::none: return 0;
    case Bend::sqrt: return std::sqrt(h);
    case Bend::log: return std::log(h);
    case Bend::hlog: return h * std::log(h);
    case Bend::cubic: throw FitError("the monotone cubic in ln h has no fixed shape u(h)");
    }
    throw FitError("unknown bend");
}

void check_knots(const std::vector<Knot>& knots) {
    if (knots.size() < 3)
        throw FitError("the monotone cubic has " + std::to_string(knots.size()) + " knots, fewer than three");
    for (std::size_t i = 0; i < knots.size(); ++i) {
        const Knot& knot = knots[i];
        if (!std::isfinite(knot.h) || !(knot.h > 0))
            throw FitError("the monotone cubic has a knot at effort " + effort_text(knot.h) + ", not positive and finite");
        if (!std::isfinite(knot.value))
            throw FitError("the monotone cubic has a non-finite value at h = " + effort_text(knot.h));
        if (i == 0) continue;
        if (same_effort(knots[i - 1].h, knot.h))
            throw FitError("the monotone cubic repeats its knot at h = " + effort_text(knot.h));
        if (knots[i - 1].h > knot.h)
            throw FitError("the monotone cubic's knot at h = " + effort_text(knot.h) + " follows one at h = " +
                           effort_text(knots[i - 1].h) + ", out of order");
    }
}

double monotone_cubic(const std::vector<Knot>& knots, double h) {
    check_knots(knots);
    const double low = knots.front().h, high = knots.back().h;
    if (!(h >= low * (1 - kEffortTolerance)) || !(h <= high * (1 + kEffortTolerance)))
        throw FitError("h = " + effort_text(h) + " lies outside the monotone cubic's knots, h = " + effort_text(low) +
                       " to " + effort_text(high));
    std::vector<double> t, y;
    for (const Knot& knot : knots) {
        t.push_back(std::log(knot.h));
        y.push_back(knot.value);
    }
    auto tangent = cubic_tangents(t, y);

    // Evaluate the Hermite piece of the interval that holds ln h
    double at = std::clamp(std::log(h), t.front(), t.back());
    std::size_t i = std::upper_bound(t.begin(), t.end(), at) - t.begin();
    i = std::clamp<std::size_t>(i, 1, t.size() - 1) - 1;
    double width = t[i + 1] - t[i], s = (at - t[i]) / width;
    double s2 = s * s, s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * y[i] + (s3 - 2 * s2 + s) * width * tangent[i] + (-2 * s3 + 3 * s2) * y[i + 1] +
           (s3 - s2) * width * tangent[i + 1];
}

double EffortFit::core(double h) const {
    if (bend == Bend::cubic) return monotone_cubic(knots, h);
    return a + b * h + c * bend_value(bend, h);
}

double EffortFit::evaluate(double h, double x) const { return core(h) + term.evaluate(h, x); }

namespace {

// One knot per effort of the runs at s_ref, and one under every run elsewhere
std::vector<Knot> cubic_knots(const std::vector<Sample>& samples, const std::vector<Sample>& at_reference) {
    std::vector<Knot> knots;
    for (const Sample& sample : at_reference) {
        for (const Knot& knot : knots)
            if (same_effort(knot.h, sample.h))
                throw FitError("two runs at s_ref share h = " + effort_text(sample.h) +
                               ", where the monotone cubic takes one knot");
        knots.push_back({sample.h, sample.value});
    }
    std::sort(knots.begin(), knots.end(), [](const Knot& a, const Knot& b) { return a.h < b.h; });
    check_knots(knots);
    for (const Sample& sample : samples)
        if (std::none_of(knots.begin(), knots.end(), [&](const Knot& knot) { return same_effort(knot.h, sample.h); }))
            throw FitError("the run at h = " + effort_text(sample.h) + " and x = " + effort_text(sample.x) +
                           " has no run at s_ref at its effort, which the monotone cubic needs as a knot");
    return knots;
}

}  // namespace

EffortFit fit_effort(const std::vector<Sample>& samples, Bend bend, const std::vector<Term>& slew,
                     const std::vector<Term>& load) {
    if (std::find(slew.begin(), slew.end(), Term::one) != slew.end())
        throw FitError("a slew term of one would vanish everywhere");

    // Fit the core through the runs at s_ref
    std::vector<Sample> at_reference;
    for (const Sample& sample : samples)
        if (at_reference_slew(sample.x)) at_reference.push_back(sample);
    EffortFit fit;
    fit.bend = bend;
    if (bend == Bend::cubic) {
        fit.knots = cubic_knots(samples, at_reference);
    } else {
        auto core = fit_model(at_reference, core_basis(bend));
        fit.a = core.coefficients.at(0);
        fit.b = core.coefficients.at(1);
        fit.c = bend == Bend::none ? 0.0 : core.coefficients.at(2);
    }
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

double Effort::core(double h) const {
    if (bend == Bend::cubic) return monotone_cubic(knots, h);
    return a + b * h + c * bend_value(bend, h);
}

double Effort::evaluate(double tau, double h, double x) const { return tau * (core(h) + term.evaluate(h, x)); }

nlohmann::json Effort::to_json() const {
    nlohmann::json out{{"bend", bend_name(bend)}, {"a", a}, {"b", b}, {"c", c}, {"g", g}, {"p", p}, {"term", term.to_json()}};
    if (bend != Bend::cubic) return out;
    out["knots"] = nlohmann::json::array();
    for (const Knot& knot : knots) out["knots"].push_back({{"effort", knot.h}, {"value", knot.value}});
    return out;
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

    // Knots of the cubic, which carries no a, b or c
    if (effort.bend == Bend::cubic) {
        if (effort.a != 0 || effort.b != 0 || effort.c != 0)
            throw FitError("logical-effort model has a monotone cubic with a nonzero a, b or c");
        if (!json.contains("knots") || !json.at("knots").is_array())
            throw FitError("logical-effort model has a monotone cubic without knots");
        for (const auto& knot : json.at("knots")) effort.knots.push_back(knot_from_json(knot));
        check_knots(effort.knots);
    } else if (json.contains("knots")) {
        throw FitError(std::string("logical-effort model has knots on the bend ") + bend_name(effort.bend));
    }
    if (!json.contains("term")) throw FitError("logical-effort model has no slew term");
    effort.term = Model::from_json(json.at("term"));
    if (!effort.term.basis.core.empty()) throw FitError("a slew term with a core does not vanish at s_ref");
    for (double coefficient : effort.term.coefficients)
        if (!std::isfinite(coefficient)) throw FitError("logical-effort model has a non-finite slew coefficient");
    return effort;
}

Effort in_units_of_tau(const EffortFit& fit, const Line& line, double tau) {
    if (!std::isfinite(tau) || !(tau > 0)) throw FitError("tau must be positive and finite");
    Effort effort;
    effort.bend = fit.bend;
    effort.a = fit.a / tau;
    effort.b = fit.b / tau;
    effort.c = fit.c / tau;
    effort.g = line.slope / tau;
    effort.p = line.intercept / tau;
    effort.term = fit.term;
    for (double& coefficient : effort.term.coefficients) coefficient /= tau;
    for (const Knot& knot : fit.knots) effort.knots.push_back({knot.h, knot.value / tau});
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
