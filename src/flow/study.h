// Basis study
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
#include "bench/records.h"
#include "flow/stages.h"
#include "kit/kit.h"
#include "validate/checks.h"

namespace opcorner::flow {

// Worst share of the bound over several comparisons, and where it lies
struct Place {
    stages::Worst worst;
    std::string where;
    // Keeps the greater share, the earlier one on a tie, and counts every point; throws
    // std::logic_error for a comparison of no point
    void keep(const stages::Worst& other, const std::string& label);
    nlohmann::json to_json() const;
};

// Worst share per arc class: the table model as "delay output rise" and so on, and the
// written tables by their Liberty names (cell_rise, cell_fall, rise_transition, fall_transition)
struct ClassReport {
    std::map<std::string, Place> model, written;
    void merge(const ClassReport& other);
    Place model_worst() const;    // throws std::logic_error when empty
    Place written_worst() const;  // throws std::logic_error when empty
    nlohmann::json to_json() const;
};

// Compares one cell's table models, per side state, and its written tables, against the
// slowest run at each point, with the cell's runs of one set (study or unseen)
ClassReport compare_runs(const nlohmann::json& cell_model, const std::vector<bench::Record>& records,
                         const std::string& set, double s_ref_ps, const std::string& label);

// Study runs of one cell; throws std::runtime_error when the file is missing or garbled, or
// unless every arc of the model has exactly one delay and one slew at every study point
std::vector<bench::Record> read_study_runs(const std::filesystem::path& file, const nlohmann::json& cell_model);

// Score of one candidate basis over the study points of every cell and corner
struct BasisScore {
    std::string name;
    std::size_t terms = 0;
    std::string error;  // why it could not be fitted
    Place model, written;
    bool accepted() const;  // fitted, and both within the bound at every study point
};

// Index of the accepted basis with the fewest terms, the earlier in the list on a tie; throws
// std::runtime_error when no basis is accepted
std::size_t choose_basis(const std::vector<BasisScore>& scores);

// Characterises the corners with their study jobs, scores every bend of the logical-effort model
// at the study efforts and every candidate basis at the study points, prints the choices and
// writes build/study/bend.json and build/study/study.json; false when no basis is accepted or
// no bend meets the bound for delay or for slew
bool study(const bench::Config& config, const kit::Kit& kit, const std::vector<std::string>& corners,
           const Paths& paths, int parallel);

}  // namespace opcorner::flow
