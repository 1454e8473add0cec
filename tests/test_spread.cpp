// Pin capacitance spread over side states
#include "validate/picks.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace opcorner;

namespace {

bench::Record capacitance(const std::string& driver, const std::string& side, const std::string& edge, double value) {
    return {"capacitance", driver, "A1", "", side, edge, "", 72, 8, value};
}

}  // namespace

TEST(Spread, LeastAndGreatestInBothOrders) {
    std::vector<bench::Record> records{capacitance("reference", "A2=1 B1=0 B2=0", "rise", 2.10),
                                       capacitance("reference", "A2=1 B1=0 B2=1", "rise", 2.30),
                                       capacitance("reference", "A2=1 B1=1 B2=0", "rise", 2.20),
                                       capacitance("second", "A2=1 B1=0 B2=0", "rise", 9.0),
                                       capacitance("reference", "A2=1 B1=0 B2=0", "fall", 1.0)};
    std::cout << "three side states, greatest in the middle" << std::endl;
    auto spread = stages::capacitance_spread(records, "A1", "reference", "rise");
    EXPECT_EQ(spread.sides, 3);
    EXPECT_DOUBLE_EQ(spread.least, 2.10);
    EXPECT_DOUBLE_EQ(spread.greatest, 2.30);
    EXPECT_EQ(spread.least_side, "A2=1 B1=0 B2=0");
    EXPECT_EQ(spread.greatest_side, "A2=1 B1=0 B2=1");

    std::cout << "the same records reversed" << std::endl;
    std::vector<bench::Record> reversed(records.rbegin(), records.rend());
    auto again = stages::capacitance_spread(reversed, "A1", "reference", "rise");
    EXPECT_DOUBLE_EQ(again.least, 2.10);
    EXPECT_DOUBLE_EQ(again.greatest, 2.30);
    EXPECT_EQ(again.greatest_side, "A2=1 B1=0 B2=1");

    std::cout << "one side state only" << std::endl;
    auto single = stages::capacitance_spread(records, "A1", "reference", "fall");
    EXPECT_EQ(single.sides, 1);
    EXPECT_DOUBLE_EQ(single.least, single.greatest);
}

TEST(Spread, MissingOrGarbledThrows) {
    std::vector<bench::Record> records{capacitance("reference", "", "rise", 3.8)};
    std::cout << "no record for the pin or the edge" << std::endl;
    EXPECT_THROW(stages::capacitance_spread(records, "B", "reference", "rise"), std::runtime_error);
    EXPECT_THROW(stages::capacitance_spread(records, "A1", "reference", "fall"), std::runtime_error);
    EXPECT_THROW(stages::capacitance_spread({}, "A1", "reference", "rise"), std::runtime_error);

    std::cout << "a zero or non-finite capacitance" << std::endl;
    records.push_back(capacitance("reference", "B=1", "rise", 0));
    EXPECT_THROW(stages::capacitance_spread(records, "A1", "reference", "rise"), std::runtime_error);
    records.back().value = std::nan("");
    EXPECT_THROW(stages::capacitance_spread(records, "A1", "reference", "rise"), std::runtime_error);
}

TEST(Spread, WrittenTableErrorsPerTable) {
    // A 2 x 2 table whose corners all differ, queried off the grid in both axes
    liberty::Table table;
    table.index_1 = {10, 20};
    table.index_2 = {1, 3};
    table.values = {{100, 140}, {120, 200}};
    stages::PinTables tables{table, table, table, table};
    tables.cell_fall.values = {{50, 70}, {60, 100}};

    // Bilinear at slew 15 and load 2: (100 + 140 + 120 + 200) / 4 = 140 for cell_rise, 70 for cell_fall
    std::cout << "cell_rise exact, cell_fall 10% high against its run" << std::endl;
    std::map<stages::PointKey, double> slowest{{{"delay", "rise", 15, 2}, 140}, {{"delay", "fall", 15, 2}, 70 / 1.1}};
    auto worst = stages::written_table_errors(tables, slowest);
    ASSERT_EQ(worst.size(), 2u);
    EXPECT_NEAR(worst.at("cell_rise").error_pct, 0, 1e-9);
    EXPECT_NEAR(worst.at("cell_fall").error_pct, 10, 1e-9);

    std::cout << "slew runs go to the transition tables" << std::endl;
    slowest = {{{"slew", "rise", 15, 2}, 140}, {{"slew", "fall", 15, 2}, 140}};
    worst = stages::written_table_errors(tables, slowest);
    EXPECT_TRUE(worst.count("rise_transition") && worst.count("fall_transition"));

    std::cout << "an unknown kind or edge" << std::endl;
    EXPECT_THROW(stages::written_table_errors(tables, {{{"charge", "rise", 15, 2}, 1}}), std::runtime_error);
    EXPECT_THROW(stages::written_table_errors(tables, {{{"delay", "up", 15, 2}, 1}}), std::runtime_error);
}

