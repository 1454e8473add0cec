// OpenSTA chain check
#include "flow/chains.h"


#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <regex>
#include <set>
#include <sstream>

#include "flow/map.h"
#include "flow/tool.h"
#include "kit/logic.h"

namespace opcorner::flow {

namespace fs = std::filesystem;

namespace {

std::string signed_percent(double share) {
    return (share >= 0 ? "+" : "") + fixed(100 * share, 2) + "%";
}

std::string other_edge(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return {};
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
    for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Fields of chains.json, each failing with the place it was looked for
const nlohmann::json& field(const nlohmann::json& object, const std::string& key, const std::string& place) {
    if (!object.is_object() || !object.contains(key)) throw ChainError(place + " has no " + key);
    return object.at(key);
}

std::string text_field(const nlohmann::json& object, const std::string& key, const std::string& place) {
    const auto& value = field(object, key, place);
    if (!value.is_string() || value.get<std::string>().empty())
        throw ChainError(place + ": " + key + " is not a non-empty string");
    return value.get<std::string>();
}

double number_field(const nlohmann::json& object, const std::string& key, const std::string& place) {
    const auto& value = field(object, key, place);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw ChainError(place + ": " + key + " is not a finite number");
    return value.get<double>();
}

double positive_field(const nlohmann::json& object, const std::string& key, const std::string& place) {
    double value = number_field(object, key, place);
    if (!(value > 0)) throw ChainError(place + ": " + key + " is " + fixed(value, 3) + ", not positive");
    return value;
}

std::string edge_field(const nlohmann::json& object, const std::string& key, const std::string& place) {
    auto edge = text_field(object, key, place);
    if (edge != "rise" && edge != "fall") throw ChainError(place + ": " + key + " is '" + edge + "', not rise or fall");
    return edge;
}

SpiceStage read_spice_stage(const nlohmann::json& json, const std::string& place) {
    SpiceStage stage;
    const auto& number = field(json, "stage", place);
    if (!number.is_number_integer()) throw ChainError(place + ": stage is not a whole number");
    stage.stage = number.get<int>();
    stage.cell = text_field(json, "cell", place);
    stage.pin = text_field(json, "pin", place);
    stage.input_edge = edge_field(json, "input_edge", place);
    stage.output_edge = edge_field(json, "output_edge", place);
    stage.delay_ps = number_field(json, "delay_ps", place);
    stage.slew_ps = positive_field(json, "slew_ps", place);
    return stage;
}

SpiceRun read_spice_run(const nlohmann::json& json, const std::string& place) {
    SpiceRun run;
    run.slew = text_field(json, "slew", place);
    run.slew_ps = positive_field(json, "slew_ps", place);
    run.input_edge = edge_field(json, "input_edge", place);
    const std::string where = place + " (" + run.slew + ", " + run.input_edge + ")";
    run.delay_ps = positive_field(json, "delay_ps", where);
    run.end_slew_ps = positive_field(json, "end_slew_ps", where);
    const auto& stages = field(json, "stages", where);
    if (!stages.is_array() || stages.empty()) throw ChainError(where + ": stages is not a non-empty array");
    for (const auto& stage : stages) {
        run.stages.push_back(read_spice_stage(stage, where + " stage " + std::to_string(run.stages.size() + 1)));
        if (run.stages.back().stage != int(run.stages.size()))
            throw ChainError(where + ": stage " + std::to_string(run.stages.size()) + " is numbered " +
                             std::to_string(run.stages.back().stage));
    }
    return run;
}

// Runs of one chain that share a slew, rise first
std::vector<std::pair<const SpiceRun*, const SpiceRun*>> runs_by_slew(const SpiceChain& chain) {
    std::vector<std::string> order;
    std::map<std::string, std::map<std::string, const SpiceRun*>> found;
    for (const auto& run : chain.runs) {
        if (!found.count(run.slew)) order.push_back(run.slew);
        found[run.slew][run.input_edge] = &run;
    }
    std::vector<std::pair<const SpiceRun*, const SpiceRun*>> pairs;
    for (const auto& slew : order) pairs.emplace_back(found[slew]["rise"], found[slew]["fall"]);
    return pairs;
}

std::string file_label(const std::string& text) {
    std::string out;
    for (char c : text) out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return out;
}

}  // namespace

SpiceChains read_spice_chains(const fs::path& file) {
    if (!fs::is_regular_file(file)) throw ChainError(file.string() + " is missing; the chain job of `opcorner run` writes it");
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_text_file(file));
    } catch (const nlohmann::json::exception& error) {
        throw ChainError(file.string() + " is not JSON: " + error.what());
    } catch (const std::runtime_error& error) {
        throw ChainError(error.what());
    }

    SpiceChains out;
    const std::string place = file.string();
    out.corner = text_field(json, "corner", place);
    out.s_ref_ps = positive_field(json, "s_ref_ps", place);
    const auto& chains = field(json, "chains", place);
    if (!chains.is_object() || chains.empty()) throw ChainError(place + ": chains is not a non-empty object");

