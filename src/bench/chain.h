// Chain job
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bench/bench.h"
#include "flow/path.h"

namespace opcorner::bench {

// A stage of a simulated chain: its cell, pin and side state and the nodes it joins
struct ChainStage {
    std::string cell, pin, output;  // output is the cell's output pin
    std::map<std::string, int> side;
    measure::Edge out_after_rise = measure::Edge::rise;
    std::string input_node, output_node;
};

// One chain of the deck, named by its path file's stem
struct ChainBench {
    std::string name, file, source;
    std::vector<ChainStage> stages;
};

struct ChainDeck {
    std::vector<ChainBench> chains;
    std::string benches, saved;
    std::vector<std::string> cells;  // every cell the benches use, each once
};

// Path files of the configured chains, each file named as the configuration gives it
std::vector<flow::PathFile> read_chains(const Config& config);

// Cells of the chains: stages, off-path copies and end copies, each once
std::vector<std::string> chain_cells(const std::vector<flow::PathFile>& chains);

// Instances, rail ties and copy loads of every chain. A copy's other inputs take its pin's one
// side state, and its output carries copy_load times its cell's Cin_cell. Throws naming the file,
// line and stage on a cell without facts or view, a pin that is not an input, levels that are not
// one of the pin's side states, a stage pin of several states without levels, or a copy whose pin
// has several side states
ChainDeck chain_benches(const std::vector<flow::PathFile>& chains, const std::map<std::string, PinFacts>& facts,
                        const std::map<std::string, kit::CellView>& views, double copy_load);

// Input and output edge of every stage when the chain's input has the given edge
std::vector<std::pair<measure::Edge, measure::Edge>> stage_edges(const ChainBench& chain, measure::Edge input);

// Ring cell whose fixed-point slew drives a chain: the chain's own cell where every stage is one
// ring cell through the ring pin, else the reference driver
std::string chain_ring_cell(const flow::PathFile& chain, const Config& config);

// Fixed-point slew of a ring cell from its fanout job; throws when missing
double read_ring_slew(const Worker& worker, const std::string& cell);

// Every configured chain at the ring slew and at the top fanout slew, both input edges, into
// build/run/CORNER/chain/chains.json
void run_chain(Worker& worker, double s_ref_ps);

}  // namespace opcorner::bench
