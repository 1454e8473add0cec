// Simulation layer tests
#include "measure/waveform.h"
#include "scratch.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace opcorner::spice;
using opcorner::measure::crossing;
using opcorner::measure::Edge;
using opcorner::measure::MeasureError;

namespace {

constexpr double ps = 1e-12;

const std::string rc_deck =
    "* rc\n"
    "v1 in 0 pulse(0 1 10p 10p 10p 1n 2n)\n"
    "r1 in out 1k\n"
    "c1 out 0 10f\n"
    ".save v(in) v(out)\n"
    ".end\n";

// Output crossing of 0.5 V after the input edge that starts at the given time
double rc_crossing(const Waveforms& waves, double edge_start) {
    return crossing(waves.time, waves.node("out"), 0.5, Edge::rise, edge_start);
}

// True when the action throws SpiceError, whose message is printed
template <typename Action>
bool spice_error(Action action) {
    try {
        action();
    } catch (const SpiceError& error) {
        std::cout << "  " << error.what() << std::endl;
        return true;
    }
    return false;
}

// RC response to a linear ramp of length ramp starting at edge_start, solved for v(out) = 0.5
double rc_exact(double edge_start, double ramp, double tau) {
    double at_ramp_end = 1 - tau / ramp * (1 - std::exp(-ramp / tau));
    return edge_start + ramp + tau * std::log((1 - at_ramp_end) / 0.5);
}

}  // namespace

// Deck templates

TEST(Spice, RenderReplacesPlaceholders) {
    std::cout << "two placeholders, one used twice" << std::endl;
    auto text = render("r1 {a} {b} 1k\nc1 {b} 0 1f\n", {{"a", "in"}, {"b", "out"}});
    EXPECT_EQ(text, "r1 in out 1k\nc1 out 0 1f\n");
}

TEST(Spice, RenderRejectsBadTemplates) {
    std::cout << "placeholder with no value" << std::endl;
    EXPECT_THROW(render("r1 {a} {b} 1k\n", {{"a", "in"}}), SpiceError);

    std::cout << "value the template never uses" << std::endl;
    EXPECT_THROW(render("r1 {a} 0 1k\n", {{"a", "in"}, {"spare", "x"}}), SpiceError);

    std::cout << "unclosed brace" << std::endl;
    EXPECT_THROW(render("r1 {a 0 1k\n", {{"a", "in"}}), SpiceError);

    std::cout << "missing template file" << std::endl;
    Scratch scratch("spice");
    EXPECT_THROW(render_file(scratch.path / "absent.sp", {}), SpiceError);
}

// Hashes and keys

TEST(Spice, Sha256OfAbc) {
    std::cout << "SHA-256 of abc" << std::endl;
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Spice, PointKeyFollowsEveryInput) {
    const auto base = point_key("deck", "alter c1 = 1f", "models", "ngspice-42");
    std::cout << "the same inputs give the same key" << std::endl;
    EXPECT_EQ(point_key("deck", "alter c1 = 1f", "models", "ngspice-42"), base);

    std::cout << "deck, commands, models and version each change it" << std::endl;
    EXPECT_NE(point_key("deck ", "alter c1 = 1f", "models", "ngspice-42"), base);
    EXPECT_NE(point_key("deck", "alter c1 = 2f", "models", "ngspice-42"), base);
    EXPECT_NE(point_key("deck", "alter c1 = 1f", "models2", "ngspice-42"), base);
    EXPECT_NE(point_key("deck", "alter c1 = 1f", "models", "ngspice-43"), base);
}

TEST(Spice, ModelFilesFollowSection) {
    Scratch scratch("spice");
    scratch.write("top.lib.spice",
                  "* models\n"
                  ".lib tt\n"
                  ".include a.spice\n"
                  ".endl tt\n"
                  "\n"
                  ".lib ss\n"
                  ".include b.spice\n"
                  ".endl ss\n");
    scratch.write("a.spice", "* a\n.include \"c.spice\"\n");
    scratch.write("b.spice", "* b\n");
    scratch.write("c.spice", "* c\n");

    std::cout << "section tt" << std::endl;
    auto files = model_files(scratch.path / "top.lib.spice", "tt");
    for (const auto& file : files) std::cout << "  " << file.filename().string() << std::endl;
    auto has = [&](const std::string& name) {
        return std::find(files.begin(), files.end(), scratch.path / name) != files.end();
    };
    EXPECT_TRUE(has("top.lib.spice"));
    EXPECT_TRUE(has("a.spice"));
    EXPECT_TRUE(has("c.spice"));
    EXPECT_FALSE(has("b.spice"));
    EXPECT_EQ(files.size(), 3u);

    std::cout << "section ss" << std::endl;
    files = model_files(scratch.path / "top.lib.spice", "ss");
    EXPECT_TRUE(has("b.spice"));
    EXPECT_FALSE(has("a.spice"));
}