    for (const auto& [name, entry] : chains.items()) {
        SpiceChain chain;
        chain.name = name;
        const std::string where = place + " chain " + name;
        chain.file = text_field(entry, "file", where);
        const auto& runs = field(entry, "runs", where);
        if (!runs.is_array() || runs.empty()) throw ChainError(where + ": runs is not a non-empty array");
        for (const auto& run : runs) chain.runs.push_back(read_spice_run(run, where));

        // Hold every slew to one rising and one falling run at one slew_ps
        std::map<std::string, std::map<std::string, int>> count;
        std::map<std::string, double> slew_ps;
        for (const auto& run : chain.runs) {
            ++count[run.slew][run.input_edge];
            auto known = slew_ps.find(run.slew);
            if (known != slew_ps.end() && std::fabs(known->second - run.slew_ps) > 1e-9 * run.slew_ps)
                throw ChainError(where + ": slew " + run.slew + " is run at " + fixed(known->second, 3) + " and " +
                                 fixed(run.slew_ps, 3) + " ps");
            slew_ps[run.slew] = run.slew_ps;
        }
        for (const auto& [slew, edges] : count)
            for (const char* edge : {"rise", "fall"}) {
                auto found = edges.find(edge);
                int runs_of_edge = found == edges.end() ? 0 : found->second;
                if (runs_of_edge != 1)
                    throw ChainError(where + ": slew " + slew + " has " + std::to_string(runs_of_edge) + " " + edge +
                                     " runs where one is due");
            }
        out.chains.push_back(chain);
    }
    return out;
}

std::string TiedStage::output_edge(const std::string& input_edge) const {
    return inverting ? other_edge(input_edge) : input_edge;
}

std::vector<TiedStage> tie_stages(const PathFile& path, const CellFacts& facts) {
    std::vector<TiedStage> out;
    for (std::size_t i = 0; i < path.stages.size(); ++i) {
        const auto& stage = path.stages[i];
        const std::string place = "stage " + std::to_string(i + 1) + " (" + stage.name() + ")";
        if (!stage.is_cell()) throw ChainError(place + " is a lecture gate, which OpenSTA cannot time");
        auto found = facts.find(stage.cell);
        if (found == facts.end()) throw ChainError(place + ": no pin facts of " + stage.cell);
        const auto& cell = found->second;
        if (std::find(cell.inputs.begin(), cell.inputs.end(), stage.pin) == cell.inputs.end())
            throw ChainError(place + ": " + stage.cell + " has no input " + stage.pin);

        // Take the stage's levels, or the pin's one state
        auto states = kit::side_states(cell.table, stage.pin);
        if (states.empty()) throw ChainError(place + ": the output never depends on " + stage.pin);
        std::vector<std::string> labels;
        for (const auto& state : states) labels.push_back("[" + kit::side_state_label(state) + "]");
        std::string listed;
        for (const auto& label : labels) listed += (listed.empty() ? "" : ", ") + label;

        TiedStage tied;
        tied.cell = stage.cell;
        tied.pin = stage.pin;
        tied.output = cell.output;
        if (stage.levels) {
            auto label = kit::side_state_label(*stage.levels);
            auto match = std::find_if(states.begin(), states.end(),
                                      [&](const auto& state) { return kit::side_state_label(state) == label; });
            if (match == states.end())
                throw ChainError(place + ": levels [" + label + "] are not a state of the pin (" + listed + ")");
            tied.levels = *match;
        } else if (states.size() == 1) {
            tied.levels = states.front();
        } else {
            throw ChainError(place + " needs levels, because the pin has " + std::to_string(states.size()) +
                             " states: " + listed);
        }
        if (states.size() > 1) tied.side = kit::side_state_label(tied.levels);

        // Find the sense at the tied state
        auto low = tied.levels, high = tied.levels;
        low[stage.pin] = 0;
        high[stage.pin] = 1;
        tied.inverting = cell.table.value(low) > cell.table.value(high);
        tied.non_unate = kit::timing_sense(cell.table, stage.pin) == kit::Sense::non_unate;
        out.push_back(tied);
    }
    return out;
}

std::vector<std::string> chain_cells(const PathFile& path) {
    std::vector<std::string> cells;
    auto add = [&](const std::string& cell) {
        if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    };
    for (const auto& stage : path.stages) {
        add(stage.cell);
        for (const auto& copy : stage.copies) add(copy.cell);
    }
    for (const auto& copy : path.end_copies) add(copy.cell);
    return cells;
}

