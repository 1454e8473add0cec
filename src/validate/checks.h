// Validation figures
#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace opcorner::stages {

// Bounds of the specification
constexpr double kBoundPct = 5.0, kBoundPs = 2.0;
constexpr double kCapacitancePct = 3.0, kCapacitanceFf = 0.05;

// Worst point of a comparison against simulated references, by the share of its bound
struct Worst {
    double ratio = -1, error_pct = 0, error_ps = 0, slew_ps = 0, load_ff = 0;
    int points = 0;
    void take(double model, double reference, double slew, double load);
    bool misses() const;  // throws std::logic_error when nothing was compared
    nlohmann::json to_json() const;
};

// True when a written pin capacitance lies within signoff's factor of 1.35 of the full-swing
// charge over the swing; throws for a non-positive or non-finite value
constexpr double kChargeFactor = 1.35;
bool within_charge_factor(double capacitance_ff, double charge_ff);

// True when two measurements of a pin capacitance differ by more than 3% of the first or 0.05 fF
bool capacitance_misses(double first_ff, double second_ff);

}  // namespace opcorner::stages
