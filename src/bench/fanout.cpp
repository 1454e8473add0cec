// Fanout job
#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>

#include "bench/bench.h"
#include "bench/state.h"
#include "bench/sweep.h"
#include "kit/logic.h"
#include "spice/deck.h"
#include "validate/picks.h"

namespace opcorner::bench {

using measure::Edge;

namespace {

struct FanoutBench {
    kit::CellView cell;
    std::string output;
    std::string deck;
    State quiet;
    std::vector<FanoutEffort> efforts;
    double settle_ps = 0;
};

std::string group(const std::string& pin, const FanoutEffort& effort) {
    return lower(pin) + "_" + std::to_string(effort.copies) + "_" + std::to_string(effort.drivers);
}

// The cell under test at every effort: m drivers in parallel (one instance whose devices carry
// m) into k copies through the pin (one instance with m = k, with k times the copy load), so
// h = k/m. The job holds one pin, because a circuit of every pin's benches grew too large for
// one transient
FanoutBench fanout_bench(Worker& worker, const PinFacts& pins, const std::string& pin,
                         const std::vector<FanoutEffort>& efforts, double copy_load_ff) {
    FanoutBench bench;
    bench.cell = worker.cell(pins.cell);
    bench.output = pins.output;
    bench.efforts = efforts;

    std::string benches, saved;
    std::map<int, kit::CellView> multiplied;
    auto multiply = [&](int count) -> const kit::CellView& {
        return count == 1 ? bench.cell : multiplied.emplace(count, parallel_copies(bench.cell, count)).first->second;
    };
    const auto tag = lower(pin);
    std::map<std::string, std::string> sides;
    benches += "vin_" + tag + " in_" + tag + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
    bench.quiet.sources["vin_" + tag] = worker.level_alter("vin_" + tag, 0);
    saved += " v(in_" + tag + ")";
    for (const auto& other : pins.inputs) {
        if (other == pin) continue;
        auto source = "vside_" + tag + "_" + lower(other);
        sides[other] = "side_" + tag + "_" + lower(other);
        benches += source + " " + sides[other] + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        bench.quiet.sources[source] = worker.level_alter(source, 0);
    }
    for (const auto& effort : efforts) {
        auto name = group(pin, effort);
        auto nodes = sides;
        nodes[pin] = "in_" + tag;
        nodes[pins.output] = "y_" + name;
        benches += instance("xd_" + name, multiply(effort.drivers), nodes) + "\n";

        // The k copies see the same input and load, so one instance with m = k stands for them
        auto copy_nodes = sides;
        copy_nodes[pin] = "y_" + name;
        copy_nodes[pins.output] = "z_" + name;
        benches += instance("xc_" + name, multiply(effort.copies), copy_nodes) + "\n";
        benches += "cz_" + name + " z_" + name + " vgnd " + farad(effort.copies * copy_load_ff) + "\n";
        saved += " v(y_" + name + ")";
    }

    auto values = worker.deck_values({bench.cell.name});
    for (const auto& [count, copy] : multiplied) values["subcircuits"] += copy.subckt + "\n";
    values["cell"] = bench.cell.name;
    values["benches"] = benches;
    values["saved"] = saved.substr(1);
    bench.deck = spice::render_file(worker.project() / "decks" / "fanout.sp", values);
    return bench;
}

// One transient of one pin and side state: delay and slew at every effort for both input
// edges, keyed by the effort's text
std::map<std::string, std::map<std::string, double>> fanout_point(Worker& worker, const FanoutBench& bench,
                                                                  const std::string& pin,
                                                                  const std::map<std::string, int>& side,
                                                                  Edge out_after_rise, double slew_ps) {
    const auto tag = lower(pin);
    auto pulse = worker.pulse(slew_ps, bench.settle_ps);
    State state = bench.quiet;
    state.sources["vin_" + tag] = worker.pulse_alter("vin_" + tag, pulse);
    for (const auto& [other, level] : side) {
        auto source = "vside_" + tag + "_" + lower(other);
        state.sources[source] = worker.level_alter(source, level * worker.corner().vdd);
    }

    std::vector<Probe> probes;
    for (const auto& effort : bench.efforts)
        for (Edge in_edge : {Edge::rise, Edge::fall}) {
            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
            double start = in_edge == Edge::rise ? pulse.rise_start : pulse.fall_start;
            auto name = group(pin, effort) + "_" + measure::edge_name(in_edge);
            auto output = "y_" + group(pin, effort);
            probes.push_back({"delay_" + name, "delay", "in_" + tag, output, in_edge, out_edge, start, 0});
            probes.push_back({"slew_" + name, "slew", "in_" + tag, output, in_edge, out_edge, start, 0});
        }
    auto figures = worker.point(bench.deck, state.alters(), pulse, probes);

    std::map<std::string, std::map<std::string, double>> out;
    for (const auto& effort : bench.efforts)
        for (Edge in_edge : {Edge::rise, Edge::fall})
            for (const char* kind : {"delay", "slew"})
                out[effort.text()][std::string(kind) + "_" + measure::edge_name(in_edge)] =
                    figures.at(std::string(kind) + "_" + group(pin, effort) + "_" + measure::edge_name(in_edge));
    return out;
}

std::map<std::string, int> side_by_label(const kit::TruthTable& table, const std::string& pin, const std::string& label) {
    for (const auto& side : kit::side_states(table, pin))
        if (kit::side_state_label(side) == label) return side;
    throw std::runtime_error("pin " + pin + " has no side state [" + label + "]");
}

}  // namespace

double fanout_settle_ps(const Config& config, const std::vector<Record>& sweep, const std::vector<Record>& pin_records,
                        const PinFacts& pins, const std::string& pin, double s_ref_ps, double largest_load_ff) {
    const auto& fanout = config.fanout;
    double slew_ps = fanout.slew_factors.back() * s_ref_ps;

    // Slowest delay and slew of the pin at the largest grid load and fanout slew
    double delay = 0, slew = 0;
    int found = 0;
    for (const auto& r : sweep) {
        if (r.set != "grid" || r.pin != pin) continue;
        if (std::fabs(r.slew_ps - slew_ps) > 1e-6 * slew_ps || std::fabs(r.load_ff - largest_load_ff) > 1e-6 * largest_load_ff)
            continue;
        if (r.kind == "delay") delay = std::max(delay, r.value), ++found;
        if (r.kind == "slew") slew = std::max(slew, r.value), ++found;
    }
    if (found < 2) throw std::runtime_error(pins.cell + " " + pin + ": the capacitor sweep has no run at the largest load and fanout slew");

    // Scale by the pin's largest capacitance over the cell's mean
    double capacitance = 0;
    for (const auto& r : pin_records)
        if (r.kind == "capacitance" && r.set == "reference" && r.pin == pin) capacitance = std::max(capacitance, r.value);
    if (!(capacitance > 0) || !(pins.cin_cell_ff > 0))
        throw std::runtime_error(pins.cell + " " + pin + ": no pin capacitance to scale the fanout settle time");
    return std::max(fanout.settle_s_ref * s_ref_ps, fanout.settle_tail * (delay + slew) * capacitance / pins.cin_cell_ff);
}

void run_fanout(Worker& worker, const std::string& cell_name, const std::string& only_pin, double s_ref_ps,
                bool study) {
    const auto& config = worker.config();
    const auto& fanout = config.fanout;
    auto pins = read_pin_facts(worker.run_folder(cell_name, "pins") / "cell.json");
    if (std::find(pins.inputs.begin(), pins.inputs.end(), only_pin) == pins.inputs.end())
        throw std::runtime_error(cell_name + " has no input pin '" + only_pin + "'");
    auto capacitor = worker.run_folder(cell_name, "capacitor");
    auto sweep = read_records(capacitor / "measurements.csv");
    std::ifstream facts_file(capacitor / "cell.json");
    if (!facts_file) throw std::runtime_error((capacitor / "cell.json").string() + " is missing; run the capacitor job first");
    auto facts = nlohmann::json::parse(facts_file);

    // The benches of the job and the set of each effort
    std::vector<std::pair<FanoutEffort, std::string>> sets;
    if (study) {
        for (const auto& effort : fanout.study_efforts) sets.push_back({effort, "study"});
    } else {
        for (const auto& effort : fanout.fit_efforts) sets.push_back({effort, "fanout"});
        for (const auto& effort : fanout.unseen_efforts) sets.push_back({effort, "unseen"});
        if (std::find(fanout.check_cells.begin(), fanout.check_cells.end(), cell_name) != fanout.check_cells.end())
            sets.push_back({fanout.check_effort, "check"});
    }
    std::sort(sets.begin(), sets.end(), [](const auto& a, const auto& b) { return a.first.h() < b.first.h(); });
    std::vector<FanoutEffort> efforts;
    for (const auto& [effort, set] : sets) efforts.push_back(effort);
    auto loads = facts.at("loads_ff").get<std::vector<double>>();
    auto bench = fanout_bench(worker, pins, only_pin, efforts, fanout.copy_load * pins.cin_cell_ff);
    auto pin_records = read_records(worker.run_folder(cell_name, "pins") / "measurements.csv");
    bench.settle_ps = fanout_settle_ps(config, sweep, pin_records, pins, only_pin, s_ref_ps, loads.back());

    // Every side state of the pin, each named by its when condition where the pin has several
    auto states = kit::side_states(pins.table, only_pin);
    if (states.empty()) throw std::runtime_error(cell_name + ": " + only_pin + " has no side state");
    bool several = states.size() > 1;
    auto sense = kit::timing_sense(pins.table, only_pin);
    bool non_unate = sense == kit::Sense::non_unate;
    std::vector<std::string> order;
    for (const auto& side : states) order.push_back(kit::side_state_label(side));

    // State whose g and p the pin reports: per sense, the largest rise plus fall delay of the
    // capacitor sweep at s_ref and h = 4
    auto at_four = std::find(config.effort.begin(), config.effort.end(), 4.0);
    if (at_four == config.effort.end()) throw std::runtime_error("the effort grid has no h = 4");
    double load_four = loads[at_four - config.effort.begin()];
    auto picked = stages::slowest_side_by_sense(sweep, only_pin, s_ref_ps, load_four, order);
    if (picked.size() != (non_unate ? 2u : 1u))
        throw std::runtime_error(cell_name + ": " + only_pin + " lacks a side state of a sense at s_ref and h = 4");
    nlohmann::json reported = nlohmann::json::object();
    for (const auto& [arc_sense, pick] : picked) {
        auto side = side_by_label(pins.table, only_pin, pick.side);
        reported[non_unate ? arc_sense : ""] = {{"side", pick.side},
                                                {"condition", several ? kit::when_condition(side, pins.inputs) : ""},
                                                {"tie", pick.tie}};
    }

    std::vector<Record> records;
    nlohmann::json models = nlohmann::json::object();
    auto keep = [&](const std::map<std::string, int>& side, Edge out_after_rise, double slew_ps,
                    const std::map<std::string, std::map<std::string, double>>& figures, const std::string& forced_set) {
        auto label = kit::side_state_label(side);
        auto condition = several ? kit::when_condition(side, pins.inputs) : "";
        for (const auto& [effort, set] : sets) {
            if (!forced_set.empty() && !(effort == FanoutEffort{})) continue;
            const auto& values = figures.at(effort.text());
            for (Edge in_edge : {Edge::rise, Edge::fall}) {
                Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
                auto input = measure::edge_name(in_edge), output = measure::edge_name(out_edge);
                models[stages::model_group(output, condition)] = {
                    {"side", label}, {"condition", condition}, {"input_edge", input}};
                for (const char* kind : {"delay", "slew"})
                    records.push_back({kind, forced_set.empty() ? set : forced_set, only_pin, pins.output, label, input,
                                       output, slew_ps, effort.h(),
                                       values.at(std::string(kind) + "_" + input)});
            }
        }
    };

    // Every effort at every fanout slew for each side state
    for (const auto& side : states) {
        auto out_after_rise = output_after_rise(pins, only_pin, side);
        for (double factor : fanout.slew_factors) {
            auto figures = fanout_point(worker, bench, only_pin, side, out_after_rise, factor * s_ref_ps);
            keep(side, out_after_rise, factor * s_ref_ps, figures, "");
        }
        std::cout << cell_name << " " << only_pin << " [" << kit::side_state_label(side)
                  << "]: " << (study ? "fanout study" : "fanout") << " done" << std::endl;
    }
    if (models.size() != 2 * states.size())
        throw std::runtime_error(cell_name + " " + only_pin + ": the fanout runs lack a model's output edge or state");

    // Ring slew: the cell at h = 1 driven at its own output slew, a fixed count of iterations
    nlohmann::json ring;
    if (!study && only_pin == fanout.ring_pin &&
        std::find(fanout.ring_cells.begin(), fanout.ring_cells.end(), cell_name) != fanout.ring_cells.end()) {
        if (non_unate) throw std::runtime_error(cell_name + ": a ring pin must be unate");
        const auto& pin = fanout.ring_pin;
        std::map<std::string, int> side;
        for (const auto& other : pins.inputs)
            if (other != pin) side[other] = 1;
        auto label = kit::side_state_label(side);
        auto out_after_rise = output_after_rise(pins, pin, side);
        std::vector<double> sequence{s_ref_ps};
        const auto one = FanoutEffort{}.text();
        for (int i = 0; i < fanout.ring_iterations; ++i) {
            auto figures = fanout_point(worker, bench, pin, side, out_after_rise, sequence.back());
            sequence.push_back(0.5 * (figures.at(one).at("slew_rise") + figures.at(one).at("slew_fall")));
            std::cout << cell_name << " ring iteration " << i + 1 << ": input " << sequence[sequence.size() - 2]
                      << " ps, output " << sequence.back() << " ps" << std::endl;
        }
        double ring_slew = sequence.back(), residual = ring_slew - sequence[sequence.size() - 2];
        if (!reference_converged(ring_slew, residual))
            throw std::runtime_error(cell_name + ": ring slew did not converge: last step " + std::to_string(residual) +
                                     " ps at " + std::to_string(ring_slew) + " ps");
        if (several) throw std::runtime_error(cell_name + " " + pin + ": a ring pin must have one side state");
        if (order.front() != label)
            throw std::runtime_error(cell_name + " " + pin + ": the ring state [" + label + "] is not the pin's [" +
                                     order.front() + "]");
        auto figures = fanout_point(worker, bench, pin, side, out_after_rise, ring_slew);
        keep(side, out_after_rise, ring_slew, figures, "ring");
        ring = {{"pin", pin}, {"side", label}, {"slew_ps", ring_slew}, {"sequence_ps", sequence}, {"residual_ps", residual}};
    }

    // Write the measurements and facts
    auto folder = worker.run_folder(cell_name, study ? "fanout_study" : "fanout") / only_pin;
    write_records(folder / "measurements.csv", records);
    std::vector<double> slews;
    for (double factor : fanout.slew_factors) slews.push_back(factor * s_ref_ps);
    nlohmann::json by_set = nlohmann::json::object();
    for (const auto& [effort, set] : sets) by_set[set].push_back(effort.text());
    nlohmann::json out{{"cell", cell_name}, {"pin", only_pin}, {"s_ref_ps", s_ref_ps}, {"slews_ps", slews},
                       {"timing_sense", kit::sense_name(sense)}, {"efforts", by_set},
                       {"copy_load_ff", fanout.copy_load * pins.cin_cell_ff}, {"settle_ps", bench.settle_ps},
                       {"sides", order}, {"models", models}, {"reported", reported}, {"ring", ring}};
    std::ofstream file(folder / "cell.json");
    file << out.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + (folder / "cell.json").string());
    std::cout << cell_name << ": " << worker.simulated << " runs simulated, " << worker.cached << " from the cache"
              << std::endl;
}

std::vector<Record> read_fanout_records(const std::filesystem::path& folder, const std::vector<std::string>& inputs) {
    std::vector<Record> records;
    for (const auto& pin : inputs) {
        auto part = read_records(folder / pin / "measurements.csv");
        records.insert(records.end(), part.begin(), part.end());
    }
    return records;
}

}  // namespace opcorner::bench
