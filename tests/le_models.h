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

}  // namespace le_models
