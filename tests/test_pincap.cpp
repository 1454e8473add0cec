// Pin capacitance cross-check of the committed Liberty
#include "measure/waveform.h"
#include "scratch.h"
#include "spice/library.h"
#include "spice/session.h"

#include <gtest/gtest.h>
#include <toml++/toml.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

using namespace opcorner;
using measure::Edge;

namespace {

constexpr double ps = 1e-12;
const std::string cell = "sky130_fd_sc_hd__inv_2";

// Fail rather than skip when the PDK is not configured
fs::path pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value) throw std::runtime_error("PDK_ROOT is not set");
    return value;
}

// First number after the pattern, searched from offset
double number_after(const std::string& text, const std::regex& pattern, std::size_t offset, const std::string& what) {
    std::smatch match;
    auto begin = text.begin() + std::ptrdiff_t(offset);
    if (!std::regex_search(begin, text.end(), match, pattern))
        throw std::runtime_error("Liberty has no " + what);
    return std::stod(match[1].str());
}

struct PinFacts {
    double rise_ff = 0, fall_ff = 0, s_ref_ps = 0;
};

PinFacts read_liberty(const fs::path& path) {
    const auto text = read_text(path);
    PinFacts facts;
    facts.s_ref_ps = number_after(text, std::regex(R"(s_ref\s+([0-9.eE+-]+)\s*ps)"), 0, "s_ref comment");

    // Find pin A inside the inv_2 cell group
    std::smatch match;
    if (!std::regex_search(text, match, std::regex("cell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)")))
        throw std::runtime_error("Liberty has no cell " + cell);
    std::size_t at = std::size_t(match.position(0));
    auto begin = text.begin() + std::ptrdiff_t(at);
    if (!std::regex_search(begin, text.end(), match, std::regex(R"(pin\s*\(\s*"?A"?\s*\))")))
        throw std::runtime_error("Liberty has no pin A in " + cell);
    at += std::size_t(match.position(0));

    const double pf_to_ff = 1e3;
    facts.rise_ff = pf_to_ff * number_after(text, std::regex(R"(rise_capacitance\s*:\s*([0-9.eE+-]+))"), at,
                                            "rise_capacitance of " + cell + " A");
    facts.fall_ff = pf_to_ff * number_after(text, std::regex(R"(fall_capacitance\s*:\s*([0-9.eE+-]+))"), at,
                                            "fall_capacitance of " + cell + " A");
    return facts;
}

// Subcircuit text of one cell from the kit's netlist
std::string subcircuit(const fs::path& netlist, const std::string& name) {
    std::ifstream file(netlist);
    if (!file) throw std::runtime_error("cannot read " + netlist.string());
    std::string text;
    bool inside = false;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (!inside && first == ".subckt" && second == name) inside = true;
        if (inside) text += line + "\n";
        if (inside && first == ".ends") return text;
    }
    throw std::runtime_error(netlist.string() + " has no complete subcircuit " + name);
}

std::string inverter(const std::string& instance, const std::string& input, const std::string& output) {
    return instance + " " + input + " vgnd vgnd vpwr vpwr " + output + " " + cell + "\n";
}

