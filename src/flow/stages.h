// Fit, validate and Liberty stages
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
#include "fit/model.h"
#include "kit/kit.h"
#include "kit/logic.h"
#include "liberty/library.h"

namespace opcorner::flow {

struct Paths {
    std::filesystem::path project;  // holds signoff/pending
    std::filesystem::path build;
};

// JSON file of a stage; throws when it is missing or garbled
nlohmann::json read_json(const std::filesystem::path& path);

// Throws when a file that a stage reads is missing, naming the command that writes it
void require_stage(const std::filesystem::path& file, const std::string& command);

// Model of every arc of every cell of the corner in the given basis, fitted on the grid runs
nlohmann::json fit_json(const bench::Config& config, const std::string& corner, const Paths& paths,
                        const fit::Basis& basis, bool print);

// Fits every arc of every cell of the corner, adds the logical-effort model of the fanout runs
// under "le" and writes build/model/CORNER.json
void fit_corner(const bench::Config& config, const kit::Kit& kit, const std::string& corner, const Paths& paths);

// Compares the models and written tables with unseen runs; returns the number of problems
// (a miss not listed in signoff/pending, or a listed miss that no longer misses), which is zero
// when pending is false. Every miss is printed either way. Logical-effort misses are keyed
// model:CELL/CORNER/PIN/EDGE and marked left_out in the model file
int validate_corner(const bench::Config& config, const std::string& corner, const Paths& paths, bool pending = true);

// Timing groups of one related pin in ns and pF from the cell's table model: one plain group for
// a pin of one side state, else one group per state with when and sdf_cond and that state's tables
std::vector<liberty::TimingArc> pin_timing_arcs(const nlohmann::json& cell, const kit::TruthTable& table,
                                               const std::string& pin, double s_ref_ps);

// Writes build/lib/opcorner_sky130_fd_sc_hd__CORNER.lib from the model, leaving out cells that miss
void liberty_corner(const bench::Config& config, const kit::Kit& kit, const std::string& corner, const Paths& paths,
                    const std::string& run_label);

}  // namespace opcorner::flow
