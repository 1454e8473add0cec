// Logical-effort model of the fanout sweep
#include "flow/le.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>

#include "bench/bench.h"
#include "bench/records.h"
#include "flow/stages.h"
#include "validate/picks.h"

namespace opcorner::flow {

using nlohmann::json;
namespace fs = std::filesystem;

namespace {

bool contains(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

std::string thirds(int numerator) {
    return numerator % 3 == 0 ? std::to_string(numerator / 3) : std::to_string(numerator) + "/3";
}

std::string short_name(const std::string& cell) {
    auto at = cell.find("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string signed_fixed(double value, int digits) { return (value >= 0 ? "+" : "") + fixed(value, digits); }

// Core of a model at s_ref as the fit reports it
std::string core_text(fit::Bend bend) {
    if (bend == fit::Bend::cubic) return "a monotone cubic in ln h through the runs at s_ref";
    return "a + b h + c u(h) with u = " + std::string(fit::bend_name(bend));
}

std::string error_text(const stages::Worst& worst) {
    return signed_fixed(worst.error_pct, 2) + "% (" + signed_fixed(worst.error_ps, 2) + " ps) at " +
           fixed(worst.slew_ps, 1) + " ps, h = " + effort_text(worst.load_ff);
}

// Checks the models of one pin: both output edges of every side state, named by the edge and,
// on a pin of several states, the state's condition, each of the pin's sense, and the state
// that each sense reports
void check_pin_models(const std::string& where, const std::string& timing_sense, const std::vector<std::string>& sides,
                      const std::map<std::string, LeEntry>& models, const std::map<std::string, ReportedState>& reported) {
    if (sides.empty()) throw std::runtime_error(where + " lists no side state");
    if (std::set<std::string>(sides.begin(), sides.end()).size() != sides.size())
        throw std::runtime_error(where + " lists a side state twice");
    bool several = sides.size() > 1, non_unate = timing_sense == "non_unate";
    std::map<std::string, std::string> condition_of;  // side
    std::set<std::pair<std::string, std::string>> edges;  // side, output edge
    std::set<std::string> senses;
    for (const auto& [group, entry] : models) {
        auto edge = group.substr(0, group.find('/'));
        if (std::find(sides.begin(), sides.end(), entry.side) == sides.end())
            throw std::runtime_error(where + " " + group + " is on side state [" + entry.side + "], which the pin lacks");
        if (several == entry.condition.empty())
            throw std::runtime_error(where + " " + group + (several ? " has no condition on a pin of several side states"
                                                                    : " has a condition on a pin of one side state"));
        std::string expected;
        try {
            expected = stages::model_group(edge, entry.condition);
        } catch (const std::runtime_error&) {
        }
        if (expected != group) throw std::runtime_error(where + " has a model named '" + group + "'");
        auto found = condition_of.emplace(entry.side, entry.condition).first;
        if (found->second != entry.condition)
            throw std::runtime_error(where + " gives side state [" + entry.side + "] two conditions");
        auto sense = stages::arc_sense(entry.input_edge, edge);
        if (!non_unate && sense != timing_sense)
            throw std::runtime_error(where + " " + group + " has the input edge of the other sense");
        senses.insert(sense);
        edges.insert({entry.side, edge});
    }
    std::set<std::string> conditions;
    for (const auto& [side, condition] : condition_of) conditions.insert(condition);
    if (conditions.size() != condition_of.size()) throw std::runtime_error(where + " gives two side states one condition");
    if (edges.size() != 2 * sides.size() || models.size() != 2 * sides.size())
        throw std::runtime_error(where + " has " + std::to_string(models.size()) +
                                 " models, not both output edges of each of its " + std::to_string(sides.size()) +
                                 " side states");
    if (non_unate && senses.size() != 2) throw std::runtime_error(where + " is non_unate without models of both senses");

    // The reported state of each sense
    std::set<std::string> reported_senses, expected_senses;
    for (const auto& [sense, state] : reported) reported_senses.insert(sense);
    if (non_unate) expected_senses = {"negative_unate", "positive_unate"};
    else expected_senses = {""};
    if (reported_senses != expected_senses)
        throw std::runtime_error(where + " reports g and p of other senses than " +
                                 (non_unate ? std::string("both") : std::string("the pin's")));
    for (const auto& [sense, state] : reported) {
        auto found = condition_of.find(state.side);
        if (found == condition_of.end() || found->second != state.condition)
            throw std::runtime_error(where + " reports side state [" + state.side + "], which has no models");
        if (!non_unate) continue;
        for (const auto& [group, entry] : models)
            if (entry.side == state.side && stages::arc_sense(entry.input_edge, group.substr(0, group.find('/'))) != sense)
                throw std::runtime_error(where + " reports [" + state.side + "] for the " + sense + " sense, which it lacks");
    }
}

// Model of a run: the one of its side state and output edge, or empty
std::string model_of_run(const std::map<std::string, LeEntry>& models, const std::string& side,
                         const std::string& output_edge) {
    for (const auto& [group, entry] : models)
        if (entry.side == side && group.substr(0, group.find('/')) == output_edge) return group;
    return "";
}

std::map<std::string, ReportedState> read_reported(const json& reported) {
    std::map<std::string, ReportedState> out;
    for (const auto& [sense, item] : reported.items())
        out[sense] = {item.at("side").get<std::string>(), item.at("condition").get<std::string>(),
                      item.at("tie").get<bool>()};
    return out;
}

// Facts of one pin's fanout job
struct PinFolder {
    double s_ref = 0;
    std::vector<double> slews;
    std::string timing_sense;
    std::vector<std::string> sides;
    std::map<std::string, LeEntry> models;  // side, condition and input edge of each
    std::map<std::string, ReportedState> reported;
};

PinFolder read_pin_folder(const fs::path& folder, const std::string& pin, const bench::Config& config) {
    auto path = folder / "cell.json";
    auto facts = read_json(path);
    PinFolder out;
    try {
        if (facts.at("pin").get<std::string>() != pin) throw std::runtime_error(path.string() + " is not of pin " + pin);
        out.s_ref = facts.at("s_ref_ps").get<double>();
        out.slews = facts.at("slews_ps").get<std::vector<double>>();
        out.timing_sense = facts.at("timing_sense").get<std::string>();
        out.sides = facts.at("sides").get<std::vector<std::string>>();
        for (const auto& [group, entry] : facts.at("models").items()) {
            LeEntry parsed;
            parsed.side = entry.at("side").get<std::string>();
            parsed.condition = entry.at("condition").get<std::string>();
            parsed.input_edge = entry.at("input_edge").get<std::string>();
            out.models[group] = parsed;
        }
        out.reported = read_reported(facts.at("reported"));
        auto texts = [](const std::vector<bench::FanoutEffort>& efforts) {
            std::vector<std::string> out;
            for (const auto& effort : efforts) out.push_back(effort.text());
            return out;
        };
        if (facts.at("efforts").at("fanout").get<std::vector<std::string>>() != texts(config.fanout.fit_efforts) ||
            facts.at("efforts").at("unseen").get<std::vector<std::string>>() != texts(config.fanout.unseen_efforts))
            throw std::runtime_error(path.string() + " was run at other efforts than the configured ones; rerun characterise");
    } catch (const json::exception& error) {
        throw std::runtime_error(path.string() + " is garbled: " + error.what());
    }
    if (!std::isfinite(out.s_ref) || !(out.s_ref > 0)) throw std::runtime_error(path.string() + " has no positive s_ref");
    if (std::find(out.slews.begin(), out.slews.end(), out.s_ref) == out.slews.end())
        throw std::runtime_error(path.string() + " has no fanout slew at s_ref");
    if (out.timing_sense != "positive_unate" && out.timing_sense != "negative_unate" && out.timing_sense != "non_unate")
        throw std::runtime_error(path.string() + " has an unknown timing_sense '" + out.timing_sense + "'");
    check_pin_models(path.string(), out.timing_sense, out.sides, out.models, out.reported);
    return out;
}

// Inputs of the cell from its pins job
std::vector<std::string> cell_inputs(const fs::path& build, const std::string& corner, const std::string& cell) {
    return bench::read_pin_facts(build / "run" / corner / cell / "pins" / "cell.json").inputs;
}

fs::path fanout_folder(const fs::path& build, const std::string& corner, const std::string& cell) {
    return build / "run" / corner / cell / "fanout";
}

// Fit runs of one model group
struct FitRuns {
    LeEntry facts;  // side, condition and input edge
    std::map<std::string, std::vector<fit::Sample>> samples;  // by kind
};

double number(const json& entry, const char* key, const std::string& where) {
    if (!entry.contains(key) || !entry.at(key).is_number()) throw std::runtime_error(where + " has no number " + key);
    double value = entry.at(key).get<double>();
    if (!std::isfinite(value)) throw std::runtime_error(where + " has a non-finite " + key);
    return value;
}

}  // namespace

std::string effort_text(double h) {
    for (int m = 1; m <= 8; ++m) {
        double k = h * m;
        if (std::fabs(k - std::round(k)) <= 1e-9 * k && std::round(k) >= 1) {
            int whole = int(std::round(k));
            if (std::gcd(whole, m) != 1) continue;
            return m == 1 ? std::to_string(whole) : std::to_string(whole) + "/" + std::to_string(m);
        }
    }
    std::ostringstream text;
    text << std::setprecision(4) << h;
    return text.str();
}

Lecture lecture_values(const std::string& cell, std::size_t inputs) {
    auto kind = short_name(cell);
    auto type = kind.substr(0, kind.find_last_of('_'));
    std::size_t letters = 0;
    while (letters < type.size() && std::isalpha(static_cast<unsigned char>(type[letters]))) ++letters;
    auto base = type.substr(0, letters);
    std::size_t digits = letters;
    while (digits < type.size() && std::isdigit(static_cast<unsigned char>(type[digits]))) ++digits;
    int n = digits > letters ? std::stoi(type.substr(letters, digits - letters)) : int(inputs);

    // Give the own input count where it differs from the table
    auto own = [](const std::string& value, const std::string& table) { return value == table ? "" : value; };
    auto times = [](int factor) { return (factor == 1 ? std::string() : std::to_string(factor) + " ") + "p_inv"; };
    if (base == "inv") return {"inverter", "1", "", 1, "p_inv"};
    if (base == "nand") return {"NAND", "4/3", own(thirds(n + 2), "4/3"), double(n), times(n)};
    if (base == "nor") return {"NOR", "5/3", own(thirds(2 * n + 1), "5/3"), double(n), times(n)};
    if (base == "mux") return {"multiplexer", "2", "", 2.0 * n, times(2 * n)};
    if (base == "xor" || base == "xnor") return {"XOR, XNOR", "4", "", 4.0 * n, times(4 * n)};
    return {"none", "none", "", 0, "none"};
}

LeModel read_le_model(const json& le) {
    LeModel out;
    auto fail = [](const std::string& text) -> void { throw std::runtime_error("the model's le section " + text); };
    if (!le.is_object()) fail("is not an object");
    try {
        out.corner = le.at("corner").get<std::string>();
        out.reference = le.at("reference").get<std::string>();
        out.line_efforts = le.at("line_efforts").get<std::vector<double>>();
        out.fit_efforts = le.at("fit_efforts").get<std::vector<double>>();
        out.slews_ps = le.at("slews_ps").get<std::vector<double>>();
        if (le.contains("left_out_cells"))
            for (const auto& [cell, why] : le.at("left_out_cells").items())
                out.left_out_cells[cell] = why.get<std::vector<std::string>>();
    } catch (const json::exception& error) {
        fail(std::string("is garbled: ") + error.what());
    }
    out.s_ref_ps = number(le, "s_ref_ps", "the model's le section");
    out.tau_ps = number(le, "tau_ps", "the model's le section");
    out.p_inv = number(le, "p_inv", "the model's le section");
    if (!(out.tau_ps > 0) || !(out.s_ref_ps > 0)) fail("has no positive tau and s_ref");
    if (out.line_efforts.size() < 2) fail("has fewer than two line efforts");
    for (const auto* list : {&out.fit_efforts, &out.slews_ps})
        if (list->size() < 2 || !std::is_sorted(list->begin(), list->end()) || !(list->front() > 0))
            fail("has fit efforts or fanout slews that are not positive, ordered and at least two");
    if (!le.contains("cells") || !le.at("cells").is_object()) fail("has no cells");

    for (const auto& [cell, data] : le.at("cells").items()) {
        if (out.left_out_cells.count(cell)) fail("both holds and leaves out " + cell);
        if (!data.contains("pins") || !data.at("pins").is_object() || data.at("pins").empty())
            fail("has no pins for " + cell);
        for (const auto& [pin, entry] : data.at("pins").items()) {
            std::string where = "the model of " + cell + " " + pin;
            LePin model;
            if (!entry.contains("timing_sense") || !entry.at("timing_sense").is_string())
                throw std::runtime_error(where + " has no timing_sense");
            model.timing_sense = entry.at("timing_sense").get<std::string>();
            if (model.timing_sense != "positive_unate" && model.timing_sense != "negative_unate" &&
                model.timing_sense != "non_unate")
                throw std::runtime_error(where + " has an unknown timing_sense '" + model.timing_sense + "'");
            model.rise_ff = number(entry, "rise_capacitance_ff", where);
            model.fall_ff = number(entry, "fall_capacitance_ff", where);
            if (!(model.rise_ff > 0) || !(model.fall_ff > 0)) throw std::runtime_error(where + " has a non-positive capacitance");
            if (!entry.contains("models") || !entry.at("models").is_object())
                throw std::runtime_error(where + " has no models");
            try {
                model.sides = entry.at("sides").get<std::vector<std::string>>();
                model.reported = read_reported(entry.at("reported"));
            } catch (const json::exception& error) {
                throw std::runtime_error(where + " has garbled side states: " + error.what());
            }
            for (const auto& [group, item] : entry.at("models").items()) {
                LeEntry parsed;
                try {
                    parsed.side = item.at("side").get<std::string>();
                    parsed.condition = item.at("condition").get<std::string>();
                    parsed.input_edge = item.at("input_edge").get<std::string>();
                    if (item.contains("left_out")) parsed.left_out = item.at("left_out").get<std::vector<std::string>>();
                } catch (const json::exception& error) {
                    throw std::runtime_error(where + " " + group + " is garbled: " + error.what());
                }
                try {
                    if (!item.contains("delay") || !item.contains("slew")) throw fit::FitError("no delay or slew model");
                    parsed.delay = fit::Effort::from_json(item.at("delay"));
                    parsed.slew = fit::Effort::from_json(item.at("slew"));
                } catch (const fit::FitError& error) {
                    throw std::runtime_error(where + " " + group + ": " + error.what());
                }

                // Hold every knot to an effort that the fanout sweep runs
                for (const auto& [kind, effort] : {std::pair{"delay", &parsed.delay}, std::pair{"slew", &parsed.slew}})
                    for (const auto& knot : effort->knots)
                        if (std::none_of(out.fit_efforts.begin(), out.fit_efforts.end(),
                                         [&](double h) { return fit::same_effort(h, knot.h); })) {
                            std::ostringstream text;
                            text << std::setprecision(12) << knot.h;
                            throw std::runtime_error(where + " " + group + " " + kind + " has a knot at h = " +
                                                     text.str() + ", which is none of the fit efforts");
                        }
                model.models[group] = parsed;
            }
            check_pin_models(where, model.timing_sense, model.sides, model.models, model.reported);
            out.cells[cell][pin] = model;
        }
    }
    return out;
}

namespace {

// Fit runs of every model of every cell of a corner, checked against the pins' facts
struct FitCollection {
    double s_ref = 0;
    std::map<std::string, std::map<std::string, std::map<std::string, FitRuns>>> runs;  // cell, pin, group
    std::map<std::string, std::map<std::string, std::string>> senses;                  // cell, pin
    std::map<std::string, std::map<std::string, PinFolder>> folders;                   // cell, pin
    std::map<std::string, std::size_t> pin_counts;
    std::vector<double> slews;
};

FitCollection collect_fit_runs(const bench::Config& config, const std::string& corner, const fs::path& build) {
    FitCollection out;
    auto fit_efforts = bench::effort_values(config.fanout.fit_efforts);
    for (const auto& cell : config.cells) {
        auto folder = fanout_folder(build, corner, cell);
        auto inputs = cell_inputs(build, corner, cell);
        auto records = bench::read_fanout_records(folder, inputs);
        out.pin_counts[cell] = inputs.size();
        for (const auto& pin : inputs) {
            auto facts = read_pin_folder(folder / pin, pin, config);
            if (out.s_ref == 0) out.s_ref = facts.s_ref;
            if (std::fabs(facts.s_ref - out.s_ref) > 1e-9 * out.s_ref)
                throw std::runtime_error(cell + " " + pin + ": fanout s_ref " + std::to_string(facts.s_ref) +
                                         " ps differs from " + std::to_string(out.s_ref) + " ps of the other pins");
            if (out.slews.empty()) out.slews = facts.slews;
            if (facts.slews != out.slews)
                throw std::runtime_error(cell + " " + pin + ": fanout slews differ from those of the other pins");
            out.senses[cell][pin] = facts.timing_sense;
            out.folders[cell][pin] = facts;

            // Sort the fit runs by model group
            auto& pin_runs = out.runs[cell][pin];
            for (const auto& [group, entry] : facts.models) pin_runs[group].facts = entry;
            for (const auto& r : records) {
                if (r.set != "fanout" || r.pin != pin) continue;
                std::string where = (folder / r.pin / "measurements.csv").string() + ": " + r.kind + " of pin " +
                                    r.pin + ", output " + r.output_edge;
                if (r.kind != "delay" && r.kind != "slew") throw std::runtime_error(where + " is of an unknown kind");
                auto group = model_of_run(facts.models, r.side, r.output_edge);
                if (group.empty())
                    throw std::runtime_error(where + " is on side state [" + r.side + "], of no model in cell.json");
                auto& fit_runs = pin_runs[group];
                if (r.input_edge != fit_runs.facts.input_edge)
                    throw std::runtime_error(where + " comes from the other input edge");
                if (std::none_of(fit_efforts.begin(), fit_efforts.end(), [&](double h) { return fit::same_effort(h, r.load_ff); }))
                    throw std::runtime_error(where + " has h = " + std::to_string(r.load_ff) + " outside the fit efforts");
                fit_runs.samples[r.kind].push_back({r.load_ff, r.slew_ps / facts.s_ref, r.value});
            }

            // Check that every model, kind, slew and effort was run once
            for (const auto& [group, fit_runs] : pin_runs)
                for (const char* kind : {"delay", "slew"}) {
                    auto found = fit_runs.samples.find(kind);
                    std::string where = cell + " " + pin + " " + group + " " + kind;
                    std::size_t count = found == fit_runs.samples.end() ? 0 : found->second.size();
                    if (count != facts.slews.size() * fit_efforts.size())
                        throw std::runtime_error(where + " has " + std::to_string(count) + " fit runs, not " +
                                                 std::to_string(facts.slews.size() * fit_efforts.size()));
                    for (double slew : facts.slews)
                        for (double h : fit_efforts) {
                            auto at = std::count_if(found->second.begin(), found->second.end(), [&](const fit::Sample& sample) {
                                return fit::same_effort(sample.h, h) && fit::at_reference_slew(sample.x * facts.s_ref / slew);
                            });
                            if (at != 1)
                                throw std::runtime_error(where + " has " + std::to_string(at) + " runs at " +
                                                         std::to_string(slew) + " ps and h = " + effort_text(h));
                        }
                }
        }
    }
    return out;
}

}  // namespace

json le_json(const bench::Config& config, const std::string& corner, const fs::path& build, const json& table_cells,
             bool print) {
    auto basis = fit::basis_by_name(config.basis);
    const auto bend_delay = fit::bend_from_name(config.fanout.bend_delay);
    const auto bend_slew = fit::bend_from_name(config.fanout.bend_slew);
    auto fit_efforts = bench::effort_values(config.fanout.fit_efforts);
    auto line_efforts = config.fanout.line_efforts();
    auto collection = collect_fit_runs(config, corner, build);
    auto& runs = collection.runs;
    auto& senses = collection.senses;
    auto& pin_counts = collection.pin_counts;
    double s_ref = collection.s_ref;

    // Fit delay and slew of every model in ps, and its straight line over the line efforts
    std::map<std::string, std::map<std::string, std::map<std::string, std::map<std::string, fit::EffortFit>>>> fits;
    std::map<std::string, std::map<std::string, std::map<std::string, std::map<std::string, fit::Line>>>> lines;
    for (const auto& [cell, pins] : runs)
        for (const auto& [pin, groups] : pins)
            for (const auto& [group, fit_runs] : groups)
                for (const auto& [kind, samples] : fit_runs.samples) {
                    try {
                        auto fitted = fit::fit_effort(samples, kind == "delay" ? bend_delay : bend_slew, basis.slew,
                                                      basis.load);
                        fits[cell][pin][group][kind] = fitted;
                        lines[cell][pin][group][kind] = fit::model_line(fitted, line_efforts);
                    } catch (const fit::FitError& error) {
                        throw fit::FitError(cell + " " + pin + " " + group + " " + kind + ": " + error.what());
                    }
                }

    // Take tau and p_inv from the reference inverter's delay lines
    const auto& reference = config.reference_driver;
    if (!lines.count(reference)) throw std::runtime_error("tau needs " + reference + " among the cells");
    if (lines[reference].size() != 1) throw std::runtime_error(reference + " is not a one-input inverter");
    const auto& inverter_groups = lines[reference].begin()->second;
    if (!inverter_groups.count("rise") || !inverter_groups.count("fall"))
        throw std::runtime_error(reference + " has no rise and fall model");
    auto inverter = fit::reference_inverter(inverter_groups.at("rise").at("delay"), inverter_groups.at("fall").at("delay"));

    json le{{"corner", corner},
            {"s_ref_ps", s_ref},
            {"tau_ps", inverter.tau},
            {"p_inv", inverter.p_inv},
            {"reference", reference},
            {"fit_efforts", fit_efforts},
            {"slews_ps", collection.slews},
            {"line_efforts", line_efforts},
            {"bend", {{"delay", config.fanout.bend_delay}, {"slew", config.fanout.bend_slew}}},
            {"cells", json::object()},
            {"left_out_cells", json::object()}};
    for (const auto& [cell, pins] : fits)
        for (const auto& [pin, groups] : pins) {
            // Capacitance as the Liberty file writes it
            json capacitance;
            try {
                const auto& entry = table_cells.at(cell).at("pins").at(pin);
                capacitance = {entry.at("reference_rise_ff").get<double>(), entry.at("reference_fall_ff").get<double>()};
            } catch (const json::exception& error) {
                throw std::runtime_error(cell + " " + pin + ": the table model has no pin capacitance: " + error.what());
            }
            json pin_entry{{"timing_sense", senses[cell][pin]},
                           {"rise_capacitance_ff", capacitance[0]},
                           {"fall_capacitance_ff", capacitance[1]},
                           {"sides", collection.folders[cell][pin].sides},
                           {"reported", json::object()},
                           {"models", json::object()}};
            for (const auto& [sense, state] : collection.folders[cell][pin].reported)
                pin_entry["reported"][sense] = {{"side", state.side}, {"condition", state.condition}, {"tie", state.tie}};
            for (const auto& [group, kinds] : groups) {
                const auto& facts = runs[cell][pin][group].facts;
                json entry{{"side", facts.side}, {"condition", facts.condition}, {"input_edge", facts.input_edge}};
                for (const auto& [kind, fitted] : kinds) {
                    const auto& line = lines[cell][pin][group][kind];
                    entry[kind] = fit::in_units_of_tau(fitted, line, inverter.tau).to_json();
                    entry[kind + "_line_ps"] = {{"intercept", line.intercept}, {"slope", line.slope}};
                }
                pin_entry["models"][group] = entry;
            }
            le["cells"][cell]["pins"][pin] = pin_entry;
        }

    // Report g and p beside the lecture's tables, with the bend's coefficient
    if (print) {
        std::cout << "fit " << corner << " logical effort: s_ref " << fixed(s_ref, 2) << " ps, tau "
                  << fixed(inverter.tau, 3) << " ps, p_inv " << fixed(inverter.p_inv, 3) << " from " << reference
                  << "; d = tau (core(h) + Q), the core " << core_text(bend_delay) << " for delay and "
                  << core_text(bend_slew) << " for slew, fitted at h =";
        for (const auto& effort : config.fanout.fit_efforts) std::cout << " " << effort.text();
        std::cout << "; g and p the line through the delay model at s_ref over the " << line_efforts.size()
                  << " fit and validation efforts\n";
        std::cout << "  " << std::left << std::setw(10) << "cell" << std::setw(4) << "pin" << std::setw(21) << "model"
                  << std::right << std::setw(7) << "g" << "  " << std::left << std::setw(18) << "Table 1"
                  << std::setw(7) << "own n" << std::right << std::setw(7) << "p" << "  " << std::left << std::setw(16)
                  << "Table 2" << std::right << std::setw(8) << "c" << "\n";
        std::vector<std::string> ties;
        for (const auto& [cell, data] : le["cells"].items()) {
            auto lecture = lecture_values(cell, pin_counts[cell]);
            for (const auto& [pin, pin_entry] : data["pins"].items())
                for (const auto& [sense, state] : pin_entry["reported"].items())
                    for (const auto& [group, entry] : pin_entry["models"].items()) {
                        if (entry["side"] != state["side"]) continue;
                        std::string table_p = lecture.p_factor > 0
                                                  ? lecture.p_text + " = " + fixed(lecture.p_factor * inverter.p_inv, 2)
                                                  : "none";
                        std::string table_g =
                            lecture.g_table == "none" ? "none" : lecture.g_table + " (" + lecture.gate + ")";
                        std::cout << "  " << std::left << std::setw(10) << short_name(cell) << std::setw(4) << pin
                                  << std::setw(21) << group << std::right << std::setw(7)
                                  << fixed(entry["delay"]["g"].get<double>(), 3) << "  " << std::left << std::setw(18)
                                  << table_g << std::setw(7) << lecture.g_own << std::right << std::setw(7)
                                  << fixed(entry["delay"]["p"].get<double>(), 3) << "  " << std::left << std::setw(16)
                                  << table_p << std::right << std::setw(8)
                                  << fixed(entry["delay"]["c"].get<double>(), 3) << "\n";
                        if (state["tie"].get<bool>() && entry["input_edge"] == "rise")
                            ties.push_back(short_name(cell) + " " + pin + (sense.empty() ? "" : " " + sense));
                    }
        }
        std::cout << "  g and p of a pin of several side states are those of its state of largest rise plus fall "
                     "delay in the capacitor sweep at s_ref and h = 4, per sense on a non_unate pin; every state's "
                     "model is in the model file and validated\n";
        for (const auto& tie : ties)
            std::cout << "  " << tie << ": two states tie on that sum, so the first in the pin's order is reported\n";
        std::cout << std::flush;
    }
    return le;
}

std::string model_key(const std::string& cell, const std::string& corner, const std::string& pin,
                      const std::string& group) {
    return "model:" + cell + "/" + corner + "/" + pin + "/" + group;
}

void CornerWorst::take(const stages::Worst& candidate, const std::string& place) {
    if (candidate.points == 0) return;
    if (figure.points == 0 || candidate.ratio > figure.ratio) {
        figure = candidate;
        where = place;
    }
}

json le_compare(const bench::Config& config, const std::string& corner, const fs::path& build, const json& le,
                bool print) {
    std::ostringstream quiet;
    std::ostream& out = print ? std::cout : quiet;
    auto model = read_le_model(le);
    if (model.corner != corner) throw std::runtime_error("the model's le section is of another corner");
    const double tau = model.tau_ps, s_ref = model.s_ref_ps;
    auto line_efforts = config.fanout.line_efforts();
    if (model.line_efforts.size() != line_efforts.size() ||
        !std::equal(line_efforts.begin(), line_efforts.end(), model.line_efforts.begin(), fit::same_effort))
        throw std::runtime_error("the model's line efforts are not the configured fit and validation efforts; rerun fit");

    json report{{"corner", corner}, {"entries", json::array()}, {"misses", json::array()}};
    CornerWorst worst_unseen, worst_ring, worst_check;
    std::map<double, CornerWorst> worst_by_effort;
    fit::Largest worst_g, worst_p;

    out << "validate " << corner << " logical effort: tau " << fixed(tau, 3) << " ps, unseen and ring runs "
        << stages::kBoundPct << "% or " << stages::kBoundPs << " ps, g and p within " << fit::kEffortLimit
        << " of the same line through the runs at s_ref over the " << line_efforts.size()
        << " fit and validation efforts; tau (h g + p) against the second look is reported\n";
    for (const auto& cell : config.cells) {
        if (model.left_out_cells.count(cell)) {
            out << "  " << short_name(cell) << ": left out of the model file with the Liberty file\n";
            continue;
        }
        if (!model.cells.count(cell)) throw std::runtime_error(cell + " has no logical-effort model; rerun fit");
        auto folder = fanout_folder(build, corner, cell);
        auto records = bench::read_fanout_records(folder, cell_inputs(build, corner, cell));
        bool ring_cell = contains(config.fanout.ring_cells, cell);
        bool check_cell = contains(config.fanout.check_cells, cell);

        for (const auto& [pin, pin_model] : model.cells.at(cell))
            for (const auto& [group, entry] : pin_model.models) {
                std::string place = short_name(cell) + " " + pin + " " + group;

                // Compare every run of this model
                std::map<std::string, stages::Worst> unseen, ring;
                stages::Worst check;
                std::vector<double> all_h, all_delay;
                for (const auto& r : records) {
                    if (r.pin != pin || (r.kind != "delay" && r.kind != "slew")) continue;
                    auto run_model = model_of_run(pin_model.models, r.side, r.output_edge);
                    if (run_model.empty())
                        throw std::runtime_error(folder.string() + ": " + r.set + " run of " + pin + " is on side state [" +
                                                 r.side + "], of which the model file has no " + r.output_edge + " model");
                    if (run_model != group) continue;
                    if (r.input_edge != entry.input_edge)
                        throw std::runtime_error(folder.string() + ": " + r.set + " run of " + pin + " " + group +
                                                 " comes from the other input edge");
                    const auto& fitted = r.kind == "delay" ? entry.delay : entry.slew;
                    double x = r.slew_ps / s_ref, h = r.load_ff;
                    if (r.set == "unseen") {
                        unseen[r.kind].take(fitted.evaluate(tau, h, x), r.value, r.slew_ps, h);
                        stages::Worst one;
                        one.take(fitted.evaluate(tau, h, x), r.value, r.slew_ps, h);
                        worst_by_effort[h].take(one, place + " " + r.kind);
                    }
                    if (r.set == "ring") ring[r.kind].take(fitted.evaluate(tau, h, x), r.value, r.slew_ps, h);
                    if (r.kind != "delay" || !fit::at_reference_slew(x)) continue;
                    if (r.set == "fanout" || r.set == "unseen") {
                        all_h.push_back(h);
                        all_delay.push_back(r.value);
                    }
                    if (r.set == "check") check.take(tau * (h * fitted.g + fitted.p), r.value, r.slew_ps, h);
                }
                for (const char* kind : {"delay", "slew"})
                    if (unseen[kind].points == 0)
                        throw std::runtime_error(cell + " " + pin + " " + group + " has no unseen " + kind + " runs");
                if (ring_cell && pin == config.fanout.ring_pin)
                    for (const char* kind : {"delay", "slew"})
                        if (ring[kind].points == 0)
                            throw std::runtime_error(cell + " " + pin + " " + group + " has no ring " + kind + " run");
                if (check_cell && check.points == 0)
                    throw std::runtime_error(cell + " " + pin + " " + group + " has no second-look run at s_ref");

                // The same line through the runs at s_ref over the same efforts
                std::vector<std::size_t> order(all_h.size());
                for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
                std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return all_h[a] < all_h[b]; });
                std::vector<double> sorted_h;
                for (auto i : order) sorted_h.push_back(all_h[i]);
                if (sorted_h.size() != line_efforts.size() ||
                    !std::equal(sorted_h.begin(), sorted_h.end(), line_efforts.begin(), fit::same_effort))
                    throw std::runtime_error(cell + " " + pin + " " + group +
                                             " lacks a fit or unseen delay at s_ref at some effort, or repeats one");
                auto line = fit::fit_line(all_h, all_delay);
                auto difference = fit::line_difference(entry.delay, tau, line);

                // Collect the misses with their errors
                json why = json::array();
                json figures = json::object();
                for (auto* set : {&unseen, &ring})
                    for (const auto& [kind, figure] : *set) {
                        std::string name = set == &unseen ? "unseen" : "ring";
                        figures[name][kind] = figure.to_json();
                        (set == &unseen ? worst_unseen : worst_ring).take(figure, place + " " + kind);
                        if (figure.misses()) why.push_back(name + " " + kind + " misses by " + error_text(figure));
                    }
                worst_g.take(difference.g, place);
                worst_p.take(difference.p, place);
                if (std::fabs(difference.g) > fit::kEffortLimit)
                    why.push_back("g differs from the line through the runs by " + signed_fixed(difference.g, 3));
                if (std::fabs(difference.p) > fit::kEffortLimit)
                    why.push_back("p differs from the line through the runs by " + signed_fixed(difference.p, 3));
                if (check.points) {
                    figures["check"] = check.to_json();
                    worst_check.take(check, place);
                }

                report["entries"].push_back({{"cell", cell},
                                             {"pin", pin},
                                             {"group", group},
                                             {"g", entry.delay.g},
                                             {"p", entry.delay.p},
                                             {"c", entry.delay.c},
                                             {"line_g_difference", difference.g},
                                             {"line_p_difference", difference.p},
                                             {"figures", figures},
                                             {"misses", why}});
                if (!why.empty())
                    report["misses"].push_back({{"key", model_key(cell, corner, pin, group)},
                                                {"cell", cell},
                                                {"pin", pin},
                                                {"group", group},
                                                {"why", why}});

                // Print the model
                out << "  " << place << ": g " << fixed(entry.delay.g, 3) << ", p " << fixed(entry.delay.p, 3)
                    << "; unseen delay " << error_text(unseen["delay"]) << ", slew " << error_text(unseen["slew"]);
                if (ring["delay"].points)
                    out << "; ring delay " << error_text(ring["delay"]) << ", slew " << error_text(ring["slew"]);
                out << "; line through the runs g " << signed_fixed(difference.g, 3) << ", p "
                    << signed_fixed(difference.p, 3);
                if (check.points) out << "; second look " << error_text(check) << (check.misses() ? " (over 5% or 2 ps)" : "");
                out << (why.empty() ? "" : "; MISSES") << "\n";
            }
    }

    // Report the worst of each figure over the corner
    auto worst_json = [](const CornerWorst& worst) {
        return worst.figure.points ? json{{"where", worst.where}, {"figure", worst.figure.to_json()}} : json();
    };
    json by_effort = json::object();
    for (const auto& [h, worst] : worst_by_effort) by_effort[effort_text(h)] = worst_json(worst);
    report["worst"] = {{"unseen", worst_json(worst_unseen)},
                       {"unseen_by_effort", by_effort},
                       {"ring", worst_json(worst_ring)},
                       {"check", worst_json(worst_check)},
                       {"g_difference", {{"where", worst_g.where}, {"value", worst_g.value}}},
                       {"p_difference", {{"where", worst_p.where}, {"value", worst_p.value}}}};
    out << "validate " << corner << " logical effort worst: unseen";
    bool first = true;
    for (const auto& [h, worst] : worst_by_effort) {
        out << (first ? " " : ", ") << error_text(worst.figure) << " (" << worst.where << ")";
        first = false;
    }
    if (worst_ring.figure.points) out << ", ring " << error_text(worst_ring.figure) << " (" << worst_ring.where << ")";
    if (worst_check.figure.points)
        out << ", second look " << error_text(worst_check.figure) << " (" << worst_check.where << ")";
    out << ", g " << signed_fixed(worst_g.value, 3) << " (" << worst_g.where << "), p " << signed_fixed(worst_p.value, 3)
        << " (" << worst_p.where << ")\n"
        << std::flush;
    return report;
}

void mark_left_out(json& le, const json& misses) {
    for (auto& [cell, data] : le.at("cells").items())
        for (auto& [pin, pin_entry] : data.at("pins").items())
            for (auto& [group, entry] : pin_entry.at("models").items()) entry.erase("left_out");
    for (const auto& miss : misses) {
        auto& entry = le.at("cells")
                          .at(miss.at("cell").get<std::string>())
                          .at("pins")
                          .at(miss.at("pin").get<std::string>())
                          .at("models")
                          .at(miss.at("group").get<std::string>());
        entry["left_out"] = miss.at("why");
    }
}

void leave_out_cells(json& le, const std::map<std::string, std::vector<std::string>>& cells) {
    if (!le.contains("left_out_cells")) le["left_out_cells"] = json::object();
    for (const auto& [cell, why] : cells) {
        le.at("cells").erase(cell);
        le["left_out_cells"][cell] = why;
    }
}

json bend_study(const bench::Config& config, const std::vector<std::string>& corners, const fs::path& build,
                bool print) {
    auto basis = fit::basis_by_name(config.basis);
    auto study_efforts = bench::effort_values(config.fanout.study_efforts);
    // Worst per shape and kind over everything, and per model
    std::map<std::string, std::map<fit::Bend, CornerWorst>> worst;  // kind, shape
    std::map<std::string, std::map<fit::Bend, std::map<std::string, stages::Worst>>> per_model;  // kind, shape, place
    std::map<std::string, std::map<fit::Bend, std::map<std::string, CornerWorst>>> per_corner;  // kind, shape, corner
    for (const auto& corner : corners) {
        auto collection = collect_fit_runs(config, corner, build);
        for (const auto& [cell, pins] : collection.runs)
            for (const auto& [pin, groups] : pins) {
                auto folder = build / "run" / corner / cell / "fanout_study" / pin;
                auto facts = read_json(folder / "cell.json");
                std::vector<std::string> texts;
                for (const auto& effort : config.fanout.study_efforts) texts.push_back(effort.text());
                try {
                    if (facts.at("efforts").at("study").get<std::vector<std::string>>() != texts)
                        throw std::runtime_error((folder / "cell.json").string() +
                                                 " was run at other study efforts than the configured ones");
                } catch (const json::exception& error) {
                    throw std::runtime_error((folder / "cell.json").string() + " is garbled: " + error.what());
                }
                auto records = bench::read_records(folder / "measurements.csv");
                std::map<std::string, std::map<std::string, std::vector<bench::Record>>> study;  // group, kind
                for (const auto& r : records) {
                    std::string where = (folder / "measurements.csv").string() + ": " + r.kind + " " + r.output_edge;
                    if (r.set != "study" || (r.kind != "delay" && r.kind != "slew"))
                        throw std::runtime_error(where + " is not a study delay or slew");
                    auto group = model_of_run(collection.folders[cell][pin].models, r.side, r.output_edge);
                    if (group.empty())
                        throw std::runtime_error(where + " is on side state [" + r.side + "], of no model of the fit runs");
                    if (std::none_of(study_efforts.begin(), study_efforts.end(),
                                     [&](double h) { return fit::same_effort(h, r.load_ff); }))
                        throw std::runtime_error(where + " lies off the study efforts");
                    study[group][r.kind].push_back(r);
                }
                std::size_t expected = study_efforts.size() * config.fanout.slew_factors.size();
                for (const auto& [group, fit_runs] : groups)
                    for (const char* kind : {"delay", "slew"}) {
                        std::string place = corner + " " + short_name(cell) + " " + pin + " " + group;
                        if (study[group][kind].size() != expected)
                            throw std::runtime_error(place + " has " + std::to_string(study[group][kind].size()) +
                                                     " study " + kind + " runs, not " + std::to_string(expected));
                        for (fit::Bend bend : fit::all_bends()) {
                            auto fitted = fit::fit_effort(fit_runs.samples.at(kind), bend, basis.slew, basis.load);
                            stages::Worst figure;
                            for (const auto& r : study[group][kind])
                                figure.take(fitted.evaluate(r.load_ff, r.slew_ps / collection.s_ref), r.value, r.slew_ps,
                                            r.load_ff);
                            worst[kind][bend].take(figure, place);
                            per_corner[kind][bend][corner].take(figure, place);
                            per_model[kind][bend][place] = figure;
                        }
                    }
            }
    }

    // Choose per kind and report every shape
    json report{{"corners", corners}, {"study_efforts", study_efforts}, {"kinds", json::object()}};
    std::ostream& out = std::cout;
    if (print) {
        out << "study bend: worst share of " << stages::kBoundPct << "% or " << stages::kBoundPs
            << " ps at the study efforts h =";
        for (const auto& effort : config.fanout.study_efforts) out << " " << effort.text();
        out << " at every fanout slew, each shape fitted at h =";
        for (const auto& effort : config.fanout.fit_efforts) out << " " << effort.text();
        out << "\n";
    }
    for (const char* kind : {"delay", "slew"}) {
        std::vector<fit::BendScore> scores;
        json shapes = json::array();
        for (fit::Bend bend : fit::all_bends()) {
            const auto& figure = worst[kind][bend];
            if (figure.figure.points == 0) throw std::runtime_error("the bend study compared no run");
            int over = 0, models = 0;
            for (const auto& [place, one] : per_model[kind][bend]) {
                ++models;
                if (one.ratio > 1) ++over;
            }
            scores.push_back({bend, figure.figure.ratio, figure.figure.points, figure.where});
            json corners_json = json::object();
            for (const auto& [corner, item] : per_corner[kind][bend])
                corners_json[corner] = {{"where", item.where}, {"figure", item.figure.to_json()}};
            shapes.push_back({{"shape", fit::bend_name(bend)},
                              {"worst", {{"where", figure.where}, {"figure", figure.figure.to_json()}}},
                              {"models", models},
                              {"models_over", over},
                              {"corners", corners_json}});
            if (print) {
                out << "  " << kind << " " << std::left << std::setw(7) << fit::bend_name(bend) << std::right
                    << " worst " << fixed(figure.figure.ratio, 3) << " of the bound, " << error_text(figure.figure)
                    << " (" << figure.where << "); " << over << " of " << models << " models over the bound; per corner:";
                for (const auto& [corner, item] : per_corner[kind][bend]) out << " " << corner << " " << fixed(item.figure.ratio, 3);
                out << "\n";
            }
        }
        fit::Bend chosen = fit::Bend::none;
        bool met = fit::choose_bend(scores, chosen);
        auto least = std::min_element(scores.begin(), scores.end(),
                                      [](const fit::BendScore& a, const fit::BendScore& b) { return a.ratio < b.ratio; });
        report["kinds"][kind] = {{"shapes", shapes},
                                 {"chosen", met ? json(fit::bend_name(chosen)) : json()},
                                 {"least_worst", fit::bend_name(least->bend)}};
        if (print) {
            if (met) out << "study bend: " << kind << " chose " << fit::bend_name(chosen)
                         << ", the simplest shape within the bound at every study run\n";
            else out << "study bend: " << kind << ": no shape meets the bound at every study run, so none is chosen; "
                     << fit::bend_name(least->bend) << " has the least worst share, " << fixed(least->ratio, 3) << "\n";
            // The models over the bound with the configured shape
            auto configured = fit::bend_from_name(std::string(kind) == "delay" ? config.fanout.bend_delay
                                                                               : config.fanout.bend_slew);
            for (const auto& [place, one] : per_model[kind][configured])
                if (one.ratio > 1)
                    out << "  " << kind << " " << fit::bend_name(configured) << " (configured) over the bound: " << place
                        << " " << error_text(one) << ", " << fixed(one.ratio, 3) << " of the bound\n";
        }
    }
    out << std::flush;
    return report;
}

std::vector<std::string> judged_model_keys(const std::set<std::string>& pending, const std::vector<std::string>& cells,
                                           const std::string& corner) {
    std::vector<std::string> judged;
    const std::string prefix = "model:";
    for (const auto& key : pending) {
        if (key.compare(0, prefix.size(), prefix) != 0) continue;
        auto cell_end = key.find('/', prefix.size());
        if (cell_end == std::string::npos) continue;
        auto cell = key.substr(prefix.size(), cell_end - prefix.size());
        auto corner_end = key.find('/', cell_end + 1);
        auto key_corner = key.substr(cell_end + 1, corner_end == std::string::npos ? std::string::npos
                                                                                    : corner_end - cell_end - 1);
        if (key_corner == corner && contains(cells, cell)) judged.push_back(key);
    }
    return judged;
}

}  // namespace opcorner::flow
