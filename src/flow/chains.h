// OpenSTA chain check
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/bench.h"
#include "flow/path.h"
#include "flow/stages.h"
#include "validate/picks.h"

namespace opcorner::flow {

// A chain check that failed or could not run. The text is one line
struct ChainError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// OpenSTA's chain delay against ngspice's, as a share of ngspice's
inline constexpr double kChainBound = 0.10;

// OpenSTA's arc delay of a stage against the written table at OpenSTA's own slew and load
inline constexpr double kStageTableBoundPs = 0.1;

// One stage of one ngspice run; slew_ps is the stage's output slew
struct SpiceStage {
    int stage = 0;
    std::string cell, pin, input_edge, output_edge;
    double delay_ps = 0, slew_ps = 0;
};

// One ngspice run of a chain at one input slew and edge. slew names the slew ("ring", "4 s_ref")
struct SpiceRun {
    std::string slew, input_edge;
    double slew_ps = 0, delay_ps = 0, end_slew_ps = 0;
    std::vector<SpiceStage> stages;
};

struct SpiceChain {
    std::string name, file;  // file is relative to the project
    std::vector<SpiceRun> runs;
};

// build/run/CORNER/chain/chains.json, which the chain job writes
struct SpiceChains {
    std::string corner;
    double s_ref_ps = 0;
    std::vector<SpiceChain> chains;  // in name order
};

// Throws ChainError on a missing or garbled file, a chain without runs, a slew that lacks a rising
// or a falling run or has two of one, or a slew whose runs disagree on slew_ps
SpiceChains read_spice_chains(const std::filesystem::path& file);

// Input pins, output pin and truth table of every cell by name, from the pins job's facts
using CellFacts = std::map<std::string, bench::PinFacts>;

// A stage of a chain with every other input tied. side is the tied state's label on a pin of
// several states, whose written groups are conditional, and empty on a pin of one state
struct TiedStage {
    std::string cell, pin, output;
    std::map<std::string, int> levels;
    std::string side;
    bool inverting = false, non_unate = false;
    std::string output_edge(const std::string& input_edge) const;
};

// Ties each stage by its levels, or by the one state of its pin where it gives none. Throws
// ChainError naming the stage on a cell without facts, an unknown pin, a pin of several states
// without levels, or levels that are not one of the pin's states
std::vector<TiedStage> tie_stages(const PathFile& path, const CellFacts& facts);

// Every cell that the chain instantiates: stages, off-path copies and end copies
std::vector<std::string> chain_cells(const PathFile& path);

// Verilog module NAME (in, out): stage k is instance uK, stage outputs are nets n1, n2 and so
// on up to out, and every off-path or end copy has its own unconnected output net. Side inputs
// are tied with 1'b0 and 1'b1; a copy's other inputs take the one side state of its pin, as
// the chain job ties them. Throws ChainError on a name that is no Verilog identifier, or a copy
// of an unknown cell or pin or of a pin with several side states
std::string chain_verilog(const std::string& name, const PathFile& path, const std::vector<TiedStage>& stages,
                          const CellFacts& facts);

// Loads in pF that sta/chain.tcl sets: the end load on port out and each stage's off-path load
// on its output net
std::vector<std::pair<std::string, double>> chain_loads(const PathFile& path);

// One stage as OpenSTA times it: the input slew at the stage's pin, the load on its output net
// and the arc delay
struct StaStage {
    std::string instance, cell, pin, output, input_edge, output_edge;
    double slew_ps = 0, load_ff = 0, delay_ps = 0;
};

struct StaPath {
    std::string input_edge, output_edge;
    double slew_ps = 0, arrival_ps = 0;  // input transition, arrival at out
    std::vector<StaStage> stages;
};

// Reads the output of sta/chain.tcl: the units, then one report_checks path per input edge
// from port in to port out, rise first. Throws ChainError on any line that is not of the
// report, a warning or error, a missing or repeated section, units other than ns and pF, a path
// between other ports, a stage whose input and output rows do not pair, or an arrival that
// does not add up
std::map<std::string, StaPath> read_sta_report(const std::string& text);

// (sta - spice) / spice; throws ChainError unless spice is positive and both are finite
double chain_error(double sta_ps, double spice_ps);
bool within_chain_bound(double error);

// A value of one stage in OpenSTA against the written tables' value; passes within kStageTableBoundPs
struct StageTableCheck {
    double table_ps = 0, difference_ps = 0;
    bool passed = false;
};
StageTableCheck check_stage_value(double table_ps, double sta_ps);

// OpenSTA's arc delay against Table::interpolate of the written table of the output edge
// (cell_rise or cell_fall) at OpenSTA's slew and load
StageTableCheck check_stage_table(const stages::PinTables& tables, const std::string& output_edge, double slew_ps,
                                  double load_ff, double sta_delay_ps);

// Output slew of a stage from its own group's transition table at its input slew and load. On a
// non_unate pin it is the larger of the table at the pin's slews of both input edges, because
// OpenSTA 3.1.0 times a non_unate group from both; other_slew_ps is the other edge's slew
double own_output_slew(const liberty::Table& transition, double slew_ps, double other_slew_ps, double load_ff,
                       bool non_unate);

// Index of the largest |sta - spice|, the first of equals. Throws ChainError on no values or
// lists of unequal length
std::size_t worst_of(const std::vector<double>& sta_ps, const std::vector<double>& spice_ps);

// One stage of one row of the comparison. slew_ps is the input slew that OpenSTA used, and
// own_slew_ps the output slew of the stage before from its own group's written table at OpenSTA's
// slew and load there (the chain's input transition at the first stage). Where the pin before is
// non_unate, own_slew_ps is the larger of that table at the pin's slew of each input edge, because
// OpenSTA times a non_unate group from both. sta/chain.tcl disables the groups whose when the tied
// inputs make false, without which OpenSTA 3.1.0 takes their slews too, and slew holds OpenSTA's
// input slew to own_slew_ps; table holds the arc delay to the tied state's table
struct StageRow {
    int stage = 0;
    std::string cell, pin, side, input_edge, output_edge;
    double spice_ps = 0, sta_ps = 0, slew_ps = 0, load_ff = 0, own_slew_ps = 0;
    StageTableCheck table, slew;
};

// One chain, slew and input edge
struct ChainRow {
    std::string chain, slew, input_edge;
    double slew_ps = 0, spice_ps = 0, sta_ps = 0, error = 0;
    bool passed = false;
    std::size_t worst = 0;
    std::vector<StageRow> stages;
    std::vector<std::string> problems;
};

struct ChainsReport {
    std::string corner;
    std::vector<ChainRow> rows;
    std::vector<std::string> failures;  // every problem of a row and every chain that could not be timed
    bool passed() const { return failures.empty() && !rows.empty(); }
};

// Times every chain of build/run/CORNER/chain/chains.json with OpenSTA and the corner's written
// library in build/chains/CORNER (made afresh), compares, prints the rows and writes report.json.
// A chain that cannot be timed, such as one with a cell left out of the library, is a failure of
// the report. Throws ChainError when the corner cannot be checked at all (no sta, no chains, no
// library or model file)
ChainsReport chains_corner(std::ostream& out, const Paths& paths, const std::string& corner);

// opcorner chains. Every corner is checked; returns true when every one passed
bool chains_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                    const Paths& paths);

}  // namespace opcorner::flow
