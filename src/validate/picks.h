// Slowest-case picks of the stages
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/records.h"
#include "liberty/table.h"
#include "validate/checks.h"

namespace opcorner::stages {

// Side state of each pin's slowest grid delay, over both output edges, at one sweep point
std::map<std::string, std::string> slowest_sides(const std::vector<bench::Record>& records, double slew_ps,
                                                 double load_ff);

// Side state of each pin's slowest grid delay per output edge at one sweep point
std::map<std::string, std::map<std::string, std::string>> slowest_sides_by_edge(
    const std::vector<bench::Record>& records, double slew_ps, double load_ff);

// Sense of an arc from its input and output edge: positive_unate when they agree
std::string arc_sense(const std::string& input_edge, const std::string& output_edge);

// Name of a logical-effort model of one pin: its output edge, and on a pin of several side
// states the state's when condition as well ("rise/!A1&!A2&B2")
std::string model_group(const std::string& output_edge, const std::string& condition);

// For one pin, per sense, the side state with the largest sum of its rise and fall grid delays
// at one sweep point. A tie takes the first state in the given order and is marked. Throws
// std::runtime_error when a state lacks an edge there, gives both senses, repeats an edge or is
// not in the order
struct SlowestSide {
    std::string side;
    bool tie = false;
};
std::map<std::string, SlowestSide> slowest_side_by_sense(const std::vector<bench::Record>& records,
                                                         const std::string& pin, double slew_ps, double load_ff,
                                                         const std::vector<std::string>& order);

// Liberty tables of one related pin in ps and fF: each entry the slowest side state and input
// edge for that output edge, from the cell's fitted models; with a side state, of that state alone
struct PinTables {
    liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
};
PinTables pin_tables(const nlohmann::json& cell, const std::string& pin, double s_ref, const std::string& side = "");

// Side states that a pin's timing groups are written for: one empty label for a pin whose arcs
// hold one side state, else each state's label; throws std::runtime_error for a pin without arcs
std::vector<std::string> group_sides(const nlohmann::json& cell, const std::string& pin);

// Slowest value of one pin per kind, output edge, slew and load among the records of one set, and
// of one side state where it is given
using PointKey = std::tuple<std::string, std::string, double, double>;
std::map<PointKey, double> slowest_unseen(const std::vector<bench::Record>& records, const std::string& pin,
                                          const std::string& set = "unseen", const std::string& side = "");

// Least and greatest pin capacitance over a pin's side states for one driver and input edge
struct Spread {
    double least = 0, greatest = 0;
    std::string least_side, greatest_side;
    int sides = 0;
};
Spread capacitance_spread(const std::vector<bench::Record>& records, const std::string& pin, const std::string& driver,
                          const std::string& edge);  // throws std::runtime_error when the pin has no such record

// Pin capacitance per copy of one side state and input edge with the reference driver into
// fewer, the configured (set "reference") and more copies, and the copy spread
// (fewer - more) / configured in percent. Throws std::runtime_error unless each of the three is
// measured exactly once, positive and finite, and unless 0 < fewer < more
struct CopySpread {
    double fewer_ff = 0, configured_ff = 0, more_ff = 0, spread_pct = 0;
};
CopySpread copy_spread(const std::vector<bench::Record>& records, const std::string& pin, const std::string& side,
                       const std::string& edge, int fewer, int more);

// Worst error of each written table (cell_rise, cell_fall, rise_transition, fall_transition),
// interpolated bilinearly, against the slowest run at every point
std::map<std::string, Worst> written_table_errors(const PinTables& tables, const std::map<PointKey, double>& slowest);

// Keys of signoff/pending; throws std::runtime_error when the file is missing
std::set<std::string> read_pending(const std::filesystem::path& file);

// Misses that are not listed, and listed keys among the judged ones that no longer miss
std::vector<std::string> pending_problems(const std::set<std::string>& missed, const std::set<std::string>& pending,
                                          const std::vector<std::string>& judged);

}  // namespace opcorner::stages
