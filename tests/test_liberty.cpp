// Liberty writer tests
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <unistd.h>
#include <vector>

#include "liberty/library.h"

namespace fs = std::filesystem;
using namespace opcorner::liberty;

namespace {

const std::string inverter = "sky130_fd_sc_hd__inv_2";
const std::string nand = "sky130_fd_sc_hd__nand2_1";
const std::string library_name = "opcorner_sky130_fd_sc_hd__tt_100C_1v80";

Table make_table(const std::vector<double>& slews, const std::vector<double>& loads, double offset) {
    Table table;
    table.index_1 = slews;
    table.index_2 = loads;
    for (double slew : slews) {
        std::vector<double> row;
        for (double load : loads)
            row.push_back(offset + 0.3 * slew + 4.0 * load + 0.5 * slew * load);
        table.values.push_back(row);
    }
    return table;
}

TimingArc make_arc(const std::string& pin, const std::vector<double>& slews, const std::vector<double>& loads,
                   double offset) {
    TimingArc arc;
    arc.related_pin = pin;
    arc.timing_sense = "negative_unate";
    arc.cell_rise = make_table(slews, loads, offset);
    arc.cell_fall = make_table(slews, loads, offset + 0.001);
    arc.rise_transition = make_table(slews, loads, offset + 0.002);
    arc.fall_transition = make_table(slews, loads, offset + 0.003);
    return arc;
}

std::vector<PgPin> supply_pins() {
    return {{"VGND", "primary_ground", "VGND"},
            {"VNB", "pwell", "VNB"},
            {"VPB", "nwell", "VPB"},
            {"VPWR", "primary_power", "VPWR"}};
}

// One inverter on a 3 x 3 grid and one two-input cell on a 4 x 3 grid
Library make_library() {
    Library library;
    library.name = library_name;
    library.generator = "opcorner liberty test library";
    library.corner.name = "tt_100C_1v80";
    library.corner.process = "tt";
    library.corner.voltage = 1.8;
    library.corner.temperature = 100;

    // Set thresholds apart from each other so a swapped field shows
    library.thresholds.input_rise = 51;
    library.thresholds.input_fall = 52;
    library.thresholds.output_rise = 53;
    library.thresholds.output_fall = 54;
    library.thresholds.slew_lower_rise = 21;
    library.thresholds.slew_lower_fall = 22;
    library.thresholds.slew_upper_rise = 81;
    library.thresholds.slew_upper_fall = 82;
    library.thresholds.slew_derate = 0.9;

    library.units.time_unit = "1ns";
    library.units.voltage_unit = "1V";
    library.units.current_unit = "1mA";
    library.units.leakage_power_unit = "1nW";
    library.units.pulling_resistance_unit = "1kohm";
    library.units.capacitive_load_unit = "1.0000000000, \"pf\"";
    library.units.capacitance_scale = 1e-12;
    library.units.time_scale = 1e-9;

    library.driver.transitions = {0.01, 0.1, 0.5};
    library.driver.shares = {0, 0.2, 0.5, 0.8, 1};
    for (double transition : library.driver.transitions)
        library.driver.times.push_back({0, 0.4 * transition, 0.9 * transition, 1.4 * transition, 2.2 * transition});

    const std::vector<double> inverter_slews = {0.01, 0.1, 0.5};
    const std::vector<double> inverter_loads = {0.001, 0.004, 0.016};
    Cell inv;
    inv.name = inverter;
    inv.area = 3.7536;
    inv.pg_pins = supply_pins();
    inv.inputs = {{"A", 0.0026, 0.0024, 0.5}};
    OutputPin y{"Y", "!A", 0.016, {make_arc("A", inverter_slews, inverter_loads, 0.02)}};
    y.arcs[0].cell_rise.values[1][2] = 0.123456789123;
    y.arcs[0].cell_fall.values[0][0] = -1.5e-7;
    inv.outputs = {y};
    library.cells.push_back(inv);

    const std::vector<double> nand_slews = {0.01, 0.05, 0.2, 0.6};
    const std::vector<double> nand_loads = {0.002, 0.008, 0.032};
    Cell two_input;
    two_input.name = nand;
    two_input.area = 3.7536;
    two_input.pg_pins = supply_pins();
    two_input.inputs = {{"A", 0.0023, 0.0025, 0.6}, {"B", 0.0024, 0.0024, 0.6}};
    two_input.outputs = {{"Y", "!(A&B)", 0.032,
                          {make_arc("A", nand_slews, nand_loads, 0.03), make_arc("B", nand_slews, nand_loads, 0.04)}}};
    library.cells.push_back(two_input);
    return library;
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

void expect_contains(const std::string& text, const std::string& part) {
    EXPECT_NE(text.find(part), std::string::npos) << "missing: " << part;
}

void expect_invalid(const std::string& label, const std::function<void(Library&)>& change,
                    const std::function<Library()>& base = make_library) {
    Library library = base();
    change(library);
    try {
        write_liberty(library);
        ADD_FAILURE() << label << " was accepted";
    } catch (const std::invalid_argument& error) {
        std::cout << "  " << label << ": " << error.what() << "\n";
    }
}

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string find_on_path(const std::string& tool) {
    const char* path = std::getenv("PATH");
    if (!path)
        return {};
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const fs::path candidate = fs::path(folder.empty() ? "." : folder) / tool;
        if (fs::is_regular_file(candidate) && ::access(candidate.c_str(), X_OK) == 0)
            return candidate.string();
    }
    return {};
}

struct ToolRun {
    int status = -1;
    std::string output;
};

// Run through the shell with stderr merged, so a warning on either stream is seen
ToolRun run(const std::string& command) {
    std::cout << "  run: " << command << "\n";
    ToolRun result;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    const int status = ::pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::cout << result.output << "  exit status " << result.status << "\n";
    return result;
}

fs::path scratch_folder(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / ("opcorner_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    ASSERT_TRUE(file.good()) << "cannot write " << path;
}

}  // namespace

TEST(LibertyWriter, Header) {
    std::cout << "write the header\n";
    const std::string text = write_liberty(make_library());
    EXPECT_EQ(text.rfind("library (\"" + library_name + "\") {\n", 0), 0u);
    expect_contains(text, "/* opcorner liberty test library */");
    expect_contains(text, "technology (\"cmos\");");
    expect_contains(text, "delay_model : table_lookup;");

    std::cout << "  units\n";
    expect_contains(text, "time_unit : \"1ns\";");
    expect_contains(text, "voltage_unit : \"1V\";");
    expect_contains(text, "current_unit : \"1mA\";");
    expect_contains(text, "leakage_power_unit : \"1nW\";");
    expect_contains(text, "pulling_resistance_unit : \"1kohm\";");
    expect_contains(text, "capacitive_load_unit (1.0000000000, \"pf\");");

    std::cout << "  thresholds\n";
    expect_contains(text, "input_threshold_pct_rise : 51;");
    expect_contains(text, "input_threshold_pct_fall : 52;");
    expect_contains(text, "output_threshold_pct_rise : 53;");
    expect_contains(text, "output_threshold_pct_fall : 54;");
    expect_contains(text, "slew_lower_threshold_pct_rise : 21;");
    expect_contains(text, "slew_lower_threshold_pct_fall : 22;");
    expect_contains(text, "slew_upper_threshold_pct_rise : 81;");
    expect_contains(text, "slew_upper_threshold_pct_fall : 82;");
    expect_contains(text, "slew_derate_from_library : 0.9;");

    std::cout << "  operating point and supplies\n";
    expect_contains(text, "nom_process : 1;");
    expect_contains(text, "nom_temperature : 100;");
    expect_contains(text, "nom_voltage : 1.8;");
    expect_contains(text, "default_operating_conditions : \"tt_100C_1v80\";");
    expect_contains(text,
                    "operating_conditions (\"tt_100C_1v80\") {\n        process : 1.0;\n        voltage : 1.8;\n"
                    "        temperature : 100;\n        tree_type : \"balanced_tree\";\n    }");
    expect_contains(text, "voltage_map (\"VPWR\", 1.8);");
    expect_contains(text, "voltage_map (\"VGND\", 0);");
    expect_contains(text, "voltage_map (\"VPB\", 1.8);");
    expect_contains(text, "voltage_map (\"VNB\", 0);");
    EXPECT_EQ(text.substr(text.size() - 2), "}\n");
}

TEST(LibertyWriter, Templates) {
    std::cout << "write one template per cell ahead of the cells\n";
    const std::string text = write_liberty(make_library());
    expect_contains(text,
                    "lu_table_template (\"tmg_" + inverter +
                        "\") {\n        variable_1 : input_net_transition;\n"
                        "        variable_2 : total_output_net_capacitance;\n"
                        "        index_1 (\"0.01, 0.1, 0.5\");\n        index_2 (\"0.001, 0.004, 0.016\");\n    }");
    expect_contains(text, "lu_table_template (\"tmg_" + nand + "\") {");
    expect_contains(text, "index_1 (\"0.01, 0.05, 0.2, 0.6\");\n        index_2 (\"0.002, 0.008, 0.032\");");
    EXPECT_EQ(count(text, "lu_table_template"), 3u);
    EXPECT_LT(text.rfind("lu_table_template"), text.find("cell ("));
}

TEST(LibertyWriter, Cells) {
    std::cout << "write cells, pins and arcs\n";
    const std::string text = write_liberty(make_library());
    expect_contains(text, "cell (\"" + inverter + "\") {\n        area : 3.7536;");
    expect_contains(text, "cell (\"" + nand + "\") {");
    EXPECT_EQ(count(text, "cell (\""), 2u);

    std::cout << "  supply pins\n";
    EXPECT_EQ(count(text, "pg_pin ("), 8u);
    expect_contains(text, "pg_pin (\"VPWR\") {\n            pg_type : primary_power;\n"
                          "            voltage_name : \"VPWR\";\n        }");
    expect_contains(text, "pg_pin (\"VNB\") {\n            pg_type : pwell;");

    std::cout << "  input pin\n";
    expect_contains(text,
                    "pin (\"A\") {\n            direction : input;\n"
                    "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
                    "            capacitance : 0.0025;\n            rise_capacitance : 0.0026;\n"
                    "            fall_capacitance : 0.0024;\n            max_transition : 0.5;\n        }");

    std::cout << "  output pin\n";
    expect_contains(text,
                    "pin (\"Y\") {\n            direction : output;\n            function : \"!A\";\n"
                    "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
                    "            max_capacitance : 0.016;");
    expect_contains(text, "function : \"!(A&B)\";");

    std::cout << "  timing groups\n";
    EXPECT_EQ(count(text, "timing () {"), 3u);
    EXPECT_EQ(count(text, "timing_type : combinational;"), 3u);
    EXPECT_EQ(count(text, "timing_sense : negative_unate;"), 3u);
    expect_contains(text, "related_pin : \"B\";");
    for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        EXPECT_EQ(count(text, std::string(kind) + " (\"tmg_" + inverter + "\") {"), 1u) << kind;
        EXPECT_EQ(count(text, std::string(kind) + " (\"tmg_" + nand + "\") {"), 2u) << kind;
    }
}

