// Logical-effort model tests
#include "bench/bench.h"
#include "bench/config.h"
#include "bench/records.h"
#include "fit/le.h"
#include "flow/le.h"
#include "validate/picks.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <tuple>

using namespace opcorner;
using nlohmann::json;

namespace {

const std::string kCorner = "tt_025C_1v80";
const std::string kInverter = "sky130_fd_sc_hd__inv_2";
const std::string kNand = "sky130_fd_sc_hd__nand3_1";
const std::string kNor = "sky130_fd_sc_hd__nor2_2";
const std::string kXnor = "sky130_fd_sc_hd__xnor2_1";
constexpr double kSref = 60;
constexpr double kTau = 15;

void step(const std::string& text) { std::cout << "[le] " << text << std::endl; }

// Figure of one model as a function of h and the input slew in ps
using Figure = std::function<double(double, double)>;

// One model of a pin, named by its output edge and on a non_unate pin by its sense as well
struct SyntheticModel {
    std::string pin, group, side, input_edge;
    Figure delay, slew;
};

const bench::Config& project_config() {
    static const auto config = bench::read_config(fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml");
    return config;
}

// The synthetic runs carry a sqrt h bend, so the bends are fixed here rather than taken from
// whatever the study last wrote into the configuration
bench::Config config_of(const std::vector<std::string>& cells) {
    auto config = project_config();
    config.cells = cells;
    config.reference_driver = kInverter;
    config.fanout.bend_delay = "sqrt h";
    config.fanout.bend_slew = "sqrt h";
    return config;
}

std::vector<double> fanout_slews() {
    std::vector<double> slews;
    for (double factor : project_config().fanout.slew_factors) slews.push_back(factor * kSref);
    return slews;
}

std::vector<double> fit_efforts() { return bench::effort_values(project_config().fanout.fit_efforts); }
std::vector<double> unseen_efforts() { return bench::effort_values(project_config().fanout.unseen_efforts); }
std::vector<double> line_efforts() { return project_config().fanout.line_efforts(); }

std::vector<std::string> effort_texts(const std::vector<bench::FanoutEffort>& efforts) {
    std::vector<std::string> texts;
    for (const auto& effort : efforts) texts.push_back(effort.text());
    return texts;
}

// Slew term of the synthetic data, in the span of the configured basis and zero at s_ref
double slew_term(double h, double slew_ps) {
    double x = slew_ps / kSref;
    return 6 * (x - 1) + 3 * std::log(x) * h + 2 * (std::sqrt(x) - 1) * std::sqrt(h);
}

Figure line(double intercept, double slope) {
    return [=](double h, double slew_ps) { return intercept + slope * h + slew_term(h, slew_ps); };
}

Figure bent(double a, double b, double c) {
    return [=](double h, double slew_ps) { return a + b * h + c * std::sqrt(h) + slew_term(h, slew_ps); };
}

Figure output_slew(double intercept, double slope) {
    return [=](double h, double slew_ps) { return intercept + slope * h + 8 * (slew_ps / kSref - 1); };
}

// Pins facts and one fanout folder per pin, as the pins and fanout jobs write them
void write_cell(const fs::path& build, const std::string& cell, const std::vector<SyntheticModel>& models, bool check,
                bool ring) {
    const auto& fanout = project_config().fanout;
    auto folder = build / "run" / kCorner / cell / "fanout";
    std::map<std::string, std::vector<bench::Record>> records;
    std::map<std::string, json> groups, reported;
    std::map<std::string, std::string> senses;
    std::map<std::string, std::vector<std::string>> sides;

    // Run every model at every fanout slew; a pin reports the first state of each sense
    for (const auto& model : models) {
        auto slash = model.group.find('/');
        auto output_edge = model.group.substr(0, slash);
        auto condition = slash == std::string::npos ? std::string() : model.group.substr(slash + 1);
        auto sense = stages::arc_sense(model.input_edge, output_edge);
        groups[model.pin][model.group] = {{"side", model.side}, {"condition", condition}, {"input_edge", model.input_edge}};
        auto& pin_sides = sides[model.pin];
        if (std::find(pin_sides.begin(), pin_sides.end(), model.side) == pin_sides.end()) pin_sides.push_back(model.side);
        if (!reported[model.pin].contains(sense))
            reported[model.pin][sense] = {{"side", model.side}, {"condition", condition}, {"tie", false}};
        if (senses.count(model.pin) && senses[model.pin] != sense) senses[model.pin] = "non_unate";
        else if (!senses.count(model.pin)) senses[model.pin] = sense;
        auto add = [&](const std::string& set, double slew, double h) {
            for (const auto* kind : {"delay", "slew"}) {
                const auto& figure = std::string(kind) == "delay" ? model.delay : model.slew;
                records[model.pin].push_back(
                    {kind, set, model.pin, "Y", model.side, model.input_edge, output_edge, slew, h, figure(h, slew)});
            }
        };
        for (double slew : fanout_slews()) {
            for (double h : fit_efforts()) add("fanout", slew, h);
            for (double h : unseen_efforts()) add("unseen", slew, h);
            if (check) add("check", slew, fanout.check_effort.h());
        }
        if (ring && model.pin == fanout.ring_pin) add("ring", 21.5, 1);
    }

    // Write each pin's folder and the cell's pins facts
    bench::PinFacts pins;
    pins.cell = cell;
    pins.output = "Y";
    pins.function = "synthetic";
    pins.netlist = "synthetic.spice";
    pins.cin_cell_ff = 2.5;
    for (const auto& [pin, part] : records) {
        pins.inputs.push_back(pin);
        bench::write_records(folder / pin / "measurements.csv", part);
        json efforts{{"fanout", effort_texts(fanout.fit_efforts)}, {"unseen", effort_texts(fanout.unseen_efforts)}};
        if (check) efforts["check"] = {fanout.check_effort.text()};
        bool ring_pin = ring && pin == fanout.ring_pin;
        if (senses[pin] != "non_unate") reported[pin] = {{"", reported[pin].begin().value()}};
        json facts{{"cell", cell},
                   {"pin", pin},
                   {"s_ref_ps", kSref},
                   {"slews_ps", fanout_slews()},
                   {"timing_sense", senses[pin]},
                   {"efforts", efforts},
                   {"copy_load_ff", fanout.copy_load * pins.cin_cell_ff},
                   {"sides", sides[pin]},
                   {"models", groups[pin]},
                   {"reported", reported[pin]},
                   {"ring", ring_pin ? json{{"pin", pin}, {"slew_ps", 21.5}} : json()}};
        std::ofstream(folder / pin / "cell.json") << facts.dump(2) << "\n";
    }
    pins.table = {pins.inputs, std::vector<int>(std::size_t(1) << pins.inputs.size(), 0)};
    bench::write_pin_facts(build / "run" / kCorner / cell / "pins" / "cell.json", pins);
}

// Study runs of every model at the study efforts, as the fanout job writes them with study set
void write_study(const fs::path& build, const std::string& cell, const std::vector<SyntheticModel>& models) {
    const auto& fanout = project_config().fanout;
    std::map<std::string, std::vector<bench::Record>> records;
    for (const auto& model : models) {
        auto output_edge = model.group.substr(0, model.group.find('/'));
        for (double slew : fanout_slews())
            for (double h : bench::effort_values(fanout.study_efforts)) {
                records[model.pin].push_back({"delay", "study", model.pin, "Y", model.side, model.input_edge,
                                              output_edge, slew, h, model.delay(h, slew)});
                records[model.pin].push_back({"slew", "study", model.pin, "Y", model.side, model.input_edge,
                                              output_edge, slew, h, model.slew(h, slew)});
            }
    }
    for (const auto& [pin, part] : records) {
        auto folder = build / "run" / kCorner / cell / "fanout_study" / pin;
        bench::write_records(folder / "measurements.csv", part);
        json efforts{{"study", effort_texts(fanout.study_efforts)}};
        json facts{{"cell", cell}, {"pin", pin}, {"s_ref_ps", kSref}, {"slews_ps", fanout_slews()}, {"efforts", efforts}};
        std::ofstream(folder / "cell.json") << facts.dump(2) << "\n";
    }
}

// Inverter of tau 15 ps and p_inv 5/3
void write_inverter(const fs::path& build) {
    write_cell(build, kInverter,
               {{"A", "rise", "none", "fall", line(30, 20), output_slew(25, 18)},
                {"A", "fall", "none", "rise", line(20, 10), output_slew(18, 9)}},
               true, true);
}

// Three-input NAND of g 2 and p 3 on its rise edge
void write_nand(const fs::path& build) {
    std::vector<SyntheticModel> models;
    for (const char* pin : {"A", "B", "C"}) {
        std::string side = std::string("others high ") + pin;
        models.push_back({pin, "rise", side, "fall", line(45, 30), output_slew(40, 25)});
        models.push_back({pin, "fall", side, "rise", line(40, 24), output_slew(30, 20)});
    }
    write_cell(build, kNand, models, true, true);
}

// Conditions of xnor2_1 A's side states, B high and B low
const std::string high_condition = "B", low_condition = "!B";

// XNOR of two non_unate pins, positive when the other input is high
void write_xnor(const fs::path& build) {
    std::vector<SyntheticModel> models;
    for (const auto& [pin, other, offset] : {std::tuple{"A", "B", 0.0}, std::tuple{"B", "A", 2.0}}) {
        std::string high = std::string(other) + "=1", low = std::string(other) + "=0";
        std::string high_condition = other, low_condition = "!" + std::string(other);
        models.push_back({pin, "rise/" + high_condition, high, "rise", line(25 + offset, 14), output_slew(30, 16)});
        models.push_back({pin, "fall/" + high_condition, high, "fall", line(22 + offset, 11), output_slew(24, 12)});
        models.push_back({pin, "rise/" + low_condition, low, "fall", line(38 + offset, 21), output_slew(36, 22)});
        models.push_back({pin, "fall/" + low_condition, low, "rise", line(33 + offset, 17), output_slew(28, 15)});
    }
    write_cell(build, kXnor, models, false, false);
}

// Pin capacitances of the table model, one value per pin
json table_cells(const fs::path& build, const std::vector<std::string>& cells) {
    json out = json::object();
    double ff = 2.0;
    for (const auto& cell : cells)
        for (const auto& pin : bench::read_pin_facts(build / "run" / kCorner / cell / "pins" / "cell.json").inputs) {
            out[cell]["pins"][pin] = {{"reference_rise_ff", ff}, {"reference_fall_ff", ff - 0.1}};
            ff += 0.25;
        }
    return out;
}

json fit_le(const bench::Config& config, const fs::path& build, bool print = false) {
    return flow::le_json(config, kCorner, build, table_cells(build, config.cells), print);
}

json& entry(json& le, const std::string& cell, const std::string& pin, const std::string& group) {
    return le.at("cells").at(cell).at("pins").at(pin).at("models").at(group);
}

json report_entry(const json& report, const std::string& cell, const std::string& pin, const std::string& group) {
    for (const auto& item : report.at("entries"))
        if (item.at("cell") == cell && item.at("pin") == pin && item.at("group") == group) return item;
    throw std::runtime_error("no report entry for " + cell + " " + pin + " " + group);
}

bool lists(const json& report, const std::string& key, const std::string& reason) {
    for (const auto& miss : report.at("misses"))
        if (miss.at("key") == key)
            for (const auto& why : miss.at("why"))
                if (why.get<std::string>().find(reason) != std::string::npos) return true;
    return false;
}

std::set<std::string> missed_keys(const json& report) {
    std::set<std::string> keys;
    for (const auto& miss : report.at("misses")) {
        keys.insert(miss.at("key").get<std::string>());
        std::cout << "[le]   " << miss.at("key").get<std::string>() << ": " << miss.at("why").dump() << std::endl;
    }
    return keys;
}

// True when every miss comes from the unseen or ring runs or from g and p
bool misses_from_runs_and_line(const json& report) {
    for (const auto& miss : report.at("misses"))
        for (const auto& why : miss.at("why")) {
            auto text = why.get<std::string>();
            bool known = false;
            for (const char* start : {"unseen ", "ring ", "g differs", "p differs"})
                known = known || text.rfind(start, 0) == 0;
            if (!known) return false;
        }
    return true;
}

// Apply a change to each record of a measurement file
void edit_records(const fs::path& file, const std::function<void(bench::Record&)>& change) {
    auto records = bench::read_records(file);
    for (auto& r : records) change(r);
    bench::write_records(file, records);
}

void expect_refused(const std::string& what, const std::function<void()>& action) {
    try {
        action();
        ADD_FAILURE() << "no error for " << what;
    } catch (const std::runtime_error& error) {
        std::cout << "[le]   " << what << ": " << error.what() << std::endl;
    }
}

}  // namespace

TEST(LeChecks, UnseenBoundAroundTheCrossover) {
    // 5% of 41 ps is 2.05 ps, and below 40 ps the 2 ps floor holds
    auto misses = [](double model, double reference) {
        stages::Worst worst;
        worst.take(model, reference, 30, 3);
        std::cout << "[le]   " << model << " ps against " << reference << " ps: ratio " << worst.ratio << std::endl;
        return worst.misses();
    };
    step("41 ps: 5% part");
    EXPECT_TRUE(misses(43.06, 41));
    EXPECT_FALSE(misses(43.04, 41));
    EXPECT_TRUE(misses(38.94, 41));
    EXPECT_FALSE(misses(38.96, 41));
    step("39 ps: 2 ps floor");
    EXPECT_TRUE(misses(41.01, 39));
    EXPECT_FALSE(misses(40.99, 39));
    EXPECT_TRUE(misses(36.99, 39));
    EXPECT_FALSE(misses(37.01, 39));
}

TEST(LeChecks, LineDifferenceJustPastEachLimit) {
    // With tau 10 ps the line carries g 1.5 and p 2
    const fit::Line reference{20, 15};
    auto effort = [](double g, double p) {
        fit::Effort out;
        out.g = g;
        out.p = p;
        return out;
    };
    auto differs = [&](double g, double p) {
        auto difference = fit::line_difference(effort(g, p), 10, reference);
        std::cout << "[le]   g " << g << ", p " << p << ": differences " << difference.g << ", " << difference.p
                  << std::endl;
        return difference.misses();
    };
    step("g 0.05 either side");
    EXPECT_TRUE(differs(1.5501, 2));
    EXPECT_FALSE(differs(1.5499, 2));
    EXPECT_TRUE(differs(1.4499, 2));
    EXPECT_FALSE(differs(1.4501, 2));
    step("p 0.05 either side");
    EXPECT_TRUE(differs(1.5, 2.0501));
    EXPECT_FALSE(differs(1.5, 2.0499));
    EXPECT_TRUE(differs(1.5, 1.9499));
    EXPECT_FALSE(differs(1.5, 1.9501));

    step("non-positive tau or non-finite values throw");
    EXPECT_THROW(fit::line_difference(effort(1.5, 2), 0, reference), fit::FitError);
    EXPECT_THROW(fit::line_difference(effort(1.5, 2), -10, reference), fit::FitError);
    EXPECT_THROW(fit::line_difference(effort(1.5, 2), 10, {std::nan(""), 15}), fit::FitError);
}

TEST(LeChecks, LineLimitThroughCompare) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    const auto le = fit_le(config, scratch.path);
    const auto key = flow::model_key(kNand, kCorner, "B", "rise");
    auto base = report_entry(flow::le_compare(config, kCorner, scratch.path, le, false), kNand, "B", "rise");

