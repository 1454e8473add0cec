// Slowest-case pick tests
#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>
#include <map>

#include "fit/model.h"
#include "scratch.h"
#include "validate/picks.h"

using namespace opcorner;
using bench::Record;

namespace {

Record delay(const std::string& pin, const std::string& side, double slew, double load, double value,
             const std::string& set = "grid") {
    return {"delay", set, pin, "Y", side, "rise", "fall", slew, load, value};
}

// Cell model whose arcs of pin A are straight lines a + b h, flat in slew
nlohmann::json cell_with(const std::vector<std::pair<double, double>>& lines, const std::string& edge = "fall") {
    nlohmann::json cell{{"slews_ps", {10.0, 20.0}}, {"loads_ff", {1.0, 4.0, 10.0}},
                        {"pins", {{"A", {{"cin_ff", 1.0}}}}}, {"arcs", nlohmann::json::array()}};
    for (const auto& [intercept, slope] : lines) {
        fit::Model model{fit::basis_by_name("le"), {intercept, slope}};
        cell["arcs"].push_back({{"pin", "A"}, {"output_edge", edge}, {"delay", model.to_json()}, {"slew", model.to_json()}});
    }
    return cell;
}

// Arc whose delay and slew are separate lines a + b h, flat in slew
nlohmann::json arc(const std::string& pin, const std::string& side, const std::string& input_edge,
                   const std::string& output_edge, std::pair<double, double> delay_line,
                   std::pair<double, double> slew_line) {
    fit::Model delay_model{fit::basis_by_name("le"), {delay_line.first, delay_line.second}};
    fit::Model slew_model{fit::basis_by_name("le"), {slew_line.first, slew_line.second}};
    return {{"pin", pin},
            {"side", side},
            {"input_edge", input_edge},
            {"output_edge", output_edge},
            {"delay", delay_model.to_json()},
            {"slew", slew_model.to_json()}};
}

nlohmann::json cell_of(const std::string& pin, double cin_ff, const std::vector<nlohmann::json>& arcs) {
    return {{"slews_ps", {10.0, 20.0}},
            {"loads_ff", {1.0, 4.0, 10.0}},
            {"pins", {{pin, {{"cin_ff", cin_ff}}}}},
            {"arcs", arcs}};
}

Record unseen(const std::string& kind, const std::string& input_edge, const std::string& output_edge,
              const std::string& side, double value) {
    return {kind, "unseen", "S", "Y", side, input_edge, output_edge, 50, 5, value};
}

// Every entry of a table against a line a + b h, h = load / cin
void expect_line(const liberty::Table& table, double intercept, double slope, double cin_ff, const std::string& name) {
    ASSERT_EQ(table.values.size(), table.index_1.size()) << name;
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        ASSERT_EQ(table.values[i].size(), table.index_2.size()) << name;
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            EXPECT_DOUBLE_EQ(table.values[i][j], intercept + slope * table.index_2[j] / cin_ff)
                << name << " at slew " << table.index_1[i] << " load " << table.index_2[j];
    }
}

}  // namespace

TEST(Picks, SlowestSideEitherOrder) {
    std::cout << "slower side state listed last, then first" << std::endl;
    std::vector<Record> last{delay("A", "B=0", 72, 14, 50), delay("A", "B=1", 72, 14, 60)};
    std::vector<Record> first{last[1], last[0]};
    EXPECT_EQ(stages::slowest_sides(last, 72, 14).at("A"), "B=1");
    EXPECT_EQ(stages::slowest_sides(first, 72, 14).at("A"), "B=1");

    std::cout << "other points and unseen runs do not count" << std::endl;
    last.push_back(delay("A", "B=0", 36, 14, 90));
    last.push_back(delay("A", "B=0", 72, 7, 90));
    last.push_back(delay("A", "B=0", 72, 14, 90, "unseen"));
    EXPECT_EQ(stages::slowest_sides(last, 72, 14).at("A"), "B=1");
    EXPECT_TRUE(stages::slowest_sides(last, 144, 14).empty());
}

