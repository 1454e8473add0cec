// Yosys mapping
#pragma once

#include <filesystem>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "flow/stages.h"
#include "flow/tool.h"

namespace opcorner::flow {

// A mapping check that failed or could not run. The text is one line
struct MapError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The small design under synth/
inline constexpr const char* kMapTop = "adder_compare";

// ABC says this of every combinational network, whatever the library
inline constexpr const char* kAbcCombinationalRemark =
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

// One cell type of the stat -liberty section
struct MappedCell {
    std::string name;
    int count = 0;
    double area = 0;
};

struct MapStat {
    std::vector<MappedCell> cells;  // in the order that stat lists them
    int total = 0;
    double chip_area = 0;
};

struct MapReport {
    std::string corner;
    MapStat stat;
    std::string proof;  // the SAT result line
};

// Names of the cell ("NAME") groups of a Liberty text
std::set<std::string> liberty_cells(const std::string& liberty);

// The checks of a Yosys log below each throw MapError with a one-line reason.
// Fails on a line beginning ERROR, an ABC failure, a nonzero exit status or no "End of script"
void check_run(const std::string& log, int status);

// Fails on every line beginning "Warning:" and every ABC warning other than kAbcCombinationalRemark
void check_warnings(const std::string& log);

// The one top-level stat section of the mapping log. Throws when it is missing or garbled, when a
// cell is internal ($...) or not in library_cells, when no cell is used, or when the counts or
// areas do not add up to the totals
MapStat read_stat(const std::string& log, const std::string& top, const std::set<std::string>& library_cells);

// Passes only a log with "SAT proof finished - no model found: SUCCESS!", an imported assertion
// and exit status 0, and returns that line
std::string check_proof(const std::string& log, int status);

// Runs `yosys -s SCRIPT` in folder with TMPDIR set to tmp, writing stdout and stderr to log.
// Throws MapError when Yosys cannot start
ToolRun run_yosys(const std::filesystem::path& yosys, const std::filesystem::path& script,
                   const std::filesystem::path& folder, const std::filesystem::path& log,
                   const std::filesystem::path& tmp);

// Proves a mapped netlist equal to synth/design.v, with the cells of the library, in folder
// (prove.ys, prove.log, tmp). Returns the SAT result line or throws MapError with the reason
std::string prove_mapped(const std::filesystem::path& yosys, const std::filesystem::path& synth,
                         const std::filesystem::path& library, const std::filesystem::path& mapped,
                         const std::filesystem::path& folder);

// build/lib/opcorner_sky130_fd_sc_hd__CORNER.lib
std::filesystem::path corner_library(const std::filesystem::path& build, const std::string& corner);

// Maps synth/design.v onto the corner's library in build/map/CORNER (made afresh), proves the
// mapped netlist equal to the RTL and writes report.json. Throws MapError naming the corner
MapReport map_corner(const Paths& paths, const std::string& corner);

// One line: the cells used with counts, the total, the chip area and the proof result
std::string map_summary(const MapReport& report);

// opcorner map. Every library is required before any corner runs; a corner that fails is
// reported on error and the others still run. Returns true when every corner passed
bool map_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                 const Paths& paths);

}  // namespace opcorner::flow
