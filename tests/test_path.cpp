// Path calculator tests
#include "fit/le.h"
#include "flow/le.h"
#include "flow/path.h"
#include "le_models.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>

using namespace opcorner;
using le_models::effort;
using le_models::entry;
using le_models::pin;

namespace {

const std::string kCorner = "tt_025C_1v80";
const std::string kInverter = "sky130_fd_sc_hd__inv_2";
const std::string kNand = "sky130_fd_sc_hd__nand3_1";
const std::string kA22oi = "sky130_fd_sc_hd__a22oi_1";
const std::string kXnor = "sky130_fd_sc_hd__xnor2_1";
const std::string kNor = "sky130_fd_sc_hd__nor2_2";
constexpr double kTau = 12;
constexpr double kSref = 40;

void step(const std::string& text) { std::cout << "[path] " << text << std::endl; }

fs::path case_file(const std::string& name) {
    return fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "path" / name;
}

// Rounds to the decimals that the lecture prints
double printed(double value, int decimals) {
    double scale = std::pow(10.0, decimals);
    return std::round(value * scale) / scale;
}

// Corner model with rise and fall coefficients and capacitances that differ everywhere
flow::LeModel test_model() {
    auto model = le_models::corner_model(kCorner, kInverter, kSref, kTau);

    // inv_2 A
    auto inverter = pin("negative_unate", 4.0, 3.0, {""});
    inverter.models["fall"] = entry("", "", "rise", effort(1.0, 0.5, 0.25, 0.8, 0.55, 1.3), effort(0.6, 0.9, 0, 1.2));
    inverter.models["rise"] = entry("", "", "fall", effort(1.4, 0.7, 0.2, 0.5, 0.75, 1.6), effort(0.8, 1.1, 0, 0.9));
    model.cells[kInverter]["A"] = inverter;

    // nand3_1 A
    auto nand = pin("negative_unate", 2.5, 2.0, {"B=1 C=1"});
    nand.models["rise"] = entry("B=1 C=1", "", "fall", effort(2.0, 1.1, 0.3, 0.7, 1.2, 2.3), effort(1.0, 1.3, 0, 1.0));
    nand.models["fall"] = entry("B=1 C=1", "", "rise", effort(1.7, 0.9, 0.4, 0.6, 1.0, 2.0), effort(0.7, 1.0, 0, 0.8));
    model.cells[kNand]["A"] = nand;

    // a22oi_1 B1, each state slower than the one before
    auto a22oi = pin("negative_unate", 2.5, 2.0, {"A1=0 A2=0 B2=1", "A1=0 A2=1 B2=1", "A1=1 A2=0 B2=1"});
    const std::vector<std::string> conditions{"!A1&!A2&B2", "!A1&A2&B2", "A1&!A2&B2"};
    for (std::size_t k = 0; k < conditions.size(); ++k) {
        a22oi.models["fall/" + conditions[k]] =
            entry(a22oi.sides[k], conditions[k], "rise", effort(1.0 + k, 0.5 + 0.25 * k, 0, 0, 0.5 + 0.25 * k, 1.0 + k),
                  effort(0.5, 1.0, 0, 0));
        a22oi.models["rise/" + conditions[k]] =
            entry(a22oi.sides[k], conditions[k], "fall", effort(2.0 + k, 0.6 + 0.25 * k, 0, 0, 0.6 + 0.25 * k, 2.0 + k),
                  effort(0.6, 1.2, 0, 0));
    }
    model.cells[kA22oi]["B1"] = a22oi;
    model.cells[kA22oi]["A1"] = a22oi;

    // xnor2_1 A, inverting at B = 0 and following at B = 1
    auto xnor = pin("non_unate", 4.0, 5.0, {"B=0", "B=1"});
    xnor.models["fall/!B"] = entry("B=0", "!B", "rise", effort(1.0, 1.0, 0, 0, 1.0, 1.0), effort(0.5, 1.0, 0, 0));
    xnor.models["rise/!B"] = entry("B=0", "!B", "fall", effort(1.5, 1.0, 0, 0, 1.0, 1.5), effort(0.5, 1.0, 0, 0));
    xnor.models["rise/B"] = entry("B=1", "B", "rise", effort(3.0, 2.0, 0, 0, 2.0, 3.0), effort(0.5, 1.0, 0, 0));
    xnor.models["fall/B"] = entry("B=1", "B", "fall", effort(3.5, 2.0, 0, 0, 2.0, 3.5), effort(0.5, 1.0, 0, 0));
    model.cells[kXnor]["A"] = xnor;

    model.left_out_cells[kNor] = {"its unseen fall delay misses by 6.2%"};
    return model;
}

// The message must start with FILE:LINE: and hold every piece
void expect_fails(const std::function<void()>& action, const std::string& file, int line,
                  const std::vector<std::string>& pieces) {
    try {
        action();
        ADD_FAILURE() << file << " did not fail";
    } catch (const flow::PathError& error) {
        std::string message = error.what();
        step("  " + message);
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        std::string where = file + ":" + std::to_string(line) + ": ";
        EXPECT_EQ(message.compare(0, where.size(), where), 0) << message << " does not start with " << where;
        for (const auto& piece : pieces)
            EXPECT_NE(message.find(piece), std::string::npos) << message << " lacks " << piece;
    }
}

flow::EffortReport lecture_report(const std::string& name) {
    step("reading " + name);
    return flow::method_of_logical_effort(flow::lecture_path(flow::read_path(case_file(name))));
}

// Path of n inverters from input to end load, each with the lecture's g = p = 1
flow::EffortPath inverters(int count, double input, double end_load) {
    flow::EffortPath path{input, end_load, 1, {}};
    for (int i = 0; i < count; ++i) path.stages.push_back({"inverter", 1, 1, 1, std::nullopt, std::nullopt});
    return path;
}

flow::PathFile one_inverter(double end_load, double slew_ps) {
    flow::PathStage stage;
    stage.line = 6;
    stage.cell = kInverter;
    stage.pin = "A";
    return {"range.toml", 3, end_load, slew_ps, true, {stage}, {}};
}

}  // namespace

