// Capacitor job
#include <cmath>
#include <fstream>
#include <iostream>

#include "bench/bench.h"
#include "bench/state.h"
#include "bench/sweep.h"
#include "kit/logic.h"
#include "spice/deck.h"

namespace opcorner::bench {

using measure::Edge;

namespace {

// Grid and unseen loads and slews of one cell
struct SweepGrid {
    std::vector<double> slews, mid_slews, loads, mid_loads;
};

}  // namespace

SweepBench sweep_bench(Worker& worker, const PinFacts& pins, const std::vector<double>& loads) {
    SweepBench bench;
    bench.cell = worker.cell(pins.cell);
    if (bench.cell.inputs() != pins.inputs)
        throw std::runtime_error(pins.cell + ": the pins job saw other inputs than the netlist has");
    bench.output = pins.output;
    bench.copies = int(loads.size());

    std::string sources, copies, saved;
    std::map<std::string, std::string> nodes;
    for (const auto& pin : pins.inputs) {
        nodes[pin] = "in_" + lower(pin);
        sources += "vin_" + lower(pin) + " in_" + lower(pin) + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        saved += " v(in_" + lower(pin) + ") i(vin_" + lower(pin) + ")";
    }
    for (int k = 1; k <= bench.copies; ++k) {
        auto copy_nodes = nodes;
        copy_nodes[pins.output] = "y" + std::to_string(k);
        copies += instance("xcopy" + std::to_string(k), bench.cell, copy_nodes) + "\n";
        copies += "cload" + std::to_string(k) + " y" + std::to_string(k) + " vgnd 1f\n";
        saved += " v(y" + std::to_string(k) + ")";
    }
    auto values = worker.deck_values({bench.cell.name});
    values["cell"] = bench.cell.name;
    values["sweep_sources"] = sources;
    values["sweep_copies"] = copies;
    values["saved"] = saved.substr(1);
    bench.deck = spice::render_file(worker.project() / "decks" / "capacitor.sp", values);

    // Quiet state: every source at zero, every copy at its load
    for (const auto& pin : pins.inputs)
        bench.quiet.sources["vin_" + lower(pin)] = worker.level_alter("vin_" + lower(pin), 0);
    for (int k = 0; k < bench.copies; ++k) bench.quiet.capacitors["cload" + std::to_string(k + 1)] = loads[k];
    return bench;
}

void sweep_point(Worker& worker, const SweepBench& bench, const std::string& pin,
                 const std::map<std::string, int>& side, Edge out_after_rise, const SweepSet& set, double slew_ps,
                 bool with_charge, std::vector<Record>& records) {
    const double vdd = worker.corner().vdd;
    const auto label = kit::side_state_label(side);
    const auto source = "vin_" + lower(pin);
    const auto& loads = set.loads;
    if (loads.empty() || int(loads.size()) > bench.copies)
        throw std::logic_error("the " + set.name + " loads do not fit the copies of the bench");
    auto pulse = worker.pulse(slew_ps);

    State state = bench.quiet;
    for (int k = 0; k < bench.copies; ++k)
        state.capacitors["cload" + std::to_string(k + 1)] = loads[std::size_t(k) < loads.size() ? k : 0];
    state.sources[source] = worker.pulse_alter(source, pulse);
    for (const auto& [other, level] : side)
        state.sources["vin_" + lower(other)] = worker.level_alter("vin_" + lower(other), level * vdd);

    // Delay and slew of every copy for both input edges
    std::vector<Probe> probes;
    for (std::size_t k = 0; k < loads.size(); ++k) {
        auto node = "y" + std::to_string(k + 1);
        for (Edge in_edge : {Edge::rise, Edge::fall}) {
            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
            double start = in_edge == Edge::rise ? pulse.rise_start : pulse.fall_start;
            auto tag = node + "_" + measure::edge_name(in_edge);
            probes.push_back({"delay_" + tag, "delay", "in_" + lower(pin), node, in_edge, out_edge, start, 0});
            probes.push_back({"slew_" + tag, "slew", "in_" + lower(pin), node, in_edge, out_edge, start, 0});
        }
    }
    if (with_charge) {
        probes.push_back({"charge_rise", "charge", "", source + "#branch", Edge::rise, Edge::rise, pulse.rise_start,
                          pulse.fall_start});
        probes.push_back({"charge_fall", "charge", "", source + "#branch", Edge::fall, Edge::fall, pulse.fall_start,
                          pulse.stop - pulse.fall_ramp});
    }
    auto figures = worker.point(bench.deck, state.alters(), pulse, probes);

    for (std::size_t k = 0; k < loads.size(); ++k) {
        auto node = "y" + std::to_string(k + 1);
        for (Edge in_edge : {Edge::rise, Edge::fall}) {
            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
            auto tag = node + "_" + measure::edge_name(in_edge);
            for (const char* kind : {"delay", "slew"})
                records.push_back({kind, set.name, pin, bench.output, label, measure::edge_name(in_edge),
                                   measure::edge_name(out_edge), slew_ps, loads[k],
                                   figures.at(std::string(kind) + "_" + tag)});
        }
    }

    // Full-swing charge per copy, for the margin to signoff's capacitance factor
    if (with_charge)
        for (const char* edge : {"rise", "fall"}) {
            double value = std::fabs(figures.at(std::string("charge_") + edge)) / (bench.copies * vdd) * 1e15;
            records.push_back({"charge", set.name, pin, "", label, edge, "", slew_ps, 0, value});
        }
}

Edge output_after_rise(const PinFacts& pins, const std::string& pin, const std::map<std::string, int>& side) {
    auto assignment = side;
    assignment[pin] = 1;
    return pins.table.value(assignment) ? Edge::rise : Edge::fall;
}

void run_capacitor(Worker& worker, const std::string& cell_name, double s_ref_ps) {
    const auto& config = worker.config();
    auto pins = read_pin_facts(worker.run_folder(cell_name, "pins") / "cell.json");

    // Slews from s_ref, loads from the pins job's Cin_cell
    SweepGrid grid;
    for (double factor : config.slew_factors) grid.slews.push_back(factor * s_ref_ps);
    for (double h : config.effort) grid.loads.push_back(h * pins.cin_cell_ff);
    grid.mid_slews = midpoints(grid.slews);
    grid.mid_loads = midpoints(grid.loads);

    // Hold as many copies as the grid has loads and alter their loads for the unseen points,
    // because every copy in the circuit costs time in every transient
    auto bench = sweep_bench(worker, pins, grid.loads);
    const SweepSet grid_set{"grid", grid.loads};
    const SweepSet unseen_set{"unseen", grid.mid_loads};

    // Capacitor sweep and unseen points, every side state of every pin
    std::vector<Record> records;
    for (const auto& pin : pins.inputs) {
        for (const auto& side : kit::side_states(pins.table, pin)) {
            Edge out_after_rise = output_after_rise(pins, pin, side);
            for (double slew_ps : grid.slews) {
                bool at_reference = std::fabs(slew_ps - s_ref_ps) < 1e-9 * s_ref_ps;
                sweep_point(worker, bench, pin, side, out_after_rise, grid_set, slew_ps, at_reference, records);
            }
            for (double slew_ps : grid.mid_slews)
                sweep_point(worker, bench, pin, side, out_after_rise, unseen_set, slew_ps, false, records);
            std::cout << pins.cell << " " << pin << " [" << kit::side_state_label(side) << "]: sweep done" << std::endl;
        }
    }

    // Write the cell's measurements and facts
    auto folder = worker.run_folder(pins.cell, "capacitor");
    write_records(folder / "measurements.csv", records);
    nlohmann::json sides_json;
    for (const auto& pin : pins.inputs)
        for (const auto& state : kit::side_states(pins.table, pin)) sides_json[pin].push_back(kit::side_state_label(state));
    nlohmann::json facts{{"cell", pins.cell},           {"inputs", pins.inputs},          {"output", pins.output},
                         {"function", pins.function},   {"truth_rows", pins.table.rows},  {"side_states", sides_json},
                         {"s_ref_ps", s_ref_ps},        {"slews_ps", grid.slews},         {"mid_slews_ps", grid.mid_slews},
                         {"cin_cell_ff", pins.cin_cell_ff}, {"loads_ff", grid.loads},     {"mid_loads_ff", grid.mid_loads},
                         {"area_um2", pins.area_um2},   {"netlist", pins.netlist}};
    std::ofstream file(folder / "cell.json");
    file << facts.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + (folder / "cell.json").string());
    std::cout << pins.cell << ": " << worker.simulated << " runs simulated, " << worker.cached << " from the cache"
              << std::endl;
}

}  // namespace opcorner::bench
