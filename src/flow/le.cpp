// Logical-effort model of the fanout sweep
#include "flow/le.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include "bench/bench.h"
#include "bench/records.h"
#include "fit/le.h"
#include "flow/stages.h"

namespace opcorner::flow {

using nlohmann::json;
namespace fs = std::filesystem;

namespace {

fs::path fanout_folder(const fs::path& build, const std::string& corner, const std::string& cell) {
    return build / "run" / corner / cell / "fanout";
}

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

std::string error_text(const stages::Worst& worst) {
    return signed_fixed(worst.error_pct, 2) + "% (" + signed_fixed(worst.error_ps, 2) + " ps) at " +
           fixed(worst.slew_ps, 1) + " ps, k = " + fixed(worst.load_ff, 0);
}

// Facts of one cell's fanout job
struct FanoutFacts {
    double s_ref = 0;
    std::vector<double> slews;
    std::map<std::string, std::map<std::string, std::string>> sides;  // pin, output edge -> side state
};

FanoutFacts read_pin_folder(const fs::path& folder, const std::string& pin) {
    auto path = folder / "cell.json";
    auto facts = read_json(path);
    FanoutFacts out;
    try {
        if (facts.at("pin").get<std::string>() != pin) throw std::runtime_error(path.string() + " is not of pin " + pin);
        out.s_ref = facts.at("s_ref_ps").get<double>();
        out.slews = facts.at("slews_ps").get<std::vector<double>>();
        for (const char* edge : {"rise", "fall"}) out.sides[pin][edge] = facts.at("sides").at(pin).at(edge).get<std::string>();
        if (facts.at("sides").size() != 1) throw std::runtime_error(path.string() + " lists other pins");
    } catch (const json::exception& error) {
        throw std::runtime_error(path.string() + " is garbled: " + error.what());
    }
    if (!std::isfinite(out.s_ref) || !(out.s_ref > 0)) throw std::runtime_error(path.string() + " has no positive s_ref");
    if (std::find(out.slews.begin(), out.slews.end(), out.s_ref) == out.slews.end())
        throw std::runtime_error(path.string() + " has no fanout slew at s_ref");
    return out;
}

// Inputs of the cell from its pins job
std::vector<std::string> cell_inputs(const fs::path& build, const std::string& corner, const std::string& cell) {
    return bench::read_pin_facts(build / "run" / corner / cell / "pins" / "cell.json").inputs;
}

// Facts of every pin's fanout job, which must agree on s_ref and the slews
FanoutFacts read_fanout_facts(const fs::path& folder, const std::vector<std::string>& inputs) {
    FanoutFacts out;
    for (const auto& pin : inputs) {
        auto part = read_pin_folder(folder / pin, pin);
        if (out.sides.empty()) {
            out.s_ref = part.s_ref;
            out.slews = part.slews;
        } else if (part.s_ref != out.s_ref || part.slews != out.slews) {
            throw std::runtime_error((folder / pin).string() + " has another s_ref or other slews than " +
                                     (folder / inputs.front()).string());
        }
        out.sides[pin] = part.sides[pin];
    }
    if (out.sides.empty()) throw std::runtime_error(folder.string() + ": the cell has no input pin");
    return out;
}

// Fit runs of one pin and output edge
struct FitRuns {
    std::string side, input_edge;
    std::map<std::string, std::vector<fit::Sample>> samples;  // by kind
};

}  // namespace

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

json le_json(const bench::Config& config, const std::string& corner, const fs::path& build, bool print) {
    auto basis = fit::basis_by_name(config.basis);
    auto fit_copies = config.fanout.fit_copies;
    std::map<std::string, std::map<std::string, std::map<std::string, FitRuns>>> runs;  // cell, pin, edge
    std::map<std::string, std::size_t> pin_counts;
    double s_ref = 0;

    for (const auto& cell : config.cells) {
        auto folder = fanout_folder(build, corner, cell);
        auto inputs = cell_inputs(build, corner, cell);
        auto facts = read_fanout_facts(folder, inputs);
        auto records = bench::read_fanout_records(folder, inputs);
        if (s_ref == 0) s_ref = facts.s_ref;
        if (std::fabs(facts.s_ref - s_ref) > 1e-9 * s_ref)
            throw std::runtime_error(cell + ": fanout s_ref " + std::to_string(facts.s_ref) + " ps differs from " +
                                     std::to_string(s_ref) + " ps of the other cells");
        pin_counts[cell] = facts.sides.size();

        // Sort the fit runs by pin and output edge
        auto& cell_runs = runs[cell];
        for (const auto& r : records) {
            if (r.set != "fanout") continue;
            std::string where = (folder / r.pin / "measurements.csv").string() + ": " + r.kind + " of pin " + r.pin +
                                ", output " + r.output_edge;
            if (r.kind != "delay" && r.kind != "slew") throw std::runtime_error(where + " is of an unknown kind");
            if (!facts.sides.count(r.pin) || !facts.sides[r.pin].count(r.output_edge))
                throw std::runtime_error(where + " is not listed in cell.json");
            if (r.side != facts.sides[r.pin][r.output_edge])
                throw std::runtime_error(where + " is on side state [" + r.side + "], cell.json lists [" +
                                         facts.sides[r.pin][r.output_edge] + "]");
            if (std::find(fit_copies.begin(), fit_copies.end(), r.load_ff) == fit_copies.end())
                throw std::runtime_error(where + " has k = " + std::to_string(r.load_ff) + " outside fit_copies");
            auto& group = cell_runs[r.pin][r.output_edge];
            if (group.input_edge.empty()) group.input_edge = r.input_edge;
            if (group.input_edge != r.input_edge)
                throw std::runtime_error(where + " comes from both input edges");
            group.side = r.side;
            group.samples[r.kind].push_back({r.load_ff, r.slew_ps / facts.s_ref, r.value});
        }

        // Check that every pin, edge, kind, slew and k was run once
        for (const auto& [pin, edges] : facts.sides)
            for (const auto& [edge, side] : edges)
                for (const char* kind : {"delay", "slew"}) {
                    const auto& samples = cell_runs[pin][edge].samples[kind];
                    std::string where = cell + " " + pin + " output " + edge + " " + kind;
                    if (samples.size() != facts.slews.size() * fit_copies.size())
                        throw std::runtime_error(where + " has " + std::to_string(samples.size()) + " fit runs, not " +
                                                 std::to_string(facts.slews.size() * fit_copies.size()));
                    for (double slew : facts.slews)
                        for (double k : fit_copies) {
                            auto found = std::count_if(samples.begin(), samples.end(), [&](const fit::Sample& sample) {
                                return sample.h == k && fit::at_reference_slew(sample.x * facts.s_ref / slew);
                            });
                            if (found != 1)
                                throw std::runtime_error(where + " has " + std::to_string(found) + " runs at " +
                                                         std::to_string(slew) + " ps and k = " + std::to_string(k));
                        }
                }
    }

    // Fit delay and slew of every pin and edge in ps
    std::map<std::string, std::map<std::string, std::map<std::string, std::map<std::string, fit::EffortFit>>>> fits;
    for (const auto& [cell, pins] : runs)
        for (const auto& [pin, edges] : pins)
            for (const auto& [edge, group] : edges)
                for (const auto& [kind, samples] : group.samples) {
                    try {
                        fits[cell][pin][edge][kind] = fit::fit_effort(samples, basis.slew, basis.load);
                    } catch (const fit::FitError& error) {
                        throw fit::FitError(cell + " " + pin + " output " + edge + " " + kind + ": " + error.what());
                    }
                }

    // Take tau and p_inv from the reference inverter
    const auto& reference = config.reference_driver;
    if (!fits.count(reference)) throw std::runtime_error("tau needs " + reference + " among the cells");
    if (fits[reference].size() != 1) throw std::runtime_error(reference + " is not a one-input inverter");
    const auto& inverter_edges = fits[reference].begin()->second;
    auto inverter = fit::reference_inverter(inverter_edges.at("rise").at("delay").line,
                                            inverter_edges.at("fall").at("delay").line);

    json le{{"corner", corner},
            {"s_ref_ps", s_ref},
            {"tau_ps", inverter.tau},
            {"p_inv", inverter.p_inv},
            {"reference", reference},
            {"fit_copies", fit_copies},
            {"cells", json::object()}};
    for (const auto& [cell, pins] : fits)
        for (const auto& [pin, edges] : pins)
            for (const auto& [edge, kinds] : edges) {
                const auto& group = runs[cell][pin][edge];
                json entry{{"side", group.side}, {"input_edge", group.input_edge}};
                for (const auto& [kind, fitted] : kinds) {
                    entry[kind] = fit::in_units_of_tau(fitted, inverter.tau).to_json();
                    entry[kind + "_line_ps"] = {{"intercept", fitted.line.intercept}, {"slope", fitted.line.slope}};
                }
                le["cells"][cell]["pins"][pin][edge] = entry;
            }

    // Report g and p beside the lecture's tables
    if (print) {
        std::cout << "fit " << corner << " logical effort: s_ref " << fixed(s_ref, 2) << " ps, tau "
                  << fixed(inverter.tau, 3) << " ps, p_inv " << fixed(inverter.p_inv, 3) << " from " << reference
                  << " at k = 1, 2, 4, 8\n";
        std::cout << "  " << std::left << std::setw(10) << "cell" << std::setw(4) << "pin" << std::setw(6) << "edge"
                  << std::right << std::setw(7) << "g" << "  " << std::left << std::setw(18) << "Table 1"
                  << std::setw(7) << "own n" << std::right << std::setw(7) << "p" << "  " << std::left
                  << "Table 2" << std::right << "\n";
        for (const auto& [cell, data] : le["cells"].items()) {
            auto lecture = lecture_values(cell, pin_counts[cell]);
            for (const auto& [pin, edges] : data["pins"].items())
                for (const auto& [edge, entry] : edges.items()) {
                    std::string table_p = lecture.p_factor > 0
                                              ? lecture.p_text + " = " + fixed(lecture.p_factor * inverter.p_inv, 2)
                                              : "none";
                    std::string table_g =
                        lecture.g_table == "none" ? "none" : lecture.g_table + " (" + lecture.gate + ")";
                    std::cout << "  " << std::left << std::setw(10) << short_name(cell) << std::setw(4) << pin
                              << std::setw(6) << edge << std::right << std::setw(7)
                              << fixed(entry["delay"]["g"].get<double>(), 3) << "  " << std::left << std::setw(18)
                              << table_g << std::setw(7) << lecture.g_own
                              << std::right << std::setw(7) << fixed(entry["delay"]["p"].get<double>(), 3) << "  "
                              << table_p << "\n";
                }
        }
        std::cout << std::flush;
    }
    return le;
}

std::string model_key(const std::string& cell, const std::string& corner, const std::string& pin,
                      const std::string& edge) {
    return "model:" + cell + "/" + corner + "/" + pin + "/" + edge;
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
    double tau = 0, s_ref = 0;
    try {
        tau = le.at("tau_ps").get<double>();
        s_ref = le.at("s_ref_ps").get<double>();
        if (le.at("corner").get<std::string>() != corner) throw std::runtime_error("the model's le section is of another corner");
    } catch (const json::exception& error) {
        throw std::runtime_error(std::string("the model's le section is garbled: ") + error.what());
    }
    if (!std::isfinite(tau) || !(tau > 0) || !std::isfinite(s_ref) || !(s_ref > 0))
        throw std::runtime_error("the model's le section has no positive tau and s_ref");

    json report{{"corner", corner}, {"entries", json::array()}, {"misses", json::array()}};
    CornerWorst worst_unseen, worst_ring, worst_check;
    std::map<int, CornerWorst> worst_by_k;
    fit::Largest worst_g, worst_p;
    auto copies = config.fanout.copies;
    std::sort(copies.begin(), copies.end());

    out << "validate " << corner << " logical effort: tau " << fixed(tau, 3) << " ps, unseen and ring runs "
        << stages::kBoundPct << "% or " << stages::kBoundPs << " ps, g and p within " << fit::kEffortLimit
        << " of the line through all six k\n";
    for (const auto& cell : config.cells) {
        auto folder = fanout_folder(build, corner, cell);
        auto records = bench::read_fanout_records(folder, cell_inputs(build, corner, cell));
        if (!le.at("cells").contains(cell)) throw std::runtime_error(cell + " has no logical-effort model; rerun fit");
        bool ring_cell = contains(config.fanout.ring_cells, cell);
        bool check_cell = contains(config.fanout.check_cells, cell);

        for (const auto& [pin, edges] : le.at("cells").at(cell).at("pins").items())
            for (const auto& [edge, entry] : edges.items()) {
                auto side = entry.at("side").get<std::string>();
                auto delay = fit::Effort::from_json(entry.at("delay"));
                auto slew = fit::Effort::from_json(entry.at("slew"));
                std::string place = short_name(cell) + " " + pin + " " + edge;

                // Compare every run of this pin and output edge
                std::map<std::string, stages::Worst> unseen, ring;
                stages::Worst check;
                std::vector<double> all_k, all_delay;
                for (const auto& r : records) {
                    if (r.pin != pin || r.output_edge != edge || (r.kind != "delay" && r.kind != "slew")) continue;
                    if (r.side != side)
                        throw std::runtime_error(folder.string() + ": " + r.set + " run of " + pin + " output " + edge +
                                                 " is on side state [" + r.side + "], the model on [" + side + "]");
                    const auto& model = r.kind == "delay" ? delay : slew;
                    double x = r.slew_ps / s_ref, k = r.load_ff;
                    if (r.set == "unseen") {
                        unseen[r.kind].take(model.evaluate(tau, k, x), r.value, r.slew_ps, k);
                        stages::Worst one;
                        one.take(model.evaluate(tau, k, x), r.value, r.slew_ps, k);
                        worst_by_k[int(k)].take(one, place + " " + r.kind);
                    }
                    if (r.set == "ring") ring[r.kind].take(model.evaluate(tau, k, x), r.value, r.slew_ps, k);
                    if (r.kind != "delay" || !fit::at_reference_slew(x)) continue;
                    if (r.set == "fanout" || r.set == "unseen") {
                        all_k.push_back(k);
                        all_delay.push_back(r.value);
                    }
                    if (r.set == "check") check.take(tau * (k * delay.g + delay.p), r.value, r.slew_ps, k);
                }
                for (const char* kind : {"delay", "slew"})
                    if (unseen[kind].points == 0)
                        throw std::runtime_error(cell + " " + pin + " output " + edge + " has no unseen " + kind + " runs");
                if (ring_cell && pin == config.fanout.ring_pin)
                    for (const char* kind : {"delay", "slew"})
                        if (ring[kind].points == 0)
                            throw std::runtime_error(cell + " " + pin + " output " + edge + " has no ring " + kind + " run");
                if (check_cell && check.points == 0)
                    throw std::runtime_error(cell + " " + pin + " output " + edge + " has no check run at s_ref");

                // Fit the line through all six k at s_ref
                auto found = all_k;
                std::sort(found.begin(), found.end());
                if (found != copies)
                    throw std::runtime_error(cell + " " + pin + " output " + edge +
                                             " lacks a fanout or unseen delay at s_ref for some k, or repeats one");
                auto line = fit::fit_line(all_k, all_delay);
                auto difference = fit::line_difference(delay, tau, line);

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
                    why.push_back("g differs from the all-six line by " + signed_fixed(difference.g, 3));
                if (std::fabs(difference.p) > fit::kEffortLimit)
                    why.push_back("p differs from the all-six line by " + signed_fixed(difference.p, 3));
                if (check.points) {
                    figures["check"] = check.to_json();
                    worst_check.take(check, place);
                    if (check.misses()) why.push_back("tau (k g + p) misses the check run by " + error_text(check));
                }

                report["entries"].push_back({{"cell", cell},
                                             {"pin", pin},
                                             {"edge", edge},
                                             {"g", delay.g},
                                             {"p", delay.p},
                                             {"line_g_difference", difference.g},
                                             {"line_p_difference", difference.p},
                                             {"figures", figures},
                                             {"misses", why}});
                if (!why.empty())
                    report["misses"].push_back(
                        {{"key", model_key(cell, corner, pin, edge)}, {"cell", cell}, {"pin", pin}, {"edge", edge}, {"why", why}});

                // Print the pin and edge
                out << "  " << place << ": g " << fixed(delay.g, 3) << ", p " << fixed(delay.p, 3) << "; unseen delay "
                    << error_text(unseen["delay"]) << ", slew " << error_text(unseen["slew"]);
                if (ring["delay"].points)
                    out << "; ring delay " << error_text(ring["delay"]) << ", slew " << error_text(ring["slew"]);
                out << "; all-six line g " << signed_fixed(difference.g, 3) << ", p " << signed_fixed(difference.p, 3);
                if (check.points) out << "; check " << error_text(check);
                out << (why.empty() ? "" : "; MISSES") << "\n";
            }
    }

    // Report the worst of each figure over the corner
    auto worst_json = [](const CornerWorst& worst) {
        return worst.figure.points ? json{{"where", worst.where}, {"figure", worst.figure.to_json()}} : json();
    };
    json by_k = json::object();
    for (const auto& [k, worst] : worst_by_k) by_k[std::to_string(k)] = worst_json(worst);
    report["worst"] = {{"unseen", worst_json(worst_unseen)},
                       {"unseen_by_k", by_k},
                       {"ring", worst_json(worst_ring)},
                       {"check", worst_json(worst_check)},
                       {"g_difference", {{"where", worst_g.where}, {"value", worst_g.value}}},
                       {"p_difference", {{"where", worst_p.where}, {"value", worst_p.value}}}};
    out << "validate " << corner << " logical effort worst: unseen";
    for (const auto& [k, worst] : worst_by_k)
        out << (k == worst_by_k.begin()->first ? " " : ", ") << error_text(worst.figure) << " (" << worst.where << ")";
    if (worst_ring.figure.points) out << ", ring " << error_text(worst_ring.figure) << " (" << worst_ring.where << ")";
    if (worst_check.figure.points)
        out << ", check " << error_text(worst_check.figure) << " (" << worst_check.where << ")";
    out << ", g " << signed_fixed(worst_g.value, 3) << " (" << worst_g.where << "), p " << signed_fixed(worst_p.value, 3)
        << " (" << worst_p.where << ")\n"
        << std::flush;
    return report;
}

void mark_left_out(json& le, const json& misses) {
    for (auto& [cell, data] : le.at("cells").items())
        for (auto& [pin, edges] : data.at("pins").items())
            for (auto& [edge, entry] : edges.items()) entry.erase("left_out");
    for (const auto& miss : misses) {
        auto& entry = le.at("cells").at(miss.at("cell").get<std::string>()).at("pins").at(miss.at("pin").get<std::string>()).at(
            miss.at("edge").get<std::string>());
        entry["left_out"] = miss.at("why");
    }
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
