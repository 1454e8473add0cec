// Liberty writer
#include "liberty/library.h"

#include <cmath>
#include <cstddef>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

namespace opcorner::liberty {

namespace {

const std::set<std::string> timing_senses = {"positive_unate", "negative_unate", "non_unate"};
const std::set<std::string> pg_types = {"primary_power", "primary_ground", "nwell", "pwell"};
const std::set<std::string> supply_names = {"VPWR", "VGND", "VPB", "VNB"};

[[noreturn]] void fail(const std::string& where, const std::string& what) {
    throw std::invalid_argument("liberty: " + where + ": " + what);
}

// Ten significant digits keep every value to well under 1e-6 relative
std::string number(double value, const std::string& where) {
    if (!std::isfinite(value))
        fail(where, "value is not finite");
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string positive(double value, const std::string& where) {
    const std::string text = number(value, where);
    if (!(value > 0))
        fail(where, "must be positive, got " + text);
    return text;
}

std::string quoted(const std::string& text) {
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text;
    return "\"" + text + "\"";
}

std::string unquoted(const std::string& text) {
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

void require_text(const std::string& text, const std::string& where) {
    if (text.empty())
        fail(where, "is empty");
    if (text.find_first_of("\"\n\\") != std::string::npos)
        fail(where, "contains a quote, backslash or line break");
}

std::string list(const std::vector<double>& values, double scale, const std::string& where) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i > 0)
            text += ", ";
        text += number(values[i] * scale, where);
    }
    return text;
}

// Scale factors from ns and pF to the library units
struct Scale {
    double time = 1;
    double capacitance = 1;
};

Scale unit_scale(const kit::Units& units) {
    for (const auto& [field, text] : {std::pair<const char*, const std::string&>{"time_unit", units.time_unit},
                                      {"voltage_unit", units.voltage_unit},
                                      {"current_unit", units.current_unit},
                                      {"leakage_power_unit", units.leakage_power_unit},
                                      {"pulling_resistance_unit", units.pulling_resistance_unit},
                                      {"capacitive_load_unit", units.capacitive_load_unit}}) {
        if (text.empty())
            fail(std::string("units ") + field, "is empty");
    }

    // Voltages are written in volts as the corner gives them
    if (unquoted(units.voltage_unit) != "1V")
        fail("units voltage_unit", "must be 1V, got " + units.voltage_unit);

    if (!std::isfinite(units.time_scale) || !(units.time_scale > 0))
        fail("units time_scale", "must be positive");
    if (!std::isfinite(units.capacitance_scale) || !(units.capacitance_scale > 0))
        fail("units capacitance_scale", "must be positive");
    return {1e-9 / units.time_scale, 1e-12 / units.capacitance_scale};
}

void write_header(std::ostream& out, const Library& library) {
    const kit::Units& units = library.units;
    const kit::Thresholds& thresholds = library.thresholds;
    const kit::Corner& corner = library.corner;

    // Check the names
    require_text(library.name, "library name");
    if (library.generator.empty())
        fail("generator", "is empty");
    if (library.generator.find("*/") != std::string::npos || library.generator.find('\n') != std::string::npos)
        fail("generator", "must be one line without */");
    require_text(corner.name, "corner name");

    // Check the thresholds
    const std::pair<const char*, double> percents[] = {
        {"input_threshold_pct_rise", thresholds.input_rise},
        {"input_threshold_pct_fall", thresholds.input_fall},
        {"output_threshold_pct_rise", thresholds.output_rise},
        {"output_threshold_pct_fall", thresholds.output_fall},
        {"slew_lower_threshold_pct_rise", thresholds.slew_lower_rise},
        {"slew_lower_threshold_pct_fall", thresholds.slew_lower_fall},
        {"slew_upper_threshold_pct_rise", thresholds.slew_upper_rise},
        {"slew_upper_threshold_pct_fall", thresholds.slew_upper_fall},
    };
    for (const auto& [field, value] : percents) {
        const std::string text = number(value, field);
        if (!(value > 0 && value < 100))
            fail(field, "must lie between 0 and 100 percent, got " + text);
    }
    if (!(thresholds.slew_lower_rise < thresholds.slew_upper_rise) ||
        !(thresholds.slew_lower_fall < thresholds.slew_upper_fall))
        fail("slew thresholds", "lower must be below upper");
    positive(thresholds.slew_derate, "slew_derate_from_library");

    // Check the corner
    const std::string voltage = positive(corner.voltage, "corner voltage");
    const std::string temperature = number(corner.temperature, "corner temperature");

    // Write the library attributes
    out << "library (\"" << library.name << "\") {\n";
    out << "    /* " << library.generator << " */\n";
    out << "    technology (\"cmos\");\n";
    out << "    delay_model : table_lookup;\n";
    out << "    time_unit : " << quoted(units.time_unit) << ";\n";
    out << "    voltage_unit : " << quoted(units.voltage_unit) << ";\n";
    out << "    current_unit : " << quoted(units.current_unit) << ";\n";
    out << "    leakage_power_unit : " << quoted(units.leakage_power_unit) << ";\n";
    out << "    pulling_resistance_unit : " << quoted(units.pulling_resistance_unit) << ";\n";
    out << "    capacitive_load_unit (" << units.capacitive_load_unit << ");\n";

    // Write the thresholds
    for (const auto& [field, value] : percents)
        out << "    " << field << " : " << number(value, field) << ";\n";
    out << "    slew_derate_from_library : " << number(thresholds.slew_derate, "slew_derate_from_library") << ";\n";

    // Write the operating point
    out << "    nom_process : 1;\n";
    out << "    nom_temperature : " << temperature << ";\n";
    out << "    nom_voltage : " << voltage << ";\n";
    out << "    default_operating_conditions : \"" << corner.name << "\";\n";
    out << "    operating_conditions (\"" << corner.name << "\") {\n";
    out << "        process : 1.0;\n";
    out << "        voltage : " << voltage << ";\n";
    out << "        temperature : " << temperature << ";\n";
    out << "        tree_type : \"balanced_tree\";\n";
    out << "    }\n";

    // Write the supplies
    out << "    voltage_map (\"VPWR\", " << voltage << ");\n";
    out << "    voltage_map (\"VGND\", 0);\n";
    out << "    voltage_map (\"VPB\", " << voltage << ");\n";
    out << "    voltage_map (\"VNB\", 0);\n";
}

// Library default input edge, as a template and the table that names it
void write_driver_waveform(std::ostream& out, const DriverWaveform& driver, const Scale& scale) {
    const std::string where = "normalized_driver_waveform";
    if (driver.transitions.empty() || driver.shares.size() < 2 || driver.times.size() != driver.transitions.size())
        fail(where, "needs transitions, at least two shares and one row of times per transition");
    if (driver.shares.front() != 0 || driver.shares.back() != 1)
        fail(where, "shares must run from 0 to 1");
    for (std::size_t i = 1; i < driver.shares.size(); ++i)
        if (!(driver.shares[i] > driver.shares[i - 1]))
            fail(where, "shares must rise");
    for (std::size_t i = 0; i < driver.transitions.size(); ++i) {
        if (!(driver.transitions[i] > 0) || (i > 0 && !(driver.transitions[i] > driver.transitions[i - 1])))
            fail(where, "transitions must be positive and rise");
        const auto& row = driver.times[i];
        if (row.size() != driver.shares.size())
            fail(where, "a row of times does not match the shares");
        for (std::size_t j = 1; j < row.size(); ++j)
            if (!(row[j] > row[j - 1]))
                fail(where, "times must rise along the edge");
    }
    out << "    lu_table_template (\"driver_waveform_template\") {\n";
    out << "        variable_1 : input_net_transition;\n";
    out << "        variable_2 : normalized_voltage;\n";
    out << "        index_1 (\"" << list(driver.transitions, scale.time, where) << "\");\n";
    out << "        index_2 (\"" << list(driver.shares, 1, where) << "\");\n";
    out << "    }\n";
    out << "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
    out << "        index_1 (\"" << list(driver.transitions, scale.time, where) << "\");\n";
    out << "        index_2 (\"" << list(driver.shares, 1, where) << "\");\n";
    out << "        values (";
    for (std::size_t i = 0; i < driver.times.size(); ++i) {
        if (i > 0)
            out << ", \\\n                ";
        out << "\"" << list(driver.times[i], scale.time, where) << "\"";
    }
    out << ");\n";
    out << "    }\n";
}

std::string template_name(const Cell& cell) {
    return "tmg_" + cell.name;
}

void write_template(std::ostream& out, const Cell& cell, const Table& grid, const Scale& scale) {
    const std::string where = "cell " + cell.name + " grid";
    out << "    lu_table_template (\"" << template_name(cell) << "\") {\n";
    out << "        variable_1 : input_net_transition;\n";
    out << "        variable_2 : total_output_net_capacitance;\n";
    out << "        index_1 (\"" << list(grid.index_1, scale.time, where) << "\");\n";
    out << "        index_2 (\"" << list(grid.index_2, scale.capacitance, where) << "\");\n";
    out << "    }\n";
}

void write_table(std::ostream& out, const char* kind, const Table& table, const std::string& grid_name,
                 const Scale& scale, const std::string& where) {
    const std::string indent(20, ' ');
    out << "                " << kind << " (\"" << grid_name << "\") {\n";
    out << indent << "index_1 (\"" << list(table.index_1, scale.time, where) << "\");\n";
    out << indent << "index_2 (\"" << list(table.index_2, scale.capacitance, where) << "\");\n";
    out << indent << "values (";
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        if (i > 0)
            out << ", \\\n" << indent << "        ";
        out << "\"" << list(table.values[i], scale.time, where) << "\"";
    }
    out << ");\n";
    out << "                }\n";
}

