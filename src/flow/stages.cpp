// Fit, validate and Liberty stages
#include "flow/stages.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "bench/records.h"
#include "fit/model.h"
#include "flow/le.h"
#include "kit/logic.h"
#include "liberty/library.h"
#include "bench/bench.h"
#include "validate/checks.h"
#include "validate/picks.h"

namespace opcorner::flow {

using namespace opcorner::stages;
using nlohmann::json;
namespace fs = std::filesystem;

json read_json(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path.string() + " is missing");
    try {
        return json::parse(file);
    } catch (const json::exception& error) {
        throw std::runtime_error(path.string() + " is garbled: " + error.what());
    }
}

void require_stage(const fs::path& file, const std::string& command) {
    if (!fs::exists(file)) throw std::runtime_error(file.string() + " is missing; run `" + command + "` first");
}

namespace {

void write_json(const fs::path& path, const json& value) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << value.dump(2) << "\n";
}

fs::path model_path(const Paths& paths, const std::string& corner) { return paths.build / "model" / (corner + ".json"); }
fs::path misses_path(const Paths& paths, const std::string& corner) { return paths.build / "validate" / (corner + ".json"); }

// Arc of one side state and input edge
struct ArcKey {
    std::string pin, side, input_edge;
    bool operator<(const ArcKey& other) const {
        return std::tie(pin, side, input_edge) < std::tie(other.pin, other.side, other.input_edge);
    }
};

}  // namespace

