// Lookup table
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <sstream>
#include <stdexcept>
#include <string>

namespace opcorner::liberty {

namespace {

void check_axis(const std::vector<double>& index, const char* name) {
    if (index.size() < 2) {
        std::ostringstream message;
        message << "table " << name << " has " << index.size() << " point(s), at least 2 are needed";
        throw std::invalid_argument(message.str());
    }

    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) {
            std::ostringstream message;
            message << "table " << name << " point " << i << " is not finite";
            throw std::invalid_argument(message.str());
        }
        if (i > 0 && !(index[i] > index[i - 1])) {
            std::ostringstream message;
            message << "table " << name << " does not rise strictly at point " << i << " (" << index[i]
                    << " after " << index[i - 1] << ")";
            throw std::invalid_argument(message.str());
        }
    }
}

// Outside the table the outer interval is used, so the result extrapolates linearly
std::size_t lower_point(const std::vector<double>& index, double x) {
    const std::size_t last = index.size() - 2;
    const auto above = std::upper_bound(index.begin(), index.end(), x);
    const auto upper = static_cast<std::size_t>(above - index.begin());
    if (upper == 0)
        return 0;
    return std::min(upper - 1, last);
}

}  // namespace

void Table::check() const {
    check_axis(index_1, "index_1");
    check_axis(index_2, "index_2");

    if (values.size() != index_1.size()) {
        std::ostringstream message;
        message << "table has " << values.size() << " row(s) of values for " << index_1.size()
                << " index_1 points";
        throw std::invalid_argument(message.str());
    }

    for (std::size_t i = 0; i < values.size(); ++i) {
        if (values[i].size() != index_2.size()) {
            std::ostringstream message;
            message << "table row " << i << " has " << values[i].size() << " value(s) for " << index_2.size()
                    << " index_2 points";
            throw std::invalid_argument(message.str());
        }
        for (std::size_t j = 0; j < values[i].size(); ++j) {
            if (!std::isfinite(values[i][j])) {
                std::ostringstream message;
                message << "table value [" << i << "][" << j << "] is not finite";
                throw std::invalid_argument(message.str());
            }
        }
    }
}

double Table::interpolate(double x1, double x2) const {
    check();
    if (!std::isfinite(x1) || !std::isfinite(x2)) {
        std::ostringstream message;
        message << "table query (" << x1 << ", " << x2 << ") is not finite";
        throw std::invalid_argument(message.str());
    }

    // Locate the bracketing cell
    const std::size_t i = lower_point(index_1, x1);
    const std::size_t j = lower_point(index_2, x2);
    const double dx1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
    const double dx2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);

    // Weight the four corners as OpenSTA's Table2::findValue does
    const double y00 = values[i][j];
    const double y10 = values[i + 1][j];
    const double y11 = values[i + 1][j + 1];
    const double y01 = values[i][j + 1];
    return (1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10 + dx1 * dx2 * y11 + (1 - dx1) * dx2 * y01;
}

}  // namespace opcorner::liberty