// Every table of the cell must share the first table's grid, because they all name one template
const Table& check_grid(const Cell& cell) {
    const Table* grid = nullptr;
    for (const OutputPin& output : cell.outputs) {
        for (const TimingArc& arc : output.arcs) {
            const std::pair<const char*, const Table*> tables[] = {{"cell_rise", &arc.cell_rise},
                                                                   {"cell_fall", &arc.cell_fall},
                                                                   {"rise_transition", &arc.rise_transition},
                                                                   {"fall_transition", &arc.fall_transition}};
            for (const auto& [kind, table] : tables) {
                const std::string where =
                    "cell " + cell.name + " arc " + arc.related_pin + " to " + output.name + " " + kind;
                try {
                    table->check();
                } catch (const std::invalid_argument& error) {
                    fail(where, error.what());
                }
                if (!grid)
                    grid = table;
                else if (table->index_1 != grid->index_1 || table->index_2 != grid->index_2)
                    fail(where, "grid differs from the cell's other tables");
            }
        }
    }
    if (!grid)
        fail("cell " + cell.name, "has no timing arcs");
    return *grid;
}

void write_cell(std::ostream& out, const Cell& cell, const Scale& scale) {
    const std::string where = "cell " + cell.name;

    // Check the pins
    if (cell.inputs.empty())
        fail(where, "has no inputs");
    if (cell.outputs.empty())
        fail(where, "has no outputs");
    std::set<std::string> pin_names;
    std::set<std::string> input_names;
    for (const InputPin& input : cell.inputs) {
        require_text(input.name, where + " input name");
        if (!pin_names.insert(input.name).second)
            fail(where, "pin " + input.name + " appears twice");
        input_names.insert(input.name);
    }
    for (const OutputPin& output : cell.outputs) {
        require_text(output.name, where + " output name");
        if (!pin_names.insert(output.name).second)
            fail(where, "pin " + output.name + " appears twice");
    }

    // Check the supply pins
    std::set<std::string> pg_names;
    for (const PgPin& pg : cell.pg_pins) {
        if (!supply_names.count(pg.name) || !pg_names.insert(pg.name).second)
            fail(where, "pg_pin " + pg.name + " is unknown or appears twice");
        if (!pg_types.count(pg.pg_type))
            fail(where, "pg_pin " + pg.name + " has unknown pg_type " + pg.pg_type);
        if (!supply_names.count(pg.voltage_name))
            fail(where, "pg_pin " + pg.name + " has unknown voltage_name " + pg.voltage_name);
    }
    if (!pg_names.count("VPWR") || !pg_names.count("VGND"))
        fail(where, "needs pg_pin VPWR and VGND");

    // Write the cell and its supplies
    out << "    cell (\"" << cell.name << "\") {\n";
    out << "        area : " << positive(cell.area, where + " area") << ";\n";
    for (const PgPin& pg : cell.pg_pins) {
        out << "        pg_pin (\"" << pg.name << "\") {\n";
        out << "            pg_type : " << pg.pg_type << ";\n";
        out << "            voltage_name : \"" << pg.voltage_name << "\";\n";
        out << "        }\n";
    }

    // Write the inputs
    for (const InputPin& input : cell.inputs) {
        const std::string pin = where + " pin " + input.name;
        const std::string rise = positive(input.rise_capacitance * scale.capacitance, pin + " rise_capacitance");
        const std::string fall = positive(input.fall_capacitance * scale.capacitance, pin + " fall_capacitance");
        out << "        pin (\"" << input.name << "\") {\n";
        out << "            direction : input;\n";
        out << "            related_power_pin : \"VPWR\";\n";
        out << "            related_ground_pin : \"VGND\";\n";
        out << "            capacitance : " << number(input.capacitance() * scale.capacitance, pin) << ";\n";
        out << "            rise_capacitance : " << rise << ";\n";
        out << "            fall_capacitance : " << fall << ";\n";
        out << "            max_transition : "
            << positive(input.max_transition * scale.time, pin + " max_transition") << ";\n";
        out << "        }\n";
    }

    // Write the outputs and their arcs
    for (const OutputPin& output : cell.outputs) {
        const std::string pin = where + " pin " + output.name;
        require_text(output.function, pin + " function");
        out << "        pin (\"" << output.name << "\") {\n";
        out << "            direction : output;\n";
        out << "            function : \"" << output.function << "\";\n";
        out << "            related_power_pin : \"VPWR\";\n";
        out << "            related_ground_pin : \"VGND\";\n";
        out << "            max_capacitance : "
            << positive(output.max_capacitance * scale.capacitance, pin + " max_capacitance") << ";\n";

        if (output.arcs.empty())
            fail(pin, "has no timing arcs");
        // A related pin has one plain group, or conditional groups of distinct states and no plain one
        std::map<std::string, std::set<std::string>> conditions;
        for (const TimingArc& arc : output.arcs) {
            const std::string arc_where = where + " arc " + arc.related_pin + " to " + output.name;
            if (arc.when.empty() != arc.sdf_cond.empty()) fail(arc_where, "has a when without an sdf_cond or the reverse");
            auto& seen = conditions[arc.related_pin];
            if (seen.count("") || (!seen.empty() && arc.when.empty()) || !seen.insert(arc.when).second)
                fail(arc_where, arc.when.empty() ? "appears twice" : "repeats the condition '" + arc.when + "'");
        }
        for (const TimingArc& arc : output.arcs) {
            const std::string arc_where = where + " arc " + arc.related_pin + " to " + output.name +
                                          (arc.when.empty() ? "" : " when " + arc.when);
            if (!input_names.count(arc.related_pin))
                fail(arc_where, "related_pin is not an input of the cell");
            if (!timing_senses.count(arc.timing_sense))
                fail(arc_where, "unknown timing_sense '" + arc.timing_sense + "'");

            out << "            timing () {\n";
            out << "                related_pin : \"" << arc.related_pin << "\";\n";
            out << "                timing_type : combinational;\n";
            out << "                timing_sense : " << arc.timing_sense << ";\n";
            if (!arc.when.empty()) {
                out << "                when : \"" << arc.when << "\";\n";
                out << "                sdf_cond : \"" << arc.sdf_cond << "\";\n";
            }
            write_table(out, "cell_rise", arc.cell_rise, template_name(cell), scale, arc_where + " cell_rise");
            write_table(out, "cell_fall", arc.cell_fall, template_name(cell), scale, arc_where + " cell_fall");
            write_table(out, "rise_transition", arc.rise_transition, template_name(cell), scale,
                        arc_where + " rise_transition");
            write_table(out, "fall_transition", arc.fall_transition, template_name(cell), scale,
                        arc_where + " fall_transition");
            out << "            }\n";
        }
        out << "        }\n";
    }
    out << "    }\n";
}

}  // namespace

