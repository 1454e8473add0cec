// OpenSTA chain check tests
#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/bench.h"
#include "fit/model.h"
#include "flow/chains.h"
#include "flow/stages.h"
#include "flow/tool.h"
#include "kit/logic.h"
#include "liberty/library.h"
#include "validate/picks.h"

using namespace opcorner;
using flow::ChainError;

namespace {

const std::string test_corner = "tt_025C_1v80";
const fs::path source_dir = OPCORNER_SOURCE_DIR;
const fs::path cases = source_dir / "tests" / "cases" / "chains";
constexpr double s_ref_ps = 40;

struct TestCell {
    std::string name;
    std::vector<std::string> inputs;
    std::string function;
    std::function<int(const std::map<std::string, int>&)> logic;
    double cin_ff;
};

// The cells of tests/cases/chains/chain_small.toml with their functions
std::vector<TestCell> test_cells() {
    using Levels = std::map<std::string, int>;
    return {{"sky130_fd_sc_hd__inv_2", {"A"}, "!A", [](const Levels& v) { return 1 - v.at("A"); }, 2.4},
            {"sky130_fd_sc_hd__a22oi_1",
             {"A1", "A2", "B1", "B2"},
             "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)",
             [](const Levels& v) { return int(!((v.at("A1") && v.at("A2")) || (v.at("B1") && v.at("B2")))); },
             2.3},
            {"sky130_fd_sc_hd__mux2i_1",
             {"A0", "A1", "S"},
             "(!A0&!S) | (!A1&S)",
             [](const Levels& v) { return v.at("S") ? 1 - v.at("A1") : 1 - v.at("A0"); },
             1.7},
            {"sky130_fd_sc_hd__nand3_1",
             {"A", "B", "C"},
             "!A | !B | !C",
             [](const Levels& v) { return int(!(v.at("A") && v.at("B") && v.at("C"))); },
             2.2}};
}

kit::TruthTable truth_table(const TestCell& cell) {
    kit::TruthTable table;
    table.inputs = cell.inputs;
    for (std::size_t row = 0; row < (std::size_t(1) << cell.inputs.size()); ++row) {
        std::map<std::string, int> levels;
        for (std::size_t i = 0; i < cell.inputs.size(); ++i) levels[cell.inputs[i]] = int((row >> i) & 1);
        table.rows.push_back(cell.logic(levels));
    }
    return table;
}

// Delay or slew in ps that bends in slew and load, so that interpolation between grid points matters
nlohmann::json curved_model(double offset, double slope) {
    return fit::Model{fit::basis_by_name("t2x2"), {offset, slope, 6.0, 0.5, 2.0, 0.3}}.to_json();
}

// Model file cells: every state of every pin 8 ps apart, the rising output 4 ps slower
nlohmann::json model_cells() {
    nlohmann::json cells;
    for (const auto& cell : test_cells()) {
        auto table = truth_table(cell);
        nlohmann::json entry{{"slews_ps", {5.0, 10.0, 20.0, 40.0, 80.0, 160.0}},
                             {"loads_ff", {1.0, 2.0, 4.0, 8.0, 16.0, 32.0}},
                             {"inputs", cell.inputs},
                             {"output", "Y"},
                             {"function", cell.function},
                             {"truth_rows", table.rows},
                             {"area_um2", 5.0},
                             {"arcs", nlohmann::json::array()}};
        for (std::size_t p = 0; p < cell.inputs.size(); ++p) {
            const auto& pin = cell.inputs[p];
            entry["pins"][pin] = {{"cin_ff", cell.cin_ff}};
            auto states = kit::side_states(table, pin);
            for (std::size_t s = 0; s < states.size(); ++s) {
                auto low = states[s], high = states[s];
                low[pin] = 0;
                high[pin] = 1;
                const bool inverting = table.value(low) > table.value(high);
                for (const std::string input_edge : {"rise", "fall"}) {
                    const std::string output_edge = inverting == (input_edge == "rise") ? "fall" : "rise";
                    const double offset = 14 + 8.0 * double(s) + (output_edge == "rise" ? 4 : 0) + double(p);
                    entry["arcs"].push_back({{"pin", pin},
                                             {"side", kit::side_state_label(states[s])},
                                             {"input_edge", input_edge},
                                             {"output_edge", output_edge},
                                             {"delay", curved_model(offset, 5.0 + double(p))},
                                             {"slew", curved_model(offset - 2, 7.0)}});
                }
            }
        }
        cells[cell.name] = entry;
    }
    return cells;
}

struct LibraryChange {
    bool swap_mux_when = false;
    std::string left_out;
};

// The library as the project's writer writes it from the model, with the writer's own groups
liberty::Library test_library(const nlohmann::json& cells, const LibraryChange& change) {
    liberty::Library library;
    library.name = "opcorner_sky130_fd_sc_hd__" + test_corner;
    library.generator = "opcorner chains test library from made-up models";
    library.corner = {test_corner, "tt", 1.8, 25, true, {}};
    library.thresholds.input_rise = library.thresholds.input_fall = 50;
    library.thresholds.output_rise = library.thresholds.output_fall = 50;
    library.thresholds.slew_lower_rise = library.thresholds.slew_lower_fall = 20;
    library.thresholds.slew_upper_rise = library.thresholds.slew_upper_fall = 80;
    library.thresholds.slew_derate = 1;
    library.units.time_unit = "1ns";
    library.units.voltage_unit = "1V";
    library.units.current_unit = "1mA";
    library.units.leakage_power_unit = "1nW";
    library.units.pulling_resistance_unit = "1kohm";
    library.units.capacitive_load_unit = "1.0000000000, \"pf\"";
    library.units.capacitance_scale = 1e-12;
    library.units.time_scale = 1e-9;
    library.driver.transitions = {0.005, 0.04, 0.16};
    library.driver.shares = {0, 0.2, 0.5, 0.8, 1};
    for (double transition : library.driver.transitions)
        library.driver.times.push_back({0, 0.4 * transition, 0.9 * transition, 1.4 * transition, 2.2 * transition});

    const double ps = 1e-3, ff = 1e-3;
    for (const auto& cell : test_cells()) {
        if (cell.name == change.left_out) continue;
        const auto& data = cells.at(cell.name);
        auto table = truth_table(cell);
        liberty::Cell out;
        out.name = cell.name;
        out.area = 5.0;
        out.pg_pins = {{"VGND", "primary_ground", "VGND"},
                       {"VNB", "pwell", "VNB"},
                       {"VPB", "nwell", "VPB"},
                       {"VPWR", "primary_power", "VPWR"}};
        for (const auto& pin : cell.inputs)
            out.inputs.push_back({pin, (cell.cin_ff + 0.1) * ff, (cell.cin_ff - 0.1) * ff, 160 * ps});
        liberty::OutputPin output{"Y", cell.function, 32 * ff, {}};
        for (const auto& pin : cell.inputs) {
            auto arcs = flow::pin_timing_arcs(data, table, pin, s_ref_ps);
            output.arcs.insert(output.arcs.end(), arcs.begin(), arcs.end());
        }

        // Swap the conditions of the two mux2i_1 A0 groups, which hold their own tables still
        if (change.swap_mux_when && cell.name == "sky130_fd_sc_hd__mux2i_1") {
            std::vector<liberty::TimingArc*> groups;
            for (auto& arc : output.arcs)
                if (arc.related_pin == "A0") groups.push_back(&arc);
            EXPECT_EQ(groups.size(), 2u);
            std::swap(groups[0]->when, groups[1]->when);
            std::swap(groups[0]->sdf_cond, groups[1]->sdf_cond);
        }
        out.outputs = {output};
        library.cells.push_back(out);
    }
    return library;
}

// A build folder with the library, the model file, the pins facts and chains.json
flow::Paths prepare_build(const Scratch& scratch, const LibraryChange& change = {},
                          const std::string& chains = read_text(cases / "chains.json")) {
    const fs::path build = scratch.path / "build";
    const auto cells = model_cells();
    liberty::write_liberty_file(test_library(cells, change),
                                build / "lib" / ("opcorner_sky130_fd_sc_hd__" + test_corner + ".lib"));
    scratch.write("build/model/" + test_corner + ".json",
                  nlohmann::json{{"corner", test_corner}, {"s_ref_ps", s_ref_ps}, {"cells", cells}}.dump(1));
    for (const auto& cell : test_cells()) {
        bench::PinFacts facts;
        facts.cell = cell.name;
        facts.inputs = cell.inputs;
        facts.output = "Y";
        facts.function = cell.function;
        facts.table = truth_table(cell);
        facts.cin_cell_ff = cell.cin_ff;
        facts.area_um2 = 5.0;
        facts.netlist = "sky130_fd_sc_hd.spice";
        bench::write_pin_facts(build / "run" / test_corner / cell.name / "pins" / "cell.json", facts);
    }
    scratch.write("build/run/" + test_corner + "/chain/chains.json", chains);
    return {source_dir, build};
}

flow::CellFacts cell_facts() {
    flow::CellFacts facts;
    for (const auto& cell : test_cells()) {
        bench::PinFacts entry;
        entry.cell = cell.name;
        entry.inputs = cell.inputs;
        entry.output = "Y";
        entry.function = cell.function;
        entry.table = truth_table(cell);
        facts[cell.name] = entry;
    }
    return facts;
}

// chains.json with the ngspice delay of every run set so that OpenSTA's arrival is share away
std::string chains_at(const flow::ChainsReport& report, double share) {
    auto json = nlohmann::json::parse(read_text(cases / "chains.json"));
    for (auto& run : json["chains"]["chain_small"]["runs"])
        for (const auto& row : report.rows)
            if (row.slew == run["slew"] && row.input_edge == run["input_edge"]) run["delay_ps"] = row.sta_ps / (1 + share);
    return json.dump(1);
}

std::string with_line_replaced(const std::string& text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos) return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

void expect_garbled(const std::string& label, const std::string& text, const std::string& says) {
    try {
        flow::read_sta_report(text);
        ADD_FAILURE() << label << " was read";
    } catch (const ChainError& error) {
        std::cout << "  " << label << ": " << error.what() << "\n";
        EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << label << ": " << error.what();
    }
}

}  // namespace

