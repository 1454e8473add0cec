// Characterisation jobs
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bench/config.h"
#include "bench/records.h"
#include "kit/kit.h"
#include "kit/logic.h"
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

// Part of every cached point's key; raise it when the way a figure is measured from the
// waveforms changes, so that no figure of the old method is reused (2: crossings by parabola,
// 3: input edges of the driver waveform)
constexpr int kMeasureRevision = 3;

// Input pulse of one point: rises at start, falls after settling. Its edges take the configured
// driver waveform, or straight ramps where straight is set; a ramp lasts from the first to the
// last point of its edge
struct Pulse {
    double slew_ps = 0;
    double rise_start = 0, fall_start = 0, stop = 0, max_step = 0;  // s
    double rise_ramp = 0, fall_ramp = 0;                              // s
    bool straight = false;
    std::vector<std::pair<double, double>> rise_edge, fall_edge;      // s from the edge's start, share
};

// Points are forced across each edge until every measured node lies this share of the swing past
// its last threshold, so that each crossing has forced samples on both sides
constexpr double kStretchMargin = 0.05;

// Forced stretches of one transient: one per input edge at the configured spacing, watching the
// nodes of the probes that start there, each open until the next edge on one of those nodes. None
// when the spacing is not below the maximum step
std::vector<spice::Stretch> edge_stretches(const std::vector<Probe>& probes, const Pulse& pulse,
                                           const measure::Levels& levels, const std::vector<double>& shape_shares,
                                           double spacing);

// A point that a cache-only worker would have to simulate
struct CacheMiss : std::runtime_error {
    using std::runtime_error::runtime_error;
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

    // Input pulse whose edges are held apart by settle_ps, or by default by the sweep settle time
    // of simulation.settle_s_ref times the corner's s_ref
    Pulse pulse(double slew_ps, double settle_ps = 0, bool straight = false) const;
    std::string pulse_alter(const std::string& source, const Pulse& pulse) const;
    std::string level_alter(const std::string& source, double volts) const;

    // Runs one transient, or finds it in the cache; the deck is loaded on the first miss
    std::map<std::string, double> point(const std::string& deck, const std::vector<std::string>& alters,
                                        const Pulse& pulse, const std::vector<Probe>& probes);
    std::map<std::string, double> operating_point(const std::string& deck, const std::vector<std::string>& alters,
                                                  const std::vector<std::string>& nodes);

    // Runs a free-running circuit from the deck's .ic values to stop with steps of at most
    // max_step, or finds it in the cache, and returns the times of every rising crossing of half
    // the supply on each node, as "NODE_1", "NODE_2" and so on
    std::map<std::string, double> free_run(const std::string& deck, double stop, double max_step,
                                           const std::vector<std::string>& nodes);

    std::map<std::string, std::string> deck_values(const std::vector<std::string>& subcircuit_cells) const;
    kit::CellView cell(const std::string& name) const;

    // Counts and times of this worker's runs; with cache_only set, a miss throws CacheMiss
    // before any circuit is loaded
    bool cache_only = false;
    int simulated = 0, cached = 0, transients = 0;
    double transient_seconds = 0, load_seconds = 0;
    void write_stats(const std::filesystem::path& path) const;

private:
    void ensure_loaded(const std::string& deck);

    // Cached figures of a point, counted; key is set for storing a run's figures
    std::optional<std::map<std::string, double>> from_cache(const std::string& deck, const std::string& commands,
                                                            std::string& key);
    spice::Waveforms run_transient(const std::string& deck, const std::vector<std::string>& alters, double stop,
                                   double max_step, const std::vector<std::string>& vectors,
                                   const std::vector<spice::Stretch>& stretches, bool initial_conditions);

    Config config_;
    kit::Kit kit_;
    CornerSpec corner_;
    measure::Levels levels_;
    std::filesystem::path build_;
    spice::Cache cache_;
    std::string models_hash_;
    std::string loaded_deck_;
    mutable double sweep_settle_ps_ = 0;
    mutable std::map<std::set<std::string>, std::string> device_models_;
};