    // Move g or p to the given distance from the line through the runs
    auto listed = [&](const std::string& coefficient, double distance) {
        auto edited = le;
        auto& delay = entry(edited, kNand, "B", "rise").at("delay");
        double line = delay.at(coefficient).get<double>() - base.at("line_" + coefficient + "_difference").get<double>();
        delay[coefficient] = line + distance;
        auto report = flow::le_compare(config, kCorner, scratch.path, edited, false);
        bool found = lists(report, key, coefficient + " differs");
        std::cout << "[le]   " << coefficient << " " << distance << " off the line: " << (found ? "misses" : "passes")
                  << std::endl;
        EXPECT_EQ(report.at("misses").size(), found ? 1u : 0u);
        return found;
    };
    for (const std::string coefficient : {"g", "p"}) {
        step(coefficient + " edited in the le section either side of 0.05");
        EXPECT_TRUE(listed(coefficient, 0.0501));
        EXPECT_FALSE(listed(coefficient, 0.0499));
        EXPECT_TRUE(listed(coefficient, -0.0501));
        EXPECT_FALSE(listed(coefficient, -0.0499));
    }
}

TEST(LeChecks, WorstOfTheCornerInBothOrders) {
    stages::Worst small, large;
    small.take(41, 40, 30, 3);
    large.take(47, 40, 60, 6);
    for (bool large_first : {true, false}) {
        step(large_first ? "larger error first" : "larger error last");
        flow::CornerWorst worst;
        fit::Largest largest;
        if (large_first) {
            worst.take(large, "large");
            worst.take(small, "small");
            largest.take(-0.04, "large");
            largest.take(0.03, "small");
        } else {
            worst.take(small, "small");
            worst.take(large, "large");
            largest.take(0.03, "small");
            largest.take(-0.04, "large");
        }
        std::cout << "[le]   kept " << worst.where << " ratio " << worst.figure.ratio << ", " << largest.where << " "
                  << largest.value << std::endl;
        EXPECT_EQ(worst.where, "large");
        EXPECT_DOUBLE_EQ(worst.figure.error_ps, 7);
        EXPECT_EQ(largest.where, "large");
        EXPECT_DOUBLE_EQ(largest.value, -0.04);
    }
    step("a figure with no points is skipped");
    flow::CornerWorst worst;
    worst.take(stages::Worst{}, "empty");
    EXPECT_EQ(worst.figure.points, 0);
    EXPECT_THROW(fit::Largest{}.take(std::nan(""), "nan"), fit::FitError);
}

TEST(LeChecks, EffortTexts) {
    step("efforts as fractions up to eighths");
    EXPECT_EQ(flow::effort_text(0.375), "3/8");
    EXPECT_EQ(flow::effort_text(16), "16");
    EXPECT_EQ(flow::effort_text(1.0 / 3), "1/3");
    EXPECT_EQ(flow::effort_text(32.0 / 3), "32/3");
    EXPECT_EQ(flow::effort_text(0.1), "0.1");
}

TEST(LeFit, MadeUpModelRecoveredForEveryBend) {
    const auto& fanout = project_config().fanout;
    auto basis = fit::basis_by_name(project_config().basis);
    fit::Model made_up;
    made_up.basis = {"slew term", {}, basis.slew, basis.load};
    made_up.coefficients = {1.5, 0.4, -0.3, 0.2, -2.0, 0.5, 0.3, -0.1, 0.8, 0.2, -0.2, 0.1};
    ASSERT_EQ(made_up.coefficients.size(), made_up.basis.size());
    const double a = 30, b = 12;
    const std::vector<std::pair<fit::Bend, double>> bends{
        {fit::Bend::none, 0}, {fit::Bend::sqrt, 8}, {fit::Bend::log, 5}, {fit::Bend::hlog, 1.5}};

    // Points away from the fit at unseen and study efforts and off-grid slews
    std::vector<double> efforts = unseen_efforts();
    for (double h : bench::effort_values(fanout.study_efforts)) efforts.push_back(h);
    std::vector<double> shares{0.3, 1, 1.5, 3};
    for (double factor : fanout.slew_factors) shares.push_back(factor);

    for (const auto& [bend, c] : bends) {
        step(std::string("bend ") + fit::bend_name(bend) + ", c = " + std::to_string(c));
        auto value = [&, bend = bend, c = c](double h, double x) {
            return a + b * h + c * fit::bend_value(bend, h) + made_up.evaluate(h, x);
        };
        std::vector<fit::Sample> samples;
        for (double h : fit_efforts())
            for (double x : fanout.slew_factors) samples.push_back({h, x, value(h, x)});
        auto fitted = fit::fit_effort(samples, bend, basis.slew, basis.load);
        std::cout << "[le]   a " << fitted.a << ", b " << fitted.b << ", c " << fitted.c << std::endl;
        EXPECT_NEAR(fitted.a, a, 1e-9 * a);
        EXPECT_NEAR(fitted.b, b, 1e-9 * b);
        EXPECT_NEAR(fitted.c, c, 1e-9 * std::max(c, b));

        auto line = fit::model_line(fitted, line_efforts());
        auto effort = fit::Effort::from_json(fit::in_units_of_tau(fitted, line, kTau).to_json());
        double worst = 0;
        for (double h : efforts)
            for (double x : shares) {
                double expected = value(h, x);
                worst = std::max(worst, std::fabs(fitted.evaluate(h, x) - expected) / std::fabs(expected));
                worst = std::max(worst, std::fabs(effort.evaluate(kTau, h, x) - expected) / std::fabs(expected));
            }
        std::cout << "[le]   worst relative error at unseen points " << worst << std::endl;
        EXPECT_LT(worst, 1e-9);
    }
}

