// Kit reader tests
#include "kit/kit.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;
using namespace opcorner::kit;

namespace {

const std::string library = "sky130_fd_sc_hd";

fs::path cases() { return fs::path(OPCORNER_SOURCE_DIR) / "tests" / "cases" / "kit"; }

// Fail rather than skip when the PDK is not configured
fs::path pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value) throw std::runtime_error("PDK_ROOT is not set");
    return value;
}

fs::path shipped_file(const std::string& corner) {
    return pdk_root() / "sky130A" / "libs.ref" / library / "lib" / (library + "__" + corner + ".lib");
}

const std::string liberty_folder = "sky130A/libs.ref/" + library + "/lib/";

// Liberty file of one corner, relative to the PDK root
std::string liberty_file(const std::string& stem) { return liberty_folder + library + "__" + stem + ".lib"; }

// Header of a shipped file up to its first cell group, closed by a stub cell
std::string header_text(const std::string& corner) {
    std::ifstream in(shipped_file(corner));
    if (!in) throw std::runtime_error("cannot read " + shipped_file(corner).string());
    std::string text;
    for (std::string line; std::getline(in, line);) {
        if (line.find("cell (") != std::string::npos) break;
        text += line + "\n";
    }
    return text + "    cell (\"" + library + "__inv_1\") {\n    }\n}\n";
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("text to replace not found: " + from);
    return text.replace(at, from.size(), to);
}

// Expect a KitError whose message holds every given part
void expect_error(const std::function<void()>& action, const std::vector<std::string>& parts) {
    try {
        action();
        ADD_FAILURE() << "no KitError thrown";
    } catch (const KitError& error) {
        const std::string message = error.what();
        std::cout << "  error: " << message << "\n";
        for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << "missing '" << part << "'";
    }
}

LibertyHeader read_variant(const Scratch& scratch, const std::string& text) {
    return read_liberty_header(scratch.write("variant.lib", text));
}

Kit open_scratch(const Scratch& scratch) { return open_kit(scratch.path, "sky130A", library); }

// Corner as the configuration gives it
Corner configured(const std::string& name, const std::string& process, double voltage, double temperature) {
    Corner corner;
    corner.name = name;
    corner.process = process;
    corner.voltage = voltage;
    corner.temperature = temperature;
    return corner;
}

}  // namespace

TEST(KitCorner, ParsesKitNames) {
    std::cout << "[kit] parse corner names\n";
    const Corner typical = parse_corner_name("tt_025C_1v80");
    EXPECT_EQ(typical.process, "tt");
    EXPECT_DOUBLE_EQ(typical.temperature, 25);
    EXPECT_DOUBLE_EQ(typical.voltage, 1.80);
    EXPECT_FALSE(typical.shipped);

    const Corner cold = parse_corner_name("ss_n40C_1v44");
    EXPECT_EQ(cold.process, "ss");
    EXPECT_DOUBLE_EQ(cold.temperature, -40);
    EXPECT_DOUBLE_EQ(cold.voltage, 1.44);

    const Corner hot = parse_corner_name("ff_100C_1v95");
    EXPECT_EQ(hot.process, "ff");
    EXPECT_DOUBLE_EQ(hot.temperature, 100);
    EXPECT_DOUBLE_EQ(hot.voltage, 1.95);
}

TEST(KitCorner, RejectsOtherForms) {
    for (const char* name : {"", "tt", "tt_25C_1v80x", "tt_025C_1.80", "tt_025_1v80", "TT_025C_1v80", "tt_-40C_1v80",
                             "tt_025C_1v8", "tt_025C_1v80_ccsnoise", "nokit"}) {
        std::cout << "[kit] reject corner name '" << name << "'\n";
        EXPECT_THROW(parse_corner_name(name), KitError);
    }
}

