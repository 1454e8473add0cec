// Two-dimensional lookup table
#pragma once

#include <vector>

namespace opcorner::liberty {

// values[i][j] at (index_1[i], index_2[j]); index_1 is input slew, index_2 load
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;

    // Bilinear interpolation in the index values as OpenSTA does, extrapolating
    // linearly from the outer interval beyond the table; throws on a malformed table
    double interpolate(double x1, double x2) const;
    void check() const;  // throws std::invalid_argument unless sizes agree and indices strictly rise
};

}  // namespace opcorner::liberty
