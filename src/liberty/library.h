// Liberty library contents
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/table.h"

namespace opcorner::liberty {

// Times in ns and capacitances in pF in every field below; the writer formats them
struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string when, sdf_cond;  // the side state of a conditional group; empty for a plain one
    Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;
    std::vector<TimingArc> arcs;
};

struct InputPin {
    std::string name;
    double rise_capacitance = 0, fall_capacitance = 0;
    double capacitance() const { return 0.5 * (rise_capacitance + fall_capacitance); }
    double max_transition = 0;
};

struct PgPin {
    std::string name;
    std::string pg_type;  // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

struct Cell {
    std::string name;
    double area = 0;
    std::vector<PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

// normalized_driver_waveform: index_1 input transitions, index_2 shares of the swing from 0 to 1,
// values the times from the start of the edge at which each share is reached
struct DriverWaveform {
    std::vector<double> transitions;
    std::vector<double> shares;
    std::vector<std::vector<double>> times;
};

struct Library {
    std::string name;       // opcorner_sky130_fd_sc_hd__tt_025C_1v80
    std::string generator;  // comment line naming the generator and the run
    kit::Corner corner;
    kit::Thresholds thresholds;
    kit::Units units;
    DriverWaveform driver;
    std::vector<Cell> cells;
};

// Writes the library as Liberty text; throws on a malformed table or a missing field
std::string write_liberty(const Library& library);
void write_liberty_file(const Library& library, const std::filesystem::path& path);

}  // namespace opcorner::liberty