TEST(KitHeader, ReadsShippedTypical) {
    std::cout << "[kit] read the shipped tt_025C_1v80 header\n";
    const LibertyHeader header = read_liberty_header(shipped_file("tt_025C_1v80"));
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.corner.name, "tt_025C_1v80");
    EXPECT_EQ(header.corner.process, "tt");
    EXPECT_DOUBLE_EQ(header.corner.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.corner.temperature, 25);
    EXPECT_TRUE(header.corner.shipped);
    EXPECT_EQ(header.corner.liberty, shipped_file("tt_025C_1v80"));

    const Thresholds& limits = header.thresholds;
    EXPECT_EQ(limits.input_rise, 50);
    EXPECT_EQ(limits.input_fall, 50);
    EXPECT_EQ(limits.output_rise, 50);
    EXPECT_EQ(limits.output_fall, 50);
    EXPECT_EQ(limits.slew_lower_rise, 20);
    EXPECT_EQ(limits.slew_lower_fall, 20);
    EXPECT_EQ(limits.slew_upper_rise, 80);
    EXPECT_EQ(limits.slew_upper_fall, 80);
    EXPECT_EQ(limits.slew_derate, 1);

    const Units& units = header.units;
    EXPECT_EQ(units.time_unit, "1ns");
    EXPECT_EQ(units.voltage_unit, "1V");
    EXPECT_EQ(units.current_unit, "1mA");
    EXPECT_EQ(units.leakage_power_unit, "1nW");
    EXPECT_EQ(units.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(units.capacitive_load_unit, "1.0000000000, \"pf\"");
    EXPECT_DOUBLE_EQ(units.time_scale, 1e-9);
    EXPECT_DOUBLE_EQ(units.capacitance_scale, 1e-12);
}

TEST(KitHeader, RejectsGarbledAndMissingInput) {
    std::cout << "[kit] garbled threshold\n";
    expect_error([] { read_liberty_header(cases() / "garbled_threshold.lib"); },
                 {"garbled_threshold.lib", "input_threshold_pct_rise", "fifty"});

    std::cout << "[kit] header without a library group\n";
    expect_error([] { read_liberty_header(cases() / "no_library.lib"); }, {"no_library.lib", "library group"});

    std::cout << "[kit] missing file\n";
    expect_error([] { read_liberty_header(cases() / "absent.lib"); }, {"absent.lib"});
}

TEST(KitHeader, RejectsMissingFields) {
    Scratch scratch("kit");
    const std::string text = header_text("tt_025C_1v80");
    const std::vector<std::pair<std::string, std::string>> removals{
        {"    slew_derate_from_library : 1.0000000000;\n", "slew_derate_from_library"},
        {"    time_unit : \"1ns\";\n", "time_unit"},
        {"    capacitive_load_unit(1.0000000000, \"pf\");\n", "capacitive_load_unit"},
        {"        temperature : 25.000000000;\n", "temperature"},
        {"    default_operating_conditions : \"tt_025C_1v80\";\n", "default_operating_conditions"},
        {"    operating_conditions (\"tt_025C_1v80\") {", "operating_conditions (\"tt_025C_1v80\")"}};
    for (const auto& [line, field] : removals) {
        std::cout << "[kit] header without " << field << "\n";
        const std::string variant = line.back() == '{' ? replace(text, line, "    operating_conditions (\"other\") {")
                                                       : replace(text, line, "");
        expect_error([&] { read_variant(scratch, variant); }, {"variant.lib", field});
    }

    std::cout << "[kit] unknown capacitance and time units\n";
    expect_error([&] { read_variant(scratch, replace(text, "\"pf\"", "\"furlong\"")); }, {"capacitive_load_unit"});
    expect_error([&] { read_variant(scratch, replace(text, "\"1ns\"", "\"1fortnight\"")); }, {"time_unit"});
    std::cout << "[kit] 10ps time unit\n";
    EXPECT_DOUBLE_EQ(read_variant(scratch, replace(text, "\"1ns\"", "\"10ps\"")).units.time_scale, 1e-11);

    std::cout << "[kit] a field after the first cell group is not read\n";
    const std::string moved = replace(replace(text, "    slew_derate_from_library : 1.0000000000;\n", ""),
                                      "    }\n}\n", "    }\n    slew_derate_from_library : 1.0000000000;\n}\n");
    expect_error([&] { read_variant(scratch, moved); }, {"slew_derate_from_library"});
}