std::string chain_verilog(const std::string& name, const PathFile& path, const std::vector<TiedStage>& stages,
                          const CellFacts& facts) {
    static const std::regex identifier("^[A-Za-z_][A-Za-z0-9_]*$");
    if (!std::regex_match(name, identifier)) throw ChainError("chain name '" + name + "' is no Verilog identifier");
    if (stages.size() != path.stages.size() || stages.empty())
        throw ChainError(name + ": " + std::to_string(stages.size()) + " tied stages for " +
                         std::to_string(path.stages.size()) + " path stages");
    const std::size_t count = stages.size();
    auto net = [&](std::size_t stage) { return stage == count ? std::string("out") : "n" + std::to_string(stage); };
    auto tie = [](int level) { return level ? "1'b1" : "1'b0"; };

    std::vector<std::string> wires, instances;
    for (std::size_t k = 1; k < count; ++k) wires.push_back(net(k));

    // Place the stages
    for (std::size_t k = 1; k <= count; ++k) {
        const auto& stage = stages[k - 1];
        const auto& cell = facts.at(stage.cell);
        std::string line = "  " + stage.cell + " u" + std::to_string(k) + " (";
        for (const auto& input : cell.inputs) {
            auto source = input == stage.pin ? (k == 1 ? std::string("in") : net(k - 1)) : tie(stage.levels.at(input));
            line += "." + input + "(" + source + "), ";
        }
        instances.push_back(line + "." + cell.output + "(" + net(k) + "));");
    }

    // Hang the copies, each on its own output net
    auto place_copy = [&](const CopyLoad& copy, const std::string& load_net, const std::string& instance,
                          const std::string& where) {
        auto found = facts.find(copy.cell);
        if (found == facts.end()) throw ChainError(where + ": no pin facts of " + copy.cell);
        const auto& cell = found->second;
        if (std::find(cell.inputs.begin(), cell.inputs.end(), copy.pin) == cell.inputs.end())
            throw ChainError(where + ": " + copy.cell + " has no input " + copy.pin);
        auto states = kit::side_states(cell.table, copy.pin);
        if (states.size() != 1)
            throw ChainError(where + ": " + copy.cell + " " + copy.pin + " has " + std::to_string(states.size()) +
                             " side states, and a copy gives no levels to pick one");
        std::string line = "  " + copy.cell + " " + instance + " (";
        for (const auto& input : cell.inputs)
            line += "." + input + "(" + (input == copy.pin ? load_net : tie(states.front().at(input))) + "), ";
        wires.push_back(instance + "_y");
        instances.push_back(line + "." + cell.output + "(" + instance + "_y));");
    };
    for (std::size_t k = 1; k <= count; ++k) {
        int number = 0;
        for (const auto& copy : path.stages[k - 1].copies)
            for (int j = 0; j < copy.count; ++j)
                place_copy(copy, net(k), "o" + std::to_string(k) + "_" + std::to_string(++number),
                           "stage " + std::to_string(k) + " off-path copy");
    }
    int number = 0;
    for (const auto& copy : path.end_copies)
        for (int j = 0; j < copy.count; ++j) place_copy(copy, "out", "e" + std::to_string(++number), "end copy");

    std::string text = "// " + name + " from " + path.file + ", side inputs tied as the chain job ran them\n";
    text += "module " + name + " (in, out);\n  input in;\n  output out;\n";
    for (const auto& wire : wires) text += "  wire " + wire + ";\n";
    for (const auto& line : instances) text += line + "\n";
    return text + "endmodule\n";
}

std::vector<std::pair<std::string, double>> chain_loads(const PathFile& path) {
    // Add up per net, because a second set_load on one object replaces the first
    std::map<std::string, double> loads;
    const std::size_t count = path.stages.size();
    for (std::size_t k = 1; k <= count; ++k)
        if (path.stages[k - 1].off_path_load > 0)
            loads[k == count ? "out" : "n" + std::to_string(k)] += path.stages[k - 1].off_path_load * 1e-3;
    if (path.end_load > 0) loads["out"] += path.end_load * 1e-3;
    return {loads.begin(), loads.end()};
}

namespace {

// Numbers of the report in ns or pF
double report_number(const std::string& text, const std::string& line) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw ChainError("OpenSTA report line cannot be read: \"" + line + "\"");
    }
    if (used != text.size() || !std::isfinite(value))
        throw ChainError("OpenSTA report line cannot be read: \"" + line + "\"");
    return value;
}

// Allow 1 fs between a printed time and the sum of the rows above it, because OpenSTA adds in float
constexpr double kSumToleranceNs = 1e-6;

