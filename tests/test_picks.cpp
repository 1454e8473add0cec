// Slowest-case pick tests
#include <gtest/gtest.h>

#include <iostream>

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