TEST(KitHeader, ChecksRanges) {
    Scratch scratch("kit");
    const std::string text = header_text("tt_025C_1v80");
    const std::string rise = "input_threshold_pct_rise : 50.000000000;";
    auto with = [&](const std::string& from, const std::string& to) { return read_variant(scratch, replace(text, from, to)); };

    std::cout << "[kit] threshold at and just past 0 and 100 percent\n";
    EXPECT_EQ(with(rise, "input_threshold_pct_rise : 100;").thresholds.input_rise, 100);
    EXPECT_EQ(with(rise, "input_threshold_pct_rise : 0;").thresholds.input_rise, 0);
    expect_error([&] { with(rise, "input_threshold_pct_rise : 100.001;"); }, {"threshold"});
    expect_error([&] { with(rise, "input_threshold_pct_rise : -0.001;"); }, {"threshold"});

    std::cout << "[kit] slew lower threshold just below and at the upper one\n";
    const std::string lower = "slew_lower_threshold_pct_fall : 20.000000000;";
    EXPECT_EQ(with(lower, "slew_lower_threshold_pct_fall : 79.999;").thresholds.slew_lower_fall, 79.999);
    expect_error([&] { with(lower, "slew_lower_threshold_pct_fall : 80;"); }, {"slew_lower_threshold_pct_fall"});

    std::cout << "[kit] derate just above and at zero\n";
    const std::string derate = "slew_derate_from_library : 1.0000000000;";
    EXPECT_EQ(with(derate, "slew_derate_from_library : 0.001;").thresholds.slew_derate, 0.001);
    expect_error([&] { with(derate, "slew_derate_from_library : 0;"); }, {"slew_derate_from_library"});
}

TEST(KitOpen, ListsShippedCorners) {
    std::cout << "[kit] open sky130A " << library << "\n";
    const Kit kit = open_kit(pdk_root(), "sky130A", library);
    EXPECT_EQ(kit.root, pdk_root() / "sky130A");
    EXPECT_TRUE(fs::is_regular_file(kit.model_library()));
    EXPECT_TRUE(fs::is_regular_file(kit.lef()));
    EXPECT_TRUE(fs::is_regular_file(kit.spice()));

    // 18 files, two of them ccsnoise views of corners that also have a plain file
    ASSERT_EQ(kit.headers.size(), 16u);
    for (std::size_t i = 0; i < kit.headers.size(); ++i) {
        const Corner& corner = kit.headers[i].corner;
        if (i) {
            EXPECT_LT(kit.headers[i - 1].corner.name, corner.name);
        }
        const Corner named = parse_corner_name(corner.name);
        EXPECT_EQ(corner.process, named.process) << corner.name;
        EXPECT_DOUBLE_EQ(corner.voltage, named.voltage) << corner.name;
        EXPECT_DOUBLE_EQ(corner.temperature, named.temperature) << corner.name;
        EXPECT_EQ(corner.liberty.filename().string().find("ccsnoise"), std::string::npos) << corner.name;
    }

    std::cout << "[kit] shipped and unshipped corners\n";
    ASSERT_NE(kit.shipped("tt_025C_1v80"), nullptr);
    EXPECT_EQ(kit.shipped("tt_025C_1v80")->corner.liberty, shipped_file("tt_025C_1v80"));
    ASSERT_NE(kit.shipped("ff_n40C_1v95"), nullptr);
    EXPECT_EQ(kit.shipped("ff_n40C_1v95")->corner.liberty, shipped_file("ff_n40C_1v95"));
    EXPECT_EQ(kit.shipped("tt_025C_1v40"), nullptr);
    EXPECT_EQ(kit.shipped("tt_125C_1v80"), nullptr);
    EXPECT_EQ(kit.thresholds.slew_upper_rise, 80);
    EXPECT_EQ(kit.units.time_unit, "1ns");
}

