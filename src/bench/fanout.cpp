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
    std::vector<int> copies;
    double settle_ps = 0;
};

std::string group(const std::string& pin, int k) { return lower(pin) + "_" + std::to_string(k); }

// The cell under test for every k, each into k copies through the pin. The job holds one pin,
// because a circuit of every pin's benches grew too large for one transient
FanoutBench fanout_bench(Worker& worker, const PinFacts& pins, const std::string& pin, const std::vector<int>& copies,
                         double copy_load_ff) {
    FanoutBench bench;
    bench.cell = worker.cell(pins.cell);
    bench.output = pins.output;
    bench.copies = copies;

    std::string benches, saved;
    std::map<int, kit::CellView> multiplied;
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
    for (int k : copies) {
        auto name = group(pin, k);
        auto nodes = sides;
        nodes[pin] = "in_" + tag;
        nodes[pins.output] = "y_" + name;
        benches += instance("xd_" + name, bench.cell, nodes) + "\n";

        // The k copies see the same input and load, so one instance with m = k stands for them
        auto copy_nodes = sides;
        copy_nodes[pin] = "y_" + name;
        copy_nodes[pins.output] = "z_" + name;
        const auto& copy = k == 1 ? bench.cell : multiplied.emplace(k, parallel_copies(bench.cell, k)).first->second;
        benches += instance("xc_" + name, copy, copy_nodes) + "\n";
        benches += "cz_" + name + " z_" + name + " vgnd " + farad(k * copy_load_ff) + "\n";
        saved += " v(y_" + name + ")";
    }

    auto values = worker.deck_values({bench.cell.name});
    for (const auto& [k, copy] : multiplied) values["subcircuits"] += copy.subckt + "\n";
    values["cell"] = bench.cell.name;
    values["benches"] = benches;
    values["saved"] = saved.substr(1);
    bench.deck = spice::render_file(worker.project() / "decks" / "fanout.sp", values);
    return bench;
}

// One transient of one pin and side state: delay and slew of every k for both input edges
std::map<int, std::map<std::string, double>> fanout_point(Worker& worker, const FanoutBench& bench,
                                                          const std::string& pin,
                                                          const std::map<std::string, int>& side,
                                                          Edge out_after_rise, double slew_ps) {
    const double vdd = worker.corner().vdd;
    const auto tag = lower(pin);
    auto pulse = worker.pulse(slew_ps, bench.settle_ps);
    State state = bench.quiet;
    state.sources["vin_" + tag] = worker.pulse_alter("vin_" + tag, pulse);
    for (const auto& [other, level] : side) {
        auto source = "vside_" + tag + "_" + lower(other);
        state.sources[source] = worker.level_alter(source, level * vdd);
    }

    std::vector<Probe> probes;
    for (int k : bench.copies)
        for (Edge in_edge : {Edge::rise, Edge::fall}) {
            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
            double start = in_edge == Edge::rise ? pulse.rise_start : pulse.fall_start;
            auto name = group(pin, k) + "_" + measure::edge_name(in_edge);
            probes.push_back({"delay_" + name, "delay", "in_" + tag, "y_" + group(pin, k), in_edge, out_edge, start, 0});
            probes.push_back({"slew_" + name, "slew", "in_" + tag, "y_" + group(pin, k), in_edge, out_edge, start, 0});
        }
    auto figures = worker.point(bench.deck, state.alters(), pulse, probes);

    std::map<int, std::map<std::string, double>> out;
    for (int k : bench.copies)
        for (Edge in_edge : {Edge::rise, Edge::fall})
            for (const char* kind : {"delay", "slew"})
                out[k][std::string(kind) + "_" + measure::edge_name(in_edge)] =
                    figures.at(std::string(kind) + "_" + group(pin, k) + "_" + measure::edge_name(in_edge));
    return out;
}

std::map<std::string, int> side_by_label(const kit::TruthTable& table, const std::string& pin, const std::string& label) {
    for (const auto& side : kit::side_states(table, pin))
        if (kit::side_state_label(side) == label) return side;
    throw std::runtime_error("pin " + pin + " has no side state [" + label + "]");
}

}  // namespace

