// Chain job
#include "bench/chain.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>

#include "bench/state.h"
#include "bench/sweep.h"
#include "spice/deck.h"

namespace opcorner::bench {

using measure::Edge;
namespace fs = std::filesystem;

namespace {

std::string bracketed(const std::vector<std::string>& items) {
    std::string out;
    for (const auto& item : items) out += (out.empty() ? "[" : ", [") + item + "]";
    return out;
}

std::string at_line(const flow::PathFile& chain, int line) { return chain.file + ":" + std::to_string(line) + ": "; }

// Chain name from the file's stem, which also prefixes every node and element of the chain
std::string chain_name(const flow::PathFile& chain) {
    auto name = fs::path(chain.file).stem().string();
    bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](unsigned char c) {
        return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_';
    });
    if (!plain)
        throw std::runtime_error(chain.file + ": a chain file's stem names its nodes, so it must hold only a-z, 0-9 "
                                              "and _, not '" + name + "'");
    return name;
}

// Side state that a stage's levels select, or the pin's one state
std::map<std::string, int> stage_side(const std::string& place, const flow::PathStage& stage, const PinFacts& pins) {
    auto states = kit::side_states(pins.table, stage.pin);
    std::vector<std::string> labels;
    for (const auto& state : states) labels.push_back(kit::side_state_label(state));
    if (states.empty()) throw std::runtime_error(place + ": the output does not depend on " + stage.pin);
    if (!stage.levels) {
        if (states.size() == 1) return states.front();
        throw std::runtime_error(place + " needs levels, because the pin has " + std::to_string(states.size()) +
                                 " side states: " + bracketed(labels));
    }
    auto label = kit::side_state_label(*stage.levels);
    for (std::size_t i = 0; i < states.size(); ++i)
        if (labels[i] == label) return states[i];
    throw std::runtime_error(place + ": levels [" + label + "] are not a side state of the pin, whose states are " +
                             bracketed(labels));
}

}  // namespace

std::vector<flow::PathFile> read_chains(const Config& config) {
    const auto project = fs::absolute(config.file).parent_path().parent_path();
    std::vector<flow::PathFile> out;
    for (const auto& file : config.chains.files) {
        auto chain = flow::read_path(project / file);
        chain.file = file;
        if (!chain.cells) throw std::runtime_error(file + ": a chain is built of kit cells, not lecture gates");

        // Refuse a slew of the file's own, because the job sets every chain's input slew
        if (chain.input_slew_ps)
            throw std::runtime_error(file + ": a chain file gives no input_slew_ps, because the chain job drives it "
                                            "at its ring slew and at the top fanout slew");
        out.push_back(chain);
    }
    return out;
}

std::vector<std::string> chain_cells(const std::vector<flow::PathFile>& chains) {
    std::vector<std::string> cells;
    auto use = [&](const std::string& cell) {
        if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    };
    for (const auto& chain : chains) {
        for (const auto& stage : chain.stages) {
            use(stage.cell);
            for (const auto& copy : stage.copies) use(copy.cell);
        }
        for (const auto& copy : chain.end_copies) use(copy.cell);
    }
    return cells;
}