TEST(LibertyWriter, TableValues) {
    std::cout << "write table rows and values\n";
    const Library library = make_library();
    const std::string text = write_liberty(library);

    // Row 1 of the inverter cell_rise, with the value set by hand at [1][2]
    const auto& rise = library.cells[0].outputs[0].arcs[0].cell_rise.values;
    char expected[200];
    std::snprintf(expected, sizeof expected, "\"%.10g, %.10g, 0.1234567891\"", rise[1][0], rise[1][1]);
    std::cout << "  row " << expected << "\n";
    expect_contains(text, expected);

    // A small negative delay keeps its digits
    expect_contains(text, "values (\"-1.5e-07, ");

    // Rows are continued with a backslash
    expect_contains(text, "\", \\\n");
    EXPECT_EQ(count(text, "values ("), 13u);
}

TEST(LibertyWriter, ValuesRoundTrip) {
    std::cout << "read every written number back to 1e-6 relative\n";
    Library library = make_library();
    const double awkward[] = {0.123456789123, 1.0 / 3, 2.0 / 3 * 1e-5, 987.654321987, -4.4444444444e-4};
    auto& values = library.cells[1].outputs[0].arcs[1].fall_transition.values;
    for (std::size_t k = 0; k < std::size(awkward); ++k)
        values[k % values.size()][k % values[0].size()] = awkward[k];

    const std::string text = write_liberty(library);
    const std::string group = "fall_transition (\"tmg_" + nand + "\")";
    const auto start = text.rfind(group);
    ASSERT_NE(start, std::string::npos);
    const auto open = text.find("values (", start);
    const auto close = text.find(");", open);
    std::string body = text.substr(open + 8, close - open - 8);
    for (char& c : body)
        if (c == '"' || c == ',' || c == '\\')
            c = ' ';

    std::istringstream numbers(body);
    for (const auto& row : values) {
        for (double value : row) {
            double read = 0;
            ASSERT_TRUE(numbers >> read);
            std::cout << "  " << value << " read back as " << read << "\n";
            EXPECT_LE(std::fabs(read - value), 1e-6 * std::fabs(value));
        }
    }
}