TEST(Chains, ReadsNgspiceRuns) {
    std::cout << "read the canned chains.json\n";
    auto chains = flow::read_spice_chains(cases / "chains.json");
    EXPECT_EQ(chains.corner, test_corner);
    ASSERT_EQ(chains.chains.size(), 1u);
    EXPECT_EQ(chains.chains[0].name, "chain_small");
    EXPECT_EQ(chains.chains[0].runs.size(), 4u);
    EXPECT_EQ(chains.chains[0].runs[0].stages.size(), 4u);

    std::cout << "refuse a slew without its falling run, with two rising runs or at two slews\n";
    Scratch scratch("chains_read");
    const auto base = nlohmann::json::parse(read_text(cases / "chains.json"));
    auto refuse = [&](const std::string& label, const std::function<void(nlohmann::json&)>& change,
                      const std::string& says) {
        auto json = base;
        change(json);
        auto file = scratch.write(label + ".json", json.dump(1));
        try {
            flow::read_spice_chains(file);
            ADD_FAILURE() << label << " was read";
        } catch (const ChainError& error) {
            std::cout << "  " << label << ": " << error.what() << "\n";
            EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
        }
    };
    auto runs = [](nlohmann::json& json) -> nlohmann::json& { return json["chains"]["chain_small"]["runs"]; };
    refuse("no_fall", [&](auto& json) { runs(json).erase(1); }, "0 fall runs");
    refuse("two_rise", [&](auto& json) { runs(json)[1]["input_edge"] = "rise"; }, "2 rise runs");
    refuse("two_slews", [&](auto& json) { runs(json)[1]["slew_ps"] = 18.6; }, "is run at");
    refuse("bad_edge", [&](auto& json) { runs(json)[0]["stages"][2]["output_edge"] = "up"; }, "not rise or fall");
    refuse("no_delay", [&](auto& json) { runs(json)[3].erase("delay_ps"); }, "has no delay_ps");
    refuse("stage_number", [&](auto& json) { runs(json)[0]["stages"][1]["stage"] = 3; }, "numbered 3");
    EXPECT_THROW(flow::read_spice_chains(scratch.path / "missing.json"), ChainError);
}