ChainDeck chain_benches(const std::vector<flow::PathFile>& chains, const std::map<std::string, PinFacts>& facts,
                        const std::map<std::string, kit::CellView>& views, double copy_load) {
    ChainDeck deck;
    std::set<std::string> names;
    auto claim = [&](const std::string& name) {
        if (!names.insert(name).second) throw std::runtime_error("two chains of the deck both name " + name);
        return name;
    };
    auto cell_facts = [&](const std::string& place, const std::string& cell) -> const PinFacts& {
        auto found = facts.find(cell);
        if (found == facts.end()) throw std::runtime_error(place + ": no pins facts of " + cell);
        if (!views.count(cell)) throw std::runtime_error(place + ": no cell view of " + cell);
        if (std::find(deck.cells.begin(), deck.cells.end(), cell) == deck.cells.end()) deck.cells.push_back(cell);
        return found->second;
    };

    for (const auto& chain : chains) {
        if (chain.stages.empty()) throw std::runtime_error(chain.file + ": the chain has no stage");
        ChainBench bench;
        bench.name = chain_name(chain);
        bench.file = chain.file;
        bench.source = claim("v" + bench.name);
        auto node = [&](std::size_t index) { return bench.name + "_" + std::to_string(index); };
        std::string text = "* " + bench.name + " from " + chain.file + "\n";
        text += bench.source + " " + claim(node(0)) + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        deck.saved += " v(" + node(0) + ")";

        for (std::size_t i = 0; i < chain.stages.size(); ++i) {
            const auto& stage = chain.stages[i];
            const auto place = at_line(chain, stage.line) + "stage " + std::to_string(i + 1) + " (" + stage.name() + ")";
            const auto& pins = cell_facts(place, stage.cell);
            if (std::find(pins.inputs.begin(), pins.inputs.end(), stage.pin) == pins.inputs.end())
                throw std::runtime_error(place + ": " + stage.cell + " has no input " + stage.pin);

            // Tie the side inputs to the rails by the stage's state
            ChainStage out;
            out.cell = stage.cell;
            out.pin = stage.pin;
            out.output = pins.output;
            out.side = stage_side(place, stage, pins);
            out.out_after_rise = output_after_rise(pins, stage.pin, out.side);
            out.input_node = node(i);
            out.output_node = claim(node(i + 1));
            std::map<std::string, std::string> nodes;
            for (const auto& [other, level] : out.side) nodes[other] = level ? "vpwr" : "vgnd";
            nodes[stage.pin] = out.input_node;
            nodes[pins.output] = out.output_node;
            const auto stage_tag = bench.name + "_" + std::to_string(i + 1);
            text += instance(claim("x" + stage_tag), views.at(stage.cell), nodes) + "\n";

            // Hang the off-path load, and on the last stage the end load, on the output
            double lumped_ff = stage.off_path_load;
            std::vector<std::pair<std::string, const flow::CopyLoad*>> copies;
            for (const auto& copy : stage.copies) copies.push_back({"off_path_copies", &copy});
            if (i + 1 == chain.stages.size()) {
                lumped_ff += chain.end_load;
                for (const auto& copy : chain.end_copies) copies.push_back({"end_copies", &copy});
            }
            if (lumped_ff > 0)
                text += claim("c" + stage_tag + "_lumped") + " " + out.output_node + " vgnd " + farad(lumped_ff) + "\n";

            // Load each copy's output as the fanout benches do. A path file gives no levels for
            // a copy's other inputs, so its pin must have one side state, which ties them
            int count = 0;
            for (const auto& [list, copy] : copies) {
                const auto copy_place = at_line(chain, copy->line) + "stage " + std::to_string(i + 1) + " (" +
                                        stage.name() + ") " + list + " " + copy->cell + " " + copy->pin;
                const auto& copy_pins = cell_facts(copy_place, copy->cell);
                if (std::find(copy_pins.inputs.begin(), copy_pins.inputs.end(), copy->pin) == copy_pins.inputs.end())
                    throw std::runtime_error(copy_place + ": " + copy->cell + " has no input " + copy->pin);
                auto copy_states = kit::side_states(copy_pins.table, copy->pin);
                if (copy_states.size() != 1) {
                    std::vector<std::string> labels;
                    for (const auto& state : copy_states) labels.push_back(kit::side_state_label(state));
                    throw std::runtime_error(copy_place + ": the pin has " + std::to_string(copy_states.size()) +
                                             " side states " + bracketed(labels) +
                                             " and a copy gives no levels; use a pin of one side state");
                }
                std::map<std::string, std::string> copy_nodes;
                for (const auto& [other, level] : copy_states.front()) copy_nodes[other] = level ? "vpwr" : "vgnd";
                for (int k = 0; k < copy->count; ++k) {
                    const auto copy_tag = stage_tag + "_c" + std::to_string(++count);
                    const auto copy_node = claim(copy_tag);
                    copy_nodes[copy->pin] = out.output_node;
                    copy_nodes[copy_pins.output] = copy_node;
                    text += instance(claim("x" + copy_tag), views.at(copy->cell), copy_nodes) + "\n";
                    text += claim("c" + copy_tag) + " " + copy_node + " vgnd " +
                            farad(copy_load * copy_pins.cin_cell_ff) + "\n";
                }
            }
            deck.saved += " v(" + out.output_node + ")";
            bench.stages.push_back(out);
        }
        deck.benches += text + "\n";
        deck.chains.push_back(bench);
    }
    return deck;
}

