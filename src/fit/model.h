// Logical-effort model with an additive slew term
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace opcorner::fit {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One basis function of x = s/s_ref or of h
enum class Term { one, linear, sqrt, log, square, hlog };  // hlog is h ln h
double term_value(Term term, double value);
const char* term_name(Term term);
Term term_from_name(const std::string& name);  // throws FitError on an unknown name

// value(h, x) = sum over core of c_j B_j(h)
//             + sum over slew x load of c_ij (A_i(x) - A_i(1)) B_j(h)
// With core = {one, linear} the value at x = 1 is exactly c_0 + c_1 h, the logical-effort
// line tau (g h + p), and the slew part vanishes there
struct Basis {
    std::string name;
    std::vector<Term> core{Term::one, Term::linear};
    std::vector<Term> slew;  // A_i, never Term::one
    std::vector<Term> load;  // B_j
    std::size_t size() const { return core.size() + slew.size() * load.size(); }
    std::vector<double> row(double h, double x) const;
};

struct Sample {
    double h = 0;      // electrical effort C/Cin
    double x = 0;      // input slew over s_ref
    double value = 0;  // ps; delay may be zero or negative
};

// Relative weights use max(|value|, floor) so that the 2 ps part of the bound counts as
// much as the 5% part: floor = 2 ps / 5% = 40 ps
constexpr double kWeightFloorPs = 40.0;

struct Model {
    Basis basis;
    std::vector<double> coefficients;
    double evaluate(double h, double x) const;
    // Core line at x = 1 in ps: intercept and slope per unit h (core must start {one, linear})
    double intercept() const;
    double slope() const;
    nlohmann::json to_json() const;
    static Model from_json(const nlohmann::json& json);  // throws FitError when garbled
};

// Weighted linear least squares by Eigen's QR; throws FitError with fewer samples than
// terms, a non-finite sample or a non-finite coefficient
Model fit_model(const std::vector<Sample>& samples, const Basis& basis);

// Same, with each row weighted by its entry of scale_ps instead of its own value. Use it to fit
// a residual with the weights of the measured values it was taken from
Model fit_model(const std::vector<Sample>& samples, const Basis& basis, const std::vector<double>& scale_ps);

// Same weighted least-squares line v = a + b h, for comparing g and p
struct Line {
    double intercept = 0, slope = 0;
};
Line fit_line(const std::vector<double>& h, const std::vector<double>& value);

// Error of a model value against a simulated one, as a fraction of the bound
// max(pct/100 |reference|, floor_ps): 1.0 sits exactly on the bound
double bound_ratio(double model, double reference, double pct, double floor_ps);

// Candidate bases, simplest first; the full ones add sqrt h and ln h (and squares) at x = 1,
// so their line at s_ref is a least-squares line through the model rather than its core
std::vector<Basis> candidate_bases();
Basis basis_by_name(const std::string& name);  // throws FitError on an unknown name

}  // namespace opcorner::fit