TEST(Chains, TiesSideInputsAndWritesVerilog) {
    std::cout << "tie the side inputs as the path file gives them\n";
    const auto path = flow::read_path(cases / "chain_small.toml");
    const auto facts = cell_facts();
    const auto tied = flow::tie_stages(path, facts);
    ASSERT_EQ(tied.size(), 4u);
    EXPECT_EQ(tied[0].side, "");
    EXPECT_EQ(tied[1].side, "A1=1 A2=0 B2=1");
    EXPECT_EQ(tied[2].side, "A1=0 S=0");
    for (const auto& stage : tied) EXPECT_TRUE(stage.inverting) << stage.cell;
    EXPECT_EQ(tied[2].output_edge("rise"), "fall");

    const auto verilog = flow::chain_verilog("chain_small", path, tied, facts);
    std::cout << verilog;
    for (const char* line :
         {"module chain_small (in, out);", "  input in;", "  output out;",
          "  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(n1));",
          "  sky130_fd_sc_hd__a22oi_1 u2 (.A1(1'b1), .A2(1'b0), .B1(n1), .B2(1'b1), .Y(n2));",
          "  sky130_fd_sc_hd__mux2i_1 u3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));",
          "  sky130_fd_sc_hd__inv_2 u4 (.A(n3), .Y(out));",
          "  sky130_fd_sc_hd__nand3_1 o1_1 (.A(n1), .B(1'b1), .C(1'b1), .Y(o1_1_y));",
          "  sky130_fd_sc_hd__nand3_1 o1_2 (.A(n1), .B(1'b1), .C(1'b1), .Y(o1_2_y));",
          "  sky130_fd_sc_hd__inv_2 e1 (.A(out), .Y(e1_y));", "  wire o1_2_y;", "  wire e1_y;", "endmodule"})
        EXPECT_NE(verilog.find(std::string(line) + "\n"), std::string::npos) << line;

    std::cout << "set the end load on out and the off-path load on its net, in pF\n";
    const auto loads = flow::chain_loads(path);
    ASSERT_EQ(loads.size(), 2u);
    EXPECT_EQ(loads[0].first, "n2");
    EXPECT_DOUBLE_EQ(loads[0].second, 1.5e-3);
    EXPECT_EQ(loads[1].first, "out");
    EXPECT_DOUBLE_EQ(loads[1].second, 2.5e-3);

    std::cout << "refuse levels that are not a state of the pin, and a pin of several states without levels\n";
    auto wrong = path;
    (*wrong.stages[2].levels)["S"] = 1;
    EXPECT_THROW(flow::tie_stages(wrong, facts), ChainError);
    auto missing = path;
    missing.stages[1].levels.reset();
    EXPECT_THROW(flow::tie_stages(missing, facts), ChainError);
    EXPECT_THROW(flow::chain_verilog("chain-small", path, tied, facts), ChainError);

    std::cout << "refuse a copy of a pin of several side states, which names no state to tie\n";
    auto copy = path;
    copy.stages[0].copies[0] = {"sky130_fd_sc_hd__mux2i_1", "S", 2, 0};
    EXPECT_THROW(flow::chain_verilog("chain_small", copy, tied, facts), ChainError);
}