std::vector<std::pair<Edge, Edge>> stage_edges(const ChainBench& chain, Edge input) {
    std::vector<std::pair<Edge, Edge>> out;
    Edge edge = input;
    for (const auto& stage : chain.stages) {
        Edge next = edge == Edge::rise ? stage.out_after_rise : measure::opposite(stage.out_after_rise);
        out.push_back({edge, next});
        edge = next;
    }
    return out;
}

std::string chain_ring_cell(const flow::PathFile& chain, const Config& config) {
    const auto& rings = config.fanout.ring_cells;
    auto is_ring = [&](const std::string& cell) { return std::find(rings.begin(), rings.end(), cell) != rings.end(); };
    const auto& first = chain.stages.front().cell;
    bool opened_ring = is_ring(first) && std::all_of(chain.stages.begin(), chain.stages.end(), [&](const auto& stage) {
                           return stage.cell == first && stage.pin == config.fanout.ring_pin;
                       });
    if (opened_ring) return first;
    if (!is_ring(config.reference_driver))
        throw ConfigError("fanout.ring_cells must hold the reference driver " + config.reference_driver +
                          ", whose ring slew drives " + chain.file);
    return config.reference_driver;
}

double read_ring_slew(const Worker& worker, const std::string& cell) {
    const auto path = worker.run_folder(cell, "fanout") / worker.config().fanout.ring_pin / "cell.json";
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path.string() + " is missing; run the fanout job of " + cell + " first");
    try {
        auto json = nlohmann::json::parse(file);
        double slew = json.at("ring").at("slew_ps").get<double>();
        if (!std::isfinite(slew) || !(slew > 0)) throw std::runtime_error("not a positive slew");
        return slew;
    } catch (const std::exception& error) {
        throw std::runtime_error(path.string() + " holds no ring slew: " + error.what());
    }
}

