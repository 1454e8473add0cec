// Made-up logical-effort models for the calculator and ring tests
#pragma once

#include <string>
#include <vector>

#include "fit/le.h"
#include "flow/le.h"

namespace le_models {

using namespace opcorner;

// Made-up model tau (a + b h + c u(h) + k (x - 1)), with g and p as given
inline fit::Effort effort(double a, double b, double c, double k, double g = 0, double p = 0) {
    fit::Effort out;
    out.bend = c == 0 ? fit::Bend::none : fit::Bend::sqrt;
    out.a = a;
    out.b = b;
    out.c = c;
    out.g = g;
    out.p = p;
    out.term.basis = fit::Basis{"slew term", {}, {fit::Term::linear}, {fit::Term::one}};
    out.term.coefficients = {k};
    return out;
}

inline flow::LeEntry entry(const std::string& side, const std::string& condition, const std::string& input_edge,
                           const fit::Effort& delay, const fit::Effort& slew) {
    flow::LeEntry out;
    out.side = side;
    out.condition = condition;
    out.input_edge = input_edge;
    out.delay = delay;
    out.slew = slew;
    return out;
}

inline flow::LePin pin(const std::string& sense, double rise_ff, double fall_ff, const std::vector<std::string>& sides) {
    flow::LePin out;
    out.timing_sense = sense;
    out.rise_ff = rise_ff;
    out.fall_ff = fall_ff;
    out.sides = sides;
    return out;
}

// Corner model of no cell, fitted on the efforts 1/4 to 16 and the slews 5 to 160 ps
inline flow::LeModel corner_model(const std::string& corner, const std::string& reference, double s_ref_ps,
                                  double tau_ps) {
    flow::LeModel model;
    model.corner = corner;
    model.reference = reference;
    model.s_ref_ps = s_ref_ps;
    model.tau_ps = tau_ps;
    model.p_inv = 1.1;
    model.fit_efforts = {0.25, 0.5, 1, 2, 4, 8, 16};
    model.slews_ps = {5, 10, 20, 40, 80, 160};
    model.line_efforts = model.fit_efforts;
    return model;
}

}  // namespace le_models