TEST(Spice, ModelFilesMissingInclude) {
    Scratch scratch("spice");
    scratch.write("top.lib.spice", ".lib tt\n.include a.spice\n.endl tt\n");
    scratch.write("a.spice", ".include c.spice\n");
    std::cout << "c.spice is absent" << std::endl;
    EXPECT_THROW(model_files(scratch.path / "top.lib.spice", "tt"), SpiceError);

    std::cout << "the library itself is absent" << std::endl;
    EXPECT_THROW(model_files(scratch.path / "none.lib.spice", "tt"), SpiceError);
}

// Result cache

TEST(Spice, CacheStoresAndFinds) {
    Scratch scratch("spice");
    Cache cache(scratch.path / "cache");
    const auto key = sha256_hex("point");
    const std::map<std::string, double> figures{{"delay_y1_rise", 1.2345678901234e-11}, {"slew_y1_rise", 3e-11}};

    std::cout << "store then find" << std::endl;
    cache.store(key, figures);
    auto found = cache.find(key);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(*found, figures);

    std::cout << "unknown key" << std::endl;
    EXPECT_FALSE(cache.find(sha256_hex("other")).has_value());
}

// Writes one cache entry by hand and reports whether the cache takes it
bool cache_takes(const std::string& text) {
    Scratch scratch("spice");
    Cache cache(scratch.path / "cache");
    const auto key = sha256_hex("point");
    scratch.write("cache/" + key.substr(0, 2) + "/" + key, text);
    return cache.find(key).has_value();
}

TEST(Spice, CacheRejectsGarbledEntry) {
    std::cout << "a well-formed entry is taken" << std::endl;
    EXPECT_TRUE(cache_takes("delay_y1_rise 1e-11\n"));
    std::cout << "name followed by a word" << std::endl;
    EXPECT_FALSE(cache_takes("delay_y1_rise abc\n"));
}

TEST(Spice, CacheRejectsTruncatedEntry) {
    std::cout << "name with no number at the end" << std::endl;
    EXPECT_FALSE(cache_takes("delay_y1_rise 1e-11\nslew_y1_rise\n"));
    std::cout << "number with a trailing word" << std::endl;
    EXPECT_FALSE(cache_takes("delay_y1_rise 1e-11x\n"));
    std::cout << "empty entry" << std::endl;
    EXPECT_FALSE(cache_takes(""));
}

// libngspice session: every TEST runs in its own process and loads one circuit

