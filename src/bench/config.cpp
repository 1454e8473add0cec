// Run configuration
#include "bench/config.h"

#include <toml++/toml.hpp>

#include "fit/le.h"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace opcorner::bench {

namespace {

std::string joined(const std::vector<std::string>& names) {
    std::string out;
    for (const auto& name : names) out += (out.empty() ? "" : ", ") + name;
    return out;
}

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& key) {
    auto value = node.value<T>();
    if (!value) throw ConfigError("configuration key " + key + " is missing or has the wrong type");
    return *value;
}

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::string& key) {
    auto* array = node.as_array();
    if (!array || array->empty()) throw ConfigError("configuration key " + key + " must be a list of numbers");
    std::vector<double> out;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value || !(*value > 0)) throw ConfigError("configuration key " + key + " holds a non-positive entry");
        out.push_back(*value);
    }
    if (!std::is_sorted(out.begin(), out.end()) || std::adjacent_find(out.begin(), out.end()) != out.end())
        throw ConfigError("configuration key " + key + " must rise strictly");
    return out;
}

}  // namespace

std::string FanoutEffort::text() const {
    return drivers == 1 ? std::to_string(copies) : std::to_string(copies) + "/" + std::to_string(drivers);
}

FanoutEffort parse_effort(const std::string& text) {
    auto whole = [&](const std::string& part) {
        if (part.empty() || part.size() > 4 || !std::all_of(part.begin(), part.end(), ::isdigit))
            throw ConfigError("effort '" + text + "' is not k/m or k with whole k and m");
        return std::stoi(part);
    };
    auto slash = text.find('/');
    FanoutEffort effort{whole(text.substr(0, slash)), slash == std::string::npos ? 1 : whole(text.substr(slash + 1))};
    if (effort.copies < 1 || effort.drivers < 1) throw ConfigError("effort '" + text + "' needs k and m of at least 1");
    if (std::gcd(effort.copies, effort.drivers) != 1 || (slash != std::string::npos && effort.drivers == 1))
        throw ConfigError("effort '" + text + "' is not in lowest terms");
    return effort;
}

std::vector<double> effort_values(const std::vector<FanoutEffort>& efforts) {
    std::vector<double> out;
    for (const auto& effort : efforts) out.push_back(effort.h());
    return out;
}

std::vector<double> Config::Fanout::line_efforts() const {
    auto out = effort_values(fit_efforts);
    for (double h : effort_values(unseen_efforts)) out.push_back(h);
    std::sort(out.begin(), out.end());
    return out;
}

const CornerSpec& Config::corner(const std::string& name) const {
    for (const auto& spec : corners)
        if (spec.name == name) return spec;
    throw ConfigError("corner " + name + " is not configured in " + file.string());
}

void require_corners(const Config& config, const std::vector<std::string>& names) {
    std::vector<std::string> known;
    for (const auto& spec : config.corners) known.push_back(spec.name);
    for (const auto& name : names)
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw ConfigError("unknown corner '" + name + "'; the configured corners are " + joined(known));
}

void require_cells(const Config& config, const std::vector<std::string>& names) {
    for (const auto& name : names)
        if (std::find(config.cells.begin(), config.cells.end(), name) == config.cells.end())
            throw ConfigError("unknown cell '" + name + "'; the configured cells are " + joined(config.cells));
}

