// Bench state shared by the jobs
#pragma once

#include <cctype>
#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace opcorner::bench {

inline std::string lower(std::string text) {
    for (auto& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline std::string farad(double femtofarad) {
    std::ostringstream text;
    text.precision(9);
    text << femtofarad << "f";
    return text.str();
}

// Six significant digits, for figures printed as a job runs
inline std::string short_number(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

inline std::vector<double> midpoints(const std::vector<double>& grid) {
    std::vector<double> out;
    for (std::size_t i = 0; i + 1 < grid.size(); ++i) out.push_back(std::sqrt(grid[i] * grid[i + 1]));
    return out;
}

// Every source and capacitor set by every point, so that no point depends on the one before
struct State {
    std::map<std::string, std::string> sources;
    std::map<std::string, double> capacitors;  // fF
    std::vector<std::string> alters() const {
        std::vector<std::string> out;
        for (const auto& [name, line] : sources) out.push_back(line);
        for (const auto& [name, value] : capacitors) out.push_back("alter " + name + " = " + farad(value));
        return out;
    }
};

}  // namespace opcorner::bench
