// Lookup table tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <vector>

#include "liberty/table.h"

using opcorner::liberty::Table;

namespace {

// v = 3 + 2 x1 + 5 x2 + 7 x1 x2 + x1^2, so no two points of the grid share a value
double surface(double x1, double x2) {
    return 3 + 2 * x1 + 5 * x2 + 7 * x1 * x2 + x1 * x1;
}

Table surface_table() {
    Table table;
    table.index_1 = {0, 1, 2.5};
    table.index_2 = {0, 0.5, 1, 2};
    for (double x1 : table.index_1) {
        std::vector<double> row;
        for (double x2 : table.index_2)
            row.push_back(surface(x1, x2));
        table.values.push_back(row);
    }
    return table;
}

void expect_value(const Table& table, double x1, double x2, double expected) {
    const double value = table.interpolate(x1, x2);
    std::cout << "  (" << x1 << ", " << x2 << ") gives " << value << ", expected " << expected << "\n";
    EXPECT_NEAR(value, expected, 1e-12 * std::fabs(expected) + 1e-12);
}

void expect_invalid(const Table& table, const char* label) {
    try {
        table.check();
        ADD_FAILURE() << label << " was accepted";
    } catch (const std::invalid_argument& error) {
        std::cout << "  " << label << ": " << error.what() << "\n";
    }
    EXPECT_THROW(table.interpolate(0.5, 0.5), std::invalid_argument) << label;
}

}  // namespace

TEST(LibertyTable, SurfaceTableValues) {
    std::cout << "check the table built from the surface\n";
    const Table table = surface_table();
    EXPECT_NO_THROW(table.check());
    const std::vector<std::vector<double>> expected = {
        {3, 5.5, 8, 13}, {6, 12, 18, 30}, {14.25, 25.5, 36.75, 59.25}};
    EXPECT_EQ(table.values, expected);
}

TEST(LibertyTable, ExactlyOnGridPoints) {
    std::cout << "interpolate exactly on every grid point\n";
    const Table table = surface_table();
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        for (std::size_t j = 0; j < table.index_2.size(); ++j) {
            const double value = table.interpolate(table.index_1[i], table.index_2[j]);
            std::cout << "  [" << i << "][" << j << "] gives " << value << "\n";
            EXPECT_DOUBLE_EQ(value, table.values[i][j]);
        }
    }
}

TEST(LibertyTable, FirstInterval) {
    std::cout << "interpolate inside the first interval of both axes\n";
    // Mean of the corners 3, 6, 5.5 and 12
    expect_value(surface_table(), 0.5, 0.25, 6.625);
}

TEST(LibertyTable, LastIntervalOfBothAxes) {
    std::cout << "interpolate inside the last interval of both axes\n";
    const Table table = surface_table();

    // Corners 18, 36.75, 30 and 59.25 at dx1 = 2/3 and dx2 = 1/2
    const double expected = 0.5 * (18.0 / 3 + 2 * 36.75 / 3) + 0.5 * (30.0 / 3 + 2 * 59.25 / 3);
    EXPECT_DOUBLE_EQ(expected, 40.0);
    expect_value(table, 2, 1.5, 40.0);

    // The x1^2 term is interpolated as a chord, so the answer is not the surface itself
    std::cout << "  surface at the point is " << surface(2, 1.5) << "\n";
    EXPECT_DOUBLE_EQ(surface(2, 1.5), 39.5);
    EXPECT_GT(std::fabs(table.interpolate(2, 1.5) - surface(2, 1.5)), 0.4);
}

TEST(LibertyTable, LastIntervalOfEachAxis) {
    std::cout << "interpolate in the last interval of one axis and the first of the other\n";
    const Table table = surface_table();

    // Corners 6, 14.25, 12 and 25.5 at dx1 = 2/3 and dx2 = 1/2
    expect_value(table, 2, 0.25, 16.25);

    // Corners 8, 18, 13 and 30 at dx1 = 1/2 and dx2 = 1/2
    expect_value(table, 0.5, 1.5, 17.25);
}

TEST(LibertyTable, OffGridInBothAxes) {
    std::cout << "extrapolate off the grid in both axes at once\n";
    const Table table = surface_table();

    // Above both ends: dx1 = 5/3 and dx2 = 2 on corners 18, 36.75, 59.25 and 30
    expect_value(table, 3.5, 3, 12 - 61.25 + 197.5 - 40);

    // Below both ends: dx1 = -1/2 and dx2 = -1/2 on corners 3, 6, 12 and 5.5
    expect_value(table, -0.5, -0.25, 6.75 - 4.5 + 3 - 4.125);

    // Below in x1 and above in x2: dx1 = -1/2 and dx2 = 2 on corners 8, 18, 30 and 13
    expect_value(table, -0.5, 3, -12 + 9 - 30 + 39);

    // Above in x1 and below in x2: dx1 = 5/3 and dx2 = -1/2 on corners 6, 14.25, 25.5 and 12
    expect_value(table, 3.5, -0.25, (-2.0 / 3) * 1.5 * 6 + (5.0 / 3) * 1.5 * 14.25 + (5.0 / 3) * (-0.5) * 25.5 +
                                        (-2.0 / 3) * (-0.5) * 12);

    // Cross-check the four against the surface, whose x1^2 term is extrapolated as a chord
    EXPECT_DOUBLE_EQ(table.interpolate(3.5, 3), 108.25);
    EXPECT_DOUBLE_EQ(table.interpolate(-0.5, -0.25), 1.125);
    EXPECT_DOUBLE_EQ(table.interpolate(-0.5, 3), 6.0);
    EXPECT_DOUBLE_EQ(table.interpolate(3.5, -0.25), 12.375);
}

