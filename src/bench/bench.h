// Characterisation jobs
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
#include "bench/records.h"
#include "kit/kit.h"
#include "measure/waveform.h"
#include "spice/cache.h"
#include "spice/session.h"

namespace opcorner::bench {

// What one transient measures: a delay or slew between named nodes, or a charge
struct Probe {
    std::string name;
    std::string kind;  // delay, slew, charge
    std::string input, output;
    measure::Edge input_edge = measure::Edge::rise, output_edge = measure::Edge::rise;
    double start = 0, end = 0;  // s
    std::string text() const;
};

// Input pulse of one point: rises at start, falls after settling
struct Pulse {
    double slew_ps = 0;
    double rise_start = 0, fall_start = 0, stop = 0, max_step = 0;  // s
    double rise_ramp = 0, fall_ramp = 0;                              // s
};

class Worker {
public:
    Worker(Config config, kit::Kit kit, const std::string& corner, std::filesystem::path build);

    const Config& config() const { return config_; }
    const kit::Kit& kit() const { return kit_; }
    const CornerSpec& corner() const { return corner_; }
    const measure::Levels& levels() const { return levels_; }
    std::filesystem::path project() const { return std::filesystem::absolute(config_.file).parent_path().parent_path(); }
    std::filesystem::path run_folder(const std::string& cell, const std::string& job) const;

    Pulse pulse(double slew_ps) const;
    std::string pulse_alter(const std::string& source, const Pulse& pulse) const;
    std::string level_alter(const std::string& source, double volts) const;

    // Runs one transient, or finds it in the cache; the deck is loaded on the first miss
    std::map<std::string, double> point(const std::string& deck, const std::vector<std::string>& alters,
                                        const Pulse& pulse, const std::vector<Probe>& probes);
    std::map<std::string, double> operating_point(const std::string& deck, const std::vector<std::string>& alters,
                                                  const std::vector<std::string>& nodes);

    std::map<std::string, std::string> deck_values(const std::vector<std::string>& subcircuit_cells) const;
    kit::CellView cell(const std::string& name) const;

    int simulated = 0, cached = 0;

private:
    void ensure_loaded(const std::string& deck);

    Config config_;
    kit::Kit kit_;
    CornerSpec corner_;
    measure::Levels levels_;
    std::filesystem::path build_;
    spice::Cache cache_;
    std::string models_hash_;
    std::string loaded_deck_;
};

// Instance line of a kit cell with its signal pins on the given nodes and its supplies on the rails
std::string instance(const std::string& name, const kit::CellView& cell, const std::map<std::string, std::string>& nodes);

// Reference slew s_ref in ps from the driver's fanout-of-four fixed point
double run_reference(Worker& worker);
double read_reference(const std::filesystem::path& build, const std::string& corner);

// Truth table, pin capacitance, capacitor sweep and unseen points of one cell
void run_capacitor(Worker& worker, const std::string& cell, double s_ref_ps);

}  // namespace opcorner::bench