TEST(LibertyWriter, CapacitanceInPicofarad) {
    std::cout << "write a 2.5e-3 pF capacitance as 0.0025\n";
    const std::string text = write_liberty(make_library());
    expect_contains(text, "capacitance : 0.0025;");
    EXPECT_EQ(text.find("capacitance : 2.5;"), std::string::npos);
    EXPECT_EQ(text.find("capacitance : 2.5e-15;"), std::string::npos);
}

TEST(LibertyWriter, ScalesToOtherUnits) {
    std::cout << "scale ns and pF into ps and fF units\n";
    Library library = make_library();
    library.units.time_unit = "1ps";
    library.units.time_scale = 1e-12;
    library.units.capacitive_load_unit = "1.0000000000, \"ff\"";
    library.units.capacitance_scale = 1e-15;
    const std::string text = write_liberty(library);
    expect_contains(text, "time_unit : \"1ps\";");
    expect_contains(text, "capacitive_load_unit (1.0000000000, \"ff\");");
    expect_contains(text, "capacitance : 2.5;");
    expect_contains(text, "max_transition : 500;");
    expect_contains(text, "max_capacitance : 16;");
    expect_contains(text, "index_1 (\"10, 100, 500\");\n        index_2 (\"1, 4, 16\");");
}

TEST(LibertyWriter, MalformedLibraries) {
    std::cout << "reject every malformed library\n";
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    auto inv_arc = [](Library& library) -> TimingArc& { return library.cells[0].outputs[0].arcs[0]; };

    std::cout << " tables and grids\n";
    expect_invalid("NaN delay", [&](Library& l) { inv_arc(l).cell_fall.values[2][1] = nan; });
    expect_invalid("infinite slew", [&](Library& l) { inv_arc(l).rise_transition.values[0][2] = inf; });
    expect_invalid("short row", [&](Library& l) { inv_arc(l).cell_rise.values[1].pop_back(); });
    expect_invalid("falling index", [&](Library& l) {
        for (Table* table : {&inv_arc(l).cell_rise, &inv_arc(l).cell_fall, &inv_arc(l).rise_transition,
                             &inv_arc(l).fall_transition})
            table->index_2 = {0.004, 0.001, 0.016};
    });
    expect_invalid("grid differs between arcs", [](Library& l) {
        l.cells[1].outputs[0].arcs[1] = make_arc("B", {0.01, 0.05, 0.2, 0.6}, {0.002, 0.008, 0.0321}, 0.04);
    });
    expect_invalid("grid differs within an arc",
                   [&](Library& l) { inv_arc(l).fall_transition.index_1 = {0.01, 0.1, 0.6}; });

    std::cout << " cells and pins\n";
    expect_invalid("no cells", [](Library& l) { l.cells.clear(); });
    expect_invalid("cell without outputs", [](Library& l) { l.cells[1].outputs.clear(); });
    expect_invalid("output without arcs", [](Library& l) { l.cells[1].outputs[0].arcs.clear(); });
    expect_invalid("cell twice", [](Library& l) { l.cells.push_back(l.cells[0]); });
    expect_invalid("related_pin not an input", [&](Library& l) { inv_arc(l).related_pin = "B"; });
    expect_invalid("two arcs from one pin", [](Library& l) { l.cells[1].outputs[0].arcs[1].related_pin = "A"; });
    expect_invalid("empty function", [](Library& l) { l.cells[0].outputs[0].function.clear(); });
    expect_invalid("zero area", [](Library& l) { l.cells[0].area = 0; });
    expect_invalid("missing VPWR", [](Library& l) { l.cells[0].pg_pins.pop_back(); });
    expect_invalid("unknown pg_type", [](Library& l) { l.cells[0].pg_pins[1].pg_type = "deepnwell"; });

    std::cout << " capacitances\n";
    expect_invalid("zero rise capacitance", [](Library& l) { l.cells[0].inputs[0].rise_capacitance = 0; });
    expect_invalid("negative fall capacitance", [](Library& l) { l.cells[1].inputs[1].fall_capacitance = -1e-9; });
    expect_invalid("NaN rise capacitance", [&](Library& l) { l.cells[1].inputs[0].rise_capacitance = nan; });
    expect_invalid("zero max_capacitance", [](Library& l) { l.cells[0].outputs[0].max_capacitance = 0; });
    expect_invalid("negative max_capacitance", [](Library& l) { l.cells[1].outputs[0].max_capacitance = -1e-9; });
    expect_invalid("zero max_transition", [](Library& l) { l.cells[0].inputs[0].max_transition = 0; });

    std::cout << " timing sense\n";
    expect_invalid("empty timing_sense", [&](Library& l) { inv_arc(l).timing_sense.clear(); });
    expect_invalid("misspelt timing_sense", [&](Library& l) { inv_arc(l).timing_sense = "negative"; });
    expect_invalid("timing_sense in capitals", [&](Library& l) { inv_arc(l).timing_sense = "NEGATIVE_UNATE"; });

    std::cout << " header\n";
    expect_invalid("empty library name", [](Library& l) { l.name.clear(); });
    expect_invalid("empty generator", [](Library& l) { l.generator.clear(); });
    expect_invalid("generator closes the comment", [](Library& l) { l.generator = "run */ 3"; });
    expect_invalid("empty corner name", [](Library& l) { l.corner.name.clear(); });
    expect_invalid("zero voltage", [](Library& l) { l.corner.voltage = 0; });
    expect_invalid("NaN temperature", [&](Library& l) { l.corner.temperature = nan; });
    expect_invalid("unset thresholds", [](Library& l) { l.thresholds = {}; });
    expect_invalid("threshold of 100", [](Library& l) { l.thresholds.output_fall = 100; });
    expect_invalid("lower slew threshold above upper", [](Library& l) { l.thresholds.slew_lower_fall = 83; });
    expect_invalid("zero derate", [](Library& l) { l.thresholds.slew_derate = 0; });
    expect_invalid("empty time unit", [](Library& l) { l.units.time_unit.clear(); });
    expect_invalid("millivolt unit", [](Library& l) { l.units.voltage_unit = "1mV"; });
    expect_invalid("unset capacitance scale", [](Library& l) { l.units.capacitance_scale = 0; });
    expect_invalid("unset time scale", [](Library& l) { l.units.time_scale = 0; });
}