TEST(LeFit, BentModelMeetsTheMidpointTheLineMisses) {
    // d = 20 + 10 h + 25 sqrt h is concave in h
    auto concave = bent(20, 10, 25);
    auto basis = fit::basis_by_name(project_config().basis);
    std::vector<fit::Sample> samples;
    for (double h : fit_efforts())
        for (double slew : fanout_slews()) samples.push_back({h, slew / kSref, concave(h, slew)});
    const double midpoint = 3;
    auto ratio = [&](fit::Bend bend) {
        auto fitted = fit::fit_effort(samples, bend, basis.slew, basis.load);
        double model = fitted.evaluate(midpoint, 1), reference = concave(midpoint, kSref);
        std::cout << "[le]   " << fit::bend_name(bend) << ": " << model << " ps against " << reference << " ps at h = 3"
                  << std::endl;
        return fit::bound_ratio(model, reference, stages::kBoundPct, stages::kBoundPs);
    };
    step("sqrt h meets h = 3, the straight line misses it");
    EXPECT_LT(ratio(fit::Bend::sqrt), 1e-9);
    EXPECT_GT(ratio(fit::Bend::none), 1);

    step("through the model file: sqrt h passes, none misses on the unseen runs");
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_cell(scratch.path, kNor,
               {{"A", "rise", "B=0", "fall", concave, output_slew(30, 20)},
                {"A", "fall", "B=0", "rise", line(20, 12), output_slew(20, 10)}},
               false, false);
    auto config = config_of({kInverter, kNor});
    const auto key = flow::model_key(kNor, kCorner, "A", "rise");
    auto report = flow::le_compare(config, kCorner, scratch.path, fit_le(config, scratch.path), false);
    EXPECT_TRUE(missed_keys(report).empty());
    config.fanout.bend_delay = "none";
    report = flow::le_compare(config, kCorner, scratch.path, fit_le(config, scratch.path), false);
    missed_keys(report);
    EXPECT_TRUE(lists(report, key, "unseen delay misses"));
    EXPECT_FALSE(lists(report, flow::model_key(kNor, kCorner, "A", "fall"), "unseen"));
}

TEST(LeFit, StraightRunLineIsItsSlopeAndIntercept) {
    auto basis = fit::basis_by_name(project_config().basis);
    auto straight = line(40, 24);
    std::vector<fit::Sample> samples;
    for (double h : fit_efforts())
        for (double slew : fanout_slews()) samples.push_back({h, slew / kSref, straight(h, slew)});
    for (fit::Bend bend : fit::all_bends()) {
        if (bend == fit::Bend::cubic) continue;
        step(std::string("model line with bend ") + fit::bend_name(bend));
        auto fitted = fit::fit_effort(samples, bend, basis.slew, basis.load);
        auto model = fit::model_line(fitted, line_efforts());
        std::cout << "[le]   " << model.intercept << " + " << model.slope << " h" << std::endl;
        EXPECT_NEAR(model.intercept, 40, 1e-9 * 40);
        EXPECT_NEAR(model.slope, 24, 1e-9 * 24);
    }

    // A cubic in ln h holds a line in h at its knots only, so its model line over the validation
    // efforts between them lies near the line (39.94 + 24.075 h)
    step("model line of the monotone cubic on a straight run");
    auto cubic = fit::fit_effort(samples, fit::Bend::cubic, basis.slew, basis.load);
    for (double h : fit_efforts()) EXPECT_NEAR(cubic.core(h), straight(h, kSref), 1e-9 * straight(h, kSref));
    auto cubic_line = fit::model_line(cubic, line_efforts());
    std::cout << "[le]   " << cubic_line.intercept << " + " << cubic_line.slope << " h" << std::endl;
    EXPECT_NEAR(cubic_line.intercept, 40, 0.005 * 40);
    EXPECT_NEAR(cubic_line.slope, 24, 0.005 * 24);

    step("model line of a bent run is the line through the model's own values");
    auto concave = bent(20, 10, 25);
    samples.clear();
    for (double h : fit_efforts())
        for (double slew : fanout_slews()) samples.push_back({h, slew / kSref, concave(h, slew)});
    auto fitted = fit::fit_effort(samples, fit::Bend::sqrt, basis.slew, basis.load);
    std::vector<double> values;
    for (double h : line_efforts()) values.push_back(concave(h, kSref));
    auto expected = fit::fit_line(line_efforts(), values), model = fit::model_line(fitted, line_efforts());
    EXPECT_NEAR(model.intercept, expected.intercept, 1e-9 * expected.intercept);
    EXPECT_NEAR(model.slope, expected.slope, 1e-9 * expected.slope);

    step("le_json writes g and p of the NAND fall edge in units of tau");
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto le = fit_le(config_of({kInverter, kNand}), scratch.path);
    auto& nand = entry(le, kNand, "B", "fall");
    EXPECT_NEAR(nand["delay"]["g"].get<double>(), 24 / kTau, 1e-9);
    EXPECT_NEAR(nand["delay"]["p"].get<double>(), 40 / kTau, 1e-9);
    EXPECT_NEAR(nand["delay_line_ps"]["slope"].get<double>(), 24, 1e-9);
    EXPECT_NEAR(nand["delay_line_ps"]["intercept"].get<double>(), 40, 1e-9);
    EXPECT_NEAR(nand["slew_line_ps"]["slope"].get<double>(), 20, 1e-9);
}

TEST(LeFit, InverterAndNandRecovered) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    step("fit the synthetic inverter and NAND");
    auto cells = table_cells(scratch.path, config.cells);
    auto le = flow::le_json(config, kCorner, scratch.path, cells, true);

    step("tau 15 ps, p_inv 5/3");
    EXPECT_NEAR(le.at("tau_ps").get<double>(), kTau, 1e-9);
    EXPECT_NEAR(le.at("p_inv").get<double>(), 5.0 / 3, 1e-9);
    EXPECT_NEAR(entry(le, kInverter, "A", "rise")["delay"]["g"].get<double>(), 20 / kTau, 1e-9);
    EXPECT_NEAR(entry(le, kInverter, "A", "fall")["delay"]["g"].get<double>(), 10 / kTau, 1e-9);
    EXPECT_EQ(le.at("line_efforts").get<std::vector<double>>(), line_efforts());

    step("sense and capacitances of every pin");
    for (const auto& [cell, pins] : le.at("cells").items())
        for (const auto& [pin, item] : pins.at("pins").items()) {
            EXPECT_EQ(item.at("timing_sense"), "negative_unate") << cell << " " << pin;
            EXPECT_EQ(item.at("rise_capacitance_ff"), cells[cell]["pins"][pin]["reference_rise_ff"]);
            EXPECT_EQ(item.at("fall_capacitance_ff"), cells[cell]["pins"][pin]["reference_fall_ff"]);
            EXPECT_EQ(item.at("models").size(), 2u);
        }

    step("NAND g 2 and p 3 on its rise edge, g 1.6 on its fall edge");
    for (const char* pin : {"A", "B", "C"}) {
        EXPECT_NEAR(entry(le, kNand, pin, "rise")["delay"]["g"].get<double>(), 2, 1e-9) << pin;
        EXPECT_NEAR(entry(le, kNand, pin, "rise")["delay"]["p"].get<double>(), 3, 1e-9) << pin;
        EXPECT_NEAR(entry(le, kNand, pin, "fall")["delay"]["g"].get<double>(), 1.6, 1e-9) << pin;
        EXPECT_EQ(entry(le, kNand, pin, "rise")["side"], std::string("others high ") + pin);
        EXPECT_EQ(entry(le, kNand, pin, "rise")["input_edge"], "fall");
        EXPECT_EQ(entry(le, kNand, pin, "rise")["delay"]["bend"], "sqrt h");
    }

    step("slew term vanishes at s_ref and reproduces the data elsewhere");
    auto delay = fit::Effort::from_json(entry(le, kNand, "B", "rise")["delay"]);
    for (double h : line_efforts()) {
        EXPECT_NEAR(delay.term.evaluate(h, 1), 0, 1e-12) << h;
        EXPECT_NEAR(delay.evaluate(kTau, h, 1), 45 + 30 * h, 1e-9) << h;
        for (double slew : fanout_slews())
            EXPECT_NEAR(delay.evaluate(kTau, h, slew / kSref), line(45, 30)(h, slew), 1e-9) << h << " " << slew;
    }
    auto slew = fit::Effort::from_json(entry(le, kInverter, "A", "fall")["slew"]);
    EXPECT_NEAR(slew.evaluate(kTau, 6, 2), 18 + 9 * 6 + 8, 1e-9);

    step("validate passes every pin and edge");
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    EXPECT_TRUE(missed_keys(report).empty());
    EXPECT_EQ(report.at("entries").size(), 8u);
    EXPECT_NEAR(report_entry(report, kNand, "C", "fall")["line_p_difference"].get<double>(), 0, 1e-9);
    EXPECT_TRUE(report_entry(report, kNand, "A", "rise")["figures"].contains("ring"));
    EXPECT_FALSE(report_entry(report, kNand, "B", "rise")["figures"].contains("ring"));
}

