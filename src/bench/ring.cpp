// Ring job
#include "bench/ring.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>

#include "bench/chain.h"
#include "bench/state.h"
#include "spice/deck.h"

namespace opcorner::bench {

namespace fs = std::filesystem;

namespace {

std::string node_name(std::size_t ring, int stage) { return "r" + std::to_string(ring + 1) + "_" + std::to_string(stage); }

// Side state of the ring pin with every other input high, as the fanout job's ring slew takes it
std::map<std::string, int> ring_side(const PinFacts& facts, const std::string& pin) {
    for (const auto& state : kit::side_states(facts.table, pin))
        if (std::all_of(state.begin(), state.end(), [](const auto& level) { return level.second == 1; })) return state;
    throw std::runtime_error(facts.cell + " " + pin + ": no side state has every other input high, so it makes no ring");
}

// Rise plus fall delay of the chain job's opened ring of the cell at the ring slew, per stage
double stage_pair_ps(const Worker& worker, const std::string& cell) {
    const auto& config = worker.config();
    const auto file = worker.run_folder("", "chain") / "chains.json";
    std::ifstream in(file);
    if (!in) throw std::runtime_error(file.string() + " is missing; run the chain job first");
    nlohmann::json json;
    try {
        in >> json;
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(file.string() + " is garbled: " + error.what());
    }
    for (const auto& chain : read_chains(config)) {
        bool ring = !chain.stages.empty() && std::all_of(chain.stages.begin(), chain.stages.end(), [&](const auto& stage) {
            return stage.cell == cell && stage.pin == config.fanout.ring_pin;
        });
        if (!ring) continue;
        const auto name = fs::path(chain.file).stem().string();
        double sum = 0;
        int runs = 0;
        try {
            for (const auto& run : json.at("chains").at(name).at("runs"))
                if (run.at("slew").get<std::string>() == "ring") {
                    sum += run.at("delay_ps").get<double>();
                    ++runs;
                }
        } catch (const nlohmann::json::exception& error) {
            throw std::runtime_error(file.string() + ": " + name + " is garbled: " + error.what());
        }
        if (runs != 2) throw std::runtime_error(file.string() + ": " + name + " has " + std::to_string(runs) + " ring runs, not 2");
        return sum / double(chain.stages.size());
    }
    throw std::runtime_error("no configured chain is an opened ring of " + cell + " through " + config.fanout.ring_pin);
}

}  // namespace

RingCycles ring_cycles(const std::vector<double>& crossings, int first, int last) {
    if (first < 1 || last < first) throw std::runtime_error("ring cycles must run from 1 on");
    for (std::size_t i = 1; i < crossings.size(); ++i)
        if (!(crossings[i] > crossings[i - 1])) throw std::runtime_error("ring crossings out of order");
    if (int(crossings.size()) < last + 1)
        throw std::runtime_error("the ring rose through half the supply " + std::to_string(crossings.size()) +
                                 " times, where cycle " + std::to_string(last) + " needs " + std::to_string(last + 1));
    RingCycles out;
    for (int cycle = first; cycle <= last; ++cycle) out.cycles_s.push_back(crossings[cycle] - crossings[cycle - 1]);
    double sum = 0;
    for (double cycle : out.cycles_s) sum += cycle;
    out.period_s = sum / double(out.cycles_s.size());
    auto [least, greatest] = std::minmax_element(out.cycles_s.begin(), out.cycles_s.end());
    out.spread = (*greatest - *least) / out.period_s;
    return out;
}

bool ring_settled(const RingCycles& cycles) { return std::isfinite(cycles.spread) && cycles.spread <= kSettledShare; }

std::string ring_deck(Worker& worker, const std::vector<std::string>& cells, const std::string& pin,
                      const std::map<std::string, PinFacts>& facts, int stages) {
    std::string ring, initial, saved;
    for (std::size_t r = 0; r < cells.size(); ++r) {
        const auto& cell = cells[r];
        const auto view = worker.cell(cell);
        const auto& pins = facts.at(cell);
        const auto side = ring_side(pins, pin);

        // Chain the stages and close the ring; the other inputs sit at the rails
        for (int k = 1; k <= stages; ++k) {
            std::map<std::string, std::string> nodes{{pin, node_name(r, k)},
                                                     {pins.output, node_name(r, k == stages ? 1 : k + 1)}};
            for (const auto& [other, level] : side) nodes[other] = level ? "vpwr" : "vgnd";
            ring += instance("x" + node_name(r, k), view, nodes) + "\n";
            initial += " v(" + node_name(r, k) + ")=" + short_number(k % 2 ? 0.0 : worker.corner().vdd);
        }
        saved += " v(" + node_name(r, 1) + ")";
    }
    auto values = worker.deck_values(cells);
    values["cell"] = [&] {
        std::string names;
        for (const auto& cell : cells) names += (names.empty() ? "" : " and ") + cell;
        return names;
    }();
    values["ring"] = ring;
    values["initial"] = initial.substr(1);
    values["saved"] = saved.substr(1);
    return spice::render_file(worker.project() / "decks" / "ring.sp", values);
}

void run_ring(Worker& worker) {
    const auto& config = worker.config();
    const auto& cells = config.fanout.ring_cells;
    const auto& pin = config.fanout.ring_pin;
    std::map<std::string, PinFacts> facts;
    for (const auto& cell : cells) facts[cell] = read_pin_facts(worker.run_folder(cell, "pins") / "cell.json");
    const auto deck = ring_deck(worker, cells, pin, facts, kRingStages);

    // Run long enough for the last cycle of the slowest ring, with the edge spacing throughout
    double longest = 0;
    for (const auto& cell : cells) longest = std::max(longest, kRingStages * stage_pair_ps(worker, cell));
    const double stop = 30 * longest * 1e-12, max_step = config.edge_spacing_ps * 1e-12;
    std::vector<std::string> nodes;
    for (std::size_t r = 0; r < cells.size(); ++r) nodes.push_back(node_name(r, 1));
    std::cout << "ring: " << cells.size() << " rings of " << kRingStages << " stages to " << short_number(stop * 1e12)
              << " ps at steps of " << short_number(max_step * 1e12) << " ps" << std::endl;
    auto figures = worker.free_run(deck, stop, max_step, nodes);

    // Take the mean of the configured cycles and require them settled
    nlohmann::json rings = nlohmann::json::object();
    for (std::size_t r = 0; r < cells.size(); ++r) {
        std::vector<double> crossings;
        for (int k = 1; figures.count(nodes[r] + "_" + std::to_string(k)); ++k)
            crossings.push_back(figures.at(nodes[r] + "_" + std::to_string(k)));
        RingCycles period;
        try {
            period = ring_cycles(crossings);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(cells[r] + " ring: " + error.what());
        }
        std::cout << cells[r] << " ring: period " << short_number(period.period_s * 1e12) << " ps over cycles " << kFirstCycle
                  << " to " << kLastCycle << ", spread " << short_number(100 * period.spread) << "%, " << crossings.size()
                  << " rising crossings" << std::endl;
        if (!ring_settled(period))
            throw std::runtime_error(cells[r] + " ring has not settled: cycles " + std::to_string(kFirstCycle) + " to " +
                                     std::to_string(kLastCycle) + " differ by " + short_number(100 * period.spread) +
                                     "% of their mean, over " + short_number(100 * kSettledShare) + "%");
        std::vector<double> cycles_ps;
        for (double cycle : period.cycles_s) cycles_ps.push_back(cycle * 1e12);
        rings[cells[r]] = {{"pin", pin},
                           {"period_ps", period.period_s * 1e12},
                           {"spread", period.spread},
                           {"cycles_ps", cycles_ps},
                           {"crossings", crossings.size()}};
    }

    // Write the periods for the ring gate
    const auto folder = worker.run_folder("", "ring");
    fs::create_directories(folder);
    nlohmann::json out{{"corner", worker.corner().name},
                       {"stages", kRingStages},
                       {"first_cycle", kFirstCycle},
                       {"last_cycle", kLastCycle},
                       {"stop_ps", stop * 1e12},
                       {"max_step_ps", max_step * 1e12},
                       {"rings", rings}};
    std::ofstream file(folder / "rings.json");
    file << out.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + (folder / "rings.json").string());
    std::cout << "ring: " << worker.simulated << " runs simulated, " << worker.cached << " from the cache" << std::endl;
}

}  // namespace opcorner::bench
