// Secant search tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "bench/search.h"

using opcorner::bench::Search;

namespace {

// Runs a fixed count of steps on f(c) and returns the last residual
double run(Search& search, double (*f)(double), int steps) {
    for (int i = 0; i < steps; ++i) search.step(f(search.c), search.c * 1.1);
    return f(search.c);
}

double straight(double c) { return 2.8 * (c - 14.95); }
double curved(double c) { return 30 * std::log(c / 12.8); }

}  // namespace

TEST(Search, ConvergesWithinTheCount) {
    for (auto* f : {straight, curved}) {
        Search search;
        search.c = 4;
        double residual = run(search, f, 6);
        std::cout << "last capacitor " << search.c << " fF, residual " << residual << " ps" << std::endl;
        EXPECT_TRUE(Search::converged(residual));
    }
}

TEST(Search, LimitsOfTheTolerance) {
    std::cout << "0.05 ps is accepted, 0.0501 ps is not, either sign" << std::endl;
    EXPECT_TRUE(Search::converged(0.05));
    EXPECT_TRUE(Search::converged(-0.05));
    EXPECT_FALSE(Search::converged(0.0501));
    EXPECT_FALSE(Search::converged(-0.0501));
    EXPECT_FALSE(Search::converged(NAN));
}

TEST(Search, HeldOnceWithinTheHold) {
    Search search;
    search.c = 10;
    search.step(-5, 11);
    search.step(0.009, 0);
    std::cout << "residual 0.009 ps holds the capacitor at " << search.c << " fF" << std::endl;
    EXPECT_DOUBLE_EQ(search.c, 11);
    search.step(0.011, 0);
    std::cout << "residual 0.011 ps moves it to " << search.c << " fF" << std::endl;
    EXPECT_NE(search.c, 11);
}

TEST(Search, TooFewStepsFail) {
    Search search;
    search.c = 4;
    double residual = run(search, curved, 2);
    std::cout << "after two steps the residual is still " << residual << " ps" << std::endl;
    EXPECT_FALSE(Search::converged(residual));
}
