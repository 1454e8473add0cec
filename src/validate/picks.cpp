// Slowest-case picks of the stages
#include "validate/picks.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "fit/model.h"

namespace opcorner::stages {

std::map<std::string, std::string> slowest_sides(const std::vector<bench::Record>& records, double slew_ps,
                                                 double load_ff) {
    std::map<std::string, std::pair<double, std::string>> slowest;
    for (const auto& r : records) {
        if (r.kind != "delay" || r.set != "grid") continue;
        if (std::fabs(r.slew_ps - slew_ps) > 1e-6 * slew_ps || std::fabs(r.load_ff - load_ff) > 1e-6 * load_ff) continue;
        auto found = slowest.find(r.pin);
        if (found == slowest.end() || r.value > found->second.first) slowest[r.pin] = {r.value, r.side};
    }
    std::map<std::string, std::string> sides;
    for (const auto& [pin, entry] : slowest) sides[pin] = entry.second;
    return sides;
}

std::map<std::string, std::map<std::string, std::string>> slowest_sides_by_edge(
    const std::vector<bench::Record>& records, double slew_ps, double load_ff) {
    std::map<std::string, std::map<std::string, std::pair<double, std::string>>> slowest;
    for (const auto& r : records) {
        if (r.kind != "delay" || r.set != "grid") continue;
        if (std::fabs(r.slew_ps - slew_ps) > 1e-6 * slew_ps || std::fabs(r.load_ff - load_ff) > 1e-6 * load_ff) continue;
        auto& edges = slowest[r.pin];
        auto found = edges.find(r.output_edge);
        if (found == edges.end() || r.value > found->second.first) edges[r.output_edge] = {r.value, r.side};
    }
    std::map<std::string, std::map<std::string, std::string>> sides;
    for (const auto& [pin, edges] : slowest)
        for (const auto& [edge, entry] : edges) sides[pin][edge] = entry.second;
    return sides;
}

std::string arc_sense(const std::string& input_edge, const std::string& output_edge) {
    if ((input_edge != "rise" && input_edge != "fall") || (output_edge != "rise" && output_edge != "fall"))
        throw std::runtime_error("arc of edges '" + input_edge + "' and '" + output_edge + "' has no sense");
    return input_edge == output_edge ? "positive_unate" : "negative_unate";
}

std::string model_group(const std::string& output_edge, const std::string& condition) {
    if (output_edge != "rise" && output_edge != "fall") throw std::runtime_error("no output edge '" + output_edge + "'");
    if (condition.find('/') != std::string::npos)
        throw std::runtime_error("a side state's condition '" + condition + "' holds a slash");
    return condition.empty() ? output_edge : output_edge + "/" + condition;
}

std::map<std::string, SlowestSide> slowest_side_by_sense(const std::vector<bench::Record>& records,
                                                         const std::string& pin, double slew_ps, double load_ff,
                                                         const std::vector<std::string>& order) {
    // Sum of both output edges and the sense of each side state
    std::map<std::string, std::map<std::string, double>> delays;  // side, output edge
    std::map<std::string, std::string> senses;
    for (const auto& r : records) {
        if (r.kind != "delay" || r.set != "grid" || r.pin != pin) continue;
        if (std::fabs(r.slew_ps - slew_ps) > 1e-6 * slew_ps || std::fabs(r.load_ff - load_ff) > 1e-6 * load_ff) continue;
        if (std::find(order.begin(), order.end(), r.side) == order.end())
            throw std::runtime_error(pin + " [" + r.side + "] is not among the pin's side states");
        auto sense = arc_sense(r.input_edge, r.output_edge);
        if (senses.count(r.side) && senses[r.side] != sense)
            throw std::runtime_error(pin + " [" + r.side + "] gives both senses");
        senses[r.side] = sense;
        if (delays[r.side].count(r.output_edge))
            throw std::runtime_error(pin + " [" + r.side + "] has two " + r.output_edge + " delays at one point");
        delays[r.side][r.output_edge] = r.value;
    }

    // Walk the states in the pin's order so that a tie keeps the first
    std::map<std::string, std::pair<double, SlowestSide>> slowest;
    for (const auto& side : order) {
        auto found = delays.find(side);
        if (found == delays.end()) throw std::runtime_error(pin + " [" + side + "] has no delay at the point");
        const auto& edges = found->second;
        if (edges.size() != 2) throw std::runtime_error(pin + " [" + side + "] lacks an output edge at the point");
        double sum = edges.at("rise") + edges.at("fall");
        auto best = slowest.find(senses[side]);
        if (best == slowest.end()) slowest[senses[side]] = {sum, {side, false}};
        else if (sum > best->second.first) best->second = {sum, {side, false}};
        else if (sum == best->second.first) best->second.second.tie = true;
    }
    std::map<std::string, SlowestSide> out;
    for (const auto& [sense, entry] : slowest) out[sense] = entry.second;
    return out;
}

namespace {

liberty::Table empty_table(const std::vector<double>& slews, const std::vector<double>& loads) {
    liberty::Table table;
    table.index_1 = slews;
    table.index_2 = loads;
    table.values.assign(slews.size(), std::vector<double>(loads.size(), -std::numeric_limits<double>::infinity()));
    return table;
}

}  // namespace

PinTables pin_tables(const nlohmann::json& cell, const std::string& pin, double s_ref, const std::string& side) {
    auto slews = cell.at("slews_ps").get<std::vector<double>>();
    auto loads = cell.at("loads_ff").get<std::vector<double>>();
    double cin = cell.at("pins").at(pin).at("cin_ff").get<double>();
    PinTables out{empty_table(slews, loads), empty_table(slews, loads), empty_table(slews, loads),
                  empty_table(slews, loads)};
    int found = 0;
    for (const auto& arc : cell.at("arcs")) {
        if (arc.at("pin") != pin) continue;
        if (!side.empty() && arc.at("side").get<std::string>() != side) continue;
        ++found;
        const auto edge = arc.at("output_edge").get<std::string>();
        if (edge != "rise" && edge != "fall") throw std::runtime_error("arc of pin " + pin + " has output edge " + edge);
        bool rise = edge == "rise";
        auto delay = fit::Model::from_json(arc.at("delay"));
        auto slew = fit::Model::from_json(arc.at("slew"));
        auto& delay_table = rise ? out.cell_rise : out.cell_fall;
        auto& slew_table = rise ? out.rise_transition : out.fall_transition;
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                double h = loads[j] / cin, x = slews[i] / s_ref;
                delay_table.values[i][j] = std::max(delay_table.values[i][j], delay.evaluate(h, x));
                slew_table.values[i][j] = std::max(slew_table.values[i][j], slew.evaluate(h, x));
            }
    }
    if (!found) throw std::runtime_error("no arc of pin " + pin + (side.empty() ? "" : " [" + side + "]") + " in the model");
    for (auto* table : {&out.cell_rise, &out.cell_fall, &out.rise_transition, &out.fall_transition})
        for (const auto& row : table->values)
            for (double value : row)
                if (!std::isfinite(value)) throw std::runtime_error("pin " + pin + " lacks an output edge in the model");
    return out;
}