json fit_json(const bench::Config& config, const std::string& corner, const Paths& paths, const fit::Basis& basis,
              bool print) {
    json model{{"corner", corner}, {"basis", basis.name}, {"cells", json::object()}};
    double s_ref = 0;

    for (const auto& cell : config.cells) {
        auto folder = paths.build / "run" / corner / cell / "capacitor";
        auto facts = read_json(folder / "cell.json");
        auto records = bench::read_records(folder / "measurements.csv");
        auto pin_records = bench::read_records(paths.build / "run" / corner / cell / "pins" / "measurements.csv");
        s_ref = facts.at("s_ref_ps").get<double>();

        // Written pin capacitance: reference driver, side state of the pin's slowest arc at s_ref and h = 4
        auto loads = facts.at("loads_ff").get<std::vector<double>>();
        auto effort = config.effort;
        auto at_four = std::find(effort.begin(), effort.end(), 4.0);
        if (at_four == effort.end()) throw std::runtime_error("the effort grid has no h = 4");
        double load_four = loads[at_four - effort.begin()];
        auto slowest = slowest_sides(records, s_ref, load_four);

        json pins = json::object();
        for (const auto& pin : facts.at("inputs").get<std::vector<std::string>>()) {
            if (!slowest.count(pin)) throw std::runtime_error(cell + ": no sweep point at s_ref and h = 4 for " + pin);
            const auto& side = slowest.at(pin);
            json entry{{"side", side}};
            for (const auto& r : pin_records)
                if (r.kind == "capacitance" && r.pin == pin && r.side == side)
                    entry[r.set + "_" + r.input_edge + "_ff"] = r.value;
            for (const auto& r : records)
                if (r.kind == "charge" && r.pin == pin && r.side == side) entry["charge_" + r.input_edge + "_ff"] = r.value;
            for (const char* key : {"reference_rise_ff", "reference_fall_ff", "second_rise_ff", "second_fall_ff",
                                    "charge_rise_ff", "charge_fall_ff"})
                if (!entry.contains(key)) throw std::runtime_error(cell + " " + pin + ": " + key + " was not measured");
            entry["cin_ff"] = 0.5 * (entry["reference_rise_ff"].get<double>() + entry["reference_fall_ff"].get<double>());
            pins[pin] = entry;
        }

        // Fit delay and slew per pin, side state and input edge on the grid points
        std::map<ArcKey, std::map<std::string, std::vector<fit::Sample>>> samples;
        std::map<ArcKey, std::string> output_edges;
        for (const auto& r : records) {
            if ((r.kind != "delay" && r.kind != "slew") || r.set != "grid") continue;
            ArcKey key{r.pin, r.side, r.input_edge};
            double cin = pins.at(r.pin).at("cin_ff").get<double>();
            samples[key][r.kind].push_back({r.load_ff / cin, r.slew_ps / s_ref, r.value});
            output_edges[key] = r.output_edge;
        }
        json arcs = json::array();
        for (const auto& [key, kinds] : samples) {
            json arc{{"pin", key.pin}, {"side", key.side}, {"input_edge", key.input_edge},
                     {"output_edge", output_edges[key]}};
            for (const auto& [kind, points] : kinds) arc[kind] = fit::fit_model(points, basis).to_json();
            arcs.push_back(arc);
        }

        model["cells"][cell] = {{"function", facts.at("function")},   {"output", facts.at("output")},
                                {"inputs", facts.at("inputs")},       {"truth_rows", facts.at("truth_rows")},
                                {"area_um2", facts.at("area_um2")},   {"cin_cell_ff", facts.at("cin_cell_ff")},
                                {"slews_ps", facts.at("slews_ps")},   {"loads_ff", facts.at("loads_ff")},
                                {"pins", pins},                       {"arcs", arcs}};
    }
    model["s_ref_ps"] = s_ref;

    // Logical-effort line at s_ref: the least-squares line through the delay model over the grid's h
    for (auto& [cell, data] : model["cells"].items())
        for (auto& arc : data["arcs"]) {
            auto delay = fit::Model::from_json(arc["delay"]);
            double cin = data["pins"][arc["pin"].get<std::string>()]["cin_ff"].get<double>();
            std::vector<double> h, value;
            for (double load : data["loads_ff"].get<std::vector<double>>()) {
                h.push_back(load / cin);
                value.push_back(delay.evaluate(h.back(), 1.0));
            }
            auto line = fit::fit_line(h, value);
            arc["line_ps"] = {{"intercept", line.intercept}, {"slope", line.slope}};
        }

    // Report the table model's line at s_ref
    if (print) {
        auto reference = read_json(paths.build / "run" / corner / config.reference_driver / "reference" / "result.json");
        std::cout << "fit " << corner << ": s_ref " << s_ref << " ps (residual "
                  << reference.at("residual_ps").get<double>() << " ps after "
                  << reference.at("sequence_ps").size() - 1 << " iterations from "
                  << reference.at("start_ps").get<double>() << " ps), table basis " << basis.name << "\n";
        for (auto& [cell, data] : model["cells"].items())
            for (auto& arc : data["arcs"])
                std::cout << "  " << cell << " " << arc["pin"].get<std::string>() << " ["
                          << arc["side"].get<std::string>() << "] output " << arc["output_edge"].get<std::string>()
                          << ": table line at s_ref " << std::setprecision(4)
                          << arc["line_ps"]["intercept"].get<double>() << " ps + "
                          << arc["line_ps"]["slope"].get<double>() << " ps per h" << std::setprecision(6) << "\n";
    }
    return model;
}

void fit_corner(const bench::Config& config, const kit::Kit&, const std::string& corner, const Paths& paths) {
    // Check that the corner was characterised before reading any run
    const std::string characterise = "opcorner characterise --corner " + corner;
    for (const auto& cell : config.cells) {
        auto folder = paths.build / "run" / corner / cell;
        for (const char* file : {"pins/cell.json", "pins/measurements.csv", "capacitor/cell.json", "capacitor/measurements.csv"})
            require_stage(folder / file, characterise);
        for (const auto& pin : bench::read_pin_facts(folder / "pins" / "cell.json").inputs)
            for (const char* file : {"cell.json", "measurements.csv"}) require_stage(folder / "fanout" / pin / file, characterise);
    }

    auto model = fit_json(config, corner, paths, fit::basis_by_name(config.basis), true);

    // Add the logical-effort model of the fanout runs
    model["le"] = le_json(config, corner, paths.build, model["cells"], true);
    double s_ref = model["s_ref_ps"].get<double>(), le_s_ref = model["le"]["s_ref_ps"].get<double>();
    if (std::fabs(le_s_ref - s_ref) > 1e-9 * s_ref)
        throw std::runtime_error(corner + ": the fanout runs used s_ref " + std::to_string(le_s_ref) +
                                 " ps, the capacitor runs " + std::to_string(s_ref) + " ps; rerun characterise");
    write_json(model_path(paths, corner), model);
}

