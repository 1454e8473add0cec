// Worker context and cached points
#include "bench/bench.h"
#include "spice/library.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace opcorner::bench {

using measure::Edge;

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

}  // namespace

std::string Probe::text() const {
    return name + " " + kind + " " + input + " " + output + " " + measure::edge_name(input_edge) + " " +
           measure::edge_name(output_edge) + " " + number(start) + " " + number(end);
}

Worker::Worker(Config config, kit::Kit kit, const std::string& corner, std::filesystem::path build)
    : config_(std::move(config)), kit_(std::move(kit)), corner_(config_.corner(corner)), build_(std::move(build)),
      cache_(build_ / "cache") {
    levels_ = kit_levels(kit_.thresholds, corner_.vdd);

    // Hash every model file that the corner's section loads
    std::string hashes;
    for (const auto& file : spice::model_files(kit_.model_library(), corner_.process))
        hashes += spice::sha256_file(file) + "\n";
    models_hash_ = spice::sha256_hex(hashes);
}

measure::Levels kit_levels(const kit::Thresholds& thresholds, double vdd) {
    measure::Levels levels;
    levels.vdd = vdd;
    levels.input_rise = thresholds.input_rise / 100;
    levels.input_fall = thresholds.input_fall / 100;
    levels.output_rise = thresholds.output_rise / 100;
    levels.output_fall = thresholds.output_fall / 100;
    levels.slew_lower_rise = thresholds.slew_lower_rise / 100;
    levels.slew_upper_rise = thresholds.slew_upper_rise / 100;
    levels.slew_lower_fall = thresholds.slew_lower_fall / 100;
    levels.slew_upper_fall = thresholds.slew_upper_fall / 100;
    levels.slew_derate = thresholds.slew_derate;
    return levels;
}

std::filesystem::path Worker::run_folder(const std::string& cell, const std::string& job) const {
    return build_ / "run" / corner_.name / cell / job;
}

kit::CellView Worker::cell(const std::string& name) const {
    auto found = config_.overrides.find(name);
    if (found == config_.overrides.end()) return kit::read_cell(kit_, name);
    return kit::read_cell(kit_, name, project() / found->second);
}

std::map<std::string, std::string> Worker::deck_values(const std::vector<std::string>& subcircuit_cells) const {
    std::string subcircuits;
    std::vector<std::string> done;
    for (const auto& name : subcircuit_cells) {
        if (std::find(done.begin(), done.end(), name) != done.end()) continue;
        done.push_back(name);
        subcircuits += cell(name).subckt + "\n";
    }

    // Load only the kit devices that the cells use: the whole section takes about 11 s to parse
    auto devices = spice::kit_devices(subcircuits);
    auto& models = device_models_[devices];
    if (models.empty()) {
        std::string names;
        for (const auto& device : devices) names += " " + device;
        models = "* Section " + corner_.process + " of " + kit_.model_library().string() + " for" + names + "\n" +
                 spice::device_library(kit_.model_library(), corner_.process, devices);
    }
    return {{"models", models},
            {"temperature", number(corner_.temperature)},
            {"options", config_.options},
            {"vdd", number(corner_.vdd)},
            {"corner", corner_.name},
            {"subcircuits", subcircuits}};
}

Pulse Worker::pulse(double slew_ps, double settle_ps, bool straight) const {
    Pulse p;
    p.slew_ps = slew_ps;
    p.straight = straight;
    double slew = slew_ps * 1e-12;
    if (straight) {
        p.rise_ramp = measure::ramp_time(slew, measure::Edge::rise, levels_);
        p.fall_ramp = measure::ramp_time(slew, measure::Edge::fall, levels_);
    } else {
        p.rise_edge = measure::scaled_edge(config_.driver.shape, slew, measure::Edge::rise, levels_);
        p.fall_edge = measure::scaled_edge(config_.driver.shape, slew, measure::Edge::fall, levels_);
        p.rise_ramp = p.rise_edge.back().first;
        p.fall_ramp = p.fall_edge.back().first;
    }
    // Scale the sweep settle with s_ref, because a slow corner needs longer for its slowest
    // output (mux2i_1 S into h = 16 at 1.40 V reaches 96% of its rail only after 3 ns)
    if (!(settle_ps > 0)) {
        if (!(sweep_settle_ps_ > 0))
            sweep_settle_ps_ = config_.settle_s_ref * read_reference(build_, corner_.name);
        settle_ps = sweep_settle_ps_;
    }
    double settle = settle_ps * 1e-12;
    p.rise_start = 50e-12;
    p.fall_start = p.rise_start + p.rise_ramp + settle + p.rise_ramp;
    p.stop = p.fall_start + p.fall_ramp + settle + p.fall_ramp;
    p.max_step = config_.max_step_ps * 1e-12;
    return p;
}