TEST(Chains, StageTableByHand) {
    std::cout << "hold one stage to its written table, worked by hand\n";
    // cell_fall of the tied state, cell_rise of the same state and cell_fall of another state
    stages::PinTables tied, other;
    tied.cell_fall = {{20, 60}, {2, 6}, {{30, 50}, {40, 70}}};
    tied.cell_rise = {{20, 60}, {2, 6}, {{36, 58}, {47, 80}}};
    other.cell_fall = {{20, 60}, {2, 6}, {{38, 58}, {48, 78}}};
    other.cell_rise = tied.cell_rise;

    // At 35 ps and 3 fF the weights are t = 15/40 = 0.375 and u = 1/4 = 0.25, so
    // cell_fall = 0.46875 * 30 + 0.15625 * 50 + 0.28125 * 40 + 0.09375 * 70 = 39.6875 ps,
    // cell_rise = 0.46875 * 36 + 0.15625 * 58 + 0.28125 * 47 + 0.09375 * 80 = 46.65625 ps and
    // the other state's cell_fall = 47.6875 ps
    auto check = flow::check_stage_table(tied, "fall", 35, 3, 39.72);
    std::cout << "  tied state: table " << check.table_ps << " ps, OpenSTA 39.72 ps\n";
    EXPECT_DOUBLE_EQ(check.table_ps, 39.6875);
    EXPECT_NEAR(check.difference_ps, 0.0325, 1e-12);
    EXPECT_TRUE(check.passed);

    auto swapped = flow::check_stage_table(tied, "rise", 35, 3, 39.72);
    std::cout << "  swapped edge: table " << swapped.table_ps << " ps\n";
    EXPECT_DOUBLE_EQ(swapped.table_ps, 46.65625);
    EXPECT_FALSE(swapped.passed);

    auto wrong_state = flow::check_stage_table(other, "fall", 35, 3, 39.72);
    std::cout << "  other state: table " << wrong_state.table_ps << " ps\n";
    EXPECT_DOUBLE_EQ(wrong_state.table_ps, 47.6875);
    EXPECT_FALSE(wrong_state.passed);

    // Beyond the slews, t = 60/40 = 1.5: -0.375 * 30 - 0.125 * 50 + 1.125 * 40 + 0.375 * 70 = 53.75 ps
    EXPECT_DOUBLE_EQ(flow::check_stage_table(tied, "fall", 80, 3, 53.75).table_ps, 53.75);

    std::cout << "  bound of 0.1 ps\n";
    EXPECT_TRUE(flow::check_stage_table(tied, "fall", 35, 3, 39.6875 + 0.0999).passed);
    EXPECT_FALSE(flow::check_stage_table(tied, "fall", 35, 3, 39.6875 + 0.1001).passed);
    EXPECT_TRUE(flow::check_stage_table(tied, "fall", 35, 3, 39.6875 - 0.0999).passed);
    EXPECT_FALSE(flow::check_stage_table(tied, "fall", 35, 3, 39.6875 - 0.1001).passed);
}

TEST(Chains, StageValueByHand) {
    std::cout << "hold a stage's input slew to the stage before's own group, to 0.1 ps\n";
    auto check = flow::check_stage_value(42.0, 42.05);
    EXPECT_DOUBLE_EQ(check.table_ps, 42.0);
    EXPECT_NEAR(check.difference_ps, 0.05, 1e-12);
    EXPECT_TRUE(check.passed);
    EXPECT_TRUE(flow::check_stage_value(42.0, 42.0999).passed);
    EXPECT_FALSE(flow::check_stage_value(42.0, 42.1001).passed);
    EXPECT_TRUE(flow::check_stage_value(42.0, 41.9001).passed);
    EXPECT_FALSE(flow::check_stage_value(42.0, 41.8999).passed);
    std::cout << "  the slowest group's 127 ps after a stage whose own group gives 42 ps\n";
    EXPECT_NEAR(flow::check_stage_value(42.0, 127.0).difference_ps, 85.0, 1e-12);
    EXPECT_FALSE(flow::check_stage_value(42.0, 127.0).passed);
    EXPECT_FALSE(flow::check_stage_value(std::nan(""), 42.0).passed);
    EXPECT_FALSE(flow::check_stage_value(42.0, std::nan("")).passed);
}

TEST(Chains, OwnOutputSlewOfANonUnatePin) {
    std::cout << "take the own group's output slew, on a non_unate pin the larger of both input edges'\n";
    // At 3 fF (u = 1/4) the rows give 12 + 8/4 = 14 at 20 ps and 21 + 9/4 = 23.25 at 60 ps, so
    // 35 ps (t = 15/40) gives 14 + 0.375 * 9.25 = 17.46875 and 60 ps gives 23.25
    const liberty::Table transition{{20, 60}, {2, 6}, {{12, 20}, {21, 30}}};
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 35, 60, 3, false), 17.46875);
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 35, 60, 3, true), 23.25);
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 60, 35, 3, true), 23.25);
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 60, 35, 3, false), 23.25);
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 35, 20, 3, true), 17.46875);
    std::cout << "  beyond the last slew, t = 1.5: 14 + 1.5 * 9.25 = 27.875 ps\n";
    EXPECT_DOUBLE_EQ(flow::own_output_slew(transition, 35, 80, 3, true), 27.875);
}

TEST(Chains, WorstStageInBothOrders) {
    std::cout << "pick the stage where OpenSTA and ngspice differ most\n";
    EXPECT_EQ(flow::worst_of({10, 20}, {12, 27}), 1u);
    EXPECT_EQ(flow::worst_of({20, 10}, {27, 12}), 0u);
    std::cout << "  a larger gap below counts as much as one above\n";
    EXPECT_EQ(flow::worst_of({30, 50}, {25, 57}), 1u);
    EXPECT_EQ(flow::worst_of({50, 30}, {57, 25}), 0u);
    EXPECT_THROW(flow::worst_of({}, {}), ChainError);
    EXPECT_THROW(flow::worst_of({1, 2}, {1}), ChainError);
}

TEST(Chains, ErrorAgainstNgspice) {
    std::cout << "hold (sta - spice) / spice to 10%\n";
    EXPECT_NEAR(flow::chain_error(110.1, 100), 0.101, 1e-12);
    EXPECT_FALSE(flow::within_chain_bound(flow::chain_error(110.1, 100)));
    EXPECT_FALSE(flow::within_chain_bound(flow::chain_error(89.9, 100)));
    EXPECT_TRUE(flow::within_chain_bound(flow::chain_error(109.9, 100)));
    EXPECT_TRUE(flow::within_chain_bound(flow::chain_error(90.1, 100)));
    EXPECT_THROW(flow::chain_error(100, 0), ChainError);
    EXPECT_THROW(flow::chain_error(std::nan(""), 100), ChainError);
}