TEST(KitOpen, RejectsMissingRootKitAndFiles) {
    Scratch scratch("kit");
    std::cout << "[kit] missing PDK root\n";
    expect_error([&] { open_kit(scratch.path / "absent", "sky130A", library); }, {"absent"});
    expect_error([&] { open_kit({}, "sky130A", library); }, {"PDK root"});

    std::cout << "[kit] kit nokit\n";
    expect_error([] { open_kit(pdk_root(), "nokit", library); }, {"nokit"});

    std::cout << "[kit] kit without a Liberty folder\n";
    fs::create_directories(scratch.path / "sky130A");
    expect_error([&] { open_scratch(scratch); }, {"Liberty"});

    std::cout << "[kit] Liberty folder without a Liberty file\n";
    scratch.write(liberty_folder + "README", "no libraries here\n");
    expect_error([&] { open_scratch(scratch); }, {"no Liberty file"});
}

TEST(KitOpen, NamesTheDifferingHeader) {
    const std::string typical = header_text("tt_025C_1v80");
    const std::string fast = header_text("ff_n40C_1v95");
    const std::string slow = header_text("ss_n40C_1v44");
    const std::string field = "output_threshold_pct_rise : 50.000000000;";
    const std::string changed = "output_threshold_pct_rise : 40.000000000;";
    auto file = [](const Scratch& scratch, const std::string& corner) { return scratch.path / liberty_file(corner); };

    {
        std::cout << "[kit] two agreeing headers open\n";
        Scratch scratch("kit");
        scratch.write(liberty_file("tt_025C_1v80"), typical);
        scratch.write(liberty_file("ff_n40C_1v95"), fast);
        const Kit kit = open_scratch(scratch);
        ASSERT_EQ(kit.headers.size(), 2u);
        EXPECT_EQ(kit.headers[0].corner.name, "ff_n40C_1v95");
    }
    {
        std::cout << "[kit] two headers, one threshold changed\n";
        Scratch scratch("kit");
        scratch.write(liberty_file("tt_025C_1v80"), replace(typical, field, changed));
        scratch.write(liberty_file("ff_n40C_1v95"), fast);
        expect_error([&] { open_scratch(scratch); },
                     {"output_threshold_pct_rise", "__tt_025C_1v80.lib", "__ff_n40C_1v95.lib"});
    }
    for (const std::string odd : {"ff_n40C_1v95", "tt_025C_1v80"}) {
        std::cout << "[kit] three headers, " << odd << " changed\n";
        Scratch scratch("kit");
        scratch.write(liberty_file("tt_025C_1v80"), odd == "tt_025C_1v80" ? replace(typical, field, changed) : typical);
        scratch.write(liberty_file("ff_n40C_1v95"), odd == "ff_n40C_1v95" ? replace(fast, field, changed) : fast);
        scratch.write(liberty_file("ss_n40C_1v44"), slow);
        try {
            open_scratch(scratch);
            ADD_FAILURE() << "no KitError thrown";
        } catch (const KitError& error) {
            std::cout << "  error: " << error.what() << "\n";
            EXPECT_EQ(std::string(error.what()).rfind(file(scratch, odd).string() + ":", 0), 0u);
        }
    }
    {
        std::cout << "[kit] derate and capacitance unit changed\n";
        Scratch scratch("kit");
        scratch.write(liberty_file("tt_025C_1v80"), typical);
        scratch.write(liberty_file("ff_n40C_1v95"),
                      replace(fast, "slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.5;"));
        expect_error([&] { open_scratch(scratch); }, {"slew_derate_from_library"});
        scratch.write(liberty_file("ff_n40C_1v95"), replace(fast, "\"pf\"", "\"ff\""));
        expect_error([&] { open_scratch(scratch); }, {"capacitive_load_unit"});
    }
}

