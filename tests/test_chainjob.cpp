// Chain job tests
#include "bench/chain.h"
#include "bench/config.h"
#include "flow/characterise.h"
#include "kit/kit.h"
#include "scratch.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <iostream>
#include <sstream>

using namespace opcorner;
using measure::Edge;

namespace {

const std::string kInverter = "sky130_fd_sc_hd__inv_2";
const std::string kNand = "sky130_fd_sc_hd__nand3_1";
const std::string kXnor = "sky130_fd_sc_hd__xnor2_1";
const std::string kCorner = "tt_025C_1v80";

void step(const std::string& text) { std::cout << "[chainjob] " << text << std::endl; }

fs::path case_file(const std::string& name) {
    return fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "chainjob" / name;
}

fs::path repository_config() { return fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml"; }

// Facts of a cell as the pins job writes them; rows hold the output per input assignment, LSB first
bench::PinFacts facts(const std::string& cell, const std::vector<std::string>& inputs, const std::vector<int>& rows,
                      double cin_cell_ff) {
    bench::PinFacts out;
    out.cell = cell;
    out.inputs = inputs;
    out.output = "Y";
    out.table = {inputs, rows};
    out.cin_cell_ff = cin_cell_ff;
    return out;
}

// Cell view with the kit's port order
kit::CellView view(const std::string& cell, const std::vector<std::string>& inputs) {
    kit::CellView out;
    out.name = cell;
    out.subckt_ports = inputs;
    for (const char* port : {"VGND", "VNB", "VPB", "VPWR", "Y"}) out.subckt_ports.push_back(port);
    return out;
}

struct Library {
    std::map<std::string, bench::PinFacts> facts;
    std::map<std::string, kit::CellView> views;
};

Library library() {
    Library out;
    out.facts[kInverter] = facts(kInverter, {"A"}, {1, 0}, 3.5);
    out.facts[kNand] = facts(kNand, {"A", "B", "C"}, {1, 1, 1, 1, 1, 1, 1, 0}, 1.75);
    out.facts[kXnor] = facts(kXnor, {"A", "B"}, {1, 0, 0, 1}, 3.3);
    out.views[kInverter] = view(kInverter, {"A"});
    out.views[kNand] = view(kNand, {"A", "B", "C"});
    out.views[kXnor] = view(kXnor, {"A", "B"});
    return out;
}

bench::ChainDeck deck_of(const std::string& name, double copy_load = 4) {
    auto path = flow::read_path(case_file(name));
    path.file = "tests/cases/chainjob/" + name;
    auto parts = library();
    return bench::chain_benches({path}, parts.facts, parts.views, copy_load);
}

bool has_line(const std::string& text, const std::string& line) {
    std::istringstream lines(text);
    for (std::string current; std::getline(lines, current);)
        if (current == line) return true;
    return false;
}

// The message must hold every piece
void expect_error(const std::function<void()>& action, const std::vector<std::string>& pieces) {
    try {
        action();
        ADD_FAILURE() << "no error";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        step("  " + message);
        for (const auto& piece : pieces)
            EXPECT_NE(message.find(piece), std::string::npos) << message << " lacks " << piece;
    }
}

// Project folder with a copy of the repository's configuration whose [chains] section is replaced
fs::path project_config(const Scratch& scratch, const std::string& chains) {
    auto text = read_text(repository_config());
    auto start = text.find("[chains]\n");
    auto end = text.find("\n[", start + 1);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("the configuration has no [chains] section");
    for (const char* name : {"two_stage.toml", "xnor_senses.toml", "own_slew.toml", "lecture.toml"})
        if (!fs::exists(scratch.path / "paths" / name))
            scratch.write(std::string("paths/") + name, read_text(case_file(name)));
    return scratch.write("config/opcorner.toml", text.substr(0, start) + chains + text.substr(end + 1));
}

}  // namespace

TEST(ChainJob, DeckOfATwoStageChain) {
    step("two_stage.toml: inv_2 into nand3_1 B, loads on both outputs");
    auto deck = deck_of("two_stage.toml");
    std::cout << deck.benches;
    ASSERT_EQ(deck.chains.size(), 1u);
    const auto& chain = deck.chains.front();
    EXPECT_EQ(chain.name, "two_stage");
    EXPECT_EQ(chain.file, "tests/cases/chainjob/two_stage.toml");
    EXPECT_EQ(deck.cells, (std::vector<std::string>{kInverter, kNand}));

    step("one source on the first stage's input");
    EXPECT_TRUE(has_line(deck.benches, "vtwo_stage two_stage_0 vgnd pulse(0 0 0 1p 1p 1n 2n)"));

    step("stages on the path, nand3_1 A and C tied to vpwr");
    EXPECT_TRUE(has_line(deck.benches, "xtwo_stage_1 two_stage_0 vgnd vgnd vpwr vpwr two_stage_1 " + kInverter));
    EXPECT_TRUE(has_line(deck.benches,
                         "xtwo_stage_2 vpwr two_stage_1 vpwr vgnd vgnd vpwr vpwr two_stage_2 " + kNand));

    step("two off-path copies and one end copy, each loaded by 4 x 3.5 fF");
    for (const char* copy : {"two_stage_1_c1", "two_stage_1_c2"}) {
        EXPECT_TRUE(has_line(deck.benches, "x" + std::string(copy) + " two_stage_1 vgnd vgnd vpwr vpwr " + copy + " " +
                                               kInverter));
        EXPECT_TRUE(has_line(deck.benches, "c" + std::string(copy) + " " + copy + " vgnd 14f"));
    }
    EXPECT_TRUE(has_line(deck.benches, "xtwo_stage_2_c1 two_stage_2 vgnd vgnd vpwr vpwr two_stage_2_c1 " + kInverter));
    EXPECT_TRUE(has_line(deck.benches, "ctwo_stage_2_c1 two_stage_2_c1 vgnd 14f"));

    step("the off-path load in fF as one capacitor");
    EXPECT_TRUE(has_line(deck.benches, "ctwo_stage_1_lumped two_stage_1 vgnd 1.5f"));

    step("nothing else: five instances, four capacitors, one source");
    std::istringstream lines(deck.benches);
    int instances = 0, capacitors = 0, sources = 0;
    for (std::string line; std::getline(lines, line);) {
        if (line.empty() || line[0] == '*') continue;
        instances += line[0] == 'x';
        capacitors += line[0] == 'c';
        sources += line[0] == 'v';
    }
    EXPECT_EQ(instances, 5);
    EXPECT_EQ(capacitors, 4);
    EXPECT_EQ(sources, 1);
    EXPECT_EQ(deck.saved, " v(two_stage_0) v(two_stage_1) v(two_stage_2)");

    step("stage sides and edges");
    ASSERT_EQ(chain.stages.size(), 2u);
    EXPECT_EQ(chain.stages[1].side, (std::map<std::string, int>{{"A", 1}, {"C", 1}}));
    EXPECT_EQ(chain.stages[1].output_node, "two_stage_2");

    step("the copy load scales with fanout.copy_load");
    EXPECT_TRUE(has_line(deck_of("two_stage.toml", 2).benches, "ctwo_stage_2_c1 two_stage_2_c1 vgnd 7f"));

    step("the template takes the benches, title line first");
    auto text = spice::render_file(fs::path(OPCORNER_SOURCE_DIR) / "decks" / "chain.sp",
                                   {{"models", "* models"}, {"temperature", "25"}, {"options", "reltol=1e-5"},
                                    {"vdd", "1.8"}, {"corner", kCorner}, {"subcircuits", "* subcircuits"},
                                    {"chains", deck.benches}, {"saved", deck.saved.substr(1)}});
    EXPECT_EQ(text.rfind("* opcorner chain bench at " + kCorner + "\n", 0), 0u);
    EXPECT_NE(text.find(".save v(two_stage_0) v(two_stage_1) v(two_stage_2)\n"), std::string::npos);
}

TEST(ChainJob, CopyOfAPinOfOneState) {
    step("nand3_1 A as an end copy: B and C tied high by the pin's one state");
    auto deck = deck_of("nand_copy.toml");
    std::cout << deck.benches;
    EXPECT_TRUE(
        has_line(deck.benches, "xnand_copy_1_c1 nand_copy_1 vpwr vpwr vgnd vgnd vpwr vpwr nand_copy_1_c1 " + kNand));
    EXPECT_TRUE(has_line(deck.benches, "cnand_copy_1_c1 nand_copy_1_c1 vgnd 7f"));
}

TEST(ChainJob, XnorEdgesInBothSenses) {
    auto deck = deck_of("xnor_senses.toml");
    const auto& chain = deck.chains.front();
    step("B tied low on the first stage, high on the second");
    EXPECT_TRUE(has_line(deck.benches, "xxnor_senses_1 xnor_senses_0 vgnd vgnd vgnd vpwr vpwr xnor_senses_1 " + kXnor));
    EXPECT_TRUE(has_line(deck.benches, "xxnor_senses_2 xnor_senses_1 vpwr vgnd vgnd vpwr vpwr xnor_senses_2 " + kXnor));

    step("rising input: the first stage inverts, the second follows");
    auto rise = bench::stage_edges(chain, Edge::rise);
    ASSERT_EQ(rise.size(), 2u);
    EXPECT_EQ(rise[0], std::make_pair(Edge::rise, Edge::fall));
    EXPECT_EQ(rise[1], std::make_pair(Edge::fall, Edge::fall));

    step("falling input");
    auto fall = bench::stage_edges(chain, Edge::fall);
    EXPECT_EQ(fall[0], std::make_pair(Edge::fall, Edge::rise));
    EXPECT_EQ(fall[1], std::make_pair(Edge::rise, Edge::rise));

    step("an opened nand3_1 ring alternates");
    auto parts = library();
    flow::PathFile ring;
    ring.file = "ring.toml";
    ring.cells = true;
    ring.end_copies = {{kNand, "A", 1, 3}};
    for (int i = 0; i < 3; ++i) {
        flow::PathStage stage;
        stage.line = 5 + 4 * i;
        stage.cell = kNand;
        stage.pin = "A";
        ring.stages.push_back(stage);
    }
    auto opened = bench::chain_benches({ring}, parts.facts, parts.views, 4);
    auto edges = bench::stage_edges(opened.chains.front(), Edge::rise);
    EXPECT_EQ(edges.back(), std::make_pair(Edge::rise, Edge::fall));
    EXPECT_EQ(edges[1], std::make_pair(Edge::fall, Edge::rise));
}

TEST(ChainJob, RefusedStagesAndCopies) {
    step("xnor2_1 A without levels");
    expect_error([] { deck_of("xnor_no_levels.toml"); },
                 {"xnor_no_levels.toml:5: stage 1 (xnor2_1 A) needs levels", "[B=0], [B=1]"});

    step("nand3_1 A with levels that hold the output");
    expect_error([] { deck_of("nand_held.toml"); },
                 {"nand_held.toml:5: stage 1 (nand3_1 A)", "levels [B=1 C=0] are not a side state", "[B=1 C=1]"});

    step("an end copy whose pin has two side states");
    expect_error([] { deck_of("xnor_copy.toml"); },
                 {"xnor_copy.toml:3: stage 1 (inv_2 A) end_copies " + kXnor + " A", "2 side states",
                  "gives no levels"});

    step("a pin that the cell lacks");
    expect_error([] { deck_of("no_pin.toml"); }, {"no_pin.toml:5: stage 1 (inv_2 B)", "has no input B"});

    step("a cell without pins facts");
    auto path = flow::read_path(case_file("two_stage.toml"));
    auto parts = library();
    parts.facts.erase(kNand);
    expect_error([&] { bench::chain_benches({path}, parts.facts, parts.views, 4); },
                 {"stage 2 (nand3_1 B)", "no pins facts of " + kNand});

    step("two chains of one name");
    parts = library();
    expect_error([&] { bench::chain_benches({path, path}, parts.facts, parts.views, 4); }, {"both name"});
}

TEST(ChainJob, ConfigSectionFailures) {
    Scratch scratch("chainjob_config");
    const std::string good = "files = [\"paths/two_stage.toml\", \"paths/xnor_senses.toml\"]\nsettle_s_ref = 60\n";

    step("two chain files");
    auto config = bench::read_config(project_config(scratch, "[chains]\n" + good));
    EXPECT_EQ(config.chains.files, (std::vector<std::string>{"paths/two_stage.toml", "paths/xnor_senses.toml"}));
    EXPECT_DOUBLE_EQ(config.chains.settle_s_ref, 60);
    auto chains = bench::read_chains(config);
    ASSERT_EQ(chains.size(), 2u);
    EXPECT_EQ(chains[0].file, "paths/two_stage.toml");
    EXPECT_EQ(bench::chain_cells(chains), (std::vector<std::string>{kInverter, kNand, kXnor}));

    struct Case {
        const char* what;
        std::string section, says;
    };
    for (const Case& c :
         {Case{"a missing file", "files = [\"paths/two_stage.toml\", \"paths/absent.toml\"]\nsettle_s_ref = 60\n",
               "paths/absent.toml, which is not a file"},
          Case{"an empty list", "files = []\nsettle_s_ref = 60\n", "names no path file"},
          Case{"a repeated file", "files = [\"paths/two_stage.toml\", \"paths/two_stage.toml\"]\nsettle_s_ref = 60\n",
               "twice"},
          Case{"a file repeated by another spelling",
               "files = [\"paths/two_stage.toml\", \"paths/../paths/two_stage.toml\"]\nsettle_s_ref = 60\n", "twice"},
          Case{"files as text", "files = \"paths/two_stage.toml\"\nsettle_s_ref = 60\n", "chains.files"},
          Case{"a file as a number", "files = [\"paths/two_stage.toml\", 4]\nsettle_s_ref = 60\n", "chains.files"},
          Case{"no files", "settle_s_ref = 60\n", "chains.files"},
          Case{"no settle time", "files = [\"paths/two_stage.toml\"]\n", "chains.settle_s_ref"},
          Case{"a settle time of zero", "files = [\"paths/two_stage.toml\"]\nsettle_s_ref = 0\n",
               "chains.settle_s_ref"}}) {
        step(c.what);
        expect_error([&] { bench::read_config(project_config(scratch, "[chains]\n" + c.section)); }, {c.says});
        EXPECT_THROW(bench::read_config(project_config(scratch, "[chains]\n" + c.section)), bench::ConfigError);
    }

    step("no [chains] section");
    EXPECT_THROW(bench::read_config(project_config(scratch, "")), bench::ConfigError);

    step("a chain file with an input slew of its own, and one of lecture gates");
    for (const char* name : {"own_slew.toml", "lecture.toml"}) {
        auto odd = bench::read_config(
            project_config(scratch, "[chains]\nfiles = [\"paths/" + std::string(name) + "\"]\nsettle_s_ref = 60\n"));
        expect_error([&] { bench::read_chains(odd); }, {std::string("paths/") + name});
    }
}

TEST(ChainJob, RepositoryChains) {
    auto config = bench::read_config(repository_config());
    auto chains = bench::read_chains(config);
    ASSERT_EQ(chains.size(), 6u);
    const std::map<std::string, std::string> rings{{"paths/chain_inv2_ring.toml", kInverter},
                                                   {"paths/chain_nand3_ring.toml", kNand},
                                                   {"paths/chain_inv2_fo4.toml", kInverter},
                                                   {"paths/chain_mixed.toml", kInverter},
                                                   {"paths/chain_mixed_other.toml", kInverter},
                                                   {"paths/chain_least_slew_states.toml", kInverter}};
    for (const auto& chain : chains) {
        auto ring = bench::chain_ring_cell(chain, config);
        step(chain.file + " runs at the ring slew of " + ring);
        EXPECT_EQ(ring, rings.at(chain.file));
    }

    step("every configured cell is in a chain");
    auto cells = bench::chain_cells(chains);
    std::sort(cells.begin(), cells.end());
    auto configured = config.cells;
    std::sort(configured.begin(), configured.end());
    EXPECT_EQ(cells, configured);

    step("the mixed chains differ only in the a22oi_1 and mux2i_1 levels");
    const auto& mixed = chains[3];
    const auto& other = chains[4];
    ASSERT_EQ(mixed.stages.size(), 8u);
    ASSERT_EQ(other.stages.size(), 8u);
    for (std::size_t i = 0; i < mixed.stages.size(); ++i) {
        EXPECT_EQ(mixed.stages[i].cell, other.stages[i].cell);
        EXPECT_EQ(mixed.stages[i].pin, other.stages[i].pin);
        const auto& cell = mixed.stages[i].cell;
        bool side_cell = cell == "sky130_fd_sc_hd__a22oi_1" || cell == "sky130_fd_sc_hd__mux2i_1";
        EXPECT_EQ(mixed.stages[i].levels != other.stages[i].levels, side_cell) << "stage " << i + 1;
    }
}

TEST(ChainJob, JobLabelAndRingSlew) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
    Scratch scratch("chainjob_ring");
    auto config = bench::read_config(repository_config());
    auto kit = kit::open_kit(root, config.variant, config.library);

    step("the chain job of a corner has no cell in its label or folder");
    auto spec = flow::worker_job(config, kit, kCorner, "chain", "", "", scratch.path, {}, 40);
    EXPECT_EQ(spec.label, kCorner + "/chain");
    EXPECT_EQ(spec.log.lexically_normal(), (scratch.path / "run" / kCorner / "chain" / "job.log").lexically_normal());

    step("the ring slew comes from the fanout job of the ring pin");
    bench::Worker worker(config, kit, kCorner, scratch.path);
    expect_error([&] { bench::read_ring_slew(worker, kInverter); }, {"run the fanout job of " + kInverter});
    const auto ring = "run/" + kCorner + "/" + kInverter + "/fanout/A/cell.json";
    scratch.write(ring, "{\"ring\": {\"slew_ps\": 19.76}}\n");
    EXPECT_DOUBLE_EQ(bench::read_ring_slew(worker, kInverter), 19.76);
    scratch.write(ring, "{\"ring\": {}}\n");
    expect_error([&] { bench::read_ring_slew(worker, kInverter); }, {"holds no ring slew"});
}