TEST(Picks, TablesTakeTheSlowerArcAtEachPoint) {
    // 10 + h is slower below h = 5 and 5 + 2 h above it, so the table mixes the two
    for (bool reversed : {false, true}) {
        std::cout << "arcs in " << (reversed ? "reversed" : "given") << " order" << std::endl;
        std::vector<std::pair<double, double>> lines{{10, 1}, {5, 2}};
        if (reversed) std::swap(lines[0], lines[1]);
        auto cell = cell_with(lines);
        cell["arcs"].push_back(cell_with({{0, 1}}, "rise")["arcs"][0]);
        auto tables = stages::pin_tables(cell, "A", 10);
        EXPECT_DOUBLE_EQ(tables.cell_rise.values[0][2], 10);
        EXPECT_DOUBLE_EQ(tables.cell_fall.values[0][0], 11);
        EXPECT_DOUBLE_EQ(tables.cell_fall.values[0][1], 14);
        EXPECT_DOUBLE_EQ(tables.cell_fall.values[1][2], 25);
        EXPECT_DOUBLE_EQ(tables.fall_transition.values[1][0], 11);
    }
}

// Arcs of mux2i S: output rise comes from S rising with A0=0 A1=1 and S falling with A0=1 A1=0
std::vector<nlohmann::json> select_arcs() {
    return {arc("S", "A0=0 A1=1", "rise", "rise", {30, 2}, {20, 1}), arc("S", "A0=1 A1=0", "fall", "rise", {25, 2}, {40, 3}),
            arc("S", "A0=0 A1=1", "fall", "fall", {12, 1}, {50, 2}), arc("S", "A0=1 A1=0", "rise", "fall", {18, 1}, {15, 1})};
}

TEST(Picks, NonUnateTablesTakeTheSlowerInputEdge) {
    // Output rise of mux2i S comes from S rising with A0=0 A1=1 and S falling with A0=1 A1=0.
    // The slower delay and the slower slew sit on different arcs, so each table must pick on its own.
    const std::vector<nlohmann::json> arcs = select_arcs();
    for (bool reversed : {false, true}) {
        std::cout << "non_unate arcs in " << (reversed ? "reversed" : "given") << " order" << std::endl;
        auto ordered = arcs;
        if (reversed) std::reverse(ordered.begin(), ordered.end());
        const auto tables = stages::pin_tables(cell_of("S", 2.0, ordered), "S", 10);
        expect_line(tables.cell_rise, 30, 2, 2.0, "cell_rise");
        expect_line(tables.rise_transition, 40, 3, 2.0, "rise_transition");
        expect_line(tables.cell_fall, 18, 1, 2.0, "cell_fall");
        expect_line(tables.fall_transition, 50, 2, 2.0, "fall_transition");
    }

    std::cout << "non_unate arcs with each pair swapped" << std::endl;
    const std::vector<nlohmann::json> swapped{arcs[1], arcs[0], arcs[3], arcs[2]};
    const auto tables = stages::pin_tables(cell_of("S", 2.0, swapped), "S", 10);
    expect_line(tables.cell_rise, 30, 2, 2.0, "cell_rise");
    expect_line(tables.rise_transition, 40, 3, 2.0, "rise_transition");
    expect_line(tables.cell_fall, 18, 1, 2.0, "cell_fall");
    expect_line(tables.fall_transition, 50, 2, 2.0, "fall_transition");
}

