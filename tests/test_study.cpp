// Basis study tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>

#include "bench/config.h"
#include "bench/sweep.h"
#include "fit/model.h"
#include "flow/study.h"
#include "scratch.h"

using namespace opcorner;
using bench::Record;
using nlohmann::json;

namespace {

// Worst share over points at 100 ps whose errors are the given shares of the 5 ps bound
stages::Worst worst_of(const std::vector<double>& shares) {
    stages::Worst worst;
    for (double share : shares) worst.take(100 + 5 * share, 100, 20, 2);
    return worst;
}

flow::BasisScore unscored(const std::string& name, std::size_t terms) {
    flow::BasisScore out;
    out.name = name;
    out.terms = terms;
    return out;
}

flow::BasisScore score(const std::string& name, std::size_t terms, double model, double written) {
    auto out = unscored(name, terms);
    out.model.keep(worst_of({model}), name + " model");
    out.written.keep(worst_of({written}), name + " written");
    return out;
}

fit::Model line(double intercept, double slope) { return {fit::basis_by_name("le"), {intercept, slope}}; }

json arc(const std::string& side, const std::string& input_edge, const std::string& output_edge,
         double delay_intercept) {
    return {{"pin", "A"},
            {"side", side},
            {"input_edge", input_edge},
            {"output_edge", output_edge},
            {"delay", line(delay_intercept, 5).to_json()},
            {"slew", line(15, 3).to_json()}};
}

// Two-input cell whose pin A has two side states; B=1 is 10 ps slower than B=0. The grid
// gives one study slew of 20 ps (10 to 80) and one study load of 2 fF (1 to 8).
json cell_model() {
    return {{"inputs", {"A"}},
            {"slews_ps", {10.0, 80.0}},
            {"loads_ff", {1.0, 8.0}},
            {"pins", {{"A", {{"cin_ff", 1.0}}}}},
            {"arcs",
             {arc("B=0", "rise", "fall", 10), arc("B=0", "fall", "rise", 10), arc("B=1", "rise", "fall", 20),
              arc("B=1", "fall", "rise", 20)}}};
}

// Study runs that equal the model at slew 20 ps and load 2 fF (h = 2)
std::vector<Record> study_runs() {
    std::vector<Record> records;
    for (const auto& [side, intercept] : std::vector<std::pair<std::string, double>>{{"B=0", 10}, {"B=1", 20}})
        for (const auto& [input_edge, output_edge] : std::vector<std::pair<std::string, std::string>>{
                 {"rise", "fall"}, {"fall", "rise"}}) {
            records.push_back({"delay", "study", "A", "Y", side, input_edge, output_edge, 20, 2, intercept + 10});
            records.push_back({"slew", "study", "A", "Y", side, input_edge, output_edge, 20, 2, 21});
        }
    return records;
}

void expect_throw_with(const std::function<void()>& call, const std::string& text) {
    try {
        call();
        ADD_FAILURE() << "no error, expected one naming '" << text << "'";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(Study, PointsOneThirdAlongEachInterval) {
    std::cout << "grid 1, 8, 27, 64 gives 2, 12, 36" << std::endl;
    auto points = bench::study_points({1, 8, 27, 64});
    ASSERT_EQ(points.size(), 3u);
    EXPECT_NEAR(points[0], 2, 1e-12);
    EXPECT_NEAR(points[1], 12, 1e-12);
    EXPECT_NEAR(points[2], 36, 1e-12);

    std::cout << "configured slew and load grids: one point per interval, strictly inside, a third along" << std::endl;
    auto config = bench::read_config(fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml");
    for (const auto& [scale, factors] :
         std::vector<std::pair<double, std::vector<double>>>{{71.91, config.slew_factors}, {2.3, config.effort}}) {
        std::vector<double> grid;
        for (double factor : factors) grid.push_back(scale * factor);
        auto study = bench::study_points(grid);
        ASSERT_EQ(study.size(), grid.size() - 1);
        for (std::size_t i = 0; i < study.size(); ++i) {
            EXPECT_GT(study[i], grid[i]);
            EXPECT_LT(study[i], grid[i + 1]);
            EXPECT_NEAR(std::log(study[i] / grid[i]) / std::log(grid[i + 1] / grid[i]), 1.0 / 3.0, 1e-12);
            EXPECT_LT(study[i], std::sqrt(grid[i] * grid[i + 1]));
        }
    }
}

TEST(Study, PointsRejectGarbledGrids) {
    const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    for (const auto& grid : std::vector<std::vector<double>>{
             {}, {1}, {1, 1}, {2, 1}, {1, 4, 3}, {0, 1}, {-1, 1}, {1, nan}, {1, inf}}) {
        std::cout << "grid of " << grid.size() << " values:";
        for (double value : grid) std::cout << " " << value;
        std::cout << std::endl;
        EXPECT_THROW(bench::study_points(grid), std::invalid_argument);
    }
}

TEST(Study, ChoosesFewestTermsAccepted) {
    std::cout << "le and t3x4 miss, full4x4 and full5x4 pass: full4x4" << std::endl;
    std::vector<flow::BasisScore> scores{score("le", 2, 16.5, 15.2), score("t3x4", 14, 2.3, 2.35),
                                         score("full4x4", 16, 0.84, 0.85), score("full5x4", 20, 0.57, 0.76)};
    EXPECT_EQ(flow::choose_basis(scores), 2u);

    std::cout << "fewer terms and greater share, in both orders" << std::endl;
    EXPECT_EQ(flow::choose_basis({score("large", 20, 0.5, 0.5), score("small", 16, 0.9, 0.9)}), 1u);
    EXPECT_EQ(flow::choose_basis({score("small", 16, 0.9, 0.9), score("large", 20, 0.5, 0.5)}), 0u);

    std::cout << "equal terms, unequal shares: list order decides, in both orders" << std::endl;
    EXPECT_EQ(flow::choose_basis({score("first", 16, 0.9, 0.9), score("second", 16, 0.5, 0.5)}), 0u);
    EXPECT_EQ(flow::choose_basis({score("second", 16, 0.5, 0.5), score("first", 16, 0.9, 0.9)}), 0u);

    std::cout << "the fewest-terms basis fails: the next one is chosen, in both orders" << std::endl;
    EXPECT_EQ(flow::choose_basis({score("few", 14, 1.01, 0.5), score("many", 16, 0.9, 0.9)}), 1u);
    EXPECT_EQ(flow::choose_basis({score("many", 16, 0.9, 0.9), score("few", 14, 0.5, 1.01)}), 0u);
}

TEST(Study, OnePointPastTheBoundRejects) {
    std::cout << "model just past the 5% bound at one of five points" << std::endl;
    auto model = unscored("model", 16);
    model.model.keep(worst_of({0.2, 0.5, 1.002, 0.7, 0.1}), "model");
    model.written.keep(worst_of({0.5}), "written");
    EXPECT_FALSE(model.accepted());
    EXPECT_THROW(flow::choose_basis({model}), std::runtime_error);

    std::cout << "written table just past it" << std::endl;
    auto written = unscored("written", 16);
    written.model.keep(worst_of({0.5}), "model");
    written.written.keep(worst_of({0.2, 1.002, 0.1}), "written");
    EXPECT_FALSE(written.accepted());

    std::cout << "both just inside it" << std::endl;
    auto inside = unscored("inside", 16);
    inside.model.keep(worst_of({0.2, 0.998, 0.1}), "model");
    inside.written.keep(worst_of({0.998}), "written");
    EXPECT_TRUE(inside.accepted());

    std::cout << "just past the 2 ps floor: 12.01 ps against 10 ps" << std::endl;
    auto floor_past = unscored("floor past", 16);
    stages::Worst past;
    past.take(12.01, 10, 20, 2);
    floor_past.model.keep(past, "model");
    floor_past.written.keep(worst_of({0.5}), "written");
    EXPECT_FALSE(floor_past.accepted());
    stages::Worst within;
    within.take(11.99, 10, 20, 2);
    auto floor_inside = unscored("floor inside", 16);
    floor_inside.model.keep(within, "model");
    floor_inside.written.keep(worst_of({0.5}), "written");
    EXPECT_TRUE(floor_inside.accepted());

    std::cout << "a basis that could not be fitted, or compared nothing, is rejected" << std::endl;
    auto unfitted = score("unfitted", 4, 0.1, 0.1);
    unfitted.error = "tt_025C_1v80: fewer samples than terms";
    EXPECT_FALSE(unfitted.accepted());
    auto empty = unscored("empty", 4);
    EXPECT_FALSE(empty.accepted());
}

TEST(Study, NoBasisAcceptedIsAnError) {
    std::cout << "every basis over the bound" << std::endl;
    EXPECT_THROW(flow::choose_basis({score("le", 2, 16.5, 15.2), score("full4x4", 16, 1.06, 0.85)}),
                 std::runtime_error);
    std::cout << "no basis at all" << std::endl;
    EXPECT_THROW(flow::choose_basis({}), std::runtime_error);
}

TEST(Study, PlaceKeepsGreaterShareInBothOrders) {
    std::cout << "0.4 then 0.9, and 0.9 then 0.4" << std::endl;
    for (bool greater_first : {false, true}) {
        flow::Place place;
        if (greater_first) place.keep(worst_of({0.9}), "greater");
        place.keep(worst_of({0.4, 0.3}), "less");
        if (!greater_first) place.keep(worst_of({0.9}), "greater");
        EXPECT_NEAR(place.worst.ratio, 0.9, 1e-9);
        EXPECT_EQ(place.where, "greater");
        EXPECT_EQ(place.worst.points, 3);
    }

    std::cout << "equal shares keep the earlier place" << std::endl;
    flow::Place tie;
    tie.keep(worst_of({0.6}), "earlier");
    tie.keep(worst_of({0.6}), "later");
    EXPECT_EQ(tie.where, "earlier");

    std::cout << "a comparison of no point is an error" << std::endl;
    flow::Place none;
    EXPECT_THROW(none.keep(stages::Worst{}, "nothing"), std::logic_error);

    std::cout << "worst class over unequal classes in both orders" << std::endl;
    for (bool swap : {false, true}) {
        flow::ClassReport report;
        report.model["delay output fall"].keep(worst_of({swap ? 0.3 : 0.9}), "fall");
        report.model["slew output rise"].keep(worst_of({swap ? 0.9 : 0.3}), "rise");
        report.written["cell_rise"].keep(worst_of({swap ? 0.2 : 0.7}), "cell_rise");
        report.written["fall_transition"].keep(worst_of({swap ? 0.7 : 0.2}), "fall_transition");
        EXPECT_EQ(report.model_worst().where, swap ? "rise" : "fall");
        EXPECT_NEAR(report.model_worst().worst.ratio, 0.9, 1e-9);
        EXPECT_EQ(report.written_worst().where, swap ? "fall_transition" : "cell_rise");
    }
    EXPECT_THROW(flow::ClassReport{}.model_worst(), std::logic_error);
}

TEST(Study, ComparesModelAndSlowestRun) {
    std::cout << "runs equal to the model: no error in any class" << std::endl;
    auto report = flow::compare_runs(cell_model(), study_runs(), "study", 80, "tt inv");
    ASSERT_EQ(report.model.size(), 4u);
    ASSERT_EQ(report.written.size(), 4u);
    EXPECT_NEAR(report.model_worst().worst.ratio, 0, 1e-9);
    EXPECT_NEAR(report.written_worst().worst.ratio, 0, 1e-9);
    EXPECT_EQ(report.written.at("cell_fall").worst.points, 2);

    std::cout << "each state's written table against its own runs, in both orders" << std::endl;
    auto reversed = study_runs();
    std::reverse(reversed.begin(), reversed.end());
    EXPECT_NEAR(flow::compare_runs(cell_model(), reversed, "study", 80, "tt inv").written_worst().worst.ratio, 0, 1e-9);

    std::cout << "slow side state's fall delay 2.01 ps over the model" << std::endl;
    auto runs = study_runs();
    for (auto& r : runs)
        if (r.kind == "delay" && r.side == "B=1" && r.output_edge == "fall") r.value += 2.01;
    report = flow::compare_runs(cell_model(), runs, "study", 80, "tt inv");
    EXPECT_GT(report.model.at("delay output fall").worst.ratio, 1);
    EXPECT_LT(report.model.at("delay output fall").worst.ratio, 1.01);
    EXPECT_EQ(report.model.at("delay output fall").where, "tt inv A [B=1] delay output fall");
    EXPECT_GT(report.written.at("cell_fall").worst.ratio, 1);
    EXPECT_NEAR(report.model.at("delay output rise").worst.ratio, 0, 1e-9);
    EXPECT_NEAR(report.written.at("cell_rise").worst.ratio, 0, 1e-9);

    std::cout << "fast side state's fall delay 2.01 ps over the model misses on its own table" << std::endl;
    runs = study_runs();
    for (auto& r : runs)
        if (r.kind == "delay" && r.side == "B=0" && r.output_edge == "fall") r.value += 2.01;
    report = flow::compare_runs(cell_model(), runs, "study", 80, "tt inv");
    EXPECT_GT(report.written.at("cell_fall").worst.ratio, 1);
    EXPECT_EQ(report.written.at("cell_fall").where, "tt inv A [B=0] cell_fall");

    std::cout << "runs of another set compare nothing" << std::endl;
    expect_throw_with([&] { flow::compare_runs(cell_model(), study_runs(), "unseen", 80, "tt inv"); },
                      "no unseen runs");
}

TEST(Study, StudyRunsMissingOrGarbledFail) {
    Scratch scratch("study");
    auto file = scratch.path / "study" / "measurements.csv";
    std::cout << "every arc at every study point reads back" << std::endl;
    bench::write_records(file, study_runs());
    EXPECT_EQ(flow::read_study_runs(file, cell_model()).size(), 8u);

    std::cout << "missing file" << std::endl;
    expect_throw_with([&] { flow::read_study_runs(scratch.path / "absent.csv", cell_model()); }, "missing");

    auto good = read_text(file);
    auto garbled = [&](const std::string& from, const std::string& to) {
        auto text = good;
        auto at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("text not found: " + from);
        return scratch.write("garbled.csv", text.replace(at, from.size(), to));
    };
    std::cout << "garbled header, number and row" << std::endl;
    EXPECT_THROW(flow::read_study_runs(garbled("kind,set", "kind;set"), cell_model()), std::runtime_error);
    EXPECT_THROW(flow::read_study_runs(garbled(",20,2,20\n", ",20,2,2O\n"), cell_model()), std::runtime_error);
    EXPECT_THROW(flow::read_study_runs(garbled(",20,2,20\n", ",20,2\n"), cell_model()), std::runtime_error);
    EXPECT_THROW(flow::read_study_runs(scratch.write("garbled.csv", good.substr(0, good.size() - 5)), cell_model()),
                 std::runtime_error);

    auto with = [&](const std::function<void(std::vector<Record>&)>& change) {
        auto records = study_runs();
        change(records);
        bench::write_records(scratch.path / "changed.csv", records);
        return scratch.path / "changed.csv";
    };
    std::cout << "a run of the unseen set" << std::endl;
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r[3].set = "unseen"; }), cell_model()); },
                      "not study");
    std::cout << "a run at the geometric midpoint, off the study points" << std::endl;
    expect_throw_with(
        [&] { flow::read_study_runs(with([](auto& r) { r[2].load_ff = std::sqrt(8.0); }), cell_model()); },
        "off the study points");
    std::cout << "a run missing, and a run repeated" << std::endl;
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r.pop_back(); }), cell_model()); }, "7 of the 8");
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r.push_back(r[0]); }), cell_model()); },
                      "repeats");
    std::cout << "a run of an arc that the model lacks, and one of the other output edge" << std::endl;
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r[0].side = "B=2"; }), cell_model()); },
                      "does not have");
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r[0].output_edge = "rise"; }), cell_model()); },
                      "output edge");
    std::cout << "a charge among the runs" << std::endl;
    expect_throw_with([&] { flow::read_study_runs(with([](auto& r) { r[1].kind = "charge"; }), cell_model()); },
                      "not a delay or slew");
}