TEST(KitOpen, PrefersPlainFileAndChecksNames) {
    Scratch scratch("kit");
    const std::string fast = header_text("ff_n40C_1v95");
    auto file = [&](const std::string& stem) { return scratch.path / liberty_file(stem); };

    // The ccsnoise copy carries a changed threshold, so reading it would fail the open
    std::cout << "[kit] plain and ccsnoise views of one corner, ccsnoise only for another\n";
    scratch.write(liberty_file("ff_n40C_1v95"), fast);
    scratch.write(liberty_file("ff_n40C_1v95_ccsnoise"),
                  replace(fast, "input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : 45.000000000;"));
    scratch.write(liberty_file("tt_025C_1v80_ccsnoise"), header_text("tt_025C_1v80"));
    const Kit kit = open_scratch(scratch);
    ASSERT_EQ(kit.headers.size(), 2u);
    EXPECT_EQ(kit.shipped("ff_n40C_1v95")->corner.liberty, file("ff_n40C_1v95"));
    EXPECT_EQ(kit.shipped("tt_025C_1v80")->corner.liberty, file("tt_025C_1v80_ccsnoise"));

    std::cout << "[kit] file name and default_operating_conditions disagree\n";
    scratch.write(liberty_file("tt_100C_1v80"), header_text("tt_025C_1v80"));
    expect_error([&] { open_scratch(scratch); }, {"__tt_100C_1v80.lib", "default_operating_conditions"});
}