Config read_config(const std::filesystem::path& file) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw ConfigError("cannot read " + file.string() + ": " + std::string(error.description()));
    }
    const toml::node_view<const toml::node> root{static_cast<const toml::node&>(table)};

    Config config;
    config.file = file;
    config.variant = required<std::string>(root["kit"]["variant"], "kit.variant");
    config.library = required<std::string>(root["kit"]["library"], "kit.library");

    auto* corners = root["corner"].as_array();
    if (!corners || corners->empty()) throw ConfigError("no [[corner]] in " + file.string());
    for (const auto& item : *corners) {
        const toml::node_view<const toml::node> node{item};
        CornerSpec spec;
        spec.name = required<std::string>(node["name"], "corner.name");
        spec.process = required<std::string>(node["process"], "corner.process");
        spec.vdd = required<double>(node["vdd"], "corner.vdd");
        spec.temperature = required<double>(node["temperature"], "corner.temperature");
        spec.role = node["role"].value_or<std::string>("");

        // Read the kind, which the kit reader checks against the shipped corners
        const std::string where = "corner " + spec.name + " in " + file.string();
        if (!node["kind"]) throw ConfigError(where + " has no kind (\"shipped\" or \"new\")");
        const auto kind = node["kind"].value<std::string>();
        if (!kind || (*kind != "shipped" && *kind != "new"))
            throw ConfigError(where + ": kind must be \"shipped\" or \"new\"" +
                              (kind ? ", not \"" + *kind + "\"" : ""));
        spec.kind = *kind;
        config.corners.push_back(spec);
    }

    auto* cells = root["cells"]["names"].as_array();
    if (!cells || cells->empty()) throw ConfigError("cells.names is missing");
    for (const auto& item : *cells) config.cells.push_back(required<std::string>(toml::node_view<const toml::node>{item}, "cells.names"));
    config.reference_driver = required<std::string>(root["cells"]["reference_driver"], "cells.reference_driver");
    config.second_driver = required<std::string>(root["cells"]["second_driver"], "cells.second_driver");
    if (auto* overrides = root["override"].as_array())
        for (const auto& item : *overrides) {
            const toml::node_view<const toml::node> node{item};
            config.overrides[required<std::string>(node["cell"], "override.cell")] =
                required<std::string>(node["netlist"], "override.netlist");
        }

    config.slew_factors = numbers(root["grid"]["slew_factors"], "grid.slew_factors");
    config.effort = numbers(root["grid"]["effort"], "grid.effort");
    config.reference_start_ps = required<double>(root["reference"]["start_ps"], "reference.start_ps");
    config.reference_iterations = int(required<int64_t>(root["reference"]["iterations"], "reference.iterations"));
    config.capacitance_copies = int(required<int64_t>(root["capacitance"]["copies"], "capacitance.copies"));
    config.capacitance_iterations = int(required<int64_t>(root["capacitance"]["iterations"], "capacitance.iterations"));
    config.capacitance_settle_ps = required<double>(root["capacitance"]["settle_ps"], "capacitance.settle_ps");
    if (!(config.capacitance_settle_ps > 0)) throw ConfigError("capacitance.settle_ps must be positive");
    auto names = [&](const toml::node_view<const toml::node>& node, const std::string& key) {
        auto* array = node.as_array();
        if (!array) throw ConfigError("configuration key " + key + " must be a list of names");
        std::vector<std::string> out;
        for (const auto& item : *array) out.push_back(required<std::string>(toml::node_view<const toml::node>{item}, key));
        return out;
    };

    // Check the copy counts of the spread and the study's drivers
    if (config.capacitance_copies < 1) throw ConfigError("capacitance.copies must be positive");
    auto spread = numbers(root["capacitance"]["spread_copies"], "capacitance.spread_copies");
    if (spread.size() != 2 || !(spread[0] < config.capacitance_copies) || !(spread[1] > config.capacitance_copies))
        throw ConfigError("capacitance.spread_copies must hold two counts, one below and one above capacitance.copies");
    for (double count : spread) {
        if (count != std::floor(count)) throw ConfigError("capacitance.spread_copies must hold whole numbers");
        config.capacitance_spread_copies.push_back(int(count));
    }
    config.capacitance_study_drivers = names(root["capacitance"]["study_drivers"], "capacitance.study_drivers");
    auto& drivers = config.capacitance_study_drivers;
    if (std::find(drivers.begin(), drivers.end(), config.reference_driver) == drivers.end())
        throw ConfigError("capacitance.study_drivers must hold the reference driver " + config.reference_driver);
    for (auto at = drivers.begin(); at != drivers.end(); ++at)
        if (std::find(at + 1, drivers.end(), *at) != drivers.end())
            throw ConfigError("capacitance.study_drivers names " + *at + " twice");
    auto& fanout = config.fanout;
    auto efforts = [&](const char* key) {
        auto* array = root["fanout"][key].as_array();
        std::string name = std::string("fanout.") + key;
        if (!array || array->empty()) throw ConfigError("configuration key " + name + " must be a list of efforts");
        std::vector<FanoutEffort> out;
        for (const auto& item : *array) {
            auto text = item.value<std::string>();
            if (!text) throw ConfigError("configuration key " + name + " holds an entry that is not a string like \"3/8\"");
            out.push_back(parse_effort(*text));
        }
        for (std::size_t i = 1; i < out.size(); ++i)
            if (!(out[i].h() > out[i - 1].h())) throw ConfigError("configuration key " + name + " must rise strictly");
        return out;
    };
    fanout.fit_efforts = efforts("fit_efforts");
    fanout.unseen_efforts = efforts("unseen_efforts");
    fanout.study_efforts = efforts("study_efforts");
    fanout.check_effort = parse_effort(required<std::string>(root["fanout"]["check_effort"], "fanout.check_effort"));
    fanout.slew_factors = numbers(root["fanout"]["slew_factors"], "fanout.slew_factors");
    fanout.copy_load = required<double>(root["fanout"]["copy_load"], "fanout.copy_load");
    fanout.settle_s_ref = required<double>(root["fanout"]["settle_s_ref"], "fanout.settle_s_ref");
    fanout.settle_tail = required<double>(root["fanout"]["settle_tail"], "fanout.settle_tail");
    fanout.check_cells = names(root["fanout"]["check_cells"], "fanout.check_cells");
    fanout.ring_cells = names(root["fanout"]["ring_cells"], "fanout.ring_cells");
    fanout.ring_pin = required<std::string>(root["fanout"]["ring_pin"], "fanout.ring_pin");
    fanout.ring_iterations = int(required<int64_t>(root["fanout"]["ring_iterations"], "fanout.ring_iterations"));
    fanout.bend_delay = required<std::string>(root["fanout"]["bend_delay"], "fanout.bend_delay");
    fanout.bend_slew = required<std::string>(root["fanout"]["bend_slew"], "fanout.bend_slew");
    for (const auto* bend : {&fanout.bend_delay, &fanout.bend_slew}) try {
            fit::bend_from_name(*bend);
        } catch (const fit::FitError& error) {
            throw ConfigError(std::string("fanout.bend_delay or fanout.bend_slew: ") + error.what());
        }
    if (fanout.fit_efforts.size() < 4)
        throw ConfigError("fanout.fit_efforts must hold at least four efforts, one more than the bent core's terms");
    if (std::find(fanout.fit_efforts.begin(), fanout.fit_efforts.end(), FanoutEffort{}) == fanout.fit_efforts.end())
        throw ConfigError("fanout.fit_efforts must hold 1, where the ring slew is found");
    std::vector<FanoutEffort> seen;
    for (const auto* list : {&fanout.fit_efforts, &fanout.unseen_efforts, &fanout.study_efforts})
        for (const auto& effort : *list) {
            for (const auto& other : seen)
                if (std::fabs(other.h() - effort.h()) <= 1e-12 * effort.h())
                    throw ConfigError("effort " + effort.text() + " stands in two of fanout.fit_efforts, "
                                      "fanout.unseen_efforts and fanout.study_efforts");
            seen.push_back(effort);
        }
    for (const auto& other : seen)
        if (std::fabs(other.h() - fanout.check_effort.h()) <= 1e-12 * other.h())
            throw ConfigError("fanout.check_effort must lie outside the fit, validation and study efforts");
    if (!(fanout.copy_load > 0) || !(fanout.settle_s_ref > 0) || !(fanout.settle_tail > 0) || fanout.ring_iterations < 1)
        throw ConfigError("fanout.copy_load, fanout.settle_s_ref, fanout.settle_tail and fanout.ring_iterations must be positive");
    if (std::find(fanout.slew_factors.begin(), fanout.slew_factors.end(), 1.0) == fanout.slew_factors.end())
        throw ConfigError("fanout.slew_factors must hold 1, where g and p are fitted");
    auto& driver = config.driver;
    driver.corner = required<std::string>(root["driver"]["corner"], "driver.corner");
    config.corner(driver.corner);
    for (const char* key : {"shares", "times"}) {
        auto* array = root["driver"][key].as_array();
        if (!array) throw ConfigError(std::string("configuration key driver.") + key + " must be a list of numbers");
        auto& out = std::string(key) == "shares" ? driver.shape.shares : driver.shape.times;
        for (const auto& item : *array) {
            auto value = item.value<double>();
            if (!value) throw ConfigError(std::string("configuration key driver.") + key + " holds a non-number");
            out.push_back(*value);
        }
    }
    try {
        driver.shape.check();
    } catch (const measure::MeasureError& error) {
        throw ConfigError(std::string("driver waveform in ") + file.string() + ": " + error.what());
    }
    config.options = required<std::string>(root["simulation"]["options"], "simulation.options");
    config.max_step_ps = required<double>(root["simulation"]["max_step_ps"], "simulation.max_step_ps");
    config.edge_spacing_ps = required<double>(root["simulation"]["edge_spacing_ps"], "simulation.edge_spacing_ps");
    if (!(config.max_step_ps > 0) || !(config.edge_spacing_ps > 0) || !(config.edge_spacing_ps <= config.max_step_ps))
        throw ConfigError("simulation.edge_spacing_ps and simulation.max_step_ps must be positive, the spacing at "
                          "most the maximum step");
    config.settle_ps = required<double>(root["simulation"]["settle_ps"], "simulation.settle_ps");
    config.settle_s_ref = required<double>(root["simulation"]["settle_s_ref"], "simulation.settle_s_ref");
    if (!(config.settle_ps > 0) || !(config.settle_s_ref > 0))
        throw ConfigError("simulation.settle_ps and simulation.settle_s_ref must be positive");
    config.basis = required<std::string>(root["fit"]["basis"], "fit.basis");

    // Check the chain files against the project folder above config/
    auto& chains = config.chains;
    chains.files = names(root["chains"]["files"], "chains.files");
    if (chains.files.empty()) throw ConfigError("chains.files names no path file");
    const auto project = std::filesystem::absolute(file).parent_path().parent_path();
    std::vector<std::string> seen_files;
    for (const auto& name : chains.files) {
        auto normal = std::filesystem::path(name).lexically_normal().string();
        if (std::find(seen_files.begin(), seen_files.end(), normal) != seen_files.end())
            throw ConfigError("chains.files names " + name + " twice");
        seen_files.push_back(normal);
        if (!std::filesystem::is_regular_file(project / name))
            throw ConfigError("chains.files names " + name + ", which is not a file in " + project.string());
    }
    chains.settle_s_ref = required<double>(root["chains"]["settle_s_ref"], "chains.settle_s_ref");
    if (!(chains.settle_s_ref > 0)) throw ConfigError("chains.settle_s_ref must be positive");
    return config;
}

}  // namespace opcorner::bench