TEST(PathLecture, Fo4) {
    auto report = lecture_report("fo4.toml");
    step("FO4: D = " + std::to_string(report.built_D) + " as it stands, " + std::to_string(report.D) +
         " by the method");
    ASSERT_TRUE(report.not_built.empty()) << report.not_built;
    EXPECT_DOUBLE_EQ(report.h.at(0), 4);
    EXPECT_DOUBLE_EQ(report.built_D, 5);
    EXPECT_DOUBLE_EQ(report.F, 4);
    EXPECT_EQ(report.best_stages, 1);
    EXPECT_DOUBLE_EQ(report.D, 5);
}

TEST(PathLecture, NandAtThree) {
    auto report = lecture_report("nand_h3.toml");
    step("NAND2 at h = 3: D = " + std::to_string(report.built_D));
    ASSERT_TRUE(report.not_built.empty()) << report.not_built;
    EXPECT_DOUBLE_EQ(report.h.at(0), 3);
    EXPECT_DOUBLE_EQ(report.G, 4.0 / 3);
    EXPECT_DOUBLE_EQ(report.P, 2);
    EXPECT_DOUBLE_EQ(report.built_D, 6);
}

TEST(PathLecture, Branching) {
    auto report = lecture_report("branch.toml");
    step("branch: G " + std::to_string(report.G) + ", B " + std::to_string(report.B) + ", H " +
         std::to_string(report.H) + ", F " + std::to_string(report.F));
    EXPECT_DOUBLE_EQ(report.G, 1);
    EXPECT_DOUBLE_EQ(report.H, 18);
    EXPECT_DOUBLE_EQ(report.B, 2);
    EXPECT_DOUBLE_EQ(report.F, 36);
    EXPECT_DOUBLE_EQ(report.F, 2 * report.G * report.H);
    ASSERT_EQ(report.h.size(), 2u);
    EXPECT_DOUBLE_EQ(report.h[0], 6);
    EXPECT_DOUBLE_EQ(report.h[1], 6);

    step("branch: sizes back from the load match the path as built");
    EXPECT_DOUBLE_EQ(report.f, 6);
    EXPECT_DOUBLE_EQ(report.sizes[0], 5);
    EXPECT_DOUBLE_EQ(report.sizes[1], 15);
}

TEST(PathLecture, BranchNeedsNextInput) {
    step("off-path load ahead of a stage without input_capacitance");
    auto file = case_file("branch_unknown.toml").string();
    expect_fails([&] { flow::lecture_path(flow::read_path(file)); }, file, 5,
                 {"stage 1 (inverter)", "stage 2 (inverter) needs input_capacitance"});
}

TEST(PathLecture, StagingTable) {
    const std::vector<double> f{64, 8, 4, 2.8}, D{65, 18, 15, 15.3};
    for (int n = 1; n <= 4; ++n) {
        auto report = flow::method_of_logical_effort(inverters(n, 1, 64));
        step("F = 64 with N = " + std::to_string(n) + ": f " + std::to_string(report.f) + ", D " +
             std::to_string(report.D));
        int decimals = n == 4 ? 1 : 0;
        EXPECT_DOUBLE_EQ(report.P, n);
        EXPECT_DOUBLE_EQ(printed(report.f, decimals), f[n - 1]);
        EXPECT_DOUBLE_EQ(printed(report.D, decimals), D[n - 1]);
        EXPECT_EQ(report.best_stages, 3);
        EXPECT_NEAR(report.best_D, 15, 1e-12);
    }
}