TEST(Picks, UnateTablesTakeTheSlowerSideState) {
    // Pin A1 of a22oi with two of its three side states on each edge
    const std::vector<nlohmann::json> arcs{
        arc("A1", "A2=1 B1=0 B2=0", "fall", "rise", {40, 3}, {22, 2}),
        arc("A1", "A2=1 B1=1 B2=0", "fall", "rise", {35, 3}, {26, 2}),
        arc("A1", "A2=1 B1=0 B2=0", "rise", "fall", {14, 1}, {19, 4}),
        arc("A1", "A2=1 B1=1 B2=0", "rise", "fall", {17, 1}, {11, 4}),
    };
    for (bool reversed : {false, true}) {
        std::cout << "side states in " << (reversed ? "reversed" : "given") << " order" << std::endl;
        auto ordered = arcs;
        if (reversed) std::reverse(ordered.begin(), ordered.end());
        const auto tables = stages::pin_tables(cell_of("A1", 1.5, ordered), "A1", 10);
        expect_line(tables.cell_rise, 40, 3, 1.5, "cell_rise");
        expect_line(tables.rise_transition, 26, 2, 1.5, "rise_transition");
        expect_line(tables.cell_fall, 17, 1, 1.5, "cell_fall");
        expect_line(tables.fall_transition, 19, 4, 1.5, "fall_transition");
    }

    // Delays below zero must still be picked, so the running maximum cannot start at zero
    for (bool reversed : {false, true}) {
        std::cout << "negative delays in " << (reversed ? "reversed" : "given") << " order" << std::endl;
        std::vector<nlohmann::json> negative{arc("A1", "A2=1 B1=0 B2=0", "fall", "rise", {-30, 1}, {5, 1}),
                                             arc("A1", "A2=1 B1=1 B2=0", "fall", "rise", {-20, 1}, {4, 1}),
                                             arc("A1", "A2=1 B1=0 B2=0", "rise", "fall", {-40, 0}, {3, 1})};
        if (reversed) std::reverse(negative.begin(), negative.end());
        const auto tables = stages::pin_tables(cell_of("A1", 1.0, negative), "A1", 10);
        expect_line(tables.cell_rise, -20, 1, 1.0, "cell_rise");
        expect_line(tables.cell_fall, -40, 0, 1.0, "cell_fall");
    }
}

TEST(Picks, TablesRejectAMissingOrGarbledOutputEdge) {
    std::cout << "only rising arcs leave cell_fall empty" << std::endl;
    const auto rising = cell_of("S", 1.0, {arc("S", "A0=0 A1=1", "rise", "rise", {30, 2}, {20, 1}),
                                           arc("S", "A0=1 A1=0", "fall", "rise", {25, 2}, {40, 3})});
    EXPECT_THROW(stages::pin_tables(rising, "S", 10), std::runtime_error);

    std::cout << "output edge that is neither rise nor fall" << std::endl;
    const auto garbled = cell_of("S", 1.0, {arc("S", "A0=0 A1=1", "rise", "rise", {30, 2}, {20, 1}),
                                            arc("S", "A0=1 A1=0", "fall", "Fall", {25, 2}, {40, 3})});
    EXPECT_ANY_THROW(stages::pin_tables(garbled, "S", 10));

    std::cout << "arc without an output edge" << std::endl;
    auto missing = rising;
    missing["arcs"].push_back(arc("S", "A0=1 A1=0", "rise", "fall", {18, 1}, {15, 1}));
    missing["arcs"][2].erase("output_edge");
    EXPECT_ANY_THROW(stages::pin_tables(missing, "S", 10));
}

TEST(Picks, TablesNeedBothEdgesAndThePin) {
    std::cout << "only falling arcs leave cell_rise empty" << std::endl;
    EXPECT_THROW(stages::pin_tables(cell_with({{10, 1}}), "A", 10), std::runtime_error);
    std::cout << "unknown pin" << std::endl;
    auto cell = cell_with({{10, 1}});
    cell["arcs"].push_back(cell["arcs"][0]);
    cell["arcs"][1]["output_edge"] = "rise";
    EXPECT_NO_THROW(stages::pin_tables(cell, "A", 10));
    EXPECT_ANY_THROW(stages::pin_tables(cell, "B", 10));
    std::cout << "garbled model" << std::endl;
    cell["arcs"][0]["delay"].erase("coefficients");
    EXPECT_THROW(stages::pin_tables(cell, "A", 10), fit::FitError);
}

