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
#include <map>
#include <set>

using namespace opcorner;
using nlohmann::json;

namespace {

const std::string kCorner = "tt_025C_1v80";
const std::string kInverter = "sky130_fd_sc_hd__inv_2";
const std::string kNand = "sky130_fd_sc_hd__nand3_1";
const std::string kNor = "sky130_fd_sc_hd__nor2_2";
constexpr double kSref = 60;

void step(const std::string& text) { std::cout << "[le] " << text << std::endl; }

// Figure of one pin and output edge as a function of k and the input slew in ps
using Figure = std::function<double(double, double)>;

struct SyntheticArc {
    std::string pin, edge, side, input_edge;
    Figure delay, slew;
};

std::vector<double> fanout_slews() {
    std::vector<double> slews;
    for (double factor : {0.125, 0.25, 0.5, 1.0, 2.0, 4.0}) slews.push_back(factor * kSref);
    return slews;
}

// Slew term of the synthetic data, in the span of the configured basis and zero at s_ref
double slew_term(double k, double slew_ps) {
    double x = slew_ps / kSref;
    return 6 * (x - 1) + 3 * std::log(x) * k;
}

Figure line(double intercept, double slope) {
    return [=](double k, double slew_ps) { return intercept + slope * k + slew_term(k, slew_ps); };
}

Figure output_slew(double intercept, double slope) {
    return [=](double k, double slew_ps) { return intercept + slope * k + 8 * (slew_ps / kSref - 1); };
}

// Pins facts and one fanout folder per pin, as the pins and fanout jobs write them
void write_cell(const fs::path& build, const std::string& cell, const std::vector<SyntheticArc>& arcs, bool check,
                bool ring) {
    auto folder = build / "run" / kCorner / cell / "fanout";
    std::map<std::string, std::vector<bench::Record>> records;
    std::map<std::string, json> sides;
    for (const auto& arc : arcs) {
        sides[arc.pin][arc.pin][arc.edge] = arc.side;
        auto add = [&](const std::string& set, double slew, double k) {
            records[arc.pin].push_back({"delay", set, arc.pin, "Y", arc.side, arc.input_edge, arc.edge, slew, k, arc.delay(k, slew)});
            records[arc.pin].push_back({"slew", set, arc.pin, "Y", arc.side, arc.input_edge, arc.edge, slew, k, arc.slew(k, slew)});
        };
        for (double slew : fanout_slews()) {
            for (double k : {1, 2, 4, 8}) add("fanout", slew, k);
            for (double k : {3, 6}) add("unseen", slew, k);
            if (check) add("check", slew, 5);
        }
        if (ring && arc.pin == "A") add("ring", 21.5, 1);
    }

    bench::PinFacts pins;
    pins.cell = cell;
    pins.output = "Y";
    pins.function = "synthetic";
    pins.netlist = "synthetic.spice";
    pins.cin_cell_ff = 2.5;
    for (const auto& [pin, part] : records) {
        pins.inputs.push_back(pin);
        bench::write_records(folder / pin / "measurements.csv", part);
        json facts{{"cell", cell},
                   {"pin", pin},
                   {"s_ref_ps", kSref},
                   {"slews_ps", fanout_slews()},
                   {"copies", {1, 2, 3, 4, 6, 8}},
                   {"fit_copies", {1, 2, 4, 8}},
                   {"check_copies", check ? json(5) : json()},
                   {"sides", sides[pin]}};
        std::ofstream(folder / pin / "cell.json") << facts.dump(2) << "\n";
    }
    pins.table = {pins.inputs, std::vector<int>(std::size_t(1) << pins.inputs.size(), 0)};
    bench::write_pin_facts(build / "run" / kCorner / cell / "pins" / "cell.json", pins);
}

// Inverter of tau 15 ps and p_inv 5/3, three-input NAND of g 2 on its rise edge
void write_inverter(const fs::path& build) {
    write_cell(build, kInverter,
               {{"A", "rise", "none", "fall", line(30, 20), output_slew(25, 18)},
                {"A", "fall", "none", "rise", line(20, 10), output_slew(18, 9)}},
               true, true);
}

void write_nand(const fs::path& build) {
    std::vector<SyntheticArc> arcs;
    for (const char* pin : {"A", "B", "C"}) {
        std::string side = std::string("others high ") + pin;
        arcs.push_back({pin, "rise", side, "fall", line(45, 30), output_slew(40, 25)});
        arcs.push_back({pin, "fall", side, "rise", line(40, 24), output_slew(30, 20)});
    }
    write_cell(build, kNand, arcs, true, true);
}

bench::Config config_of(const std::vector<std::string>& cells) {
    auto config = bench::read_config(fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml");
    config.cells = cells;
    config.reference_driver = kInverter;
    return config;
}

json entry(const json& le, const std::string& cell, const std::string& pin, const std::string& edge) {
    return le.at("cells").at(cell).at("pins").at(pin).at(edge);
}

json report_entry(const json& report, const std::string& cell, const std::string& pin, const std::string& edge) {
    for (const auto& item : report.at("entries"))
        if (item.at("cell") == cell && item.at("pin") == pin && item.at("edge") == edge) return item;
    throw std::runtime_error("no report entry for " + cell + " " + pin + " " + edge);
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

}  // namespace

TEST(LeChecks, UnseenBoundAroundTheCrossover) {
    // 5% of 41 ps is 2.05 ps; below 40 ps the 2 ps floor holds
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
    // tau 10 ps; the line carries g 1.5 and p 2
    const fit::Line reference{20, 15};
    auto differs = [&](double g, double p) {
        fit::Effort effort{g, p, {}};
        auto difference = fit::line_difference(effort, 10, reference);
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
    EXPECT_THROW(fit::line_difference({1.5, 2, {}}, 0, reference), fit::FitError);
    EXPECT_THROW(fit::line_difference({1.5, 2, {}}, -10, reference), fit::FitError);
    EXPECT_THROW(fit::line_difference({1.5, 2, {}}, 10, {std::nan(""), 15}), fit::FitError);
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

TEST(LeFit, InverterAndNandRecovered) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    step("fit the synthetic inverter and NAND");
    auto le = flow::le_json(config_of({kInverter, kNand}), kCorner, scratch.path, true);

    step("tau 15 ps, p_inv 5/3");
    EXPECT_NEAR(le.at("tau_ps").get<double>(), 15, 1e-9);
    EXPECT_NEAR(le.at("p_inv").get<double>(), 5.0 / 3, 1e-9);
    EXPECT_NEAR(entry(le, kInverter, "A", "rise")["delay"]["g"].get<double>(), 20.0 / 15, 1e-9);
    EXPECT_NEAR(entry(le, kInverter, "A", "fall")["delay"]["g"].get<double>(), 10.0 / 15, 1e-9);

    step("NAND g 2 and p 3 on its rise edge, g 1.6 on its fall edge");
    for (const char* pin : {"A", "B", "C"}) {
        EXPECT_NEAR(entry(le, kNand, pin, "rise")["delay"]["g"].get<double>(), 2, 1e-9) << pin;
        EXPECT_NEAR(entry(le, kNand, pin, "rise")["delay"]["p"].get<double>(), 3, 1e-9) << pin;
        EXPECT_NEAR(entry(le, kNand, pin, "fall")["delay"]["g"].get<double>(), 1.6, 1e-9) << pin;
        EXPECT_EQ(entry(le, kNand, pin, "rise")["side"], std::string("others high ") + pin);
        EXPECT_EQ(entry(le, kNand, pin, "rise")["input_edge"], "fall");
    }

    step("slew term vanishes at s_ref and reproduces the data elsewhere");
    auto delay = fit::Effort::from_json(entry(le, kNand, "B", "rise")["delay"]);
    for (double k : {1.0, 3.0, 5.0, 8.0}) {
        EXPECT_NEAR(delay.term.evaluate(k, 1), 0, 1e-12) << k;
        EXPECT_NEAR(delay.evaluate(15, k, 1), 45 + 30 * k, 1e-9) << k;
        for (double slew : fanout_slews())
            EXPECT_NEAR(delay.evaluate(15, k, slew / kSref), line(45, 30)(k, slew), 1e-6) << k << " " << slew;
    }
    auto slew = fit::Effort::from_json(entry(le, kInverter, "A", "fall")["slew"]);
    EXPECT_NEAR(slew.evaluate(15, 6, 2), 18 + 9 * 6 + 8, 1e-6);

    step("validate passes every pin and edge");
    auto report = flow::le_compare(config_of({kInverter, kNand}), kCorner, scratch.path, le, true);
    EXPECT_TRUE(missed_keys(report).empty());
    EXPECT_EQ(report.at("entries").size(), 8u);
    EXPECT_NEAR(report_entry(report, kNand, "C", "fall")["line_p_difference"].get<double>(), 0, 1e-9);
}

TEST(LeFit, FitWeightsResidualsByMeasuredValue) {
    step("slew term alone on a line with zero residual at x = 1");
    std::vector<fit::Sample> samples;
    for (double x : {0.5, 1.0, 2.0})
        for (double k : {1.0, 2.0}) samples.push_back({k, x, 10 + 4 * k + 5 * (x - 1)});
    auto fitted = fit::fit_effort(samples, {fit::Term::linear}, {fit::Term::one});
    EXPECT_NEAR(fitted.line.intercept, 10, 1e-9);
    EXPECT_NEAR(fitted.line.slope, 4, 1e-9);
    ASSERT_EQ(fitted.term.coefficients.size(), 1u);
    EXPECT_NEAR(fitted.term.coefficients[0], 5, 1e-9);

    step("no run away from s_ref, a slew term of one, and a single k at s_ref throw");
    std::vector<fit::Sample> reference_only{{1, 1, 14}, {2, 1, 18}};
    EXPECT_THROW(fit::fit_effort(reference_only, {fit::Term::linear}, {fit::Term::one}), fit::FitError);
    EXPECT_NO_THROW(fit::fit_effort(reference_only, {}, {}));
    EXPECT_THROW(fit::fit_effort(samples, {fit::Term::one}, {fit::Term::one}), fit::FitError);
    EXPECT_THROW(fit::fit_effort({{1, 1, 14}, {1, 2, 19}}, {fit::Term::linear}, {fit::Term::one}), fit::FitError);

    step("weights of the wrong length throw");
    EXPECT_THROW(fit::fit_model(samples, fit::basis_by_name("le"), std::vector<double>{1.0}), fit::FitError);

    step("tau must be positive");
    EXPECT_THROW(fit::reference_inverter({30, -20}, {20, 10}), fit::FitError);
    EXPECT_THROW(fit::in_units_of_tau(fitted, 0), fit::FitError);
    auto inverter = fit::reference_inverter({30, 20}, {20, 10});
    EXPECT_DOUBLE_EQ(inverter.tau, 15);
    EXPECT_DOUBLE_EQ(inverter.p_inv, 25.0 / 15);
}

TEST(LeFit, AllSixLineOnConvexPoints) {
    // d = 10 + 3 k + 0.4 k^2 is convex in k, so the chord through k = 3 and 6 lies above the line
    auto convex = [](double k, double slew_ps) { return 10 + 3 * k + 0.4 * k * k + slew_term(k, slew_ps); };
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_cell(scratch.path, kNor,
               {{"A", "rise", "B=0", "fall", convex, output_slew(30, 20)},
                {"A", "fall", "B=0", "rise", line(20, 12), output_slew(20, 10)}},
               false, false);
    auto config = config_of({kInverter, kNor});
    auto le = flow::le_json(config, kCorner, scratch.path, false);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    double tau = le.at("tau_ps").get<double>();

    step("the all-six line is fit_line over the six k");
    std::vector<double> k{1, 2, 3, 4, 6, 8}, value;
    for (double item : k) value.push_back(convex(item, kSref));
    auto six = fit::fit_line(k, value);
    auto effort = fit::Effort::from_json(entry(le, kNor, "A", "rise")["delay"]);
    auto item = report_entry(report, kNor, "A", "rise");
    EXPECT_NEAR(item["line_g_difference"].get<double>(), effort.g - six.slope / tau, 1e-12);
    EXPECT_NEAR(item["line_p_difference"].get<double>(), effort.p - six.intercept / tau, 1e-12);

    step("the chord through k = 3 and 6 would differ from it");
    double chord_slope = (convex(6, kSref) - convex(3, kSref)) / 3;
    double chord_intercept = convex(3, kSref) - 3 * chord_slope;
    std::cout << "[le]   chord " << chord_intercept << " + " << chord_slope << " k, line " << six.intercept << " + "
              << six.slope << " k" << std::endl;
    EXPECT_GT(std::fabs(chord_intercept - six.intercept) / tau, fit::kEffortLimit);
    EXPECT_GT(std::fabs(chord_slope - six.slope) / tau, 0.01);
}

TEST(LeSecondLook, CatchesTauFactorOfTwo) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = flow::le_json(config, kCorner, scratch.path, false);

    step("tau written twice as large as the g and p it divided");
    le["tau_ps"] = 2 * le["tau_ps"].get<double>();
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    missed_keys(report);
    for (const char* edge : {"rise", "fall"}) {
        EXPECT_TRUE(lists(report, flow::model_key(kInverter, kCorner, "A", edge), "check run")) << edge;
        for (const char* pin : {"A", "B", "C"})
            EXPECT_TRUE(lists(report, flow::model_key(kNand, kCorner, pin, edge), "check run")) << pin << edge;
    }
}

TEST(LeSecondLook, CatchesSwappedRiseAndFallG) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = flow::le_json(config, kCorner, scratch.path, false);

    step("inverter rise and fall g swapped in the model file");
    auto& pins = le["cells"][kInverter]["pins"]["A"];
    std::swap(pins["rise"]["delay"]["g"], pins["fall"]["delay"]["g"]);
    auto report = flow::le_compare(config, kCorner, scratch.path, le, true);
    auto keys = missed_keys(report);
    for (const char* edge : {"rise", "fall"}) {
        auto key = flow::model_key(kInverter, kCorner, "A", edge);
        EXPECT_TRUE(lists(report, key, "check run")) << edge;
        EXPECT_TRUE(lists(report, key, "g differs")) << edge;
    }
    EXPECT_EQ(keys.size(), 2u);

    step("NAND pin B rise and fall g swapped");
    le = flow::le_json(config, kCorner, scratch.path, false);
    auto& nand = le["cells"][kNand]["pins"]["B"];
    std::swap(nand["rise"]["delay"]["g"], nand["fall"]["delay"]["g"]);
    report = flow::le_compare(config, kCorner, scratch.path, le, false);
    EXPECT_EQ(missed_keys(report), (std::set<std::string>{flow::model_key(kNand, kCorner, "B", "fall"),
                                                          flow::model_key(kNand, kCorner, "B", "rise")}));
    EXPECT_TRUE(lists(report, flow::model_key(kNand, kCorner, "B", "rise"), "check run"));

    step("left out of the model file, and cleared again");
    flow::mark_left_out(le, report["misses"]);
    EXPECT_TRUE(entry(le, kNand, "B", "rise").contains("left_out"));
    EXPECT_FALSE(entry(le, kNand, "A", "rise").contains("left_out"));
    flow::mark_left_out(le, json::array());
    EXPECT_FALSE(entry(le, kNand, "B", "rise").contains("left_out"));
}

TEST(LeFiles, MissingOrGarbledFanoutFilesFail) {
    auto config = config_of({kInverter, kNand});
    auto fails = [&](const std::string& what, const std::function<void(const fs::path&)>& spoil) {
        Scratch scratch("le");
        write_inverter(scratch.path);
        write_nand(scratch.path);
        spoil(scratch.path / "run" / kCorner / kNand / "fanout" / "A");
        try {
            flow::le_json(config, kCorner, scratch.path, false);
            ADD_FAILURE() << "no error for " << what;
        } catch (const std::runtime_error& error) {
            std::cout << "[le]   " << what << ": " << error.what() << std::endl;
        }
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
    fails("cell.json without sides", [&](const fs::path& folder) { edit(folder / "cell.json", "\"sides\"", "\"sites\""); });
    fails("garbled number", [&](const fs::path& folder) { edit(folder / "measurements.csv", ",fanout,A,Y,others high A,fall,rise,7.5,1,", ",fanout,A,Y,others high A,fall,rise,7.5,1,x"); });
    fails("run on another side state", [&](const fs::path& folder) {
        edit(folder / "measurements.csv", "delay,fanout,A,Y,others high A", "delay,fanout,A,Y,others low A");
    });
    fails("facts of another pin", [&](const fs::path& folder) { edit(folder / "cell.json", "\"pin\": \"A\"", "\"pin\": \"B\""); });
    fails("another s_ref on one pin", [&](const fs::path& folder) { edit(folder / "cell.json", "\"s_ref_ps\": 60.0", "\"s_ref_ps\": 61.0"); });
    fails("missing pin folder", [](const fs::path& folder) { fs::remove_all(folder); });
    fails("missing pins facts", [](const fs::path& folder) { fs::remove(folder.parent_path().parent_path() / "pins" / "cell.json"); });
    fails("a fit k missing at s_ref", [&](const fs::path& folder) {
        auto records = bench::read_records(folder / "measurements.csv");
        records.erase(std::remove_if(records.begin(), records.end(),
                                     [](const bench::Record& r) {
                                         return r.set == "fanout" && r.pin == "A" && r.load_ff == 8 && r.slew_ps == kSref;
                                     }),
                      records.end());
        bench::write_records(folder / "measurements.csv", records);
    });

    step("validation without unseen runs or with a missing k fails");
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto le = flow::le_json(config, kCorner, scratch.path, false);
    auto csv = scratch.path / "run" / kCorner / kNand / "fanout" / "B" / "measurements.csv";
    auto records = bench::read_records(csv);
    auto kept = records;
    kept.erase(std::remove_if(kept.begin(), kept.end(),
                              [](const bench::Record& r) { return r.set == "unseen" && r.load_ff == 6 && r.slew_ps == kSref; }),
               kept.end());
    bench::write_records(csv, kept);
    EXPECT_THROW(flow::le_compare(config, kCorner, scratch.path, le, false), std::runtime_error);
    kept = records;
    kept.erase(std::remove_if(kept.begin(), kept.end(), [](const bench::Record& r) { return r.set == "check"; }),
               kept.end());
    bench::write_records(csv, kept);
    EXPECT_THROW(flow::le_compare(config, kCorner, scratch.path, le, false), std::runtime_error);
    bench::write_records(csv, records);
    EXPECT_NO_THROW(flow::le_compare(config, kCorner, scratch.path, le, false));
    step("a garbled le section fails");
    auto garbled = le;
    garbled.erase("tau_ps");
    EXPECT_THROW(flow::le_compare(config, kCorner, scratch.path, garbled, false), std::runtime_error);
    garbled = le;
    garbled["cells"][kNand]["pins"]["A"]["rise"]["delay"].erase("g");
    EXPECT_THROW(flow::le_compare(config, kCorner, scratch.path, garbled, false), std::runtime_error);
}

TEST(LePending, ModelKeysHeldToTheMisses) {
    Scratch scratch("le");
    write_inverter(scratch.path);
    write_nand(scratch.path);
    auto config = config_of({kInverter, kNand});
    auto le = flow::le_json(config, kCorner, scratch.path, false);
    auto& pins = le["cells"][kNand]["pins"]["C"];
    std::swap(pins["rise"]["delay"]["g"], pins["fall"]["delay"]["g"]);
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
    auto xnor = show("sky130_fd_sc_hd__xnor2_1", 2);
    EXPECT_EQ(xnor.g_table, "4");
    EXPECT_EQ(xnor.p_factor, 8);
    auto other = show("sky130_fd_sc_hd__a22oi_1", 4);
    EXPECT_EQ(other.g_table, "none");
    EXPECT_EQ(other.p_factor, 0);
    EXPECT_EQ(show("sky130_fd_sc_hd__nand4_1", 4).g_own, "2");
}