// Pin capacitance spread over copy counts

namespace {

bench::Record per_copy(const std::string& set, const std::string& side, const std::string& edge, double value) {
    return {"capacitance", set, "S", "", side, edge, "", 72, 14, value};
}

std::vector<bench::Record> copy_runs(double one, double four, double eight) {
    return {per_copy("copies_1", "A0=0 A1=1", "rise", one),   per_copy("reference", "A0=0 A1=1", "rise", four),
            per_copy("copies_8", "A0=0 A1=1", "rise", eight), per_copy("second", "A0=0 A1=1", "rise", 9.0),
            per_copy("copies_1", "A0=1 A1=0", "rise", 9.0),   per_copy("copies_8", "A0=0 A1=1", "fall", 9.0)};
}

}  // namespace

TEST(Spread, CopySpreadInBothOrders) {
    std::cout << "fewer copies above more: (4.0 - 3.7) / 3.8" << std::endl;
    auto records = copy_runs(4.0, 3.8, 3.7);
    auto spread = stages::copy_spread(records, "S", "A0=0 A1=1", "rise", 1, 8);
    EXPECT_DOUBLE_EQ(spread.fewer_ff, 4.0);
    EXPECT_DOUBLE_EQ(spread.configured_ff, 3.8);
    EXPECT_DOUBLE_EQ(spread.more_ff, 3.7);
    EXPECT_NEAR(spread.spread_pct, 100 * 0.3 / 3.8, 1e-12);

    std::cout << "the same records reversed" << std::endl;
    std::vector<bench::Record> reversed(records.rbegin(), records.rend());
    EXPECT_NEAR(stages::copy_spread(reversed, "S", "A0=0 A1=1", "rise", 1, 8).spread_pct, 100 * 0.3 / 3.8, 1e-12);

    std::cout << "fewer copies below more: a negative spread" << std::endl;
    auto below = stages::copy_spread(copy_runs(3.7, 3.8, 4.0), "S", "A0=0 A1=1", "rise", 1, 8);
    EXPECT_NEAR(below.spread_pct, -100 * 0.3 / 3.8, 1e-12);

    std::cout << "the smallest positive value is taken" << std::endl;
    EXPECT_NO_THROW(stages::copy_spread(copy_runs(1e-6, 3.8, 3.7), "S", "A0=0 A1=1", "rise", 1, 8));
}

TEST(Spread, CopySpreadMissingOrGarbledThrows) {
    std::cout << "no record at the side state, edge or copy count" << std::endl;
    auto records = copy_runs(4.0, 3.8, 3.7);
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=1 A1=1", "rise", 1, 8), std::runtime_error);
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=0 A1=1", "fall", 1, 8), std::runtime_error);
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=0 A1=1", "rise", 2, 8), std::runtime_error);
    EXPECT_THROW(stages::copy_spread(records, "A0", "A0=0 A1=1", "rise", 1, 8), std::runtime_error);
    EXPECT_THROW(stages::copy_spread({}, "S", "A0=0 A1=1", "rise", 1, 8), std::runtime_error);

    std::cout << "a copy count measured twice" << std::endl;
    auto twice = records;
    twice.push_back(per_copy("reference", "A0=0 A1=1", "rise", 3.8));
    EXPECT_THROW(stages::copy_spread(twice, "S", "A0=0 A1=1", "rise", 1, 8), std::runtime_error);

    std::cout << "a zero, negative or non-finite capacitance" << std::endl;
    for (double bad : {0.0, -3.8, std::nan(""), double(INFINITY)}) {
        EXPECT_THROW(stages::copy_spread(copy_runs(4.0, bad, 3.7), "S", "A0=0 A1=1", "rise", 1, 8), std::runtime_error);
        EXPECT_THROW(stages::copy_spread(copy_runs(bad, 3.8, 3.7), "S", "A0=0 A1=1", "rise", 1, 8), std::runtime_error);
    }

    std::cout << "copy counts out of order or not positive" << std::endl;
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=0 A1=1", "rise", 8, 1), std::runtime_error);
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=0 A1=1", "rise", 8, 8), std::runtime_error);
    EXPECT_THROW(stages::copy_spread(records, "S", "A0=0 A1=1", "rise", 0, 8), std::runtime_error);
}