TEST(PathLecture, FourStageSizes) {
    auto report = lecture_report("four_stage.toml");
    step("four stages: x " + std::to_string(report.sizes[1]) + ", y " + std::to_string(report.sizes[2]) + ", z " +
         std::to_string(report.sizes[3]));
    EXPECT_DOUBLE_EQ(report.G, 1 * 5.0 / 3 * 4.0 / 3 * 1);
    EXPECT_DOUBLE_EQ(report.H, 2);
    EXPECT_DOUBLE_EQ(report.P, 6);
    ASSERT_EQ(report.sizes.size(), 4u);
    EXPECT_NEAR(report.sizes[0], 10, 1e-9);
    EXPECT_DOUBLE_EQ(printed(report.sizes[1], 2), 14.52);
    EXPECT_DOUBLE_EQ(printed(report.sizes[2], 2), 12.65);
    EXPECT_DOUBLE_EQ(printed(report.sizes[3], 2), 13.77);

    step("four stages: best N is 1, with three stages removed as inverters");
    EXPECT_EQ(report.best_stages, 1);
    EXPECT_NEAR(report.best_D, report.F + 6 - 3, 1e-12);
    EXPECT_TRUE(report.h.empty());
    EXPECT_NE(report.not_built.find("stage 1 (inverter) gives no input capacitance"), std::string::npos)
        << report.not_built;
}

TEST(PathLecture, GateTable) {
    step("Table 1 and Table 2 per gate type");
    auto report = lecture_report("gates.toml");
    auto path = flow::lecture_path(flow::read_path(case_file("gates.toml")));
    const std::vector<std::pair<double, double>> expected{{5.0 / 3, 3}, {7.0 / 3, 3}, {2, 8}, {4, 8}, {1, 1}};
    ASSERT_EQ(path.stages.size(), expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i) {
        EXPECT_DOUBLE_EQ(path.stages[i].g, expected[i].first) << path.stages[i].name;
        EXPECT_DOUBLE_EQ(path.stages[i].p, expected[i].second) << path.stages[i].name;
    }
    EXPECT_DOUBLE_EQ(report.P, 23);
    EXPECT_THROW(flow::gate_effort("xor", 3), std::invalid_argument);
    EXPECT_THROW(flow::gate_effort("nand", 1), std::invalid_argument);
}

TEST(PathLecture, BottomOfRange) {
    for (double F : {1.0, 1.9}) {
        auto report = flow::method_of_logical_effort(inverters(1, 1, F));
        step("F = " + std::to_string(F) + ": best N " + std::to_string(report.best_stages) + ", D " +
             std::to_string(report.best_D));
        EXPECT_EQ(report.best_stages, 1);
        EXPECT_DOUBLE_EQ(report.best_f, F);
        EXPECT_DOUBLE_EQ(report.best_D, F + 1);
    }
}

TEST(PathLecture, BestStageCountRounding) {
    struct Case {
        double log4F;
        int below, above;
    };
    for (const auto& edge : {Case{0.5, 1, 1}, Case{1.5, 1, 2}, Case{2.5, 2, 3}}) {
        for (double shift : {-1e-6, 1e-6}) {
            double F = std::pow(4.0, edge.log4F + shift);
            int expected = shift < 0 ? edge.below : edge.above;
            step("log4 F = " + std::to_string(edge.log4F) + (shift < 0 ? " just below" : " just above") +
                 ": expect N = " + std::to_string(expected));
            EXPECT_EQ(flow::best_stage_count(F), expected);
            auto report = flow::method_of_logical_effort(inverters(2, 1, F));
            EXPECT_EQ(report.best_stages, expected);
            EXPECT_NEAR(report.best_D, expected * std::pow(F, 1.0 / expected) + 2 + (expected - 2) * 1.0, 1e-12);
        }
    }
    EXPECT_THROW(flow::best_stage_count(0), flow::PathError);
}