TEST(Picks, SlowestUnseenEitherOrder) {
    std::cout << "two side states at one midpoint, both orders" << std::endl;
    std::vector<Record> records{delay("A", "B=0", 50, 5, 30, "unseen"), delay("A", "B=1", 50, 5, 42, "unseen")};
    EXPECT_DOUBLE_EQ(stages::slowest_unseen(records, "A").at({"delay", "fall", 50, 5}), 42);
    std::swap(records[0], records[1]);
    EXPECT_DOUBLE_EQ(stages::slowest_unseen(records, "A").at({"delay", "fall", 50, 5}), 42);
    std::cout << "grid runs and other pins do not count" << std::endl;
    records.push_back(delay("A", "B=0", 50, 5, 99, "grid"));
    records.push_back(delay("B", "A=1", 50, 5, 99, "unseen"));
    EXPECT_DOUBLE_EQ(stages::slowest_unseen(records, "A").at({"delay", "fall", 50, 5}), 42);
    EXPECT_EQ(stages::slowest_unseen(records, "A").size(), 1u);
}

TEST(Picks, SlowestUnseenOverBothInputEdges) {
    // Runs of mux2i S rising and falling both make Y rise, and the slower one must be kept
    for (bool reversed : {false, true}) {
        std::cout << "unseen runs of both input edges in " << (reversed ? "reversed" : "given") << " order"
                  << std::endl;
        std::vector<Record> records{unseen("delay", "rise", "rise", "A0=0 A1=1", 38),
                                    unseen("delay", "fall", "rise", "A0=1 A1=0", 51),
                                    unseen("slew", "rise", "rise", "A0=0 A1=1", 64),
                                    unseen("slew", "fall", "rise", "A0=1 A1=0", 47),
                                    unseen("delay", "fall", "fall", "A0=0 A1=1", 29),
                                    unseen("delay", "rise", "fall", "A0=1 A1=0", 23)};
        if (reversed) std::reverse(records.begin(), records.end());
        const auto slowest = stages::slowest_unseen(records, "S");
        EXPECT_EQ(slowest.size(), 3u);
        EXPECT_DOUBLE_EQ(slowest.at({"delay", "rise", 50, 5}), 51);
        EXPECT_DOUBLE_EQ(slowest.at({"slew", "rise", 50, 5}), 64);
        EXPECT_DOUBLE_EQ(slowest.at({"delay", "fall", 50, 5}), 29);
    }
}

// A conditional group's tables and runs are its own state's, never the slower state's
TEST(Picks, TablesAndRunsOfOneSideState) {
    const std::vector<nlohmann::json> arcs = select_arcs();
    for (bool reversed : {false, true}) {
        std::cout << "tables of each state, arcs in " << (reversed ? "reversed" : "given") << " order" << std::endl;
        auto ordered = arcs;
        if (reversed) std::reverse(ordered.begin(), ordered.end());
        const auto first = stages::pin_tables(cell_of("S", 2.0, ordered), "S", 10, "A0=0 A1=1");
        expect_line(first.cell_rise, 30, 2, 2.0, "cell_rise");
        expect_line(first.rise_transition, 20, 1, 2.0, "rise_transition");
        expect_line(first.cell_fall, 12, 1, 2.0, "cell_fall");
        const auto second = stages::pin_tables(cell_of("S", 2.0, ordered), "S", 10, "A0=1 A1=0");
        expect_line(second.cell_rise, 25, 2, 2.0, "cell_rise");
        expect_line(second.fall_transition, 15, 1, 2.0, "fall_transition");
    }
    std::cout << "group sides: each state of a pin with two, one empty side for a pin with one" << std::endl;
    EXPECT_EQ(stages::group_sides(cell_of("S", 2.0, arcs), "S"), (std::vector<std::string>{"A0=0 A1=1", "A0=1 A1=0"}));
    const std::vector<nlohmann::json> one{arcs[0], arcs[2]};
    EXPECT_EQ(stages::group_sides(cell_of("S", 2.0, one), "S"), (std::vector<std::string>{""}));
    EXPECT_THROW(stages::group_sides(cell_of("S", 2.0, arcs), "A0"), std::runtime_error);

    std::cout << "a state without arcs fails" << std::endl;
    EXPECT_THROW(stages::pin_tables(cell_of("S", 2.0, arcs), "S", 10, "A0=1 A1=1"), std::runtime_error);

    std::cout << "unseen runs of one state, in both orders" << std::endl;
    std::vector<Record> records{unseen("delay", "rise", "rise", "A0=0 A1=1", 38),
                                unseen("delay", "fall", "rise", "A0=1 A1=0", 51)};
    for (int pass = 0; pass < 2; ++pass) {
        EXPECT_DOUBLE_EQ(stages::slowest_unseen(records, "S", "unseen", "A0=0 A1=1").at({"delay", "rise", 50, 5}), 38);
        EXPECT_DOUBLE_EQ(stages::slowest_unseen(records, "S", "unseen", "A0=1 A1=0").at({"delay", "rise", 50, 5}), 51);
        EXPECT_TRUE(stages::slowest_unseen(records, "S", "unseen", "A0=1 A1=1").empty());
        std::reverse(records.begin(), records.end());
    }
}