TEST(Chains, ReadsReport) {
    std::cout << "read the canned report of sta/chain.tcl\n";
    auto paths = flow::read_sta_report(read_text(cases / "report.txt"));
    ASSERT_EQ(paths.size(), 2u);
    const auto& rise = paths.at("rise");
    ASSERT_EQ(rise.stages.size(), 4u);
    EXPECT_EQ(rise.output_edge, "rise");
    EXPECT_NEAR(rise.slew_ps, 18.5, 1e-3);
    const auto& mux = rise.stages[2];
    EXPECT_EQ(mux.instance, "u3");
    EXPECT_EQ(mux.cell, "sky130_fd_sc_hd__mux2i_1");
    EXPECT_EQ(mux.pin, "A0");
    EXPECT_EQ(mux.output, "Y");
    EXPECT_EQ(mux.input_edge, "rise");
    EXPECT_EQ(mux.output_edge, "fall");
    std::cout << "  rise: arrival " << rise.arrival_ps << " ps, mux2i_1 " << mux.delay_ps << " ps at " << mux.slew_ps
              << " ps and " << mux.load_ff << " fF\n";
    double sum = 0;
    for (const auto& stage : rise.stages) sum += stage.delay_ps;
    EXPECT_NEAR(sum, rise.arrival_ps, 1e-3);
    EXPECT_EQ(paths.at("fall").output_edge, "fall");
}

TEST(Chains, GarbledReportFails) {
    std::cout << "refuse a garbled or cut report\n";
    const std::string text = read_text(cases / "report.txt");
    const auto fall_at = text.find("chain input fall");
    ASSERT_NE(fall_at, std::string::npos);
    const auto arrival_at = text.find("data arrival time");
    ASSERT_NE(arrival_at, std::string::npos);

    expect_garbled("cut after the rise path", text.substr(0, fall_at), "cut short");
    expect_garbled("cut in the rise path", text.substr(0, arrival_at - 20), "cut short");
    const auto last_stage_at = text.find("u4/Y");
    ASSERT_LT(last_stage_at, fall_at);
    const auto cut_from = text.rfind('\n', last_stage_at) + 1;
    expect_garbled("rise path without its last rows", text.substr(0, cut_from) + text.substr(fall_at),
                   "the rise path of the OpenSTA report is cut short");
    expect_garbled("no end marker", text.substr(0, text.find("chain end")), "cut short");
    expect_garbled("empty", "", "cut short");
    expect_garbled("a letter in a number", with_line_replaced(text, "u3/A0", "u3/A0 x"), "cannot be read");
    expect_garbled("a stray line", with_line_replaced(text, "Path Type: max\n", "Path Type: max\nsomething else\n"),
                   "something else");
    expect_garbled("a warning", "Warning: chain.v line 3, module sky130_fd_sc_hd__foo not found.\n" + text, "Warning");
    expect_garbled("an error", with_line_replaced(text, "chain end", "Error: cannot open\nchain end"), "Error");
    expect_garbled("no path", with_line_replaced(text, "Startpoint: in (input port)", "No paths found."),
                   "No paths found.");
    expect_garbled("another start", with_line_replaced(text, "Startpoint: in (input port)", "Startpoint: a (input port)"),
                   "Startpoint");
    expect_garbled("time in ps", with_line_replaced(text, " time 1ns", " time 1ps"), "not 1ns and 1pF");
    expect_garbled("fall before rise", with_line_replaced(text, "chain input rise", "chain input fall"), "out of place");

    // An arrival that does not add up is a garbled number
    const auto line_start = text.rfind('\n', arrival_at) + 1;
    std::string arrival_line = text.substr(line_start, arrival_at - line_start);
    auto digit = arrival_line.find_last_of("0123456789");
    ASSERT_NE(digit, std::string::npos);
    std::string changed = arrival_line;
    changed[digit - 4] = changed[digit - 4] == '9' ? '8' : char(changed[digit - 4] + 1);
    expect_garbled("an arrival that does not add up", with_line_replaced(text, arrival_line, changed), "cannot be read");
}

TEST(Chains, PassesWithinBound) {
    std::cout << "time the canned chain and hold it to the canned ngspice runs\n";
    Scratch scratch("chains_pass");
    const auto paths = prepare_build(scratch);
    const auto report = flow::chains_corner(std::cout, paths, test_corner);
    EXPECT_TRUE(report.passed());
    ASSERT_EQ(report.rows.size(), 4u);
    for (const auto& row : report.rows) {
        EXPECT_TRUE(row.passed) << row.chain << " " << row.slew << " " << row.input_edge;
        ASSERT_EQ(row.stages.size(), 4u);
        for (const auto& stage : row.stages) EXPECT_TRUE(stage.table.passed) << stage.stage;
    }
    const auto json = nlohmann::json::parse(read_text(paths.build / "chains" / test_corner / "report.json"));
    EXPECT_TRUE(json["passed"].get<bool>());
    EXPECT_EQ(json["rows"].size(), 4u);
    EXPECT_TRUE(fs::is_regular_file(paths.build / "chains" / test_corner / "chain_small.v"));

    // Copy the report of the ring slew to the canned one when make_report.sh asks for it
    if (const char* fixture = std::getenv("OPCORNER_CHAINS_FIXTURE")) {
        fs::copy_file(paths.build / "chains" / test_corner / "chain_small.ring.log", fixture,
                      fs::copy_options::overwrite_existing);
        std::cout << "  wrote the canned report " << fixture << std::endl;
    }
}

