// Cell logic tests
#include "kit/logic.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

using namespace opcorner::kit;
using State = std::map<std::string, int>;

namespace {

TruthTable make_table(const std::vector<std::string>& inputs, const std::function<int(const State&)>& output) {
    TruthTable table{inputs, {}};
    for (std::size_t row = 0; row < (std::size_t{1} << inputs.size()); ++row) {
        State state;
        for (std::size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = row >> i & 1;
        table.rows.push_back(output(state));
    }
    return table;
}

std::vector<std::string> split(const std::string& text, const std::string& separator) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (std::size_t at; (at = text.find(separator, start)) != std::string::npos; start = at + separator.size())
        parts.push_back(text.substr(start, at - start));
    parts.push_back(text.substr(start));
    return parts;
}

// Product terms of a sum-of-products string, with the parentheses taken off
std::set<std::string> terms(const std::string& function) {
    std::set<std::string> list;
    for (std::string term : split(function, " | ")) {
        if (term.size() > 2 && term.front() == '(' && term.back() == ')') term = term.substr(1, term.size() - 2);
        list.insert(term);
    }
    return list;
}

int evaluate(const std::string& function, const State& state) {
    if (function == "0" || function == "1") return function == "1";
    for (const auto& term : terms(function)) {
        bool high = true;
        for (const auto& literal : split(term, "&")) {
            const bool negated = literal.front() == '!';
            const auto found = state.find(negated ? literal.substr(1) : literal);
            if (found == state.end()) throw std::runtime_error("unknown input in " + function);
            high &= (found->second == 1) != negated;
        }
        if (high) return 1;
    }
    return 0;
}

int literal_count(const std::string& function) {
    int count = 0;
    for (const auto& term : terms(function)) count += static_cast<int>(split(term, "&").size());
    return count;
}

std::vector<std::string> labels(const TruthTable& table, const std::string& input) {
    std::vector<std::string> list;
    for (const auto& state : side_states(table, input)) list.push_back(side_state_label(state));
    return list;
}

}  // namespace

TEST(Logic, Inverter) {
    std::cout << "[logic] inv\n";
    const TruthTable inv = make_table({"A"}, [](const State& s) { return 1 - s.at("A"); });
    EXPECT_EQ(function_string(inv), "!A");
    EXPECT_EQ(timing_sense(inv, "A"), Sense::negative_unate);
    EXPECT_EQ(labels(inv, "A"), std::vector<std::string>{""});
    EXPECT_EQ(inv.value({{"A", 0}}), 1);
    EXPECT_EQ(inv.value({{"A", 1}}), 0);
}