TEST(PathFile, GarbledFilesFailWithTheirLine) {
    struct Case {
        std::string name;
        int line;
        std::vector<std::string> pieces;
    };
    const std::vector<Case> cases{
        {"syntax.toml", 4, {"TOML syntax"}},
        {"unknown_top_key.toml", 3, {"unknown key end_lod"}},
        {"unknown_stage_key.toml", 7, {"unknown key fanout"}},
        {"unknown_copy_key.toml", 11, {"unknown key pins", "off-path copy"}},
        {"cell_key_on_gate.toml", 8, {"unknown key levels", "gate stage"}},
        {"unknown_gate.toml", 6, {"unknown gate 'aoi'"}},
        {"zero_input.toml", 2, {"input_capacitance must be positive"}},
        {"negative_end_load.toml", 3, {"end_load must be positive"}},
        {"zero_off_path.toml", 8, {"off_path_load must be positive"}},
        {"negative_stage_input.toml", 7, {"input_capacitance must be positive"}},
        {"text_load.toml", 3, {"end_load must be a number"}},
        {"negative_slew.toml", 4, {"input_slew_ps must be positive"}},
        {"level_two.toml", 9, {"level of C must be 0 or 1"}},
        {"level_half.toml", 9, {"level of B must be 0 or 1"}},
        {"neither.toml", 8, {"stage 2 has neither cell nor gate"}},
        {"both.toml", 5, {"stage 1 has both cell and gate"}},
        {"mixed.toml", 10, {"stage 2 is a lecture gate but stage 1 is a cell"}},
        {"no_stage.toml", 1, {"no [[stage]]"}},
        {"empty_stages.toml", 4, {"no [[stage]]"}},
        {"no_end_load.toml", 1, {"no end_load or end_copies"}},
        {"no_end_copies.toml", 1, {"no end_load or end_copies"}},
        {"lecture_end_copies.toml", 3, {"end_copies gives cell pins", "lecture gates"}},
        {"unknown_end_copy_key.toml", 3, {"unknown key pins", "an end copy"}},
        {"empty_end_copies.toml", 3, {"end_copies must be a non-empty array"}},
        {"xor_three.toml", 7, {"xor for 2 inputs only"}},
        {"inverter_inputs.toml", 7, {"an inverter takes no inputs"}},
        {"nand_no_inputs.toml", 5, {"stage 1 (nand) has no inputs"}},
        {"cell_no_pin.toml", 6, {"has no pin"}},
        {"zero_copies.toml", 9, {"count must be a positive whole number"}},
    };
    for (const auto& item : cases) {
        auto file = case_file("garbled/" + item.name).string();
        step("garbled " + item.name);
        expect_fails([&] { flow::read_path(file); }, file, item.line, item.pieces);
    }

    step("missing file");
    auto missing = case_file("garbled/absent.toml").string();
    try {
        flow::read_path(missing);
        ADD_FAILURE() << "a missing file was read";
    } catch (const flow::PathError& error) {
        EXPECT_EQ(std::string(error.what()), missing + ": cannot read");
    }
}

TEST(PathFile, CellsAgainstTheModelFailWithTheirLine) {
    struct Case {
        std::string name;
        int line;
        std::vector<std::string> pieces;
    };
    const std::vector<Case> cases{
        {"nokit_cell.toml", 10, {"stage 2", "sky130_fd_sc_nokit__inv_2 is not in the model file of " + kCorner}},
        {"left_out_cell.toml", 10, {"stage 2", kNor + " is left out", "misses by 6.2%"}},
        {"no_pin.toml", 6, {"stage 1 (inv_2 B)", "has no pin B", "pins: A"}},
        {"copy_left_out.toml", 10, {"stage 1 (inv_2 A) off_path_copies", kNor + " is left out", "misses by 6.2%"}},
        {"no_slew.toml", 1, {"no input_slew_ps"}},
    };
    auto model = test_model();
    for (const auto& item : cases) {
        auto file = case_file("cells/" + item.name).string();
        step("against the model: " + item.name);
        expect_fails([&] { flow::path_delay(flow::read_path(file), model, "rise"); }, file, item.line, item.pieces);
    }
}

TEST(PathFile, CornerNeededForCellsOnly) {
    Scratch scratch("path_corner");
    std::ostringstream out;
    auto cells = case_file("cells/two_stage.toml").string();
    step("a path of cells without --corner");
    expect_fails([&] { flow::path_command(out, cells, "", scratch.path); }, cells, 6,
                 {"stage 1 (inv_2 A)", "needs --corner"});

    step("a path of lecture gates with --corner");
    auto gates = case_file("fo4.toml").string();
    expect_fails([&] { flow::path_command(out, gates, kCorner, scratch.path); }, gates, 5,
                 {"stage 1 (inverter) is a lecture gate"});
    EXPECT_TRUE(out.str().empty());

    step("a path of cells at a corner without a model file");
    EXPECT_THROW(flow::path_command(out, cells, kCorner, scratch.path), std::runtime_error);
}

