// Ring predictor tests
#include "fit/le.h"
#include "flow/le.h"
#include "flow/path.h"
#include "flow/ring.h"
#include "le_models.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>

#include <nlohmann/json.hpp>

using namespace opcorner;
using le_models::effort;
using le_models::entry;
using le_models::pin;

namespace {

const std::string kCorner = "tt_025C_1v80";
const std::string kInverter = "sky130_fd_sc_hd__inv_2";
const std::string kNand = "sky130_fd_sc_hd__nand3_1";
const std::string kBuffer = "sky130_fd_sc_hd__buf_2";
const std::string kA22oi = "sky130_fd_sc_hd__a22oi_1";
const std::string kXnor = "sky130_fd_sc_hd__xnor2_1";
const std::string kNor = "sky130_fd_sc_hd__nor2_2";
constexpr double kTau = 12;
constexpr double kSref = 40;

void step(const std::string& text) { std::cout << "[ring] " << text << std::endl; }

fs::path case_file(const std::string& name) {
    return fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "path" / name;
}

// Corner model whose rise and fall figures differ everywhere. inv_2's output slews do not
// depend on the input slew, and nand3_1's depend on it linearly
flow::LeModel test_model() {
    auto model = le_models::corner_model(kCorner, kInverter, kSref, kTau);

    // inv_2 A
    auto inverter = pin("negative_unate", 4.0, 3.0, {""});
    inverter.models["fall"] = entry("", "", "rise", effort(1.0, 0.5, 0.25, 0.8, 0.55, 1.3), effort(0.6, 0.9, 0, 0));
    inverter.models["rise"] = entry("", "", "fall", effort(1.4, 0.7, 0.2, 0.5, 0.75, 1.6), effort(0.8, 1.1, 0, 0));
    model.cells[kInverter]["A"] = inverter;

    // nand3_1 A
    auto nand = pin("negative_unate", 2.5, 2.0, {"B=1 C=1"});
    nand.models["rise"] = entry("B=1 C=1", "", "fall", effort(2.0, 1.1, 0.3, 0.7, 1.2, 2.3), effort(1.0, 1.3, 0, 1.0));
    nand.models["fall"] = entry("B=1 C=1", "", "rise", effort(1.7, 0.9, 0.4, 0.6, 1.0, 2.0), effort(0.7, 1.0, 0, 0.8));
    model.cells[kNand]["A"] = nand;

    // buf_2 A, which follows its input
    auto buffer = pin("positive_unate", 2.0, 2.0, {""});
    buffer.models["rise"] = entry("", "", "rise", effort(2.0, 0.5, 0, 0, 0.5, 2.0), effort(1.0, 1.0, 0, 0));
    buffer.models["fall"] = entry("", "", "fall", effort(2.2, 0.5, 0, 0, 0.5, 2.2), effort(1.0, 1.0, 0, 0));
    model.cells[kBuffer]["A"] = buffer;

    // a22oi_1 B1 of three states
    auto a22oi = pin("negative_unate", 2.5, 2.0, {"A1=0 A2=0 B2=1", "A1=0 A2=1 B2=1", "A1=1 A2=0 B2=1"});
    const std::vector<std::string> conditions{"!A1&!A2&B2", "!A1&A2&B2", "A1&!A2&B2"};
    for (std::size_t k = 0; k < conditions.size(); ++k) {
        a22oi.models["fall/" + conditions[k]] =
            entry(a22oi.sides[k], conditions[k], "rise", effort(1.0 + k, 0.5, 0, 0), effort(0.5, 1.0, 0, 0));
        a22oi.models["rise/" + conditions[k]] =
            entry(a22oi.sides[k], conditions[k], "fall", effort(2.0 + k, 0.6, 0, 0), effort(0.6, 1.2, 0, 0));
    }
    model.cells[kA22oi]["B1"] = a22oi;

    // xnor2_1 A, inverting at B = 0 and following at B = 1
    auto xnor = pin("non_unate", 4.0, 5.0, {"B=0", "B=1"});
    xnor.models["fall/!B"] = entry("B=0", "!B", "rise", effort(1.0, 1.0, 0, 0, 1.0, 1.0), effort(0.5, 1.0, 0, 0));
    xnor.models["rise/!B"] = entry("B=0", "!B", "fall", effort(1.5, 1.0, 0, 0, 1.0, 1.5), effort(0.6, 1.0, 0, 0));
    xnor.models["rise/B"] = entry("B=1", "B", "rise", effort(3.0, 2.0, 0, 0, 2.0, 3.0), effort(0.5, 1.0, 0, 0));
    xnor.models["fall/B"] = entry("B=1", "B", "fall", effort(3.5, 2.0, 0, 0, 2.0, 3.5), effort(0.5, 1.0, 0, 0));
    model.cells[kXnor]["A"] = xnor;

    model.left_out_cells[kNor] = {"its unseen fall delay misses by 6.2%"};
    return model;
}

// The message must name the ring and hold every piece
void expect_fails(const std::function<void()>& action, const std::string& ring,
                  const std::vector<std::string>& pieces) {
    try {
        action();
        ADD_FAILURE() << ring << " did not fail";
    } catch (const flow::PathError& error) {
        std::string message = error.what();
        step("  " + message);
        EXPECT_EQ(message.find('\n'), std::string::npos) << message;
        EXPECT_EQ(message.compare(0, ring.size(), ring), 0) << message << " does not start with " << ring;
        for (const auto& piece : pieces)
            EXPECT_NE(message.find(piece), std::string::npos) << message << " lacks " << piece;
    }
}

// Lay out a build folder that holds one model file under the corner's name
void write_model(const Scratch& scratch, const std::string& text) {
    scratch.write("model/" + kCorner + ".json", text);
}

std::string generated_model() {
    std::ifstream in(case_file("model/" + kCorner + ".json"));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST(RingPeriod, SlewsThatIgnoreTheInputSettleInOneStep) {
    auto model = test_model();

    // The output slews are 12 (0.8 + 1.1) = 22.8 ps rising and 12 (0.6 + 0.9) = 18 ps falling at
    // any input slew, so the first step reaches them and the second moves nothing
    step("inv_2 with output slews of 22.8 and 18 ps at any input slew");
    auto ring = flow::ring_period(model, kInverter, "A", 11);
    EXPECT_EQ(ring.steps, flow::kRingSteps);
    EXPECT_EQ(ring.last_step_ps, 0);
    EXPECT_EQ(ring.side, "");
    EXPECT_NEAR(ring.rise.stage.slew_out_ps, 22.8, 1e-12);
    EXPECT_NEAR(ring.fall.stage.slew_out_ps, 18, 1e-12);

    // A rising output is driven by a falling input at 18 ps (x = 0.45), a falling output by a
    // rising input at 22.8 ps (x = 0.57)
    step("each edge takes the other edge's output slew");
    EXPECT_EQ(ring.rise.stage.model, "rise");
    EXPECT_EQ(ring.rise.stage.input_edge, "fall");
    EXPECT_EQ(ring.fall.stage.model, "fall");
    EXPECT_EQ(ring.fall.stage.input_edge, "rise");
    EXPECT_NEAR(ring.rise.stage.slew_in_ps, 18, 1e-12);
    EXPECT_NEAR(ring.fall.stage.slew_in_ps, 22.8, 1e-12);
    EXPECT_NEAR(ring.rise.stage.h, 1, 1e-15);
    EXPECT_NEAR(ring.fall.stage.h, 1, 1e-15);

    // d_rise = 12 (1.4 + 0.7 + 0.2 + 0.5 (0.45 - 1)) = 24.3 ps and d_fall = 12 (1.0 + 0.5 + 0.25 +
    // 0.8 (0.57 - 1)) = 16.872 ps. Swapped input slews would give 25.02 and 15.72 ps
    step("delays of 24.3 and 16.872 ps, period 11 x 41.172 = 452.892 ps");
    EXPECT_NEAR(ring.rise.stage.delay_ps, 24.3, 1e-9);
    EXPECT_NEAR(ring.fall.stage.delay_ps, 16.872, 1e-9);
    EXPECT_NEAR(ring.period_ps, 452.892, 1e-9);
    EXPECT_NEAR(ring.period_ps / ring.tau_ps, 37.741, 1e-9);

    step("g + p of 2.35 rising and 1.85 falling");
    EXPECT_NEAR(ring.rise.g + ring.rise.p, 2.35, 1e-12);
    EXPECT_NEAR(ring.fall.g + ring.fall.p, 1.85, 1e-12);

    step("3 stages: 3 x 41.172 = 123.516 ps");
    EXPECT_NEAR(flow::ring_period(model, kInverter, "A", 3).period_ps, 123.516, 1e-9);
}

TEST(RingPeriod, LinearSlewsSolvedByHand) {
    auto model = test_model();

    // At h = 1 and x = s / 40 the output slews of nand3_1 are
    //   rise = 12 (1.0 + 1.3 + 1.0 (x - 1)) = 15.6 + 0.3 fall
    //   fall = 12 (0.7 + 1.0 + 0.8 (x - 1)) = 10.8 + 0.24 rise
    // so rise = (15.6 + 0.3 x 10.8) / (1 - 0.3 x 0.24) = 18.84 / 0.928 = 20.3017241 ps and
    // fall = 10.8 + 0.24 rise = 15.6724138 ps
    const double rise_slew = 18.84 / 0.928, fall_slew = 10.8 + 0.24 * rise_slew;
    step("nand3_1 with linear slews: fixed point at " + std::to_string(rise_slew) + " and " +
         std::to_string(fall_slew) + " ps");
    auto ring = flow::ring_period(model, kNand, "A", 3);
    EXPECT_EQ(ring.side, "B=1 C=1");
    EXPECT_LT(ring.last_step_ps, 1e-12);
    EXPECT_NEAR(rise_slew, 20.3017241, 1e-7);
    EXPECT_NEAR(fall_slew, 15.6724138, 1e-7);
    EXPECT_NEAR(ring.rise.stage.slew_out_ps, rise_slew, 1e-9);
    EXPECT_NEAR(ring.fall.stage.slew_out_ps, fall_slew, 1e-9);
    EXPECT_NEAR(ring.rise.stage.slew_in_ps, fall_slew, 1e-9);
    EXPECT_NEAR(ring.fall.stage.slew_in_ps, rise_slew, 1e-9);

    // d_rise = 12 (2.0 + 1.1 + 0.3 + 0.7 (fall / 40 - 1)) = 35.6912069 ps
    // d_fall = 12 (1.7 + 0.9 + 0.4 + 0.6 (rise / 40 - 1)) = 32.4543103 ps
    // period = 3 (35.6912069 + 32.4543103) = 204.4365517 ps
    const double rise_delay = 12 * (3.4 + 0.7 * (fall_slew / 40 - 1));
    const double fall_delay = 12 * (3.0 + 0.6 * (rise_slew / 40 - 1));
    step("delays of " + std::to_string(rise_delay) + " and " + std::to_string(fall_delay) + " ps");
    EXPECT_NEAR(rise_delay, 35.6912069, 1e-7);
    EXPECT_NEAR(fall_delay, 32.4543103, 1e-7);
    EXPECT_NEAR(ring.rise.stage.delay_ps, rise_delay, 1e-9);
    EXPECT_NEAR(ring.fall.stage.delay_ps, fall_delay, 1e-9);
    EXPECT_NEAR(ring.period_ps, 204.4365517, 1e-6);
    EXPECT_NEAR(ring.rise.g + ring.rise.p, 3.5, 1e-12);
    EXPECT_NEAR(ring.fall.g + ring.fall.p, 3.0, 1e-12);

    step("printed in the path command's style");
    std::ostringstream out;
    flow::print_ring(out, ring);
    std::cout << out.str();
    EXPECT_NE(out.str().find("ring of 3 nand3_1 A [B=1 C=1] at " + kCorner), std::string::npos);
    EXPECT_NE(out.str().find("rise   fall   rise    15.7      35.7    20.3       2.974       3.500"), std::string::npos);
    EXPECT_NE(out.str().find("fall   rise   fall    20.3      32.5    15.7       2.705       3.000"), std::string::npos);
    EXPECT_NE(out.str().find("period N (d_rise + d_fall) = 204.4 ps = 17.04 tau"), std::string::npos);
    EXPECT_NE(out.str().find("gives 19.50 tau"), std::string::npos);
}

TEST(RingPeriod, SlewsMustSettleWithinTheCount) {
    // Both output slews are 12 (a + 3 (x - 1)) = 0.1 s* + 0.9 s with s* = 40 + D, so from
    // s_ref = 40 step n moves them by 0.1 D 0.9^(n - 1). Step 40 moves them by exactly the bound
    // at D = 0.01 / (0.1 x 0.9^39) = 6.089 ps
    const double limit = flow::kRingSettledPs / (0.1 * std::pow(0.9, flow::kRingSteps - 1));
    EXPECT_NEAR(limit, 6.0889, 1e-4);
    for (double share : {1 - 1e-6, 1 + 1e-6}) {
        const double D = limit * share;
        auto model = test_model();
        for (const char* edge : {"rise", "fall"})
            model.cells[kInverter]["A"].models[edge].slew = effort(3 + (40 + D) / 120, 0, 0, 3);
        step("slews converging by 0.9 a step towards " + std::to_string(40 + D) + " ps, D " +
             (share < 1 ? "just below" : "just above") + " the limit");
        if (share < 1) {
            auto ring = flow::ring_period(model, kInverter, "A", 11);
            EXPECT_LT(ring.last_step_ps, flow::kRingSettledPs);
            EXPECT_GT(ring.last_step_ps, flow::kRingSettledPs * (1 - 2e-6));
            EXPECT_NEAR(ring.rise.stage.slew_out_ps, 40 + D, 0.1);
        } else {
            expect_fails([&] { flow::ring_period(model, kInverter, "A", 11); }, "ring of 11 inv_2 A at " + kCorner,
                         {"have not settled", "step 40", "allows 0.01 ps"});
        }
    }
}

TEST(RingPeriod, OddCountsOfThreeOrMore) {
    auto model = test_model();
    for (int stages : {3, 5, 11}) {
        step(std::to_string(stages) + " stages: timed");
        EXPECT_NO_THROW(flow::ring_period(model, kInverter, "A", stages));
    }
    for (int stages : {2, 4, 12}) {
        step(std::to_string(stages) + " stages: refused as even");
        expect_fails([&] { flow::ring_period(model, kInverter, "A", stages); },
                     "ring of " + std::to_string(stages) + " inv_2 A", {"must be odd"});
    }
    for (int stages : {1, 0, -3}) {
        step(std::to_string(stages) + " stages: refused as too few");
        expect_fails([&] { flow::ring_period(model, kInverter, "A", stages); },
                     "ring of " + std::to_string(stages) + " inv_2 A", {"at least 3 stages"});
    }
}

TEST(RingPeriod, CellsAndPinsThatTheModelLacksOrLeavesOut) {
    auto model = test_model();
    const std::string ring = "ring of 11 ";

    step("a cell that the model file lacks");
    expect_fails([&] { flow::ring_period(model, "sky130_fd_sc_hd__or2_1", "A", 11); }, ring + "or2_1 A",
                 {"sky130_fd_sc_hd__or2_1 is not in the model file of " + kCorner});

    step("a pin that the model file lacks");
    expect_fails([&] { flow::ring_period(model, kInverter, "B", 11); }, ring + "inv_2 B", {"has no pin B", "pins: A"});

    step("a cell left out of the model file");
    expect_fails([&] { flow::ring_period(model, kNor, "A", 11); }, ring + "nor2_2 A",
                 {kNor + " is left out", "misses by 6.2%"});

    for (const char* edge : {"rise", "fall"}) {
        step(std::string("a left-out ") + edge + " model");
        auto lacking = test_model();
        lacking.cells[kInverter]["A"].models[edge].left_out = {"unseen slew misses by 5.4%"};
        expect_fails([&] { flow::ring_period(lacking, kInverter, "A", 11); }, ring + "inv_2 A",
                     {"model:" + kInverter + "/" + kCorner + "/A/" + edge, "is left out", "misses by 5.4%"});
    }

    step("a missing model");
    auto missing = test_model();
    missing.cells[kNand]["A"].models.erase("fall");
    expect_fails([&] { flow::ring_period(missing, kNand, "A", 11); }, ring + "nand3_1 A",
                 {"no model of state [B=1 C=1] for a rising input", "model:" + kNand + "/" + kCorner + "/A/fall"});
}

TEST(RingPeriod, StatesThatCannotRing) {
    auto model = test_model();
    const std::string states = "[A1=0 A2=0 B2=1], [A1=0 A2=1 B2=1], [A1=1 A2=0 B2=1]";

    step("a pin of three side states without levels");
    expect_fails([&] { flow::ring_period(model, kA22oi, "B1", 11); }, "ring of 11 a22oi_1 B1",
                 {"needs levels", states});

    step("a pin of three side states with levels");
    auto ring = flow::ring_period(model, kA22oi, "B1", 11, std::map<std::string, int>{{"A1", 0}, {"A2", 1}, {"B2", 1}});
    EXPECT_EQ(ring.rise.stage.model, "rise/!A1&A2&B2");
    EXPECT_EQ(ring.fall.stage.model, "fall/!A1&A2&B2");

    step("a non-inverting cell");
    expect_fails([&] { flow::ring_period(model, kBuffer, "A", 11); }, "ring of 11 buf_2 A",
                 {"the pin does not invert", "model:" + kBuffer + "/" + kCorner + "/A/", "holds its state"});

    step("xnor2_1 A at B = 1, which follows its input");
    expect_fails([&] { flow::ring_period(model, kXnor, "A", 11, std::map<std::string, int>{{"B", 1}}); },
                 "ring of 11 xnor2_1 A", {"state [B=1] does not invert", "follows a rising input"});

    step("xnor2_1 A at B = 0, which inverts");
    ring = flow::ring_period(model, kXnor, "A", 11, std::map<std::string, int>{{"B", 0}});
    EXPECT_EQ(ring.side, "B=0");
    EXPECT_NEAR(ring.rise.stage.slew_out_ps, 12 * 1.6, 1e-12);
    EXPECT_NEAR(ring.fall.stage.slew_out_ps, 12 * 1.5, 1e-12);
}

TEST(RingPeriod, FixedPointWithinTheFittedRange) {
    // A falling output slew that does not depend on the input is the rising stage's input slew
    // from the second step on
    for (double slew : {5 * (1 + 1e-6), 5 * (1 - 1e-6), 160 * (1 - 1e-6), 160 * (1 + 1e-6)}) {
        bool inside = slew > 5 && slew < 160;
        std::ostringstream text;
        text << std::setprecision(10) << "falling output slew " << slew << " ps: expect "
             << (inside ? "inside" : "outside") << " the fanout slews 5 to 160 ps";
        step(text.str());
        auto model = test_model();
        model.cells[kInverter]["A"].models["fall"].slew = effort(slew / kTau, 0, 0, 0);
        if (inside) {
            EXPECT_NEAR(flow::ring_period(model, kInverter, "A", 11).rise.stage.slew_in_ps, slew, 1e-9);
        } else {
            std::ostringstream says;
            says << std::setprecision(8) << "input slew " << slew << " ps lies outside the fanout slews 5 to 160 ps";
            expect_fails([&] { flow::ring_period(model, kInverter, "A", 11); }, "ring of 11 inv_2 A at " + kCorner,
                         {" with a falling input: ", says.str()});
        }
    }

    for (double low : {1.0, 1 + 1e-6}) {
        step("fit efforts from " + std::to_string(low) + " to 16 against h = 1");
        auto model = test_model();
        model.fit_efforts = {low, 2, 4, 8, 16};
        if (low == 1.0)
            EXPECT_NO_THROW(flow::ring_period(model, kInverter, "A", 11));
        else
            expect_fails([&] { flow::ring_period(model, kInverter, "A", 11); }, "ring of 11 inv_2 A",
                         {"h = 1 lies outside the fit efforts"});
    }
}

TEST(RingCommand, ModelFiles) {
    Scratch scratch("ring_model");
    std::ostringstream out;
    const std::string ring = "ring of 11 inv_2 A at " + kCorner;

    step("no model file");
    try {
        flow::ring_command(out, kCorner, kInverter, "A", 11, scratch.path);
        ADD_FAILURE() << "a missing model file was read";
    } catch (const std::runtime_error& error) {
        step(std::string("  ") + error.what());
        EXPECT_NE(std::string(error.what()).find("is missing; run `opcorner fit --corner " + kCorner), std::string::npos);
    }

    step("an even count is refused before the model file is read");
    expect_fails([&] { flow::ring_command(out, kCorner, kInverter, "A", 4, scratch.path); },
                 "ring of 4 inv_2 A at " + kCorner, {"must be odd"});

    // Garble the generated inv_2 model file in each way
    const auto text = generated_model();
    auto json = nlohmann::json::parse(text);
    auto no_tau = json;
    no_tau["le"].erase("tau_ps");
    auto text_coefficient = json;
    text_coefficient["le"]["cells"][kInverter]["pins"]["A"]["models"]["fall"]["delay"]["a"] = "0.69";
    auto other_corner = json;
    other_corner["le"]["corner"] = "tt_025C_1v40";
    const std::vector<std::pair<std::string, std::string>> garbled{
        {text.substr(0, text.size() / 2), "is garbled"},
        {"[1, 2, 3]\n", "has no le section"},
        {R"({"note": "no le"})", "has no le section"},
        {no_tau.dump(1), "holds a garbled le section"},
        {text_coefficient.dump(1), "holds a garbled le section"},
        {other_corner.dump(1), "holds the model of tt_025C_1v40, not of " + kCorner},
    };
    for (const auto& [content, says] : garbled) {
        step("a model file that " + says);
        write_model(scratch, content);
        try {
            flow::ring_command(out, kCorner, kInverter, "A", 11, scratch.path);
            ADD_FAILURE() << "a model file that " << says << " was read";
        } catch (const flow::PathError& error) {
            step(std::string("  ") + error.what());
            EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
        }
    }
    EXPECT_TRUE(out.str().empty());

    step("the generated inv_2 model file");
    write_model(scratch, text);
    flow::ring_command(out, kCorner, kInverter, "A", 11, scratch.path);
    std::cout << out.str();
    EXPECT_NE(out.str().find(ring + ", h = 1"), std::string::npos);
    EXPECT_NE(out.str().find("period N (d_rise + d_fall) = "), std::string::npos);

    step("nand3_1, which the generated file lacks");
    expect_fails([&] { flow::ring_command(out, kCorner, kNand, "A", 11, scratch.path); },
                 "ring of 11 nand3_1 A at " + kCorner, {kNand + " is not in the model file"});
}

TEST(RingCommand, GeneratedModelSettles) {
    // The file holds inv_2 as a run fitted it, with the bend and the slew term
    auto model = flow::read_le_model(nlohmann::json::parse(generated_model()).at("le"));
    auto ring = flow::ring_period(model, kInverter, "A", 11);
    step("inv_2 from the generated model: rise " + std::to_string(ring.rise.stage.delay_ps) + " ps, fall " +
         std::to_string(ring.fall.stage.delay_ps) + " ps, period " + std::to_string(ring.period_ps) + " ps");
    EXPECT_LT(ring.last_step_ps, flow::kRingSettledPs);
    EXPECT_NEAR(ring.rise.stage.slew_in_ps, ring.fall.stage.slew_out_ps, flow::kRingSettledPs);
    EXPECT_NEAR(ring.fall.stage.slew_in_ps, ring.rise.stage.slew_out_ps, flow::kRingSettledPs);
    EXPECT_NEAR(ring.period_ps, 11 * (ring.rise.stage.delay_ps + ring.fall.stage.delay_ps), 1e-9);

    // Each delay must be the whole model at h = 1 and the other edge's slew
    for (const auto* edge : {&ring.rise, &ring.fall}) {
        const auto& entry = model.cells[kInverter]["A"].models.at(edge->stage.model);
        const double x = edge->stage.slew_in_ps / model.s_ref_ps;
        EXPECT_NEAR(edge->stage.delay_ps, entry.delay.evaluate(model.tau_ps, 1, x), 1e-9);
        EXPECT_NEAR(edge->stage.slew_out_ps, entry.slew.evaluate(model.tau_ps, 1, x), 1e-9);
    }
}

TEST(RingCommand, RunsFromTheCommandLine) {
    Scratch scratch("ring_command");
    write_model(scratch, generated_model());
    auto run = [&](const std::string& arguments, std::string& output) {
        step("running opcorner ring " + arguments);
        auto outcome = run_command(std::string(OPCORNER_BINARY) + " --config " +
                                   (fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml").string() +
                                   " --build " + scratch.path.string() + " ring --corner " + kCorner + " " +
                                   arguments);
        output = outcome.output;
        std::cout << output;
        return outcome.status;
    };
    std::string output;
    EXPECT_EQ(run("--cell " + kInverter + " --stages 11", output), 0);
    EXPECT_NE(output.find("ring of 11 inv_2 A at " + kCorner), std::string::npos);
    EXPECT_NE(output.find(" tau; N (g + p) over both edges gives "), std::string::npos);

    for (const char* stages : {"1", "2", "4"}) {
        EXPECT_NE(run("--cell " + kInverter + " --stages " + stages, output), 0);
        EXPECT_EQ(output.rfind("opcorner: ring of " + std::string(stages) + " inv_2 A at " + kCorner + ": ", 0), 0u)
            << output;
    }

    EXPECT_NE(run("--cell " + kNand + " --stages 11", output), 0);
    EXPECT_NE(output.find(kNand + " is not in the model file"), std::string::npos);
}
