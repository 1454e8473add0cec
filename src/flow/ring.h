// Ring predictor
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <ostream>
#include <string>

#include "flow/le.h"
#include "flow/path.h"

namespace opcorner::flow {

// The fixed point of the two output slews takes exactly this many steps, and the last step must
// move neither slew by as much as the bound
constexpr int kRingSteps = 40;
constexpr double kRingSettledPs = 0.01;

// One output edge of a ring stage at the fixed point, with g and p of its delay model in units
// of tau
struct RingEdge {
    StageDelay stage;
    double g = 0, p = 0;
};

struct RingPeriod {
    std::string corner, cell, pin, side;
    int stages = 0;
    double tau_ps = 0, s_ref_ps = 0;
    RingEdge rise, fall;  // by output edge
    int steps = 0;
    double last_step_ps = 0;
    double period_ps = 0;
};

// Period of an odd ring of one cell, each stage driving one copy of itself through the same pin
// (h = 1), from the whole model of the pin's state at the fixed-point slews. Throws PathError on
// an even count or one below 3, on a ring that path_delay would refuse as a stage (a cell or pin
// that the model lacks or leaves out, a left-out model with its key, a pin of several side
// states without levels, an h or input slew outside the fitted range), on a state that does not
// invert, and on slews that have not settled after kRingSteps
RingPeriod ring_period(const LeModel& model, const std::string& cell, const std::string& pin, int stages,
                       const std::optional<std::map<std::string, int>>& levels = std::nullopt);

void print_ring(std::ostream& out, const RingPeriod& ring);

// opcorner ring --corner C --cell CELL --stages N, from build/model/C.json. Throws PathError on
// a garbled model file as well
void ring_command(std::ostream& out, const std::string& corner, const std::string& cell, const std::string& pin,
                  int stages, const std::filesystem::path& build);

}  // namespace opcorner::flow
