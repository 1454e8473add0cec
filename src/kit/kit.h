// Kit reader
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace opcorner::kit {

struct KitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Thresholds in percent of the supply, as the Liberty header gives them
struct Thresholds {
    double input_rise = 0, input_fall = 0;
    double output_rise = 0, output_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;
    bool operator==(const Thresholds&) const;
    bool operator!=(const Thresholds& other) const { return !(*this == other); }
};

// Units as written in the header, kept as text so they are copied unchanged
struct Units {
    std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
    std::string capacitive_load_unit;  // e.g. "1.0000000000, \"pf\""
    double capacitance_scale = 0;      // farad per Liberty capacitance unit (1e-12 for pf)
    double time_scale = 0;             // second per Liberty time unit (1e-9 for 1ns)
    bool operator==(const Units&) const;
    bool operator!=(const Units& other) const { return !(*this == other); }
};

struct Corner {
    std::string name;     // tt_025C_1v80
    std::string process;  // tt, ss, ff
    double voltage = 0;
    double temperature = 0;
    bool shipped = false;
    std::filesystem::path liberty;  // empty when not shipped
};

struct LibertyHeader {
    std::filesystem::path path;
    std::string library_name;
    Corner corner;  // from default_operating_conditions and its group
    Thresholds thresholds;
    Units units;
};

// Parses a Liberty file up to its first cell group
LibertyHeader read_liberty_header(const std::filesystem::path& path);

struct Pin {
    std::string name;
    std::string direction;  // input, output, inout
    std::string use;        // signal, power, ground
};

struct CellView {
    std::string name;  // full kit name
    double width_um = 0, height_um = 0;
    std::vector<Pin> pins;                  // LEF order
    std::vector<std::string> subckt_ports;  // SPICE port order
    std::string subckt;                     // whole .subckt ... .ends text
    std::filesystem::path netlist;          // file the subcircuit came from
    double area() const { return width_um * height_um; }
    std::vector<std::string> inputs() const;   // signal inputs, LEF order
    std::vector<std::string> outputs() const;  // signal outputs, LEF order
};

struct Kit {
    std::string name;                 // PDK variant, e.g. sky130A
    std::string library;              // sky130_fd_sc_hd
    std::filesystem::path root;       // $PDK_ROOT/sky130A
    std::filesystem::path model_library() const;  // libs.tech/combined/sky130.lib.spice
    std::filesystem::path liberty_dir() const;
    std::filesystem::path lef() const;
    std::filesystem::path spice() const;

    std::vector<LibertyHeader> headers;  // every shipped corner, sorted by name
    Thresholds thresholds;               // equal in every header
    Units units;                         // equal in every header

    const LibertyHeader* shipped(const std::string& corner) const;
    const LibertyHeader* shipped_at(const Corner& corner) const;  // same process, supply and temperature
};

// Opens a kit by PDK root and variant name, reads every shipped Liberty header and
// checks that thresholds, derate and units agree; throws KitError naming the file that differs
Kit open_kit(const std::filesystem::path& pdk_root, const std::string& name, const std::string& library);

// Reads one cell from the LEF and the SPICE file; an override netlist replaces the kit subcircuit
CellView read_cell(const Kit& kit, const std::string& cell, const std::filesystem::path& override_netlist = {});

// Lists the sections of a SPICE model library in file order
std::vector<std::string> model_sections(const std::filesystem::path& file);

// Throws KitError when a configured corner falls outside the kit's models and supply and temperature
// limits, or when its kind disagrees with the shipped Liberty files
void check_corner(const Kit& kit, const Corner& configured, bool configured_new);

// Returns "shipped" when the kit ships a corner at the same process, supply and temperature, else "new"
std::string corner_status(const Kit& kit, const Corner& configured);

// Parses a corner name of the kit's form (tt_025C_1v80, ss_n40C_1v44) into process, voltage and temperature
Corner parse_corner_name(const std::string& name);

}  // namespace opcorner::kit