TEST(Logic, Nand3) {
    std::cout << "[logic] nand3\n";
    const TruthTable nand = make_table({"A", "B", "C"}, [](const State& s) { return !(s.at("A") && s.at("B") && s.at("C")); });
    EXPECT_EQ(function_string(nand), "!A | !B | !C");
    for (const char* input : {"A", "B", "C"}) EXPECT_EQ(timing_sense(nand, input), Sense::negative_unate) << input;
    const auto states = side_states(nand, "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0], (State{{"B", 1}, {"C", 1}}));
    EXPECT_EQ(side_state_label(states[0]), "B=1 C=1");
    EXPECT_EQ(labels(nand, "B"), std::vector<std::string>{"A=1 C=1"});
    EXPECT_EQ(nand.value({{"A", 1}, {"B", 1}, {"C", 1}}), 0);
    EXPECT_EQ(nand.value({{"A", 1}, {"B", 0}, {"C", 1}}), 1);
}

TEST(Logic, Nor2) {
    std::cout << "[logic] nor2\n";
    const TruthTable nor = make_table({"A", "B"}, [](const State& s) { return !(s.at("A") || s.at("B")); });
    EXPECT_EQ(function_string(nor), "(!A&!B)");
    EXPECT_EQ(timing_sense(nor, "A"), Sense::negative_unate);
    EXPECT_EQ(timing_sense(nor, "B"), Sense::negative_unate);
    EXPECT_EQ(labels(nor, "A"), std::vector<std::string>{"B=0"});
    EXPECT_EQ(labels(nor, "B"), std::vector<std::string>{"A=0"});
}

TEST(Logic, Xnor2) {
    std::cout << "[logic] xnor2\n";
    const TruthTable xnor = make_table({"A", "B"}, [](const State& s) { return s.at("A") == s.at("B"); });
    EXPECT_EQ(function_string(xnor), "(!A&!B) | (A&B)");
    EXPECT_EQ(timing_sense(xnor, "A"), Sense::non_unate);
    EXPECT_EQ(timing_sense(xnor, "B"), Sense::non_unate);
    EXPECT_EQ(labels(xnor, "A"), (std::vector<std::string>{"B=0", "B=1"}));
    EXPECT_EQ(labels(xnor, "B"), (std::vector<std::string>{"A=0", "A=1"}));
}

TEST(Logic, InvertingMux) {
    std::cout << "[logic] mux2i\n";
    const TruthTable mux =
        make_table({"A0", "A1", "S"}, [](const State& s) { return 1 - (s.at("S") ? s.at("A1") : s.at("A0")); });
    EXPECT_EQ(function_string(mux), "(!A0&!S) | (!A1&S)");
    EXPECT_EQ(timing_sense(mux, "S"), Sense::non_unate);
    EXPECT_EQ(timing_sense(mux, "A0"), Sense::negative_unate);
    EXPECT_EQ(timing_sense(mux, "A1"), Sense::negative_unate);
    EXPECT_EQ(labels(mux, "S"), (std::vector<std::string>{"A0=1 A1=0", "A0=0 A1=1"}));
    EXPECT_EQ(labels(mux, "A0"), (std::vector<std::string>{"A1=0 S=0", "A1=1 S=0"}));
    EXPECT_EQ(labels(mux, "A1"), (std::vector<std::string>{"A0=0 S=1", "A0=1 S=1"}));
}

TEST(Logic, A22oi) {
    std::cout << "[logic] a22oi\n";
    const TruthTable aoi = make_table({"A1", "A2", "B1", "B2"}, [](const State& s) {
        return !((s.at("A1") && s.at("A2")) || (s.at("B1") && s.at("B2")));
    });
    EXPECT_EQ(function_string(aoi), "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)");
    for (const char* input : {"A1", "A2", "B1", "B2"}) EXPECT_EQ(timing_sense(aoi, input), Sense::negative_unate);
    EXPECT_EQ(labels(aoi, "A1"), (std::vector<std::string>{"A2=1 B1=0 B2=0", "A2=1 B1=1 B2=0", "A2=1 B1=0 B2=1"}));
    EXPECT_EQ(side_states(aoi, "B2").size(), 3u);
}

TEST(Logic, PositiveUnateAndUnusedInput) {
    std::cout << "[logic] a21o positive unate\n";
    const TruthTable aoi = make_table({"A1", "A2", "B1"}, [](const State& s) { return (s.at("A1") && s.at("A2")) || s.at("B1"); });
    EXPECT_EQ(function_string(aoi), "(A1&A2) | B1");
    for (const char* input : {"A1", "A2", "B1"}) EXPECT_EQ(timing_sense(aoi, input), Sense::positive_unate);
    EXPECT_EQ(labels(aoi, "B1"), (std::vector<std::string>{"A1=0 A2=0", "A1=1 A2=0", "A1=0 A2=1"}));

    std::cout << "[logic] input that never changes the output\n";
    const TruthTable loose = make_table({"A", "B"}, [](const State& s) { return 1 - s.at("A"); });
    EXPECT_EQ(function_string(loose), "!A");
    EXPECT_EQ(timing_sense(loose, "B"), Sense::none);
    EXPECT_TRUE(side_states(loose, "B").empty());
}

TEST(Logic, TwoInputGates) {
    std::cout << "[logic] buf\n";
    const TruthTable buf = make_table({"A"}, [](const State& s) { return s.at("A"); });
    EXPECT_EQ(function_string(buf), "A");
    EXPECT_EQ(timing_sense(buf, "A"), Sense::positive_unate);
    EXPECT_EQ(labels(buf, "A"), std::vector<std::string>{""});

    std::cout << "[logic] and2\n";
    const TruthTable and2 = make_table({"A", "B"}, [](const State& s) { return s.at("A") & s.at("B"); });
    EXPECT_EQ(function_string(and2), "(A&B)");
    EXPECT_EQ(timing_sense(and2, "A"), Sense::positive_unate);
    EXPECT_EQ(timing_sense(and2, "B"), Sense::positive_unate);
    EXPECT_EQ(side_states(and2, "A"), (std::vector<State>{{{"B", 1}}}));
    EXPECT_EQ(side_states(and2, "B"), (std::vector<State>{{{"A", 1}}}));

    std::cout << "[logic] nand2\n";
    const TruthTable nand2 = make_table({"A", "B"}, [](const State& s) { return 1 - (s.at("A") & s.at("B")); });
    EXPECT_EQ(function_string(nand2), "!A | !B");
    EXPECT_EQ(timing_sense(nand2, "A"), Sense::negative_unate);
    EXPECT_EQ(timing_sense(nand2, "B"), Sense::negative_unate);
    EXPECT_EQ(side_states(nand2, "A"), (std::vector<State>{{{"B", 1}}}));
    EXPECT_EQ(side_states(nand2, "B"), (std::vector<State>{{{"A", 1}}}));

    std::cout << "[logic] xor2\n";
    const TruthTable xor2 = make_table({"A", "B"}, [](const State& s) { return s.at("A") ^ s.at("B"); });
    EXPECT_EQ(terms(function_string(xor2)), (std::set<std::string>{"!A&B", "A&!B"}));
    EXPECT_EQ(timing_sense(xor2, "A"), Sense::non_unate);
    EXPECT_EQ(timing_sense(xor2, "B"), Sense::non_unate);
    EXPECT_EQ(side_states(xor2, "A"), (std::vector<State>{{{"B", 0}}, {{"B", 1}}}));
    EXPECT_EQ(side_states(xor2, "B"), (std::vector<State>{{{"A", 0}}, {{"A", 1}}}));
}

TEST(Logic, A22oiSideStatesOfEveryPin) {
    // Each pin needs its partner high and the other pair not both high
    const TruthTable aoi = make_table({"A1", "A2", "B1", "B2"}, [](const State& s) {
        return !((s.at("A1") && s.at("A2")) || (s.at("B1") && s.at("B2")));
    });
    const std::map<std::string, std::string> partner{{"A1", "A2"}, {"A2", "A1"}, {"B1", "B2"}, {"B2", "B1"}};
    const std::map<std::string, std::vector<std::string>> other_pair{
        {"A1", {"B1", "B2"}}, {"A2", {"B1", "B2"}}, {"B1", {"A1", "A2"}}, {"B2", {"A1", "A2"}}};
    for (const auto& [pin, high] : partner) {
        std::cout << "[logic] a22oi " << pin << " side states\n";
        const auto& pair = other_pair.at(pin);
        std::set<State> expected;
        for (const auto& [first, second] : std::vector<std::pair<int, int>>{{0, 0}, {0, 1}, {1, 0}})
            expected.insert({{high, 1}, {pair[0], first}, {pair[1], second}});
        const auto states = side_states(aoi, pin);
        EXPECT_EQ(states.size(), 3u) << pin;
        EXPECT_EQ(std::set<State>(states.begin(), states.end()), expected) << pin;
    }
}

TEST(Logic, NewCellFunctionsMatchTheirTables) {
    const std::map<std::string, TruthTable> cells{
        {"nor2", make_table({"A", "B"}, [](const State& s) { return !(s.at("A") || s.at("B")); })},
        {"a22oi", make_table({"A1", "A2", "B1", "B2"},
                             [](const State& s) { return !((s.at("A1") && s.at("A2")) || (s.at("B1") && s.at("B2"))); })},
        {"mux2i", make_table({"A0", "A1", "S"}, [](const State& s) { return 1 - (s.at("S") ? s.at("A1") : s.at("A0")); })},
        {"xnor2", make_table({"A", "B"}, [](const State& s) { return s.at("A") == s.at("B"); })}};
    for (const auto& [name, table] : cells) {
        const std::string text = function_string(table);
        std::cout << "[logic] " << name << " reads back from " << text << "\n";
        for (std::size_t row = 0; row < table.rows.size(); ++row) {
            State state;
            for (std::size_t i = 0; i < table.inputs.size(); ++i) state[table.inputs[i]] = row >> i & 1;
            EXPECT_EQ(evaluate(text, state), table.rows[row]) << name << " row " << row;
        }
    }
}

TEST(Logic, ConstantsAndNames) {
    std::cout << "[logic] constant outputs\n";
    EXPECT_EQ(function_string(TruthTable{{"A", "B"}, {0, 0, 0, 0}}), "0");
    EXPECT_EQ(function_string(TruthTable{{"A", "B"}, {1, 1, 1, 1}}), "1");
    EXPECT_EQ(function_string(TruthTable{{}, {1}}), "1");
    EXPECT_EQ(function_string(TruthTable{{}, {0}}), "0");
    EXPECT_EQ(side_state_label({}), "");

    std::cout << "[logic] sense names\n";
    EXPECT_STREQ(sense_name(Sense::positive_unate), "positive_unate");
    EXPECT_STREQ(sense_name(Sense::negative_unate), "negative_unate");
    EXPECT_STREQ(sense_name(Sense::non_unate), "non_unate");
    EXPECT_STREQ(sense_name(Sense::none), "none");
}

TEST(Logic, MinimalCovers) {
    // Cyclic cover with no essential prime, where a greedy pick gives four terms
    std::cout << "[logic] cyclic cover\n";
    const TruthTable cyclic{{"A", "B", "C"}, {1, 1, 1, 0, 0, 1, 1, 1}};
    const std::string cyclic_text = function_string(cyclic);
    EXPECT_EQ(terms(cyclic_text).size(), 3u) << cyclic_text;
    EXPECT_EQ(literal_count(cyclic_text), 6) << cyclic_text;

    std::cout << "[logic] xor3, maj3 and mux4\n";
    const TruthTable xor3 = make_table({"A", "B", "C"}, [](const State& s) { return s.at("A") ^ s.at("B") ^ s.at("C"); });
    EXPECT_EQ(terms(function_string(xor3)), (std::set<std::string>{"A&!B&!C", "!A&B&!C", "!A&!B&C", "A&B&C"}));
    const TruthTable maj = make_table({"A", "B", "C"}, [](const State& s) { return s.at("A") + s.at("B") + s.at("C") >= 2; });
    EXPECT_EQ(function_string(maj), "(A&B) | (A&C) | (B&C)");
    const TruthTable mux4 = make_table({"A0", "A1", "A2", "A3", "S0", "S1"}, [](const State& s) {
        return s.at("A" + std::to_string(s.at("S0") + 2 * s.at("S1")));
    });
    EXPECT_EQ(function_string(mux4), "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)");
    EXPECT_EQ(timing_sense(mux4, "S1"), Sense::non_unate);
    EXPECT_EQ(side_states(mux4, "S0").size(), 16u);

    std::cout << "[logic] eight-input and\n";
    const std::vector<std::string> eight{"A", "B", "C", "D", "E", "F", "G", "H"};
    const TruthTable and8 = make_table(eight, [](const State& s) {
        return std::all_of(s.begin(), s.end(), [](const auto& entry) { return entry.second == 1; }) ? 1 : 0;
    });
    EXPECT_EQ(function_string(and8), "(A&B&C&D&E&F&G&H)");
}

TEST(Logic, EveryThreeInputFunctionIsMinimal) {
    // Reference: smallest (terms, literals) over every set of implicants, by exhaustive search
    std::cout << "[logic] all 256 three-input functions against exhaustive search\n";
    const std::vector<std::string> inputs{"A", "B", "C"};
    struct Cube {
        unsigned care, bits, minterms;
        int literals;
    };
    std::vector<Cube> cubes;
    for (unsigned care = 1; care < 8; ++care)
        for (unsigned bits = 0; bits < 8; ++bits) {
            if (bits & ~care) continue;
            unsigned set = 0;
            for (unsigned m = 0; m < 8; ++m)
                if ((m & care) == bits) set |= 1u << m;
            cubes.push_back({care, bits, set, __builtin_popcount(care)});
        }

    for (unsigned function = 1; function < 255; ++function) {
        std::vector<Cube> implicants;
        for (const auto& cube : cubes)
            if ((cube.minterms & ~function) == 0) implicants.push_back(cube);
        std::pair<int, int> best{99, 99};
        const std::size_t count = implicants.size();
        for (unsigned long subset = 1; subset < (1ul << count); ++subset) {
            const int size = __builtin_popcountl(subset);
            if (size > best.first) continue;
            unsigned covered = 0;
            int literals = 0;
            for (std::size_t i = 0; i < count; ++i)
                if (subset >> i & 1) covered |= implicants[i].minterms, literals += implicants[i].literals;
            if (covered == function) best = std::min(best, {size, literals});
        }

        TruthTable table{inputs, {}};
        for (unsigned m = 0; m < 8; ++m) table.rows.push_back(function >> m & 1);
        const std::string text = function_string(table);
        ASSERT_EQ(std::make_pair(static_cast<int>(terms(text).size()), literal_count(text)), best)
            << "function " << function << ": " << text;
        for (unsigned m = 0; m < 8; ++m)
            ASSERT_EQ(evaluate(text, {{"A", m & 1}, {"B", m >> 1 & 1}, {"C", m >> 2 & 1}}), table.rows[m]) << text;
    }
}

TEST(Logic, RandomTablesRoundTrip) {
    std::cout << "[logic] random tables of 1 to 6 inputs read back\n";
    std::mt19937 random(12345);
    const std::vector<std::string> names{"A", "B", "C", "D", "E", "F"};
    for (std::size_t n = 1; n <= names.size(); ++n) {
        const std::vector<std::string> inputs(names.begin(), names.begin() + n);
        for (int trial = 0; trial < 40; ++trial) {
            TruthTable table{inputs, {}};
            for (std::size_t row = 0; row < (std::size_t{1} << n); ++row) table.rows.push_back(random() & 1);
            const std::string text = function_string(table);
            for (std::size_t row = 0; row < table.rows.size(); ++row) {
                State state;
                for (std::size_t i = 0; i < n; ++i) state[inputs[i]] = row >> i & 1;
                ASSERT_EQ(evaluate(text, state), table.rows[row]) << text;
                ASSERT_EQ(table.value(state), table.rows[row]);
            }
        }
    }
}

TEST(Logic, MatchesKitFunctions) {
    // The shipped Liberty writes the same minimal sums, each term in parentheses
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
    const auto path = std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::ifstream in(path);
    ASSERT_TRUE(in) << "cannot read " << path;

    const std::set<std::string> cells{"inv_1",    "nand3_1", "nor2_1",   "xnor2_1",   "mux2i_1",
                                      "a22oi_1",  "mux2_1",  "a21o_1",   "maj3_1",    "xor3_1",
                                      "mux4_1",   "a2111oi_0", "o2111ai_1", "a32oi_1", "o22ai_1"};
    std::map<std::string, std::string> functions;
    std::string cell;
    for (std::string line; std::getline(in, line);) {
        const auto open = line.find("cell (\"sky130_fd_sc_hd__");
        if (open != std::string::npos) cell = line.substr(open + 24, line.find('"', open + 24) - open - 24);
        const auto at = line.find(" function : \"");
        if (at != std::string::npos && cells.count(cell) && !functions.count(cell))
            functions[cell] = line.substr(at + 13, line.rfind('"') - at - 13);
    }
    ASSERT_EQ(functions.size(), cells.size());

    for (const auto& [name, kit_function] : functions) {
        std::set<std::string> names;
        for (const auto& term : terms(kit_function))
            for (const auto& literal : split(term, "&")) names.insert(literal.front() == '!' ? literal.substr(1) : literal);
        const std::vector<std::string> inputs(names.begin(), names.end());
        const TruthTable table = make_table(inputs, [&](const State& s) { return evaluate(kit_function, s); });
        const std::string text = function_string(table);
        std::cout << "[logic] " << name << ": " << text << "\n";
        EXPECT_EQ(terms(text), terms(kit_function)) << name << " kit " << kit_function;
    }
}

TEST(Logic, RejectsGarbledTables) {
    std::cout << "[logic] row count not a power of two\n";
    const TruthTable short_table{{"A", "B"}, {1, 0, 1}};
    EXPECT_THROW(function_string(short_table), std::invalid_argument);
    EXPECT_THROW(timing_sense(short_table, "A"), std::invalid_argument);
    EXPECT_THROW(side_states(short_table, "A"), std::invalid_argument);
    EXPECT_THROW(short_table.value({{"A", 0}, {"B", 0}}), std::invalid_argument);
    EXPECT_THROW(function_string(TruthTable{{"A"}, {1, 0, 1, 0}}), std::invalid_argument);

    std::cout << "[logic] rows that are not 0 or 1\n";
    EXPECT_THROW(function_string(TruthTable{{"A"}, {1, 2}}), std::invalid_argument);
    EXPECT_THROW(timing_sense(TruthTable{{"A"}, {-1, 0}}, "A"), std::invalid_argument);

    std::cout << "[logic] input not in the table\n";
    const TruthTable nand{{"A", "B"}, {1, 1, 1, 0}};
    EXPECT_THROW(timing_sense(nand, "C"), std::invalid_argument);
    EXPECT_THROW(side_states(nand, "C"), std::invalid_argument);
    EXPECT_THROW(nand.value({{"A", 1}, {"B", 1}, {"C", 1}}), std::invalid_argument);
    EXPECT_THROW(nand.value({{"A", 1}}), std::invalid_argument);
    EXPECT_THROW(nand.value({{"A", 1}, {"B", 2}}), std::invalid_argument);

    std::cout << "[logic] nine inputs, one past the limit\n";
    const std::vector<std::string> nine{"A", "B", "C", "D", "E", "F", "G", "H", "I"};
    EXPECT_THROW(function_string(TruthTable{nine, std::vector<int>(512, 0)}), std::invalid_argument);
}

TEST(Logic, ConditionsOfASideState) {
    const std::vector<std::string> order{"A1", "A2", "B1", "B2"};
    std::cout << "levels low and high, in the cell's order" << std::endl;
    EXPECT_EQ(when_condition({{"A1", 0}, {"A2", 1}, {"B2", 1}}, order), "!A1&A2&B2");
    EXPECT_EQ(sdf_condition({{"A1", 0}, {"A2", 1}, {"B2", 1}}, order), "A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1");
    EXPECT_EQ(when_condition({{"A1", 1}, {"A2", 0}, {"B2", 0}}, order), "A1&!A2&!B2");
    EXPECT_EQ(sdf_condition({{"A1", 1}, {"A2", 0}, {"B2", 0}}, order), "A1 == 1'b1 && A2 == 1'b0 && B2 == 1'b0");

    std::cout << "the order is the cell's, not the names'" << std::endl;
    EXPECT_EQ(when_condition({{"A0", 1}, {"S", 0}}, {"S", "A1", "A0"}), "!S&A0");

    std::cout << "an empty state, a level of 2 and an input outside the order fail" << std::endl;
    EXPECT_THROW(when_condition({}, order), std::invalid_argument);
    EXPECT_THROW(sdf_condition({{"A1", 2}}, order), std::invalid_argument);
    EXPECT_THROW(when_condition({{"C", 1}}, order), std::invalid_argument);
}