std::string Worker::pulse_alter(const std::string& source, const Pulse& p) const {
    if (p.straight) {
        double width = p.fall_start - p.rise_start - p.rise_ramp;
        return "alter @" + source + "[pulse] = [ 0 " + number(corner_.vdd) + " " + number(p.rise_start) + " " +
               number(p.rise_ramp) + " " + number(p.fall_ramp) + " " + number(width) + " " + number(4 * p.stop) +
               " ]";
    }

    // Hold the rail from time zero, then both edges; the source keeps its last value to the end
    std::string points = "0 0";
    for (const auto& [time, share] : p.rise_edge)
        points += " " + number(p.rise_start + time) + " " + number(share * corner_.vdd);
    for (const auto& [time, share] : p.fall_edge)
        points += " " + number(p.fall_start + time) + " " + number(share * corner_.vdd);
    return "alter @" + source + "[pwl] = [ " + points + " ]";
}

// Put a held source's pulse corners a second away: corners of two sources a rounding error
// apart stop ngspice with "Timestep too small"
std::string Worker::level_alter(const std::string& source, double volts) const {
    return "alter @" + source + "[pulse] = [ " + number(volts) + " " + number(volts) + " 1 1e-12 1e-12 1 2 ]";
}

void Worker::ensure_loaded(const std::string& deck) {
    if (cache_only) throw CacheMiss("a point is not in the cache");
    if (loaded_deck_.empty()) {
        auto& session = spice::Session::instance();
        std::cout << "loading circuit and models" << std::endl;
        auto started = std::chrono::steady_clock::now();
        session.load(deck);
        load_seconds += seconds_since(started);
        loaded_deck_ = deck;
    } else if (loaded_deck_ != deck) {
        throw spice::SpiceError("a worker holds one circuit; a second deck was refused");
    }
}

std::vector<spice::Stretch> edge_stretches(const std::vector<Probe>& probes, const Pulse& pulse,
                                           const measure::Levels& levels, const std::vector<double>& shape_shares,
                                           double spacing) {
    if (!(spacing > 0)) throw std::runtime_error("the edge spacing must be positive");
    if (!(spacing < pulse.max_step)) return {};

    // One stretch per edge start, open until the next edge on any of its nodes: the chains of one
    // transient switch at starts of their own
    std::vector<double> starts;
    for (const auto& probe : probes)
        if (std::find(starts.begin(), starts.end(), probe.start) == starts.end()) starts.push_back(probe.start);
    std::sort(starts.begin(), starts.end());
    std::vector<std::set<std::string>> nodes(starts.size());
    for (const auto& probe : probes) {
        auto& set = nodes[std::find(starts.begin(), starts.end(), probe.start) - starts.begin()];
        if (probe.kind == "charge") continue;
        for (const auto& node : {probe.input, probe.output})
            if (!node.empty()) set.insert(node);
    }
    std::vector<spice::Stretch> stretches;
    for (std::size_t i = 0; i < starts.size(); ++i) {
        double deadline = pulse.stop;
        for (std::size_t j = i + 1; j < starts.size() && deadline == pulse.stop; ++j)
            if (std::any_of(nodes[j].begin(), nodes[j].end(), [&](const std::string& node) { return nodes[i].count(node); }))
                deadline = starts[j];
        stretches.push_back({starts[i], deadline, spacing, {}});
    }

    // Watch each measured node past its last threshold and the margin
    auto watch = [&](spice::Stretch& stretch, const std::string& node, Edge edge, double share) {
        bool rising = edge == Edge::rise;
        double level = rising ? std::min(share + kStretchMargin, 0.99) : std::max(share - kStretchMargin, 0.01);
        stretch.watches.push_back({node, level * levels.vdd, rising});
    };
    for (const auto& probe : probes) {
        auto& stretch = stretches[std::find(starts.begin(), starts.end(), probe.start) - starts.begin()];
        bool rising = probe.output_edge == Edge::rise;
        if (probe.kind == "delay") {
            watch(stretch, probe.input, probe.input_edge,
                  probe.input_edge == Edge::rise ? levels.input_rise : levels.input_fall);
            watch(stretch, probe.output, probe.output_edge, rising ? levels.output_rise : levels.output_fall);
        } else if (probe.kind == "slew") {
            watch(stretch, probe.output, probe.output_edge, rising ? levels.slew_upper_rise : levels.slew_lower_fall);
        } else if (probe.kind == "shape") {
            if (shape_shares.empty()) throw std::runtime_error("a shape probe needs the shares it measures");
            double last = shape_shares.back();
            watch(stretch, probe.output, probe.output_edge, rising ? last : 1 - last);
        }
    }
    return stretches;
}

