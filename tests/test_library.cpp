// Device library tests
#include "bench/bench.h"
#include "kit/kit.h"
#include "spice/library.h"
#include "spice/session.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <iostream>
#include <map>
#include <regex>
#include <vector>

using namespace opcorner::spice;

namespace {

// The kit and its combined model library
struct KitFiles {
    opcorner::kit::Kit kit;
    fs::path library;
};
KitFiles kit_files() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return {opcorner::kit::open_kit(root, "sky130A", "sky130_fd_sc_hd"),
            fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"};
}

fs::path cases() { return fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "library"; }

void expect_error(const fs::path& library, const std::set<std::string>& devices, const std::string& says) {
    std::cout << library.filename().string() << ": expecting '" << says << "'" << std::endl;
    try {
        device_library(library, "tt", devices);
        ADD_FAILURE() << library.filename().string() << " was reduced without an error";
    } catch (const SpiceError& error) {
        EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
    }
}

// Runs ngspice in batch mode and returns the values of the named .measure lines
std::map<std::string, double> batch_measure(const fs::path& deck, const std::vector<std::string>& names) {
    auto command = "ngspice -b " + deck.string() + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start ngspice");
    std::string output;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
    if (pclose(pipe) != 0) throw std::runtime_error("ngspice failed on " + deck.string() + ":\n" + output);
    std::map<std::string, double> values;
    for (const auto& name : names) {
        std::smatch match;
        if (!std::regex_search(output, match, std::regex("\\b" + name + R"(\s*=\s*([-0-9.eE+]+))")))
            throw std::runtime_error("ngspice printed no " + name + " for " + deck.string() + ":\n" + output);
        values[name] = std::stod(match[1].str());
    }
    return values;
}

}  // namespace

TEST(DeviceLibrary, KeepsParametersAndTheAskedSubcircuits) {
    std::cout << "reducing kit.lib.spice to made_nfet" << std::endl;
    auto text = device_library(cases() / "kit.lib.spice", "tt", {"made_nfet"});
    EXPECT_NE(text.find(".param mc_switch=0"), std::string::npos);
    EXPECT_NE(text.find("+ tox_ratio = {tox_nom/4.0e-9}"), std::string::npos);
    EXPECT_NE(text.find(".option scale=1.0u"), std::string::npos);
    EXPECT_NE(text.find(".func twice(x)"), std::string::npos);
    EXPECT_NE(text.find(".subckt made_nfet"), std::string::npos);
    EXPECT_NE(text.find(".model made_nmos nmos"), std::string::npos);
    EXPECT_EQ(text.find("made_pfet"), std::string::npos);
    EXPECT_EQ(text.find("made_diode"), std::string::npos);
    EXPECT_EQ(text.find("corner_factor"), std::string::npos) << "a parameter of section ss was kept";
    EXPECT_EQ(text.find("tox corners"), std::string::npos);

    std::cout << "keeping the order of the section" << std::endl;
    EXPECT_LT(text.find("mc_switch"), text.find("tox_nom"));
    EXPECT_LT(text.find("tox_nom"), text.find(".subckt made_nfet"));

    std::cout << "reducing to both transistors" << std::endl;
    text = device_library(cases() / "kit.lib.spice", "tt", {"made_nfet", "made_pfet"});
    EXPECT_LT(text.find(".subckt made_nfet"), text.find(".subckt made_pfet"));
    EXPECT_NE(text.find(".ends made_pfet"), std::string::npos);
}

TEST(DeviceLibrary, FailsOnWhatItCannotReduce) {
    const auto library = cases() / "kit.lib.spice";
    expect_error(library, {"made_nfet", "made_resistor"}, "does not define made_resistor");
    expect_error(library, {"made_diode"}, "is a .model card");
    expect_error(library, {}, "no device");
    expect_error(cases() / "twice.lib.spice", {"made_nfet"}, "2 times");
    expect_error(cases() / "element.lib.spice", {"made_nfet"}, "unknown statement");
    expect_error(cases() / "unclosed.lib.spice", {"made_nfet"}, "has no .ends");
    expect_error(cases() / "continuation.lib.spice", {"made_nfet"}, "begins with a continuation");
    expect_error(cases() / "absent.lib.spice", {"made_nfet"}, "is missing");
    expect_error(cases() / "missing.lib.spice", {"made_nfet"}, "is missing");

    std::cout << "a section the library does not have" << std::endl;
    EXPECT_THROW(device_library(library, "nokit", {"made_nfet"}), SpiceError);
}

TEST(DeviceLibrary, KitDevicesOfANetlist) {
    auto devices = kit_devices(".subckt x a y\nX0 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=1\n"
                               "X1 vpwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1\nX2 y a vgnd vnb sky130_fd_pr__nfet_01v8\n.ends\n");
    EXPECT_EQ(devices, (std::set<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}));
    EXPECT_TRUE(kit_devices("r1 a b 1k\n").empty());
}

