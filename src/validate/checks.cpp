// Validation figures
#include "validate/checks.h"

#include <cmath>
#include <stdexcept>

#include "fit/model.h"

namespace opcorner::stages {

void Worst::take(double model, double reference, double slew, double load) {
    double ratio_here = fit::bound_ratio(model, reference, kBoundPct, kBoundPs);
    ++points;
    if (ratio_here > ratio) {
        int counted = points;
        *this = {ratio_here, 100 * (model - reference) / std::fabs(reference), model - reference, slew, load, counted};
    }
}

bool Worst::misses() const {
    if (points == 0) throw std::logic_error("no point was compared");
    return ratio > 1;
}

nlohmann::json Worst::to_json() const {
    return {{"ratio", ratio}, {"error_pct", error_pct}, {"error_ps", error_ps}, {"slew_ps", slew_ps},
            {"load_ff", load_ff}, {"points", points}};
}

bool within_charge_factor(double capacitance_ff, double charge_ff) {
    if (!std::isfinite(capacitance_ff) || !std::isfinite(charge_ff) || !(capacitance_ff > 0) || !(charge_ff > 0))
        throw std::invalid_argument("capacitance and charge must be positive and finite");
    double ratio = capacitance_ff / charge_ff;
    return ratio >= 1 / kChargeFactor && ratio <= kChargeFactor;
}

bool capacitance_misses(double first_ff, double second_ff) {
    if (!std::isfinite(first_ff) || !std::isfinite(second_ff) || !(first_ff > 0) || !(second_ff > 0))
        throw std::invalid_argument("pin capacitances must be positive and finite");
    return std::fabs(first_ff - second_ff) > std::max(kCapacitancePct / 100 * first_ff, kCapacitanceFf);
}

}  // namespace opcorner::stages