// Pin A of the two-input cell as two conditional groups, one per level of B
Library conditional_library() {
    Library library = make_library();
    auto& arcs = library.cells[1].outputs[0].arcs;
    TimingArc low = arcs[0], high = make_arc("A", {0.01, 0.05, 0.2, 0.6}, {0.002, 0.008, 0.032}, 0.05);
    low.when = "!B";
    low.sdf_cond = "B == 1'b0";
    high.when = "B";
    high.sdf_cond = "B == 1'b1";
    arcs = {low, high, arcs[1]};
    return library;
}

TEST(LibertyWriter, ConditionalGroups) {
    std::cout << "two groups of pin A with their conditions, one plain group of pin B\n";
    const std::string text = write_liberty(conditional_library());
    expect_contains(text, "when : \"!B\";\n                sdf_cond : \"B == 1'b0\";");
    expect_contains(text, "when : \"B\";\n                sdf_cond : \"B == 1'b1\";");
    EXPECT_EQ(count(text, "when :"), 2u);
    EXPECT_EQ(count(text, "sdf_cond :"), 2u);
    EXPECT_EQ(count(text, "related_pin : \"A\""), 3u);

    std::cout << "a pin of one side state has no when\n";
    const std::string plain = write_liberty(make_library());
    EXPECT_EQ(count(plain, "when :"), 0u);

    std::cout << "reject a plain group beside conditional ones, a repeated condition and a half condition\n";
    auto reject = [](const std::string& label, const std::function<void(Library&)>& change) {
        expect_invalid(label, change, conditional_library);
    };
    auto arcs = [](Library& l) -> std::vector<TimingArc>& { return l.cells[1].outputs[0].arcs; };
    reject("plain group after conditional ones", [&](Library& l) { arcs(l)[2].related_pin = "A"; });
    reject("plain group before conditional ones", [&](Library& l) {
        auto plain = arcs(l)[2];
        plain.related_pin = "A";
        arcs(l).insert(arcs(l).begin(), plain);
    });
    reject("repeated condition", [&](Library& l) {
        arcs(l)[1].when = "!B";
        arcs(l)[1].sdf_cond = "B == 1'b0";
    });
    reject("when without sdf_cond", [&](Library& l) { arcs(l)[1].sdf_cond.clear(); });
    reject("sdf_cond without when", [&](Library& l) { arcs(l)[0].when.clear(); });
}

