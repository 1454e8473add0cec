// Cell logic from a truth table
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace opcorner::kit {

// Truth table of one output; row r holds the output for the input assignment whose
// bit i (LSB first) is the value of inputs[i]
struct TruthTable {
    std::vector<std::string> inputs;
    std::vector<int> rows;  // 0 or 1, size 2^inputs
    int value(const std::map<std::string, int>& assignment) const;
};

enum class Sense { positive_unate, negative_unate, non_unate, none };
const char* sense_name(Sense sense);

// Liberty function string as a minimal sum of products, e.g. "!A | !B | !C"
std::string function_string(const TruthTable& table);

// Timing sense of the output with respect to one input
Sense timing_sense(const TruthTable& table, const std::string& input);

// Assignments of the other inputs for which the output depends on the input
std::vector<std::map<std::string, int>> side_states(const TruthTable& table, const std::string& input);

// Side state text for reports and keys, e.g. "B=1 C=1" (empty for a one-input cell)
std::string side_state_label(const std::map<std::string, int>& state);

// Liberty's when and sdf_cond of a side state, its inputs in the given order, e.g. "!A1&A2" and
// "A1 == 1'b0 && A2 == 1'b1"; throws std::invalid_argument on an empty state, a level other than
// 0 or 1, or an input missing from the order
std::string when_condition(const std::map<std::string, int>& state, const std::vector<std::string>& order);
std::string sdf_condition(const std::map<std::string, int>& state, const std::vector<std::string>& order);

}  // namespace opcorner::kit