TEST(PathDelay, TwoStagesByHand) {
    auto model = test_model();
    auto path = flow::read_path(case_file("cells/two_stage.toml"));

    // Rising input at 60 ps (x = 1.5). inv_2 falls into nand3_1 A's fall capacitance, 6 fF and
    // two copies: (2.0 + 6 + 2 x 2.0) / 3.0 = 4. nand3_1 then rises into 22.5 fF: 22.5 / 2.5 = 9
    step("rising input by hand");
    auto rise = flow::path_delay(path, model, "rise");
    const double delay1 = 12 * (1.0 + 0.5 * 4 + 0.25 * 2 + 0.8 * 0.5);  // 46.8 ps
    const double slew1 = 12 * (0.6 + 0.9 * 4 + 1.2 * 0.5);              // 57.6 ps, x = 1.44
    const double delay2 = 12 * (2.0 + 1.1 * 9 + 0.3 * 3 + 0.7 * 0.44);  // 157.296 ps
    const double slew2 = 12 * (1.0 + 1.3 * 9 + 1.0 * 0.44);             // 157.68 ps
    ASSERT_EQ(rise.stages.size(), 2u);
    EXPECT_EQ(rise.stages[0].output_edge, "fall");
    EXPECT_EQ(rise.stages[1].input_edge, "fall");
    EXPECT_EQ(rise.stages[1].output_edge, "rise");
    EXPECT_NEAR(rise.stages[0].h, 4, 1e-12);
    EXPECT_NEAR(rise.stages[1].h, 9, 1e-12);
    EXPECT_NEAR(rise.stages[0].delay_ps, 46.8, 1e-9);
    EXPECT_NEAR(rise.stages[1].slew_in_ps, 57.6, 1e-9);
    EXPECT_NEAR(rise.delay_ps, delay1 + delay2, 1e-9);
    EXPECT_NEAR(rise.delay_ps, 204.096, 1e-9);
    EXPECT_NEAR(rise.slew_ps, slew2, 1e-9);
    EXPECT_NEAR(slew1, 57.6, 1e-9);
    EXPECT_NEAR(rise.slew_ps, 157.68, 1e-9);

    // Falling input. inv_2 rises into (2.5 + 6 + 2 x 2.5) / 4.0 = 3.375, nand3_1 falls into 22.5 / 2.0
    step("falling input by hand");
    auto fall = flow::path_delay(path, model, "fall");
    const double h1 = 13.5 / 4.0, h2 = 22.5 / 2.0;
    const double fall_delay1 = 12 * (1.4 + 0.7 * h1 + 0.2 * std::sqrt(h1) + 0.5 * 0.5);
    const double fall_slew1 = 12 * (0.8 + 1.1 * h1 + 0.9 * 0.5);  // 59.55 ps
    const double x2 = fall_slew1 / 40;
    const double fall_delay2 = 12 * (1.7 + 0.9 * h2 + 0.4 * std::sqrt(h2) + 0.6 * (x2 - 1));
    const double fall_slew2 = 12 * (0.7 + 1.0 * h2 + 0.8 * (x2 - 1));
    EXPECT_EQ(fall.stages[0].output_edge, "rise");
    EXPECT_EQ(fall.stages[1].output_edge, "fall");
    EXPECT_NEAR(fall.stages[0].h, h1, 1e-12);
    EXPECT_NEAR(fall.stages[1].h, h2, 1e-12);
    EXPECT_NEAR(fall_slew1, 59.55, 1e-9);
    EXPECT_NEAR(fall.delay_ps, fall_delay1 + fall_delay2, 1e-9);
    EXPECT_NEAR(fall.slew_ps, fall_slew2, 1e-9);
    step("rising " + std::to_string(rise.delay_ps) + " ps, falling " + std::to_string(fall.delay_ps) + " ps");

    // g 0.55 and 1.2, b 12 / 2.0 = 6 and 1, H 22.5 / 3 = 7.5, and as it stands 0.55 x 4 + 1.3 + 1.2 x 9 + 2.3
    step("rising input in units of tau");
    auto report = flow::method_of_logical_effort(rise.effort);
    EXPECT_NEAR(report.G, 0.66, 1e-12);
    EXPECT_NEAR(report.B, 6, 1e-12);
    EXPECT_NEAR(report.H, 7.5, 1e-12);
    EXPECT_NEAR(report.F, 29.7, 1e-12);
    EXPECT_NEAR(report.P, 3.6, 1e-12);
    EXPECT_NEAR(report.built_D, 16.6, 1e-12);
    EXPECT_NEAR(report.sizes[0], 3, 1e-12);
    EXPECT_EQ(report.best_stages, 2);
    EXPECT_NEAR(report.best_D, 2 * std::sqrt(29.7) + 3.6, 1e-12);
}