// OpenSTA takes the group of the tied side state, and the slowest with the side inputs free
TEST(LibertyWriter, OpenStaTakesTheTiedState) {
    const std::string sta = find_on_path("sta");
    ASSERT_FALSE(sta.empty()) << "sta is not on PATH";
    const fs::path folder = scratch_folder("liberty_when");

    // Pin B1 of an a22oi_1 with one group per side state, each offset apart, and plain groups elsewhere
    Library library = make_library();
    const std::vector<double> slews = {0.01, 0.05, 0.2, 0.6}, loads = {0.002, 0.008, 0.032};
    Cell cell;
    cell.name = "sky130_fd_sc_hd__a22oi_1";
    cell.area = 7.5072;
    cell.pg_pins = supply_pins();
    for (const char* pin : {"A1", "A2", "B1", "B2"}) cell.inputs.push_back({pin, 0.0024, 0.0023, 0.6});
    OutputPin y{"Y", "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)", 0.032, {}};
    struct Group {
        const char *when, *sdf_cond;
        double offset;
    };
    const Group groups[] = {{"!A1&!A2&B2", "A1 == 1'b0 && A2 == 1'b0 && B2 == 1'b1", 0.10},
                            {"!A1&A2&B2", "A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1", 0.20},
                            {"A1&!A2&B2", "A1 == 1'b1 && A2 == 1'b0 && B2 == 1'b1", 0.15}};
    for (const Group& group : groups) {
        TimingArc arc = make_arc("B1", slews, loads, group.offset);
        arc.when = group.when;
        arc.sdf_cond = group.sdf_cond;
        y.arcs.push_back(arc);
    }
    for (const char* pin : {"A1", "A2", "B2"}) y.arcs.push_back(make_arc(pin, slews, loads, 0.3));
    cell.outputs = {y};
    library.cells.push_back(cell);
    const fs::path liberty = folder / (library_name + ".lib");
    write_liberty_file(library, liberty);

    // Time a falling B1 into a rising Y at the grid point 0.05 ns, 0.008 pF
    auto arrival = [&](const std::string& name, const std::string& a1, const std::string& a2) {
        const bool free = a1.empty();
        std::string ports = free ? "a1, a2, b1, b2, y" : "b1, y";
        std::string inputs = free ? "a1, a2, b1, b2" : "b1";
        write_text(folder / (name + ".v"),
                   "module chain (" + ports + ");\n  input " + inputs + ";\n  output y;\n"
                   "  sky130_fd_sc_hd__a22oi_1 u1 (.A1(" + (free ? "a1" : a1) + "), .A2(" + (free ? "a2" : a2) +
                       "), .B1(b1), .B2(" + (free ? "b2" : "1'b1") + "), .Y(y));\nendmodule\n");
        write_text(folder / (name + ".tcl"),
                   "read_liberty " + liberty.string() + "\nread_verilog " + (folder / (name + ".v")).string() +
                       "\nlink_design chain\nset_input_transition 0.05 [get_ports b1]\nset_load 0.008 [get_ports y]\n"
                       "report_checks -unconstrained -fall_from [get_ports b1] -to [get_ports y] "
                       "-digits 6\n");
        const ToolRun result = run(sta + " -no_init -no_splash -exit " + (folder / (name + ".tcl")).string());
        EXPECT_EQ(result.status, 0) << name;
        EXPECT_EQ(lower(result.output).find("warning"), std::string::npos) << result.output;
        const auto at = result.output.find("data arrival time");
        if (at == std::string::npos) {
            ADD_FAILURE() << name << ": no arrival in\n" << result.output;
            return 0.0;
        }
        const auto line_start = result.output.rfind('\n', at);
        return std::stod(result.output.substr(line_start + 1, at - line_start - 1));
    };
    const double grid = 0.3 * 0.05 + 4.0 * 0.008 + 0.5 * 0.05 * 0.008;
    struct Case {
        const char *name, *a1, *a2;
        double offset;
    };
    for (const Case& c : {Case{"low", "1'b0", "1'b0", 0.10}, Case{"middle", "1'b1", "1'b0", 0.15},
                          Case{"slow", "1'b0", "1'b1", 0.20}, Case{"free", "", "", 0.20}}) {
        double value = arrival(c.name, c.a1, c.a2);
        std::cout << "  " << c.name << ": arrival " << value << " ns against the group's " << c.offset + grid << "\n";
        EXPECT_NEAR(value, c.offset + grid, 1e-6) << c.name;
    }
    if (!HasFailure()) fs::remove_all(folder);
}