TEST(LeFit, FitWeightsRunsByMeasuredValue) {
    step("core weighted by 1/max(|v|, 40 ps)");
    // h = 2 holds 10 ps and 70 ps, so the core there is their mean weighted by 1/40^2 and 1/70^2
    auto fitted = fit::fit_effort({{1, 1, 30}, {2, 1, 10}, {2, 1, 70}}, fit::Bend::none, {}, {});
    double low = 1 / (40.0 * 40), high = 1 / (70.0 * 70);
    EXPECT_NEAR(fitted.core(1), 30, 1e-9);
    EXPECT_NEAR(fitted.core(2), (10 * low + 70 * high) / (low + high), 1e-9);

    step("slew term weighted by the measured values, not by what the core leaves");
    // The core leaves 20 ps and 220 ps at x = 2, measured as 50 ps and 250 ps
    std::vector<fit::Sample> samples{{1, 1, 30}, {2, 1, 40}, {1, 2, 50}, {1, 2, 250}};
    fitted = fit::fit_effort(samples, fit::Bend::none, {fit::Term::linear}, {fit::Term::one});
    EXPECT_NEAR(fitted.a, 20, 1e-9);
    EXPECT_NEAR(fitted.b, 10, 1e-9);
    ASSERT_EQ(fitted.term.coefficients.size(), 1u);
    low = 1 / (50.0 * 50);
    high = 1 / (250.0 * 250);
    EXPECT_NEAR(fitted.term.coefficients[0], (20 * low + 220 * high) / (low + high), 1e-9);

    step("no run away from s_ref, a slew term of one, and too few efforts at s_ref throw");
    std::vector<fit::Sample> reference_only{{1, 1, 14}, {2, 1, 18}};
    EXPECT_THROW(fit::fit_effort(reference_only, fit::Bend::none, {fit::Term::linear}, {fit::Term::one}), fit::FitError);
    EXPECT_NO_THROW(fit::fit_effort(reference_only, fit::Bend::none, {}, {}));
    EXPECT_THROW(fit::fit_effort(reference_only, fit::Bend::sqrt, {}, {}), fit::FitError);
    EXPECT_THROW(fit::fit_effort(samples, fit::Bend::none, {fit::Term::one}, {fit::Term::one}), fit::FitError);
    EXPECT_THROW(fit::fit_effort({{1, 1, 14}, {1, 2, 19}}, fit::Bend::none, {fit::Term::linear}, {fit::Term::one}),
                 fit::FitError);

    step("weights of the wrong length throw");
    EXPECT_THROW(fit::fit_model(samples, fit::basis_by_name("le"), std::vector<double>{1.0}), fit::FitError);

    step("bends need a positive effort and a known name");
    EXPECT_THROW(fit::bend_value(fit::Bend::log, 0), fit::FitError);
    EXPECT_THROW(fit::bend_from_name("cube h"), fit::FitError);
    for (fit::Bend bend : fit::all_bends()) EXPECT_EQ(fit::bend_from_name(fit::bend_name(bend)), bend);

    step("tau must be positive");
    EXPECT_THROW(fit::reference_inverter({30, -20}, {20, 10}), fit::FitError);
    EXPECT_THROW(fit::in_units_of_tau(fitted, {20, 10}, 0), fit::FitError);
    auto inverter = fit::reference_inverter({30, 20}, {20, 10});
    EXPECT_DOUBLE_EQ(inverter.tau, 15);
    EXPECT_DOUBLE_EQ(inverter.p_inv, 25.0 / 15);
}

TEST(LeFit, AllEffortsLineOnConvexPoints) {
    // d = 10 + 3 h + 0.4 h^2 lies outside the sqrt h bend, so model and run lines part
    auto convex = [](double h, double slew_ps) { return 10 + 3 * h + 0.4 * h * h + slew_term(h, slew_ps); };
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_cell(scratch.path, kNor,
               {{"A", "rise", "B=0", "fall", convex, output_slew(30, 20)},
                {"A", "fall", "B=0", "rise", line(20, 12), output_slew(20, 10)}},
               false, false);
    auto config = config_of({kInverter, kNor});
    auto le = fit_le(config, scratch.path);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    double tau = le.at("tau_ps").get<double>();

    step("the line through the runs is fit_line over the fit and validation efforts");
    std::vector<double> values;
    for (double h : line_efforts()) values.push_back(convex(h, kSref));
    auto all = fit::fit_line(line_efforts(), values);
    auto effort = fit::Effort::from_json(entry(le, kNor, "A", "rise")["delay"]);
    auto item = report_entry(report, kNor, "A", "rise");
    std::cout << "[le]   differences g " << item["line_g_difference"] << ", p " << item["line_p_difference"] << std::endl;
    EXPECT_NEAR(item["line_g_difference"].get<double>(), effort.g - all.slope / tau, 1e-12);
    EXPECT_NEAR(item["line_p_difference"].get<double>(), effort.p - all.intercept / tau, 1e-12);

    step("a line through the fit efforts alone would differ from it");
    values.clear();
    for (double h : fit_efforts()) values.push_back(convex(h, kSref));
    // With nine fit efforts among seventeen the two lines lie about 0.005 apart in g here, where
    // seven among thirteen lay 0.01 apart
    auto fitted = fit::fit_line(fit_efforts(), values);
    std::cout << "[le]   fit efforts " << fitted.intercept << " + " << fitted.slope << " h, all " << all.intercept
              << " + " << all.slope << " h; g apart by " << std::fabs(fitted.slope - all.slope) / tau << ", p by "
              << std::fabs(fitted.intercept - all.intercept) / tau << std::endl;
    EXPECT_GT(std::fabs(fitted.slope - all.slope) / tau, 0.004);
    EXPECT_GT(std::fabs(fitted.intercept - all.intercept) / tau, 0.005);
}

TEST(LeCubic, MeetsEveryKnot) {
    step("knots at the fit efforts, every value different and one fall among them");
    std::vector<fit::Knot> knots;
    const std::vector<double> values{12, 15, 21, 19, 33, 58, 97};
    for (std::size_t i = 0; i < values.size(); ++i) knots.push_back({fit_efforts()[i], values[i]});
    for (const auto& knot : knots) {
        double value = fit::monotone_cubic(knots, knot.h);
        std::cout << "[le]   h = " << knot.h << ": " << value << " against " << knot.value << std::endl;
        EXPECT_NEAR(value, knot.value, 1e-12 * knot.value);
    }

    step("between knots each piece stays between its own two values");
    for (std::size_t i = 0; i + 1 < knots.size(); ++i) {
        double low = std::min(knots[i].value, knots[i + 1].value), high = std::max(knots[i].value, knots[i + 1].value);
        for (int j = 1; j < 100; ++j) {
            double h = knots[i].h * std::pow(knots[i + 1].h / knots[i].h, j / 100.0);
            double value = fit::monotone_cubic(knots, h);
            EXPECT_GE(value, low - 1e-12 * high) << h;
            EXPECT_LE(value, high + 1e-12 * high) << h;
        }
    }
}

TEST(LeCubic, SteepStepStaysMonotone) {
    // A plain cubic spline through the step from 13 to 60 between h = 2 and 4 overshoots its flat
    // neighbours
    auto monotone = [](const std::vector<fit::Knot>& knots) {
        for (std::size_t i = 0; i + 1 < knots.size(); ++i) {
            double previous = knots[i].value;
            for (int j = 1; j <= 1000; ++j) {
                double h = knots[i].h * std::pow(knots[i + 1].h / knots[i].h, j / 1000.0);
                double value = fit::monotone_cubic(knots, h);
                ASSERT_GE(value, previous - 1e-12 * value) << "h = " << h;
                ASSERT_GE(value, knots[i].value - 1e-12 * value) << "h = " << h;
                ASSERT_LE(value, knots[i + 1].value + 1e-12 * value) << "h = " << h;
                previous = value;
            }
        }
    };
    std::vector<fit::Knot> knots;
    const std::vector<double> values{10, 11, 12, 13, 60, 61, 62};
    for (std::size_t i = 0; i < values.size(); ++i) knots.push_back({fit_efforts()[i], values[i]});
    step("1000 points per interval rise and stay between the neighbouring knots");
    monotone(knots);
    std::cout << "[le]   h = 3: " << fit::monotone_cubic(knots, 3) << ", h = 6: " << fit::monotone_cubic(knots, 6)
              << std::endl;

    step("the same on uneven knots whose steep interval needs alpha^2 + beta^2 held to 9");
    // Between h = 1.05 and 4 the pair is about (2.80, 2.87) before the limit
    monotone({{1, 10}, {1.05, 12}, {4, 13}, {4.2, 20}, {16, 21}});
}