TEST(Chains, TenPercentInBothDirections) {
    std::cout << "time the chain once to learn OpenSTA's arrivals\n";
    Scratch scratch("chains_bound");
    auto paths = prepare_build(scratch);
    const auto first = flow::chains_corner(std::cout, paths, test_corner);
    ASSERT_EQ(first.rows.size(), 4u);

    for (double share : {0.101, -0.101, 0.099, -0.099}) {
        std::cout << "OpenSTA " << (share > 0 ? "above" : "below") << " ngspice by " << std::fabs(100 * share) << "%\n";
        Scratch again("chains_bound");
        paths = prepare_build(again, {}, chains_at(first, share));
        const auto report = flow::chains_corner(std::cout, paths, test_corner);
        ASSERT_EQ(report.rows.size(), 4u);
        const bool within = std::fabs(share) < 0.1;
        EXPECT_EQ(report.passed(), within) << share;
        for (const auto& row : report.rows) {
            EXPECT_NEAR(row.error, share, 1e-9);
            EXPECT_EQ(row.passed, within) << row.slew << " " << row.input_edge;
        }
    }
}

TEST(Chains, SwappedWhenFailsTheStageCheck) {
    std::cout << "swap the when strings of the two mux2i_1 A0 groups\n";
    Scratch scratch("chains_swapped");
    const auto paths = prepare_build(scratch, {true, ""});
    const auto text = read_text(paths.build / "lib" / ("opcorner_sky130_fd_sc_hd__" + test_corner + ".lib"));
    const auto report = flow::chains_corner(std::cout, paths, test_corner);
    EXPECT_FALSE(report.passed());
    ASSERT_EQ(report.rows.size(), 4u);
    for (const auto& row : report.rows) {
        // The chain alone stays within its bound, and only the mux2i_1 stage misses its table
        EXPECT_TRUE(flow::within_chain_bound(row.error)) << row.slew << " " << row.input_edge;
        for (const auto& stage : row.stages) {
            EXPECT_EQ(stage.table.passed, stage.cell != "sky130_fd_sc_hd__mux2i_1") << stage.stage;
            if (stage.cell == "sky130_fd_sc_hd__mux2i_1") {
                std::cout << "  " << row.slew << " " << row.input_edge << ": mux2i_1 A0 " << stage.table.difference_ps
                          << " ps from its table\n";
                EXPECT_GT(std::fabs(stage.table.difference_ps), 1.0);
            }
        }
    }
}

TEST(Chains, LeftOutCellFails) {
    std::cout << "leave a22oi_1 out of the library\n";
    Scratch scratch("chains_left_out");
    const auto paths = prepare_build(scratch, {false, "sky130_fd_sc_hd__a22oi_1"});
    const auto report = flow::chains_corner(std::cout, paths, test_corner);
    EXPECT_FALSE(report.passed());
    EXPECT_TRUE(report.rows.empty());
    ASSERT_FALSE(report.failures.empty());
    EXPECT_NE(report.failures.front().find("sky130_fd_sc_hd__a22oi_1 is left out"), std::string::npos)
        << report.failures.front();
    std::ostringstream out, error;
    EXPECT_FALSE(flow::chains_command(out, error, {test_corner}, paths));
    std::cout << error.str();
}

TEST(Chains, MissingStaFails) {
    std::cout << "run with a PATH that holds no sta\n";
    Scratch scratch("chains_no_sta");
    const auto paths = prepare_build(scratch);
    fs::create_directories(scratch.path / "bin");
    const char* saved = std::getenv("PATH");
    const std::string kept = saved ? saved : "";
    ::setenv("PATH", (scratch.path / "bin").c_str(), 1);
    std::ostringstream out, error;
    bool passed = true;
    try {
        passed = flow::chains_command(out, error, {test_corner}, paths);
    } catch (...) {
        ::setenv("PATH", kept.c_str(), 1);
        throw;
    }
    ::setenv("PATH", kept.c_str(), 1);
    std::cout << "  " << error.str();
    EXPECT_FALSE(passed);
    EXPECT_NE(error.str().find("sta is not on PATH"), std::string::npos);

    std::cout << "and with no chains.json\n";
    fs::remove(paths.build / "run" / test_corner / "chain" / "chains.json");
    EXPECT_THROW(flow::chains_corner(std::cout, paths, test_corner), ChainError);
}

TEST(Chains, MissingFalseWhenScriptFails) {
    std::cout << "time with a project whose sta/ holds chain.tcl but not false_when.tcl\n";
    Scratch scratch("chains_no_false_when");
    auto paths = prepare_build(scratch);
    paths.project = scratch.path / "project";
    fs::create_directories(paths.project / "sta");
    fs::copy_file(source_dir / "sta" / "chain.tcl", paths.project / "sta" / "chain.tcl");
    fs::create_directories(paths.project / "tests" / "cases" / "chains");
    fs::copy_file(cases / "chain_small.toml", paths.project / "tests" / "cases" / "chains" / "chain_small.toml");
    try {
        flow::chains_corner(std::cout, paths, test_corner);
        ADD_FAILURE() << "the chains were timed";
    } catch (const ChainError& error) {
        std::cout << "  " << error.what() << std::endl;
        EXPECT_NE(std::string(error.what()).find("false_when.tcl, which sta/chain.tcl sources, is missing"),
                  std::string::npos);
    }
}

