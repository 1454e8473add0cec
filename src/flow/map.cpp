// Yosys mapping
#include "flow/map.h"


#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

#include "flow/tool.h"
#include "spice/deck.h"

namespace opcorner::flow {

namespace fs = std::filesystem;

namespace {

const std::string kProofSuccess = "SAT proof finished - no model found: SUCCESS!";
const std::string kCellPrefix = "sky130_fd_sc_hd__";

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return {};
    auto last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::string lower(std::string text) {
    for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string in_quotes(const std::string& text) { return "\"" + text + "\""; }

std::string exit_text(int status) {
    if (status > 128) return "Yosys ended on signal " + std::to_string(status - 128);
    return "Yosys exited with status " + std::to_string(status);
}

std::string short_name(const std::string& cell) {
    return starts_with(cell, kCellPrefix) ? cell.substr(kCellPrefix.size()) : cell;
}

std::string fixed(double value, int decimals) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << value;
    return text.str();
}

// Stat section lines, from the one top-level "N. Printing statistics." to the next pass
std::vector<std::string> stat_section(const std::vector<std::string>& lines) {
    static const std::regex header(R"(^\d+\. Printing statistics\.$)");
    static const std::regex next_pass(R"(^\d+(\.\d+)*\. \S.*$)");

    std::vector<std::size_t> starts;
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (std::regex_match(lines[i], header)) starts.push_back(i);
    if (starts.empty()) throw MapError("the log has no stat section (\"N. Printing statistics.\")");
    if (starts.size() > 1)
        throw MapError("the log has " + std::to_string(starts.size()) + " top-level stat sections where one is due");

    std::vector<std::string> section;
    for (std::size_t i = starts.front() + 1; i < lines.size(); ++i) {
        if (std::regex_match(lines[i], next_pass) || starts_with(lines[i], "End of script")) break;
        section.push_back(lines[i]);
    }
    return section;
}

}  // namespace

std::set<std::string> liberty_cells(const std::string& liberty) {
    static const std::regex group(R"re((^|[^A-Za-z0-9_])cell\s*\(\s*"?([^"\s)]+)"?\s*\))re");
    std::set<std::string> names;
    for (auto it = std::sregex_iterator(liberty.begin(), liberty.end(), group); it != std::sregex_iterator(); ++it)
        names.insert((*it)[2].str());
    return names;
}

void check_run(const std::string& log, int status) {
    auto lines = split_lines(log);

    // Name the first error of Yosys or ABC
    for (const auto& line : lines) {
        auto text = trim(line);
        auto folded = lower(text);
        bool failed = text.find("ABC failed") != std::string::npos;
        if (starts_with(text, "ERROR") || starts_with(folded, "abc: error") || failed)
            throw MapError((status != 0 ? exit_text(status) : std::string("Yosys printed an error")) + " after " +
                           in_quotes(text));
    }

    if (status != 0) throw MapError(exit_text(status));

    for (const auto& line : lines)
        if (starts_with(line, "End of script")) return;
    throw MapError("the log is cut short (no \"End of script\")");
}

void check_warnings(const std::string& log) {
    std::vector<std::string> found;
    bool from_abc = false;
    for (const auto& line : split_lines(log)) {
        auto text = trim(line);
        auto folded = lower(text);
        if (starts_with(folded, "warning:")) {
            found.push_back(text);
        } else if (starts_with(folded, "abc:") && starts_with(trim(folded.substr(4)), "warning") &&
                   text != kAbcCombinationalRemark) {
            if (found.empty()) from_abc = true;
            found.push_back(text);
        }
    }
    if (found.empty()) return;

    std::string reason = std::string(from_abc ? "ABC" : "Yosys") + " warning " + in_quotes(found.front());
    if (found.size() > 1) reason += " and " + std::to_string(found.size() - 1) + " more";
    throw MapError(reason);
}

MapStat read_stat(const std::string& log, const std::string& top, const std::set<std::string>& library_cells) {
    static const std::regex module_line(R"(^=== (\S+) ===$)");
    static const std::regex layout_line(R"(^(\+-.*|\|.*)$)");
    static const std::regex count_line(R"(^(\d+)\s+(?:(-|[0-9.]+)\s+)?([a-z][a-z ]*[a-z])$)");
    static const std::regex cell_with_area(R"(^(\d+)\s+(-|[0-9.]+)\s+(\S+)$)");
    static const std::regex cell_alone(R"(^(\d+)\s+(\S+)$)");
    static const std::regex unknown_area(R"(^Area for cell type \\?(\S+) is unknown!$)");
    static const std::regex chip_area_line(R"(^Chip area for module '\\?([^']+)': ([0-9.eE+-]+)$)");
    static const std::regex sequential_line(R"(^of which used for sequential elements: .*$)");

    auto section = stat_section(split_lines(log));
    auto garbled = [](const std::string& line) {
        return MapError("the stat section has a line that cannot be read: " + in_quotes(line));
    };

    // Read numbers, taking a bad one as a garbled line
    auto number = [&](const std::string& text, const std::string& line) {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            throw garbled(line);
        }
        if (used != text.size() || !std::isfinite(value)) throw garbled(line);
        return value;
    };
    auto count = [&](const std::string& text, const std::string& line) {
        if (text.size() > 9) throw garbled(line);
        return std::stoi(text);
    };

    // Walk the section: module, counts, cell list, areas
    enum class Part { module, counts, cells, areas } part = Part::module;
    std::vector<std::string> modules, unknown;
    MapStat stat;
    bool has_total = false, has_area_column = false, has_chip_area = false;
    for (const auto& line : section) {
        auto text = trim(line);
        std::smatch match;
        if (part == Part::cells) {
            if (text.empty()) {
                part = Part::areas;
                continue;
            }
            if (has_area_column && std::regex_match(text, match, cell_with_area)) {
                auto area = match[2].str() == "-" ? std::nan("") : number(match[2].str(), line);
                stat.cells.push_back({match[3].str(), count(match[1].str(), line), area});
            } else if (!has_area_column && std::regex_match(text, match, cell_alone)) {
                stat.cells.push_back({match[2].str(), count(match[1].str(), line), std::nan("")});
            } else {
                throw garbled(line);
            }
            continue;
        }
        if (text.empty()) continue;
        if (std::regex_match(text, match, module_line)) {
            modules.push_back(match[1].str());
            part = Part::counts;
        } else if (part == Part::counts && std::regex_match(text, layout_line)) {
            continue;
        } else if (part == Part::counts && std::regex_match(text, match, count_line)) {
            if (match[3].str() != "cells") continue;
            if (has_total) throw garbled(line);
            stat.total = count(match[1].str(), line);
            has_total = true;
            has_area_column = match[2].matched;
            part = Part::cells;
        } else if (part == Part::areas && std::regex_match(text, match, unknown_area)) {
            unknown.push_back(match[1].str());
        } else if (part == Part::areas && std::regex_match(text, match, chip_area_line)) {
            if (has_chip_area || match[1].str() != top) throw garbled(line);
            stat.chip_area = number(match[2].str(), line);
            has_chip_area = true;
        } else if (part == Part::areas && std::regex_match(text, sequential_line)) {
            continue;
        } else {
            throw garbled(line);
        }
    }

    // Hold the section to one module, the design's top
    if (modules.size() != 1 || modules.front() != top) {
        std::string listed;
        for (const auto& name : modules) listed += (listed.empty() ? "" : ", ") + name;
        throw MapError("the stat section covers module(s) " + (listed.empty() ? "(none)" : listed) + " where " + top +
                       " alone is due");
    }
    if (!has_total) throw MapError("the stat section has no cell count");

    // Check every cell used
    for (const auto& cell : stat.cells)
        if (starts_with(cell.name, "$"))
            throw MapError("internal cell " + cell.name + " is left (" + std::to_string(cell.count) + ")");
    for (const auto& cell : stat.cells)
        if (!library_cells.count(cell.name))
            throw MapError("cell " + cell.name + " is not a cell of the library (" + std::to_string(cell.count) + ")");
    if (!unknown.empty()) throw MapError("stat knows no area of cell type " + unknown.front());
    if (stat.cells.empty() || stat.total == 0) throw MapError("no cell was mapped");

    // Add up the counts and areas
    int counted = 0;
    double area = 0;
    for (const auto& cell : stat.cells) {
        if (cell.count <= 0)
            throw MapError("cell " + cell.name + " is listed with count " + std::to_string(cell.count));
        if (std::isnan(cell.area)) throw MapError("stat gives no area of cell " + cell.name);
        counted += cell.count;
        area += cell.area;
    }
    if (counted != stat.total)
        throw MapError("the cell counts add up to " + std::to_string(counted) + ", not to the total " +
                       std::to_string(stat.total));
    if (!has_chip_area) throw MapError("the stat section gives no chip area");
    if (!(stat.chip_area > 0)) throw MapError("the chip area is " + fixed(stat.chip_area, 6));

    // Allow the rounding of each cell's area to three decimals
    if (std::fabs(area - stat.chip_area) > 0.0005 * double(stat.cells.size()) + 1e-9)
        throw MapError("the cell areas add up to " + fixed(area, 4) + ", not to the chip area " +
                       fixed(stat.chip_area, 4));
    return stat;
}

std::string check_proof(const std::string& log, int status) {
    int successes = 0, assertions = 0;
    std::string other;
    for (const auto& line : split_lines(log)) {
        auto text = trim(line);
        bool model = text.find("model found: FAIL") != std::string::npos;
        if (model || starts_with(text, "SAT proof finished - model found"))
            throw MapError("the proof found a counterexample (" + in_quotes(text) +
                           "), so the mapped netlist differs from the RTL");
        if (text == kProofSuccess)
            ++successes;
        else if (starts_with(text, "SAT proof") || starts_with(text, "SAT solving") ||
                 starts_with(text, "Interrupted SAT"))
            other = text;
        if (starts_with(text, "Import proof for assert:")) ++assertions;
    }

    if (!other.empty()) throw MapError("the proof ended with " + in_quotes(other));
    if (successes == 0) throw MapError("the proof log has no result line (" + in_quotes(kProofSuccess) + ")");
    if (successes > 1)
        throw MapError("the proof log has " + std::to_string(successes) + " result lines where one is due");
    if (assertions == 0) throw MapError("the proof imported no assertion, so it proved nothing");
    if (status != 0) throw MapError("the proof passed but " + exit_text(status));
    return kProofSuccess;
}

ToolRun run_yosys(const fs::path& yosys, const fs::path& script, const fs::path& folder, const fs::path& log,
                  const fs::path& tmp) {
    try {
        return run_tool({yosys.string(), "-s", fs::absolute(script).string()}, folder, log,
                        {{"TMPDIR", fs::absolute(tmp).string()}});
    } catch (const std::runtime_error& error) {
        throw MapError(error.what());
    }
}

fs::path corner_library(const fs::path& build, const std::string& corner) {
    return build / "lib" / ("opcorner_sky130_fd_sc_hd__" + corner + ".lib");
}

namespace {

void require_library(const fs::path& build, const std::string& corner) {
    auto library = corner_library(build, corner);
    if (!fs::is_regular_file(library))
        throw MapError(corner + ": " + library.string() + " is missing; run `opcorner liberty --corner " + corner +
                       "` first");
}

// Makes the TMPDIR of one Yosys run afresh, so no run reads another's converted library
fs::path fresh_tmp(const fs::path& folder) {
    auto tmp = folder / "tmp";
    fs::remove_all(tmp);
    fs::create_directories(tmp);
    return tmp;
}

}  // namespace

std::string prove_mapped(const fs::path& yosys, const fs::path& synth, const fs::path& library, const fs::path& mapped,
                         const fs::path& folder) {
    const std::map<std::string, std::string> values{{"design", fs::absolute(synth / "design.v").string()},
                                                    {"top", kMapTop},
                                                    {"liberty", fs::absolute(library).string()},
                                                    {"mapped", fs::absolute(mapped).string()}};
    write_text_file(folder / "prove.ys", spice::render_file(synth / "prove.ys", values));
    auto run = run_yosys(yosys, folder / "prove.ys", folder, folder / "prove.log", fresh_tmp(folder));

    // Judge the result line first, so a counterexample is named rather than the exit status
    auto proof = check_proof(run.log, run.status);
    check_run(run.log, run.status);
    check_warnings(run.log);
    return proof;
}

MapReport map_corner(const Paths& paths, const std::string& corner) {
    // Remove the last run first, so a run that stops early leaves no report behind
    auto folder = fs::absolute(paths.build / "map" / corner);
    fs::remove_all(folder);
    require_library(paths.build, corner);
    auto fail = [&](const std::string& why) { return MapError(corner + ": " + why); };
    auto library = fs::absolute(corner_library(paths.build, corner));
    auto synth = fs::absolute(paths.project / "synth");
    for (const char* name : {"design.v", "map.ys", "prove.ys"})
        if (!fs::is_regular_file(synth / name)) throw fail((synth / name).string() + " is missing");
    auto yosys = find_on_path("yosys");
    if (yosys.empty()) throw fail("yosys is not on PATH");

    // Read the cell names of the library
    auto library_cells = liberty_cells(read_text_file(library));
    if (library_cells.empty()) throw fail(library.string() + " has no cell group");

    fs::create_directories(folder);
    auto mapped = folder / "mapped.v";
    const std::map<std::string, std::string> values{{"design", (synth / "design.v").string()},
                                                    {"top", kMapTop},
                                                    {"liberty", library.string()},
                                                    {"mapped", mapped.string()}};

    // Map the design and read the cells used
    MapReport report;
    report.corner = corner;
    auto map_log = folder / "map.log";
    try {
        write_text_file(folder / "map.ys", spice::render_file(synth / "map.ys", values));
        auto run = run_yosys(yosys, folder / "map.ys", folder, map_log, fresh_tmp(folder));
        check_run(run.log, run.status);
        check_warnings(run.log);
        report.stat = read_stat(run.log, kMapTop, library_cells);
        if (!fs::is_regular_file(mapped)) throw MapError("Yosys wrote no " + mapped.string());
    } catch (const std::exception& error) {
        throw fail("mapping: " + std::string(error.what()) + " (" + map_log.string() + ")");
    }

    // Prove the mapped netlist equal to the RTL
    auto prove_log = folder / "prove.log";
    try {
        report.proof = prove_mapped(yosys, synth, library, mapped, folder);
    } catch (const std::exception& error) {
        throw fail("proof: " + std::string(error.what()) + " (" + prove_log.string() + ")");
    }

    // Write the report
    nlohmann::json cells = nlohmann::json::array();
    for (const auto& cell : report.stat.cells)
        cells.push_back({{"name", cell.name}, {"count", cell.count}, {"area", cell.area}});
    nlohmann::json json{{"corner", corner},
                        {"library", library.string()},
                        {"design", (synth / "design.v").string()},
                        {"top", kMapTop},
                        {"cells", cells},
                        {"total", report.stat.total},
                        {"chip_area", report.stat.chip_area},
                        {"proof", "passed"},
                        {"proof_line", report.proof}};
    write_text_file(folder / "report.json", json.dump(2) + "\n");
    return report;
}

std::string map_summary(const MapReport& report) {
    std::string cells;
    for (const auto& cell : report.stat.cells)
        cells += (cells.empty() ? "" : ", ") + short_name(cell.name) + " " + std::to_string(cell.count);
    return report.corner + ": " + std::to_string(report.stat.total) + " cells (" + cells + "), area " +
           fixed(report.stat.chip_area, 4) + ", proof passed";
}

bool map_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                 const Paths& paths) {
    if (corners.empty()) throw MapError("no corner to map");

    // Require every library before any corner runs
    for (const auto& corner : corners) require_library(paths.build, corner);

    bool passed = true;
    for (const auto& corner : corners) {
        try {
            out << map_summary(map_corner(paths, corner)) << std::endl;
        } catch (const std::exception& failure) {
            error << "opcorner map: " << failure.what() << std::endl;
            passed = false;
        }
    }
    return passed;
}

}  // namespace opcorner::flow
