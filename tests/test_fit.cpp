// Model fit tests
#include <cmath>
#include <iostream>
#include <limits>

#include <gtest/gtest.h>

#include "fit/model.h"

using namespace opcorner::fit;

namespace {

void step(const std::string& text) { std::cout << "[fit] " << text << std::endl; }

// Expect a FitError and print its message
template <typename Call>
void expect_error(Call call) {
    try {
        call();
        ADD_FAILURE() << "no FitError thrown";
    } catch (const FitError& error) {
        std::cout << "[fit]   error: " << error.what() << std::endl;
    }
}

// Build the 7 x 7 grid, x and h doubling
std::vector<std::pair<double, double>> grid() {
    std::vector<std::pair<double, double>> points;
    for (double x = 0.125; x <= 8.0; x *= 2)
        for (double h = 0.25; h <= 16.0; h *= 2) points.push_back({h, x});
    return points;
}

std::vector<Sample> sample_model(const Model& model) {
    std::vector<Sample> samples;
    for (auto [h, x] : grid()) samples.push_back({h, x, model.evaluate(h, x)});
    return samples;
}

Model known_model(const std::string& name) {
    Model model{basis_by_name(name), {}};
    for (std::size_t i = 0; i < model.basis.size(); ++i)
        model.coefficients.push_back(std::pow(-1.0, i) * (3.0 + 1.5 * i));
    return model;
}

}  // namespace

TEST(FitTerms, ValuesAndNames) {
    step("term values");
    EXPECT_EQ(term_value(Term::one, -3), 1.0);
    EXPECT_EQ(term_value(Term::linear, -3), -3.0);
    EXPECT_EQ(term_value(Term::square, -3), 9.0);
    EXPECT_DOUBLE_EQ(term_value(Term::sqrt, 4), 2.0);
    EXPECT_DOUBLE_EQ(term_value(Term::log, std::exp(2.0)), 2.0);

    step("sqrt and log of zero or below throw");
    EXPECT_THROW(term_value(Term::sqrt, 0), FitError);
    EXPECT_THROW(term_value(Term::log, 0), FitError);
    EXPECT_THROW(term_value(Term::log, -1e-12), FitError);
    EXPECT_NO_THROW(term_value(Term::log, 1e-12));

    step("names round trip, unknown name throws");
    for (Term term : {Term::one, Term::linear, Term::sqrt, Term::log, Term::square})
        EXPECT_EQ(term_from_name(term_name(term)), term);
    EXPECT_THROW(term_from_name("cube"), FitError);
}

TEST(FitBasis, RowLayoutAndCandidates) {
    step("row of t2x2 at h = 2, x = 4");
    Basis basis = basis_by_name("t2x2");
    std::vector<double> row = basis.row(2, 4);
    std::vector<double> expected{1, 2, 3, 3 * 2, std::log(4.0), std::log(4.0) * 2};
    ASSERT_EQ(row.size(), expected.size());
    for (std::size_t i = 0; i < row.size(); ++i) EXPECT_DOUBLE_EQ(row[i], expected[i]);

    step("candidate sizes, simplest first");
    std::vector<std::pair<std::string, std::size_t>> sizes{
        {"le", 2},   {"lin1", 3},     {"lin2", 4},     {"t2x2", 6},    {"t3x3", 11},
        {"t3x4", 14}, {"t4x4", 18}, {"full4x4", 16}, {"full5x4", 20}, {"full5x5", 25}};
    std::vector<Basis> bases = candidate_bases();
    ASSERT_EQ(bases.size(), sizes.size());
    for (std::size_t i = 0; i < bases.size(); ++i) {
        EXPECT_EQ(bases[i].name, sizes[i].first);
        EXPECT_EQ(bases[i].size(), sizes[i].second);
        const bool full = bases[i].name.rfind("full", 0) == 0;
        const Model model{bases[i], std::vector<double>(bases[i].size(), 1.0)};
        if (full) {
            EXPECT_THROW(model.slope(), FitError);
        } else {
            EXPECT_EQ(bases[i].core, (std::vector<Term>{Term::one, Term::linear}));
        }
    }
    EXPECT_THROW(basis_by_name("nobasis"), FitError);
}

