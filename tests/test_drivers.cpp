// Driver study table
#include "flow/drivers.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

using namespace opcorner;

namespace {

const std::string inv_1 = "sky130_fd_sc_hd__inv_1", inv_2 = "sky130_fd_sc_hd__inv_2", inv_4 = "sky130_fd_sc_hd__inv_4";
const std::vector<std::string> drivers{inv_1, inv_2, inv_4};

bench::Record figure(const std::string& kind, const std::string& driver, const std::string& side,
                     const std::string& edge, double value) {
    return {kind, driver, "S", "", side, edge, "", 72, 14, value};
}

// Two side states, both edges, three drivers; capacitance 3.6, 3.8 and 3.9 fF at the first side
std::vector<bench::Record> study_runs() {
    std::vector<bench::Record> out;
    for (const char* side : {"A0=0 A1=1", "A0=1 A1=0"})
        for (const char* edge : {"rise", "fall"}) {
            double offset = std::string(side) == "A0=1 A1=0" ? 1.0 : 0.0;
            out.push_back(figure("capacitance", inv_1, side, edge, 3.6 + offset));
            out.push_back(figure("slew", inv_1, side, edge, 90));
            out.push_back(figure("capacitance", inv_2, side, edge, 3.8 + offset));
            out.push_back(figure("slew", inv_2, side, edge, 60));
            out.push_back(figure("capacitance", inv_4, side, edge, 3.9 + offset));
            out.push_back(figure("slew", inv_4, side, edge, 40));
        }
    return out;
}

}  // namespace

TEST(Drivers, RowsAgainstTheReferenceDriver) {
    std::cout << "two side states, two edges, three drivers" << std::endl;
    auto rows = flow::driver_rows(study_runs(), drivers, inv_2);
    ASSERT_EQ(rows.size(), 12u);
    EXPECT_EQ(rows[0].side, "A0=0 A1=1");
    EXPECT_EQ(rows[0].edge, "rise");
    EXPECT_EQ(rows[0].driver, inv_1);
    EXPECT_DOUBLE_EQ(rows[0].pin_slew_ps, 90);
    EXPECT_NEAR(rows[0].difference_pct, 100 * (3.6 - 3.8) / 3.8, 1e-12);
    EXPECT_DOUBLE_EQ(rows[1].difference_pct, 0);
    EXPECT_NEAR(rows[2].difference_pct, 100 * (3.9 - 3.8) / 3.8, 1e-12);
    EXPECT_EQ(rows[6].side, "A0=1 A1=0");
    EXPECT_NEAR(rows[6].difference_pct, 100 * (4.6 - 4.8) / 4.8, 1e-12);

    std::cout << "the records reversed give the same differences" << std::endl;
    auto records = study_runs();
    std::vector<bench::Record> reversed(records.rbegin(), records.rend());
    auto again = flow::driver_rows(reversed, drivers, inv_2);
    ASSERT_EQ(again.size(), 12u);
    auto found = std::find_if(again.begin(), again.end(), [](const flow::DriverRow& row) {
        return row.side == "A0=0 A1=1" && row.edge == "rise" && row.driver == inv_4;
    });
    ASSERT_NE(found, again.end());
    EXPECT_NEAR(found->difference_pct, 100 * (3.9 - 3.8) / 3.8, 1e-12);

    std::ostringstream table;
    flow::print_driver_rows(table, rows, inv_2);
    std::cout << table.str();
    EXPECT_NE(table.str().find("inv_4"), std::string::npos);
}

TEST(Drivers, MissingOrGarbledRecordsThrow) {
    std::cout << "no records" << std::endl;
    EXPECT_THROW(flow::driver_rows({}, drivers, inv_2), std::runtime_error);

    std::cout << "a driver's slew missing" << std::endl;
    auto records = study_runs();
    records.erase(records.begin() + 5);
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);

    std::cout << "a capacitance measured twice" << std::endl;
    records = study_runs();
    records.push_back(records.front());
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);

    std::cout << "a record of another driver, pin, kind or edge" << std::endl;
    records = study_runs();
    records.push_back(figure("capacitance", "sky130_fd_sc_hd__inv_8", "A0=0 A1=1", "rise", 3.9));
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);
    records = study_runs();
    records.back().pin = "A0";
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);
    records = study_runs();
    records.back().kind = "delay";
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);
    records = study_runs();
    records.back().input_edge = "up";
    EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);

    std::cout << "a zero or non-finite value" << std::endl;
    for (double bad : {0.0, std::nan("")}) {
        records = study_runs();
        records[2].value = bad;
        EXPECT_THROW(flow::driver_rows(records, drivers, inv_2), std::runtime_error);
    }

    std::cout << "a reference driver outside the list" << std::endl;
    EXPECT_THROW(flow::driver_rows(study_runs(), {inv_1, inv_4}, inv_2), std::runtime_error);
}