TEST(LeCubic, FirstAndLastIntervalByHand) {
    // Knots 10, 14, 16, 17 at h = 1, 2, 4 and 8 lie L = ln 2 apart in ln h, with secants 4/L, 2/L
    // and 1/L. Inside, the harmonic means give the tangents 8/(3L) at h = 2 and 4/(3L) at h = 4.
    // At the ends the three-point formula (3 d_0 - d_1) / 2 gives 5/L at h = 1 and 1/(2L) at
    // h = 8. No pair reaches alpha^2 + beta^2 = 9. On an interval of width L at
    // s = (ln h - ln h_k) / L,
    // y = (2s^3 - 3s^2 + 1) y_k + (s^3 - 2s^2 + s) L m_k + (3s^2 - 2s^3) y_k+1 + (s^3 - s^2) L m_k+1
    const std::vector<fit::Knot> knots{{1, 10}, {2, 14}, {4, 16}, {8, 17}};
    step("first interval at s = 1/4, h = 2^(1/4)");
    // 0.84375 x 10 + 0.140625 x 5 + 0.15625 x 14 - 0.046875 x 8/3 = 11.203125
    EXPECT_NEAR(fit::monotone_cubic(knots, std::pow(2.0, 0.25)), 11.203125, 1e-12);
    step("first interval at s = 1/2, h = sqrt 2");
    // (10 + 14) / 2 + (5 - 8/3) / 8 = 12 + 7/24
    EXPECT_NEAR(fit::monotone_cubic(knots, std::sqrt(2.0)), 12 + 7.0 / 24, 1e-12);
    step("last interval at s = 1/2, h = 4 sqrt 2");
    // (16 + 17) / 2 + (4/3 - 1/2) / 8 = 16.5 + 5/48
    EXPECT_NEAR(fit::monotone_cubic(knots, 4 * std::sqrt(2.0)), 16.5 + 5.0 / 48, 1e-12);

    step("an end tangent against its own secant is zero");
    // Secants 1/L, 10/L and 1/L: the three-point ends (3 - 10) / 2 = -3.5/L turn against the end
    // secants, so both are zero, and inside the harmonic means are 2 / (1 + 1/10) = 20/(11L)
    const std::vector<fit::Knot> steep{{1, 0}, {2, 1}, {4, 11}, {8, 12}};
    // Middle interval at s = 1/2 with equal tangents: (1 + 11) / 2 = 6
    EXPECT_NEAR(fit::monotone_cubic(steep, 2 * std::sqrt(2.0)), 6, 1e-12);
    // Middle interval at s = 1/4: 0.84375 x 1 + 0.15625 x 11 + (0.140625 - 0.046875) x 20/11
    EXPECT_NEAR(fit::monotone_cubic(steep, 2 * std::pow(2.0, 0.25)), 0.84375 + 0.15625 * 11 + 0.09375 * 20 / 11, 1e-12);
    // First interval at s = 1/2: (0 + 1) / 2 + (0 - 20/11) / 8
    EXPECT_NEAR(fit::monotone_cubic(steep, std::sqrt(2.0)), 0.5 - 20.0 / 88, 1e-12);
}

TEST(LeCubic, KinkBetweenKnotsMetWhereHLnHMisses) {
    // A made-up output slew that steepens at h = 5, between the knots at 4 and 8, as the copies'
    // shelf does. Bent to follow the kink, h ln h leaves the last interval
    auto kinked = [](double h) { return 30 + 25 * h + 35 * std::max(0.0, h - 5); };
    std::vector<fit::Sample> samples;
    for (double h : fit_efforts()) samples.push_back({h, 1, kinked(h)});
    const double midpoint = 12;
    auto error = [&](fit::Bend bend) {
        auto fitted = fit::fit_effort(samples, bend, {}, {});
        double model = fitted.core(midpoint), reference = kinked(midpoint);
        std::cout << "[le]   " << fit::bend_name(bend) << ": " << model << " ps against " << reference
                  << " ps at h = 12, " << 100 * (model / reference - 1) << "%" << std::endl;
        return std::fabs(model / reference - 1);
    };
    step("the cubic meets h = 12 within 5%, h ln h misses it by more");
    EXPECT_LT(error(fit::Bend::cubic), 0.05);
    EXPECT_GT(error(fit::Bend::hlog), 0.05);
}

TEST(LeCubic, EffortOutsideTheKnotsFails) {
    const std::vector<fit::Knot> knots{{0.25, 20}, {1, 30}, {4, 60}, {16, 180}};
    step("the ends and just inside 1e-9 of them");
    EXPECT_NEAR(fit::monotone_cubic(knots, 0.25), 20, 1e-12);
    EXPECT_NEAR(fit::monotone_cubic(knots, 16), 180, 1e-12);
    EXPECT_NEAR(fit::monotone_cubic(knots, 0.25 * (1 - 0.5e-9)), 20, 1e-6);
    EXPECT_NEAR(fit::monotone_cubic(knots, 16 * (1 + 0.5e-9)), 180, 1e-6);
    step("just past 1e-9 of either end, and no effort at all");
    for (double h : {0.25 * (1 - 2e-9), 16 * (1 + 2e-9), 0.125, 32.0, 0.0, -1.0, std::nan("")}) {
        EXPECT_THROW(fit::monotone_cubic(knots, h), fit::FitError) << h;
        try {
            fit::monotone_cubic(knots, h);
        } catch (const fit::FitError& error) {
            std::cout << "[le]   " << error.what() << std::endl;
        }
    }
    step("a model with the cubic refuses the same efforts");
    fit::Effort effort;
    effort.bend = fit::Bend::cubic;
    effort.knots = knots;
    effort.term.basis = fit::Basis{"slew term", {}, {}, {}};
    EXPECT_NEAR(effort.evaluate(kTau, 4, 1), 60 * kTau, 1e-9);
    EXPECT_THROW(effort.evaluate(kTau, 32, 1), fit::FitError);
}

TEST(LeCubic, GarbledKnotsFail) {
    auto refused = [](const std::string& what, const std::vector<fit::Knot>& knots) {
        EXPECT_THROW(fit::check_knots(knots), fit::FitError) << what;
        try {
            fit::monotone_cubic(knots, 1);
            ADD_FAILURE() << "no error for " << what;
        } catch (const fit::FitError& error) {
            std::cout << "[le]   " << what << ": " << error.what() << std::endl;
        }
    };
    const double infinity = std::numeric_limits<double>::infinity();
    step("three knots pass");
    EXPECT_NO_THROW(fit::check_knots({{0.5, 20}, {1, 30}, {2, 45}}));
    EXPECT_NO_THROW(fit::check_knots({{1, 30}, {1 + 2e-9, 30}, {2, 45}}));
    step("each garbled list fails");
    refused("no knots", {});
    refused("two knots", {{0.5, 20}, {2, 45}});
    refused("out of order", {{1, 30}, {0.5, 20}, {2, 45}});
    refused("repeated", {{0.5, 20}, {1, 30}, {1, 30}, {2, 45}});
    refused("repeated within 1e-9", {{0.5, 20}, {1, 30}, {1 + 0.5e-9, 31}, {2, 45}});
    refused("non-finite value", {{0.5, 20}, {1, std::nan("")}, {2, 45}});
    refused("infinite value", {{0.5, 20}, {1, infinity}, {2, 45}});
    refused("non-finite effort", {{0.5, 20}, {1, 30}, {std::nan(""), 45}});
    refused("infinite effort", {{0.5, 20}, {1, 30}, {infinity, 45}});
    refused("zero effort", {{0, 20}, {1, 30}, {2, 45}});

    step("the fit refuses two runs at s_ref on one effort and a run without one");
    std::vector<fit::Sample> samples;
    for (double h : {0.5, 1.0, 2.0})
        for (double x : {1.0, 2.0}) samples.push_back({h, x, 20 + 10 * h + 5 * x});
    EXPECT_NO_THROW(fit::fit_effort(samples, fit::Bend::cubic, {fit::Term::linear}, {fit::Term::one}));
    auto doubled = samples;
    doubled.push_back({1, 1, 31});
    EXPECT_THROW(fit::fit_effort(doubled, fit::Bend::cubic, {fit::Term::linear}, {fit::Term::one}), fit::FitError);
    auto lonely = samples;
    lonely.push_back({4, 2, 70});
    EXPECT_THROW(fit::fit_effort(lonely, fit::Bend::cubic, {fit::Term::linear}, {fit::Term::one}), fit::FitError);
    EXPECT_THROW(fit::fit_effort(lonely, fit::Bend::cubic, {}, {}), fit::FitError);
    EXPECT_THROW(fit::fit_effort({{0.5, 1, 25}, {1, 1, 30}}, fit::Bend::cubic, {}, {}), fit::FitError);
    EXPECT_THROW(fit::bend_value(fit::Bend::cubic, 1), fit::FitError);
}

TEST(LeCubic, KnotsThroughTheModelFile) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_xnor(scratch.path);
    auto config = config_of({kInverter, kXnor});
    config.fanout.bend_slew = "monotone cubic in ln h";
    const auto le = fit_le(config, scratch.path);

    step("the slew model carries a knot at every fit effort, in units of tau, and a, b and c of zero");
    const auto& slew = entry(const_cast<json&>(le), kInverter, "A", "fall")["slew"];
    std::cout << "[le]   " << slew.at("knots").dump() << std::endl;
    EXPECT_EQ(slew.at("bend"), "monotone cubic in ln h");
    ASSERT_EQ(slew.at("knots").size(), fit_efforts().size());
    for (std::size_t i = 0; i < fit_efforts().size(); ++i) {
        double h = fit_efforts()[i];
        EXPECT_DOUBLE_EQ(slew.at("knots")[i].at("effort").get<double>(), h);
        EXPECT_NEAR(slew.at("knots")[i].at("value").get<double>(), (18 + 9 * h) / kTau, 1e-12);
    }
    for (const char* coefficient : {"a", "b", "c"}) EXPECT_EQ(slew.at(coefficient).get<double>(), 0) << coefficient;
    EXPECT_FALSE(entry(const_cast<json&>(le), kInverter, "A", "fall")["delay"].contains("knots"));

    step("it reads back and gives the runs at the knots and off s_ref");
    auto model = flow::read_le_model(le);
    const auto& effort = model.cells.at(kInverter).at("A").models.at("fall").slew;
    for (double h : fit_efforts())
        for (double slew_ps : fanout_slews())
            EXPECT_NEAR(effort.evaluate(kTau, h, slew_ps / kSref), output_slew(18, 9)(h, slew_ps), 1e-9);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, false);
    EXPECT_TRUE(missed_keys(report).empty());

    auto refused = [&](const std::string& what, const std::function<void(json&)>& spoil) {
        auto garbled = le;
        spoil(garbled["cells"][kXnor]["pins"]["B"]["models"]["rise/A"]["slew"]);
        expect_refused(what, [&] { flow::read_le_model(garbled); });
    };
    step("garbled knots are refused");
    refused("two knots", [](json& slew) { slew["knots"] = json::array({slew["knots"][0], slew["knots"][1]}); });
    refused("knots out of order", [](json& slew) { std::swap(slew["knots"][2], slew["knots"][3]); });
    refused("a repeated knot", [](json& slew) { slew["knots"][3] = slew["knots"][2]; });
    refused("a non-finite value", [](json& slew) { slew["knots"][4]["value"] = std::nan(""); });
    refused("a value of null", [](json& slew) { slew["knots"][4]["value"] = nullptr; });
    refused("a non-finite effort", [](json& slew) { slew["knots"][4]["effort"] = std::nan(""); });
    refused("a knot without an effort", [](json& slew) { slew["knots"][4].erase("effort"); });
    refused("a knot as a number", [](json& slew) { slew["knots"][4] = 3.0; });
    refused("no knots", [](json& slew) { slew.erase("knots"); });
    refused("knots as an object", [](json& slew) { slew["knots"] = json::object(); });
    refused("a knot at h = 3, which the sweep does not run", [](json& slew) { slew["knots"][4]["effort"] = 3.0; });
    refused("a knot just past 1e-9 of h = 4", [](json& slew) { slew["knots"][4]["effort"] = 4 * (1 + 2e-9); });
    refused("a nonzero a", [](json& slew) { slew["a"] = 0.5; });
    refused("a nonzero c", [](json& slew) { slew["c"] = -0.1; });
    refused("knots on a bend", [](json& slew) { slew["bend"] = "sqrt h"; });
    step("a knot within 1e-9 of h = 4 is that effort");
    auto close = le;
    close["cells"][kXnor]["pins"]["B"]["models"]["rise/A"]["slew"]["knots"][4]["effort"] = 4 * (1 + 0.5e-9);
    EXPECT_NO_THROW(flow::read_le_model(close));
}