std::optional<std::map<std::string, double>> Worker::from_cache(const std::string& deck, const std::string& commands,
                                                               std::string& key) {
    key = spice::point_key(deck, commands, models_hash_, spice::Session::instance().version());
    auto found = cache_.find(key);
    if (found) ++cached;
    return found;
}

spice::Waveforms Worker::run_transient(const std::string& deck, const std::vector<std::string>& alters, double stop,
                                       double max_step, const std::vector<std::string>& vectors,
                                       const std::vector<spice::Stretch>& stretches, bool initial_conditions) {
    ensure_loaded(deck);
    auto started = std::chrono::steady_clock::now();
    auto waves = spice::Session::instance().transient(alters, max_step, stop, max_step, vectors, stretches,
                                                      initial_conditions);
    transient_seconds += seconds_since(started);
    ++simulated;
    ++transients;
    return waves;
}

std::map<std::string, double> Worker::point(const std::string& deck, const std::vector<std::string>& alters,
                                            const Pulse& p, const std::vector<Probe>& probes) {
    auto stretches = edge_stretches(probes, p, levels_, config_.driver.shape.shares, config_.edge_spacing_ps * 1e-12);
    std::string commands;
    for (const auto& line : alters) commands += line + "\n";
    commands += "tran " + number(p.max_step) + " " + number(p.stop) + " 0 " + number(p.max_step) + "\n";
    if (!stretches.empty())
        commands += "forced " + number(config_.edge_spacing_ps * 1e-12) + " margin " + number(kStretchMargin) + "\n";
    for (const auto& probe : probes) commands += probe.text() + "\n";
    commands += "measure revision " + std::to_string(kMeasureRevision) + "\n";
    std::string key;
    if (auto found = from_cache(deck, commands, key)) return *found;

    std::vector<std::string> vectors;
    for (const auto& probe : probes)
        for (const auto& node : {probe.input, probe.output})
            if (!node.empty() && std::find(vectors.begin(), vectors.end(), node) == vectors.end())
                vectors.push_back(node);
    auto waves = run_transient(deck, alters, p.stop, p.max_step, vectors, stretches, false);

    std::map<std::string, double> figures;
    for (const auto& probe : probes) {
        const auto& out = waves.node(probe.output);
        double value = 0;
        if (probe.kind == "charge") {
            value = measure::charge(waves.time, out, probe.start, probe.end);
        } else {
            // Check that the output sat at its starting rail before the edge
            double level = 0;
            for (std::size_t i = 0; i < waves.time.size() && waves.time[i] <= probe.start; ++i) level = out[i];
            double expected = probe.output_edge == measure::Edge::rise ? 0 : corner_.vdd;
            if (std::fabs(level - expected) > 0.05 * corner_.vdd)
                throw measure::MeasureError(probe.name + ": output " + probe.output + " sat at " + number(level) +
                                            " V before the edge, not settled at its rail");
            if (probe.kind == "delay")
                value = measure::delay(waves.time, waves.node(probe.input), probe.input_edge, out, probe.output_edge,
                                       levels_, probe.start) * 1e12;
            else if (probe.kind == "slew")
                value = measure::slew(waves.time, out, probe.output_edge, levels_, probe.start) * 1e12;
            else if (probe.kind == "shape") {
                // Store the edge's normalized time at each configured share as NAME_INDEX
                auto shape = measure::measure_shape(waves.time, out, probe.output_edge, levels_,
                                                    config_.driver.shape.shares, probe.start);
                for (std::size_t i = 0; i < shape.times.size(); ++i)
                    figures[probe.name + "_" + std::to_string(i)] = shape.times[i];
                continue;
            } else
                throw measure::MeasureError("unknown probe kind " + probe.kind);
        }
        figures[probe.name] = value;
    }
    cache_.store(key, figures);
    return figures;
}