// Title, models, options, the inv_2 subcircuit and the supplies
std::string deck_header(const fs::path& root, const std::string& title, double vdd) {
    std::ostringstream text;
    text << "* " << title << "\n"
         << spice::device_library(root / "sky130A/libs.tech/combined/sky130.lib.spice", "tt",
                                  {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"})
         << ".temp 25\n"
         << ".options reltol=1e-5 abstol=1e-14 vntol=1e-7 trtol=1\n"
         << subcircuit(root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell)
         << "vvpwr vpwr 0 " << vdd << "\nvvgnd vgnd 0 0\n";
    return text.str();
}

double relative(double value, double reference) { return std::fabs(value - reference) / std::fabs(reference); }

// PWL source with signoff's copy of the driver waveform, scaled so that its 20-80% time is the
// transition, rising at start and falling fall_after later
std::string driver_source(const std::string& name, const std::string& node, double start, double fall_after,
                          double transition, double vdd) {
    auto signoff = toml::parse_file((fs::path(OPCORNER_SOURCE_DIR) / "signoff" / "opcorner.toml").string());
    auto* waveform = signoff["models"]["waveform"].as_array();
    if (!waveform) throw std::runtime_error("signoff/opcorner.toml has no [models] waveform");
    std::vector<std::pair<double, double>> edge;
    for (const auto& point : *waveform) {
        auto* pair = point.as_array();
        if (!pair || pair->size() != 2) throw std::runtime_error("a [models] waveform point is not a pair");
        edge.emplace_back(pair->get(0)->value<double>().value(), pair->get(1)->value<double>().value());
    }
    std::ostringstream line;
    line.precision(9);
    line << name << " " << node << " vgnd pwl(0 0";
    for (const auto& [time, share] : edge) line << " " << start + time * transition << " " << share * vdd;
    for (const auto& [time, share] : edge)
        line << " " << start + fall_after + time * transition << " " << (1 - share) * vdd;
    line << ")\n";
    return line.str();
}

}  // namespace

TEST(PinCapacitance, Inv2MatchesFanoutOfFour) {
    const auto root = pdk_root();
    const auto liberty = fs::path(OPCORNER_SOURCE_DIR) / "lib" / "opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::cout << "reading " << liberty.filename().string() << std::endl;
    ASSERT_TRUE(fs::exists(liberty)) << "committed Liberty " << liberty.filename().string() << " is missing";
    const auto facts = read_liberty(liberty);
    std::cout << "inv_2 A rise " << facts.rise_ff << " fF, fall " << facts.fall_ff << " fF, s_ref " << facts.s_ref_ps
              << " ps" << std::endl;
    ASSERT_GT(facts.rise_ff, 0);
    ASSERT_GT(facts.fall_ff, 0);
    ASSERT_GT(facts.s_ref_ps, 0);

    // Input edge of the driver waveform whose 20-80% time is s_ref, falling 2.5 ns after it rises
    const double vdd = 1.8;
    const double rise_start = 50 * ps, fall_start = rise_start + 2500 * ps, stop = 5500 * ps;
    std::ostringstream deck;
    deck.precision(9);
    deck << deck_header(root, "inv_2 pin capacitance cross-check", vdd)
         << driver_source("vin", "in", rise_start, fall_start - rise_start, facts.s_ref_ps * ps, vdd);

    // Add the drivers: four loaded copies, then lumped capacitors
    deck << inverter("xd1", "in", "y1");
    for (int copy = 1; copy <= 4; ++copy) {
        auto out = "q" + std::to_string(copy);
        deck << inverter("xq" + std::to_string(copy), "y1", out) << "cq" << copy << " " << out << " vgnd 14f\n";
    }
    const std::vector<double> lumped_ff{4 * facts.rise_ff, 4 * facts.fall_ff, 8 * facts.rise_ff};
    for (std::size_t i = 0; i < lumped_ff.size(); ++i) {
        auto out = "y" + std::to_string(i + 2);
        deck << inverter("xd" + std::to_string(i + 2), "in", out) << "c" << out << " " << out << " vgnd "
             << lumped_ff[i] << "f\n";
    }
    deck << ".save v(in) v(y1) v(y2) v(y3) v(y4)\n.end\n";

    std::cout << "loading the deck" << std::endl;
    auto& session = spice::Session::instance();
    session.load(deck.str());
    std::cout << "transient to " << stop / ps << " ps" << std::endl;
    auto waves = session.transient({}, 1 * ps, stop, 5 * ps, {"in", "y1", "y2", "y3", "y4"});

    // Measure every driver, output rising (input falling) and falling
    measure::Levels levels;
    levels.vdd = vdd;
    std::map<std::string, double> rising, falling;
    const std::vector<std::string> labels{"four copies", "4 x rise_capacitance", "4 x fall_capacitance",
                                          "8 x rise_capacitance"};
    for (int driver = 1; driver <= 4; ++driver) {
        auto node = "y" + std::to_string(driver);
        rising[node] = measure::delay(waves.time, waves.node("in"), Edge::fall, waves.node(node), Edge::rise, levels,
                                      fall_start);
        falling[node] = measure::delay(waves.time, waves.node("in"), Edge::rise, waves.node(node), Edge::fall,
                                       levels, rise_start);
        std::cout << "driver " << driver << " (" << labels[std::size_t(driver - 1)] << "): output rise "
                  << rising[node] / ps << " ps, fall " << falling[node] / ps << " ps" << std::endl;
    }

    std::cout << "rise_capacitance against the copies: " << 100 * relative(rising["y2"], rising["y1"]) << "%"
              << std::endl;
    EXPECT_LT(relative(rising["y2"], rising["y1"]), 0.015);
    std::cout << "fall_capacitance against the copies: " << 100 * relative(falling["y3"], falling["y1"]) << "%"
              << std::endl;
    EXPECT_LT(relative(falling["y3"], falling["y1"]), 0.015);

    // Check the test itself would catch a swapped edge or a factor of two
    std::cout << "fall_capacitance on the rising edge: " << 100 * relative(rising["y3"], rising["y1"]) << "%"
              << std::endl;
    EXPECT_GT(relative(rising["y3"], rising["y1"]), 0.05);
    std::cout << "twice rise_capacitance: " << 100 * relative(rising["y4"], rising["y1"]) << "% rise, "
              << 100 * relative(falling["y4"], falling["y1"]) << "% fall" << std::endl;
    EXPECT_GT(relative(rising["y4"], rising["y1"]), 0.30);
    EXPECT_GT(relative(falling["y4"], falling["y1"]), 0.30);
}

TEST(PinCapacitance, ReferenceSlewIsItsOwnFixedPoint) {
    const auto root = pdk_root();
    const auto liberty = fs::path(OPCORNER_SOURCE_DIR) / "lib" / "opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib";
    ASSERT_TRUE(fs::exists(liberty)) << "committed Liberty " << liberty.filename().string() << " is missing";
    const double s_ref = read_liberty(liberty).s_ref_ps;
    std::cout << "s_ref from the Liberty comment: " << s_ref << " ps" << std::endl;

    // Drive one fanout-of-four inverter at s_ref and a second at twice s_ref
    const double vdd = 1.8, rise_start = 50 * ps, fall_start = rise_start + 2500 * ps, stop = 5500 * ps;
    std::ostringstream deck;
    deck.precision(9);
    deck << deck_header(root, "inv_2 reference slew cross-check", vdd);
    for (int bench = 1; bench <= 2; ++bench) {
        auto in = "in" + std::to_string(bench), out = "y" + std::to_string(bench);
        // Keep the two benches' corners apart: breakpoints a rounding error apart stop ngspice
        double start = rise_start + (bench - 1) * 100 * ps;
        deck << driver_source("vin" + std::to_string(bench), in, start, fall_start - rise_start, bench * s_ref * ps, vdd)
             << inverter("xd" + std::to_string(bench), in, out);
        for (int copy = 1; copy <= 4; ++copy)
            deck << inverter("xl" + std::to_string(bench) + std::to_string(copy), out,
                             "open" + std::to_string(bench) + std::to_string(copy));
    }
    deck << ".save v(y1) v(y2)\n.end\n";

    std::cout << "loading the deck" << std::endl;
    auto& session = spice::Session::instance();
    session.load(deck.str());
    auto waves = session.transient({}, 4 * ps, stop, 4 * ps, {"y1", "y2"});

    // Mean output slew of each bench
    measure::Levels levels;
    levels.vdd = vdd;
    auto mean_slew = [&](const std::string& node) {
        double rise = measure::slew(waves.time, waves.node(node), Edge::rise, levels, fall_start);
        double fall = measure::slew(waves.time, waves.node(node), Edge::fall, levels, rise_start);
        if (rise > 1000 * ps || fall > 1000 * ps) throw std::runtime_error("slew of " + node + " is not of one edge");
        return 0.5 * (rise + fall) / ps;
    };
    double at_reference = mean_slew("y1"), at_double = mean_slew("y2");
    std::cout << "output slew at s_ref: " << at_reference << " ps, at 2 s_ref: " << at_double << " ps" << std::endl;
    EXPECT_LT(relative(at_reference, s_ref), 0.01);

    // Check the test would catch a factor of two in s_ref
    EXPECT_GT(relative(at_double, 2 * s_ref), 0.30);
}

TEST(PinCapacitance, ChargeOfAKnownCapacitor) {
    // A 10 fF capacitor charged to 1.8 V takes 18 fC, the figure the full-swing charge divides by V
    std::cout << "ramping a 10 fF capacitor" << std::endl;
    auto& session = spice::Session::instance();
    session.load("* charge of a known capacitor\nvin in 0 pulse(0 1.8 50p 100p 100p 1n 3n)\nc1 in 0 10f\n"
                 ".save v(in) i(vin)\n.end\n");
    auto waves = session.transient({}, 1 * ps, 2000 * ps, 2 * ps, {"vin#branch"});
    double rise = measure::charge(waves.time, waves.node("vin#branch"), 0, 600 * ps);
    double fall = measure::charge(waves.time, waves.node("vin#branch"), 1100 * ps, 1900 * ps);
    std::cout << "rise " << rise / 1.8 * 1e15 << " fF, fall " << fall / 1.8 * 1e15 << " fF" << std::endl;
    EXPECT_NEAR(std::fabs(rise) / 1.8, 10e-15, 0.05e-15);
    EXPECT_NEAR(std::fabs(fall) / 1.8, 10e-15, 0.05e-15);

    // The source sinks charge on the rising edge, so the two edges have opposite signs
    EXPECT_LT(rise * fall, 0);
}