TEST(LeStudy, PickIsTheSimplestBendWithinTheBound) {
    using fit::Bend;
    auto score = [](Bend bend, double ratio, int points = 36) { return fit::BendScore{bend, ratio, points, "somewhere"}; };
    auto pick = [](const std::vector<fit::BendScore>& scores) -> std::string {
        Bend chosen = Bend::none;
        if (!fit::choose_bend(scores, chosen)) return "nothing";
        return fit::bend_name(chosen);
    };
    auto both_orders = [&](std::vector<fit::BendScore> scores) {
        auto forward = pick(scores);
        std::reverse(scores.begin(), scores.end());
        auto backward = pick(scores);
        std::cout << "[le]   picked " << forward << ", reversed " << backward << std::endl;
        EXPECT_EQ(forward, backward);
        return forward;
    };
    step("sqrt h 0.9 and ln h 0.5: the simpler sqrt h");
    EXPECT_EQ(both_orders({score(Bend::sqrt, 0.9), score(Bend::log, 0.5)}), "sqrt h");
    step("none 1.2 and sqrt h 0.8: sqrt h");
    EXPECT_EQ(both_orders({score(Bend::none, 1.2), score(Bend::sqrt, 0.8)}), "sqrt h");
    step("a share of exactly 1 is within");
    EXPECT_EQ(both_orders({score(Bend::none, 1.0), score(Bend::hlog, 0.2)}), "none");
    step("every shape over the bound picks nothing");
    EXPECT_EQ(both_orders({score(Bend::none, 3.1), score(Bend::sqrt, 1.01), score(Bend::log, 1.4),
                           score(Bend::hlog, 2.2)}),
              "nothing");

    step("a score of no point or a non-finite share throws");
    Bend chosen = Bend::none;
    EXPECT_THROW(fit::choose_bend({score(Bend::none, 0.5), score(Bend::sqrt, 0.5, 0)}, chosen), fit::FitError);
    EXPECT_THROW(fit::choose_bend({score(Bend::sqrt, std::nan(""))}, chosen), fit::FitError);
    EXPECT_THROW(fit::choose_bend({score(Bend::log, std::numeric_limits<double>::infinity())}, chosen), fit::FitError);
}

TEST(LeStudy, ConcaveDelayPicksSqrtAndStraightSlewNone) {
    Scratch scratch("le");
    const std::vector<SyntheticModel> inverter{{"A", "rise", "none", "fall", line(30, 20), output_slew(25, 18)},
                                               {"A", "fall", "none", "rise", line(20, 10), output_slew(18, 9)}};
    const std::vector<SyntheticModel> nor{{"A", "rise", "B=0", "fall", bent(20, 10, 25), output_slew(30, 20)},
                                          {"A", "fall", "B=0", "rise", line(20, 12), output_slew(20, 10)}};
    write_cell(scratch.path, kInverter, inverter, true, true);
    write_cell(scratch.path, kNor, nor, false, false);
    write_study(scratch.path, kInverter, inverter);
    write_study(scratch.path, kNor, nor);
    auto config = config_of({kInverter, kNor});

    step("study the bend on a concave NOR delay and straight slews");
    auto report = flow::bend_study(config, {kCorner}, scratch.path, true);
    EXPECT_EQ(report["kinds"]["delay"]["chosen"], "sqrt h");
    EXPECT_EQ(report["kinds"]["slew"]["chosen"], "none");
    for (const auto& shape : report["kinds"]["delay"]["shapes"]) {
        int over = shape["shape"] == "none" ? 1 : 0;
        EXPECT_EQ(shape["models_over"], over) << shape.dump();
    }

    step("a study run on another side state is refused");
    auto csv = scratch.path / "run" / kCorner / kNor / "fanout_study" / "A" / "measurements.csv";
    edit_records(csv, [](bench::Record& r) {
        if (r.output_edge == "rise") r.side = "B=1";
    });
    expect_refused("study on [B=1]", [&] { flow::bend_study(config, {kCorner}, scratch.path, false); });
}

TEST(LeFiles, GarbledModelSectionFails) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_xnor(scratch.path);
    const auto le = fit_le(config_of({kInverter, kXnor}), scratch.path);
    step("the written section reads back");
    auto model = flow::read_le_model(le);
    EXPECT_EQ(model.cells.at(kXnor).at("A").models.size(), 4u);
    EXPECT_EQ(model.cells.at(kInverter).at("A").models.size(), 2u);

    auto refused = [&](const std::string& what, const std::function<void(json&)>& spoil) {
        auto garbled = le;
        spoil(garbled);
        expect_refused(what, [&] { flow::read_le_model(garbled); });
    };
    auto inverter = [](json& section) -> json& { return section["cells"][kInverter]["pins"]["A"]; };
    auto xnor = [](json& section) -> json& { return section["cells"][kXnor]["pins"]["A"]; };
    step("coefficients");
    refused("missing a", [&](json& section) { inverter(section)["models"]["rise"]["delay"].erase("a"); });
    refused("missing c", [&](json& section) { inverter(section)["models"]["fall"]["slew"].erase("c"); });
    refused("a as text", [&](json& section) { inverter(section)["models"]["rise"]["delay"]["a"] = "2.0"; });
    refused("non-finite b", [&](json& section) { inverter(section)["models"]["rise"]["delay"]["b"] = std::nan(""); });
    refused("unknown shape", [&](json& section) { inverter(section)["models"]["rise"]["delay"]["bend"] = "cube h"; });
    refused("c without a bend", [&](json& section) {
        auto& delay = inverter(section)["models"]["rise"]["delay"];
        delay["bend"] = "none";
        delay["c"] = 0.5;
    });
    refused("slew term with a core", [&](json& section) {
        auto& term = inverter(section)["models"]["rise"]["delay"]["term"];
        term["core"] = {"one"};
        term["coefficients"].push_back(0.0);
    });
    refused("missing slew model", [&](json& section) { inverter(section)["models"]["rise"].erase("slew"); });

    step("senses and groups");
    refused("condition on a pin of one side state", [&](json& section) {
        auto& models = inverter(section)["models"];
        models["rise/" + low_condition] = models["rise"];
        models.erase("rise");
    });
    refused("model without a condition on a pin of several states", [&](json& section) {
        auto& models = xnor(section)["models"];
        models["rise"] = models["rise/" + high_condition];
        models.erase("rise/" + high_condition);
    });
    refused("non_unate pin missing a sense", [&](json& section) {
        auto& models = xnor(section)["models"];
        for (const char* edge : {"rise", "fall"}) {
            auto low = std::string(edge) + "/" + low_condition;
            models[low]["input_edge"] = models[low]["input_edge"] == "rise" ? "fall" : "rise";
        }
    });
    refused("state named by another state's condition", [&](json& section) {
        auto& models = xnor(section)["models"];
        models["rise/" + high_condition]["condition"] = low_condition;
    });
    refused("state of no model reported", [&](json& section) { inverter(section)["reported"][""]["side"] = "B=1"; });
    refused("unate pin reporting a sense", [&](json& section) {
        auto& reported = inverter(section)["reported"];
        reported["negative_unate"] = reported[""];
        reported.erase("");
    });
    refused("non_unate pin reporting one sense", [&](json& section) { xnor(section)["reported"].erase("positive_unate"); });
    refused("reported state of the other sense", [&](json& section) {
        auto& reported = xnor(section)["reported"];
        std::swap(reported["positive_unate"], reported["negative_unate"]);
    });
    refused("missing reported tie", [&](json& section) { xnor(section)["reported"]["positive_unate"].erase("tie"); });
    refused("missing side states", [&](json& section) { xnor(section).erase("sides"); });
    refused("a side state listed twice", [&](json& section) { xnor(section)["sides"].push_back("B=1"); });
    refused("missing condition", [&](json& section) { inverter(section)["models"]["fall"].erase("condition"); });
    refused("non_unate pin with three models", [&](json& section) { xnor(section)["models"].erase("fall/" + low_condition); });
    refused("input edge of the other sense", [&](json& section) {
        xnor(section)["models"]["rise/" + high_condition]["input_edge"] = "fall";
    });
    refused("input edge against a unate pin's sense", [&](json& section) {
        inverter(section)["models"]["rise"]["input_edge"] = "rise";
    });
    refused("unknown timing_sense", [&](json& section) { xnor(section)["timing_sense"] = "unate"; });
    refused("missing timing_sense", [&](json& section) { inverter(section).erase("timing_sense"); });

    step("capacitances and the section's own figures");
    refused("missing rise capacitance", [&](json& section) { inverter(section).erase("rise_capacitance_ff"); });
    refused("zero fall capacitance", [&](json& section) { xnor(section)["fall_capacitance_ff"] = 0.0; });
    refused("missing tau", [&](json& section) { section.erase("tau_ps"); });
    refused("one line effort", [&](json& section) { section["line_efforts"] = {1.0}; });
}