// The reduced section must give the same delay as the whole one, to the printed digit
TEST(DeviceLibrary, SameDelayAsTheWholeSection) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
    const fs::path library = fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice";
    const fs::path netlist = fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    Scratch scratch("device_library");

    std::cout << "reducing section tt to the inv_2 devices" << std::endl;
    auto reduced = device_library(library, "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
    const std::string circuit =
        ".temp 25\n.include \"" + netlist.string() + "\"\n"
        "vvpwr vpwr 0 1.8\nvin a 0 pulse(0 1.8 50p 120p 120p 1n 2.5n)\n"
        "xd a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2\n"
        "xl1 y 0 0 vpwr vpwr z1 sky130_fd_sc_hd__inv_2\nxl2 y 0 0 vpwr vpwr z2 sky130_fd_sc_hd__inv_2\n"
        "xl3 y 0 0 vpwr vpwr z3 sky130_fd_sc_hd__inv_2\nxl4 y 0 0 vpwr vpwr z4 sky130_fd_sc_hd__inv_2\n"
        ".tran 1p 1.5n\n"
        ".measure tran tfall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
        ".measure tran trise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n.end\n";
    auto whole = scratch.write("whole.sp", "* inv_2 into four copies, whole section\n.lib \"" + library.string() +
                                               "\" tt\n" + circuit);
    auto part = scratch.write("reduced.sp", "* inv_2 into four copies, reduced section\n" + reduced + circuit);

    std::cout << "simulating with the whole and the reduced section" << std::endl;
    const std::vector<std::string> names{"tfall", "trise"};
    auto full = batch_measure(whole, names), small = batch_measure(part, names);
    for (const auto& name : names) {
        std::cout << name << ": whole " << full[name] << " s, reduced " << small[name] << " s" << std::endl;
        EXPECT_GT(full[name], 1e-12);
        EXPECT_EQ(full[name], small[name]);
    }
}

TEST(ParallelCopies, RenamesAndMultipliesEveryDevice) {
    opcorner::kit::CellView cell;
    cell.name = "sky130_fd_sc_hd__inv_2";
    cell.subckt = ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
                  "* the four fingers\n"
                  "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                  "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                  ".ends\n";
    auto copies = opcorner::bench::parallel_copies(cell, 6);
    std::cout << copies.subckt;
    EXPECT_EQ(copies.name, "sky130_fd_sc_hd__inv_2_x6");
    EXPECT_NE(copies.subckt.find(".subckt sky130_fd_sc_hd__inv_2_x6 A VGND VNB VPB VPWR Y\n"), std::string::npos);
    EXPECT_NE(copies.subckt.find("l=150000u m=6\nX1"), std::string::npos);
    EXPECT_NE(copies.subckt.find("w=1e+06u l=150000u m=6\n.ends\n"), std::string::npos);

    std::cout << "lines that cannot be multiplied" << std::endl;
    for (const char* line : {"R0 Y A 1k\n", "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=0.15u m=2\n",
                             "+ w=1u\n", "X3 Y A other_cell\n"}) {
        auto bad = cell;
        bad.subckt.insert(bad.subckt.find(".ends"), line);
        EXPECT_THROW(opcorner::bench::parallel_copies(bad, 2), std::runtime_error) << line;
    }
    EXPECT_THROW(opcorner::bench::parallel_copies(cell, 0), std::runtime_error);
}

