// Validation check tests
#include "validate/checks.h"
#include "validate/steps.h"
#include "flow/steps.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>

using namespace opcorner::stages;
using opcorner::bench::Record;

namespace {

bool worst_misses(double model, double reference) {
    Worst worst;
    worst.take(model, reference, 50, 4);
    std::cout << "  model " << model << " ps against " << reference << " ps: ratio " << worst.ratio << std::endl;
    return worst.misses();
}

Record delay_record(const std::string& pin, double slew_ps, double load_ff, double value) {
    return {"delay", "grid", pin, "Y", "", "rise", "fall", slew_ps, load_ff, value};
}

Record capacitance_record(double value) { return {"capacitance", "reference", "A", "", "", "rise", "", 72, 14, value}; }

// Two delays and one capacitance; the second delay and the capacitance carry the given values
std::vector<Record> step_run(double second_delay, double capacitance = 3.8) {
    return {delay_record("A", 50, 4, 30), delay_record("A", 50, 8, second_delay), capacitance_record(capacitance)};
}

}  // namespace

// Worst point against the 5% or 2 ps bound

TEST(Checks, WorstKeepsLargestShare) {
    // Ratio 0.8 at 50 ps and 4 fF, ratio 0.5 at 20 ps and 8 fF
    auto check = [](const Worst& worst) {
        EXPECT_EQ(worst.points, 2);
        EXPECT_NEAR(worst.ratio, 0.8, 1e-12);
        EXPECT_NEAR(worst.error_ps, -4, 1e-12);
        EXPECT_NEAR(worst.error_pct, -4, 1e-12);
        EXPECT_EQ(worst.slew_ps, 50);
        EXPECT_EQ(worst.load_ff, 4);
        EXPECT_FALSE(worst.misses());
    };

    std::cout << "larger error first" << std::endl;
    Worst first;
    first.take(96, 100, 50, 4);
    first.take(11, 10, 20, 8);
    std::cout << "  kept ratio " << first.ratio << " at " << first.slew_ps << " ps" << std::endl;
    check(first);

    std::cout << "larger error last" << std::endl;
    Worst last;
    last.take(11, 10, 20, 8);
    last.take(96, 100, 50, 4);
    std::cout << "  kept ratio " << last.ratio << " at " << last.slew_ps << " ps" << std::endl;
    check(last);
}

TEST(Checks, WorstJustPastEachLimit) {
    std::cout << "5% of 100 ps" << std::endl;
    EXPECT_TRUE(worst_misses(105.01, 100));
    EXPECT_FALSE(worst_misses(104.99, 100));
    EXPECT_TRUE(worst_misses(94.99, 100));
    EXPECT_FALSE(worst_misses(95.01, 100));

    std::cout << "2 ps floor on 10 ps" << std::endl;
    EXPECT_TRUE(worst_misses(12.01, 10));
    EXPECT_FALSE(worst_misses(11.99, 10));
    EXPECT_TRUE(worst_misses(7.99, 10));
    EXPECT_FALSE(worst_misses(8.01, 10));
}

TEST(Checks, WorstWithoutPointsThrows) {
    std::cout << "misses() before any take()" << std::endl;
    Worst worst;
    EXPECT_THROW(worst.misses(), std::logic_error);
}

// Pin capacitance cross-check, 3% of the first or 0.05 fF

TEST(Checks, CapacitanceJustPastEachLimit) {
    std::cout << "3% of 4.0 fF" << std::endl;
    EXPECT_TRUE(capacitance_misses(4.0, 4.121));
    EXPECT_FALSE(capacitance_misses(4.0, 4.119));
    EXPECT_TRUE(capacitance_misses(4.0, 3.879));
    EXPECT_FALSE(capacitance_misses(4.0, 3.881));

    std::cout << "0.05 fF floor on 1.0 fF" << std::endl;
    EXPECT_TRUE(capacitance_misses(1.0, 1.051));
    EXPECT_FALSE(capacitance_misses(1.0, 1.049));
    EXPECT_TRUE(capacitance_misses(1.0, 0.949));
    EXPECT_FALSE(capacitance_misses(1.0, 0.951));
}