json compare_json(const bench::Config& config, const std::string& corner, const Paths& paths, const json& model,
                  bool print) {
    std::ostringstream quiet;
    std::ostream& out = print ? std::cout : quiet;
    double s_ref = model.at("s_ref_ps").get<double>();
    json report{{"corner", corner}, {"cells", json::object()}};
    std::vector<json> misses;

    out << "validate " << corner << ": bound " << kBoundPct << "% or " << kBoundPs << " ps, pin capacitance "
              << kCapacitancePct << "% or " << kCapacitanceFf << " fF\n";
    for (const auto& cell : config.cells) {
        const auto& data = model.at("cells").at(cell);
        auto records = bench::read_records(paths.build / "run" / corner / cell / "capacitor" / "measurements.csv");
        json cell_report{{"arcs", json::array()}, {"tables", json::array()}, {"pins", json::object()}};
        std::vector<std::string> cell_misses;

        // Table model per side state against unseen and grid runs
        for (const auto& arc : data["arcs"]) {
            for (const char* kind : {"delay", "slew"}) {
                auto fitted = fit::Model::from_json(arc[kind]);
                double cin = data["pins"][arc["pin"].get<std::string>()]["cin_ff"].get<double>();
                Worst unseen, grid;
                for (const auto& r : records)
                    if (r.kind == kind && r.pin == arc["pin"] && r.side == arc["side"] && r.input_edge == arc["input_edge"])
                        (r.set == "unseen" ? unseen : grid)
                            .take(fitted.evaluate(r.load_ff / cin, r.slew_ps / s_ref), r.value, r.slew_ps, r.load_ff);
                if (unseen.points == 0 || grid.points == 0)
                    throw std::runtime_error(cell + ": no unseen or grid runs for an arc of " + arc["pin"].get<std::string>());
                std::string label = arc["pin"].get<std::string>() + " [" + arc["side"].get<std::string>() + "] " +
                                    kind + " output " + arc["output_edge"].get<std::string>();
                cell_report["arcs"].push_back({{"arc", label}, {"unseen", unseen.to_json()}, {"grid", grid.to_json()}});
                out << "  " << cell << " " << label << ": unseen worst " << std::setprecision(3)
                          << unseen.error_pct << "% (" << unseen.error_ps << " ps), grid worst " << grid.error_pct
                          << "% (" << grid.error_ps << " ps)" << std::setprecision(6) << "\n";
                if (unseen.misses()) cell_misses.push_back("model " + label + " misses by " + std::to_string(unseen.error_pct) + "%");
            }
        }

        // Written tables, interpolated bilinearly, against the unseen runs of each group's own side
        // state, or the slowest at each midpoint for a pin of one state
        for (const auto& pin : data["inputs"].get<std::vector<std::string>>()) {
            for (const auto& side : group_sides(data, pin)) {
                auto worst = written_table_errors(pin_tables(data, pin, s_ref, side),
                                                  slowest_unseen(records, pin, "unseen", side));
                auto group = side.empty() ? pin : pin + " [" + side + "]";
                for (const auto& [name, figure] : worst) {
                    cell_report["tables"].push_back(
                        {{"pin", pin}, {"side", side}, {"table", name}, {"unseen", figure.to_json()}});
                    out << "  " << cell << " " << group << " written " << name << ": unseen worst "
                        << std::setprecision(3) << figure.error_pct << "% (" << figure.error_ps << " ps)"
                        << std::setprecision(6) << "\n";
                    if (figure.misses())
                        cell_misses.push_back("written " + group + " " + name + " misses by " +
                                              std::to_string(figure.error_pct) + "%");
                }
                if (worst.size() != 4) throw std::runtime_error(cell + " " + group + ": unseen runs lack a table kind");
            }
        }

        // Pin capacitance against the second driver, its spread over the side states and over
        // the copy counts; the copy spread is reported and never a miss
        auto pin_records = bench::read_records(paths.build / "run" / corner / cell / "pins" / "measurements.csv");
        const int fewer = config.capacitance_spread_copies.at(0), more = config.capacitance_spread_copies.at(1);
        for (auto& [pin, entry] : data["pins"].items()) {
            json pin_report;
            for (const char* edge : {"rise", "fall"}) {
                const auto side = entry["side"].get<std::string>();
                auto copies = copy_spread(pin_records, pin, side, edge, fewer, more);
                out << "  " << cell << " " << pin << " " << edge << " capacitance per copy [" << side << "] at "
                    << fewer << ", " << config.capacitance_copies << " and " << more << " copies: "
                    << std::setprecision(4) << copies.fewer_ff << ", " << copies.configured_ff << ", "
                    << copies.more_ff << " fF, copy spread " << std::setprecision(3) << copies.spread_pct << "%"
                    << std::setprecision(6) << "\n";
                auto spread = capacitance_spread(pin_records, pin, "reference", edge);
                out << "  " << cell << " " << pin << " " << edge << " capacitance over " << spread.sides
                    << " side states: " << std::setprecision(4) << spread.least << " fF [" << spread.least_side
                    << "] to " << spread.greatest << " fF [" << spread.greatest_side << "], "
                    << 100 * (spread.greatest - spread.least) / spread.least << "%" << std::setprecision(6) << "\n";
                double first = entry[std::string("reference_") + edge + "_ff"].get<double>();
                double second = entry[std::string("second_") + edge + "_ff"].get<double>();
                double charge = entry[std::string("charge_") + edge + "_ff"].get<double>();
                bool miss = capacitance_misses(first, second);
                double ratio = first / charge;
                bool inside = within_charge_factor(first, charge);
                pin_report[edge] = {{"reference_ff", first},       {"second_ff", second},
                                    {"difference_ff", second - first}, {"charge_ff", charge},
                                    {"charge_ratio", ratio},          {"within_charge_factor", inside},
                                    {"side", entry["side"]},          {"spread_sides", spread.sides},
                                    {"spread_least_ff", spread.least}, {"spread_greatest_ff", spread.greatest}};
                pin_report[edge]["copy_spread"] = {
                    {"copies", {fewer, config.capacitance_copies, more}},
                    {"per_copy_ff", {copies.fewer_ff, copies.configured_ff, copies.more_ff}},
                    {"spread_pct", copies.spread_pct}};
                out << "  " << cell << " " << pin << " " << edge << " capacitance " << std::setprecision(4) << first
                    << " fF, second driver " << second << " fF (" << 100 * (second - first) / first
                    << "%), full-swing charge " << charge << " fF, ratio " << ratio << " against signoff's factor "
                    << kChargeFactor << " (" << 1 / kChargeFactor << " to " << kChargeFactor << ")"
                    << (inside ? "" : ", outside") << std::setprecision(6) << "\n";
                if (miss) cell_misses.push_back("pin " + pin + " " + edge + " capacitance differs by " +
                                                std::to_string(second - first) + " fF with the second driver");
            }
            cell_report["pins"][pin] = pin_report;
        }

        if (!cell_misses.empty()) {
            json miss{{"key", "opcorner:liberty:" + cell + "/" + corner + "/present"}, {"cell", cell}, {"why", cell_misses}};
            misses.push_back(miss);
        }
        cell_report["misses"] = cell_misses;
        report["cells"][cell] = cell_report;
    }

    report["misses"] = misses;
    return report;
}