StaPath read_sta_path(const std::vector<std::string>& lines, const std::string& input_edge) {
    const std::string num = R"((-?[0-9]+\.[0-9]+))";
    static const std::regex header(R"(^Cap\s+Slew\s+Delay\s+Time\s+Description$)");
    static const std::regex rule("^-+$");
    static const std::regex external("^" + num + R"(\s+)" + num + R"(\s+([\^v]) input external delay$)");
    static const std::regex input_port("^" + num + R"(\s+)" + num + R"(\s+)" + num + R"(\s+)" + num +
                                       R"(\s+([\^v]) in \(in\)$)");
    static const std::regex input_pin("^" + num + R"(\s+)" + num + R"(\s+)" + num +
                                      R"(\s+([\^v]) (\w+)/(\w+) \((\w+)\)$)");
    static const std::regex output_pin("^" + num + R"(\s+)" + num + R"(\s+)" + num + R"(\s+)" + num +
                                       R"(\s+([\^v]) (\w+)/(\w+) \((\w+)\)$)");
    static const std::regex output_port("^" + num + R"(\s+)" + num + R"(\s+)" + num + R"(\s+([\^v]) out \(out\)$)");
    static const std::regex arrival("^" + num + R"(\s+data arrival time$)");

    const std::string section = "the " + input_edge + " path";
    auto garbled = [&](const std::string& line) {
        return ChainError("OpenSTA report line of " + section + " cannot be read: \"" + line + "\"");
    };
    auto edge_of = [](const std::string& mark) { return mark == "^" ? std::string("rise") : std::string("fall"); };

    // Walk the fixed head, the rows and the tail in order
    enum class Part { start, end, group, type, header, rule, external, port, rows, closing, tail, unconstrained, done };
    Part part = Part::start;
    StaPath path;
    path.input_edge = input_edge;
    double time = 0, arrival_ns = 0;
    bool have_input = false;
    StaStage open_stage;
    for (const auto& raw : lines) {
        const std::string line = trim(raw);
        if (line.empty()) continue;
        std::smatch match;
        switch (part) {
            case Part::start:
                if (line != "Startpoint: in (input port)") throw garbled(line);
                part = Part::end;
                break;
            case Part::end:
                if (line != "Endpoint: out (output port)") throw garbled(line);
                part = Part::group;
                break;
            case Part::group:
                if (line != "Path Group: unconstrained") throw garbled(line);
                part = Part::type;
                break;
            case Part::type:
                if (line != "Path Type: max") throw garbled(line);
                part = Part::header;
                break;
            case Part::header:
                if (!std::regex_match(line, header)) throw garbled(line);
                part = Part::rule;
                break;
            case Part::rule:
                if (!std::regex_match(line, rule)) throw garbled(line);
                part = Part::external;
                break;
            case Part::external:
                if (!std::regex_match(line, match, external)) throw garbled(line);
                if (report_number(match[1], line) != 0 || report_number(match[2], line) != 0 ||
                    edge_of(match[3]) != input_edge)
                    throw garbled(line);
                part = Part::port;
                break;
            case Part::port:
                if (!std::regex_match(line, match, input_port) || edge_of(match[5]) != input_edge) throw garbled(line);
                path.slew_ps = 1e3 * report_number(match[2], line);
                if (report_number(match[3], line) != 0 || report_number(match[4], line) != 0) throw garbled(line);
                part = Part::rows;
                break;
            case Part::rows:
                if (std::regex_match(line, match, input_pin)) {
                    if (have_input) throw garbled(line);
                    double delay = report_number(match[2], line), at = report_number(match[3], line);
                    if (std::fabs(time + delay - at) > kSumToleranceNs) throw garbled(line);
                    time = at;
                    open_stage = StaStage{};
                    open_stage.instance = match[5];
                    open_stage.pin = match[6];
                    open_stage.cell = match[7];
                    open_stage.input_edge = edge_of(match[4]);
                    open_stage.slew_ps = 1e3 * report_number(match[1], line);
                    have_input = true;
                } else if (std::regex_match(line, match, output_pin)) {
                    if (!have_input || match[6] != open_stage.instance || match[8] != open_stage.cell)
                        throw garbled(line);
                    double delay = report_number(match[3], line), at = report_number(match[4], line);
                    if (std::fabs(time + delay - at) > kSumToleranceNs) throw garbled(line);
                    time = at;
                    open_stage.output = match[7];
                    open_stage.output_edge = edge_of(match[5]);
                    open_stage.load_ff = 1e3 * report_number(match[1], line);
                    open_stage.delay_ps = 1e3 * delay;
                    path.stages.push_back(open_stage);
                    have_input = false;
                } else if (std::regex_match(line, match, output_port)) {
                    if (have_input || path.stages.empty()) throw garbled(line);
                    double delay = report_number(match[2], line), at = report_number(match[3], line);
                    if (std::fabs(time + delay - at) > kSumToleranceNs) throw garbled(line);
                    if (edge_of(match[4]) != path.stages.back().output_edge) throw garbled(line);
                    time = at;
                    path.output_edge = edge_of(match[4]);
                    part = Part::closing;
                } else {
                    throw garbled(line);
                }
                break;
            case Part::closing:
                if (!std::regex_match(line, match, arrival)) throw garbled(line);
                arrival_ns = report_number(match[1], line);
                if (std::fabs(arrival_ns - time) > kSumToleranceNs) throw garbled(line);
                path.arrival_ps = 1e3 * arrival_ns;
                part = Part::tail;
                break;
            case Part::tail:
                if (!std::regex_match(line, rule)) throw garbled(line);
                part = Part::unconstrained;
                break;
            case Part::unconstrained:
                if (line != "(Path is unconstrained)") throw garbled(line);
                part = Part::done;
                break;
            case Part::done:
                throw garbled(line);
        }
    }
    if (part != Part::done) throw ChainError(section + " of the OpenSTA report is cut short");
    return path;
}

}  // namespace

