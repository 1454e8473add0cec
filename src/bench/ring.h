// Ring job
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "bench/bench.h"

namespace opcorner::bench {

// An odd ring of kRingStages copies of a ring cell, each driving the next through the ring pin.
// Its period is the mean of cycles kFirstCycle to kLastCycle at half the supply on one node, and
// those cycles may differ by kSettledShare of their mean at most
constexpr int kRingStages = 11, kFirstCycle = 10, kLastCycle = 20;
constexpr double kSettledShare = 0.001;

// Mean period of the cycles first to last (cycle k runs from rising crossing k to k + 1) and
// their spread (largest less least over the mean). Throws std::runtime_error naming the count
// when fewer crossings were seen than cycle last needs, or on crossings out of order
struct RingCycles {
    double period_s = 0, spread = 0;
    std::vector<double> cycles_s;
};
RingCycles ring_cycles(const std::vector<double>& crossings, int first = kFirstCycle, int last = kLastCycle);
bool ring_settled(const RingCycles& cycles);  // spread within kSettledShare

// Deck of one ring per cell in one circuit: instances, side ties and alternating initial levels
std::string ring_deck(Worker& worker, const std::vector<std::string>& cells, const std::string& pin,
                      const std::map<std::string, PinFacts>& facts, int stages);

// Every configured ring cell at the corner into build/run/CORNER/ring/rings.json. The transient
// lasts 30 times the period that the chain job's opened ring of the cell gives, and every step is
// held to the edge spacing, because a ring switches all the time
void run_ring(Worker& worker);

}  // namespace opcorner::bench