TEST(Picks, PendingRowsHeldToTheMisses) {
    Scratch scratch("picks");
    std::cout << "missing pending file" << std::endl;
    EXPECT_THROW(stages::read_pending(scratch.path / "pending"), std::runtime_error);

    std::cout << "comments and reasons are skipped" << std::endl;
    auto file = scratch.write("pending", "# note\nopcorner:liberty:x/c/present   reason here\n\nproject:rings  not built\n");
    auto pending = stages::read_pending(file);
    EXPECT_EQ(pending, (std::set<std::string>{"opcorner:liberty:x/c/present", "project:rings"}));

    const std::vector<std::string> judged{"opcorner:liberty:x/c/present", "opcorner:liberty:y/c/present"};
    std::cout << "listed miss" << std::endl;
    EXPECT_TRUE(stages::pending_problems({"opcorner:liberty:x/c/present"}, pending, judged).empty());
    std::cout << "miss that is not listed" << std::endl;
    EXPECT_EQ(stages::pending_problems({"opcorner:liberty:x/c/present", "opcorner:liberty:y/c/present"}, pending, judged)
                  .size(),
              1u);
    std::cout << "listed row that no longer misses" << std::endl;
    EXPECT_EQ(stages::pending_problems({}, pending, judged).size(), 1u);
    std::cout << "rows of cells not judged here are left alone" << std::endl;
    EXPECT_TRUE(stages::pending_problems({"opcorner:liberty:x/c/present"}, pending, {"opcorner:liberty:x/c/present"}).empty());
}