TEST(PathDelay, EndCopiesAlone) {
    auto model = test_model();
    auto path = flow::read_path(case_file("cells/end_copies.toml"));
    ASSERT_EQ(path.end_copies.size(), 1u);
    EXPECT_EQ(path.end_copies[0].count, 3);
    EXPECT_DOUBLE_EQ(path.end_load, 0);

    // nand3_1 rises into three inv_2 rise capacitances, 12 fF on its 2.5 fF, so h = 4.8 and H = 12 / 3
    step("rising input: nand3_1 rises into 3 x 4.0 fF");
    auto rise = flow::path_delay(path, model, "rise");
    EXPECT_NEAR(rise.stages[0].h, 4, 1e-12);
    EXPECT_NEAR(rise.stages[1].load_ff, 12, 1e-12);
    EXPECT_NEAR(rise.stages[1].h, 4.8, 1e-12);
    EXPECT_NEAR(rise.effort.end_load, 12, 1e-12);
    EXPECT_NEAR(flow::method_of_logical_effort(rise.effort).H, 4, 1e-12);

    // nand3_1 falls into three inv_2 fall capacitances, 9 fF on its 2.0 fF
    step("falling input: nand3_1 falls into 3 x 3.0 fF");
    auto fall = flow::path_delay(path, model, "fall");
    EXPECT_NEAR(fall.stages[1].load_ff, 9, 1e-12);
    EXPECT_NEAR(fall.stages[1].h, 4.5, 1e-12);
    EXPECT_NEAR(flow::method_of_logical_effort(fall.effort).H, 3, 1e-12);
}

TEST(PathDelay, EndCopiesAddToEndLoad) {
    auto model = test_model();
    auto path = flow::read_path(case_file("cells/end_copies_and_load.toml"));
    EXPECT_DOUBLE_EQ(path.end_load, 10.5);

    // 10.5 fF and 3 x 4.0 fF make the 22.5 fF of two_stage.toml on a rising output
    step("rising input: 10.5 + 12 fF, as two_stage.toml by hand");
    auto rise = flow::path_delay(path, model, "rise");
    EXPECT_NEAR(rise.stages[1].load_ff, 22.5, 1e-12);
    EXPECT_NEAR(rise.delay_ps, 204.096, 1e-9);
    EXPECT_NEAR(rise.effort.end_load, 22.5, 1e-12);

    step("falling input: 10.5 + 9 fF");
    auto fall = flow::path_delay(path, model, "fall");
    EXPECT_NEAR(fall.stages[1].load_ff, 19.5, 1e-12);
    EXPECT_NEAR(fall.stages[1].h, 9.75, 1e-12);

    step("an end copy of a left-out cell");
    auto left_out = case_file("cells/end_copy_left_out.toml").string();
    expect_fails([&] { flow::path_delay(flow::read_path(left_out), model, "rise"); }, left_out, 4,
                 {"stage 1 (inv_2 A) end_copies nor2_2 A", kNor + " is left out", "misses by 6.2%"});
}

TEST(PathDelay, A22oiTakesItsOwnState) {
    auto model = test_model();
    auto path = flow::read_path(case_file("cells/a22oi_state.toml"));
    step("a22oi_1 B1 at A1 = A2 = 0, B2 = 1");
    auto rise = flow::path_delay(path, model, "rise");
    ASSERT_EQ(rise.stages.size(), 1u);
    EXPECT_EQ(rise.stages[0].state, "!A1&!A2&B2");
    EXPECT_EQ(rise.stages[0].model, "fall/!A1&!A2&B2");
    EXPECT_EQ(rise.stages[0].key, "model:" + kA22oi + "/" + kCorner + "/B1/fall/!A1&!A2&B2");

    // 10 fF on B1's 2.0 fF fall capacitance at s_ref: 12 (1 + 0.5 x 5); the other states give 69 and 96 ps
    EXPECT_NEAR(rise.stages[0].delay_ps, 42, 1e-9);
    auto fall = flow::path_delay(path, model, "fall");
    EXPECT_EQ(fall.stages[0].model, "rise/!A1&!A2&B2");
    EXPECT_NEAR(fall.stages[0].delay_ps, 12 * (2 + 0.6 * 4), 1e-9);
}

TEST(PathDelay, StatesThatThePinLacks) {
    auto model = test_model();
    const std::string states = "[A1=0 A2=0 B2=1], [A1=0 A2=1 B2=1], [A1=1 A2=0 B2=1]";

    step("levels that hold the output");
    auto lacking = case_file("cells/a22oi_lacking.toml").string();
    expect_fails([&] { flow::path_delay(flow::read_path(lacking), model, "rise"); }, lacking, 10,
                 {"stage 2 (a22oi_1 B1)", "[A1=1 A2=1 B2=1] do not sensitise", states});

    step("no levels on a pin of three states");
    auto none = case_file("cells/a22oi_no_levels.toml").string();
    expect_fails([&] { flow::path_delay(flow::read_path(none), model, "fall"); }, none, 6,
                 {"stage 1 (a22oi_1 B1) needs levels", states});

    step("levels other than a pin's one state");
    auto other = case_file("cells/nand_other_state.toml").string();
    expect_fails([&] { flow::path_delay(flow::read_path(other), model, "rise"); }, other, 6,
                 {"stage 1 (nand3_1 A)", "[B=1 C=0] are not the pin's one state [B=1 C=1]"});
}