TEST(LeFiles, MissingOrGarbledFanoutFilesFail) {
    auto config = config_of({kInverter, kNand});
    auto fails = [&](const std::string& what, const std::function<void(const fs::path&)>& spoil) {
        Scratch scratch("le");
        write_inverter(scratch.path);
        write_nand(scratch.path);
        auto cells = table_cells(scratch.path, config.cells);
        spoil(scratch.path / "run" / kCorner / kNand / "fanout" / "A");
        expect_refused(what, [&] { flow::le_json(config, kCorner, scratch.path, cells, false); });
    };
    auto edit = [](const fs::path& file, const std::string& from, const std::string& to) {
        auto text = read_text(file);
        auto at = text.find(from);
        if (at == std::string::npos) throw std::logic_error("text not found: " + from);
        std::ofstream(file) << text.replace(at, from.size(), to);
    };
    step("missing or garbled files");
    fails("missing measurements", [](const fs::path& folder) { fs::remove(folder / "measurements.csv"); });
    fails("missing cell.json", [](const fs::path& folder) { fs::remove(folder / "cell.json"); });
    fails("truncated cell.json", [](const fs::path& folder) {
        auto text = read_text(folder / "cell.json");
        std::ofstream(folder / "cell.json") << text.substr(0, text.size() / 2);
    });
    fails("cell.json without models", [&](const fs::path& folder) { edit(folder / "cell.json", "\"models\"", "\"modelz\""); });
    fails("cell.json without a sense", [&](const fs::path& folder) {
        edit(folder / "cell.json", "\"timing_sense\"", "\"timing_sens\"");
    });
    fails("unate pin called non_unate", [&](const fs::path& folder) {
        edit(folder / "cell.json", "\"negative_unate\"", "\"non_unate\"");
    });
    fails("other fit efforts", [&](const fs::path& folder) { edit(folder / "cell.json", "\"16\"", "\"32\""); });
    fails("garbled number", [&](const fs::path& folder) {
        edit(folder / "measurements.csv", ",fanout,A,Y,others high A,fall,rise,7.5,0.25,",
             ",fanout,A,Y,others high A,fall,rise,7.5,0.25,x");
    });
    fails("run on another side state", [&](const fs::path& folder) {
        edit(folder / "measurements.csv", "delay,fanout,A,Y,others high A", "delay,fanout,A,Y,others low A");
    });
    fails("facts of another pin", [&](const fs::path& folder) { edit(folder / "cell.json", "\"pin\": \"A\"", "\"pin\": \"B\""); });
    fails("s_ref off the fanout slews", [&](const fs::path& folder) {
        edit(folder / "cell.json", "\"s_ref_ps\": 60.0", "\"s_ref_ps\": 61.0");
    });
    fails("another s_ref on one pin", [](const fs::path& folder) {
        auto facts = json::parse(read_text(folder / "cell.json"));
        facts["s_ref_ps"] = 61.0;
        for (auto& slew : facts["slews_ps"]) slew = slew.get<double>() * 61 / 60;
        std::ofstream(folder / "cell.json") << facts.dump(2) << "\n";
    });
    fails("missing pin folder", [](const fs::path& folder) { fs::remove_all(folder); });
    fails("missing pins facts", [](const fs::path& folder) { fs::remove(folder.parent_path().parent_path() / "pins" / "cell.json"); });
    fails("a fit effort missing at s_ref", [&](const fs::path& folder) {
        auto records = bench::read_records(folder / "measurements.csv");
        records.erase(std::remove_if(records.begin(), records.end(),
                                     [](const bench::Record& r) {
                                         return r.set == "fanout" && r.load_ff == 16 && r.slew_ps == kSref;
                                     }),
                      records.end());
        bench::write_records(folder / "measurements.csv", records);
    });
    fails("a fit run off the fit efforts", [&](const fs::path& folder) {
        edit_records(folder / "measurements.csv", [](bench::Record& r) {
            if (r.set == "fanout" && r.load_ff == 16 && r.slew_ps == kSref) r.load_ff = 32;
        });
    });

    step("a table model without the pin's capacitance fails");
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto cells = table_cells(scratch.path, config.cells);
    cells[kNand]["pins"]["C"].erase("reference_fall_ff");
    expect_refused("no fall capacitance", [&] { flow::le_json(config, kCorner, scratch.path, cells, false); });

    step("validation without an unseen run or the second-look runs fails");
    auto le = fit_le(config, scratch.path);
    auto csv = scratch.path / "run" / kCorner / kNand / "fanout" / "B" / "measurements.csv";
    auto records = bench::read_records(csv);
    auto kept = records;
    kept.erase(std::remove_if(kept.begin(), kept.end(),
                              [](const bench::Record& r) { return r.set == "unseen" && r.load_ff == 7 && r.slew_ps == kSref; }),
               kept.end());
    bench::write_records(csv, kept);
    expect_refused("no unseen delay at h = 7", [&] { flow::le_compare(config, kCorner, scratch.path, le, false); });
    kept = records;
    kept.erase(std::remove_if(kept.begin(), kept.end(), [](const bench::Record& r) { return r.set == "check"; }),
               kept.end());
    bench::write_records(csv, kept);
    expect_refused("no second-look run", [&] { flow::le_compare(config, kCorner, scratch.path, le, false); });
    bench::write_records(csv, records);
    EXPECT_NO_THROW(flow::le_compare(config, kCorner, scratch.path, le, false));

    step("a garbled or foreign le section fails");
    auto garbled = le;
    garbled.erase("tau_ps");
    expect_refused("no tau", [&] { flow::le_compare(config, kCorner, scratch.path, garbled, false); });
    garbled = le;
    entry(garbled, kNand, "A", "rise")["delay"].erase("g");
    expect_refused("no g", [&] { flow::le_compare(config, kCorner, scratch.path, garbled, false); });
    garbled = le;
    garbled["line_efforts"] = fit_efforts();
    expect_refused("other line efforts", [&] { flow::le_compare(config, kCorner, scratch.path, garbled, false); });
    expect_refused("another corner", [&] { flow::le_compare(config, "tt_125C_1v80", scratch.path, le, false); });
}

TEST(LeNonUnate, SensesKeptApart) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_xnor(scratch.path);
    auto config = config_of({kInverter, kXnor});
    auto le = fit_le(config, scratch.path);
    const std::map<std::string, std::tuple<std::string, std::string, double, double>> expected{
        {"rise/" + high_condition, {"B=1", "rise", 25, 14}},
        {"fall/" + high_condition, {"B=1", "fall", 22, 11}},
        {"rise/" + low_condition, {"B=0", "fall", 38, 21}},
        {"fall/" + low_condition, {"B=0", "rise", 33, 17}}};

    step("four models on pin A, each fitted on its own sense's runs");
    auto& pin = le["cells"][kXnor]["pins"]["A"];
    EXPECT_EQ(pin["timing_sense"], "non_unate");
    EXPECT_EQ(pin["models"].size(), 4u);
    for (const auto& [group, facts] : expected) {
        const auto& [side, input_edge, intercept, slope] = facts;
        auto& model = entry(le, kXnor, "A", group);
        std::cout << "[le]   " << group << ": g " << model["delay"]["g"] << ", p " << model["delay"]["p"] << std::endl;
        EXPECT_EQ(model["side"], side) << group;
        EXPECT_EQ(model["input_edge"], input_edge) << group;
        EXPECT_NEAR(model["delay"]["g"].get<double>(), slope / kTau, 1e-9) << group;
        EXPECT_NEAR(model["delay"]["p"].get<double>(), intercept / kTau, 1e-9) << group;
    }
    EXPECT_NEAR(entry(le, kXnor, "B", "rise/A")["delay"]["p"].get<double>(), 27 / kTau, 1e-9);

    step("validate passes every sense");
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    EXPECT_TRUE(missed_keys(report).empty());
    EXPECT_EQ(report.at("entries").size(), 2u + 8u);
    EXPECT_NO_THROW(report_entry(report, kXnor, "B", "fall/!A"));

    step("a miss is keyed by edge and side state");
    auto edited = le;
    auto& g = entry(edited, kXnor, "A", "rise/" + high_condition)["delay"]["g"];
    g = g.get<double>() + 0.2;
    report = flow::le_compare(config, kCorner, scratch.path, edited, false);
    EXPECT_EQ(missed_keys(report),
              std::set<std::string>{"model:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/A/rise/B"});
    EXPECT_EQ(report.at("misses")[0].at("group"), "rise/" + high_condition);

    step("a run of the other input edge on the positive side state is refused");
    auto csv = scratch.path / "run" / kCorner / kXnor / "fanout" / "A" / "measurements.csv";
    auto records = bench::read_records(csv);
    edit_records(csv, [moved = false](bench::Record& r) mutable {
        if (moved || r.set != "fanout" || r.side != "B=1" || r.output_edge != "rise") return;
        r.input_edge = "fall";
        moved = true;
    });
    expect_refused("positive run as negative", [&] { fit_le(config, scratch.path); });

    step("a run moved with its side state lands twice in the other model and is refused");
    bench::write_records(csv, records);
    edit_records(csv, [moved = false](bench::Record& r) mutable {
        if (moved || r.set != "fanout" || r.side != "B=1" || r.output_edge != "rise") return;
        r.input_edge = "fall";
        r.side = "B=0";
        moved = true;
    });
    expect_refused("positive run with the negative side", [&] { fit_le(config, scratch.path); });
}

