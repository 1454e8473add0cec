// Path calculator
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "flow/le.h"

namespace opcorner::flow {

// Text of the path and ring reports: digits significant or after the point, a cell without its
// library prefix, and a left-aligned table
std::string number(double value, int digits = 4);
std::string fixed(double value, int digits);
std::string short_name(const std::string& cell);
void print_table(std::ostream& out, const std::vector<std::vector<std::string>>& rows);

// Error in a path file or in timing it. The text starts with "FILE:LINE: " where a line is known
struct PathError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Copies of a cell pin hung on a stage output beside the path, or on the last output as end load
struct CopyLoad {
    std::string cell, pin;
    int count = 0;
    int line = 0;
};

// One [[stage]]: a kit cell entered at one pin, or a gate of the lecture's Table 1
struct PathStage {
    int line = 0;
    std::string cell, pin;
    std::optional<std::map<std::string, int>> levels;
    std::vector<CopyLoad> copies;
    std::string gate;  // inverter, nand, nor, mux or xor
    int inputs = 0;    // 1 for an inverter
    std::optional<double> input_capacitance;
    double off_path_load = 0;
    bool is_cell() const { return !cell.empty(); }
    std::string name() const;  // "a22oi_1 B1" or "nand 2"
};

// The end load is end_load in fF plus the end copies' pin capacitance; either may be absent
struct PathFile {
    std::string file;
    double input_capacitance = 0, end_load = 0;
    std::optional<double> input_slew_ps;
    bool cells = false;
    std::vector<PathStage> stages;
    std::vector<CopyLoad> end_copies;
};

// Throws PathError "FILE:LINE: reason" on a file that cannot be read, a TOML syntax error, an
// unknown or missing key, an unknown gate, a capacitance or load that is not positive, a level
// other than 0 or 1, a stage with neither or both of cell and gate, a mix of cells and gates, an
// empty path, a path with neither end_load nor end_copies, or end copies on lecture gates
PathFile read_path(const std::filesystem::path& file);

// g and p of a lecture gate with p_inv = 1, from Table 1 and Table 2 as printed. Throws
// std::invalid_argument on an unknown gate or input count
struct GateEffort {
    double g = 0, p = 0;
};
GateEffort gate_effort(const std::string& gate, int inputs);

// One stage of the method of logical effort in units of tau. input and load are the stage as
// built (its input capacitance, and C_on + C_off at its output) where they are known
struct EffortStage {
    std::string name;
    double g = 0, p = 0;
    double branch = 1;
    std::optional<double> input, load;
};
struct EffortPath {
    double input_capacitance = 0, end_load = 0, p_inv = 0;
    std::vector<EffortStage> stages;
};

struct EffortReport {
    double G = 0, B = 0, H = 0, F = 0, P = 0;
    int stages = 0;
    double f = 0, D = 0;
    int best_stages = 0;
    double best_f = 0, best_D = 0;  // stages added or removed count as inverters of p_inv
    std::vector<double> sizes;      // input capacitance per stage for the path's own N, from the load back
    std::vector<double> h;          // as it stands, empty when not given
    double built_D = 0;
    std::string not_built;  // why the path as it stands is not given
};

// max(1, round(log4 F)), which throws PathError unless F is positive and finite
int best_stage_count(double F);

// Throws PathError on an empty path or a non-positive capacitance
EffortReport method_of_logical_effort(const EffortPath& path);

// Lecture-gate path in units of tau with p_inv = 1. Throws PathError on a path of cells, or on
// off-path load ahead of a stage without input_capacitance, whose branching effort is unknown
EffortPath lecture_path(const PathFile& path);

// One stage of a path of cells timed through one corner's model file
struct StageDelay {
    std::string cell, pin, side, state, model, key;  // state is the condition, or "-" on a pin of one state
    std::string input_edge, output_edge;
    double pin_ff = 0, load_ff = 0, h = 0;
    double slew_in_ps = 0, delay_ps = 0, slew_out_ps = 0;
};
struct PathDelay {
    std::string input_edge;
    EffortPath effort;
    std::vector<StageDelay> stages;
    double delay_ps = 0, slew_ps = 0;
};

// h and the input slew must lie in the fanout sweep's range. A value within this share of a
// limit counts as inside
constexpr double kRangeTolerance = 1e-9;
bool within_range(double value, double low, double high);

// The path for a rising or falling input through the model of one corner. Throws PathError
// naming the stage on a cell or pin that the model lacks or leaves out, levels that are not one
// of the pin's states, a missing or left-out model (with its model key), or an h or input slew
// outside the fitted range. Nothing is taken from another edge, state, pin or corner
PathDelay path_delay(const PathFile& path, const LeModel& model, const std::string& input_edge);

// Prints the lecture's method for a path of lecture gates
void print_lecture_path(std::ostream& out, const PathFile& path);

// Prints the method and the delay in ps for both input edges of a path of cells
void print_cell_path(std::ostream& out, const PathFile& path, const LeModel& model);

// opcorner path FILE [--corner C] [--input-slew-ps S]. A path of cells needs the corner, whose
// model file is read from build/model/C.json. input_slew_ps replaces the file's own input slew
void path_command(std::ostream& out, const std::filesystem::path& file, const std::string& corner,
                  const std::filesystem::path& build, std::optional<double> input_slew_ps = std::nullopt);

}  // namespace opcorner::flow