TEST(LibertyWriter, DriverWaveform) {
    std::cout << "write the driver waveform with its template ahead of the cells\n";
    const std::string text = write_liberty(make_library());
    expect_contains(text, "    lu_table_template (\"driver_waveform_template\") {\n"
                          "        variable_1 : input_net_transition;\n"
                          "        variable_2 : normalized_voltage;\n");
    expect_contains(text, "    normalized_driver_waveform (\"driver_waveform_template\") {\n"
                          "        index_1 (\"0.01, 0.1, 0.5\");\n"
                          "        index_2 (\"0, 0.2, 0.5, 0.8, 1\");\n"
                          "        values (\"0, 0.004, 0.009, 0.014, 0.022\", \\\n");
    EXPECT_LT(text.find("normalized_driver_waveform"), text.find("cell ("));

    expect_invalid("no driver waveform", [](Library& l) { l.driver = {}; });
    expect_invalid("shares that stop short of 1", [](Library& l) { l.driver.shares.back() = 0.98; });
    expect_invalid("shares that do not rise", [](Library& l) { std::swap(l.driver.shares[1], l.driver.shares[2]); });
    expect_invalid("times that do not rise", [](Library& l) { l.driver.times[1][3] = l.driver.times[1][2]; });
    expect_invalid("a row too short", [](Library& l) { l.driver.times[2].pop_back(); });
    expect_invalid("transitions that do not rise", [](Library& l) { l.driver.transitions[2] = 0.1; });
    expect_invalid("a row missing", [](Library& l) { l.driver.times.pop_back(); });
}