TEST(Checks, CapacitanceBothOrders) {
    std::cout << "floor region, either value first" << std::endl;
    EXPECT_TRUE(capacitance_misses(1.051, 1.0));
    EXPECT_FALSE(capacitance_misses(1.049, 1.0));

    std::cout << "percentage region, clear of the 3% band of either value" << std::endl;
    EXPECT_TRUE(capacitance_misses(4.0, 4.13));
    EXPECT_TRUE(capacitance_misses(4.13, 4.0));
    EXPECT_FALSE(capacitance_misses(4.0, 4.11));
    EXPECT_FALSE(capacitance_misses(4.11, 4.0));

    // The bound scales with the first value, so 4.121 first allows 0.1236 fF
    std::cout << "4.121 fF first" << std::endl;
    EXPECT_FALSE(capacitance_misses(4.121, 4.0));
}

TEST(Checks, CapacitanceBoundTakesReference) {
    // 0.119 fF apart, inside 3% of 4.0 fF (0.12) but past 3% of 3.881 fF (0.1164)
    std::cout << "reference 4.0 fF, second 3.881 fF" << std::endl;
    EXPECT_FALSE(capacitance_misses(4.0, 3.881));

    std::cout << "reference 3.881 fF, second 4.0 fF" << std::endl;
    EXPECT_TRUE(capacitance_misses(3.881, 4.0));

    std::cout << "reference 3.881 fF, second just inside 0.1164 fF above and below" << std::endl;
    EXPECT_FALSE(capacitance_misses(3.881, 3.881 + 0.116));
    EXPECT_FALSE(capacitance_misses(3.881, 3.881 - 0.116));
    EXPECT_TRUE(capacitance_misses(3.881, 3.881 + 0.117));
    EXPECT_TRUE(capacitance_misses(3.881, 3.881 - 0.117));
}

TEST(Checks, CapacitanceRejectsBadValues) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    for (double bad : {0.0, -1.0, nan, std::numeric_limits<double>::infinity()}) {
        std::cout << "value " << bad << " in either place" << std::endl;
        EXPECT_THROW(capacitance_misses(bad, 4.0), std::invalid_argument);
        EXPECT_THROW(capacitance_misses(4.0, bad), std::invalid_argument);
    }
}

// Time-step check, 0.5% or 0.1 ps, and 0.5% or 0.005 fF

TEST(Checks, StepsJustPastEachLimit) {
    std::cout << "0.1 ps floor on 10 ps" << std::endl;
    auto result = compare_steps(step_run(10.11), step_run(10));
    std::cout << "  0.11 ps: ratio " << result.ratio << " at " << result.where << std::endl;
    EXPECT_GT(result.ratio, 1);
    EXPECT_NEAR(result.change, 0.11, 1e-9);
    result = compare_steps(step_run(10.09), step_run(10));
    std::cout << "  0.09 ps: ratio " << result.ratio << std::endl;
    EXPECT_LT(result.ratio, 1);

    std::cout << "0.5% of 100 ps" << std::endl;
    result = compare_steps(step_run(100.6), step_run(100));
    std::cout << "  0.6%: ratio " << result.ratio << std::endl;
    EXPECT_GT(result.ratio, 1);
    result = compare_steps(step_run(100.4), step_run(100));
    std::cout << "  0.4%: ratio " << result.ratio << std::endl;
    EXPECT_LT(result.ratio, 1);

    std::cout << "0.005 fF floor on 0.5 fF" << std::endl;
    result = compare_steps(step_run(10, 0.5055), step_run(10, 0.5));
    std::cout << "  0.0055 fF: ratio " << result.ratio << " at " << result.where << std::endl;
    EXPECT_GT(result.ratio, 1);
    EXPECT_NEAR(result.change, 0.0055, 1e-9);
    EXPECT_NE(result.where.find("capacitance A rise"), std::string::npos);
    result = compare_steps(step_run(10, 0.4955), step_run(10, 0.5));
    std::cout << "  -0.0045 fF: ratio " << result.ratio << std::endl;
    EXPECT_LT(result.ratio, 1);

    std::cout << "0.5% of 3.8 fF" << std::endl;
    result = compare_steps(step_run(10, 3.8195), step_run(10, 3.8));
    std::cout << "  0.0195 fF: ratio " << result.ratio << std::endl;
    EXPECT_GT(result.ratio, 1);
    result = compare_steps(step_run(10, 3.7815), step_run(10, 3.8));
    std::cout << "  -0.0185 fF: ratio " << result.ratio << std::endl;
    EXPECT_LT(result.ratio, 1);

    std::cout << "s_ref of 80 ps, 0.41 and 0.39 ps apart" << std::endl;
    const Record s_ref{"slew", "s_ref", "", "", "", "", "", 0, 0, 80};
    auto moved = s_ref;
    moved.value = 80.41;
    result = compare_steps({moved}, {s_ref});
    EXPECT_GT(result.ratio, 1);
    EXPECT_EQ(result.where, "s_ref");
    moved.value = 79.61;
    EXPECT_LT(compare_steps({moved}, {s_ref}).ratio, 1);

    std::cout << "identical runs" << std::endl;
    EXPECT_EQ(compare_steps(step_run(10), step_run(10)).ratio, 0);
}