TEST(LibertyTable, ExtrapolationBeyondEachEnd) {
    std::cout << "extrapolate beyond each end of each axis\n";
    const Table table = surface_table();

    // Below index_1: dx1 = -1/2 on 8 and 18 (x2 = 1), 5.5 and 12 (x2 = 0.5), dx2 = 1/2
    expect_value(table, -0.5, 0.75, 0.5 * (1.5 * 5.5 - 0.5 * 12) + 0.5 * (1.5 * 8 - 0.5 * 18));

    // Above index_1: dx1 = 5/3 on 25.5 and 36.75 at x1 = 2.5, 12 and 18 at x1 = 1
    expect_value(table, 3.5, 0.75, 0.5 * (-2.0 / 3 * 12 + 5.0 / 3 * 25.5) + 0.5 * (-2.0 / 3 * 18 + 5.0 / 3 * 36.75));

    // Below index_2: dx2 = -1/2 on 3 and 5.5 at x1 = 0, 6 and 12 at x1 = 1, dx1 = 1/2
    expect_value(table, 0.5, -0.25, 0.5 * (1.5 * 3 - 0.5 * 5.5) + 0.5 * (1.5 * 6 - 0.5 * 12));

    // Above index_2: dx2 = 2 on 8 and 13 at x1 = 0, 18 and 30 at x1 = 1
    expect_value(table, 0.5, 3, 0.5 * (-8 + 2 * 13) + 0.5 * (-18 + 2 * 30));

    // Cross-check the four against the surface, whose x1^2 term is extrapolated as a chord
    EXPECT_DOUBLE_EQ(table.interpolate(-0.5, 0.75), 2.625);
    EXPECT_DOUBLE_EQ(table.interpolate(3.5, 0.75), 41.875);
    EXPECT_DOUBLE_EQ(table.interpolate(0.5, -0.25), 2.375);
    EXPECT_DOUBLE_EQ(table.interpolate(0.5, 3), 30.0);
}

TEST(LibertyTable, FallingValues) {
    std::cout << "interpolate a table that falls along both axes\n";
    Table table;
    table.index_1 = {0.1, 0.4};
    table.index_2 = {0.002, 0.01};
    table.values = {{0.9, 0.5}, {0.7, 0.1}};
    expect_value(table, 0.25, 0.006, 0.25 * (0.9 + 0.5 + 0.7 + 0.1));
    expect_value(table, 0.4, 0.002, 0.7);
}

TEST(LibertyTable, SmallestTable) {
    std::cout << "accept a 2 x 2 table\n";
    Table table;
    table.index_1 = {1, 2};
    table.index_2 = {10, 20};
    table.values = {{1, 2}, {3, 5}};
    EXPECT_NO_THROW(table.check());
    expect_value(table, 1.5, 15, 0.25 * (1 + 2 + 3 + 5));
}

TEST(LibertyTable, MalformedTables) {
    std::cout << "reject every malformed table\n";
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();

    expect_invalid(Table{}, "empty table");

    Table table = surface_table();
    table.index_1 = {0};
    table.values.resize(1);
    expect_invalid(table, "one point on index_1");

    table = surface_table();
    table.index_2 = {0};
    for (auto& row : table.values)
        row.resize(1);
    expect_invalid(table, "one point on index_2");

    table = surface_table();
    table.index_1 = {0, 1, 1};
    expect_invalid(table, "index_1 repeats a point");

    table = surface_table();
    table.index_1 = {0, 2.5, 1};
    expect_invalid(table, "index_1 falls");

    table = surface_table();
    table.index_2 = {0, 0.5, 0.5, 2};
    expect_invalid(table, "index_2 repeats a point");

    table = surface_table();
    table.index_2 = {2, 1, 0.5, 0};
    expect_invalid(table, "index_2 falls");

    table = surface_table();
    table.values.pop_back();
    expect_invalid(table, "one row short");

    table = surface_table();
    table.values.push_back(table.values.back());
    expect_invalid(table, "one row extra");

    table = surface_table();
    table.values[1].pop_back();
    expect_invalid(table, "middle row one value short");

    table = surface_table();
    table.values[2].push_back(1);
    expect_invalid(table, "last row one value extra");

    table = surface_table();
    table.values[1][2] = nan;
    expect_invalid(table, "NaN value");

    table = surface_table();
    table.values[2][3] = inf;
    expect_invalid(table, "infinite value");

    table = surface_table();
    table.index_1[2] = inf;
    expect_invalid(table, "infinite index_1 point");

    table = surface_table();
    table.index_2[0] = nan;
    expect_invalid(table, "NaN index_2 point");
}

TEST(LibertyTable, NonFiniteQuery) {
    std::cout << "reject a query that is not finite\n";
    const Table table = surface_table();
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_THROW(table.interpolate(nan, 0.5), std::invalid_argument);
    EXPECT_THROW(table.interpolate(0.5, nan), std::invalid_argument);
    EXPECT_THROW(table.interpolate(inf, 0.5), std::invalid_argument);
    EXPECT_THROW(table.interpolate(0.5, -inf), std::invalid_argument);
}