TEST(Chains, InputSlewBesideTheOwnGroupsSlew) {
    std::cout << "time the canned chain and hold each stage's input slew to the own group's slew of the stage before\n";
    Scratch scratch("chains_slews");
    const auto paths = prepare_build(scratch);
    const auto report = flow::chains_corner(std::cout, paths, test_corner);
    ASSERT_EQ(report.rows.size(), 4u);
    const auto cells = model_cells();
    for (const auto& row : report.rows) {
        ASSERT_EQ(row.stages.size(), 4u);
        std::cout << "  " << row.slew << " " << row.input_edge << ":";
        for (std::size_t i = 0; i < row.stages.size(); ++i) {
            const auto& stage = row.stages[i];
            std::cout << " stage " << stage.stage << " OpenSTA " << stage.slew_ps << " ps, own " << stage.own_slew_ps
                      << " ps;";

            // The first stage sees the chain's input transition, every other the table of the stage before
            double expected = row.stages[0].slew_ps;
            if (i > 0) {
                const auto& before = row.stages[i - 1];
                const auto tables = stages::pin_tables(cells.at(before.cell), before.pin, s_ref_ps, before.side);
                const auto& table = before.output_edge == "rise" ? tables.rise_transition : tables.fall_transition;
                expected = table.interpolate(before.slew_ps, before.load_ff);
            }
            EXPECT_NEAR(stage.own_slew_ps, expected, 1e-9 * expected) << row.slew << " " << row.input_edge << " " << i;
            EXPECT_TRUE(stage.slew.passed) << row.slew << " " << row.input_edge << " " << i;
            EXPECT_NEAR(stage.slew.difference_ps, stage.slew_ps - stage.own_slew_ps, 1e-9);
        }
        std::cout << std::endl;
        EXPECT_NEAR(row.stages[0].own_slew_ps, row.slew_ps, 1e-3);
    }
    const auto json = nlohmann::json::parse(read_text(paths.build / "chains" / test_corner / "report.json"));
    for (const auto& row : json["rows"])
        for (const auto& stage : row["stages"])
            for (const char* key : {"own_slew_before_ps", "slew_difference_ps", "slew_passed"})
                EXPECT_TRUE(stage.contains(key)) << key;
}

namespace {

// Slew and delay of every report_checks row of pin in an OpenSTA log, in order
std::vector<std::pair<double, double>> pin_rows(const std::string& log, const std::string& pin) {
    std::vector<std::pair<double, double>> rows;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        if (line.find(pin) == std::string::npos) continue;
        std::istringstream words(line);
        double slew = 0, delay = 0;
        words >> slew >> delay;
        if (words) rows.push_back({slew, delay});
    }
    return rows;
}

// Runs sta on script in tests/cases/<name>. A missing sta fails the test and gives a run of
// status -1
flow::ToolRun run_sta_case(const std::string& name, const std::string& script,
                           const std::map<std::string, std::string>& environment = {}) {
    const auto sta = flow::find_on_path("sta");
    if (sta.empty()) {
        ADD_FAILURE() << "sta is not on PATH";
        return {};
    }
    Scratch scratch("chains_" + name);
    std::cout << "run sta on tests/cases/" << name << "/" << script << std::endl;
    return flow::run_tool({sta.string(), "-no_init", "-exit", script}, source_dir / "tests" / "cases" / name,
                          scratch.path / "sta.log", environment);
}

// Runs tests/cases/sta_when_slew/slew.tcl on a netlist, with or without disable_false_when, and
// reads the slew and delay of stage1/Y and stage2/X and the count of disabled groups
struct WhenSlew {
    double xg_slew = 0, xg_delay = 0, bf_slew = 0, bf_delay = 0;
    int disabled = -1;
};
WhenSlew time_when_slew(const std::string& netlist, bool disable) {
    std::cout << "time " << netlist << (disable ? " after disable_false_when" : "") << std::endl;
    const auto run =
        run_sta_case("sta_when_slew", "slew.tcl", {{"CASE_NETLIST", netlist}, {"CASE_DISABLE", disable ? "1" : "0"}});
    EXPECT_EQ(run.status, 0) << run.log;
    auto row = [&](const std::string& pin) {
        const auto rows = pin_rows(run.log, pin);
        if (!rows.empty()) return rows.front();
        ADD_FAILURE() << "no row for " << pin << " in\n" << run.log;
        return std::pair{0.0, 0.0};
    };
    WhenSlew timed;
    std::tie(timed.xg_slew, timed.xg_delay) = row("stage1/Y");
    std::tie(timed.bf_slew, timed.bf_delay) = row("stage2/X");
    std::istringstream lines(run.log);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("disabled ", 0) == 0) timed.disabled = std::stoi(line.substr(9));
    std::cout << "  xg: delay " << timed.xg_delay << " ns, slew " << timed.xg_slew << " ns; buffer after it: delay "
              << timed.bf_delay << " ns" << std::endl;
    return timed;
}

// The buffer's delay at an input slew in ns: 0.05 ns at 0.01 ns, 0.15 ns at 1 ns
double buffer_delay(double slew_ns) { return 0.05 + 0.1 * (slew_ns - 0.01) / 0.99; }

}  // namespace