TEST(Checks, StepsPickWorstInBothOrders) {
    // Pin A changes by 0.08 ps on 10 ps (ratio 0.8), pin B by 0.45 ps on 100 ps (ratio 0.9)
    std::vector<Record> fine{delay_record("A", 50, 4, 10), delay_record("B", 50, 4, 100)};
    std::vector<Record> coarse{delay_record("A", 50, 4, 10.08), delay_record("B", 50, 4, 100.45)};

    std::cout << "smaller change first" << std::endl;
    auto result = compare_steps(coarse, fine);
    std::cout << "  worst " << result.ratio << " at " << result.where << std::endl;
    EXPECT_NEAR(result.ratio, 0.9, 1e-9);
    EXPECT_NEAR(result.change, 0.45, 1e-9);
    EXPECT_NE(result.where.find(" B "), std::string::npos);

    std::cout << "smaller change last" << std::endl;
    std::swap(fine[0], fine[1]);
    std::swap(coarse[0], coarse[1]);
    result = compare_steps(coarse, fine);
    std::cout << "  worst " << result.ratio << " at " << result.where << std::endl;
    EXPECT_NEAR(result.ratio, 0.9, 1e-9);
    EXPECT_NE(result.where.find(" B "), std::string::npos);

    std::cout << "a decrease counts by its size" << std::endl;
    result = compare_steps({delay_record("A", 50, 4, 99.4)}, {delay_record("A", 50, 4, 100)});
    EXPECT_NEAR(result.ratio, 1.2, 1e-9);
    EXPECT_NEAR(result.change, -0.6, 1e-9);

    // A capacitance 0.0035 fF off on 0.5 fF (ratio 0.7) against a delay at ratio 0.9, in both orders
    std::cout << "a capacitance and a delay" << std::endl;
    std::vector<Record> mixed_fine{capacitance_record(0.5), delay_record("B", 50, 4, 100)};
    std::vector<Record> mixed_coarse{capacitance_record(0.5035), delay_record("B", 50, 4, 100.45)};
    EXPECT_NEAR(compare_steps(mixed_coarse, mixed_fine).ratio, 0.9, 1e-9);
    std::swap(mixed_fine[0], mixed_fine[1]);
    std::swap(mixed_coarse[0], mixed_coarse[1]);
    EXPECT_NEAR(compare_steps(mixed_coarse, mixed_fine).ratio, 0.9, 1e-9);
    mixed_coarse[0].value = 100.2;
    result = compare_steps(mixed_coarse, mixed_fine);
    std::cout << "  worst " << result.ratio << " at " << result.where << std::endl;
    EXPECT_NEAR(result.ratio, 0.7, 1e-9);
    EXPECT_NE(result.where.find("capacitance"), std::string::npos);
}

TEST(Checks, StepsNameTheLoadUnit) {
    auto result = compare_steps({delay_record("A", 50, 4, 10.2)}, {delay_record("A", 50, 4, 10)}, "h");
    std::cout << "  " << result.where << std::endl;
    EXPECT_NE(result.where.find("into h = 4"), std::string::npos);
    result = compare_steps({delay_record("A", 50, 4, 10.2)}, {delay_record("A", 50, 4, 10)});
    EXPECT_NE(result.where.find("into 4 fF"), std::string::npos);
}

