// Secant search
#pragma once

#include <cmath>

namespace opcorner::bench {

// Every search of a pin bench shares one transient, so moving one capacitor changes the time
// steps of all and moves the others' delays by up to 0.03 ps at a fixed capacitor. A search is
// held within 0.01 ps and accepted within 0.05 ps, about 0.005 fF per copy for inv_2 driven by inv_4.
constexpr double kHoldPs = 0.01, kTolerancePs = 0.05;

// Secant search for the capacitor whose delay residual is zero
struct Search {
    double previous_c = 0, previous_f = 0, c = 0;
    bool started = false;

    // Takes the residual at c and moves c; the first call moves to the second guess
    void step(double residual, double second_guess) {
        if (!started) {
            previous_c = c, previous_f = residual, c = second_guess, started = true;
            return;
        }

        // Hold a search that has met its target, so noise cannot move it again
        if (std::fabs(residual) < kHoldPs) return;
        double slope = (residual - previous_f) / (c - previous_c);
        double next = std::isfinite(slope) && slope != 0 ? c - residual / slope : c;
        previous_c = c, previous_f = residual;
        c = std::fmax(next, 0.05 * c);
    }

    static bool converged(double residual) { return std::fabs(residual) <= kTolerancePs; }
};

}  // namespace opcorner::bench
