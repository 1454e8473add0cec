// Logical-effort model of the fanout sweep
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
#include "fit/le.h"
#include "validate/checks.h"

namespace opcorner::flow {

// Values of Table 1 and Table 2 of "Lecture 12: Logical Effort" for the cell's gate type, for
// comparison only. g_own is the usual g for the cell's own input count where it differs
struct Lecture {
    std::string gate, g_table, g_own;
    double p_factor = 0;  // times p_inv; zero when the table has no entry
    std::string p_text;
};
Lecture lecture_values(const std::string& cell, std::size_t inputs);

// An effort as a fraction with a denominator up to 8 where it is one ("3/8", "16"), else in
// four digits
std::string effort_text(double h);

// The "le" section of the model file, as read back. A pin of one side state has one model per
// output edge, named "rise" and "fall". A pin of several states has one per state and output
// edge, named by the edge and the state's when condition ("rise/!A1&!A2&B2"), and its sense
// follows from the input edge
struct LeEntry {
    std::string side, condition, input_edge;  // condition is empty on a pin of one side state
    fit::Effort delay, slew;
    std::vector<std::string> left_out;  // why the model misses; empty when it is in
};
// State whose g and p a pin reports, the one of largest rise plus fall delay in the capacitor
// sweep at s_ref and h = 4; tie is set when another state had the same sum and the first in the
// pin's order of states was taken
struct ReportedState {
    std::string side, condition;
    bool tie = false;
};
struct LePin {
    std::string timing_sense;  // negative_unate, positive_unate or non_unate
    double rise_ff = 0, fall_ff = 0;  // as written in the Liberty file
    std::map<std::string, LeEntry> models;  // by model name
    std::map<std::string, ReportedState> reported;  // by sense on a non_unate pin, else under ""
    std::vector<std::string> sides;  // side-state labels in the pin's order
};
struct LeModel {
    std::string corner, reference;
    double s_ref_ps = 0, tau_ps = 0, p_inv = 0;
    std::vector<double> fit_efforts;   // the fanout sweep's fit efforts, least first
    std::vector<double> slews_ps;      // the fanout sweep's input slews, least first
    std::vector<double> line_efforts;  // where g and p are the model's straight line
    std::map<std::string, std::map<std::string, LePin>> cells;  // cell, pin
    std::map<std::string, std::vector<std::string>> left_out_cells;  // cell, why
};
// Throws std::runtime_error on a missing or garbled entry or coefficient, an unknown bend shape, a
// garbled knot list or a knot at none of the fit efforts, a side state without both output edges
// or with a wrong name or condition, an input edge of the wrong sense, a non_unate pin without
// both senses, or a reported state that has no models
LeModel read_le_model(const nlohmann::json& le);

// The "le" section of the model file: tau and p_inv from the reference inverter, and per cell,
// pin, side state and output edge the delay and slew models fitted on the fanout runs at the fit
// efforts, with the pins' capacitances taken from the table model's "cells" and the state each
// pin reports.
// Throws when a fanout file is missing or garbled
nlohmann::json le_json(const bench::Config& config, const std::string& corner, const std::filesystem::path& build,
                       const nlohmann::json& table_cells, bool print);

// Key of a logical-effort miss in signoff/pending; group is the model's name, the output edge
// and on a pin of several side states the state's condition ("rise/!A1&!A2&B2")
std::string model_key(const std::string& cell, const std::string& corner, const std::string& pin,
                      const std::string& group);

// Worst comparison over a corner, by the share of its bound
struct CornerWorst {
    stages::Worst figure;
    std::string where;
    void take(const stages::Worst& candidate, const std::string& place);
};

// Compares the "le" section with the unseen and ring runs, and g and p with the same line
// through the runs at s_ref over the fit and validation efforts. Reports, and never misses on,
// tau (h g + p) against the second-look runs. Returns a report whose "misses" hold one row per
// missing model, keyed by model_key
nlohmann::json le_compare(const bench::Config& config, const std::string& corner, const std::filesystem::path& build,
                          const nlohmann::json& le, bool print);

// Marks each model of the "le" section that misses as left out, and clears the others
void mark_left_out(nlohmann::json& le, const nlohmann::json& misses);

// Moves each cell left out of the corner's Liberty file out of the "le" section, with why
void leave_out_cells(nlohmann::json& le, const std::map<std::string, std::vector<std::string>>& cells);

// Study of the bend: fits every model with each shape on the fit runs of every corner, scores
// it at the study efforts of the fanout_study jobs at every fanout slew, and picks for delay and
// for slew the simplest shape that meets 5% or 2 ps at every study run. Returns the report, with
// "chosen" per kind null where no shape meets the bound. Throws when a fit or study file is
// missing or garbled, or when a study run is of a side state the fit runs do not use
nlohmann::json bend_study(const bench::Config& config, const std::vector<std::string>& corners,
                          const std::filesystem::path& build, bool print);

// Listed model keys of the configured cells at the corner, which validate holds to the misses
std::vector<std::string> judged_model_keys(const std::set<std::string>& pending, const std::vector<std::string>& cells,
                                           const std::string& corner);

}  // namespace opcorner::flow