// The cell as k copies in parallel: its subcircuit renamed, with every kit device given m = k.
// Throws on a line that is not a kit device, because such a line would not be multiplied
kit::CellView parallel_copies(const kit::CellView& cell, int copies);

// The kit's thresholds as fractions of the supply
measure::Levels kit_levels(const kit::Thresholds& thresholds, double vdd);

// Instance line of a kit cell with its signal pins on the given nodes and its supplies on the rails
std::string instance(const std::string& name, const kit::CellView& cell, const std::map<std::string, std::string>& nodes);

// Reference slew s_ref in ps from the driver's fanout-of-four fixed point, started from
// reference.start_ps at kNominalSupply and scaled by kNominalSupply over the corner's supply
constexpr double kNominalSupply = 1.80;
double run_reference(Worker& worker);
// True when the last fixed-point step is within 1% of s_ref or 0.2 ps
bool reference_converged(double s_ref_ps, double residual_ps);
double read_reference(const std::filesystem::path& build, const std::string& corner);

// The reference job also drives a chain of kChainStages drivers, the last loaded by one more
// copy, from a straight edge at s_ref, and measures the driver waveform at stage kShapeStage,
// whose edges no longer depend on the chain's input edge
constexpr int kChainStages = 6, kShapeStage = 4;
// Largest share of the swing by which a measured waveform may move at a configured time
constexpr double kShapeTolerance = 0.005;
// True when a move is larger than kShapeTolerance; throws on a move that is not finite
bool shape_is_stale(const measure::ShapeMove& move);
// Driver waveform measured by the corner's reference job; throws when missing or garbled
measure::Shape read_reference_shape(const std::filesystem::path& build, const std::string& corner);

// What the pins job found: function, side states and the mean input capacitance
struct PinFacts {
    std::string cell, output, function, netlist;
    std::vector<std::string> inputs;
    kit::TruthTable table;
    double cin_cell_ff = 0, area_um2 = 0;
};
void write_pin_facts(const std::filesystem::path& path, const PinFacts& facts);
PinFacts read_pin_facts(const std::filesystem::path& path);  // throws when missing or garbled

// Truth table and pin capacitance of every side state of every pin, with both drivers into the
// configured copies and with the reference driver into each spread count
PinFacts run_pins(Worker& worker, const std::string& cell, double s_ref_ps);

// Pin capacitance and the pin's own slew of one pin with every study driver, at every side
// state and with the pins job's copy loads; writes to drivers/PIN/ of the cell's run folder
void run_drivers(Worker& worker, const std::string& cell, const std::string& pin, double s_ref_ps);

// Capacitor sweep and unseen points of every side state; reads the pins job's facts
void run_capacitor(Worker& worker, const std::string& cell, double s_ref_ps);

// Fanout sweep of one pin: every side state at the fit, unseen and second-look efforts and, for
// the ring cells, the ring's fixed-point slew, with the state whose g and p the pin reports;
// reads the capacitor job. Each pin's job writes to fanout/PIN/ of the
// cell's run folder, and read_fanout_records joins them. With study set it runs the study
// efforts alone and writes to fanout_study/PIN/
void run_fanout(Worker& worker, const std::string& cell, const std::string& pin, double s_ref_ps, bool study = false);
// Time between the edges of a pin's fanout transient: settle_s_ref s_ref, or settle_tail times the
// pin's slowest delay plus slew at the capacitor sweep's largest load and the largest fanout slew,
// scaled by the pin's largest capacitance over Cin_cell, whichever is longer. Throws when the sweep
// or the pin capacitance is missing
double fanout_settle_ps(const Config& config, const std::vector<Record>& sweep, const std::vector<Record>& pin_records,
                        const PinFacts& pins, const std::string& pin, double s_ref_ps, double largest_load_ff);
std::vector<Record> read_fanout_records(const std::filesystem::path& folder, const std::vector<std::string>& inputs);

}  // namespace opcorner::bench