// Side state of each sense of a non_unate pin, by the sum of its rise and fall delays
TEST(Picks, SlowestSideBySenseEitherOrder) {
    auto run = [](const std::string& side, const std::string& input_edge, const std::string& output_edge, double value) {
        return Record{"delay", "grid", "S", "Y", side, input_edge, output_edge, 50, 4, value};
    };
    // [A0=0 A1=1] and [A0=1 A1=0] invert, [B=1] follows; sums 100, 110 and 90
    std::vector<Record> records{run("A0=0 A1=1", "rise", "fall", 60), run("A0=0 A1=1", "fall", "rise", 40),
                                run("A0=1 A1=0", "rise", "fall", 50), run("A0=1 A1=0", "fall", "rise", 60),
                                run("B=1", "rise", "rise", 45),       run("B=1", "fall", "fall", 45),
                                run("A0=1 A1=0", "rise", "fall", 900)};
    records.back().slew_ps = 25;
    const std::vector<std::string> order{"A0=0 A1=1", "A0=1 A1=0", "B=1"};
    auto sides = [](const std::map<std::string, stages::SlowestSide>& picked) {
        std::map<std::string, std::string> out;
        for (const auto& [sense, pick] : picked) out[sense] = pick.side + (pick.tie ? " (tie)" : "");
        return out;
    };
    std::cout << "largest rise plus fall delay per sense" << std::endl;
    auto picked = sides(stages::slowest_side_by_sense(records, "S", 50, 4, order));
    EXPECT_EQ(picked, (std::map<std::string, std::string>{{"negative_unate", "A0=1 A1=0"}, {"positive_unate", "B=1"}}));
    std::reverse(records.begin(), records.end());
    EXPECT_EQ(sides(stages::slowest_side_by_sense(records, "S", 50, 4, order)), picked);

    std::cout << "a state with one edge, with both senses, or outside the order fails" << std::endl;
    auto lacking = records;
    lacking.erase(lacking.begin() + 1);
    EXPECT_THROW(stages::slowest_side_by_sense(lacking, "S", 50, 4, order), std::runtime_error);
    auto mixed = records;
    mixed.push_back(run("B=1", "rise", "fall", 45));
    EXPECT_THROW(stages::slowest_side_by_sense(mixed, "S", 50, 4, order), std::runtime_error);
    EXPECT_THROW(stages::slowest_side_by_sense(records, "S", 50, 4, {"A0=0 A1=1", "B=1"}), std::runtime_error);
    EXPECT_THROW(stages::slowest_side_by_sense(records, "S", 50, 4, {"A0=0 A1=1", "A0=1 A1=0", "B=1", "B=0"}),
                 std::runtime_error);

    std::cout << "sense and model names" << std::endl;
    EXPECT_EQ(stages::arc_sense("rise", "rise"), "positive_unate");
    EXPECT_EQ(stages::arc_sense("fall", "rise"), "negative_unate");
    EXPECT_THROW(stages::arc_sense("up", "rise"), std::runtime_error);
    EXPECT_EQ(stages::model_group("rise", ""), "rise");
    EXPECT_EQ(stages::model_group("fall", "!A1&!A2&B2"), "fall/!A1&!A2&B2");
    EXPECT_THROW(stages::model_group("fall", "A/B"), std::runtime_error);
    EXPECT_THROW(stages::model_group("both", ""), std::runtime_error);
}

// State whose g and p a unate pin reports: unequal sums in both orders, and a tie
TEST(Picks, ReportedStateOfAUnatePin) {
    auto run = [](const std::string& side, const std::string& input_edge, double value) {
        return Record{"delay", "grid", "B1", "Y", side, input_edge, input_edge == "rise" ? "fall" : "rise", 50, 4, value};
    };
    const std::vector<std::string> order{"A1=0 A2=0 B2=1", "A1=0 A2=1 B2=1", "A1=1 A2=0 B2=1"};
    auto pick = [&](const std::vector<Record>& records, const std::vector<std::string>& states) {
        auto picked = stages::slowest_side_by_sense(records, "B1", 50, 4, states);
        EXPECT_EQ(picked.size(), 1u);
        return picked.at("negative_unate");
    };

    std::cout << "sums 100, 130 and 120: the second state, whichever order the runs come in" << std::endl;
    std::vector<Record> records{run(order[0], "rise", 40), run(order[0], "fall", 60), run(order[1], "rise", 70),
                                run(order[1], "fall", 60), run(order[2], "rise", 50), run(order[2], "fall", 70)};
    EXPECT_EQ(pick(records, order).side, order[1]);
    EXPECT_FALSE(pick(records, order).tie);
    auto reversed = records;
    std::reverse(reversed.begin(), reversed.end());
    EXPECT_EQ(pick(reversed, order).side, order[1]);

    std::cout << "sums 100, 120 and 130: the third state" << std::endl;
    records[3].value = 50;
    records[5].value = 80;
    EXPECT_EQ(pick(records, order).side, order[2]);
    reversed = records;
    std::reverse(reversed.begin(), reversed.end());
    EXPECT_EQ(pick(reversed, order).side, order[2]);

    std::cout << "a tie of 130 takes the first state in the pin's order and says so" << std::endl;
    records[3].value = 60;
    records[5].value = 80;
    auto tied = pick(records, order);
    EXPECT_EQ(tied.side, order[1]);
    EXPECT_TRUE(tied.tie);
    std::vector<std::string> other_order{order[2], order[0], order[1]};
    tied = pick(records, other_order);
    EXPECT_EQ(tied.side, order[2]);
    EXPECT_TRUE(tied.tie);
}
