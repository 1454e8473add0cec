// Run configuration
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/shape.h"

namespace opcorner::bench {

struct ConfigError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct CornerSpec {
    std::string name, process, role;
    double vdd = 0, temperature = 0;
    std::string kind;  // shipped, new
};

// Effort h = copies / drivers of a fanout bench: m drivers in parallel into k copies
struct FanoutEffort {
    int copies = 1, drivers = 1;
    double h() const { return double(copies) / drivers; }
    std::string text() const;  // "3/8", or "4" for one driver
    bool operator==(const FanoutEffort& other) const { return copies == other.copies && drivers == other.drivers; }
};
// Reads "k/m" or "k" in lowest terms with k, m >= 1; throws ConfigError otherwise
FanoutEffort parse_effort(const std::string& text);
std::vector<double> effort_values(const std::vector<FanoutEffort>& efforts);

struct Config {
    std::filesystem::path file;
    std::string variant, library;
    std::vector<CornerSpec> corners;
    std::vector<std::string> cells;
    std::map<std::string, std::filesystem::path> overrides;  // cell -> netlist, relative to the project
    std::string reference_driver, second_driver;
    std::vector<double> slew_factors, effort;
    double reference_start_ps = 0;
    int reference_iterations = 0;
    int capacitance_copies = 0, capacitance_iterations = 0;
    double capacitance_settle_ps = 0;
    std::vector<int> capacitance_spread_copies;         // fewer and more copies than capacitance_copies
    std::vector<std::string> capacitance_study_drivers;  // drivers of `opcorner drivers`
    struct Fanout {
        // Efforts of the fit, of validate and of the study, and the second look's
        std::vector<FanoutEffort> fit_efforts, unseen_efforts, study_efforts;
        FanoutEffort check_effort;
        std::vector<double> slew_factors;
        double copy_load = 0, settle_s_ref = 0, settle_tail = 0;
        std::vector<std::string> check_cells, ring_cells;
        std::string ring_pin;
        int ring_iterations = 0;
        std::string bend_delay, bend_slew;  // shapes of u(h), by name
        // h of the fit and validation efforts together, rising
        std::vector<double> line_efforts() const;
    } fanout;
    struct Chains {
        std::vector<std::string> files;  // path files of the chain job, relative to the project
        double settle_s_ref = 0;         // time between a transient's two edges
    } chains;
    struct Driver {
        measure::Shape shape;
        std::string corner;  // where the shape was measured, and where the reference job holds it
    } driver;
    std::string options;
    double max_step_ps = 0, settle_ps = 0, settle_s_ref = 0;
    double edge_spacing_ps = 0;  // longest step across an edge; forced only where below max_step_ps
    std::string basis;

    const CornerSpec& corner(const std::string& name) const;  // throws ConfigError for an unknown corner
};

// Throw ConfigError with a one-line message naming the configured corners or cells when a name
// is not among them
void require_corners(const Config& config, const std::vector<std::string>& names);
void require_cells(const Config& config, const std::vector<std::string>& names);

Config read_config(const std::filesystem::path& file);

}  // namespace opcorner::bench
