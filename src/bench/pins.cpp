// Pins job
#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <tuple>

#include "bench/bench.h"
#include "bench/search.h"
#include "bench/state.h"
#include "kit/logic.h"
#include "spice/deck.h"

namespace opcorner::bench {

using measure::Edge;

namespace {

// One driver into one instance of the pin's copies, on every benched pin
struct CopyGroup {
    std::string set;
    kit::CellView driver;
    int copies = 0;
};

struct PinsBench {
    kit::CellView cell;
    std::vector<std::string> inputs, pins;
    std::string output;
    std::vector<CopyGroup> groups;
    std::string deck;
    State quiet;
    double s_ref_ps = 0;
};

// Search of one group, pin and pin edge
using SearchKey = std::tuple<std::size_t, std::string, std::string>;

std::string bench_tag(std::size_t group, const std::string& pin) { return "g" + std::to_string(group) + "_" + lower(pin); }

// Name of a search, which is also the node of its lumped capacitor
std::string search_name(const SearchKey& key) {
    const auto& [group, pin, edge] = key;
    return (edge == "rise" ? "r" : "f") + bench_tag(group, pin);
}

// Truth-table copy and, per benched pin and group, the driver into the copies as one instance
// and two drivers into searched capacitors
PinsBench pins_bench(Worker& worker, const std::string& cell_name, const std::vector<std::string>& pins,
                     const std::vector<CopyGroup>& groups, double s_ref_ps) {
    PinsBench bench;
    bench.s_ref_ps = s_ref_ps;
    bench.cell = worker.cell(cell_name);
    bench.groups = groups;
    bench.inputs = bench.cell.inputs();
    bench.pins = pins;
    auto outputs = bench.cell.outputs();
    if (outputs.size() != 1)
        throw std::runtime_error(bench.cell.name + " has " + std::to_string(outputs.size()) + " outputs; one is supported");
    bench.output = outputs[0];
    const auto& inputs = bench.inputs;
    const auto& output = bench.output;
    for (const auto& pin : pins)
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            throw std::runtime_error(bench.cell.name + " has no input pin '" + pin + "'");

    // Truth-table copy
    std::string truth_sources, saved = " v(y)";
    std::map<std::string, std::string> truth_nodes{{output, "y"}};
    for (const auto& pin : inputs) {
        truth_nodes[pin] = "in_" + lower(pin);
        truth_sources += "vin_" + lower(pin) + " in_" + lower(pin) + " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
    }
    std::string truth_copy = instance("xtruth", bench.cell, truth_nodes) + "\ncy y vgnd 1f\n";

    // Multiply the cell once per copy count: the copies share their input and load, so one
    // instance with m = copies stands for them
    std::map<int, kit::CellView> multiplied;
    for (const auto& group : groups) {
        if (group.copies < 1)
            throw std::runtime_error(bench.cell.name + ": " + std::to_string(group.copies) + " copies in set " + group.set);
        if (group.copies > 1 && !multiplied.count(group.copies))
            multiplied.emplace(group.copies, parallel_copies(bench.cell, group.copies));
    }

    // Pin benches
    std::string pin_benches;
    saved += " v(drive)";
    for (const auto& pin : pins) {
        std::string pin_tag = lower(pin);
        for (const auto& other : inputs)
            if (other != pin)
                pin_benches += "vside_" + pin_tag + "_" + lower(other) + " side_" + pin_tag + "_" + lower(other) +
                               " vgnd pulse(0 0 0 1p 1p 1n 2n)\n";
        for (std::size_t g = 0; g < groups.size(); ++g) {
            const auto& group = groups[g];
            const auto& driver = group.driver;
            std::string tag = bench_tag(g, pin);
            auto din = driver.inputs().at(0), dout = driver.outputs().at(0);
            pin_benches += instance("xdc" + tag, driver, {{din, "drive"}, {dout, "c" + tag}}) + "\n";
            std::map<std::string, std::string> nodes{{pin, "c" + tag}, {output, "out" + tag}};
            for (const auto& other : inputs)
                if (other != pin) nodes[other] = "side_" + pin_tag + "_" + lower(other);
            const auto& copy = group.copies == 1 ? bench.cell : multiplied.at(group.copies);
            pin_benches += instance("xpc" + tag, copy, nodes) + "\n";
            pin_benches += "cq" + tag + " out" + tag + " vgnd 1f\n";
            pin_benches += instance("xdr" + tag, driver, {{din, "drive"}, {dout, "r" + tag}}) + "\n";
            pin_benches += "cr" + tag + " r" + tag + " vgnd 1f\n";
            pin_benches += instance("xdf" + tag, driver, {{din, "drive"}, {dout, "f" + tag}}) + "\n";
            pin_benches += "cf" + tag + " f" + tag + " vgnd 1f\n";
            saved += " v(c" + tag + ") v(r" + tag + ") v(f" + tag + ")";
        }
    }

    std::vector<std::string> subcircuit_cells{bench.cell.name};
    for (const auto& group : groups) subcircuit_cells.push_back(group.driver.name);
    auto values = worker.deck_values(subcircuit_cells);
    for (const auto& [count, copy] : multiplied) values["subcircuits"] += copy.subckt + "\n";
    values["cell"] = bench.cell.name;
    values["truth_sources"] = truth_sources;
    values["truth_copy"] = truth_copy;
    values["pin_benches"] = pin_benches;
    values["saved"] = saved.substr(1);
    bench.deck = spice::render_file(worker.project() / "decks" / "pins.sp", values);

    // Quiet state: every source at zero, every searched capacitor at 1 fF
    auto& quiet = bench.quiet;
    for (const auto& pin : inputs) quiet.sources["vin_" + lower(pin)] = worker.level_alter("vin_" + lower(pin), 0);
    for (const auto& pin : pins)
        for (const auto& other : inputs)
            if (other != pin) {
                auto name = "vside_" + lower(pin) + "_" + lower(other);
                quiet.sources[name] = worker.level_alter(name, 0);
            }
    quiet.sources["vcap"] = worker.level_alter("vcap", 0);
    for (const auto& pin : pins)
        for (std::size_t g = 0; g < groups.size(); ++g) {
            auto tag = bench_tag(g, pin);
            quiet.capacitors["cr" + tag] = 1;
            quiet.capacitors["cf" + tag] = 1;
            quiet.capacitors["cq" + tag] = groups[g].copies * 1e-3;
        }
    return bench;
}

// Output level at every input vector, by operating points
kit::TruthTable truth_table(Worker& worker, const PinsBench& bench) {
    const double vdd = worker.corner().vdd;
    kit::TruthTable table;
    table.inputs = bench.inputs;
    for (int row = 0; row < (1 << bench.inputs.size()); ++row) {
        State state = bench.quiet;
        for (std::size_t i = 0; i < bench.inputs.size(); ++i) {
            auto source = "vin_" + lower(bench.inputs[i]);
            state.sources[source] = worker.level_alter(source, (row >> i & 1) * vdd);
        }
        double volts = worker.operating_point(bench.deck, state.alters(), {"y"}).at("y");
        if (volts > 0.9 * vdd) table.rows.push_back(1);
        else if (volts < 0.1 * vdd) table.rows.push_back(0);
        else throw std::runtime_error(bench.cell.name + ": output sits at " + std::to_string(volts) +
                                      " V for input row " + std::to_string(row) + ", not at a logic level");
    }
    return table;
}

using Sides = std::map<std::string, std::vector<std::map<std::string, int>>>;

// Searched capacitor (every copy's worth) and, when asked for, the pin's own slew
struct Found {
    double capacitor_ff = 0, pin_slew_ps = 0;
};

// Secant searches of every benched pin, group and edge in one round of side states, each copy
// loaded with copy_load_ff
std::map<SearchKey, Found> search_round(Worker& worker, const PinsBench& bench, const Sides& sides, std::size_t round,
                                        double copy_load_ff, const std::map<SearchKey, double>& seeds,
                                        bool pin_slews) {
    const auto& config = worker.config();
    const double vdd = worker.corner().vdd;
    auto pulse = worker.pulse(bench.s_ref_ps, config.capacitance_settle_ps);

    State state = bench.quiet;
    state.sources["vcap"] = worker.pulse_alter("vcap", pulse);
    for (const auto& pin : bench.pins) {
        const auto& pin_sides = sides.at(pin);
        const auto& side = pin_sides[std::min(round, pin_sides.size() - 1)];
        for (const auto& [other, level] : side) {
            auto source = "vside_" + lower(pin) + "_" + lower(other);
            state.sources[source] = worker.level_alter(source, level * vdd);
        }
        for (std::size_t g = 0; g < bench.groups.size(); ++g)
            state.capacitors["cq" + bench_tag(g, pin)] = bench.groups[g].copies * copy_load_ff;
    }

    // Start each search at one copy per fF unless a seed is given
    std::map<SearchKey, Search> searches;
    for (const auto& pin : bench.pins)
        for (std::size_t g = 0; g < bench.groups.size(); ++g)
            for (const char* edge : {"rise", "fall"}) {
                SearchKey key{g, pin, edge};
                searches[key].c = seeds.count(key) ? seeds.at(key) : 1.0 * bench.groups[g].copies;
            }
    std::vector<Probe> probes;
    for (const auto& [key, search] : searches) {
        auto name = search_name(key);
        bool rise = std::get<2>(key) == "rise";
        Edge in_edge = rise ? Edge::fall : Edge::rise, out_edge = rise ? Edge::rise : Edge::fall;
        double start = rise ? pulse.fall_start : pulse.rise_start;
        probes.push_back({"target_" + name, "delay", "drive", "c" + name.substr(1), in_edge, out_edge, start, 0});
        probes.push_back({"lumped_" + name, "delay", "drive", name, in_edge, out_edge, start, 0});
        if (pin_slews) probes.push_back({"slew_" + name, "slew", "drive", "c" + name.substr(1), in_edge, out_edge, start, 0});
    }

    // Iterate a fixed count, then require every residual within tolerance
    std::map<std::string, double> figures;
    for (int iteration = 0; iteration <= config.capacitance_iterations; ++iteration) {
        for (auto& [key, search] : searches) state.capacitors["c" + search_name(key)] = search.c;
        figures = worker.point(bench.deck, state.alters(), pulse, probes);
        for (auto& [key, search] : searches) {
            auto name = search_name(key);
            double residual = figures.at("lumped_" + name) - figures.at("target_" + name);
            if (iteration < config.capacitance_iterations) {
                search.step(residual, search.c * 1.1);
            } else if (!Search::converged(residual)) {
                throw std::runtime_error(bench.cell.name + ": capacitance search " + std::get<1>(key) + " " +
                                         std::get<2>(key) + " of " + bench.groups[std::get<0>(key)].set +
                                         " did not converge (" + std::to_string(residual) + " ps left after " +
                                         std::to_string(iteration) + " steps)");
            }
        }
    }
    std::map<SearchKey, Found> found;
    for (const auto& [key, search] : searches)
        found[key] = {search.c, pin_slews ? figures.at("slew_" + search_name(key)) : 0};
    return found;
}

}  // namespace

PinFacts run_pins(Worker& worker, const std::string& cell_name, double s_ref_ps) {
    const auto& config = worker.config();
    const int copies = config.capacitance_copies;

    // Both drivers into the configured copies, then the reference driver into each spread count
    auto reference = worker.cell(config.reference_driver);
    std::vector<CopyGroup> groups{{"reference", reference, copies},
                                  {"second", worker.cell(config.second_driver), copies}};
    const std::size_t driver_groups = groups.size();
    for (int count : config.capacitance_spread_copies) groups.push_back({copies_set(count), reference, count});
    auto bench = pins_bench(worker, cell_name, worker.cell(cell_name).inputs(), groups, s_ref_ps);

    // Function and side states from the truth table
    auto table = truth_table(worker, bench);
    auto function = kit::function_string(table);
    std::cout << bench.cell.name << ": " << bench.output << " = " << function << std::endl;
    Sides sides;
    for (const auto& pin : bench.inputs) {
        sides[pin] = kit::side_states(table, pin);
        if (sides[pin].empty()) throw std::runtime_error(bench.cell.name + ": output does not depend on " + pin);
    }

    // Load every copy as a gate in a fanout-of-four chain: a copy with an open output switches
    // so early that its Miller charge makes the result depend on the driver (inv_2 rise 4.00 fF
    // against 3.73 fF with inv_4 when open, 3.81 against 3.78 fF with a fanout-of-four load).
    // The copy load comes from the two drivers' searches alone, so the spread counts leave it as it was
    std::vector<Record> records;
    std::size_t rounds = 0;
    for (const auto& [pin, states] : sides) rounds = std::max(rounds, states.size());
    for (std::size_t round = 0; round < rounds; ++round) {
        auto open = search_round(worker, bench, sides, round, 1e-3, {}, false);
        double open_sum = 0;
        int open_count = 0;
        std::map<SearchKey, double> seeds;
        for (const auto& [key, found] : open) {
            seeds[key] = found.capacitor_ff;
            if (std::get<0>(key) >= driver_groups) continue;
            open_sum += found.capacitor_ff / groups[std::get<0>(key)].copies;
            ++open_count;
        }
        double copy_load = 4 * open_sum / open_count;
        auto searched = search_round(worker, bench, sides, round, copy_load, seeds, false);
        for (const auto& pin : bench.inputs) {
            if (round >= sides[pin].size()) continue;
            auto label = kit::side_state_label(sides[pin][round]);
            for (std::size_t g = 0; g < groups.size(); ++g)
                for (const char* edge : {"rise", "fall"}) {
                    double value = searched.at({g, pin, edge}).capacitor_ff / groups[g].copies;
                    records.push_back({"capacitance", groups[g].set, pin, "", label, edge, "", s_ref_ps, copy_load, value});
                    std::cout << bench.cell.name << " " << pin << " [" << label << "] " << edge << " capacitance ("
                              << groups[g].set << ": " << groups[g].driver.name << " into " << groups[g].copies
                              << " copies, each loaded with " << copy_load << " fF): " << value << " fF" << std::endl;
                }
        }
    }

    // Mean over every pin, edge and side state with the reference driver
    double sum = 0;
    int count = 0;
    for (const auto& record : records)
        if (record.set == "reference") sum += record.value, ++count;

    PinFacts facts;
    facts.cell = bench.cell.name;
    facts.inputs = bench.inputs;
    facts.output = bench.output;
    facts.function = function;
    facts.table = table;
    facts.cin_cell_ff = sum / count;
    facts.area_um2 = bench.cell.area();
    facts.netlist = bench.cell.netlist.filename().string();

    auto folder = worker.run_folder(bench.cell.name, "pins");
    write_records(folder / "measurements.csv", records);
    write_pin_facts(folder / "cell.json", facts);
    std::cout << bench.cell.name << ": Cin_cell " << facts.cin_cell_ff << " fF" << std::endl;
    return facts;
}

void run_drivers(Worker& worker, const std::string& cell_name, const std::string& pin, double s_ref_ps) {
    const auto& config = worker.config();
    auto pins_folder = worker.run_folder(cell_name, "pins");
    auto facts = read_pin_facts(pins_folder / "cell.json");
    if (std::find(facts.inputs.begin(), facts.inputs.end(), pin) == facts.inputs.end())
        throw std::runtime_error(cell_name + " has no input pin '" + pin + "'");
    auto written = read_records(pins_folder / "measurements.csv");

    // Every study driver into the configured copies of the one pin
    std::vector<CopyGroup> groups;
    for (const auto& name : config.capacitance_study_drivers)
        groups.push_back({name, worker.cell(name), config.capacitance_copies});
    auto bench = pins_bench(worker, cell_name, {pin}, groups, s_ref_ps);
    Sides sides{{pin, kit::side_states(facts.table, pin)}};

    std::vector<Record> records;
    for (std::size_t round = 0; round < sides[pin].size(); ++round) {
        auto label = kit::side_state_label(sides[pin][round]);

        // Take the copy load and the seeds from the pins job's reference driver at this side state
        double copy_load = 0;
        std::map<SearchKey, double> seeds;
        int edges = 0;
        for (const auto& r : written) {
            if (r.kind != "capacitance" || r.set != "reference" || r.pin != pin || r.side != label) continue;
            if (edges > 0 && r.load_ff != copy_load)
                throw std::runtime_error(cell_name + " " + pin + " [" + label + "]: the pins job loaded the copies unequally");
            copy_load = r.load_ff;
            ++edges;
            for (std::size_t g = 0; g < groups.size(); ++g) seeds[{g, pin, r.input_edge}] = r.value * groups[g].copies;
        }
        if (edges != 2 || !(copy_load > 0))
            throw std::runtime_error(cell_name + " " + pin + " [" + label + "]: the pins job holds " +
                                     std::to_string(edges) + " reference capacitances, not one per edge; rerun it");

        auto found = search_round(worker, bench, sides, round, copy_load, seeds, true);
        for (std::size_t g = 0; g < groups.size(); ++g)
            for (const char* edge : {"rise", "fall"}) {
                const auto& result = found.at({g, pin, edge});
                double value = result.capacitor_ff / groups[g].copies;
                records.push_back({"capacitance", groups[g].set, pin, "", label, edge, "", s_ref_ps, copy_load, value});
                records.push_back({"slew", groups[g].set, pin, "", label, edge, "", s_ref_ps, copy_load, result.pin_slew_ps});
                std::cout << cell_name << " " << pin << " [" << label << "] " << edge << " with " << groups[g].set
                          << ": pin slew " << result.pin_slew_ps << " ps, capacitance " << value << " fF" << std::endl;
            }
    }
    write_records(worker.run_folder(cell_name, "drivers") / pin / "measurements.csv", records);
}

void write_pin_facts(const std::filesystem::path& path, const PinFacts& facts) {
    nlohmann::json sides;
    for (const auto& pin : facts.inputs)
        for (const auto& state : kit::side_states(facts.table, pin)) sides[pin].push_back(kit::side_state_label(state));
    nlohmann::json json{{"cell", facts.cell},         {"inputs", facts.inputs},       {"output", facts.output},
                        {"function", facts.function}, {"truth_rows", facts.table.rows}, {"side_states", sides},
                        {"cin_cell_ff", facts.cin_cell_ff}, {"area_um2", facts.area_um2}, {"netlist", facts.netlist}};
    std::filesystem::create_directories(path.parent_path());
    std::ofstream file(path);
    file << json.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

PinFacts read_pin_facts(const std::filesystem::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path.string() + " is missing; run the pins job of the cell first");
    try {
        auto json = nlohmann::json::parse(file);
        PinFacts facts;
        facts.cell = json.at("cell").get<std::string>();
        facts.inputs = json.at("inputs").get<std::vector<std::string>>();
        facts.output = json.at("output").get<std::string>();
        facts.function = json.at("function").get<std::string>();
        facts.table.inputs = facts.inputs;
        facts.table.rows = json.at("truth_rows").get<std::vector<int>>();
        facts.cin_cell_ff = json.at("cin_cell_ff").get<double>();
        facts.area_um2 = json.at("area_um2").get<double>();
        facts.netlist = json.at("netlist").get<std::string>();
        if (facts.table.rows.size() != (std::size_t(1) << facts.inputs.size()) || !(facts.cin_cell_ff > 0) ||
            !std::isfinite(facts.cin_cell_ff))
            throw std::runtime_error("inconsistent truth table or input capacitance");
        return facts;
    } catch (const std::exception& error) {
        throw std::runtime_error(path.string() + " is garbled: " + error.what());
    }
}

}  // namespace opcorner::bench