TEST(PathDelay, LeftOutAndMissingModels) {
    auto file = case_file("cells/a22oi_state.toml").string();
    const std::string key = "model:" + kA22oi + "/" + kCorner + "/B1/fall/!A1&!A2&B2";

    step("left-out model");
    auto model = test_model();
    model.cells[kA22oi]["B1"].models["fall/!A1&!A2&B2"].left_out = {"unseen delay misses by 7.5%"};
    expect_fails([&] { flow::path_delay(flow::read_path(file), model, "rise"); }, file, 6,
                 {"stage 1 (a22oi_1 B1)", key, "is left out", "misses by 7.5%"});
    std::ostringstream out;
    EXPECT_THROW(flow::print_cell_path(out, flow::read_path(file), model), flow::PathError);
    EXPECT_TRUE(out.str().empty());

    step("missing model");
    model = test_model();
    model.cells[kA22oi]["B1"].models.erase("fall/!A1&!A2&B2");
    expect_fails([&] { flow::path_delay(flow::read_path(file), model, "rise"); }, file, 6,
                 {"stage 1 (a22oi_1 B1)", "no model of state [A1=0 A2=0 B2=1] for a rising input", key});
}

TEST(PathDelay, NonUnateTakesTheSenseOfItsState) {
    auto model = test_model();
    auto path = flow::read_path(case_file("cells/xnor_senses.toml"));
    for (const char* edge : {"rise", "fall"}) {
        auto delay = flow::path_delay(path, model, edge);
        std::string other = std::string(edge) == "rise" ? "fall" : "rise";
        step(std::string("xnor2_1 A at B = 0 then B = 1, ") + edge + " input: " + delay.stages[0].model + ", " +
             delay.stages[1].model);
        ASSERT_EQ(delay.stages.size(), 2u);
        EXPECT_EQ(delay.stages[0].output_edge, other);
        EXPECT_EQ(delay.stages[0].model, other + "/!B");
        EXPECT_EQ(delay.stages[1].input_edge, other);
        EXPECT_EQ(delay.stages[1].output_edge, other);
        EXPECT_EQ(delay.stages[1].model, other + "/B");
    }
}

TEST(PathDelay, RangeLimits) {
    auto model = test_model();

    // A rising input makes inv_2 fall, so h is the end load over its 3.0 fF fall capacitance
    struct Case {
        double end_load, slew;
        bool inside;
        std::string says;
    };
    const double h4 = 12, slew = 40;
    const std::vector<Case> cases{
        {3 * 16 * (1 - 1e-6), slew, true, ""},
        {3 * 16 * (1 + 5e-10), slew, true, ""},
        {3 * 16 * (1 + 1e-6), slew, false, "lies outside the fit efforts 0.25 to 16"},
        {3 * 0.25 * (1 + 1e-6), slew, true, ""},
        {3 * 0.25 * (1 - 5e-10), slew, true, ""},
        {3 * 0.25 * (1 - 1e-6), slew, false, "lies outside the fit efforts 0.25 to 16"},
        {h4, 160 * (1 - 1e-6), true, ""},
        {h4, 160 * (1 + 5e-10), true, ""},
        {h4, 160 * (1 + 1e-6), false, "input slew 160.00016 ps lies outside the fanout slews 5 to 160 ps"},
        {h4, 5 * (1 + 1e-6), true, ""},
        {h4, 5 * (1 - 5e-10), true, ""},
        {h4, 5 * (1 - 1e-6), false, "input slew 4.999995 ps lies outside the fanout slews 5 to 160 ps"},
    };
    for (const auto& item : cases) {
        std::ostringstream text;
        text << std::setprecision(12) << "h " << item.end_load / 3 << ", input slew " << item.slew << " ps: expect "
             << (item.inside ? "inside" : "outside");
        step(text.str());
        auto path = one_inverter(item.end_load, item.slew);
        if (item.inside)
            EXPECT_NO_THROW(flow::path_delay(path, model, "rise"));
        else
            expect_fails([&] { flow::path_delay(path, model, "rise"); }, "range.toml", 6,
                         {"stage 1 (inv_2 A) with a rising path input", item.says});
    }
}

