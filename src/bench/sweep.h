// Sweep benches of the capacitor and study jobs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/state.h"

namespace opcorner::bench {

// Every input from its own source, one copy of the cell per load
struct SweepBench {
    kit::CellView cell;
    std::string output;
    std::string deck;
    State quiet;
    int copies = 0;
};
SweepBench sweep_bench(Worker& worker, const PinFacts& pins, const std::vector<double>& loads);

// Transients of one side state at one slew into the first copies, one per load of the set, both
// input edges; with_charge adds the full-swing charge of the switching source. A copy beyond the
// set's loads takes its first load and is not measured
struct SweepSet {
    std::string name;  // set of the records: grid, unseen, study
    std::vector<double> loads;
};
void sweep_point(Worker& worker, const SweepBench& bench, const std::string& pin,
                 const std::map<std::string, int>& side, measure::Edge out_after_rise, const SweepSet& set,
                 double slew_ps, bool with_charge, std::vector<Record>& records);

// Output edge that follows a rising edge on the pin with the side state applied
measure::Edge output_after_rise(const PinFacts& pins, const std::string& pin, const std::map<std::string, int>& side);

// Study points of a grid, one third of the way along every interval on a log scale:
// a^(2/3) b^(1/3) for adjacent values a < b; throws std::invalid_argument unless the grid has
// two or more positive, finite and strictly increasing values
std::vector<double> study_points(const std::vector<double>& grid);

// Study runs of every side state at the study points of the slew and load grids
void run_study(Worker& worker, const std::string& cell, double s_ref_ps);

}  // namespace opcorner::bench