TEST(Checks, StepsRejectUnpairedRuns) {
    std::cout << "different length" << std::endl;
    auto longer = step_run(10);
    longer.push_back(delay_record("A", 50, 16, 40));
    EXPECT_THROW(compare_steps(longer, step_run(10)), std::runtime_error);
    EXPECT_THROW(compare_steps(step_run(10), longer), std::runtime_error);

    std::cout << "different pin" << std::endl;
    auto other_pin = step_run(10);
    other_pin[1].pin = "B";
    EXPECT_THROW(compare_steps(other_pin, step_run(10)), std::runtime_error);

    std::cout << "other capacitance set" << std::endl;
    auto other_set = step_run(10);
    other_set[2].set = "second";
    EXPECT_THROW(compare_steps(other_set, step_run(10)), std::runtime_error);

    std::cout << "no delay, slew or capacitance" << std::endl;
    std::vector<Record> charges{{"charge", "grid", "A", "", "", "rise", "", 72, 0, 8.1}};
    EXPECT_THROW(compare_steps(charges, charges), std::runtime_error);
    EXPECT_THROW(compare_steps({}, {}), std::runtime_error);

    std::cout << "non-finite delay or capacitance" << std::endl;
    EXPECT_THROW(compare_steps(step_run(std::nan("")), step_run(10)), std::runtime_error);
    EXPECT_THROW(compare_steps(step_run(10), step_run(10, INFINITY)), std::runtime_error);
}

TEST(Checks, StepsRejectRecordsAtOtherPoints) {
    // Rows in another order pair a point with its neighbour, which the check must refuse
    std::cout << "same pin, other load" << std::endl;
    std::vector<Record> fine{delay_record("A", 50, 4, 30), delay_record("A", 50, 8, 40)};
    std::vector<Record> swapped{fine[1], fine[0]};
    EXPECT_THROW(compare_steps(swapped, fine), std::runtime_error);

    std::cout << "same pin, other slew" << std::endl;
    std::vector<Record> other_slew{delay_record("A", 100, 4, 30), delay_record("A", 50, 8, 40)};
    EXPECT_THROW(compare_steps(other_slew, fine), std::runtime_error);
}

TEST(Checks, ChargeFactorBothSides) {
    // 1.35 times 3.0 fF is 4.05 fF, and 3.0 / 1.35 is 2.2222 fF
    std::cout << "capacitance above the charge" << std::endl;
    EXPECT_TRUE(within_charge_factor(4.049, 3.0));
    EXPECT_FALSE(within_charge_factor(4.051, 3.0));

    std::cout << "capacitance below the charge" << std::endl;
    EXPECT_TRUE(within_charge_factor(2.223, 3.0));
    EXPECT_FALSE(within_charge_factor(2.222, 3.0));

    std::cout << "non-positive or non-finite values" << std::endl;
    EXPECT_THROW(within_charge_factor(0, 3.0), std::invalid_argument);
    EXPECT_THROW(within_charge_factor(3.0, -1), std::invalid_argument);
    EXPECT_THROW(within_charge_factor(std::nan(""), 3.0), std::invalid_argument);
    EXPECT_THROW(within_charge_factor(3.0, INFINITY), std::invalid_argument);
}

// Records of one job for the step check

TEST(StepRecords, MissingOrUnknownJobFails) {
    Scratch scratch("step_records");
    const std::string corner = "tt_025C_1v80", cell = "sky130_fd_sc_hd__nand3_1";
    for (const char* job : {"reference", "pins", "capacitor", "fanout"}) {
        std::cout << "no " << job << " result" << std::endl;
        EXPECT_THROW(opcorner::flow::step_records(scratch.path, corner, cell, job, {"A"}), std::runtime_error);
    }
    std::cout << "a job the check does not know" << std::endl;
    EXPECT_THROW(opcorner::flow::step_records(scratch.path, corner, cell, "drivers", {"A"}), std::runtime_error);

    std::cout << "s_ref of the reference job" << std::endl;
    scratch.write("run/" + corner + "/sky130_fd_sc_hd__inv_2/reference/result.json", "{\"s_ref_ps\": 83.96}\n");
    auto records = opcorner::flow::step_records(scratch.path, corner, cell, "reference", {});
    ASSERT_EQ(records.size(), 1u);
    EXPECT_EQ(records[0].set, "s_ref");
    EXPECT_DOUBLE_EQ(records[0].value, 83.96);

    std::cout << "a garbled pins result" << std::endl;
    scratch.write("run/" + corner + "/" + cell + "/pins/measurements.csv", "kind,set\ncapacitance,reference\n");
    EXPECT_THROW(opcorner::flow::step_records(scratch.path, corner, cell, "pins", {"A"}), std::runtime_error);
}