TEST(PathCommand, ExamplePaths) {
    const auto folder = fs::path(OPCORNER_SOURCE_DIR) / "paths";
    for (const auto& name : {"fo4.toml", "nand2_h3.toml", "branch.toml", "buffer_64.toml", "four_stage.toml"}) {
        step("opcorner path paths/" + std::string(name));
        std::ostringstream out;
        flow::path_command(out, folder / name, "", fs::temp_directory_path());
        std::cout << out.str();
        EXPECT_NE(out.str().find("F = GBH"), std::string::npos);
        EXPECT_NE(out.str().find("as it stands: D = "), std::string::npos);
    }

    // Read the cell paths, which need a corner's model file to be timed
    for (const auto& name : {"inv2_fo4.toml", "mixed_chain.toml"}) {
        step("reading paths/" + std::string(name));
        auto path = flow::read_path(folder / name);
        EXPECT_TRUE(path.cells);
        EXPECT_TRUE(path.input_slew_ps.has_value());
    }

    // Read the chains, which take their input slew from the chain job or the command line
    for (const auto& name : {"chain_inv2_ring.toml", "chain_nand3_ring.toml", "chain_inv2_fo4.toml",
                             "chain_mixed.toml", "chain_mixed_other.toml"}) {
        step("reading paths/" + std::string(name));
        auto path = flow::read_path(folder / name);
        EXPECT_TRUE(path.cells);
        EXPECT_FALSE(path.input_slew_ps.has_value());
        EXPECT_EQ(path.end_copies.size(), 1u);
    }
}

TEST(PathCommand, PrintsACellPath) {
    step("cell path at a made-up corner model");
    std::ostringstream out;
    flow::print_cell_path(out, flow::read_path(case_file("cells/two_stage.toml")), test_model());
    std::cout << out.str();
    EXPECT_NE(out.str().find("path delay 204.1 ps, end slew 157.7 ps (rise)"), std::string::npos);
    EXPECT_NE(out.str().find("falling path input, in ps"), std::string::npos);
}

TEST(PathCommand, InputSlewFromTheCommandLine) {
    // Lay out a build folder whose model file holds inv_2 at tt_025C_1v80
    Scratch scratch("path_slew");
    fs::create_directories(scratch.path / "model");
    fs::copy_file(case_file("model/" + kCorner + ".json"), scratch.path / "model" / (kCorner + ".json"));
    const auto chain = case_file("cells/inv2_chain.toml").string();
    const auto with_slew = case_file("cells/inv2_chain_slew.toml").string();

    step("a chain without an input slew of its own");
    std::ostringstream out;
    expect_fails([&] { flow::path_command(out, chain, kCorner, scratch.path); }, chain, 1, {"no input_slew_ps"});

    step("the file's 80 ps, then 30 ps from the command line");
    flow::path_command(out, with_slew, kCorner, scratch.path);
    EXPECT_NE(out.str().find("input slew 80.00 ps"), std::string::npos) << out.str();
    out.str("");
    flow::path_command(out, with_slew, kCorner, scratch.path, 30.0);
    EXPECT_NE(out.str().find("input slew 30.00 ps"), std::string::npos) << out.str();
    EXPECT_EQ(out.str().find("input slew 80.00 ps"), std::string::npos) << out.str();

    step("slews that are refused");
    for (double slew : {0.0, -5.0, std::nan("")})
        EXPECT_THROW(flow::path_command(out, chain, kCorner, scratch.path, slew), flow::PathError) << slew;
    expect_fails([&] { flow::path_command(out, chain, kCorner, scratch.path, 1000.0); }, chain, 5,
                 {"stage 1 (inv_2 A)", "input slew 1000 ps lies outside the fanout slews"});
    EXPECT_THROW(flow::path_command(out, case_file("fo4.toml"), "", scratch.path, 30.0), flow::PathError);
    EXPECT_THROW(flow::path_command(out, chain, "", scratch.path, 30.0), flow::PathError);

    // Run the binary, which must pass the option through
    std::string command = std::string(OPCORNER_BINARY) + " --config " +
                          (fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml").string() + " --build " +
                          scratch.path.string() + " path " + chain + " --corner " + kCorner +
                          " --input-slew-ps 30";
    step("running " + command);
    auto [status, output] = run_command(command);
    std::cout << output;
    EXPECT_EQ(status, 0) << output;
    EXPECT_NE(output.find("input slew 30.00 ps"), std::string::npos);
    EXPECT_NE(output.find("rising path input, in ps"), std::string::npos);
}

TEST(PathCommand, RunsFromTheCommandLine) {
    auto run = [](const std::string& arguments, std::string& output) {
        step("running opcorner path " + arguments);
        auto outcome = run_command(std::string(OPCORNER_BINARY) + " --config " +
                                   (fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml").string() + " path " +
                                   arguments);
        output = outcome.output;
        std::cout << output;
        return outcome.status;
    };
    std::string output;
    EXPECT_EQ(run(case_file("branch.toml").string(), output), 0);
    EXPECT_NE(output.find("G = 1, B = 2, H = 18, F = GBH = 36"), std::string::npos);

    auto garbled = case_file("garbled/unknown_gate.toml").string();
    EXPECT_NE(run(garbled, output), 0);
    EXPECT_EQ(output, "opcorner: " + garbled + ":6: unknown gate 'aoi' (gates: inverter, nand, nor, mux, xor)\n");
}