int validate_corner(const bench::Config& config, const std::string& corner, const Paths& paths, bool pending) {
    require_stage(model_path(paths, corner), "opcorner fit --corner " + corner);
    auto model = read_json(model_path(paths, corner));
    auto report = compare_json(config, corner, paths, model, true);
    std::vector<json> misses = report["misses"];

    // Compare the logical-effort model
    if (!model.contains("le")) throw std::runtime_error(model_path(paths, corner).string() + " has no le section; rerun fit");
    auto effort = le_compare(config, corner, paths.build, model["le"], true);
    report["le"] = effort;

    // Hold the misses to the pending list
    std::set<std::string> missed;
    auto note = [&](const json& miss) {
        missed.insert(miss["key"].get<std::string>());
        std::cout << "  miss " << miss["key"].get<std::string>() << ":";
        for (const auto& why : miss["why"]) std::cout << " " << why.get<std::string>() << ";";
        std::cout << "\n";
    };
    for (const auto& miss : misses) note(miss);
    for (const auto& miss : effort["misses"]) note(miss);
    std::vector<std::string> found;
    if (pending) {
        auto listed = read_pending(paths.project / "signoff" / "pending");
        std::vector<std::string> judged = judged_model_keys(listed, config.cells, corner);
        for (const auto& cell : config.cells) judged.push_back("opcorner:liberty:" + cell + "/" + corner + "/present");
        found = pending_problems(missed, listed, judged);
    } else {
        std::cout << "  misses not compared with signoff/pending\n";
    }
    for (const auto& problem : found) std::cout << "  FAIL: " << problem << "\n";
    int problems = int(found.size());
    report["problems"] = problems;
    report["pending_compared"] = pending;
    write_json(misses_path(paths, corner), report);

    // Leave the missing models out of the logical-effort model, and the cells left out of the
    // Liberty file out of it as well
    mark_left_out(model["le"], effort["misses"]);
    std::map<std::string, std::vector<std::string>> left_out_cells;
    for (const auto& miss : misses)
        left_out_cells[miss["cell"].get<std::string>()] = miss["why"].get<std::vector<std::string>>();
    leave_out_cells(model["le"], left_out_cells);
    write_json(model_path(paths, corner), model);
    std::cout << "validate " << corner << ": " << misses.size() << " cells miss, " << effort["misses"].size()
              << " logical-effort models miss, " << problems << " problems" << std::endl;
    return problems;
}