TEST(LibertyWriter, SmallestValuesAccepted) {
    std::cout << "accept capacitances just above zero and a single-character generator\n";
    Library library = make_library();
    library.cells[0].inputs[0].rise_capacitance = 1e-9;
    library.cells[0].inputs[0].fall_capacitance = 1e-9;
    library.cells[0].outputs[0].max_capacitance = 1e-9;
    library.generator = "g";
    const std::string text = write_liberty(library);
    expect_contains(text, "rise_capacitance : 1e-09;");
    expect_contains(text, "max_capacitance : 1e-09;");
}

TEST(LibertyWriter, SensesAccepted) {
    std::cout << "accept each timing sense\n";
    for (const char* sense : {"positive_unate", "negative_unate", "non_unate"}) {
        Library library = make_library();
        library.cells[1].outputs[0].arcs[0].timing_sense = sense;
        const std::string text = write_liberty(library);
        std::cout << "  " << sense << "\n";
        expect_contains(text, std::string("timing_sense : ") + sense + ";");
    }
}

TEST(LibertyWriter, WritesFile) {
    std::cout << "write the library to a file\n";
    const fs::path folder = scratch_folder("liberty_file");
    const Library library = make_library();
    const fs::path path = folder / "lib" / (library_name + ".lib");
    write_liberty_file(library, path);
    std::ifstream file(path);
    std::stringstream read;
    read << file.rdbuf();
    EXPECT_EQ(read.str(), write_liberty(library));

    std::cout << "  a file in place of the folder fails\n";
    write_text(folder / "plain", "x");
    EXPECT_THROW(write_liberty_file(library, folder / "plain" / "out.lib"), std::runtime_error);

    std::cout << "  a malformed library leaves no file\n";
    Library broken = library;
    broken.cells.clear();
    EXPECT_THROW(write_liberty_file(broken, folder / "broken.lib"), std::invalid_argument);
    EXPECT_FALSE(fs::exists(folder / "broken.lib"));
    fs::remove_all(folder);
}

TEST(LibertyWriter, OpenStaReadsLibrary) {
    std::cout << "read the library with OpenSTA\n";
    const std::string sta = find_on_path("sta");
    ASSERT_FALSE(sta.empty()) << "sta is not on PATH";
    std::cout << "  found " << sta << "\n";

    const fs::path folder = scratch_folder("liberty_sta");
    const fs::path liberty = folder / (library_name + ".lib");
    write_liberty_file(make_library(), liberty);

    // Read the cells back to confirm the whole file was taken in
    const fs::path script = folder / "read.tcl";
    write_text(script, "read_liberty " + liberty.string() + "\n" + "puts \"cells [llength [get_lib_cells " +
                           library_name + "/*]]\"\n");
    const ToolRun result = run(sta + " -no_init -no_splash -exit " + script.string());
    EXPECT_EQ(result.status, 0);
    EXPECT_EQ(lower(result.output).find("warning"), std::string::npos);
    EXPECT_EQ(lower(result.output).find("error"), std::string::npos);
    expect_contains(result.output, "cells 2");
    fs::remove_all(folder);
}