std::map<std::string, StaPath> read_sta_report(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);

    // Fail on any warning or error first, so that it is named
    for (const auto& line : lines) {
        auto folded = lower(line);
        if (folded.find("warning") != std::string::npos || folded.find("error") != std::string::npos)
            throw ChainError("OpenSTA said \"" + trim(line) + "\"");
    }

    // Split at the script's markers
    const std::vector<std::string> markers{"chain units", "chain input rise", "chain input fall", "chain end"};
    std::vector<std::vector<std::string>> sections(markers.size());
    std::size_t next = 0;
    for (const auto& raw : lines) {
        const std::string line = trim(raw);
        if (next < markers.size() && line == markers[next]) {
            ++next;
            continue;
        }
        if (std::find(markers.begin(), markers.end(), line) != markers.end())
            throw ChainError("OpenSTA report has the marker \"" + line + "\" out of place");
        if (next == 0) {
            if (!line.empty()) throw ChainError("OpenSTA report line ahead of the units cannot be read: \"" + line + "\"");
            continue;
        }
        if (next == markers.size()) {
            if (!line.empty()) throw ChainError("OpenSTA report line after the end cannot be read: \"" + line + "\"");
            continue;
        }
        sections[next - 1].push_back(raw);
    }
    if (next < markers.size()) throw ChainError("OpenSTA report is cut short before \"" + markers[next] + "\"");

    // Hold the units to ns and pF
    static const std::regex unit_line(R"(^(time|capacitance|resistance|voltage|current|power|distance) (\S+)$)");
    std::map<std::string, std::string> units;
    for (const auto& raw : sections[0]) {
        const std::string line = trim(raw);
        if (line.empty()) continue;
        std::smatch match;
        if (!std::regex_match(line, match, unit_line) || units.count(match[1]))
            throw ChainError("OpenSTA units line cannot be read: \"" + line + "\"");
        units[match[1]] = match[2];
    }
    if (units["time"] != "1ns" || units["capacitance"] != "1pF")
        throw ChainError("OpenSTA reports time in '" + units["time"] + "' and capacitance in '" + units["capacitance"] +
                         "', not 1ns and 1pF");

    std::map<std::string, StaPath> paths;
    paths["rise"] = read_sta_path(sections[1], "rise");
    paths["fall"] = read_sta_path(sections[2], "fall");
    if (std::any_of(sections[3].begin(), sections[3].end(), [](const auto& line) { return !trim(line).empty(); }))
        throw ChainError("OpenSTA report has lines after the fall path");
    return paths;
}

double chain_error(double sta_ps, double spice_ps) {
    if (!std::isfinite(sta_ps) || !std::isfinite(spice_ps) || !(spice_ps > 0))
        throw ChainError("cannot compare OpenSTA's " + fixed(sta_ps, 3) + " ps with ngspice's " + fixed(spice_ps, 3) +
                         " ps");
    return (sta_ps - spice_ps) / spice_ps;
}

bool within_chain_bound(double error) { return std::isfinite(error) && std::fabs(error) <= kChainBound; }

StageTableCheck check_stage_value(double table_ps, double sta_ps) {
    StageTableCheck check;
    check.table_ps = table_ps;
    check.difference_ps = sta_ps - table_ps;
    check.passed = std::isfinite(check.difference_ps) && std::fabs(check.difference_ps) <= kStageTableBoundPs;
    return check;
}

StageTableCheck check_stage_table(const stages::PinTables& tables, const std::string& output_edge, double slew_ps,
                                  double load_ff, double sta_delay_ps) {
    if (output_edge != "rise" && output_edge != "fall") throw ChainError("no written table for output edge " + output_edge);
    const auto& table = output_edge == "rise" ? tables.cell_rise : tables.cell_fall;
    return check_stage_value(table.interpolate(slew_ps, load_ff), sta_delay_ps);
}

double own_output_slew(const liberty::Table& transition, double slew_ps, double other_slew_ps, double load_ff,
                       bool non_unate) {
    const double own = transition.interpolate(slew_ps, load_ff);
    return non_unate ? std::max(own, transition.interpolate(other_slew_ps, load_ff)) : own;
}

std::size_t worst_of(const std::vector<double>& sta_ps, const std::vector<double>& spice_ps) {
    if (sta_ps.empty() || sta_ps.size() != spice_ps.size())
        throw ChainError("cannot pick the worst of " + std::to_string(sta_ps.size()) + " OpenSTA and " +
                         std::to_string(spice_ps.size()) + " ngspice values");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < sta_ps.size(); ++i)
        if (std::fabs(sta_ps[i] - spice_ps[i]) > std::fabs(sta_ps[worst] - spice_ps[worst])) worst = i;
    return worst;
}