std::vector<liberty::TimingArc> pin_timing_arcs(const json& cell, const kit::TruthTable& table, const std::string& pin,
                                               double s_ref_ps) {
    const double ps = 1e-3, ff = 1e-3;  // to ns and pF
    auto scale = [&](liberty::Table t) {
        for (auto& v : t.index_1) v *= ps;
        for (auto& v : t.index_2) v *= ff;
        for (auto& row : t.values)
            for (auto& v : row) v *= ps;
        return t;
    };

    // Write one plain group for a pin of one side state, else one conditional group per state
    std::vector<liberty::TimingArc> arcs;
    auto sides = kit::side_states(table, pin);
    const bool conditional = sides.size() > 1;
    for (const auto& side : sides) {
        auto tables = pin_tables(cell, pin, s_ref_ps, conditional ? kit::side_state_label(side) : "");
        liberty::TimingArc arc;
        arc.related_pin = pin;
        arc.timing_sense = kit::sense_name(kit::timing_sense(table, pin));
        if (conditional) {
            arc.when = kit::when_condition(side, table.inputs);
            arc.sdf_cond = kit::sdf_condition(side, table.inputs);
        }
        arc.cell_rise = scale(tables.cell_rise);
        arc.cell_fall = scale(tables.cell_fall);
        arc.rise_transition = scale(tables.rise_transition);
        arc.fall_transition = scale(tables.fall_transition);
        arcs.push_back(arc);
    }
    return arcs;
}