TEST(LibertyWriter, OpenStaLookupMatchesTable) {
    std::cout << "compare OpenSTA's delay calculation with Table::interpolate off the grid\n";
    const std::string sta = find_on_path("sta");
    ASSERT_FALSE(sta.empty()) << "sta is not on PATH";

    const fs::path folder = scratch_folder("liberty_dcalc");
    const Library library = make_library();
    const fs::path liberty = folder / (library_name + ".lib");
    write_liberty_file(library, liberty);

    // Drive a second inverter, whose rise and fall capacitances are the load of the first
    write_text(folder / "chain.v", "module chain (a, y);\n  input a;\n  output y;\n  wire n;\n"
                                   "  " + inverter + " u1 (.A(a), .Y(n));\n"
                                   "  " + inverter + " u2 (.A(n), .Y(y));\nendmodule\n");
    const double slew = 0.07;
    write_text(folder / "dcalc.tcl", "read_liberty " + liberty.string() + "\nread_verilog " +
                                         (folder / "chain.v").string() +
                                         "\nlink_design chain\nset_input_transition " + std::to_string(slew) +
                                         " [get_ports a]\nreport_dcalc -from u1/A -to u1/Y -digits 8\n");
    const ToolRun result = run(sta + " -no_init -no_splash -exit " + (folder / "dcalc.tcl").string());
    ASSERT_EQ(result.status, 0);
    EXPECT_EQ(lower(result.output).find("warning"), std::string::npos);
    EXPECT_EQ(lower(result.output).find("error"), std::string::npos);

    // Each edge reports the delay table first and the slew table second
    const TimingArc& arc = library.cells[0].outputs[0].arcs[0];
    const InputPin& load = library.cells[0].inputs[0];
    struct Edge {
        const char* header;
        const Table* delay;
        const Table* transition;
        double capacitance;
    };
    const Edge edges[] = {{"A ^ -> Y v", &arc.cell_fall, &arc.fall_transition, load.fall_capacitance},
                          {"A v -> Y ^", &arc.cell_rise, &arc.rise_transition, load.rise_capacitance}};
    for (const Edge& edge : edges) {
        const auto start = result.output.find(edge.header);
        ASSERT_NE(start, std::string::npos) << edge.header;
        const std::string key = "Table value = ";
        const auto first = result.output.find(key, start);
        ASSERT_NE(first, std::string::npos) << edge.header;
        const auto second = result.output.find(key, first + key.size());
        ASSERT_NE(second, std::string::npos) << edge.header;
        const double delay = std::stod(result.output.substr(first + key.size()));
        const double transition = std::stod(result.output.substr(second + key.size()));

        const double expected_delay = edge.delay->interpolate(slew, edge.capacitance);
        const double expected_transition = edge.transition->interpolate(slew, edge.capacitance);
        std::cout << "  " << edge.header << ": delay " << delay << " against " << expected_delay << ", slew "
                  << transition << " against " << expected_transition << "\n";
        EXPECT_NEAR(delay, expected_delay, 1e-6 + 1e-5 * std::fabs(expected_delay));
        EXPECT_NEAR(transition, expected_transition, 1e-6 + 1e-5 * std::fabs(expected_transition));
    }
    fs::remove_all(folder);
}

TEST(LibertyWriter, YosysReadsLibrary) {
    std::cout << "read the library with Yosys\n";
    const std::string yosys = find_on_path("yosys");
    ASSERT_FALSE(yosys.empty()) << "yosys is not on PATH";
    std::cout << "  found " << yosys << "\n";

    const fs::path folder = scratch_folder("liberty_yosys");
    const fs::path liberty = folder / (library_name + ".lib");
    write_liberty_file(make_library(), liberty);

    const ToolRun result = run(yosys + " -q -p \"read_liberty -lib " + liberty.string() + "\"");
    EXPECT_EQ(result.status, 0);
    EXPECT_EQ(lower(result.output).find("warning"), std::string::npos);
    EXPECT_EQ(lower(result.output).find("error"), std::string::npos);
    fs::remove_all(folder);
}

TEST(LibertyWriter, ReadScriptForCi) {
    std::cout << "run sta/read_liberty.tcl on good, garbled and missing input\n";
    const std::string sta = find_on_path("sta");
    ASSERT_FALSE(sta.empty()) << "sta is not on PATH";
    const fs::path script = fs::path(OPCORNER_SOURCE_DIR) / "sta" / "read_liberty.tcl";
    ASSERT_TRUE(fs::is_regular_file(script)) << script;

    const fs::path folder = scratch_folder("liberty_script");
    const fs::path good = folder / "good.lib";
    const fs::path second = folder / "second.lib";
    Library library = make_library();
    write_liberty_file(library, good);
    library.name += "_copy";
    write_liberty_file(library, second);
    const fs::path garbled = folder / "garbled.lib";
    std::string text = write_liberty(library);
    text.erase(text.find("cell (\""), 40);
    write_text(garbled, text);

    const std::string command = sta + " -no_init -no_splash -exit " + script.string();
    std::cout << " two good files\n";
    ToolRun result = run("LIBERTY_FILES='" + good.string() + " " + second.string() + "' " + command);
    EXPECT_EQ(result.status, 0);
    expect_contains(result.output, good.string());
    expect_contains(result.output, second.string());

    std::cout << " a garbled file after a good one\n";
    result = run("LIBERTY_FILES='" + good.string() + " " + garbled.string() + "' " + command);
    EXPECT_NE(result.status, 0);

    std::cout << " a missing file\n";
    result = run("LIBERTY_FILES='" + (folder / "missing.lib").string() + "' " + command);
    EXPECT_NE(result.status, 0);

    std::cout << " no files named\n";
    result = run("LIBERTY_FILES='' " + command);
    EXPECT_NE(result.status, 0);
    result = run("env -u LIBERTY_FILES " + command);
    EXPECT_NE(result.status, 0);
    fs::remove_all(folder);
}