std::string write_liberty(const Library& library) {
    const Scale scale = unit_scale(library.units);
    std::ostringstream out;
    write_header(out, library);
    write_driver_waveform(out, library.driver, scale);
    if (library.cells.empty())
        fail("library " + library.name, "has no cells");

    // Write templates and cells apart, because every template must precede the first cell
    std::ostringstream templates;
    std::ostringstream cells;
    std::set<std::string> cell_names;
    for (const Cell& cell : library.cells) {
        require_text(cell.name, "cell name");
        if (!cell_names.insert(cell.name).second)
            fail("cell " + cell.name, "appears twice");
        if (cell.outputs.empty())
            fail("cell " + cell.name, "has no outputs");
        const Table& grid = check_grid(cell);
        write_template(templates, cell, grid, scale);
        write_cell(cells, cell, scale);
    }

    out << templates.str();
    out << cells.str();
    out << "}\n";
    return out.str();
}

void write_liberty_file(const Library& library, const std::filesystem::path& path) {
    const std::string text = write_liberty(library);

    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path());
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file)
        throw std::runtime_error("liberty: cannot open " + path.string() + " for writing");
    file << text;
    file.close();
    if (!file)
        throw std::runtime_error("liberty: writing " + path.string() + " failed");
}

}  // namespace opcorner::liberty
