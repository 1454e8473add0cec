// Ring gate
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "flow/stages.h"

namespace opcorner::flow {

// One ring of the ring job against `opcorner ring` on the same cell and stage count
struct RingRow {
    std::string cell, pin;
    int stages = 0;
    double spice_ps = 0, model_ps = 0, error = 0;
    bool passed = false;
    std::string problem;  // why the ring could not be predicted, empty when it was
};

// Index of the largest |error| among the rows that were predicted, the first of equals; throws
// std::runtime_error when no row was
std::size_t worst_ring(const std::vector<RingRow>& rows);

// Holds the predicted period of every ring of build/run/CORNER/ring/rings.json to the simulated
// one within 10%, prints the rows and writes build/rings/CORNER.json. A ring that cannot be
// predicted, its cell or model left out, is a failure. Throws std::runtime_error when rings.json
// or the model file is missing or garbled
std::vector<RingRow> rings_corner(std::ostream& out, const Paths& paths, const std::string& corner);

// opcorner rings; every corner is held, and true is returned when every ring of every corner passed
bool rings_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                   const Paths& paths);

}  // namespace opcorner::flow