namespace {

// Runs `sta -no_init -no_splash -exit SCRIPT` in folder with the given environment added,
// writing stdout and stderr to log
ToolRun run_sta(const fs::path& sta, const fs::path& script, const fs::path& folder, const fs::path& log,
                const std::map<std::string, std::string>& environment) {
    try {
        return run_tool({sta.string(), "-no_init", "-no_splash", "-exit", fs::absolute(script).string()}, folder, log,
                        environment);
    } catch (const std::runtime_error& error) {
        throw ChainError(error.what());
    }
}

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

// What one corner's chains are held to
struct CornerData {
    std::string corner;
    nlohmann::json model_cells;
    double s_ref_ps = 0;
    std::set<std::string> library_cells;
    fs::path library;
};

// Compares one chain, slew and input edge
ChainRow compare_row(const CornerData& data, const SpiceChain& chain, const SpiceRun& run, const StaPath& sta,
                     const StaPath& other, const std::vector<TiedStage>& tied) {
    ChainRow row;
    row.chain = chain.name;
    row.slew = run.slew;
    row.input_edge = run.input_edge;
    row.slew_ps = run.slew_ps;
    row.spice_ps = run.delay_ps;
    row.sta_ps = sta.arrival_ps;
    row.error = chain_error(sta.arrival_ps, run.delay_ps);
    auto problem = [&](const std::string& text) {
        row.problems.push_back(chain.name + " " + run.slew + " " + run.input_edge + ": " + text);
    };

    // Take OpenSTA's input transition as the one ngspice ran, to its float rounding
    if (std::fabs(sta.slew_ps - run.slew_ps) > 1e-6 * run.slew_ps + 1e-3)
        problem("OpenSTA's input slew is " + fixed(sta.slew_ps, 3) + " ps where ngspice ran " + fixed(run.slew_ps, 3) +
                " ps");

    // Match the stages of the path file, OpenSTA and ngspice
    if (sta.stages.size() != tied.size() || other.stages.size() != tied.size() || run.stages.size() != tied.size()) {
        problem("the path file has " + std::to_string(tied.size()) + " stages, OpenSTA's paths " +
                std::to_string(sta.stages.size()) + " and " + std::to_string(other.stages.size()) +
                " and the ngspice run " + std::to_string(run.stages.size()));
        row.passed = false;
        return row;
    }
    std::string edge = run.input_edge;
    std::vector<double> sta_delays, spice_delays;
    double own_slew_ps = sta.slew_ps;
    for (std::size_t i = 0; i < tied.size(); ++i) {
        const auto& stage = tied[i];
        const auto& timed = sta.stages[i];
        const auto& spice = run.stages[i];
        const std::string place = "stage " + std::to_string(i + 1) + " (" + short_name(stage.cell) + " " + stage.pin +
                                  (stage.side.empty() ? "" : " [" + stage.side + "]") + ")";
        StageRow out;
        out.stage = int(i + 1);
        out.cell = stage.cell;
        out.pin = stage.pin;
        out.side = stage.side;
        out.input_edge = edge;
        out.output_edge = stage.output_edge(edge);
        out.spice_ps = spice.delay_ps;
        out.sta_ps = timed.delay_ps;
        out.slew_ps = timed.slew_ps;
        out.load_ff = timed.load_ff;
        out.own_slew_ps = own_slew_ps;

        if (timed.instance != "u" + std::to_string(i + 1) || timed.cell != stage.cell || timed.pin != stage.pin ||
            timed.output != stage.output)
            problem(place + ": OpenSTA's path runs through " + timed.instance + " " + timed.cell + " " + timed.pin +
                    " -> " + timed.output);
        if (spice.cell != stage.cell || spice.pin != stage.pin)
            problem(place + ": the ngspice run has " + spice.cell + " " + spice.pin + " there");
        if (timed.input_edge != out.input_edge || timed.output_edge != out.output_edge)
            problem(place + ": OpenSTA times " + timed.input_edge + " -> " + timed.output_edge + " where the tied state gives " +
                    out.input_edge + " -> " + out.output_edge);
        if (spice.input_edge != out.input_edge || spice.output_edge != out.output_edge)
            problem(place + ": ngspice ran " + spice.input_edge + " -> " + spice.output_edge + " where the tied state gives " +
                    out.input_edge + " -> " + out.output_edge);

        // Hold the input slew to the output slew of the stage before from its own group
        out.slew = check_stage_value(own_slew_ps, timed.slew_ps);
        if (!out.slew.passed)
            problem(place + ": OpenSTA's input slew " + fixed(timed.slew_ps, 3) + " ps is " +
                    fixed(out.slew.difference_ps, 3) + " ps from " + fixed(own_slew_ps, 3) +
                    (i == 0 ? " ps, the chain's input transition" : " ps, the written slew of the stage before") +
                    " (bound " + fixed(kStageTableBoundPs, 1) + " ps)");

        // Hold the arc delay to the written table of the tied state
        const auto tables = stages::pin_tables(data.model_cells.at(stage.cell), stage.pin, data.s_ref_ps, stage.side);
        out.table = check_stage_table(tables, out.output_edge, timed.slew_ps, timed.load_ff, timed.delay_ps);
        if (!out.table.passed)
            problem(place + ": OpenSTA's arc delay " + fixed(timed.delay_ps, 3) + " ps is " +
                    fixed(out.table.difference_ps, 3) + " ps from the written " +
                    (out.output_edge == "rise" ? "cell_rise" : "cell_fall") + " " + fixed(out.table.table_ps, 3) +
                    " ps at " + fixed(timed.slew_ps, 3) + " ps and " + fixed(timed.load_ff, 4) + " fF (bound " +
                    fixed(kStageTableBoundPs, 1) + " ps)");

        // Take the output slew of this stage's own group for the stage after it. The other path
        // crosses the same pin with the other edge
        const auto& transition = out.output_edge == "rise" ? tables.rise_transition : tables.fall_transition;
        own_slew_ps = own_output_slew(transition, timed.slew_ps, other.stages[i].slew_ps, timed.load_ff, stage.non_unate);

        sta_delays.push_back(timed.delay_ps);
        spice_delays.push_back(spice.delay_ps);
        row.stages.push_back(out);
        edge = out.output_edge;
    }
    row.worst = worst_of(sta_delays, spice_delays);
    if (sta.output_edge != edge)
        problem("OpenSTA's path ends " + sta.output_edge + " at out where the tied states give " + edge);

    // Hold the chain to ngspice
    if (!within_chain_bound(row.error))
        problem("OpenSTA " + fixed(row.sta_ps, 2) + " ps against ngspice " + fixed(row.spice_ps, 2) + " ps, " +
                signed_percent(row.error) + " (bound " + fixed(100 * kChainBound, 0) + "%)");
    row.passed = row.problems.empty();
    return row;
}

void print_row(std::ostream& out, const ChainRow& row) {
    std::ostringstream line;
    line << "  " << std::left << std::setw(24) << row.chain << std::setw(8) << row.slew << std::right << std::setw(8)
         << fixed(row.slew_ps, 1) << "  " << std::left << std::setw(5) << row.input_edge << std::right << std::setw(10)
         << fixed(row.spice_ps, 2) << std::setw(10) << fixed(row.sta_ps, 2) << std::setw(9) << signed_percent(row.error)
         << "  " << std::left << std::setw(5) << (row.passed ? "ok" : "FAIL");
    if (!row.stages.empty()) {
        const auto& worst = row.stages[row.worst];
        line << "stage " << worst.stage << " " << short_name(worst.cell) << " " << worst.pin << " "
             << fixed(worst.spice_ps, 2) << " / " << fixed(worst.sta_ps, 2) << " ps";
    }
    out << line.str() << "\n";
}

nlohmann::json row_json(const ChainRow& row, const std::string& file) {
    nlohmann::json stages = nlohmann::json::array();
    for (const auto& stage : row.stages)
        stages.push_back({{"stage", stage.stage},
                          {"cell", stage.cell},
                          {"pin", stage.pin},
                          {"side", stage.side},
                          {"input_edge", stage.input_edge},
                          {"output_edge", stage.output_edge},
                          {"spice_ps", stage.spice_ps},
                          {"sta_ps", stage.sta_ps},
                          {"sta_slew_ps", stage.slew_ps},
                          {"own_slew_before_ps", stage.own_slew_ps},
                          {"slew_difference_ps", stage.slew.difference_ps},
                          {"slew_passed", stage.slew.passed},
                          {"sta_load_ff", stage.load_ff},
                          {"table_ps", stage.table.table_ps},
                          {"table_difference_ps", stage.table.difference_ps},
                          {"table_passed", stage.table.passed}});
    return {{"chain", row.chain},
            {"file", file},
            {"slew", row.slew},
            {"slew_ps", row.slew_ps},
            {"input_edge", row.input_edge},
            {"spice_ps", row.spice_ps},
            {"sta_ps", row.sta_ps},
            {"error", row.error},
            {"passed", row.passed},
            {"worst_stage", row.stages.empty() ? 0 : row.stages[row.worst].stage},
            {"stages", stages},
            {"problems", row.problems}};
}

}  // namespace

