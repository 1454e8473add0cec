// Yosys mapping tests
#include "scratch.h"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <set>
#include <string>
#include <vector>

#include "flow/map.h"
#include "liberty/library.h"

using namespace opcorner;
using flow::MapError;

namespace {

const std::string test_corner = "tt_025C_1v80";
const fs::path source_dir = OPCORNER_SOURCE_DIR;
const fs::path cases = source_dir / "tests" / "cases" / "map";

liberty::Table made_up_table(double offset, double drive) {
    liberty::Table table;
    table.index_1 = {0.01, 0.1, 0.5};
    table.index_2 = {0.001, 0.01, 0.05};
    for (double slew : table.index_1) {
        std::vector<double> row;
        for (double load : table.index_2) row.push_back(offset + 0.2 * slew + drive * load);
        table.values.push_back(row);
    }
    return table;
}

liberty::Cell made_up_cell(const std::string& name, double area, const std::vector<std::string>& inputs,
                           const std::string& output, const std::string& function,
                           const std::vector<std::string>& senses, double drive) {
    liberty::Cell cell;
    cell.name = "sky130_fd_sc_hd__" + name;
    cell.area = area;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"},
                    {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR"}};
    liberty::OutputPin pin{output, function, 0.05, {}};
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        cell.inputs.push_back({inputs[i], 0.0023, 0.0024, 0.5});
        liberty::TimingArc arc;
        arc.related_pin = inputs[i];
        arc.timing_sense = senses[i];
        arc.cell_rise = made_up_table(0.02 + 0.005 * double(i), drive);
        arc.cell_fall = made_up_table(0.015 + 0.005 * double(i), 0.8 * drive);
        arc.rise_transition = made_up_table(0.01, 2 * drive);
        arc.fall_transition = made_up_table(0.01, 1.6 * drive);
        pin.arcs.push_back(arc);
    }
    cell.outputs = {pin};
    return cell;
}

// The seven cells with their functions and LEF areas, and made-up tables
liberty::Library seven_cell_library() {
    liberty::Library library;
    library.name = "opcorner_sky130_fd_sc_hd__" + test_corner;
    library.generator = "opcorner map test library with made-up tables";
    library.corner = {test_corner, "tt", 1.8, 25, true, {}};

    library.thresholds.input_rise = library.thresholds.input_fall = 50;
    library.thresholds.output_rise = library.thresholds.output_fall = 50;
    library.thresholds.slew_lower_rise = library.thresholds.slew_lower_fall = 20;
    library.thresholds.slew_upper_rise = library.thresholds.slew_upper_fall = 80;
    library.thresholds.slew_derate = 1;

    library.units.time_unit = "1ns";
    library.units.voltage_unit = "1V";
    library.units.current_unit = "1mA";
    library.units.leakage_power_unit = "1nW";
    library.units.pulling_resistance_unit = "1kohm";
    library.units.capacitive_load_unit = "1.0000000000, \"pf\"";
    library.units.capacitance_scale = 1e-12;
    library.units.time_scale = 1e-9;

    library.driver.transitions = {0.01, 0.1, 0.5};
    library.driver.shares = {0, 0.5, 1};
    for (double transition : library.driver.transitions)
        library.driver.times.push_back({0, 0.6 * transition, 1.6 * transition});

    const std::string negative = "negative_unate", positive = "positive_unate", non = "non_unate";
    library.cells = {
        made_up_cell("inv_2", 3.7536, {"A"}, "Y", "!A", {negative}, 3),
        made_up_cell("nand3_1", 5.0048, {"A", "B", "C"}, "Y", "!A | !B | !C", {negative, negative, negative}, 6),
        made_up_cell("nor2_2", 6.256, {"A", "B"}, "Y", "(!A&!B)", {negative, negative}, 5),
        made_up_cell("a22oi_1", 7.5072, {"A1", "A2", "B1", "B2"}, "Y",
                     "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)", {negative, negative, negative, negative}, 8),
        made_up_cell("mux2i_1", 10.0096, {"A0", "A1", "S"}, "Y", "(!A0&!S) | (!A1&S)", {negative, negative, non}, 7),
        made_up_cell("xnor2_1", 8.7584, {"A", "B"}, "Y", "(!A&!B) | (A&B)", {non, non}, 7),
        made_up_cell("buf_2", 5.0048, {"A"}, "X", "A", {positive}, 3),
    };
    return library;
}

fs::path write_test_library(const fs::path& build) {
    auto path = flow::corner_library(build, test_corner);
    fs::create_directories(path.parent_path());
    liberty::write_liberty_file(seven_cell_library(), path);
    std::cout << "  wrote the test library " << path.string() << std::endl;
    return path;
}

std::set<std::string> seven_cell_names() {
    std::set<std::string> names;
    for (const auto& cell : seven_cell_library().cells) names.insert(cell.name);
    return names;
}

// The check must throw one line that holds says
void expect_fails(const std::string& label, const std::function<void()>& check, const std::string& says) {
    std::cout << "  " << label << std::endl;
    try {
        check();
        ADD_FAILURE() << label << " passed";
    } catch (const MapError& error) {
        std::string reason = error.what();
        std::cout << "    fails: " << reason << std::endl;
        EXPECT_NE(reason.find(says), std::string::npos) << label << " does not say " << says;
        EXPECT_EQ(reason.find('\n'), std::string::npos) << label << " gives more than one line";
    }
}

// Text with the first from replaced by to. Throws when from is absent, so a stale edit shows
std::string edited(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("canned log has no " + from);
    return text.replace(at, from.size(), to);
}

// Runs the tool with the project's configuration, and prints what it said
CommandRun run_opcorner(const std::string& environment, const fs::path& build, const std::string& arguments) {
    std::cout << "  running opcorner " << arguments << std::endl;
    auto outcome = run_command(environment + " " + std::string(OPCORNER_BINARY) + " --config " +
                               (source_dir / "config" / "opcorner.toml").string() + " --build " + build.string() + " " +
                               arguments);
    std::cout << outcome.output;
    return outcome;
}

int shell(const std::string& command) {
    std::cout << "  run: " << command << std::endl;
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Canned logs cut from Yosys 0.69 runs of opcorner map, with the passes in between left out
const std::string good_map_log = R"log( Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)

-- Executing script file `/project/build/map/tt_025C_1v80/map.ys' --

1. Executing Verilog-2005 frontend: /project/synth/design.v
Parsing Verilog input from `/project/synth/design.v' to AST representation.
Generating RTLIL representation for module `\adder_compare'.
Successfully finished Verilog frontend.

2. Executing SYNTH pass.

2.24. Executing ABC pass (technology mapping using ABC).

2.24.1. Extracting gate netlist of module `\adder_compare' to `<abc-temp-dir>/input.blif'..

2.24.1.1. Executed ABC.
Extracted 48 gates and 57 wires to a netlist network with 9 inputs and 8 outputs.
Running ABC script: <abc-temp-dir>/abc.script
ABC: UC Berkeley, ABC 1.01 (compiled Jan  1 1970 00:00:01)
ABC: abc 01> empty
ABC: t
ABC: + read_blif <abc-temp-dir>/input.blif
ABC: + read_library <abc-temp-dir>/stdcells.genlib
ABC: + strash
ABC: + &get -n
ABC: + &fraig -x
ABC: + &put
ABC: + scorr
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
ABC: + dc2
ABC: + dretime
ABC: + strash
ABC: + &get -n
ABC: + &dch -f
ABC: + &nf
ABC: + &put
ABC: + write_blif <abc-temp-dir>/output.blif
ABC:
ABC: YOSYS_ABC_DONE

2.27. Printing statistics.

=== adder_compare ===

        +----------Local Count, excluding submodules.
        |
       36 wires
       45 wire bits
        8 public wires
       17 public wire bits
        8 ports
       17 port bits
       36 cells
        3   $_ANDNOT_
        3   $_AND_
       16   $_NAND_
        2   $_NOR_
        6   $_ORNOT_
        2   $_XNOR_
        4   $_XOR_

2.28. Executing CHECK pass (checking for obvious problems).
Checking module adder_compare...
Found and reported 0 problems.

3. Executing ABC pass (technology mapping using ABC).

3.1. Extracting gate netlist of module `\adder_compare' to `<abc-temp-dir>/input.blif'..

3.1.1. Executed ABC.
Extracted 36 gates and 45 wires to a netlist network with 9 inputs and 8 outputs.
Running ABC script: <abc-temp-dir>/abc.script
ABC: UC Berkeley, ABC 1.01 (compiled Jan  1 1970 00:00:01)
ABC: abc 01> empty
ABC: t
ABC: + read_blif <abc-temp-dir>/input.blif
ABC: + read_scl /project/build/map/tt_025C_1v80/tmp/yosys-liberty-scl-cache-0/yosys_merged_6d8af155.scl
ABC: + strash
ABC: + &get -n
ABC: + &fraig -x
ABC: + &put
ABC: + scorr
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
ABC: + dc2
ABC: + dretime
ABC: + strash
ABC: + &get -n
ABC: + &dch -f
ABC: + &nf
ABC: + &put
ABC: + write_blif <abc-temp-dir>/output.blif
ABC:
ABC: YOSYS_ABC_DONE

3.1.2. Re-integrating ABC results.
ABC RESULTS:   sky130_fd_sc_hd__a22oi_1 cells:        1
ABC RESULTS:   sky130_fd_sc_hd__inv_2 cells:       19
ABC RESULTS:   sky130_fd_sc_hd__nand3_1 cells:        3
ABC RESULTS:   sky130_fd_sc_hd__nor2_2 cells:       21
ABC RESULTS:   sky130_fd_sc_hd__xnor2_1 cells:        7
ABC RESULTS:        internal signals:       28
ABC RESULTS:           input signals:        9
ABC RESULTS:          output signals:        8
Removing temp directory.
Removing global temp directory.

4. Executing OPT_CLEAN pass (remove unused cells and wires).
Finding unused cells or wires in module \adder_compare..
Removed 0 unused cells and 45 unused wires.
<suppressed ~1 debug messages>

5. Printing statistics.

=== adder_compare ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       51        - wires
       60        - wire bits
        8        - public wires
       17        - public wire bits
        8        - ports
       17        - port bits
       51  286.525 cells
        1    7.507   sky130_fd_sc_hd__a22oi_1
       19   71.318   sky130_fd_sc_hd__inv_2
        3   15.014   sky130_fd_sc_hd__nand3_1
       21  131.376   sky130_fd_sc_hd__nor2_2
        7   61.309   sky130_fd_sc_hd__xnor2_1

   Chip area for module '\adder_compare': 286.524800
     of which used for sequential elements: 0.000000 (0.00%)

6. Executing Verilog backend.

6.1. Executing BMUXMAP pass.

6.2. Executing DEMUXMAP pass.
Dumping module `\adder_compare'.

End of script. Logfile hash: 413cc4e450, time: 0.32s, user: 0.08s, system: 0.03s, MEM: 34.28 MB peak
Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)
Time spent: 75% 2x abc (0 sec), 7% 3x read_verilog (0 sec), ...
)log";

const std::string good_prove_log = R"log( Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)

-- Executing script file `/project/build/map/tt_025C_1v80/prove.ys' --

1. Executing Liberty frontend: /project/build/lib/opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib
Imported 7 cell types from liberty file.

7. Executing SAT pass (solving SAT problems in the circuit).
Using SAT solver `minisat`.

Setting up SAT problem:
Final constraint equation: { } = { }
Imported 172 cells to SAT database.
Import proof for assert: $auto$miter.cc:268:create_miter_equiv$87 when 1'1.
Import show expression: \in_a
Import show expression: \in_b
Import show expression: \in_carry_in
Import show expression: \trigger

Solving problem with 686 variables and 1784 clauses..
SAT proof finished - no model found: SUCCESS!

                  /$$$$$$      /$$$$$$$$     /$$$$$$$
                 /$$__  $$    | $$_____/    | $$__  $$
                | $$  \ $$    | $$          | $$  \ $$
                | $$  | $$    | $$$$$       | $$  | $$
                | $$  | $$    | $$__/       | $$  | $$
                | $$/$$ $$    | $$          | $$  | $$
                |  $$$$$$/ /$$| $$$$$$$$ /$$| $$$$$$$//$$
                 \____ $$$|__/|________/|__/|_______/|__/
                       \__/

End of script. Logfile hash: 2e6752c28e, time: 0.05s, user: 0.04s, system: 0.02s, MEM: 30.73 MB peak
Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)
Time spent: 34% 1x sat (0 sec), 22% 4x read_verilog (0 sec), ...
)log";

