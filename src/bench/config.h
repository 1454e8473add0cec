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
        std::vector<double> copies, fit_copies, slew_factors;
        double check_copies = 0, copy_load = 0, settle_s_ref = 0;
        std::vector<std::string> check_cells, ring_cells;
        std::string ring_pin;
        int ring_iterations = 0;
    } fanout;
    struct Driver {
        measure::Shape shape;
        std::string corner;  // where the shape was measured, and where the reference job holds it
    } driver;
    std::string options;
    double max_step_ps = 0, settle_ps = 0, settle_s_ref = 0;
    std::string basis;

    const CornerSpec& corner(const std::string& name) const;  // throws ConfigError for an unknown corner
};

// Throw ConfigError with a one-line message naming the configured corners or cells when a name
// is not among them
void require_corners(const Config& config, const std::vector<std::string>& names);
void require_cells(const Config& config, const std::vector<std::string>& names);

Config read_config(const std::filesystem::path& file);

}  // namespace opcorner::bench