std::map<std::string, double> Worker::operating_point(const std::string& deck, const std::vector<std::string>& alters,
                                                      const std::vector<std::string>& nodes) {
    std::string commands;
    for (const auto& line : alters) commands += line + "\n";
    commands += "op";
    for (const auto& node : nodes) commands += " " + node;
    std::string key;
    if (auto found = from_cache(deck, commands, key)) return *found;
    ensure_loaded(deck);
    auto values = spice::Session::instance().operating_point(alters, nodes);
    ++simulated;
    cache_.store(key, values);
    return values;
}

std::map<std::string, double> Worker::free_run(const std::string& deck, double stop, double max_step,
                                               const std::vector<std::string>& nodes) {
    std::string commands = "tran " + number(max_step) + " " + number(stop) + " 0 " + number(max_step) + " uic\n";
    for (const auto& node : nodes) commands += "rising crossings of " + node + " at half the supply\n";
    commands += "measure revision " + std::to_string(kMeasureRevision) + "\n";
    std::string key;
    if (auto found = from_cache(deck, commands, key)) return *found;
    auto waves = run_transient(deck, {}, stop, max_step, nodes, {}, true);

    // Take every rising crossing of each node, each found after the one before
    std::map<std::string, double> figures;
    for (const auto& node : nodes) {
        const auto& values = waves.node(node);
        double from = 0;
        for (int count = 1;; ++count) {
            double at = 0;
            try {
                at = measure::crossing(waves.time, values, 0.5 * corner_.vdd, Edge::rise, from);
            } catch (const measure::MeasureError&) {
                break;
            }
            figures[node + "_" + std::to_string(count)] = at;
            from = std::nextafter(at, 1.0);
        }
        if (!figures.count(node + "_1")) throw measure::MeasureError(node + " never rose through half the supply");
    }
    cache_.store(key, figures);
    return figures;
}

void Worker::write_stats(const std::filesystem::path& path) const {
    nlohmann::json stats{{"transients", transients}, {"cached", cached}, {"transient_s", transient_seconds},
                         {"model_load_s", load_seconds}, {"operating_points", simulated - transients}};
    std::filesystem::create_directories(path.parent_path());
    std::ofstream file(path);
    file << stats.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

std::string instance(const std::string& name, const kit::CellView& cell, const std::map<std::string, std::string>& nodes) {
    std::string line = name;
    for (const auto& port : cell.subckt_ports) {
        std::string node;
        if (port == "VGND" || port == "VNB") node = "vgnd";
        else if (port == "VPWR" || port == "VPB") node = "vpwr";
        else {
            auto found = nodes.find(port);
            if (found == nodes.end()) throw std::runtime_error(name + ": port " + port + " of " + cell.name + " is unconnected");
            node = found->second;
        }
        line += " " + node;
    }
    return line + " " + cell.name;
}

kit::CellView parallel_copies(const kit::CellView& cell, int copies) {
    if (copies < 1) throw std::runtime_error(cell.name + ": " + std::to_string(copies) + " parallel copies");
    kit::CellView out = cell;
    out.name = cell.name + "_x" + std::to_string(copies);
    out.subckt.clear();
    std::istringstream lines(cell.subckt);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty() || fields[0][0] == '*') {
            out.subckt += line + "\n";
            continue;
        }
        auto first = fields[0];
        std::transform(first.begin(), first.end(), first.begin(), [](unsigned char c) { return std::tolower(c); });

        // Rename the subcircuit
        if (first == ".subckt" || first == ".ends") {
            if (fields.size() > 1 && fields[1] != cell.name)
                throw std::runtime_error(cell.name + ": subcircuit line names " + fields[1]);
            out.subckt += fields[0] + (first == ".subckt" || fields.size() > 1 ? " " + out.name : "");
            for (std::size_t i = 2; i < fields.size(); ++i) out.subckt += " " + fields[i];
            out.subckt += "\n";
            continue;
        }

        // Multiply each kit device
        bool device = first[0] == 'x' && std::any_of(fields.begin() + 1, fields.end(), [](const std::string& word) {
                          return word.rfind("sky130_fd_pr__", 0) == 0;
                      });
        if (!device) throw std::runtime_error(cell.name + ": cannot multiply the line '" + line + "'");
        for (const auto& word : fields)
            if (word.size() > 2 && (word[0] == 'm' || word[0] == 'M') && word[1] == '=')
                throw std::runtime_error(cell.name + ": the line '" + line + "' has a multiplier already");
        out.subckt += line + " m=" + std::to_string(copies) + "\n";
    }
    return out;
}

}  // namespace opcorner::bench