// One instance with m = k must switch as k separate copies, each with its own load
TEST(ParallelCopies, SameDelayAsSeparateCopies) {
    const auto [kit, library] = kit_files();
    Scratch scratch("parallel_copies");

    for (const char* name : {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"}) {
        std::cout << name << " into six copies, separate and as one instance" << std::endl;
        auto cell = opcorner::kit::read_cell(kit, name);
        auto copies = opcorner::bench::parallel_copies(cell, 6);
        std::map<std::string, std::string> nodes{{"A", "a"}, {"B", "vpwr"}, {"C", "vpwr"}, {"Y", "y"}};
        std::string deck = "* " + std::string(name) + " into six copies\n" +
                           device_library(library, "tt", kit_devices(cell.subckt)) + ".temp 25\n" + cell.subckt +
                           copies.subckt + "vvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvin a 0 pulse(0 1.8 50p 120p 120p 1n 2.5n)\n" +
                           opcorner::bench::instance("xd", cell, nodes) + "\n";
        nodes["Y"] = "w";
        deck += opcorner::bench::instance("xe", cell, nodes) + "\n";
        for (int j = 1; j <= 6; ++j) {
            auto copy_nodes = nodes;
            copy_nodes["A"] = "y";
            copy_nodes["Y"] = "z" + std::to_string(j);
            deck += opcorner::bench::instance("xc" + std::to_string(j), cell, copy_nodes) + "\ncz" + std::to_string(j) +
                    " z" + std::to_string(j) + " 0 10f\n";
        }
        nodes["A"] = "w";
        nodes["Y"] = "u";
        deck += opcorner::bench::instance("xm", copies, nodes) + "\ncu u 0 60f\n.tran 6p 2.5n 0 6p\n"
                ".measure tran sfall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
                ".measure tran mfall trig v(a) val=0.9 rise=1 targ v(w) val=0.9 fall=1\n"
                ".measure tran srise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n"
                ".measure tran mrise trig v(a) val=0.9 fall=1 targ v(w) val=0.9 rise=1\n.end\n";
        auto values = batch_measure(scratch.write(std::string(name) + ".sp", deck), {"sfall", "mfall", "srise", "mrise"});
        for (const char* edge : {"fall", "rise"}) {
            double separate = values[std::string("s") + edge], merged = values[std::string("m") + edge];
            std::cout << edge << ": separate " << separate << " s, one instance " << merged << " s" << std::endl;
            EXPECT_GT(separate, 1e-12);
            EXPECT_NEAR(merged, separate, 1e-6 * separate);
        }
    }
}

// m drivers in parallel into k copies must switch as one driver into k/m copies, so that a
// fanout bench gives h = k/m exactly
TEST(ParallelDrivers, SameDelayAsOneDriverIntoFewerCopies) {
    const auto [kit, library] = kit_files();
    Scratch scratch("parallel_drivers");

    struct Pair {
        int drivers, copies, single_copies;
    };
    for (const char* name : {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"}) {
        auto cell = opcorner::kit::read_cell(kit, name);
        std::string subckts = cell.subckt, benches;
        std::vector<std::string> added{cell.name};
        auto copies_of = [&](int count) {
            auto copies = opcorner::bench::parallel_copies(cell, count);
            if (std::find(added.begin(), added.end(), copies.name) == added.end()) {
                subckts += copies.subckt;
                added.push_back(copies.name);
            }
            return copies;
        };

        // Two benches of the same h per pair, each with its own source node and 10 fF per copy
        std::map<std::string, std::string> nodes{{"A", "a"}, {"B", "vpwr"}, {"C", "vpwr"}};
        const std::vector<Pair> pairs{{2, 8, 4}, {4, 8, 2}};
        std::string measures;
        for (std::size_t i = 0; i < pairs.size(); ++i) {
            const auto& pair = pairs[i];
            for (const char* side : {"m", "s"}) {
                int drivers = side[0] == 'm' ? pair.drivers : 1;
                int copies = side[0] == 'm' ? pair.copies : pair.single_copies;
                auto tag = std::string(side) + std::to_string(i);
                auto driver = drivers == 1 ? cell : copies_of(drivers);
                auto load = copies == 1 ? cell : copies_of(copies);
                nodes["A"] = "a";
                nodes["Y"] = "y" + tag;
                benches += opcorner::bench::instance("xd" + tag, driver, nodes) + "\n";
                nodes["A"] = "y" + tag;
                nodes["Y"] = "z" + tag;
                benches += opcorner::bench::instance("xl" + tag, load, nodes) + "\ncz" + tag + " z" + tag + " 0 " +
                           std::to_string(10 * copies) + "f\n";
                measures += ".measure tran fall" + tag + " trig v(a) val=0.9 rise=1 targ v(y" + tag +
                            ") val=0.9 fall=1\n.measure tran rise" + tag + " trig v(a) val=0.9 fall=1 targ v(y" +
                            tag + ") val=0.9 rise=1\n";
            }
        }
        std::string deck = "* " + std::string(name) + " with parallel drivers\n" +
                           device_library(library, "tt", kit_devices(cell.subckt)) + ".temp 25\n" + subckts +
                           "vvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvin a 0 pulse(0 1.8 50p 120p 120p 1n 2.5n)\n" + benches +
                           ".tran 6p 2.5n 0 6p\n" + measures + ".end\n";
        std::vector<std::string> names;
        for (std::size_t i = 0; i < pairs.size(); ++i)
            for (const char* edge : {"fall", "rise"})
                for (const char* side : {"m", "s"}) names.push_back(edge + std::string(side) + std::to_string(i));
        auto values = batch_measure(scratch.write(std::string(name) + ".sp", deck), names);
        for (std::size_t i = 0; i < pairs.size(); ++i)
            for (const char* edge : {"fall", "rise"}) {
                double merged = values[edge + std::string("m") + std::to_string(i)];
                double single = values[edge + std::string("s") + std::to_string(i)];
                std::cout << name << " " << edge << ": " << pairs[i].drivers << " drivers into " << pairs[i].copies
                          << " copies " << merged << " s, one into " << pairs[i].single_copies << " " << single
                          << " s" << std::endl;
                EXPECT_GT(single, 1e-12);
                EXPECT_NEAR(merged, single, 1e-6 * single);
            }
    }
}