void run_chain(Worker& worker, double s_ref_ps) {
    const auto& config = worker.config();
    const auto chains = read_chains(config);

    // Build the deck from the chains and the pins jobs of their cells
    std::map<std::string, PinFacts> facts;
    std::map<std::string, kit::CellView> views;
    for (const auto& cell : chain_cells(chains)) {
        facts[cell] = read_pin_facts(worker.run_folder(cell, "pins") / "cell.json");
        views[cell] = worker.cell(cell);
    }
    auto parts = chain_benches(chains, facts, views, config.fanout.copy_load);
    auto values = worker.deck_values(parts.cells);
    values["chains"] = parts.benches;
    values["saved"] = parts.saved.substr(1);
    const auto deck = spice::render_file(worker.project() / "decks" / "chain.sp", values);

    // Drive each chain at its ring's fixed-point slew, and every chain at the top fanout slew,
    // the largest input slew at which the path calculator times a stage
    struct Run {
        std::string label;
        std::vector<double> slews_ps;
    };
    Run ring{"ring", {}};
    std::map<std::string, double> ring_slews;
    for (const auto& chain : chains) {
        auto cell = chain_ring_cell(chain, config);
        if (!ring_slews.count(cell)) ring_slews[cell] = read_ring_slew(worker, cell);
        ring.slews_ps.push_back(ring_slews[cell]);
    }
    const double top = config.fanout.slew_factors.back();
    const std::vector<Run> runs{ring, {short_number(top) + " s_ref", std::vector<double>(chains.size(), top * s_ref_ps)}};
    const double settle_ps = config.chains.settle_s_ref * s_ref_ps;

    nlohmann::json results = nlohmann::json::object();
    for (const auto& bench : parts.chains) results[bench.name] = {{"file", bench.file}, {"runs", nlohmann::json::array()}};
    for (const auto& run : runs) {
        // Probe every stage and the whole chain for both input edges
        std::vector<Pulse> pulses;
        std::vector<std::string> alters;
        std::vector<Probe> probes;
        std::size_t longest = 0;
        for (std::size_t k = 0; k < parts.chains.size(); ++k) {
            const auto& bench = parts.chains[k];
            pulses.push_back(worker.pulse(run.slews_ps[k], settle_ps));
            const auto& pulse = pulses.back();
            if (pulse.stop > pulses[longest].stop) longest = k;
            alters.push_back(worker.pulse_alter(bench.source, pulse));
            for (Edge input : {Edge::rise, Edge::fall}) {
                const double start = input == Edge::rise ? pulse.rise_start : pulse.fall_start;
                const auto tag = bench.name + "_" + measure::edge_name(input);
                const auto edges = stage_edges(bench, input);
                for (std::size_t i = 0; i < bench.stages.size(); ++i) {
                    const auto& stage = bench.stages[i];
                    const auto name = tag + "_" + std::to_string(i + 1);
                    probes.push_back({name + "_delay", "delay", stage.input_node, stage.output_node, edges[i].first,
                                      edges[i].second, start, 0});
                    probes.push_back({name + "_slew", "slew", stage.input_node, stage.output_node, edges[i].first,
                                      edges[i].second, start, 0});
                }
                probes.push_back({tag + "_delay", "delay", bench.stages.front().input_node,
                                  bench.stages.back().output_node, input, edges.back().second, start, 0});
            }
        }
        auto figures = worker.point(deck, alters, pulses[longest], probes);

        // Keep every run of every chain
        for (std::size_t k = 0; k < parts.chains.size(); ++k) {
            const auto& bench = parts.chains[k];
            for (Edge input : {Edge::rise, Edge::fall}) {
                const auto tag = bench.name + "_" + measure::edge_name(input);
                const auto edges = stage_edges(bench, input);
                nlohmann::json stages = nlohmann::json::array();
                for (std::size_t i = 0; i < bench.stages.size(); ++i) {
                    const auto name = tag + "_" + std::to_string(i + 1);
                    stages.push_back({{"stage", i + 1},
                                      {"cell", bench.stages[i].cell},
                                      {"pin", bench.stages[i].pin},
                                      {"input_edge", measure::edge_name(edges[i].first)},
                                      {"output_edge", measure::edge_name(edges[i].second)},
                                      {"delay_ps", figures.at(name + "_delay")},
                                      {"slew_ps", figures.at(name + "_slew")}});
                }
                double delay = figures.at(tag + "_delay");
                double end_slew = stages.back().at("slew_ps").get<double>();
                results[bench.name]["runs"].push_back({{"slew", run.label},
                                                       {"slew_ps", run.slews_ps[k]},
                                                       {"input_edge", measure::edge_name(input)},
                                                       {"delay_ps", delay},
                                                       {"end_slew_ps", end_slew},
                                                       {"stages", stages}});
                std::cout << bench.name << " at " << run.label << " (" << short_number(run.slews_ps[k]) << " ps), "
                          << measure::edge_name(input) << " input: delay " << short_number(delay) << " ps, end slew "
                          << short_number(end_slew) << " ps" << std::endl;
            }
        }
    }

    // Write the chains for the path calculator and OpenSTA to be held to
    const auto folder = worker.run_folder("", "chain");
    fs::create_directories(folder);
    nlohmann::json out{{"corner", worker.corner().name}, {"s_ref_ps", s_ref_ps}, {"chains", results}};
    std::ofstream file(folder / "chains.json");
    file << out.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + (folder / "chains.json").string());
    std::cout << "chains: " << parts.chains.size() << " chains, " << worker.simulated << " runs simulated, "
              << worker.cached << " from the cache" << std::endl;
}

}  // namespace opcorner::bench