TEST(Spice, SessionRcCrossing) {
    auto& session = Session::instance();
    std::cout << "ngspice " << session.version();
    std::cout << "loading the RC deck" << std::endl;
    session.load(rc_deck);

    std::cout << "transient to 200 ps" << std::endl;
    auto waves = session.transient({}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"});
    ASSERT_GE(waves.time.size(), 2u);
    EXPECT_NEAR(waves.time.back(), 200 * ps, 1e-3 * ps);
    EXPECT_EQ(waves.node("in").size(), waves.time.size());
    EXPECT_EQ(waves.node("out").size(), waves.time.size());
    EXPECT_THROW(waves.node("absent"), SpiceError);

    const double tau = 1e3 * 10e-15;
    double at = rc_crossing(waves, 10 * ps);
    double hand = 10 * ps + 5 * ps + tau * std::log(2.0);
    double exact = rc_exact(10 * ps, 10 * ps, tau);
    std::cout << "out crosses 0.5 V at " << at / ps << " ps, hand value " << hand / ps << " ps, ramp response "
              << exact / ps << " ps" << std::endl;
    EXPECT_NEAR(at, hand, 1 * ps);
    EXPECT_NEAR(at, exact, 0.2 * ps);
}

TEST(Spice, SessionAlterMovesEdge) {
    auto& session = Session::instance();
    session.load(rc_deck);

    std::cout << "edge at 10 ps" << std::endl;
    auto first = session.transient({}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"});
    double early = rc_crossing(first, 10 * ps);

    std::cout << "edge moved to 50 ps by alter" << std::endl;
    auto second = session.transient({"alter @v1[pulse] = [ 0 1 50p 10p 10p 1n 2n ]"}, 1 * ps, 200 * ps, 1 * ps,
                                    {"in", "out"});
    double late = rc_crossing(second, 50 * ps);
    std::cout << "crossings " << early / ps << " and " << late / ps << " ps" << std::endl;
    EXPECT_NEAR(late - early, 40 * ps, 0.1 * ps);
}

TEST(Spice, SessionRefusesCommandsOverTheLimit) {
    auto& session = Session::instance();
    session.load(rc_deck);

    // Pad a PWL alter with spaces to the limit and one past it; its last point sets the final level
    auto alter = [](std::size_t length) {
        std::string head = "alter @v1[pwl] = [ 0 0 10p 0 20p 1", tail = " 100p 0.25 ]";
        return head + std::string(length - head.size() - tail.size(), ' ') + tail;
    };
    std::cout << "alter of " << kCommandLimit << " characters" << std::endl;
    auto waves = session.transient({alter(kCommandLimit)}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"});
    EXPECT_NEAR(waves.node("in").back(), 0.25, 1e-9);

    std::cout << "alter of " << kCommandLimit + 1 << " characters" << std::endl;
    EXPECT_THROW(session.transient({alter(kCommandLimit + 1)}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"}), SpiceError);
}

TEST(Spice, SessionSingularDeckThrows) {
    auto& session = Session::instance();
    std::cout << "two sources of 1 V and 2 V on one node" << std::endl;
    EXPECT_TRUE(spice_error([&] {
        session.load("* conflict\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.save v(a)\n.end\n");
        session.transient({}, 1 * ps, 100 * ps, 1 * ps, {"a"});
    }));
}

TEST(Spice, SessionAlterUnknownDeviceThrows) {
    auto& session = Session::instance();
    session.load(rc_deck);
    std::cout << "alter of v9, which the deck does not hold" << std::endl;
    EXPECT_TRUE(spice_error([&] {
        session.transient({"alter @v9[pulse] = [ 0 1 50p 10p 10p 1n 2n ]"}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"});
    }));
}

TEST(Spice, SessionMissingCrossingThrows) {
    auto& session = Session::instance();
    session.load(rc_deck);
    auto waves = session.transient({}, 1 * ps, 200 * ps, 1 * ps, {"in", "out"});
    std::cout << "out never reaches 2 V" << std::endl;
    EXPECT_THROW(crossing(waves.time, waves.node("out"), 2.0, Edge::rise, 10 * ps), MeasureError);
}

TEST(Spice, SessionSecondLoadThrows) {
    auto& session = Session::instance();
    session.load(rc_deck);
    std::cout << "second load into the same session" << std::endl;
    EXPECT_THROW(session.load(rc_deck), SpiceError);
}

TEST(Spice, ReachedStopAllowsAThousandthOfTheStep) {
    std::cout << "[spice] stop time within a thousandth of the maximum step" << std::endl;
    EXPECT_TRUE(reached_stop(5e-9, 5e-9, 4e-12));
    EXPECT_TRUE(reached_stop(5e-9 - 3.9e-15, 5e-9, 4e-12));
    EXPECT_FALSE(reached_stop(5e-9 - 4.1e-15, 5e-9, 4e-12));
    EXPECT_FALSE(reached_stop(2.5e-9, 5e-9, 4e-12));
}

// Forced stretches across edges

namespace {

// A fast and a slow RC load on one pulse that rises at 100 ps and falls at 2.1 ns
const std::string two_load_deck =
    "* two loads\n"
    "v1 in 0 pulse(0 1 100p 20p 20p 2n 8n)\n"
    "r1 in fast 1k\n"
    "c1 fast 0 20f\n"
    "r2 in slow 1k\n"
    "c2 slow 0 300f\n"
    ".save v(in) v(fast) v(slow)\n"
    ".end\n";

std::vector<Stretch> two_load_stretches(double spacing, double rise_deadline) {
    return {{100 * ps, rise_deadline, spacing, {{"fast", 0.85, true}, {"slow", 0.85, true}}},
            {2120 * ps, 4000 * ps, spacing, {{"fast", 0.15, false}, {"slow", 0.15, false}}}};
}

// Longest step between two times
double longest_step(const Waveforms& waves, double from, double to) {
    double longest = 0;
    for (std::size_t i = 1; i < waves.time.size(); ++i)
        if (waves.time[i - 1] >= from && waves.time[i] <= to)
            longest = std::max(longest, waves.time[i] - waves.time[i - 1]);
    return longest;
}

}  // namespace

TEST(Spice, ForcedStretchesCoverBothEdgesAndTheSlowestLoad) {
    auto& session = Session::instance();
    session.load(two_load_deck);
    const double spacing = 5 * ps, max_step = 100 * ps;

    std::cout << "transient at a 100 ps maximum step with 5 ps forced across each edge" << std::endl;
    auto waves = session.transient({}, max_step, 4000 * ps, max_step, {"in", "fast", "slow"},
                                   two_load_stretches(spacing, 2120 * ps));
    ASSERT_EQ(waves.stretch_ends.size(), 2u);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        bool rise = edge == Edge::rise;
        double start = rise ? 100 * ps : 2120 * ps, end = waves.stretch_ends[rise ? 0 : 1];
        double slow = crossing(waves.time, waves.node("slow"), rise ? 0.85 : 0.15, edge, start);
        double fast = crossing(waves.time, waves.node("fast"), rise ? 0.85 : 0.15, edge, start);
        std::cout << (rise ? "rising" : "falling") << " input: stretch " << start / ps << " to " << end / ps
                  << " ps, fast load past its level at " << fast / ps << " ps, slow load at " << slow / ps
                  << " ps, longest step inside " << longest_step(waves, start, end) / ps << " ps" << std::endl;
        EXPECT_GE(end, slow);
        EXPECT_GT(slow, fast + 500 * ps);
        EXPECT_LE(longest_step(waves, start, end), spacing * (1 + 1e-9));
        EXPECT_LT(end, slow + 2 * spacing);
    }

    // The quiet stretches take the maximum step
    double quiet = longest_step(waves, waves.stretch_ends[0], 2100 * ps);
    std::cout << "longest step between the edges " << quiet / ps << " ps" << std::endl;
    EXPECT_GT(quiet, 10 * spacing);

    // The last step ends a few rounding errors short of the stop, with no sliver before it
    const auto count = waves.time.size();
    std::cout << "last step " << (waves.time[count - 1] - waves.time[count - 2]) / ps << " ps, "
              << (4000 * ps - waves.time.back()) << " s short of the stop" << std::endl;
    EXPECT_GT(waves.time[count - 1] - waves.time[count - 2], 1 * ps);
    EXPECT_LT(4000 * ps - waves.time.back(), 1e-20);
}

TEST(Spice, ForcedStretchPastItsDeadlineThrows) {
    auto& session = Session::instance();
    session.load(two_load_deck);

    // The slow load passes 0.85 V near 670 ps, after a deadline at 500 ps
    std::cout << "rising edge whose next edge would come at 500 ps" << std::endl;
    EXPECT_TRUE(spice_error([&] {
        session.transient({}, 100 * ps, 4000 * ps, 100 * ps, {"in", "fast", "slow"}, two_load_stretches(5 * ps, 500 * ps));
    }));

    std::cout << "watch of a node that is not saved" << std::endl;
    std::vector<Stretch> unsaved{{100 * ps, 2000 * ps, 5 * ps, {{"absent", 0.5, true}}}};
    EXPECT_TRUE(spice_error([&] { session.transient({}, 100 * ps, 4000 * ps, 100 * ps, {"in"}, unsaved); }));

    std::cout << "spacing of zero" << std::endl;
    EXPECT_TRUE(spice_error([&] {
        session.transient({}, 100 * ps, 4000 * ps, 100 * ps, {"in"}, two_load_stretches(0, 2120 * ps));
    }));
}

// ngspice's own last steps with a step callback that changes nothing

namespace {
int quiet_output(char*, int, void*) { return 0; }
int quiet_exit(int, NG_BOOL, NG_BOOL, int, void*) { return 0; }
int unchanged_step(double, double*, double, int, int, int, void*) { return 0; }
}  // namespace

TEST(Spice, NgspiceSliverBeforeTheStop) {
    std::ifstream file(fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "ngspice_sync" / "rc.cir");
    ASSERT_TRUE(file) << "tests/cases/ngspice_sync/rc.cir is missing";
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);) lines.push_back(line);
    std::vector<char*> pointers;
    for (auto& line : lines) pointers.push_back(line.data());
    pointers.push_back(nullptr);

    int ident = 0;
    ASSERT_EQ(ngSpice_Init(quiet_output, nullptr, quiet_exit, nullptr, nullptr, nullptr, nullptr), 0);
    ASSERT_EQ(ngSpice_Init_Sync(nullptr, nullptr, unchanged_step, &ident, nullptr), 0);
    ASSERT_EQ(ngSpice_Circ(pointers.data()), 0);
    std::string command = "tran 5e-11 7.84186222e-09 0 5e-11";
    ASSERT_EQ(ngSpice_Command(command.data()), 0);
    std::string name = "time";
    pvector_info time = ngGet_Vec_Info(name.data());
    ASSERT_TRUE(time && time->v_length > 2);

    // delmin is 1e-11 of the maximum step
    const double last = time->v_realdata[time->v_length - 1], before = time->v_realdata[time->v_length - 2];
    const double sliver = 1.1 * 1e-11 * 50 * ps;
    std::cout << "last step " << (last - before) << " s, 1.1 delmin " << sliver << " s" << std::endl;
    EXPECT_NEAR(last - before, sliver, 0.01 * sliver);
}