TEST(KitCell, ReadsInverterAndNand) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);

    std::cout << "[kit] read inv_2\n";
    const CellView inv = read_cell(kit, library + "__inv_2");
    EXPECT_NEAR(inv.width_um, 1.38, 1e-9);
    EXPECT_NEAR(inv.height_um, 2.72, 1e-9);
    EXPECT_EQ(inv.inputs(), std::vector<std::string>{"A"});
    EXPECT_EQ(inv.outputs(), std::vector<std::string>{"Y"});
    EXPECT_EQ(inv.subckt_ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(inv.subckt.rfind(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n", 0), 0u);
    EXPECT_EQ(inv.subckt.substr(inv.subckt.size() - 6), ".ends\n");
    EXPECT_EQ(inv.netlist, kit.spice());
    for (const auto& pin : inv.pins) {
        if (pin.name.front() != 'V') continue;
        EXPECT_EQ(pin.use, pin.name == "VGND" || pin.name == "VNB" ? "ground" : "power") << pin.name;
        EXPECT_EQ(pin.direction, "inout") << pin.name;
    }

    std::cout << "[kit] read nand3_1\n";
    const CellView nand = read_cell(kit, library + "__nand3_1");
    EXPECT_NEAR(nand.width_um, 1.84, 1e-9);
    EXPECT_NEAR(nand.height_um, 2.72, 1e-9);
    EXPECT_NEAR(nand.area(), 1.84 * 2.72, 1e-9);
    EXPECT_EQ(nand.inputs(), (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(nand.outputs(), std::vector<std::string>{"Y"});
    EXPECT_EQ(nand.subckt_ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_NE(nand.subckt.find("X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u"), std::string::npos);

    std::cout << "[kit] read a subcircuit whose port list continues on a + line\n";
    const CellView isolator = read_cell(kit, library + "__lpflow_isobufsrckapwr_16");
    EXPECT_EQ(isolator.subckt_ports.size(), 8u);
    EXPECT_EQ(isolator.subckt_ports.back(), "X");

    std::cout << "[kit] missing cell\n";
    expect_error([&] { read_cell(kit, library + "__nocell_1"); }, {"nocell_1", "LEF"});
    expect_error([&] { read_cell(kit, "nand3_1"); }, {"nand3_1"});
}

TEST(KitCell, AppliesOverrideNetlist) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);
    const std::string cell = library + "__nand3_1";

    std::cout << "[kit] override with the same ports\n";
    const CellView view = read_cell(kit, cell, cases() / "nand3_1_override.spice");
    EXPECT_EQ(view.netlist, cases() / "nand3_1_override.spice");
    EXPECT_EQ(view.subckt_ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_NE(view.subckt.find("w=1300000u"), std::string::npos);
    EXPECT_EQ(view.subckt.rfind(".subckt " + cell, 0), 0u);
    EXPECT_NEAR(view.area(), 1.84 * 2.72, 1e-9);

    std::cout << "[kit] override errors\n";
    expect_error([&] { read_cell(kit, cell, cases() / "nand3_1_swapped_ports.spice"); }, {"ports"});
    expect_error([&] { read_cell(kit, cell, cases() / "nand3_2_only.spice"); }, {"nand3_2_only.spice", cell});
    expect_error([&] { read_cell(kit, cell, cases() / "nand3_1_no_ends.spice"); }, {".ends"});
    expect_error([&] { read_cell(kit, cell, cases() / "absent.spice"); }, {"absent.spice"});
}

TEST(KitCell, RejectsBrokenViews) {
    Scratch scratch("kit");
    Kit kit;
    kit.name = "sky130A";
    kit.library = library;
    kit.root = scratch.path / "sky130A";
    fs::create_directories(kit.lef().parent_path());
    fs::create_directories(kit.spice().parent_path());
    fs::copy_file(cases() / "scratch.lef", kit.lef());
    fs::copy_file(cases() / "scratch.spice", kit.spice());

    const std::vector<std::pair<std::string, std::string>> broken{
        {"inv_1", "SPICE"}, {"buf_1", "differ"}, {"clkinv_1", "SIZE"}, {"clkbuf_1", "DIRECTION"}, {"nocell_1", "LEF"}};
    for (const auto& [cell, part] : broken) {
        std::cout << "[kit] broken view " << cell << "\n";
        expect_error([&] { read_cell(kit, library + "__" + cell); }, {cell, part});
    }

    std::cout << "[kit] missing LEF\n";
    fs::remove(kit.lef());
    expect_error([&] { read_cell(kit, library + "__inv_1"); }, {"LEF"});
}

TEST(KitModels, ListsSections) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);
    std::cout << "[kit] sections of " << kit.model_library() << "\n";
    const std::vector<std::string> sections = model_sections(kit.model_library());
    std::cout << "  " << sections.size() << " sections\n";
    ASSERT_FALSE(sections.empty());
    EXPECT_EQ(sections.front(), "tt");
    for (const char* process : {"ss", "ff", "sf", "fs"})
        EXPECT_NE(std::find(sections.begin(), sections.end(), process), sections.end()) << process;

    std::cout << "[kit] missing model library\n";
    expect_error([] { model_sections(cases() / "absent.lib.spice"); }, {"absent.lib.spice"});

    Scratch scratch("kit");
    std::cout << "[kit] comments, upper case and an included library\n";
    const fs::path mixed = scratch.write("mixed.lib.spice",
                                         "* .lib commented\n.LIB ss $ slow\n.lib \"other.lib.spice\" tt\n.endl ss\n\n"
                                         ".lib ff\n.endl\n");
    EXPECT_EQ(model_sections(mixed), (std::vector<std::string>{"ss", "ff"}));

    const std::vector<std::pair<std::string, std::vector<std::string>>> garbled{
        {".lib tt\n.param corner_factor=1\n", {"section tt", "not closed"}},
        {".param corner_factor=1\n.endl tt\n", {"line 2", "outside a section"}},
        {".lib tt\n.lib ss\n.endl ss\n.endl tt\n", {"line 2", "inside section tt"}},
        {".lib tt\n.endl ss\n", {"line 2", "closes section tt"}},
        {".lib tt\n.endl tt\n.lib tt\n.endl tt\n", {"line 3", "twice"}},
        {".lib \"other.lib.spice\" tt\n", {"no .lib section"}},
        {"", {"no .lib section"}}};
    for (const auto& [text, parts] : garbled) {
        std::cout << "[kit] garbled model library, expecting '" << parts.back() << "'\n";
        expect_error([&] { model_sections(scratch.write("garbled.lib.spice", text)); }, parts);
    }
}

TEST(KitCheck, SupplyLimits) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);

    std::cout << "[kit] new corner at 1.95 V\n";
    EXPECT_NO_THROW(check_corner(kit, configured("tt_025C_1v95", "tt", 1.95, 25), true));

    std::cout << "[kit] new corner at 1.96 V\n";
    expect_error([&] { check_corner(kit, configured("tt_025C_1v96", "tt", 1.96, 25), true); },
                 {"tt_025C_1v96", "1.96 V", "1.95 V"});

    std::cout << "[kit] new corner at 0 V\n";
    expect_error([&] { check_corner(kit, configured("tt_025C_0v00", "tt", 0, 25), true); },
                 {"tt_025C_0v00", "not above 0 V"});
}

