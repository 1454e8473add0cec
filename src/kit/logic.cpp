// Cell logic
#include "kit/logic.h"

#include <algorithm>
#include <bitset>
#include <stdexcept>

namespace opcorner::kit {

namespace {

constexpr std::size_t max_inputs = 8;
using Minterms = std::bitset<(1u << max_inputs)>;

void check(const TruthTable& table) {
    if (table.inputs.size() > max_inputs)
        throw std::invalid_argument("truth table has more than " + std::to_string(max_inputs) + " inputs");
    if (table.rows.size() != (std::size_t{1} << table.inputs.size()))
        throw std::invalid_argument("truth table of " + std::to_string(table.inputs.size()) + " inputs has " +
                                    std::to_string(table.rows.size()) + " rows");
    for (int row : table.rows)
        if (row != 0 && row != 1) throw std::invalid_argument("truth table row is not 0 or 1");
}

std::size_t position(const TruthTable& table, const std::string& input) {
    auto found = std::find(table.inputs.begin(), table.inputs.end(), input);
    if (found == table.inputs.end()) throw std::invalid_argument("input " + input + " is not in the truth table");
    return static_cast<std::size_t>(found - table.inputs.begin());
}

// Product term: inputs in care take the values in bits
struct Cube {
    unsigned care = 0, bits = 0;
    int literals() const { return __builtin_popcount(care); }
};

// Literal keys (input, polarity) in input order, negated before plain, for a stable term order
std::vector<int> key(const Cube& cube, std::size_t inputs) {
    std::vector<int> keys;
    for (std::size_t i = 0; i < inputs; ++i)
        if (cube.care >> i & 1) keys.push_back(static_cast<int>(2 * i + (cube.bits >> i & 1)));
    return keys;
}

struct Cover {
    std::vector<Cube> cubes;
    int literals = 0;
};

struct Search {
    std::size_t inputs;
    Minterms on;
    std::vector<Cube> primes;
    std::vector<Minterms> covers;
    Cover best;
    bool found = false;

    std::vector<std::vector<int>> keys(const Cover& cover) const {
        std::vector<std::vector<int>> list;
        for (const auto& cube : cover.cubes) list.push_back(key(cube, inputs));
        std::sort(list.begin(), list.end());
        return list;
    }

    bool better(const Cover& cover) const {
        if (!found) return true;
        if (cover.cubes.size() != best.cubes.size()) return cover.cubes.size() < best.cubes.size();
        if (cover.literals != best.literals) return cover.literals < best.literals;
        return keys(cover) < keys(best);
    }

    // Branch on the uncovered minterm with the fewest primes, pruning on terms then literals
    void run(Cover& cover, const Minterms& covered) {
        const Minterms open = on & ~covered;
        if (open.none()) {
            if (better(cover)) best = cover, found = true;
            return;
        }
        if (found && (cover.cubes.size() + 1 > best.cubes.size() ||
                      (cover.cubes.size() + 1 == best.cubes.size() && cover.literals >= best.literals)))
            return;

        std::size_t pick = 0, fewest = primes.size() + 1;
        for (std::size_t m = 0; m < open.size(); ++m) {
            if (!open[m]) continue;
            std::size_t count = 0;
            for (const auto& set : covers) count += set[m];
            if (count < fewest) fewest = count, pick = m;
        }
        for (std::size_t p = 0; p < primes.size(); ++p) {
            if (!covers[p][pick]) continue;
            cover.cubes.push_back(primes[p]);
            cover.literals += primes[p].literals();
            run(cover, covered | covers[p]);
            cover.literals -= primes[p].literals();
            cover.cubes.pop_back();
        }
    }
};

}  // namespace

int TruthTable::value(const std::map<std::string, int>& assignment) const {
    check(*this);
    std::size_t row = 0;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        auto found = assignment.find(inputs[i]);
        if (found == assignment.end()) throw std::invalid_argument("assignment lacks input " + inputs[i]);
        if (found->second != 0 && found->second != 1)
            throw std::invalid_argument("input " + inputs[i] + " is not 0 or 1");
        row |= static_cast<std::size_t>(found->second) << i;
    }
    for (const auto& entry : assignment) position(*this, entry.first);
    return rows[row];
}

const char* sense_name(Sense sense) {
    switch (sense) {
        case Sense::positive_unate: return "positive_unate";
        case Sense::negative_unate: return "negative_unate";
        case Sense::non_unate: return "non_unate";
        case Sense::none: return "none";
    }
    return "none";
}

