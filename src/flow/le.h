// Logical-effort model of the fanout sweep
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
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

// The "le" section of the model file: tau and p_inv from the reference inverter, and per cell,
// pin and output edge the delay and slew models fitted on the fanout runs at fit_copies.
// Throws when a fanout file is missing or garbled
nlohmann::json le_json(const bench::Config& config, const std::string& corner, const std::filesystem::path& build,
                       bool print);

// Key of a logical-effort miss in signoff/pending
std::string model_key(const std::string& cell, const std::string& corner, const std::string& pin,
                      const std::string& edge);

// Worst comparison over a corner, by the share of its bound
struct CornerWorst {
    stages::Worst figure;
    std::string where;
    void take(const stages::Worst& candidate, const std::string& place);
};

// Compares the "le" section with the unseen and ring runs, with the line through all six k at
// s_ref and, where check runs exist, with tau (k g + p). Returns a report whose "misses" hold
// one row per missing pin and edge, keyed by model_key
nlohmann::json le_compare(const bench::Config& config, const std::string& corner, const std::filesystem::path& build,
                          const nlohmann::json& le, bool print);

// Marks each pin and edge of the "le" section that misses as left out, and clears the others
void mark_left_out(nlohmann::json& le, const nlohmann::json& misses);

// Listed model keys of the configured cells at the corner, which validate holds to the misses
std::vector<std::string> judged_model_keys(const std::set<std::string>& pending, const std::vector<std::string>& cells,
                                           const std::string& corner);

}  // namespace opcorner::flow
