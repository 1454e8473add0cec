// Logical-effort model fit
#include "fit/model.h"

#include <algorithm>
#include <array>
#include <cmath>

#include <Eigen/Dense>

namespace opcorner::fit {

namespace {

constexpr std::array<std::pair<Term, const char*>, 6> kTermNames{{
    {Term::one, "one"},
    {Term::linear, "linear"},
    {Term::sqrt, "sqrt"},
    {Term::log, "log"},
    {Term::square, "square"},
    {Term::hlog, "hlog"},
}};

bool finite(double value) { return std::isfinite(value); }

nlohmann::json names(const std::vector<Term>& terms) {
    auto list = nlohmann::json::array();
    for (Term term : terms) list.push_back(term_name(term));
    return list;
}

std::vector<Term> terms_from(const nlohmann::json& json, const char* key) {
    std::vector<Term> terms;
    for (const auto& name : json.at(key)) terms.push_back(term_from_name(name.get<std::string>()));
    return terms;
}

void require_size(const Model& model) {
    if (model.coefficients.size() != model.basis.size())
        throw FitError("model " + model.basis.name + " has " +
                       std::to_string(model.coefficients.size()) + " coefficients for " +
                       std::to_string(model.basis.size()) + " basis terms");
}

}  // namespace

double term_value(Term term, double value) {
    switch (term) {
    case Term::one: return 1.0;
    case Term::linear: return value;
    case Term::square: return value * value;
    case Term::sqrt:
    case Term::log:
    case Term::hlog:
        if (!(value > 0))
            throw FitError(std::string(term_name(term)) + " term of non-positive value " +
                           std::to_string(value));
        if (term == Term::sqrt) return std::sqrt(value);
        return term == Term::log ? std::log(value) : value * std::log(value);
    }
    throw FitError("unknown term");
}

const char* term_name(Term term) {
    for (const auto& [candidate, name] : kTermNames)
        if (candidate == term) return name;
    throw FitError("unknown term");
}

Term term_from_name(const std::string& name) {
    for (const auto& [term, candidate] : kTermNames)
        if (name == candidate) return term;
    throw FitError("unknown basis term '" + name + "'");
}

std::vector<double> Basis::row(double h, double x) const {
    std::vector<double> values;
    values.reserve(size());
    for (Term term : core) values.push_back(term_value(term, h));
    for (Term slew_term : slew) {
        double shift = term_value(slew_term, x) - term_value(slew_term, 1.0);
        for (Term load_term : load) values.push_back(shift * term_value(load_term, h));
    }
    return values;
}

double Model::evaluate(double h, double x) const {
    require_size(*this);
    std::vector<double> values = basis.row(h, x);
    double sum = 0;
    for (std::size_t i = 0; i < values.size(); ++i) sum += values[i] * coefficients[i];
    return sum;
}

double Model::intercept() const {
    require_size(*this);
    if (basis.core != std::vector<Term>{Term::one, Term::linear})
        throw FitError("basis " + basis.name + " has no {one, linear} core");
    return coefficients[0];
}

double Model::slope() const {
    intercept();
    return coefficients[1];
}

nlohmann::json Model::to_json() const {
    return {{"name", basis.name},
            {"core", names(basis.core)},
            {"slew", names(basis.slew)},
            {"load", names(basis.load)},
            {"coefficients", coefficients}};
}

Model Model::from_json(const nlohmann::json& json) {
    Model model;
    try {
        model.basis.name = json.at("name").get<std::string>();
        model.basis.core = terms_from(json, "core");
        model.basis.slew = terms_from(json, "slew");
        model.basis.load = terms_from(json, "load");
        model.coefficients = json.at("coefficients").get<std::vector<double>>();
    } catch (const nlohmann::json::exception& error) {
        throw FitError(std::string("garbled model: ") + error.what());
    }
    require_size(model);
    return model;
}

Model fit_model(const std::vector<Sample>& samples, const Basis& basis) {
    std::vector<double> scale_ps;
    for (const Sample& sample : samples) scale_ps.push_back(sample.value);
    return fit_model(samples, basis, scale_ps);
}

Model fit_model(const std::vector<Sample>& samples, const Basis& basis, const std::vector<double>& scale_ps) {
    if (scale_ps.size() != samples.size())
        throw FitError("fit has " + std::to_string(samples.size()) + " samples and " +
                       std::to_string(scale_ps.size()) + " weights");
    const auto rows = static_cast<Eigen::Index>(samples.size());
    const auto columns = static_cast<Eigen::Index>(basis.size());
    if (rows < columns)
        throw FitError("basis " + basis.name + " needs " + std::to_string(columns) +
                       " samples, got " + std::to_string(rows));

    // Build the weighted system
    Eigen::MatrixXd matrix(rows, columns);
    Eigen::VectorXd target(rows);
    for (Eigen::Index r = 0; r < rows; ++r) {
        const Sample& sample = samples[r];
        if (!finite(sample.h) || !finite(sample.x) || !finite(sample.value) || !finite(scale_ps[r]))
            throw FitError("non-finite sample at row " + std::to_string(r));
        double weight = 1.0 / std::max(std::abs(scale_ps[r]), kWeightFloorPs);
        std::vector<double> values = basis.row(sample.h, sample.x);
        for (Eigen::Index c = 0; c < columns; ++c) matrix(r, c) = weight * values[c];
        target(r) = weight * sample.value;
    }

    // Scale columns to unit norm so that the rank threshold is relative per term
    Eigen::VectorXd scale = matrix.colwise().norm().transpose();
    for (Eigen::Index c = 0; c < columns; ++c) {
        if (!(scale(c) > 0))
            throw FitError("rank-deficient fit for basis " + basis.name + ": term " +
                           std::to_string(c) + " is zero on every sample");
        matrix.col(c) /= scale(c);
    }

    // Solve by pivoted QR
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(matrix);
    qr.setThreshold(1e-10);
    if (qr.rank() < columns)
        throw FitError("rank-deficient fit for basis " + basis.name + ": rank " +
                       std::to_string(qr.rank()) + " of " + std::to_string(columns));
    Eigen::VectorXd solution = qr.solve(target).cwiseQuotient(scale);

    Model model{basis, std::vector<double>(solution.data(), solution.data() + columns)};
    if (!std::all_of(model.coefficients.begin(), model.coefficients.end(), finite))
        throw FitError("non-finite coefficient in basis " + basis.name);
    return model;
}

Line fit_line(const std::vector<double>& h, const std::vector<double>& value) {
    if (h.size() != value.size())
        throw FitError("line fit has " + std::to_string(h.size()) + " h values and " +
                       std::to_string(value.size()) + " values");
    if (h.size() < 2) throw FitError("line fit needs at least 2 points");
    if (std::all_of(h.begin(), h.end(), [&](double item) { return item == h.front(); }))
        throw FitError("line fit has every point at the same h");

    // Fit the plain core at x = 1
    std::vector<Sample> samples;
    for (std::size_t i = 0; i < h.size(); ++i) samples.push_back({h[i], 1.0, value[i]});
    Model model = fit_model(samples, basis_by_name("le"));
    return {model.coefficients[0], model.coefficients[1]};
}

double bound_ratio(double model, double reference, double pct, double floor_ps) {
    if (!finite(model) || !finite(reference) || !finite(pct) || !finite(floor_ps))
        throw FitError("non-finite input to bound check");
    if (pct <= 0 || floor_ps <= 0) throw FitError("bound needs a positive percentage and floor");
    return std::abs(model - reference) / std::max(pct / 100.0 * std::abs(reference), floor_ps);
}

std::vector<Basis> candidate_bases() {
    using T = Term;
    const std::vector<Term> core{T::one, T::linear};
    return {
        {"le", core, {}, {}},
        {"lin1", core, {T::linear}, {T::one}},
        {"lin2", core, {T::linear}, {T::one, T::linear}},
        {"t2x2", core, {T::linear, T::log}, {T::one, T::linear}},
        {"t3x3", core, {T::linear, T::sqrt, T::log}, {T::one, T::linear, T::log}},
        {"t3x4", core, {T::linear, T::sqrt, T::log}, {T::one, T::linear, T::sqrt, T::log}},
        {"t4x4", core, {T::linear, T::sqrt, T::log, T::square}, {T::one, T::linear, T::sqrt, T::log}},
        {"full4x4", {T::one, T::linear, T::sqrt, T::log}, {T::linear, T::sqrt, T::log}, {T::one, T::linear, T::sqrt, T::log}},
        {"full5x4", {T::one, T::linear, T::sqrt, T::log}, {T::linear, T::sqrt, T::log, T::square},
         {T::one, T::linear, T::sqrt, T::log}},
        {"full5x5", {T::one, T::linear, T::sqrt, T::log, T::square}, {T::linear, T::sqrt, T::log, T::square},
         {T::one, T::linear, T::sqrt, T::log, T::square}},
    };
}

Basis basis_by_name(const std::string& name) {
    for (Basis& basis : candidate_bases())
        if (basis.name == name) return basis;
    throw FitError("unknown basis '" + name + "'");
}

}  // namespace opcorner::fit