void run_fanout(Worker& worker, const std::string& cell_name, const std::string& only_pin, double s_ref_ps) {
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

    // Slowest side state per pin and output edge, from the capacitor sweep at s_ref and h = 4
    auto loads = facts.at("loads_ff").get<std::vector<double>>();
    auto at_four = std::find(config.effort.begin(), config.effort.end(), 4.0);
    if (at_four == config.effort.end()) throw std::runtime_error("the effort grid has no h = 4");
    auto slowest = stages::slowest_sides_by_edge(sweep, s_ref_ps, loads[at_four - config.effort.begin()]);

    // Bench with every k, and the check k for the second look
    std::vector<int> copies;
    for (double k : fanout.copies) copies.push_back(int(k));
    bool check = std::find(fanout.check_cells.begin(), fanout.check_cells.end(), cell_name) != fanout.check_cells.end();
    if (check) copies.push_back(int(fanout.check_copies));
    std::sort(copies.begin(), copies.end());
    auto bench = fanout_bench(worker, pins, only_pin, copies, fanout.copy_load * pins.cin_cell_ff);
    bench.settle_ps = fanout.settle_s_ref * s_ref_ps;

    // Sort each k into the fit, the unseen runs or the check
    auto set_of = [&](int k) -> std::string {
        if (std::find(fanout.fit_copies.begin(), fanout.fit_copies.end(), double(k)) != fanout.fit_copies.end())
            return "fanout";
        return k == int(fanout.check_copies) ? "check" : "unseen";
    };
    std::vector<Record> records;
    auto keep = [&](const std::string& pin, const std::string& label, Edge out_after_rise, double slew_ps,
                    const std::map<int, std::map<std::string, double>>& figures, const std::string& output_edge,
                    const std::string& forced_set) {
        for (const auto& [k, values] : figures)
            for (Edge in_edge : {Edge::rise, Edge::fall}) {
                Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
                if (measure::edge_name(out_edge) != output_edge) continue;
                if (!forced_set.empty() && k != 1) continue;
                for (const char* kind : {"delay", "slew"})
                    records.push_back({kind, forced_set.empty() ? set_of(k) : forced_set, pin, pins.output, label,
                                       measure::edge_name(in_edge), output_edge, slew_ps, double(k),
                                       values.at(std::string(kind) + "_" + measure::edge_name(in_edge))});
            }
    };

    // Fanout sweep: the slowest side state of the pin for each output edge at every fanout slew
    nlohmann::json sides_json;
    if (!slowest.count(only_pin) || slowest[only_pin].size() != 2)
        throw std::runtime_error(cell_name + ": no slowest side state of " + only_pin + " for both output edges");
    std::map<std::string, std::vector<std::string>> edges_of_side;
    for (const auto& [edge, label] : slowest[only_pin]) {
        edges_of_side[label].push_back(edge);
        sides_json[only_pin][edge] = label;
    }
    for (const auto& [label, edges] : edges_of_side) {
        auto side = side_by_label(pins.table, only_pin, label);
        auto out_after_rise = output_after_rise(pins, only_pin, side);
        for (double factor : fanout.slew_factors) {
            auto figures = fanout_point(worker, bench, only_pin, side, out_after_rise, factor * s_ref_ps);
            for (const auto& edge : edges) keep(only_pin, label, out_after_rise, factor * s_ref_ps, figures, edge, "");
        }
        std::cout << cell_name << " " << only_pin << " [" << label << "]: fanout done" << std::endl;
    }

    // Ring slew: the cell at k = 1 driven at its own output slew, a fixed count of iterations
    nlohmann::json ring;
    if (only_pin == fanout.ring_pin &&
        std::find(fanout.ring_cells.begin(), fanout.ring_cells.end(), cell_name) != fanout.ring_cells.end()) {
        const auto& pin = fanout.ring_pin;
        std::map<std::string, int> side;
        for (const auto& other : pins.inputs)
            if (other != pin) side[other] = 1;
        auto label = kit::side_state_label(side);
        auto out_after_rise = output_after_rise(pins, pin, side);
        std::vector<double> sequence{s_ref_ps};
        for (int i = 0; i < fanout.ring_iterations; ++i) {
            auto figures = fanout_point(worker, bench, pin, side, out_after_rise, sequence.back());
            sequence.push_back(0.5 * (figures.at(1).at("slew_rise") + figures.at(1).at("slew_fall")));
            std::cout << cell_name << " ring iteration " << i + 1 << ": input " << sequence[sequence.size() - 2]
                      << " ps, output " << sequence.back() << " ps" << std::endl;
        }
        double ring_slew = sequence.back(), residual = ring_slew - sequence[sequence.size() - 2];
        if (!reference_converged(ring_slew, residual))
            throw std::runtime_error(cell_name + ": ring slew did not converge: last step " + std::to_string(residual) +
                                     " ps at " + std::to_string(ring_slew) + " ps");
        auto figures = fanout_point(worker, bench, pin, side, out_after_rise, ring_slew);
        for (const char* edge : {"rise", "fall"}) keep(pin, label, out_after_rise, ring_slew, figures, edge, "ring");
        ring = {{"pin", pin}, {"side", label}, {"slew_ps", ring_slew}, {"sequence_ps", sequence}, {"residual_ps", residual}};
    }

    // Write the measurements and facts
    auto folder = worker.run_folder(cell_name, "fanout") / only_pin;
    write_records(folder / "measurements.csv", records);
    std::vector<double> slews;
    for (double factor : fanout.slew_factors) slews.push_back(factor * s_ref_ps);
    nlohmann::json out{{"cell", cell_name}, {"pin", only_pin}, {"s_ref_ps", s_ref_ps}, {"slews_ps", slews},
                       {"copies", fanout.copies}, {"fit_copies", fanout.fit_copies},
                       {"check_copies", check ? nlohmann::json(fanout.check_copies) : nlohmann::json()},
                       {"copy_load_ff", fanout.copy_load * pins.cin_cell_ff}, {"sides", sides_json}, {"ring", ring}};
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
