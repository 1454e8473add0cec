// Path calculator
#include "flow/path.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <set>
#include <sstream>

#include "flow/stages.h"
#include "kit/logic.h"

namespace opcorner::flow {

namespace fs = std::filesystem;

namespace {

std::string joined(const std::vector<std::string>& items, const std::string& separator) {
    std::string out;
    for (const auto& item : items) out += (out.empty() ? "" : separator) + item;
    return out;
}

std::string bracketed(const std::vector<std::string>& items) {
    std::vector<std::string> out;
    for (const auto& item : items) out.push_back("[" + item + "]");
    return joined(out, ", ");
}

std::string edge_word(const std::string& edge) { return edge == "rise" ? "rising" : "falling"; }

int line_of(const toml::node& node) { return int(node.source().begin.line); }
int line_of(const toml::key& key) { return int(key.source().begin.line); }

// Errors of one path file
struct Where {
    std::string file;
    [[noreturn]] void fail(int line, const std::string& reason) const {
        throw PathError(file + ":" + std::to_string(line) + ": " + reason);
    }
};

void require_keys(const Where& where, const toml::table& table, const std::set<std::string>& known,
                  const std::string& place) {
    for (auto&& [key, node] : table)
        if (!known.count(std::string(key.str())))
            where.fail(line_of(key), "unknown key " + std::string(key.str()) + " in " + place + " (keys: " +
                                         joined(std::vector<std::string>(known.begin(), known.end()), ", ") + ")");
}

double positive(const Where& where, const toml::node& node, const std::string& key) {
    auto value = node.value<double>();
    if (!value) where.fail(line_of(node), key + " must be a number");
    if (!std::isfinite(*value) || !(*value > 0))
        where.fail(line_of(node), key + " must be positive, not " + number(*value, 8));
    return *value;
}

std::string text(const Where& where, const toml::node& node, const std::string& key) {
    auto* value = node.as_string();
    if (!value || value->get().empty()) where.fail(line_of(node), key + " must be a non-empty string");
    return value->get();
}

int whole(const Where& where, const toml::node& node, const std::string& key) {
    auto* value = node.as_integer();
    if (!value) where.fail(line_of(node), key + " must be a whole number");
    if (value->get() < 1 || value->get() > std::numeric_limits<int>::max())
        where.fail(line_of(node), key + " must be a positive whole number");
    return int(value->get());
}

CopyLoad read_copy(const Where& where, const toml::node& node, const std::string& list, const std::string& kind) {
    auto* table = node.as_table();
    if (!table)
        where.fail(line_of(node),
                   list + " holds an entry that is not a table like { cell = \"...\", pin = \"A\", count = 3 }");
    require_keys(where, *table, {"cell", "pin", "count"}, "an " + kind);
    CopyLoad copy;
    copy.line = line_of(node);
    for (const char* key : {"cell", "pin", "count"})
        if (!table->contains(key)) where.fail(copy.line, "an " + kind + " has no " + key);
    copy.cell = text(where, *table->get("cell"), "cell");
    copy.pin = text(where, *table->get("pin"), "pin");
    copy.count = whole(where, *table->get("count"), "count");
    return copy;
}

PathStage read_stage(const Where& where, const toml::node& node, std::size_t number) {
    auto* table = node.as_table();
    const std::string label = "stage " + std::to_string(number);
    if (!table) where.fail(line_of(node), label + " is not a table");
    PathStage stage;
    stage.line = line_of(node);

    // Tell a cell from a lecture gate
    bool cell = table->contains("cell"), gate = table->contains("gate");
    if (cell == gate) where.fail(stage.line, label + (cell ? " has both cell and gate" : " has neither cell nor gate"));

    // Read a kit cell
    if (cell) {
        require_keys(where, *table, {"cell", "pin", "levels", "off_path_load", "off_path_copies"}, "a cell stage");
        stage.cell = text(where, *table->get("cell"), "cell");
        if (!table->contains("pin")) where.fail(stage.line, label + " (" + stage.cell + ") has no pin");
        stage.pin = text(where, *table->get("pin"), "pin");
        if (auto* levels = table->get("levels")) {
            auto* inline_table = levels->as_table();
            if (!inline_table) where.fail(line_of(*levels), "levels must be a table like { A1 = 0, A2 = 0, B2 = 1 }");
            stage.levels.emplace();
            for (auto&& [key, level] : *inline_table) {
                auto* value = level.as_integer();
                if (!value || (value->get() != 0 && value->get() != 1))
                    where.fail(line_of(level), "level of " + std::string(key.str()) + " must be 0 or 1");
                (*stage.levels)[std::string(key.str())] = int(value->get());
            }
        }
        if (auto* copies = table->get("off_path_copies")) {
            auto* array = copies->as_array();
            if (!array || array->empty())
                where.fail(line_of(*copies), "off_path_copies must be a non-empty array of tables");
            for (const auto& item : *array)
                stage.copies.push_back(read_copy(where, item, "off_path_copies", "off-path copy"));
        }
    }

    // Read a lecture gate
    if (gate) {
        require_keys(where, *table, {"gate", "inputs", "input_capacitance", "off_path_load"}, "a gate stage");
        stage.gate = text(where, *table->get("gate"), "gate");
        const auto* inputs = table->get("inputs");
        if (stage.gate == "inverter") {
            if (inputs) where.fail(line_of(*inputs), "an inverter takes no inputs");
            stage.inputs = 1;
        } else if (stage.gate == "nand" || stage.gate == "nor" || stage.gate == "mux" || stage.gate == "xor") {
            if (!inputs) where.fail(stage.line, label + " (" + stage.gate + ") has no inputs");
            stage.inputs = whole(where, *inputs, "inputs");
            try {
                gate_effort(stage.gate, stage.inputs);
            } catch (const std::invalid_argument& error) {
                where.fail(line_of(*inputs), error.what());
            }
        } else {
            where.fail(line_of(*table->get("gate")),
                       "unknown gate '" + stage.gate + "' (gates: inverter, nand, nor, mux, xor)");
        }
        if (auto* input = table->get("input_capacitance"))
            stage.input_capacitance = positive(where, *input, "input_capacitance");
    }

    if (auto* load = table->get("off_path_load")) stage.off_path_load = positive(where, *load, "off_path_load");
    return stage;
}

}  // namespace

std::string number(double value, int digits) {
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string short_name(const std::string& cell) {
    auto at = cell.find("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

void print_table(std::ostream& out, const std::vector<std::vector<std::string>>& rows) {
    std::vector<std::size_t> widths;
    for (const auto& row : rows)
        for (std::size_t i = 0; i < row.size(); ++i) {
            if (widths.size() <= i) widths.push_back(0);
            widths[i] = std::max(widths[i], row[i].size());
        }
    for (const auto& row : rows) {
        std::string line = " ";
        for (std::size_t i = 0; i < row.size(); ++i)
            line += (i ? "   " : " ") + row[i] + (i + 1 < row.size() ? std::string(widths[i] - row[i].size(), ' ') : "");
        out << line << "\n";
    }
}

std::string PathStage::name() const {
    if (is_cell()) return short_name(cell) + " " + pin;
    return gate == "inverter" ? gate : gate + " " + std::to_string(inputs);
}

PathFile read_path(const fs::path& file) {
    const Where where{file.string()};
    std::ifstream in(file);
    if (!fs::is_regular_file(file) || !in) throw PathError(file.string() + ": cannot read");
    std::ostringstream content;
    content << in.rdbuf();

    // Parse the TOML
    toml::table root;
    try {
        root = toml::parse(content.str(), file.string());
    } catch (const toml::parse_error& error) {
        where.fail(int(error.source().begin.line), "TOML syntax: " + std::string(error.description()));
    }
    require_keys(where, root, {"input_capacitance", "end_load", "end_copies", "input_slew_ps", "stage"}, "the path");

    // Read the path's own figures
    PathFile path;
    path.file = file.string();
    if (!root.contains("input_capacitance")) where.fail(1, "the path has no input_capacitance");
    if (!root.contains("end_load") && !root.contains("end_copies"))
        where.fail(1, "the path has no end_load or end_copies");
    path.input_capacitance = positive(where, *root.get("input_capacitance"), "input_capacitance");
    if (auto* load = root.get("end_load")) path.end_load = positive(where, *load, "end_load");
    if (auto* copies = root.get("end_copies")) {
        auto* array = copies->as_array();
        if (!array || array->empty()) where.fail(line_of(*copies), "end_copies must be a non-empty array of tables");
        for (const auto& item : *array) path.end_copies.push_back(read_copy(where, item, "end_copies", "end copy"));
    }
    if (auto* slew = root.get("input_slew_ps")) path.input_slew_ps = positive(where, *slew, "input_slew_ps");

    // Read the stages
    auto* stages = root.get("stage");
    if (!stages) where.fail(1, "the path has no [[stage]]");
    auto* array = stages->as_array();
    if (!array) where.fail(line_of(*stages), "stage must be an array of tables ([[stage]])");
    if (array->empty()) where.fail(line_of(*stages), "the path has no [[stage]]");
    for (const auto& item : *array) path.stages.push_back(read_stage(where, item, path.stages.size() + 1));

    // Keep a path to cells alone or gates alone
    path.cells = path.stages.front().is_cell();
    for (std::size_t i = 1; i < path.stages.size(); ++i)
        if (path.stages[i].is_cell() != path.cells)
            where.fail(path.stages[i].line, "stage " + std::to_string(i + 1) + " is a " +
                                                (path.cells ? "lecture gate" : "cell") + " but stage 1 is a " +
                                                (path.cells ? "cell" : "lecture gate") +
                                                "; a path is all cells or all lecture gates");

    // Refuse cell copies at the end of lecture gates, whose loads are in their own unit
    if (!path.cells && !path.end_copies.empty())
        where.fail(path.end_copies.front().line,
                   "end_copies gives cell pins, but the path is of lecture gates; give end_load in its unit");
    return path;
}

GateEffort gate_effort(const std::string& gate, int inputs) {
    const double n = inputs;
    if (gate == "inverter" && inputs == 1) return {1, 1};
    if (gate == "nand" || gate == "nor" || gate == "mux") {
        if (inputs < 2) throw std::invalid_argument("a " + gate + " needs at least 2 inputs");
        if (gate == "nand") return {(n + 2) / 3, n};
        if (gate == "nor") return {(2 * n + 1) / 3, n};
        return {2, 2 * n};
    }
    if (gate == "xor") {
        if (inputs != 2) throw std::invalid_argument("the lecture gives xor for 2 inputs only");
        return {4, 4 * n};
    }
    throw std::invalid_argument("unknown gate '" + gate + "' with " + std::to_string(inputs) + " inputs");
}

int best_stage_count(double F) {
    if (!std::isfinite(F) || !(F > 0)) throw PathError("path effort F = " + number(F) + " is not positive");
    return int(std::max(1L, std::lround(std::log(F) / std::log(4.0))));
}

EffortReport method_of_logical_effort(const EffortPath& path) {
    if (path.stages.empty()) throw PathError("the path has no stages");
    if (!(path.input_capacitance > 0) || !(path.end_load > 0) || !std::isfinite(path.input_capacitance) ||
        !std::isfinite(path.end_load))
        throw PathError("the path needs a positive input capacitance and end load");
    if (!std::isfinite(path.p_inv)) throw PathError("p_inv is not finite");

    // Multiply out the path figures
    EffortReport report;
    report.G = report.B = 1;
    for (const auto& stage : path.stages) {
        report.G *= stage.g;
        report.B *= stage.branch;
        report.P += stage.p;
    }
    report.H = path.end_load / path.input_capacitance;
    report.F = report.G * report.B * report.H;
    report.stages = int(path.stages.size());
    report.f = std::pow(report.F, 1.0 / report.stages);
    report.D = report.stages * report.f + report.P;
    report.best_stages = best_stage_count(report.F);
    report.best_f = std::pow(report.F, 1.0 / report.best_stages);
    report.best_D = report.best_stages * report.best_f + report.P + (report.best_stages - report.stages) * path.p_inv;

    // Size the stages from the load back
    report.sizes.resize(path.stages.size());
    double output = path.end_load;
    for (std::size_t i = path.stages.size(); i-- > 0;) {
        const auto& stage = path.stages[i];
        report.sizes[i] = stage.branch * output * stage.g / report.f;
        output = report.sizes[i];
    }

    // Take the path as it stands where every stage is given
    for (std::size_t i = 0; i < path.stages.size() && report.not_built.empty(); ++i)
        if (!path.stages[i].input)
            report.not_built =
                "stage " + std::to_string(i + 1) + " (" + path.stages[i].name + ") gives no input capacitance";
    for (std::size_t i = 0; i < path.stages.size() && report.not_built.empty(); ++i)
        if (!path.stages[i].load)
            report.not_built =
                "the load of stage " + std::to_string(i + 1) + " (" + path.stages[i].name + ") is not known";
    if (report.not_built.empty())
        for (const auto& stage : path.stages) {
            report.h.push_back(*stage.load / *stage.input);
            report.built_D += stage.g * report.h.back() + stage.p;
        }
    return report;
}

EffortPath lecture_path(const PathFile& path) {
    const Where where{path.file};
    if (path.cells)
        where.fail(path.stages.front().line,
                   "stage 1 (" + path.stages.front().name() + ") is a cell, not a lecture gate");
    EffortPath effort{path.input_capacitance, path.end_load, 1, {}};
    for (std::size_t i = 0; i < path.stages.size(); ++i) {
        const auto& stage = path.stages[i];
        auto gate = gate_effort(stage.gate, stage.inputs);
        EffortStage out{stage.name(), gate.g, gate.p, 1, stage.input_capacitance, std::nullopt};

        // Branch on the next stage as built, or on the end load
        std::optional<double> on_path = path.end_load;
        if (i + 1 < path.stages.size()) on_path = path.stages[i + 1].input_capacitance;
        if (on_path) {
            out.branch = (*on_path + stage.off_path_load) / *on_path;
            out.load = *on_path + stage.off_path_load;
        } else if (stage.off_path_load > 0) {
            where.fail(stage.line, "stage " + std::to_string(i + 1) + " (" + stage.name() +
                                       ") carries off_path_load, so stage " + std::to_string(i + 2) + " (" +
                                       path.stages[i + 1].name() +
                                       ") needs input_capacitance for the branching effort");
        }
        effort.stages.push_back(out);
    }
    return effort;
}

bool within_range(double value, double low, double high) {
    return value >= low * (1 - kRangeTolerance) && value <= high * (1 + kRangeTolerance);
}

namespace {

double capacitance(const LePin& pin, const std::string& edge) { return edge == "rise" ? pin.rise_ff : pin.fall_ff; }

// Cell pin of a stage or an off-path copy, as the corner's model file holds it
const LePin& model_pin(const Where& where, int line, const std::string& place, const LeModel& model,
                       const std::string& cell, const std::string& pin) {
    auto left_out = model.left_out_cells.find(cell);
    if (left_out != model.left_out_cells.end())
        where.fail(line, place + ": " + cell + " is left out of the model file of " + model.corner + ": " +
                             joined(left_out->second, "; "));
    auto found = model.cells.find(cell);
    if (found == model.cells.end())
        where.fail(line, place + ": " + cell + " is not in the model file of " + model.corner);
    auto pins = found->second.find(pin);
    if (pins == found->second.end()) {
        std::vector<std::string> names;
        for (const auto& [name, data] : found->second) names.push_back(name);
        where.fail(line, place + ": " + cell + " has no pin " + pin + " in the model file of " + model.corner +
                             " (pins: " + joined(names, ", ") + ")");
    }
    return pins->second;
}

// Side state that the stage's levels select
std::string stage_state(const Where& where, const std::string& place, const PathStage& stage, const LePin& pin) {
    if (pin.sides.empty()) where.fail(stage.line, place + ": the model file lists no side state for the pin");
    if (pin.sides.size() == 1) {
        if (stage.levels && kit::side_state_label(*stage.levels) != pin.sides.front())
            where.fail(stage.line, place + ": levels [" + kit::side_state_label(*stage.levels) +
                                       "] are not the pin's one state [" + pin.sides.front() + "]");
        return pin.sides.front();
    }
    if (!stage.levels)
        where.fail(stage.line, place + " needs levels, because the pin has " + std::to_string(pin.sides.size()) +
                                   " states: " + bracketed(pin.sides));
    auto label = kit::side_state_label(*stage.levels);
    if (std::find(pin.sides.begin(), pin.sides.end(), label) == pin.sides.end())
        where.fail(stage.line, place + ": levels [" + label + "] do not sensitise the pin, whose states are " +
                                   bracketed(pin.sides));
    return label;
}

// Name that the model of a state and input edge would have, where the pin tells it
std::optional<std::string> expected_name(const LePin& pin, const std::string& side, const std::string& input_edge) {
    std::string other = input_edge == "rise" ? "fall" : "rise";
    std::optional<std::string> output, condition;
    if (pin.timing_sense == "negative_unate") output = other;
    if (pin.timing_sense == "positive_unate") output = input_edge;
    for (const auto& [name, entry] : pin.models) {
        if (entry.side != side) continue;
        condition = entry.condition;
        auto edge = name.substr(0, name.find('/'));
        if (!output && entry.input_edge == other) output = edge == "rise" ? "fall" : "rise";
    }
    if (!output) return std::nullopt;
    if (pin.sides.size() == 1) return *output;
    if (!condition) return std::nullopt;
    return *output + "/" + *condition;
}

}  // namespace

PathDelay path_delay(const PathFile& path, const LeModel& model, const std::string& input_edge) {
    const Where where{path.file};
    if (input_edge != "rise" && input_edge != "fall") throw PathError("no input edge '" + input_edge + "'");
    if (!path.cells)
        where.fail(path.stages.front().line, "stage 1 (" + path.stages.front().name() +
                                                 ") is a lecture gate, which has no model in the model file of " +
                                                 model.corner + "; only a path of cells is timed in ps");
    if (!path.input_slew_ps) where.fail(1, "the path has no input_slew_ps, which a path timed with --corner needs");
    if (model.fit_efforts.empty() || model.slews_ps.empty())
        throw PathError("the model file of " + model.corner + " gives no fit efforts or fanout slews");
    const double low_h = model.fit_efforts.front(), high_h = model.fit_efforts.back();
    const double low_slew = model.slews_ps.front(), high_slew = model.slews_ps.back();

    PathDelay out;
    out.input_edge = input_edge;
    out.effort = {path.input_capacitance, path.end_load, model.p_inv, {}};
    std::string edge = input_edge;
    double slew = *path.input_slew_ps;

    // Find every stage's pin first, so that each load can see the next one
    std::vector<const LePin*> pins;
    std::vector<std::string> places;
    for (std::size_t i = 0; i < path.stages.size(); ++i) {
        const auto& stage = path.stages[i];
        places.push_back("stage " + std::to_string(i + 1) + " (" + stage.name() + ")");
        if (!stage.is_cell()) where.fail(stage.line, places.back() + " is a lecture gate, which has no model key");
        pins.push_back(&model_pin(where, stage.line, places.back(), model, stage.cell, stage.pin));
    }

    for (std::size_t i = 0; i < path.stages.size(); ++i) {
        const auto& stage = path.stages[i];
        const LePin& pin = *pins[i];
        const std::string& place = places[i];
        StageDelay row;
        row.cell = stage.cell;
        row.pin = stage.pin;
        row.side = stage_state(where, place, stage, pin);
        row.input_edge = edge;

        // Take the model of the state for this input edge
        const LeEntry* entry = nullptr;
        for (const auto& [name, candidate] : pin.models) {
            if (candidate.side != row.side || candidate.input_edge != edge) continue;
            if (entry)
                where.fail(stage.line, place + ": the model file of " + model.corner + " holds two models of state [" +
                                           row.side + "] for a " + edge_word(edge) + " input");
            entry = &candidate;
            row.model = name;
        }
        if (!entry) {
            auto name = expected_name(pin, row.side, edge);
            where.fail(stage.line, place + ": the model file of " + model.corner + " has no model of state [" +
                                       row.side + "] for a " + edge_word(edge) + " input (" +
                                       (name ? model_key(stage.cell, model.corner, stage.pin, *name)
                                             : std::string("no model of that state names its key")) +
                                       ")");
        }
        row.key = model_key(stage.cell, model.corner, stage.pin, row.model);
        if (!entry->left_out.empty())
            where.fail(stage.line, place + ": model " + row.key + " is left out: " + joined(entry->left_out, "; "));
        row.state = entry->condition.empty() ? "-" : entry->condition;
        row.output_edge = row.model.substr(0, row.model.find('/'));
        if (row.output_edge != "rise" && row.output_edge != "fall")
            where.fail(stage.line, place + ": model " + row.key + " names no output edge");

        // Load the output at its own edge. h divides by the stage's own pin capacitance at the
        // output edge, because the fanout benches that the model was fitted on load the cell
        // with copies of its own pin, which switch with the output
        auto copies_ff = [&](const std::vector<CopyLoad>& copies, const std::string& list) {
            double sum = 0;
            for (const auto& copy : copies) {
                std::string copy_place = place + " " + list + " " + short_name(copy.cell) + " " + copy.pin;
                sum += copy.count * capacitance(model_pin(where, copy.line, copy_place, model, copy.cell, copy.pin),
                                                row.output_edge);
            }
            return sum;
        };
        double on_path = path.end_load + copies_ff(path.end_copies, "end_copies");
        if (i + 1 < path.stages.size()) on_path = capacitance(*pins[i + 1], row.output_edge);
        else out.effort.end_load = on_path;
        double off_path = stage.off_path_load + copies_ff(stage.copies, "off_path_copies");
        row.pin_ff = capacitance(pin, row.output_edge);
        row.load_ff = on_path + off_path;
        row.h = row.load_ff / row.pin_ff;
        out.effort.stages.push_back({stage.name() + (row.state == "-" ? "" : " " + row.state), entry->delay.g,
                                     entry->delay.p, row.load_ff / on_path, row.pin_ff, row.load_ff});

        // Keep h and the input slew where the model was validated
        const std::string case_text = place + " with a " + edge_word(input_edge) + " path input";
        if (!within_range(row.h, low_h, high_h))
            where.fail(stage.line, case_text + ": h = " + number(row.h, 8) + " lies outside the fit efforts " +
                                       number(low_h, 8) + " to " + number(high_h, 8) +
                                       ", where the model is validated");
        if (!within_range(slew, low_slew, high_slew))
            where.fail(stage.line, case_text + ": input slew " + number(slew, 8) +
                                       " ps lies outside the fanout slews " + number(low_slew, 8) + " to " +
                                       number(high_slew, 8) + " ps, where the model is validated");

        // Time the stage
        const double x = slew / model.s_ref_ps;
        row.slew_in_ps = slew;
        row.delay_ps = entry->delay.evaluate(model.tau_ps, row.h, x);
        row.slew_out_ps = entry->slew.evaluate(model.tau_ps, row.h, x);
        if (!std::isfinite(row.delay_ps) || !std::isfinite(row.slew_out_ps))
            where.fail(stage.line, case_text + ": model " + row.key + " gives a non-finite delay or slew");
        out.delay_ps += row.delay_ps;
        slew = row.slew_out_ps;
        edge = row.output_edge;
        out.stages.push_back(row);
    }
    out.slew_ps = slew;
    return out;
}

namespace {


void print_summary(std::ostream& out, const EffortReport& report, double p_inv, const std::string& unit) {
    out << "  G = " << number(report.G) << ", B = " << number(report.B) << ", H = " << number(report.H)
        << ", F = GBH = " << number(report.F) << ", P = " << number(report.P) << "\n";
    out << "  own N = " << report.stages << ": f = F^(1/N) = " << number(report.f)
        << ", D = N f + P = " << number(report.D) << "\n";
    int change = report.best_stages - report.stages;
    out << "  best N = max(1, round(log4 F)) = " << report.best_stages << ": f = " << number(report.best_f)
        << ", D = " << number(report.best_D);
    if (change > 0)
        out << " (" << change << " inverter" << (change > 1 ? "s" : "") << " added, each with p_inv = " << number(p_inv)
            << ")";
    if (change < 0)
        out << " (" << -change << " stage" << (change < -1 ? "s" : "")
            << " removed, each counted as an inverter of p_inv = " << number(p_inv) << ")";
    out << "\n";
    out << "  sizes for the own N work back from the load with Cin = b Cout g / f, in " << unit << "\n";
    if (report.not_built.empty())
        out << "  as it stands: D = sum of (g h + p) = " << number(report.built_D) << "\n";
    else
        out << "  as it stands: not given, because " << report.not_built << "\n";
}

}  // namespace

void print_lecture_path(std::ostream& out, const PathFile& path) {
    auto effort = lecture_path(path);
    auto report = method_of_logical_effort(effort);
    out << "path " << path.file << ": " << path.stages.size() << " lecture gate" << (path.stages.size() > 1 ? "s" : "")
        << ", in units of tau with p_inv = 1\n";
    std::vector<std::vector<std::string>> rows{{"stage", "gate", "g", "p", "b", "Cin sized", "h as it stands"}};
    for (std::size_t i = 0; i < effort.stages.size(); ++i) {
        const auto& stage = effort.stages[i];
        rows.push_back({std::to_string(i + 1), stage.name, number(stage.g), number(stage.p), number(stage.branch),
                        number(report.sizes[i]), report.h.empty() ? "-" : number(report.h[i])});
    }
    print_table(out, rows);
    print_summary(out, report, effort.p_inv, "the path's own unit");
}

void print_cell_path(std::ostream& out, const PathFile& path, const LeModel& model) {
    // Time both edges before printing, so that a failing stage prints nothing
    std::vector<PathDelay> delays;
    for (const char* edge : {"rise", "fall"}) delays.push_back(path_delay(path, model, edge));
    std::vector<EffortReport> reports;
    for (const auto& delay : delays) reports.push_back(method_of_logical_effort(delay.effort));

    out << "path " << path.file << ": " << path.stages.size() << " cell" << (path.stages.size() > 1 ? "s" : "")
        << " at " << model.corner << ", tau = " << fixed(model.tau_ps, 2) << " ps, p_inv = " << number(model.p_inv)
        << ", s_ref = " << fixed(model.s_ref_ps, 2) << " ps, input slew " << fixed(*path.input_slew_ps, 2) << " ps\n";
    for (std::size_t k = 0; k < delays.size(); ++k) {
        const auto& delay = delays[k];
        const auto& report = reports[k];
        out << edge_word(delay.input_edge) << " path input, in units of tau\n";
        std::vector<std::vector<std::string>> rows{
            {"stage", "cell", "pin", "state", "in", "out", "g", "p", "b", "Cin sized", "h as it stands"}};
        for (std::size_t i = 0; i < delay.stages.size(); ++i) {
            const auto& row = delay.stages[i];
            const auto& stage = delay.effort.stages[i];
            rows.push_back({std::to_string(i + 1), short_name(row.cell), row.pin, row.state, row.input_edge,
                            row.output_edge, number(stage.g), number(stage.p), number(stage.branch),
                            number(report.sizes[i]), number(report.h[i])});
        }
        print_table(out, rows);
        print_summary(out, report, model.p_inv, "fF");

        out << edge_word(delay.input_edge) << " path input, in ps\n";
        rows = {{"stage", "cell", "pin", "state", "in", "out", "h", "slew in", "delay", "slew out"}};
        for (std::size_t i = 0; i < delay.stages.size(); ++i) {
            const auto& row = delay.stages[i];
            rows.push_back({std::to_string(i + 1), short_name(row.cell), row.pin, row.state, row.input_edge,
                            row.output_edge, number(row.h), fixed(row.slew_in_ps, 1), fixed(row.delay_ps, 1),
                            fixed(row.slew_out_ps, 1)});
        }
        print_table(out, rows);
        out << "  path delay " << fixed(delay.delay_ps, 1) << " ps, end slew " << fixed(delay.slew_ps, 1) << " ps ("
            << delay.stages.back().output_edge << ")\n";
    }
}

void path_command(std::ostream& out, const fs::path& file, const std::string& corner, const fs::path& build,
                  std::optional<double> input_slew_ps) {
    auto path = read_path(file);
    const Where where{path.file};

    // Take the input slew from the command line over the file's
    if (input_slew_ps) {
        if (!std::isfinite(*input_slew_ps) || !(*input_slew_ps > 0))
            throw PathError("--input-slew-ps must be a positive number of ps, not " + number(*input_slew_ps, 8));
        if (corner.empty() || !path.cells)
            throw PathError("--input-slew-ps applies to a path of cells timed with --corner");
        path.input_slew_ps = input_slew_ps;
    }
    if (corner.empty()) {
        if (path.cells)
            where.fail(path.stages.front().line,
                       "stage 1 (" + path.stages.front().name() +
                           ") is a cell, so the path needs --corner for its g, p and pin capacitances");
        print_lecture_path(out, path);
        return;
    }
    if (!path.cells)
        where.fail(path.stages.front().line, "stage 1 (" + path.stages.front().name() +
                                                 ") is a lecture gate, which has no model at " + corner +
                                                 "; time a path of lecture gates without --corner");

    // Read the corner's logical-effort model
    auto model_file = build / "model" / (corner + ".json");
    require_stage(model_file, "opcorner fit --corner " + corner);
    auto json = read_json(model_file);
    if (!json.contains("le"))
        throw PathError(model_file.string() + " has no le section; run opcorner fit --corner " + corner);
    auto model = read_le_model(json.at("le"));
    if (model.corner != corner)
        throw PathError(model_file.string() + " holds the model of " + model.corner + ", not of " + corner);
    print_cell_path(out, path, model);
}

}  // namespace opcorner::flow
