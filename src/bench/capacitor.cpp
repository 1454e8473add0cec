// Capacitor job
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include "bench/bench.h"
#include "bench/search.h"
#include "kit/logic.h"
#include "spice/deck.h"

namespace opcorner::bench {

using measure::Edge;

namespace {

std::string lower(std::string text) {
    for (auto& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string farad(double femtofarad) {
    std::ostringstream text;
    text.precision(9);
    text << femtofarad << "f";
    return text.str();
}

std::vector<double> midpoints(const std::vector<double>& grid) {
    std::vector<double> out;
    for (std::size_t i = 0; i + 1 < grid.size(); ++i) out.push_back(std::sqrt(grid[i] * grid[i + 1]));
    return out;
}

// Every source and capacitor set by every point, so that no point depends on the one before
struct State {
    std::map<std::string, std::string> sources;
    std::map<std::string, double> capacitors;  // fF
    std::vector<std::string> alters() const {
        std::vector<std::string> out;
        for (const auto& [name, line] : sources) out.push_back(line);
        for (const auto& [name, value] : capacitors) out.push_back("alter " + name + " = " + farad(value));
        return out;
    }
};

}  // namespace

void run_capacitor(Worker& worker, const std::string& cell_name, double s_ref_ps) {
    const auto& config = worker.config();
    const double vdd = worker.corner().vdd;
    auto cell = worker.cell(cell_name);
    auto drivers = std::vector<kit::CellView>{worker.cell(config.reference_driver), worker.cell(config.second_driver)};
    const std::vector<std::string> driver_tags{"reference", "second"};
    auto inputs = cell.inputs();
    auto outputs = cell.outputs();
    if (outputs.size() != 1) throw std::runtime_error(cell.name + " has " + std::to_string(outputs.size()) + " outputs; one is supported");
    const auto output = outputs[0];
    const int copies = config.capacitance_copies;

    // Sweep copies: grid loads first, then the unseen midpoints
    auto slews = config.slew_factors;
    for (auto& s : slews) s *= s_ref_ps;
    auto mid_slews = midpoints(slews);
    const int grid_copies = int(config.effort.size()), mid_copies = grid_copies - 1;
    const int sweep_copies = grid_copies + mid_copies;

    std::string sweep_sources, sweep_copy_lines, pin_benches, saved;
    std::map<std::string, std::string> sweep_nodes;
    for (const auto& pin : inputs) {
        sweep_nodes[pin] = "in_" + lower(pin);
        sweep_sources += "vin_" + lower(pin) + " in_" + lower(pin) + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        saved += " v(in_" + lower(pin) + ") i(vin_" + lower(pin) + ")";
    }
    for (int k = 1; k <= sweep_copies; ++k) {
        auto nodes = sweep_nodes;
        nodes[output] = "y" + std::to_string(k);
        sweep_copy_lines += instance("xcopy" + std::to_string(k), cell, nodes) + "\n";
        sweep_copy_lines += "cload" + std::to_string(k) + " y" + std::to_string(k) + " vgnd 1f\n";
        saved += " v(y" + std::to_string(k) + ")";
    }

    // Pin benches: per pin and driver, a four-copy load and two searched capacitors
    saved += " v(drive)";
    for (std::size_t p = 0; p < inputs.size(); ++p) {
        const auto& pin = inputs[p];
        std::string pin_tag = lower(pin);
        for (const auto& other : inputs)
            if (other != pin)
                pin_benches += "vside_" + pin_tag + "_" + lower(other) + " side_" + pin_tag + "_" + lower(other) +
                               " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        for (std::size_t d = 0; d < drivers.size(); ++d) {
            const auto& driver = drivers[d];
            std::string tag = driver_tags[d].substr(0, 1) + pin_tag;
            auto din = driver.inputs().at(0), dout = driver.outputs().at(0);
            pin_benches += instance("xdc" + tag, driver, {{din, "drive"}, {dout, "c" + tag}}) + "\n";
            for (int j = 1; j <= copies; ++j) {
                auto out_node = "out" + tag + std::to_string(j);
                std::map<std::string, std::string> nodes{{pin, "c" + tag}, {output, out_node}};
                for (const auto& other : inputs)
                    if (other != pin) nodes[other] = "side_" + pin_tag + "_" + lower(other);
                pin_benches += instance("xpc" + tag + std::to_string(j), cell, nodes) + "\n";
                pin_benches += "cq" + tag + std::to_string(j) + " " + out_node + " vgnd 1f\n";
            }
            pin_benches += instance("xdr" + tag, driver, {{din, "drive"}, {dout, "r" + tag}}) + "\n";
            pin_benches += "cr" + tag + " r" + tag + " vgnd 1f\n";
            pin_benches += instance("xdf" + tag, driver, {{din, "drive"}, {dout, "f" + tag}}) + "\n";
            pin_benches += "cf" + tag + " f" + tag + " vgnd 1f\n";
            saved += " v(c" + tag + ") v(r" + tag + ") v(f" + tag + ")";
        }
    }

    std::vector<std::string> subcircuit_cells{cell.name};
    for (const auto& driver : drivers) subcircuit_cells.push_back(driver.name);
    auto values = worker.deck_values(subcircuit_cells);
    values["cell"] = cell.name;
    values["sweep_sources"] = sweep_sources;
    values["sweep_copies"] = sweep_copy_lines;
    values["pin_benches"] = pin_benches;
    values["saved"] = saved.substr(1);
    auto deck = spice::render_file(worker.project() / "decks" / "capacitor.sp", values);

    // Quiet state: every source at zero, every capacitor at 1 fF
    State quiet;
    for (const auto& pin : inputs) {
        quiet.sources["vin_" + lower(pin)] = worker.level_alter("vin_" + lower(pin), 0);
        for (const auto& other : inputs)
            if (other != pin) {
                auto name = "vside_" + lower(pin) + "_" + lower(other);
                quiet.sources[name] = worker.level_alter(name, 0);
            }
    }
    quiet.sources["vcap"] = worker.level_alter("vcap", 0);
    for (int k = 1; k <= sweep_copies; ++k) quiet.capacitors["cload" + std::to_string(k)] = 1;
    for (const auto& pin : inputs)
        for (const auto& tag : driver_tags) {
            quiet.capacitors["cr" + tag.substr(0, 1) + lower(pin)] = 1;
            quiet.capacitors["cf" + tag.substr(0, 1) + lower(pin)] = 1;
            for (int j = 1; j <= copies; ++j) quiet.capacitors["cq" + tag.substr(0, 1) + lower(pin) + std::to_string(j)] = 1e-3;
        }

    // Truth table by operating points
    kit::TruthTable table;
    table.inputs = inputs;
    for (int row = 0; row < (1 << inputs.size()); ++row) {
        State state = quiet;
        for (std::size_t i = 0; i < inputs.size(); ++i)
            state.sources["vin_" + lower(inputs[i])] = worker.level_alter("vin_" + lower(inputs[i]), (row >> i & 1) * vdd);
        double volts = worker.operating_point(deck, state.alters(), {"y1"}).at("y1");
        if (volts > 0.9 * vdd) table.rows.push_back(1);
        else if (volts < 0.1 * vdd) table.rows.push_back(0);
        else throw std::runtime_error(cell.name + ": output sits at " + std::to_string(volts) + " V for input row " +
                                      std::to_string(row) + ", not at a logic level");
    }
    auto function = kit::function_string(table);
    std::cout << cell.name << ": " << output << " = " << function << std::endl;

    std::map<std::string, std::vector<std::map<std::string, int>>> sides;
    for (const auto& pin : inputs) {
        sides[pin] = kit::side_states(table, pin);
        if (sides[pin].empty()) throw std::runtime_error(cell.name + ": output does not depend on " + pin);
    }

    std::vector<Record> records;

    // Pin capacitance, every pin at once, one round per side state
    std::size_t rounds = 0;
    for (const auto& [pin, states] : sides) rounds = std::max(rounds, states.size());
    auto cap_pulse = worker.pulse(s_ref_ps);
    auto search_round = [&](std::size_t round, double copy_load_ff, const std::map<std::string, double>& seeds) {
        State state = quiet;
        state.sources["vcap"] = worker.pulse_alter("vcap", cap_pulse);
        for (const auto& pin : inputs) {
            const auto& side = sides[pin][std::min(round, sides[pin].size() - 1)];
            for (const auto& [other, level] : side)
                state.sources["vside_" + lower(pin) + "_" + lower(other)] =
                    worker.level_alter("vside_" + lower(pin) + "_" + lower(other), level * vdd);
            for (const auto& tag : driver_tags)
                for (int j = 1; j <= copies; ++j)
                    state.capacitors["cq" + tag.substr(0, 1) + lower(pin) + std::to_string(j)] = copy_load_ff;
        }

        // Secant searches: rise and fall for each pin and driver
        std::map<std::string, Search> searches;
        for (const auto& pin : inputs)
            for (const auto& tag : driver_tags)
                for (const char* edge : {"r", "f"}) {
                    auto name = edge + tag.substr(0, 1) + lower(pin);
                    searches[name].c = seeds.count(name) ? seeds.at(name) : 1.0 * copies;
                }
        std::vector<Probe> probes;
        for (const auto& [name, search] : searches) {
            bool rise = name[0] == 'r';
            Edge in_edge = rise ? Edge::fall : Edge::rise, out_edge = rise ? Edge::rise : Edge::fall;
            double start = rise ? cap_pulse.fall_start : cap_pulse.rise_start;
            probes.push_back({"target_" + name, "delay", "drive", "c" + name.substr(1), in_edge, out_edge, start, 0});
            probes.push_back({"lumped_" + name, "delay", "drive", name, in_edge, out_edge, start, 0});
        }
        for (int iteration = 0; iteration <= config.capacitance_iterations; ++iteration) {
            for (auto& [name, search] : searches) state.capacitors["c" + name] = search.c;
            auto figures = worker.point(deck, state.alters(), cap_pulse, probes);
            for (auto& [name, search] : searches) {
                double residual = figures.at("lumped_" + name) - figures.at("target_" + name);
                if (iteration < config.capacitance_iterations) {
                    search.step(residual, search.c * 1.1);
                } else if (!Search::converged(residual)) {
                    throw std::runtime_error(cell.name + ": capacitance search " + name + " did not converge (" +
                                             std::to_string(residual) + " ps left after " + std::to_string(iteration) +
                                             " steps)");
                }
            }
        }
        std::map<std::string, double> found;
        for (const auto& [name, search] : searches) found[name] = search.c;
        return found;
    };

    // Load every copy as a gate in a fanout-of-four chain: a copy with an open output switches
    // so early that its Miller charge makes the result depend on the driver (inv_2 rise 4.00 fF
    // against 3.73 fF with inv_4 when open, 3.81 against 3.78 fF with a fanout-of-four load)
    for (std::size_t round = 0; round < rounds; ++round) {
        auto open = search_round(round, 1e-3, {});
        double open_sum = 0;
        for (const auto& [name, value] : open) open_sum += value / copies;
        double copy_load = 4 * open_sum / open.size();
        auto searched = search_round(round, copy_load, open);
        for (const auto& pin : inputs) {
            if (round >= sides[pin].size()) continue;
            auto label = kit::side_state_label(sides[pin][round]);
            for (const auto& tag : driver_tags)
                for (const char* edge : {"r", "f"}) {
                    double value = searched.at(edge + tag.substr(0, 1) + lower(pin)) / copies;
                    records.push_back({"capacitance", tag, pin, "", label, edge[0] == 'r' ? "rise" : "fall", "",
                                       s_ref_ps, copy_load, value});
                    std::cout << cell.name << " " << pin << " [" << label << "] " << (edge[0] == 'r' ? "rise" : "fall")
                              << " capacitance (" << tag << " driver, copies loaded with " << copy_load
                              << " fF): " << value << " fF" << std::endl;
                }
        }
    }

    // Cell input capacitance for the load grid
    double sum = 0;
    int count = 0;
    for (const auto& record : records)
        if (record.kind == "capacitance" && record.set == "reference") sum += record.value, ++count;
    const double cin_cell = sum / count;
    std::vector<double> loads;
    for (double h : config.effort) loads.push_back(h * cin_cell);
    auto mid_loads = midpoints(loads);
    for (int k = 0; k < grid_copies; ++k) quiet.capacitors["cload" + std::to_string(k + 1)] = loads[k];
    for (int k = 0; k < mid_copies; ++k) quiet.capacitors["cload" + std::to_string(grid_copies + k + 1)] = mid_loads[k];

    // Capacitor sweep and unseen points, every side state of every pin
    for (const auto& pin : inputs) {
        for (const auto& side : sides[pin]) {
            auto label = kit::side_state_label(side);
            auto assignment = side;
            assignment[pin] = 1;
            Edge out_after_rise = table.value(assignment) ? Edge::rise : Edge::fall;
            for (int set = 0; set < 2; ++set) {
                const auto& set_slews = set == 0 ? slews : mid_slews;
                const auto& set_loads = set == 0 ? loads : mid_loads;
                int first_copy = set == 0 ? 1 : grid_copies + 1;
                for (double slew_ps : set_slews) {
                    auto pulse = worker.pulse(slew_ps);
                    State state = quiet;
                    state.sources["vin_" + lower(pin)] = worker.pulse_alter("vin_" + lower(pin), pulse);
                    for (const auto& [other, level] : side)
                        state.sources["vin_" + lower(other)] = worker.level_alter("vin_" + lower(other), level * vdd);
                    std::vector<Probe> probes;
                    for (std::size_t k = 0; k < set_loads.size(); ++k) {
                        auto node = "y" + std::to_string(first_copy + k);
                        for (Edge in_edge : {Edge::rise, Edge::fall}) {
                            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
                            double start = in_edge == Edge::rise ? pulse.rise_start : pulse.fall_start;
                            auto tag = node + "_" + measure::edge_name(in_edge);
                            probes.push_back({"delay_" + tag, "delay", "in_" + lower(pin), node, in_edge, out_edge, start, 0});
                            probes.push_back({"slew_" + tag, "slew", "in_" + lower(pin), node, in_edge, out_edge, start, 0});
                        }
                    }
                    bool at_reference = set == 0 && std::fabs(slew_ps - s_ref_ps) < 1e-9 * s_ref_ps;
                    if (at_reference) {
                        probes.push_back({"charge_rise", "charge", "", "vin_" + lower(pin) + "#branch", Edge::rise,
                                          Edge::rise, pulse.rise_start, pulse.fall_start});
                        probes.push_back({"charge_fall", "charge", "", "vin_" + lower(pin) + "#branch", Edge::fall,
                                          Edge::fall, pulse.fall_start, pulse.stop - pulse.fall_ramp});
                    }
                    auto figures = worker.point(deck, state.alters(), pulse, probes);
                    for (std::size_t k = 0; k < set_loads.size(); ++k) {
                        auto node = "y" + std::to_string(first_copy + k);
                        for (Edge in_edge : {Edge::rise, Edge::fall}) {
                            Edge out_edge = in_edge == Edge::rise ? out_after_rise : measure::opposite(out_after_rise);
                            auto tag = node + "_" + measure::edge_name(in_edge);
                            for (const char* kind : {"delay", "slew"})
                                records.push_back({kind, set == 0 ? "grid" : "unseen", pin, output, label,
                                                   measure::edge_name(in_edge), measure::edge_name(out_edge), slew_ps,
                                                   set_loads[k], figures.at(std::string(kind) + "_" + tag)});
                        }
                    }
                    if (at_reference)
                        for (const char* edge : {"rise", "fall"}) {
                            double value = std::fabs(figures.at(std::string("charge_") + edge)) / (sweep_copies * vdd) * 1e15;
                            records.push_back({"charge", "grid", pin, "", label, edge, "", slew_ps, 0, value});
                        }
                }
            }
            std::cout << cell.name << " " << pin << " [" << label << "]: sweep done" << std::endl;
        }
    }

    // Write the cell's measurements and facts
    auto folder = worker.run_folder(cell.name, "capacitor");
    write_records(folder / "measurements.csv", records);
    nlohmann::json sides_json;
    for (const auto& [pin, states] : sides)
        for (const auto& state : states) sides_json[pin].push_back(kit::side_state_label(state));
    nlohmann::json facts{{"cell", cell.name},       {"inputs", inputs},        {"output", output},
                         {"function", function},    {"truth_rows", table.rows}, {"side_states", sides_json},
                         {"s_ref_ps", s_ref_ps},    {"slews_ps", slews},       {"mid_slews_ps", mid_slews},
                         {"cin_cell_ff", cin_cell}, {"loads_ff", loads},       {"mid_loads_ff", mid_loads},
                         {"area_um2", cell.area()}, {"netlist", cell.netlist.filename().string()}};
    std::ofstream(folder / "cell.json") << facts.dump(2) << "\n";
    std::cout << cell.name << ": " << worker.simulated << " runs simulated, " << worker.cached << " from the cache" << std::endl;
}

}  // namespace opcorner::bench