TEST(FitModel, RecoversKnownCoefficients) {
    for (const std::string name : {"t2x2", "t4x4"}) {
        step("noiseless 7 x 7 grid, basis " + name);
        Model truth = known_model(name);
        Model fitted = fit_model(sample_model(truth), truth.basis);
        ASSERT_EQ(fitted.coefficients.size(), truth.coefficients.size());
        for (std::size_t i = 0; i < truth.coefficients.size(); ++i)
            EXPECT_NEAR(fitted.coefficients[i], truth.coefficients[i], 1e-7) << name << " term " << i;
    }
}

TEST(FitModel, CoreLineExactAtReferenceSlew) {
    step("evaluate(h, 1) equals intercept + slope h");
    Model truth = known_model("t3x4");
    Model fitted = fit_model(sample_model(truth), truth.basis);
    for (double h : {0.25, 1.0, 3.0, 16.0})
        EXPECT_DOUBLE_EQ(fitted.evaluate(h, 1), fitted.intercept() + fitted.slope() * h);

    step("intercept without a {one, linear} core throws");
    Model odd{{"odd", {Term::linear, Term::one}, {}, {}}, {1, 2}};
    EXPECT_THROW(odd.intercept(), FitError);
    EXPECT_THROW(odd.slope(), FitError);

    step("coefficient count mismatch throws");
    Model short_model{basis_by_name("lin2"), {1, 2, 3}};
    EXPECT_THROW(short_model.evaluate(1, 1), FitError);
}

TEST(FitModel, NegativeDelay) {
    step("v = -20 + 5 h + 30 ln x by t2x2");
    std::vector<Sample> samples;
    for (auto [h, x] : grid()) samples.push_back({h, x, -20 + 5 * h + 30 * std::log(x)});
    Model fitted = fit_model(samples, basis_by_name("t2x2"));
    double expected = -20 + 5 * 0.25 + 30 * std::log(0.125);
    EXPECT_LT(expected, -80);
    EXPECT_NEAR(fitted.evaluate(0.25, 0.125), expected, 1e-9);
    EXPECT_NEAR(fitted.intercept(), -20, 1e-9);
    EXPECT_NEAR(fitted.slope(), 5, 1e-9);
}

TEST(FitModel, RejectsBadSamples) {
    Basis basis = basis_by_name("lin2");
    std::vector<Sample> samples{{1, 0.5, 10}, {2, 2, 20}, {4, 0.5, 30}, {8, 2, 45}};

    step("exactly as many samples as terms fits, one fewer throws");
    EXPECT_NO_THROW(fit_model(samples, basis));
    EXPECT_THROW(fit_model({samples.begin(), samples.end() - 1}, basis), FitError);

    step("NaN and infinite samples throw");
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    for (Sample bad : {Sample{nan, 1, 10}, Sample{1, nan, 10}, Sample{1, 1, nan}, Sample{1, 1, inf}}) {
        std::vector<Sample> with_bad = samples;
        with_bad.push_back(bad);
        EXPECT_THROW(fit_model(with_bad, basis), FitError);
    }

    step("every sample at the same h and x throws");
    std::vector<Sample> same(10, Sample{3, 2, 25});
    expect_error([&] { fit_model(same, basis); });

    step("slew terms with every sample at x = 1 throw");
    std::vector<Sample> reference_slew{{1, 1, 10}, {2, 1, 20}, {4, 1, 30}, {8, 1, 45}};
    expect_error([&] { fit_model(reference_slew, basis); });
}

TEST(FitBound, JustPastEachLimit) {
    step("5% part: reference 100 ps, both signs");
    EXPECT_GT(bound_ratio(105.01, 100, 5, 2), 1);
    EXPECT_LT(bound_ratio(104.99, 100, 5, 2), 1);
    EXPECT_GT(bound_ratio(94.99, 100, 5, 2), 1);
    EXPECT_LT(bound_ratio(95.01, 100, 5, 2), 1);

    step("2 ps floor: reference 10 ps, both signs");
    EXPECT_GT(bound_ratio(12.01, 10, 5, 2), 1);
    EXPECT_LT(bound_ratio(11.99, 10, 5, 2), 1);
    EXPECT_GT(bound_ratio(7.99, 10, 5, 2), 1);
    EXPECT_LT(bound_ratio(8.01, 10, 5, 2), 1);

    step("negative reference uses its magnitude");
    EXPECT_NEAR(bound_ratio(-105, -100, 5, 2), 1.0, 1e-12);

    step("bad inputs throw");
    EXPECT_THROW(bound_ratio(std::nan(""), 10, 5, 2), FitError);
    EXPECT_THROW(bound_ratio(10, std::numeric_limits<double>::infinity(), 5, 2), FitError);
    EXPECT_THROW(bound_ratio(10, 10, 0, 2), FitError);
    EXPECT_THROW(bound_ratio(10, 10, 5, -1), FitError);
}