TEST(KitCheck, TemperatureLimits) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);

    std::cout << "[kit] new corner at 125 C\n";
    EXPECT_NO_THROW(check_corner(kit, configured("tt_125C_1v80", "tt", 1.8, 125), true));

    std::cout << "[kit] new corner at 125.5 C\n";
    expect_error([&] { check_corner(kit, configured("tt_125C_1v80", "tt", 1.8, 125.5), true); },
                 {"tt_125C_1v80", "125.5 C", "-40 to 125 C"});

    std::cout << "[kit] new corner at -40 C\n";
    EXPECT_NO_THROW(check_corner(kit, configured("tt_n40C_1v80", "tt", 1.8, -40), true));

    std::cout << "[kit] new corner at -40.5 C\n";
    expect_error([&] { check_corner(kit, configured("tt_n40C_1v80", "tt", 1.8, -40.5), true); },
                 {"tt_n40C_1v80", "-40.5 C", "-40 to 125 C"});
}

TEST(KitCheck, RejectsUnknownProcess) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);
    std::cout << "[kit] new corner of process nokit\n";
    expect_error([&] { check_corner(kit, configured("nokit_025C_1v80", "nokit", 1.8, 25), true); },
                 {"nokit_025C_1v80", "process nokit", "sky130.lib.spice"});
}

TEST(KitCheck, ComparesWithShippedCorners) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);

    std::cout << "[kit] new corner at the values of tt_100C_1v80\n";
    expect_error([&] { check_corner(kit, configured("tt_hot_1v80", "tt", 1.8, 100), true); },
                 {"tt_hot_1v80", "__tt_100C_1v80.lib"});
    expect_error([&] { check_corner(kit, configured("tt_hot_1v80", "tt", 1.8, 100 + 5e-10), true); },
                 {"tt_hot_1v80", "__tt_100C_1v80.lib"});

    std::cout << "[kit] new corner 1e-6 C away from tt_100C_1v80\n";
    EXPECT_NO_THROW(check_corner(kit, configured("tt_hot_1v80", "tt", 1.8, 100 + 1e-6), true));

    std::cout << "[kit] new corner under the name of a shipped one\n";
    expect_error([&] { check_corner(kit, configured("tt_100C_1v80", "tt", 1.4, 100), true); },
                 {"tt_100C_1v80", "__tt_100C_1v80.lib"});

    std::cout << "[kit] shipped corner that the kit does not ship\n";
    expect_error([&] { check_corner(kit, configured("tt_025C_1v40", "tt", 1.4, 25), false); },
                 {"tt_025C_1v40", "no Liberty file", "tt, 1.4 V, 25 C"});

    std::cout << "[kit] shipped corner at other values than its file\n";
    expect_error([&] { check_corner(kit, configured("tt_025C_1v80", "tt", 1.7, 25), false); },
                 {"tt_025C_1v80", "__tt_025C_1v80.lib", "tt, 1.8 V, 25 C"});

    std::cout << "[kit] shipped corner under another name\n";
    expect_error([&] { check_corner(kit, configured("typical", "tt", 1.8, 25), false); },
                 {"typical", "__tt_025C_1v80.lib"});
}

TEST(KitCheck, PassesConfiguredCorners) {
    const Kit kit = open_kit(pdk_root(), "sky130A", library);
    const std::vector<std::pair<Corner, bool>> corners{{configured("tt_025C_1v80", "tt", 1.80, 25), false},
                                                       {configured("tt_025C_1v40", "tt", 1.40, 25), true},
                                                       {configured("tt_125C_1v80", "tt", 1.80, 125), true}};
    for (const auto& [corner, is_new] : corners) {
        std::cout << "[kit] " << corner.name << " configured as " << (is_new ? "new" : "shipped") << "\n";
        EXPECT_NO_THROW(check_corner(kit, corner, is_new));
        EXPECT_EQ(corner_status(kit, corner), is_new ? "new" : "shipped");
    }
}