std::vector<std::string> group_sides(const nlohmann::json& cell, const std::string& pin) {
    std::set<std::string> sides;
    for (const auto& arc : cell.at("arcs"))
        if (arc.at("pin") == pin) sides.insert(arc.at("side").get<std::string>());
    if (sides.empty()) throw std::runtime_error("no arc of pin " + pin + " in the model");
    if (sides.size() == 1) return {""};
    return {sides.begin(), sides.end()};
}

std::map<PointKey, double> slowest_unseen(const std::vector<bench::Record>& records, const std::string& pin,
                                          const std::string& set, const std::string& side) {
    std::map<PointKey, double> slowest;
    for (const auto& r : records) {
        if ((r.kind != "delay" && r.kind != "slew") || r.pin != pin || r.set != set) continue;
        if (!side.empty() && r.side != side) continue;
        auto key = std::make_tuple(r.kind, r.output_edge, r.slew_ps, r.load_ff);
        auto found = slowest.find(key);
        if (found == slowest.end() || r.value > found->second) slowest[key] = r.value;
    }
    return slowest;
}

std::map<std::string, Worst> written_table_errors(const PinTables& tables, const std::map<PointKey, double>& slowest) {
    std::map<std::string, Worst> worst;
    for (const auto& [key, value] : slowest) {
        const auto& [kind, edge, slew, load] = key;
        if ((kind != "delay" && kind != "slew") || (edge != "rise" && edge != "fall"))
            throw std::runtime_error("no written table for " + kind + " output " + edge);
        const auto& table = kind == "delay" ? (edge == "rise" ? tables.cell_rise : tables.cell_fall)
                                            : (edge == "rise" ? tables.rise_transition : tables.fall_transition);
        std::string name = kind == "delay" ? "cell_" + edge : edge + "_transition";
        worst[name].take(table.interpolate(slew, load), value, slew, load);
    }
    return worst;
}