void liberty_corner(const bench::Config& config, const kit::Kit& kit, const std::string& corner, const Paths& paths,
                    const std::string& run_label) {
    require_stage(model_path(paths, corner), "opcorner fit --corner " + corner);
    require_stage(misses_path(paths, corner), "opcorner validate --corner " + corner);
    auto model = read_json(model_path(paths, corner));
    auto report = read_json(misses_path(paths, corner));
    std::set<std::string> left_out;
    for (const auto& miss : report.at("misses")) left_out.insert(miss.at("cell").get<std::string>());
    double s_ref = model.at("s_ref_ps").get<double>();

    const auto& spec = config.corner(corner);
    liberty::Library library;
    library.name = "opcorner_" + config.library + "__" + corner;
    library.generator = "Generated by opcorner from its own ngspice runs (" + run_label + "); s_ref " +
                        std::to_string(s_ref) + " ps. Do not edit.";
    library.corner = {corner, spec.process, spec.vdd, spec.temperature, false, {}};
    library.thresholds = kit.thresholds;
    library.units = kit.units;

    // Write the input edge of every run at each grid transition
    const double ps = 1e-3, ff = 1e-3;  // to ns and pF
    auto levels = bench::kit_levels(kit.thresholds, spec.vdd);
    for (double factor : config.slew_factors) {
        auto edge = measure::scaled_edge(config.driver.shape, factor * s_ref * ps, measure::Edge::rise, levels);
        library.driver.transitions.push_back(factor * s_ref * ps);
        library.driver.times.emplace_back();
        if (library.driver.shares.empty())
            for (const auto& point : edge) library.driver.shares.push_back(point.second);
        for (const auto& point : edge) library.driver.times.back().push_back(point.first);
    }

    for (const auto& cell : config.cells) {
        if (left_out.count(cell)) {
            std::cout << "liberty " << corner << ": " << cell << " left out, it misses" << std::endl;
            continue;
        }
        const auto& data = model.at("cells").at(cell);
        liberty::Cell out;
        out.name = cell;
        out.area = data.at("area_um2").get<double>();
        out.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
                       {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
        auto slews = data["slews_ps"].get<std::vector<double>>();
        auto loads = data["loads_ff"].get<std::vector<double>>();
        for (const auto& pin : data["inputs"].get<std::vector<std::string>>()) {
            const auto& entry = data["pins"][pin];
            out.inputs.push_back({pin, entry["reference_rise_ff"].get<double>() * ff,
                                  entry["reference_fall_ff"].get<double>() * ff, slews.back() * ps});
        }
        liberty::OutputPin output;
        output.name = data["output"].get<std::string>();
        output.function = data["function"].get<std::string>();
        output.max_capacitance = loads.back() * ff;
        kit::TruthTable table;
        table.inputs = data["inputs"].get<std::vector<std::string>>();
        table.rows = data["truth_rows"].get<std::vector<int>>();
        for (const auto& pin : table.inputs) {
            auto arcs = pin_timing_arcs(data, table, pin, s_ref);
            output.arcs.insert(output.arcs.end(), arcs.begin(), arcs.end());
        }
        out.outputs.push_back(output);
        library.cells.push_back(out);
    }
    if (library.cells.empty()) throw std::runtime_error("every cell of " + corner + " misses; no library is written");
    auto path = paths.build / "lib" / (library.name + ".lib");
    fs::create_directories(path.parent_path());
    liberty::write_liberty_file(library, path);
    std::cout << "liberty " << corner << ": wrote " << library.cells.size() << " cells to " << path.string() << std::endl;
}

}  // namespace opcorner::flow