TEST(FitLine, ExactAndWeighted) {
    step("points of an exact line");
    Line exact = fit_line({1, 2, 3, 4, 5, 6}, {13, 18, 23, 28, 33, 38});
    EXPECT_NEAR(exact.intercept, 8, 1e-12);
    EXPECT_NEAR(exact.slope, 5, 1e-12);

    // Points (1, 10), (2, 20), (3, 400) have weights 1/40, 1/40, 1/400, so the squared weights
    // are 100 : 100 : 1. The normal equations are
    //   201 a + 303 b = 3400,  303 a + 509 b = 6200
    // with determinant 10500, giving b = 216000 / 10500 = 144/7 and
    // a = -148000 / 10500 = -296/21. Unweighted least squares gives b = 195 instead.
    step("three points with one large value");
    Line weighted = fit_line({1, 2, 3}, {10, 20, 400});
    EXPECT_NEAR(weighted.slope, 144.0 / 7, 1e-9);
    EXPECT_NEAR(weighted.intercept, -296.0 / 21, 1e-9);

    step("bad inputs throw");
    EXPECT_THROW(fit_line({1}, {10}), FitError);
    EXPECT_THROW(fit_line({1, 2}, {10}), FitError);
    EXPECT_THROW(fit_line({1, 2, 3}, {10, 20}), FitError);
    EXPECT_THROW(fit_line({2, 2, 2}, {10, 20, 30}), FitError);
    EXPECT_THROW(fit_line({1, 2, 3}, {10, std::nan(""), 30}), FitError);
}

TEST(FitLine, ConvexPointsAreNotTheChord) {
    step("v = 10 + 5 h + 3 sqrt h, h = 1..6, basis le at x = 1");
    auto value = [](double h) { return 10 + 5 * h + 3 * std::sqrt(h); };
    std::vector<Sample> samples;
    for (double h = 1; h <= 6; ++h) samples.push_back({h, 1, value(h)});
    Model fitted = fit_model(samples, basis_by_name("le"));

    double chord_slope = (value(6) - value(3)) / 3;
    double chord_intercept = value(3) - 3 * chord_slope;
    std::cout << "[fit] least-squares line " << fitted.intercept() << " + " << fitted.slope()
              << " h, chord " << chord_intercept << " + " << chord_slope << " h" << std::endl;
    EXPECT_GT(std::abs(fitted.intercept() - chord_intercept), 0.2);
    EXPECT_GT(std::abs(fitted.slope() - chord_slope), 0.05);

    step("fit_line on the same points gives the same line");
    std::vector<double> h, v;
    for (const Sample& sample : samples) h.push_back(sample.h), v.push_back(sample.value);
    Line line = fit_line(h, v);
    EXPECT_NEAR(line.intercept, fitted.intercept(), 1e-9);
    EXPECT_NEAR(line.slope, fitted.slope(), 1e-9);
}

TEST(FitJson, RoundTripAndGarbled) {
    step("round trip of a t3x3 model");
    Model truth = known_model("t3x3");
    Model back = Model::from_json(nlohmann::json::parse(truth.to_json().dump()));
    EXPECT_EQ(back.basis.name, "t3x3");
    EXPECT_EQ(back.basis.core, truth.basis.core);
    EXPECT_EQ(back.basis.slew, truth.basis.slew);
    EXPECT_EQ(back.basis.load, truth.basis.load);
    EXPECT_EQ(back.coefficients, truth.coefficients);
    EXPECT_EQ(back.evaluate(3, 0.5), truth.evaluate(3, 0.5));

    step("missing coefficients, unknown term, wrong count, wrong type throw");
    nlohmann::json missing = truth.to_json();
    missing.erase("coefficients");
    expect_error([&] { Model::from_json(missing); });

    nlohmann::json unknown = truth.to_json();
    unknown["load"][1] = "cube";
    expect_error([&] { Model::from_json(unknown); });

    nlohmann::json count = truth.to_json();
    count["coefficients"].erase(0);
    expect_error([&] { Model::from_json(count); });

    nlohmann::json type = truth.to_json();
    type["coefficients"][2] = nullptr;
    expect_error([&] { Model::from_json(type); });

    EXPECT_THROW(Model::from_json(nlohmann::json::parse("[1, 2]")), FitError);
}