ChainsReport chains_corner(std::ostream& out, const Paths& paths, const std::string& corner) {
    // Remove the last run first, so a run that stops early leaves no report behind
    const auto folder = fs::absolute(paths.build / "chains" / corner);
    fs::remove_all(folder);
    auto fail = [&](const std::string& why) { return ChainError(corner + ": " + why); };

    // Read what the check needs before any chain is timed
    SpiceChains spice;
    try {
        spice = read_spice_chains(paths.build / "run" / corner / "chain" / "chains.json");
    } catch (const ChainError& error) {
        throw fail(error.what());
    }
    if (spice.corner != corner) throw fail("chains.json is of corner " + spice.corner);
    CornerData data;
    data.corner = corner;
    data.library = fs::absolute(corner_library(paths.build, corner));
    if (!fs::is_regular_file(data.library))
        throw fail(data.library.string() + " is missing; run `opcorner liberty --corner " + corner + "` first");
    try {
        data.library_cells = liberty_cells(read_text_file(data.library));
    } catch (const std::runtime_error& error) {
        throw fail(error.what());
    }
    const auto model_file = paths.build / "model" / (corner + ".json");
    nlohmann::json model;
    try {
        model = read_json(model_file);
        data.model_cells = model.at("cells");
        data.s_ref_ps = model.at("s_ref_ps").get<double>();
    } catch (const std::exception& error) {
        throw fail("model file " + model_file.string() + ": " + error.what());
    }
    if (std::fabs(spice.s_ref_ps - data.s_ref_ps) > 1e-3 * data.s_ref_ps)
        throw fail("the chains were run at s_ref " + fixed(spice.s_ref_ps, 3) + " ps and the model was fitted at " +
                   fixed(data.s_ref_ps, 3) + " ps");
    const auto sta = find_on_path("sta");
    if (sta.empty()) throw fail("sta is not on PATH");
    const auto script = fs::absolute(paths.project / "sta" / "chain.tcl");
    if (!fs::is_regular_file(script)) throw fail(script.string() + " is missing");
    const auto false_when = script.parent_path() / "false_when.tcl";
    if (!fs::is_regular_file(false_when)) throw fail(false_when.string() + ", which sta/chain.tcl sources, is missing");
    fs::create_directories(folder);

    out << "chains " << corner << ": OpenSTA with " << data.library.filename().string() << " against ngspice, bound "
        << fixed(100 * kChainBound, 0) << "%, every stage's delay and input slew within " << fixed(kStageTableBoundPs, 1)
        << " ps of the written tables\n";
    out << "  " << std::left << std::setw(24) << "chain" << std::setw(8) << "slew" << std::right << std::setw(8) << "ps"
        << "  " << std::left << std::setw(5) << "edge" << std::right << std::setw(10) << "ngspice" << std::setw(10)
        << "OpenSTA" << std::setw(9) << "error"
        << "  " << std::left << std::setw(5) << "" << "largest stage gap (ngspice / OpenSTA)" << std::endl;

    ChainsReport report;
    report.corner = corner;
    nlohmann::json rows = nlohmann::json::array();
    std::map<std::string, bench::PinFacts> facts;
    for (const auto& chain : spice.chains) {
        try {
            // Read the path and refuse a cell that the corner leaves out
            PathFile path;
            try {
                path = read_path(paths.project / chain.file);
            } catch (const PathError& error) {
                throw ChainError(error.what());
            }
            path.file = chain.file;
            if (!path.cells) throw ChainError(chain.file + " is a path of lecture gates");
            for (const auto& cell : chain_cells(path)) {
                if (!data.library_cells.count(cell))
                    throw ChainError(cell + " is left out of " + data.library.filename().string() +
                                     ", so the chain cannot be timed");
                if (!data.model_cells.contains(cell))
                    throw ChainError(cell + " is left out of the model file " + model_file.string() +
                                     ", so no written table is known");
                if (!facts.count(cell))
                    facts[cell] = bench::read_pin_facts(paths.build / "run" / corner / cell / "pins" / "cell.json");
            }

            // Write the netlist with its side inputs tied
            auto tied = tie_stages(path, facts);
            const auto netlist = folder / (chain.name + ".v");
            write_text_file(netlist, chain_verilog(chain.name, path, tied, facts));
            std::string loads;
            for (const auto& [net, load] : chain_loads(path))
                loads += (loads.empty() ? "" : " ") + net + " " + number_text(load);

            // Time both input edges at each slew
            for (const auto& [rise, fall] : runs_by_slew(chain)) {
                const auto log = folder / (chain.name + "." + file_label(rise->slew) + ".log");
                auto run = run_sta(sta, script, folder, log,
                                   {{"CHAIN_LIBERTY", data.library.string()},
                                    {"CHAIN_NETLIST", netlist.string()},
                                    {"CHAIN_TOP", chain.name},
                                    {"CHAIN_SLEW_NS", number_text(rise->slew_ps * 1e-3)},
                                    {"CHAIN_LOADS", loads}});
                std::map<std::string, StaPath> timed;
                try {
                    timed = read_sta_report(run.log);
                } catch (const ChainError& error) {
                    throw ChainError(std::string(error.what()) + " (" + log.string() + ")");
                }
                if (run.status != 0)
                    throw ChainError("OpenSTA exited with status " + std::to_string(run.status) + " (" + log.string() +
                                     ")");
                for (const SpiceRun* spice_run : {rise, fall}) {
                    const auto& other = timed.at(spice_run->input_edge == "rise" ? "fall" : "rise");
                    auto row = compare_row(data, chain, *spice_run, timed.at(spice_run->input_edge), other, tied);
                    print_row(out, row);
                    for (const auto& problem : row.problems) report.failures.push_back(corner + ": " + problem);
                    rows.push_back(row_json(row, chain.file));
                    report.rows.push_back(row);
                }
            }
        } catch (const std::exception& error) {
            report.failures.push_back(corner + ": " + chain.name + ": " + error.what());
            out << "  " << std::left << std::setw(24) << chain.name << "cannot be timed: " << error.what() << "\n";
        }
    }

    // Sum up the stage checks: the largest delay and slew differences
    auto sum_up = [&](const std::string& what, auto check_of) {
        const StageRow* largest = nullptr;
        const ChainRow* largest_row = nullptr;
        std::size_t checked = 0;
        for (const auto& row : report.rows)
            for (const auto& stage : row.stages) {
                ++checked;
                if (!largest ||
                    std::fabs(check_of(stage).difference_ps) > std::fabs(check_of(*largest).difference_ps)) {
                    largest = &stage;
                    largest_row = &row;
                }
            }
        if (largest)
            out << "  stage " << what << ": " << checked << " stages, largest difference "
                << fixed(check_of(*largest).difference_ps, 4) << " ps (" << largest_row->chain << " "
                << largest_row->slew << " " << largest_row->input_edge << " stage " << largest->stage << " "
                << short_name(largest->cell) << " " << largest->pin << ")\n";
    };
    sum_up("delays against their tables", [](const StageRow& stage) -> const StageTableCheck& { return stage.table; });
    sum_up("input slews against the own group's", [](const StageRow& stage) -> const StageTableCheck& { return stage.slew; });
    if (report.rows.empty()) report.failures.push_back(corner + ": no chain was timed");
    for (const auto& failure : report.failures) out << "  FAIL " << failure << "\n";
    out << "chains " << corner << ": " << report.rows.size() << " rows, "
        << (report.passed() ? "passed" : std::to_string(report.failures.size()) + " failures") << std::endl;

    nlohmann::json json{{"corner", corner},
                        {"library", data.library.string()},
                        {"bound", kChainBound},
                        {"stage_table_bound_ps", kStageTableBoundPs},
                        {"passed", report.passed()},
                        {"rows", rows},
                        {"failures", report.failures}};
    write_text_file(folder / "report.json", json.dump(2) + "\n");
    return report;
}

bool chains_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                    const Paths& paths) {
    if (corners.empty()) throw ChainError("no corner to check");
    bool passed = true;
    for (const auto& corner : corners) {
        try {
            if (!chains_corner(out, paths, corner).passed()) {
                error << "opcorner chains: " << corner << " failed (see above)" << std::endl;
                passed = false;
            }
        } catch (const std::exception& failure) {
            error << "opcorner chains: " << failure.what() << std::endl;
            passed = false;
        }
    }
    return passed;
}

}  // namespace opcorner::flow