const std::string counterexample_log = R"log( Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)

-- Executing script file `/project/build/map/tt_025C_1v80/prove.ys' --

1. Executing Liberty frontend: /project/build/lib/opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib
Imported 7 cell types from liberty file.

7. Executing SAT pass (solving SAT problems in the circuit).
Using SAT solver `minisat`.

Setting up SAT problem:
Final constraint equation: { } = { }
Imported 172 cells to SAT database.
Import proof for assert: $auto$miter.cc:268:create_miter_equiv$87 when 1'1.
Import show expression: \in_a
Import show expression: \in_b
Import show expression: \in_carry_in
Import show expression: \trigger

Solving problem with 687 variables and 1787 clauses..
ERROR: Called with -verify and proof did fail!
SAT proof finished - model found: FAIL!

   ______                   ___       ___       _ _            _ _
  (_____ \                 / __)     / __)     (_) |          | | |
   _____) )___ ___   ___ _| |__    _| |__ _____ _| | _____  __| | |
  |  ____/ ___) _ \ / _ (_   __)  (_   __|____ | | || ___ |/ _  |_|
  | |   | |  | |_| | |_| || |       | |  / ___ | | || ____( (_| |_
  |_|   |_|   \___/ \___/ |_|       |_|  \_____|_|\_)_____)\____|_|


  Signal Name               Dec       Hex           Bin
  ----------------- ----------- --------- -------------
  \in_a                       9         9          1001
  \in_b                       8         8          1000
  \in_carry_in                0         0             0
  \trigger                    1         1             1
)log";

}  // namespace

TEST(MapFlow, TestLibraryMapsAndProves) {
    std::cout << "map synth/design.v onto the seven-cell test library and prove it" << std::endl;
    Scratch scratch("map_flow");
    flow::Paths paths{source_dir, scratch.path / "build"};
    write_test_library(paths.build);

    auto report = flow::map_corner(paths, test_corner);
    std::cout << "  " << flow::map_summary(report) << std::endl;

    // Check the cells used against the library
    auto names = seven_cell_names();
    int counted = 0;
    for (const auto& cell : report.stat.cells) {
        EXPECT_TRUE(names.count(cell.name)) << cell.name << " is not in the test library";
        EXPECT_GT(cell.count, 0) << cell.name;
        counted += cell.count;
    }
    EXPECT_GT(report.stat.total, 0);
    EXPECT_EQ(counted, report.stat.total);
    EXPECT_GT(report.stat.chip_area, 0);
    EXPECT_EQ(report.proof, "SAT proof finished - no model found: SUCCESS!");

    // Check the files and that ABC read its converted library from the corner's own TMPDIR
    auto folder = paths.build / "map" / test_corner;
    for (const char* name : {"mapped.v", "map.log", "prove.log", "report.json"})
        EXPECT_TRUE(fs::is_regular_file(folder / name)) << name;
    auto map_log = read_text(folder / "map.log");
    EXPECT_NE(map_log.find("read_scl " + (fs::absolute(folder) / "tmp" / "yosys-liberty-scl-cache-0").string()),
              std::string::npos);
    auto json = flow::read_json(folder / "report.json");
    EXPECT_EQ(json.at("total").get<int>(), report.stat.total);
    EXPECT_EQ(json.at("proof").get<std::string>(), "passed");
    EXPECT_EQ(json.at("cells").size(), report.stat.cells.size());

    // Write the fixture of MapProof when make_mapped.sh asks for it
    if (const char* fixture = std::getenv("OPCORNER_MAP_FIXTURE")) {
        std::ofstream out(fixture);
        out << "// Generated by tests/cases/map/make_mapped.sh: synth/design.v mapped by `opcorner map` onto the "
               "seven-cell test library of tests/test_map.cpp. Do not edit.\n"
            << read_text(folder / "mapped.v");
        out.close();
        ASSERT_TRUE(out.good()) << "cannot write " << fixture;
        std::cout << "  wrote the fixture " << fixture << std::endl;
    }
}

TEST(MapProof, WrongConnectionFails) {
    std::cout << "prove the committed mapped netlist, then a copy with one wrong connection" << std::endl;
    auto yosys = flow::find_on_path("yosys");
    ASSERT_FALSE(yosys.empty()) << "yosys is not on PATH";
    Scratch scratch("map_wrong");
    auto library = write_test_library(scratch.path / "build");
    auto synth = source_dir / "synth";

    // Prove the fixture as committed, so the failure below comes from the patch alone
    fs::create_directories(scratch.path / "good");
    fs::copy_file(cases / "mapped.v", scratch.path / "good" / "mapped.v");
    auto proof = flow::prove_mapped(yosys, synth, library, scratch.path / "good" / "mapped.v", scratch.path / "good");
    std::cout << "  the committed netlist: " << proof << std::endl;

    // Apply the deliberate test bug to a copy
    fs::create_directories(scratch.path / "wrong");
    auto wrong = scratch.path / "wrong" / "mapped.v";
    fs::copy_file(cases / "mapped.v", wrong);
    ASSERT_EQ(shell("patch --no-backup-if-mismatch -s " + wrong.string() + " " +
                    (cases / "wrong_connection.patch").string()),
              0);
    ASSERT_NE(read_text(wrong), read_text(cases / "mapped.v"));

    expect_fails("the patched copy", [&] { flow::prove_mapped(yosys, synth, library, wrong, scratch.path / "wrong"); },
                 "counterexample");
}

TEST(MapCommand, MissingLibraryNamesLibertyCommand) {
    std::cout << "map a corner whose library was never written" << std::endl;
    Scratch scratch("map_missing");
    auto build = scratch.path / "build";
    auto outcome = run_opcorner("", build, "map --corner tt_025C_1v40");
    EXPECT_NE(outcome.status, 0);
    EXPECT_EQ(std::count(outcome.output.begin(), outcome.output.end(), '\n'), 1) << outcome.output;
    EXPECT_NE(outcome.output.find("opcorner liberty --corner tt_025C_1v40"), std::string::npos);
    EXPECT_NE(outcome.output.find("opcorner_sky130_fd_sc_hd__tt_025C_1v40.lib is missing"), std::string::npos);
    EXPECT_FALSE(fs::exists(build / "map"));

    std::cout << "  with one library present the other corner still fails first" << std::endl;
    write_test_library(build);
    outcome = run_opcorner("", build, "map");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("opcorner liberty --corner tt_025C_1v40"), std::string::npos);
    EXPECT_FALSE(fs::exists(build / "map"));
}

TEST(MapCommand, YosysMissingFromPathFails) {
    std::cout << "map with no yosys on PATH" << std::endl;
    Scratch scratch("map_no_yosys");
    auto build = scratch.path / "build";
    write_test_library(build);
    auto outcome = run_opcorner("PATH=" + (scratch.path / "empty").string(), build, "map --corner " + test_corner);
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find(test_corner + ": yosys is not on PATH"), std::string::npos);
}

TEST(MapChecks, LibraryCellNames) {
    std::cout << "read the cell names of a written library" << std::endl;
    auto text = liberty::write_liberty(seven_cell_library());
    auto names = flow::liberty_cells(text);
    for (const auto& name : names) std::cout << "  " << name << std::endl;
    EXPECT_EQ(names, seven_cell_names());
    EXPECT_TRUE(flow::liberty_cells("library (x) { }").empty());
}

TEST(MapChecks, GoodLogsPass) {
    std::cout << "read the canned logs of a good run" << std::endl;
    flow::check_run(good_map_log, 0);
    flow::check_warnings(good_map_log);
    auto stat = flow::read_stat(good_map_log, flow::kMapTop, seven_cell_names());
    std::cout << "  " << stat.total << " cells, area " << stat.chip_area << std::endl;
    EXPECT_EQ(stat.total, 51);
    EXPECT_DOUBLE_EQ(stat.chip_area, 286.5248);
    ASSERT_EQ(stat.cells.size(), 5u);
    EXPECT_EQ(stat.cells[1].name, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(stat.cells[1].count, 19);
    EXPECT_DOUBLE_EQ(stat.cells[1].area, 71.318);

    EXPECT_EQ(flow::check_proof(good_prove_log, 0), "SAT proof finished - no model found: SUCCESS!");
    flow::check_run(good_prove_log, 0);
    flow::check_warnings(good_prove_log);
}

TEST(MapChecks, YosysWarningFails) {
    std::cout << "fail on every Yosys warning" << std::endl;
    const std::string warning = "Warning: made-up warning for this test";
    auto map_log = edited(good_map_log, "4. Executing OPT_CLEAN", warning + "\n\n4. Executing OPT_CLEAN");
    expect_fails("a warning in the mapping log", [&] { flow::check_warnings(map_log); }, "Yosys warning \"" + warning);

    auto prove_log = edited(good_prove_log, "Imported 7 cell types", warning + "\nImported 7 cell types");
    expect_fails("a warning in the proof log", [&] { flow::check_warnings(prove_log); }, warning);

    auto twice = edited(map_log, "5. Printing statistics.", "Warning: a second one\n\n5. Printing statistics.");
    expect_fails("two warnings", [&] { flow::check_warnings(twice); }, "and 1 more");
}

TEST(MapChecks, UnknownAbcWarningFails) {
    std::cout << "fail on an ABC warning other than the combinational remark" << std::endl;
    const std::string warning = "ABC: Warning: made-up warning for this test";
    auto log = edited(good_map_log, "ABC: + read_scl", warning + "\nABC: + read_scl");
    expect_fails("an unknown ABC warning", [&] { flow::check_warnings(log); }, "ABC warning \"" + warning);

    auto shortened = edited(good_map_log, flow::kAbcCombinationalRemark, "ABC: Warning: The network is combinational.");
    expect_fails("the remark in other words", [&] { flow::check_warnings(shortened); }, "ABC warning");
}

TEST(MapChecks, KnownAbcRemarkPasses) {
    std::cout << "pass the combinational remark alone" << std::endl;
    flow::check_warnings(std::string(flow::kAbcCombinationalRemark) + "\n");
    flow::check_warnings(good_map_log);
    std::cout << "  the good mapping log holds the remark twice and passes" << std::endl;
}

TEST(MapChecks, InternalCellLeftFails) {
    std::cout << "fail on an internal cell left in the mapped netlist" << std::endl;
    auto log = edited(good_map_log, "        7   61.309   sky130_fd_sc_hd__xnor2_1\n",
                      "        6   52.550   sky130_fd_sc_hd__xnor2_1\n        1        -   $_AND_\n");
    log = edited(log, "   Chip area for module", "   Area for cell type $_AND_ is unknown!\n\n   Chip area for module");
    expect_fails("a $_AND_ beside library cells", [&] { flow::read_stat(log, flow::kMapTop, seven_cell_names()); },
                 "internal cell $_AND_ is left");

    // Build a log whose only stat section has no area column, as when nothing was mapped
    auto unmapped = good_map_log.substr(0, good_map_log.find("5. Printing statistics.")) + "5. Printing statistics.\n" +
                    good_map_log.substr(good_map_log.find("\n=== adder_compare ===\n"),
                                        good_map_log.find("2.28. Executing CHECK") -
                                            good_map_log.find("\n=== adder_compare ===\n")) +
                    "End of script.\n";
    expect_fails("generic cells alone", [&] { flow::read_stat(unmapped, flow::kMapTop, seven_cell_names()); },
                 "internal cell $_ANDNOT_ is left");
}

TEST(MapChecks, CellNotInLibraryFails) {
    std::cout << "fail on a cell that the library does not hold" << std::endl;
    auto log = edited(good_map_log, "        1    7.507   sky130_fd_sc_hd__a22oi_1",
                      "        1        -   sky130_fd_sc_hd__a21oi_1");
    expect_fails("an a21oi_1 in stat", [&] { flow::read_stat(log, flow::kMapTop, seven_cell_names()); },
                 "cell sky130_fd_sc_hd__a21oi_1 is not a cell of the library");

    auto six = seven_cell_names();
    six.erase("sky130_fd_sc_hd__a22oi_1");
    expect_fails("a library without a22oi_1",
                 [&] { flow::read_stat(good_map_log, flow::kMapTop, six); },
                 "cell sky130_fd_sc_hd__a22oi_1 is not a cell of the library");
}

TEST(MapChecks, MissingStatFails) {
    std::cout << "fail on a stat section that is missing or garbled" << std::endl;
    auto names = seven_cell_names();
    auto missing = edited(good_map_log, "5. Printing statistics.\n", "");
    expect_fails("no stat section", [&] { flow::read_stat(missing, flow::kMapTop, names); }, "no stat section");

    auto twice = edited(good_map_log, "2.27. Printing statistics.", "2. Printing statistics.");
    expect_fails("two top-level sections", [&] { flow::read_stat(twice, flow::kMapTop, names); },
                 "2 top-level stat sections");

    auto garbled = edited(good_map_log, "       51  286.525 cells", "       51  286.525 cellz");
    expect_fails("a cell count line that cannot be read", [&] { flow::read_stat(garbled, flow::kMapTop, names); },
                 "cannot be read");

    auto stray = edited(good_map_log, "     of which used", "   something else\n     of which used");
    expect_fails("a stray line", [&] { flow::read_stat(stray, flow::kMapTop, names); },
                 "cannot be read: \"   something else\"");

    auto no_area = edited(good_map_log, "   Chip area for module '\\adder_compare': 286.524800\n", "");
    expect_fails("no chip area", [&] { flow::read_stat(no_area, flow::kMapTop, names); }, "no chip area");

    auto other = edited(good_map_log, "\n5. Printing statistics.\n\n=== adder_compare ===",
                        "\n5. Printing statistics.\n\n=== other ===");
    expect_fails("another module", [&] { flow::read_stat(other, flow::kMapTop, names); }, "module(s) other");
}

TEST(MapChecks, CountsNotAddingUpFail) {
    std::cout << "fail on counts or areas that do not add up, and on no cells" << std::endl;
    auto names = seven_cell_names();
    auto counts = edited(good_map_log, "       19   71.318   sky130_fd_sc_hd__inv_2",
                         "       18   71.318   sky130_fd_sc_hd__inv_2");
    expect_fails("19 inverters listed as 18", [&] { flow::read_stat(counts, flow::kMapTop, names); },
                 "add up to 50, not to the total 51");

    auto area = edited(good_map_log, "286.524800", "290.524800");
    expect_fails("a chip area 4 too large", [&] { flow::read_stat(area, flow::kMapTop, names); },
                 "not to the chip area 290.5248");

    auto start = good_map_log.find("       51  286.525 cells");
    auto end = good_map_log.find("   Chip area for module");
    auto empty = good_map_log.substr(0, start) + "        0        - cells\n\n" + good_map_log.substr(end);
    empty = edited(empty, "286.524800", "0.000000");
    expect_fails("no cells", [&] { flow::read_stat(empty, flow::kMapTop, names); }, "no cell was mapped");
}

TEST(MapChecks, TruncatedLogFails) {
    std::cout << "fail on a log cut short, a crash or a nonzero exit" << std::endl;
    auto cut = good_map_log.substr(0, good_map_log.find("6. Executing Verilog backend."));
    expect_fails("a log without End of script", [&] { flow::check_run(cut, 0); }, "cut short");
    expect_fails("a good log with exit status 1", [&] { flow::check_run(good_map_log, 1); },
                 "Yosys exited with status 1");
    expect_fails("a log cut by signal 9", [&] { flow::check_run(cut, 137); }, "Yosys ended on signal 9");

    auto crash = good_map_log.substr(0, good_map_log.find("ABC: + dretime", good_map_log.find("3.1.1."))) +
                 "ERROR: ABC: execution of command \"yosys-abc\" failed: return code 134.\n";
    expect_fails("ABC crashed", [&] { flow::check_run(crash, 1); }, "Yosys exited with status 1 after \"ERROR: ABC");

    auto failed = edited(good_map_log, "ABC: YOSYS_ABC_DONE", "ABC failed with status B");
    expect_fails("ABC failed with a full log", [&] { flow::check_run(failed, 0); }, "ABC failed with status B");
}

TEST(MapChecks, CounterexampleFails) {
    std::cout << "fail on a proof that found a counterexample" << std::endl;
    expect_fails("the proof log of a wrong netlist", [&] { flow::check_proof(counterexample_log, 1); },
                 "counterexample");
    expect_fails("the same log with exit status 0", [&] { flow::check_proof(counterexample_log, 0); },
                 "counterexample");
    expect_fails("the run check on it", [&] { flow::check_run(counterexample_log, 1); },
                 "ERROR: Called with -verify and proof did fail!");
}

TEST(MapChecks, ProofWithoutResultFails) {
    std::cout << "fail on a proof log without its result line" << std::endl;
    auto no_result = edited(good_prove_log, "SAT proof finished - no model found: SUCCESS!\n", "");
    expect_fails("no result line", [&] { flow::check_proof(no_result, 0); }, "no result line");

    auto cut = good_prove_log.substr(0, good_prove_log.find("Solving problem"));
    expect_fails("a log cut before the solver ended", [&] { flow::check_proof(cut, 0); }, "no result line");

    auto interrupted =
        edited(good_prove_log, "SAT proof finished - no model found: SUCCESS!", "Interrupted SAT solver: TIMEOUT!");
    expect_fails("an interrupted solver", [&] { flow::check_proof(interrupted, 0); }, "Interrupted SAT solver");

    auto nothing =
        edited(good_prove_log, "Import proof for assert: $auto$miter.cc:268:create_miter_equiv$87 when 1'1.\n", "");
    expect_fails("no assertion", [&] { flow::check_proof(nothing, 0); }, "no assertion");

    expect_fails("a result line with exit status 1", [&] { flow::check_proof(good_prove_log, 1); },
                 "Yosys exited with status 1");
}