Spread capacitance_spread(const std::vector<bench::Record>& records, const std::string& pin, const std::string& driver,
                          const std::string& edge) {
    Spread spread;
    for (const auto& r : records) {
        if (r.kind != "capacitance" || r.pin != pin || r.set != driver || r.input_edge != edge) continue;
        if (!std::isfinite(r.value) || !(r.value > 0))
            throw std::runtime_error("pin " + pin + " has a capacitance that is not positive");
        if (spread.sides == 0 || r.value < spread.least) spread.least = r.value, spread.least_side = r.side;
        if (spread.sides == 0 || r.value > spread.greatest) spread.greatest = r.value, spread.greatest_side = r.side;
        ++spread.sides;
    }
    if (spread.sides == 0) throw std::runtime_error("no " + driver + " " + edge + " capacitance of pin " + pin);
    return spread;
}

CopySpread copy_spread(const std::vector<bench::Record>& records, const std::string& pin, const std::string& side,
                       const std::string& edge, int fewer, int more) {
    if (!(fewer > 0) || !(more > fewer))
        throw std::runtime_error("copy spread of " + std::to_string(fewer) + " and " + std::to_string(more) + " copies");

    // Take exactly one value of each set
    auto one = [&](const std::string& set) {
        double value = 0;
        int found = 0;
        for (const auto& r : records) {
            if (r.kind != "capacitance" || r.pin != pin || r.side != side || r.input_edge != edge || r.set != set)
                continue;
            value = r.value;
            ++found;
        }
        if (found != 1)
            throw std::runtime_error("pin " + pin + " [" + side + "] " + edge + " has " + std::to_string(found) + " " +
                                     set + " capacitances, not one");
        if (!std::isfinite(value) || !(value > 0))
            throw std::runtime_error("pin " + pin + " [" + side + "] has a " + set + " capacitance that is not positive");
        return value;
    };
    CopySpread spread;
    spread.fewer_ff = one(bench::copies_set(fewer));
    spread.configured_ff = one("reference");
    spread.more_ff = one(bench::copies_set(more));
    spread.spread_pct = 100 * (spread.fewer_ff - spread.more_ff) / spread.configured_ff;
    return spread;
}

std::set<std::string> read_pending(const std::filesystem::path& file) {
    std::ifstream stream(file);
    if (!stream) throw std::runtime_error(file.string() + " is missing");
    std::set<std::string> keys;
    for (std::string line; std::getline(stream, line);) {
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key) || key[0] == '#') continue;
        keys.insert(key);
    }
    return keys;
}

std::vector<std::string> pending_problems(const std::set<std::string>& missed, const std::set<std::string>& pending,
                                          const std::vector<std::string>& judged) {
    std::vector<std::string> problems;
    for (const auto& key : missed)
        if (!pending.count(key)) problems.push_back(key + " misses and is not listed in signoff/pending");
    for (const auto& key : judged)
        if (pending.count(key) && !missed.count(key))
            problems.push_back(key + " is listed in signoff/pending but no longer misses");
    return problems;
}

}  // namespace opcorner::stages
