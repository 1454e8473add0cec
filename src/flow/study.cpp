// Basis study
#include "flow/study.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

#include "bench/jobs.h"
#include "bench/sweep.h"
#include "fit/model.h"
#include "flow/characterise.h"
#include "flow/le.h"
#include "validate/picks.h"

namespace opcorner::flow {

using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const char* const kModelClasses[] = {"delay output rise", "delay output fall", "slew output rise", "slew output fall"};
const char* const kTableClasses[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string short_name(const std::string& cell) {
    auto at = cell.find("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

// Index of the study point that a measured value lies at; records hold 12 digits
int point_index(const std::vector<double>& points, double value) {
    for (std::size_t i = 0; i < points.size(); ++i)
        if (std::fabs(value - points[i]) <= 1e-9 * points[i]) return int(i);
    return -1;
}

std::string where(const Place& place) {
    std::ostringstream text;
    text << place.where << ", " << std::fixed << std::setprecision(1) << place.worst.slew_ps << " ps, "
         << std::setprecision(3) << place.worst.load_ff << " fF";
    return text.str();
}

// Share, error and place of a worst point
std::string describe(const Place& place) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << place.worst.ratio << "  " << std::setprecision(2) << std::showpos
         << place.worst.error_pct << "% (" << place.worst.error_ps << " ps)" << std::noshowpos << " at "
         << where(place);
    return text.str();
}

void write_json(const fs::path& path, const json& value) {
    fs::create_directories(path.parent_path());
    std::ofstream file(path);
    file << value.dump(2) << "\n";
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

// Prints the worst share of every class of one report
void print_classes(const ClassReport& report) {
    for (const char* name : kTableClasses)
        std::cout << "    " << std::left << std::setw(24) << name << std::right << describe(report.written.at(name))
                  << "\n";
    for (const char* name : kModelClasses)
        std::cout << "    " << std::left << std::setw(24) << (std::string("model ") + name) << std::right
                  << describe(report.model.at(name)) << "\n";
}

}  // namespace

void Place::keep(const stages::Worst& other, const std::string& label) {
    if (other.points == 0) throw std::logic_error("no point was compared at " + label);
    int points = worst.points + other.points;
    if (worst.points == 0 || other.ratio > worst.ratio) {
        worst = other;
        where = label;
    }
    worst.points = points;
}

json Place::to_json() const {
    auto out = worst.to_json();
    out["where"] = where;
    return out;
}

void ClassReport::merge(const ClassReport& other) {
    for (const auto& [name, place] : other.model) model[name].keep(place.worst, place.where);
    for (const auto& [name, place] : other.written) written[name].keep(place.worst, place.where);
}

namespace {

Place worst_of(const std::map<std::string, Place>& classes) {
    if (classes.empty()) throw std::logic_error("no class was compared");
    Place out;
    for (const auto& [name, place] : classes) out.keep(place.worst, place.where);
    return out;
}

}  // namespace

Place ClassReport::model_worst() const { return worst_of(model); }
Place ClassReport::written_worst() const { return worst_of(written); }

json ClassReport::to_json() const {
    json out{{"model", json::object()}, {"written", json::object()}};
    for (const auto& [name, place] : model) out["model"][name] = place.to_json();
    for (const auto& [name, place] : written) out["written"][name] = place.to_json();
    return out;
}

ClassReport compare_runs(const json& cell_model, const std::vector<bench::Record>& records, const std::string& set,
                         double s_ref_ps, const std::string& label) {
    ClassReport report;

    // Table model per side state and input edge
    for (const auto& arc : cell_model.at("arcs")) {
        auto pin = arc.at("pin").get<std::string>();
        auto side = arc.at("side").get<std::string>();
        auto input_edge = arc.at("input_edge").get<std::string>();
        auto output_edge = arc.at("output_edge").get<std::string>();
        double cin = cell_model.at("pins").at(pin).at("cin_ff").get<double>();
        for (const char* kind : {"delay", "slew"}) {
            auto fitted = fit::Model::from_json(arc.at(kind));
            stages::Worst worst;
            for (const auto& r : records)
                if (r.set == set && r.kind == kind && r.pin == pin && r.side == side && r.input_edge == input_edge)
                    worst.take(fitted.evaluate(r.load_ff / cin, r.slew_ps / s_ref_ps), r.value, r.slew_ps, r.load_ff);
            std::string name = std::string(kind) + " output " + output_edge;
            if (worst.points == 0)
                throw std::runtime_error(label + ": no " + set + " runs for " + pin + " [" + side + "] " + name);
            report.model[name].keep(worst, label + " " + pin + " [" + side + "] " + name);
        }
    }

    // Written tables, interpolated bilinearly, against the runs of each group's own side state
    for (const auto& pin : cell_model.at("inputs").get<std::vector<std::string>>()) {
        for (const auto& side : stages::group_sides(cell_model, pin)) {
            auto worst = stages::written_table_errors(stages::pin_tables(cell_model, pin, s_ref_ps, side),
                                                      stages::slowest_unseen(records, pin, set, side));
            auto group = side.empty() ? pin : pin + " [" + side + "]";
            if (worst.size() != 4) throw std::runtime_error(label + " " + group + ": the " + set + " runs lack a table kind");
            for (const auto& [name, figure] : worst) report.written[name].keep(figure, label + " " + group + " " + name);
        }
    }
    return report;
}

std::vector<bench::Record> read_study_runs(const fs::path& file, const json& cell_model) {
    auto records = bench::read_records(file);
    auto slews = bench::study_points(cell_model.at("slews_ps").get<std::vector<double>>());
    auto loads = bench::study_points(cell_model.at("loads_ff").get<std::vector<double>>());

    // Output edge of every arc of the model
    std::map<std::tuple<std::string, std::string, std::string>, std::string> arcs;
    for (const auto& arc : cell_model.at("arcs"))
        arcs[{arc.at("pin").get<std::string>(), arc.at("side").get<std::string>(),
              arc.at("input_edge").get<std::string>()}] = arc.at("output_edge").get<std::string>();

    // Check every run, then that none is missing
    std::set<std::tuple<std::string, std::string, std::string, std::string, int, int>> seen;
    for (std::size_t i = 0; i < records.size(); ++i) {
        const auto& r = records[i];
        auto line = file.string() + ":" + std::to_string(i + 2);
        if (r.set != "study") throw std::runtime_error(line + " belongs to set " + r.set + ", not study");
        if (r.kind != "delay" && r.kind != "slew")
            throw std::runtime_error(line + " holds a " + r.kind + ", not a delay or slew");
        auto arc = arcs.find({r.pin, r.side, r.input_edge});
        if (arc == arcs.end()) throw std::runtime_error(line + " names an arc that the model does not have");
        if (arc->second != r.output_edge) throw std::runtime_error(line + " has the other output edge than the model");
        int slew = point_index(slews, r.slew_ps), load = point_index(loads, r.load_ff);
        if (slew < 0 || load < 0) throw std::runtime_error(line + " lies off the study points");
        if (!seen.insert({r.kind, r.pin, r.side, r.input_edge, slew, load}).second)
            throw std::runtime_error(line + " repeats a study point");
    }
    std::size_t expected = 2 * arcs.size() * slews.size() * loads.size();
    if (seen.size() != expected)
        throw std::runtime_error(file.string() + " holds " + std::to_string(seen.size()) + " of the " +
                                 std::to_string(expected) + " study runs");
    return records;
}

bool BasisScore::accepted() const {
    if (!error.empty() || model.worst.points == 0 || written.worst.points == 0) return false;
    return model.worst.ratio <= 1 && written.worst.ratio <= 1;
}

std::size_t choose_basis(const std::vector<BasisScore>& scores) {
    std::size_t chosen = scores.size();
    for (std::size_t i = 0; i < scores.size(); ++i)
        if (scores[i].accepted() && (chosen == scores.size() || scores[i].terms < scores[chosen].terms)) chosen = i;
    if (chosen == scores.size())
        throw std::runtime_error("no candidate basis stays within 5% or 2 ps at every study point");
    return chosen;
}

bool study(const bench::Config& config, const kit::Kit& kit, const std::vector<std::string>& corners,
           const Paths& paths, int parallel) {
    // Characterise with the study jobs; the grid jobs come from the cache after a run
    auto costs = characterise(config, kit, corners, config.cells, paths.build, parallel, true);
    std::cout << "cost of every job\n";
    bench::print_costs(std::cout, costs);

    // The bend of the logical-effort model at the study efforts
    auto bends = bend_study(config, corners, paths.build, true);
    write_json(paths.build / "study" / "bend.json", bends);
    bool bends_chosen = !bends["kinds"]["delay"]["chosen"].is_null() && !bends["kinds"]["slew"]["chosen"].is_null();
    std::cout << "study: wrote " << (paths.build / "study" / "bend.json").string() << std::endl;

    // Models and runs of one corner in one basis
    auto cell_folder = [&](const std::string& corner, const std::string& cell) {
        return paths.build / "run" / corner / cell;
    };
    auto score_corner = [&](const json& model, const std::string& corner, const std::string& set) {
        ClassReport report;
        double s_ref = model.at("s_ref_ps").get<double>();
        for (const auto& cell : config.cells) {
            const auto& data = model.at("cells").at(cell);
            auto records = set == "study"
                               ? read_study_runs(cell_folder(corner, cell) / "study" / "measurements.csv", data)
                               : bench::read_records(cell_folder(corner, cell) / "capacitor" / "measurements.csv");
            report.merge(compare_runs(data, records, set, s_ref, corner + " " + short_name(cell)));
        }
        return report;
    };

    // Score every candidate basis at the study points of every corner
    std::cout << "study: " << config.cells.size() << " cells at";
    for (const auto& corner : corners) std::cout << " " << corner;
    std::cout << ", worst share of 5% or 2 ps at the study points\n";
    std::cout << "  basis     terms   model  written  accepted  worst model point; worst written point\n";
    json bases = json::array();
    std::vector<BasisScore> scores;
    std::vector<ClassReport> study_reports;
    for (const auto& basis : fit::candidate_bases()) {
        BasisScore score;
        score.name = basis.name;
        score.terms = basis.size();
        ClassReport merged;
        json per_corner = json::object();
        for (const auto& corner : corners) {
            try {
                auto report = score_corner(fit_json(config, corner, paths, basis, false), corner, "study");
                per_corner[corner] = report.to_json();
                merged.merge(report);
            } catch (const fit::FitError& error) {
                score.error = corner + ": " + error.what();
                break;
            }
        }
        json entry{{"basis", basis.name}, {"terms", basis.size()}};
        std::cout << "  " << std::left << std::setw(10) << basis.name << std::right << std::setw(5) << basis.size();
        if (!score.error.empty()) {
            entry["error"] = score.error;
            std::cout << "  cannot be fitted at " << score.error << "\n";
        } else {
            score.model = merged.model_worst();
            score.written = merged.written_worst();
            std::cout << std::fixed << std::setprecision(3) << std::setw(8) << score.model.worst.ratio << std::setw(9)
                      << score.written.worst.ratio << std::defaultfloat << std::setprecision(6) << "  " << std::left
                      << std::setw(8) << (score.accepted() ? "yes" : "no") << std::right << "  " << where(score.model)
                      << "; " << where(score.written) << "\n";
            entry["model"] = score.model.to_json();
            entry["written"] = score.written.to_json();
            entry["corners"] = per_corner;
        }
        entry["accepted"] = score.accepted();
        bases.push_back(entry);
        scores.push_back(score);
        study_reports.push_back(merged);
    }

    json out{{"corners", corners},
             {"cells", config.cells},
             {"bound", {{"pct", stages::kBoundPct}, {"ps", stages::kBoundPs}}},
             {"configured", config.basis},
             {"bases", bases},
             {"chosen", nullptr}};
    auto path = paths.build / "study" / "study.json";

    // Choose the accepted basis with the fewest terms
    std::size_t chosen = 0;
    try {
        chosen = choose_basis(scores);
    } catch (const std::runtime_error& error) {
        write_json(path, out);
        std::cout << "study: " << error.what() << ", so none is chosen; wrote " << path.string() << std::endl;
        return false;
    }
    const auto basis = fit::candidate_bases().at(chosen);
    std::cout << "study: chose " << basis.name << " (" << basis.size()
              << " terms), the accepted basis with the fewest terms; the configuration names " << config.basis << "\n";

    // Worst error of the chosen basis per class at the study and unseen points
    ClassReport unseen;
    json chosen_corners = json::object();
    for (const auto& corner : corners) {
        auto report = score_corner(fit_json(config, corner, paths, basis, false), corner, "unseen");
        chosen_corners[corner] = {{"study", bases[chosen]["corners"][corner]}, {"unseen", report.to_json()}};
        unseen.merge(report);
    }
    std::cout << "  " << basis.name << " at the study points: share, error and where, per class\n";
    print_classes(study_reports[chosen]);
    std::cout << "  " << basis.name << " at the unseen midpoints: share, error and where, per class\n";
    print_classes(unseen);

    out["chosen"] = basis.name;
    out["classes"] = {{"study", study_reports[chosen].to_json()}, {"unseen", unseen.to_json()}};
    out["chosen_corners"] = chosen_corners;
    write_json(path, out);
    std::cout << "study: wrote " << path.string() << std::endl;
    return bends_chosen;
}

}  // namespace opcorner::flow