TEST(LeLeftOut, CellMovesOutOfTheModel) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    write_xnor(scratch.path);
    auto config = config_of({kInverter, kNand, kXnor});
    const auto fitted = fit_le(config, scratch.path);
    const std::vector<std::string> why{"the table model misses at " + kCorner};

    step("leave the XNOR out");
    auto le = fitted;
    flow::leave_out_cells(le, {{kXnor, why}});
    EXPECT_FALSE(le["cells"].contains(kXnor));
    EXPECT_TRUE(le["cells"].contains(kNand));
    EXPECT_EQ(le["left_out_cells"][kXnor].get<std::vector<std::string>>(), why);

    step("read_le_model keeps it apart");
    auto model = flow::read_le_model(le);
    EXPECT_EQ(model.cells.count(kXnor), 0u);
    EXPECT_EQ(model.left_out_cells.at(kXnor), why);

    step("le_compare skips it, even with its runs gone");
    fs::remove_all(scratch.path / "run" / kCorner / kXnor);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    EXPECT_TRUE(missed_keys(report).empty());
    EXPECT_EQ(report.at("entries").size(), 8u);
    for (const auto& item : report.at("entries")) EXPECT_NE(item.at("cell"), kXnor);

    step("a cell both held and left out is refused");
    auto both = le;
    both["cells"][kXnor] = fitted["cells"][kXnor];
    expect_refused("held and left out", [&] { flow::read_le_model(both); });
}

TEST(LeSecondLook, ReportedAndNeverAMiss) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = fit_le(config, scratch.path);

    step("the second look of an exact model is in the report");
    auto report = flow::le_compare(config, kCorner, scratch.path, le, false);
    EXPECT_TRUE(missed_keys(report).empty());
    for (const char* edge : {"rise", "fall"}) {
        auto figure = report_entry(report, kInverter, "A", edge)["figures"]["check"];
        std::cout << "[le]   inverter " << edge << " second look " << figure.dump() << std::endl;
        EXPECT_EQ(figure["points"], 1) << edge;
        EXPECT_LT(figure["ratio"].get<double>(), 1e-6) << edge;
    }
    EXPECT_FALSE(report["worst"]["check"].is_null());

    step("a second look 10% off is reported and not missed");
    auto csv = scratch.path / "run" / kCorner / kNand / "fanout" / "B" / "measurements.csv";
    edit_records(csv, [](bench::Record& r) {
        if (r.set == "check") r.value *= 1.1;
    });
    report = flow::le_compare(config, kCorner, scratch.path, le, false);
    EXPECT_TRUE(missed_keys(report).empty());
    auto worst = report["worst"]["check"];
    std::cout << "[le]   worst second look " << worst.dump() << std::endl;
    EXPECT_GT(report_entry(report, kNand, "B", "rise")["figures"]["check"]["ratio"].get<double>(), 1);
    EXPECT_GT(worst["figure"]["ratio"].get<double>(), 1);
    EXPECT_NE(worst["where"].get<std::string>().find("nand3_1 B"), std::string::npos);
}

TEST(LeSecondLook, DoubledTauMissesThroughTheUnseenRuns) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = fit_le(config, scratch.path);

    step("tau written twice as large as the g and p it divided");
    le["tau_ps"] = 2 * le["tau_ps"].get<double>();
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    missed_keys(report);
    EXPECT_TRUE(misses_from_runs_and_line(report));
    for (const char* edge : {"rise", "fall"}) {
        EXPECT_TRUE(lists(report, flow::model_key(kInverter, kCorner, "A", edge), "unseen delay misses")) << edge;
        EXPECT_TRUE(report_entry(report, kInverter, "A", edge)["figures"].contains("check")) << edge;
        for (const char* pin : {"A", "B", "C"})
            EXPECT_TRUE(lists(report, flow::model_key(kNand, kCorner, pin, edge), "unseen delay misses")) << pin << edge;
    }
    EXPECT_GT(report["worst"]["check"]["figure"]["ratio"].get<double>(), 1);
}

TEST(LeSecondLook, SwappedRiseAndFallGMissesOnTheLine) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = fit_le(config, scratch.path);

    step("inverter rise and fall g swapped in the model file");
    std::swap(entry(le, kInverter, "A", "rise")["delay"]["g"], entry(le, kInverter, "A", "fall")["delay"]["g"]);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    auto keys = missed_keys(report);
    for (const char* edge : {"rise", "fall"}) {
        EXPECT_TRUE(lists(report, flow::model_key(kInverter, kCorner, "A", edge), "g differs")) << edge;
        EXPECT_TRUE(report_entry(report, kInverter, "A", edge)["figures"].contains("check")) << edge;
    }
    EXPECT_EQ(keys.size(), 2u);
    EXPECT_TRUE(misses_from_runs_and_line(report));

    step("NAND pin B rise and fall g swapped");
    le = fit_le(config, scratch.path);
    std::swap(entry(le, kNand, "B", "rise")["delay"]["g"], entry(le, kNand, "B", "fall")["delay"]["g"]);
    report = flow::le_compare(config, kCorner, scratch.path, le, false);
    EXPECT_EQ(missed_keys(report), (std::set<std::string>{flow::model_key(kNand, kCorner, "B", "fall"),
                                                          flow::model_key(kNand, kCorner, "B", "rise")}));
    EXPECT_TRUE(lists(report, flow::model_key(kNand, kCorner, "B", "rise"), "g differs"));

    step("left out of the model file, and cleared again");
    flow::mark_left_out(le, report["misses"]);
    EXPECT_TRUE(entry(le, kNand, "B", "rise").contains("left_out"));
    EXPECT_FALSE(entry(le, kNand, "A", "rise").contains("left_out"));
    EXPECT_FALSE(flow::read_le_model(le).cells.at(kNand).at("B").models.at("rise").left_out.empty());
    flow::mark_left_out(le, json::array());
    EXPECT_FALSE(entry(le, kNand, "B", "rise").contains("left_out"));
}

TEST(LePending, ModelKeysHeldToTheMisses) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = fit_le(config, scratch.path);
    std::swap(entry(le, kNand, "C", "rise")["delay"]["g"], entry(le, kNand, "C", "fall")["delay"]["g"]);
    auto missed = missed_keys(flow::le_compare(config, kCorner, scratch.path, le, false));
    const auto rise = flow::model_key(kNand, kCorner, "C", "rise"), fall = flow::model_key(kNand, kCorner, "C", "fall");
    ASSERT_EQ(missed, (std::set<std::string>{fall, rise}));

    auto problems = [&](const std::set<std::string>& pending) {
        auto found = stages::pending_problems(missed, pending, flow::judged_model_keys(pending, config.cells, kCorner));
        for (const auto& problem : found) std::cout << "[le]   " << problem << std::endl;
        return found.size();
    };
    step("listed rows that miss pass");
    EXPECT_EQ(problems({rise, fall}), 0u);
    step("an unlisted miss fails");
    EXPECT_EQ(problems({rise}), 1u);
    EXPECT_EQ(problems({fall}), 1u);
    step("a listed row that passes fails");
    EXPECT_EQ(problems({rise, fall, flow::model_key(kNand, kCorner, "A", "rise")}), 1u);
    EXPECT_EQ(problems({flow::model_key(kInverter, kCorner, "A", "fall"), rise, fall}), 1u);
    step("rows of other corners and cells are not judged here");
    EXPECT_EQ(problems({rise, fall, flow::model_key(kNand, "tt_125C_1v80", "A", "rise"),
                        flow::model_key(kNor, kCorner, "A", "rise"), "project:rings"}),
              0u);
    EXPECT_EQ(flow::judged_model_keys({"model:" + kNand, "model:" + kNand + "/" + kCorner}, config.cells, kCorner),
              (std::vector<std::string>{"model:" + kNand + "/" + kCorner}));
    step("a key of a non_unate group is judged");
    EXPECT_EQ(flow::judged_model_keys({flow::model_key(kXnor, kCorner, "A", "rise/" + low_condition)}, {kXnor}, kCorner)
                  .size(),
              1u);
}

TEST(LeLecture, TableValuesPerGateType) {
    auto show = [](const std::string& cell, std::size_t inputs) {
        auto lecture = flow::lecture_values(cell, inputs);
        std::cout << "[le]   " << cell << ": g " << lecture.g_table << " (" << lecture.g_own << "), p "
                  << lecture.p_text << std::endl;
        return lecture;
    };
    step("Table 1 and Table 2 per gate type");
    auto inverter = show(kInverter, 1);
    EXPECT_EQ(inverter.g_table, "1");
    EXPECT_EQ(inverter.p_factor, 1);
    auto nand = show(kNand, 3);
    EXPECT_EQ(nand.g_table, "4/3");
    EXPECT_EQ(nand.g_own, "5/3");
    EXPECT_EQ(nand.p_factor, 3);
    auto nor = show(kNor, 2);
    EXPECT_EQ(nor.g_table, "5/3");
    EXPECT_EQ(nor.g_own, "");
    EXPECT_EQ(nor.p_factor, 2);
    auto mux = show("sky130_fd_sc_hd__mux2i_1", 3);
    EXPECT_EQ(mux.g_table, "2");
    EXPECT_EQ(mux.p_factor, 4);
    auto xnor = show(kXnor, 2);
    EXPECT_EQ(xnor.g_table, "4");
    EXPECT_EQ(xnor.p_factor, 8);
    auto other = show("sky130_fd_sc_hd__a22oi_1", 4);
    EXPECT_EQ(other.g_table, "none");
    EXPECT_EQ(other.p_factor, 0);
    EXPECT_EQ(show("sky130_fd_sc_hd__nand4_1", 4).g_own, "2");
}