// OpenSTA 3.1.0 takes the output slew of a timing group whose when is false, while its arrival
// uses only the group whose when holds. tests/cases/sta_when_slew keeps a made-up case of it
TEST(Chains, OpenStaTakesTheSlewOfADisabledGroup) {
    std::cout << "B low: the fast group's delay with the slow group's slew" << std::endl;
    const auto low = time_when_slew("chain_low.v", false);
    EXPECT_NEAR(low.xg_delay, 0.1, 1e-4);
    EXPECT_NEAR(low.xg_slew, 0.5, 1e-4);
    EXPECT_NEAR(low.bf_delay, buffer_delay(0.5), 1e-4);
}

// when_is_false of sta/false_when.tcl on xg with A free and B tied low: false only where every
// level of A makes it false, and an error on a when that it cannot read
TEST(Chains, WhenIsFalseUnderTheConstants) {
    const auto run = run_sta_case("sta_when_slew", "when.tcl");
    ASSERT_EQ(run.status, 0) << run.log;
    std::map<std::string, std::string> said;
    std::istringstream lines(run.log);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("when {", 0) != 0) continue;
        const auto close = line.find("} ");
        ASSERT_NE(close, std::string::npos) << line;
        said[line.substr(6, close - 6)] = line.substr(close + 2);
    }
    const std::map<std::string, std::string> expected = {
        {"B", "1"},     {"!B", "0"},      {"A*B", "1"},      {"A+B", "0"},       {"A*!B", "0"}, {"!A*!B", "0"},
        {"(A+!A)*B", "1"}, {"A^B", "0"},  {"!(A^B)*B", "1"}, {"0", "1"},         {"1", "0"},    {"A&B", "1"},
        {"A|B", "0"}};
    for (const auto& [cond, value] : expected) {
        std::cout << "  when " << cond << ": " << said[cond] << " (expected " << value << ")\n";
        EXPECT_EQ(said[cond], value) << cond;
    }
    for (const auto& [cond, message] : std::map<std::string, std::string>{
             {"A%B", "holds %, which is not read"}, {"C", "names C, which is no pin of it"}, {"", "is empty"}}) {
        std::cout << "  when {" << cond << "}: " << said[cond] << "\n";
        EXPECT_EQ(said[cond].rfind("error: ", 0), 0u) << cond;
        EXPECT_NE(said[cond].find(message), std::string::npos) << cond;
    }
}

// OpenSTA 3.1.0 gives the output of a non_unate group the larger slew of its two input edges,
// while the arc delay uses the path's own edge. tests/cases/sta_non_unate_slew keeps a made-up case
TEST(Chains, OpenStaTimesANonUnateGroupFromBothEdges) {
    const auto run = run_sta_case("sta_non_unate_slew", "slew.tcl");
    ASSERT_EQ(run.status, 0) << run.log;

    // Rows of stage2/A and stage2/Y, in the order of the rising then the falling path
    const auto a_rows = pin_rows(run.log, "stage2/A");
    const auto y_rows = pin_rows(run.log, "stage2/Y");
    ASSERT_EQ(a_rows.size(), 2u) << run.log;
    ASSERT_EQ(y_rows.size(), 2u) << run.log;

    // The group's tables are linear in the input slew: delay 0.1 + 0.1 (s - 0.01) / 0.99 and
    // transition s, so a rising A at 0.02 ns gives 0.101 ns and its own slew would be 0.02 ns
    std::cout << "  rising input: nx A slew " << a_rows[0].first << " ns, Y delay " << y_rows[0].second << " ns, Y slew "
              << y_rows[0].first << " ns (its own edge gives 0.02, the falling edge 0.2)" << std::endl;
    EXPECT_NEAR(a_rows[0].first, 0.02, 1e-4);
    EXPECT_NEAR(y_rows[0].second, 0.1 + 0.1 * 0.01 / 0.99, 1e-4);
    EXPECT_NEAR(y_rows[0].first, 0.2, 1e-4);
    std::cout << "  falling input: nx A slew " << a_rows[1].first << " ns, Y slew " << y_rows[1].first << " ns" << std::endl;
    EXPECT_NEAR(a_rows[1].first, 0.2, 1e-4);
    EXPECT_NEAR(y_rows[1].first, 0.2, 1e-4);
}

// disable_false_when of sta/false_when.tcl makes OpenSTA take the slew of the group whose when
// holds, with the fast group enabled and with the slow one, and stops when no design is linked
TEST(Chains, DisablingFalseGroupsGivesTheOwnGroupsSlew) {
    std::cout << "B low: the fast group's delay and slew" << std::endl;
    const auto low = time_when_slew("chain_low.v", true);
    EXPECT_EQ(low.disabled, 1);
    EXPECT_NEAR(low.xg_delay, 0.1, 1e-4);
    EXPECT_NEAR(low.xg_slew, 0.02, 1e-4);
    EXPECT_NEAR(low.bf_delay, buffer_delay(0.02), 1e-4);

    std::cout << "B high: the slow group's delay and slew, with and without it" << std::endl;
    for (bool disable : {true, false}) {
        const auto high = time_when_slew("chain_high.v", disable);
        EXPECT_EQ(high.disabled, disable ? 1 : -1);
        EXPECT_NEAR(high.xg_delay, 0.3, 1e-4);
        EXPECT_NEAR(high.xg_slew, 0.5, 1e-4);
        EXPECT_NEAR(high.bf_delay, buffer_delay(0.5), 1e-4);
    }

    std::cout << "no design linked" << std::endl;
    const auto run = run_sta_case("sta_when_slew", "unlinked.tcl");
    std::cout << "  exit status " << run.status << std::endl;
    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_EQ(run.log.find("disabled "), std::string::npos) << run.log;
}