std::string function_string(const TruthTable& table) {
    check(table);
    const std::size_t n = table.inputs.size(), size = table.rows.size();
    Search search{n, {}, {}, {}, {}, false};
    for (std::size_t m = 0; m < size; ++m) search.on[m] = table.rows[m];
    if (search.on.none()) return "0";
    if (search.on.count() == size) return "1";

    // Collect every implicant, then keep those that lose the property when any literal is dropped
    auto minterms = [&](const Cube& cube) {
        Minterms set;
        for (std::size_t m = 0; m < size; ++m) set[m] = (m & cube.care) == cube.bits;
        return set;
    };
    auto implicant = [&](const Cube& cube) { return (minterms(cube) & ~search.on).none(); };
    for (unsigned care = 0; care < size; ++care)
        for (unsigned bits = care;; bits = (bits - 1) & care) {
            const Cube cube{care, bits};
            bool prime = implicant(cube);
            for (std::size_t i = 0; prime && i < n; ++i)
                if (care >> i & 1) prime = !implicant(Cube{care & ~(1u << i), bits & ~(1u << i)});
            if (prime) {
                search.primes.push_back(cube);
                search.covers.push_back(minterms(cube));
            }
            if (bits == 0) break;
        }

    Cover cover;
    search.run(cover, Minterms{});

    // Write the terms in a stable order
    std::vector<std::pair<std::vector<int>, std::string>> terms;
    for (const auto& cube : search.best.cubes) {
        std::string term;
        for (std::size_t i = 0; i < n; ++i)
            if (cube.care >> i & 1) term += (term.empty() ? "" : "&") + std::string(cube.bits >> i & 1 ? "" : "!") + table.inputs[i];
        if (cube.literals() > 1) term = "(" + term + ")";
        terms.emplace_back(key(cube, n), term);
    }
    std::sort(terms.begin(), terms.end());
    std::string text;
    for (const auto& term : terms) text += (text.empty() ? "" : " | ") + term.second;
    return text;
}

Sense timing_sense(const TruthTable& table, const std::string& input) {
    check(table);
    const std::size_t bit = std::size_t{1} << position(table, input);
    bool rises = false, falls = false;
    for (std::size_t row = 0; row < table.rows.size(); ++row) {
        if (row & bit) continue;
        rises |= table.rows[row] < table.rows[row | bit];
        falls |= table.rows[row] > table.rows[row | bit];
    }
    if (rises && falls) return Sense::non_unate;
    if (rises) return Sense::positive_unate;
    if (falls) return Sense::negative_unate;
    return Sense::none;
}

std::vector<std::map<std::string, int>> side_states(const TruthTable& table, const std::string& input) {
    check(table);
    const std::size_t index = position(table, input), bit = std::size_t{1} << index;
    std::vector<std::map<std::string, int>> states;
    for (std::size_t row = 0; row < table.rows.size(); ++row) {
        if (row & bit || table.rows[row] == table.rows[row | bit]) continue;
        std::map<std::string, int> state;
        for (std::size_t i = 0; i < table.inputs.size(); ++i)
            if (i != index) state[table.inputs[i]] = static_cast<int>(row >> i & 1);
        states.push_back(state);
    }
    return states;
}

std::string side_state_label(const std::map<std::string, int>& state) {
    std::string label;
    for (const auto& [name, level] : state) label += (label.empty() ? "" : " ") + name + "=" + std::to_string(level);
    return label;
}

namespace {

// The state's inputs in the given order, each with its level
std::vector<std::pair<std::string, int>> ordered(const std::map<std::string, int>& state,
                                                 const std::vector<std::string>& order) {
    if (state.empty()) throw std::invalid_argument("a condition needs a side state");
    std::vector<std::pair<std::string, int>> out;
    for (const auto& name : order) {
        auto found = state.find(name);
        if (found == state.end()) continue;
        if (found->second != 0 && found->second != 1)
            throw std::invalid_argument("input " + name + " has level " + std::to_string(found->second));
        out.push_back(*found);
    }
    if (out.size() != state.size()) throw std::invalid_argument("a side state names an input outside the order");
    return out;
}

}  // namespace

std::string when_condition(const std::map<std::string, int>& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& [name, level] : ordered(state, order)) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + name;
    return text;
}

std::string sdf_condition(const std::map<std::string, int>& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& [name, level] : ordered(state, order))
        text += (text.empty() ? "" : " && ") + name + " == 1'b" + std::to_string(level);
    return text;
}

}  // namespace opcorner::kit
