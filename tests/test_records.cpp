// Record and configuration tests
#include "bench/bench.h"
#include "bench/config.h"
#include "bench/records.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <cmath>
#include <iostream>
#include <sstream>
#include <utility>

namespace fs = std::filesystem;
using namespace opcorner::bench;

namespace {

const std::string header = "kind,set,pin,output,side,input_edge,output_edge,slew_ps,load_ff,value";

fs::path repository_config() { return fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml"; }

// Replaces the whole line that starts with key
std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream in(text);
    std::string out;
    bool found = false;
    for (std::string current; std::getline(in, current);) {
        if (current.rfind(key, 0) == 0) {
            found = true;
            if (!line.empty()) out += line + "\n";
            continue;
        }
        out += current + "\n";
    }
    if (!found) throw std::runtime_error("configuration has no line starting with " + key);
    return out;
}

// Replaces every [[corner]] table with the given ones
std::string replace_corners(const std::string& text, const std::string& corners) {
    std::istringstream in(text);
    std::string out;
    bool inside = false, placed = false;
    for (std::string current; std::getline(in, current);) {
        if (current.rfind("[[corner]]", 0) == 0) {
            inside = true;
            if (!placed) out += corners;
            placed = true;
            continue;
        }
        if (current.rfind("[", 0) == 0) inside = false;
        if (!inside) out += current + "\n";
    }
    if (!placed) throw std::runtime_error("configuration has no [[corner]] table");
    return out;
}

std::string corner_table(const std::string& name, const std::string& kind_line) {
    return "[[corner]]\nname = \"" + name + "\"\nprocess = \"tt\"\nvdd = 1.40\ntemperature = 25\n" + kind_line +
           "\nrole = \"low supply\"\n\n";
}

// Expect a ConfigError whose message names the corner
void expect_corner_error(const fs::path& path, const std::string& corner) {
    try {
        read_config(path);
        ADD_FAILURE() << "no ConfigError thrown";
    } catch (const ConfigError& error) {
        std::cout << "  error: " << error.what() << std::endl;
        EXPECT_NE(std::string(error.what()).find("corner " + corner), std::string::npos);
    }
}

}  // namespace

// Measurement records

TEST(Records, RoundTrip) {
    Scratch scratch("records");
    const std::vector<Record> records{
        {"delay", "grid", "A", "Y", "B=1", "rise", "fall", 71.92, 14.125, 23.456789},
        {"capacitance", "reference", "B", "", "A=0", "fall", "", 71.92, 3.8, 3.25322692},
    };
    auto path = scratch.path / "run" / "measurements.csv";
    std::cout << "writing " << records.size() << " records" << std::endl;
    write_records(path, records);

    std::cout << "reading them back" << std::endl;
    auto back = read_records(path);
    ASSERT_EQ(back.size(), records.size());
    for (std::size_t i = 0; i < records.size(); ++i) {
        const auto &a = records[i], &b = back[i];
        EXPECT_EQ(a.kind, b.kind);
        EXPECT_EQ(a.set, b.set);
        EXPECT_EQ(a.pin, b.pin);
        EXPECT_EQ(a.output, b.output);
        EXPECT_EQ(a.side, b.side);
        EXPECT_EQ(a.input_edge, b.input_edge);
        EXPECT_EQ(a.output_edge, b.output_edge);
        EXPECT_DOUBLE_EQ(a.slew_ps, b.slew_ps);
        EXPECT_DOUBLE_EQ(a.load_ff, b.load_ff);
        EXPECT_DOUBLE_EQ(a.value, b.value);
    }
}

TEST(Records, GarbledFilesThrow) {
    Scratch scratch("records");
    std::cout << "missing file" << std::endl;
    EXPECT_THROW(read_records(scratch.path / "absent.csv"), std::runtime_error);

    std::cout << "wrong header" << std::endl;
    auto path = scratch.write("header.csv", "kind,set,pin,output,side,input_edge,output_edge,slew,load,value\n");
    EXPECT_THROW(read_records(path), std::runtime_error);

    std::cout << "row with 9 fields" << std::endl;
    path = scratch.write("short.csv", header + "\ndelay,grid,A,Y,,rise,fall,71.92,14.1\n");
    EXPECT_THROW(read_records(path), std::runtime_error);

    std::cout << "garbled numbers" << std::endl;
    for (const char* value : {"23.4x", "abc", "", "nan", "inf", " 23.4", "\t23.4"}) {
        path = scratch.write("number.csv", header + "\ndelay,grid,A,Y,,rise,fall,71.92,14.1," + value + "\n");
        EXPECT_THROW(read_records(path), std::runtime_error) << "value '" << value << "'";
    }
}

TEST(Records, NonFiniteNumbersAreNotWritten) {
    Scratch scratch("records");
    const Record good{"delay", "grid", "A", "Y", "B=1", "rise", "fall", 71.92, 14.125, 23.5};
    const auto path = scratch.path / "measurements.csv";
    write_records(path, {good});
    for (double bad : {std::nan(""), double(INFINITY), -double(INFINITY)}) {
        std::cout << "value " << bad << " in the second record" << std::endl;
        auto record = good;
        record.value = bad;
        EXPECT_THROW(write_records(path, {good, record}), std::runtime_error);
        record = good;
        record.load_ff = bad;
        EXPECT_THROW(write_records(path, {good, record}), std::runtime_error);
    }
    std::cout << "the earlier file is kept" << std::endl;
    EXPECT_EQ(read_records(path).size(), 1u);
}

TEST(Records, RowsWithExtraFieldsThrow) {
    Scratch scratch("records");
    std::cout << "row with 11 fields" << std::endl;
    auto path = scratch.write("long.csv", header + "\ndelay,grid,A,Y,,rise,fall,71.92,14.1,23.4,5\n");
    EXPECT_THROW(read_records(path), std::runtime_error);

    std::cout << "row with a trailing comma" << std::endl;
    path = scratch.write("trailing.csv", header + "\ndelay,grid,A,Y,,rise,fall,71.92,14.1,23.4,\n");
    EXPECT_THROW(read_records(path), std::runtime_error);

    std::cout << "unquoted side state A=1,B=0" << std::endl;
    path = scratch.write("side.csv", header + "\ndelay,grid,A,Y,A=1,B=0,rise,fall,71.92,14.1,23.4\n");
    EXPECT_THROW(read_records(path), std::runtime_error);
}

TEST(Records, LabelsWithSeparatorsThrow) {
    Scratch scratch("records");
    const Record good{"delay", "grid", "A", "Y", "B=1", "rise", "fall", 71.92, 14.125, 23.5};

    std::cout << "side state A=1,B=0 in the second record" << std::endl;
    auto bad = good;
    bad.side = "A=1,B=0";
    const auto fresh = scratch.path / "fresh" / "measurements.csv";
    try {
        write_records(fresh, {good, bad});
        ADD_FAILURE() << "write_records accepted a comma in the side field";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        std::cout << "  " << message << std::endl;
        EXPECT_NE(message.find("side field"), std::string::npos);
        EXPECT_NE(message.find("record 2"), std::string::npos);
        EXPECT_NE(message.find("A=1,B=0"), std::string::npos);
    }
    EXPECT_FALSE(fs::exists(fresh));

    std::cout << "earlier file left as it was" << std::endl;
    const auto earlier = scratch.path / "earlier" / "measurements.csv";
    write_records(earlier, {good});
    const auto before = read_text(earlier);
    EXPECT_THROW(write_records(earlier, {bad}), std::runtime_error);
    EXPECT_EQ(read_text(earlier), before);

    std::cout << "comma, quote and line breaks in every label" << std::endl;
    const std::pair<const char*, std::string Record::*> labels[] = {
        {"kind", &Record::kind},     {"set", &Record::set},   {"pin", &Record::pin},
        {"output", &Record::output}, {"side", &Record::side}, {"input_edge", &Record::input_edge},
        {"output_edge", &Record::output_edge},
    };
    for (const auto& [name, member] : labels) {
        for (const char* text : {"a,b", "a\"b", "a\nb", "a\rb", ","}) {
            auto record = good;
            record.*member = text;
            try {
                write_records(fresh, {record});
                ADD_FAILURE() << "write_records accepted the " << name << " field";
            } catch (const std::runtime_error& error) {
                EXPECT_NE(std::string(error.what()).find(std::string(name) + " field"), std::string::npos)
                    << error.what();
            }
        }
    }
    EXPECT_FALSE(fs::exists(fresh));
}

// Run configuration

TEST(Records, RepositoryConfig) {
    std::cout << "reading " << repository_config().filename().string() << std::endl;
    auto config = read_config(repository_config());
    const std::vector<CornerSpec> expected{{"tt_025C_1v80", "tt", "", 1.80, 25, "shipped"},
                                           {"tt_025C_1v40", "tt", "", 1.40, 25, "new"},
                                           {"tt_125C_1v80", "tt", "", 1.80, 125, "new"}};
    ASSERT_EQ(config.corners.size(), expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i) {
        const auto& corner = config.corners[i];
        std::cout << "corner " << corner.name << " at " << corner.vdd << " V, " << corner.temperature << " C, "
                  << corner.kind << std::endl;
        EXPECT_EQ(corner.name, expected[i].name);
        EXPECT_EQ(corner.process, expected[i].process);
        EXPECT_DOUBLE_EQ(corner.vdd, expected[i].vdd);
        EXPECT_DOUBLE_EQ(corner.temperature, expected[i].temperature);
        EXPECT_EQ(corner.kind, expected[i].kind) << corner.name;
    }
    EXPECT_EQ(&config.corner("tt_125C_1v80"), &config.corners[2]);

    std::cout << "unknown corner nokit_corner" << std::endl;
    EXPECT_THROW(config.corner("nokit_corner"), ConfigError);
}

TEST(Records, BrokenConfigsThrow) {
    Scratch scratch("records");
    const auto text = read_text(repository_config());

    std::cout << "missing settle_ps" << std::endl;
    auto path = write_config(scratch, "missing.toml", replace_line(text, "settle_ps", ""));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "vdd given as text" << std::endl;
    path = write_config(scratch, "type.toml", replace_line(text, "vdd", "vdd = \"1.80\""));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "slew factors not rising" << std::endl;
    path = write_config(scratch, "falling.toml", replace_line(text, "slew_factors", "slew_factors = [0.25, 0.125, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);
    path = write_config(scratch, "repeated.toml", replace_line(text, "slew_factors", "slew_factors = [0.25, 0.25, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "negative effort" << std::endl;
    path = write_config(scratch, "negative.toml", replace_line(text, "effort", "effort = [-0.25, 0.5, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "corner kinds shipped and new" << std::endl;
    path = write_config(scratch, "kinds.toml", replace_corners(text, corner_table("tt_025C_1v80", "kind = \"shipped\"") +
                                                             corner_table("tt_025C_1v40", "kind = \"new\"")));
    const auto kinds = read_config(path);
    ASSERT_EQ(kinds.corners.size(), 2u);
    EXPECT_EQ(kinds.corners[0].kind, "shipped");
    EXPECT_EQ(kinds.corners[1].kind, "new");

    std::cout << "corner without a kind" << std::endl;
    path = write_config(scratch, "no_kind.toml", replace_corners(text, corner_table("tt_025C_1v80", "kind = \"shipped\"") +
                                                               corner_table("tt_025C_1v40", "")));
    expect_corner_error(path, "tt_025C_1v40");

    for (const char* kind : {"\"New\"", "\"unshipped\"", "\"\"", "1"}) {
        std::cout << "corner of kind " << kind << std::endl;
        const std::string table = corner_table("tt_025C_1v40", "kind = " + std::string(kind));
        path = write_config(scratch, "wrong_kind.toml", replace_corners(text, table));
        expect_corner_error(path, "tt_025C_1v40");
    }

    std::cout << "text that is not TOML" << std::endl;
    path = write_config(scratch, "garbled.toml", "[kit\nvariant = = sky130A\n");
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "missing file" << std::endl;
    EXPECT_THROW(read_config(scratch.path / "absent.toml"), ConfigError);
}

// Replaces the line that starts with key inside one [section] only
std::string replace_in_section(const std::string& text, const std::string& section, const std::string& key,
                               const std::string& line) {
    auto start = text.find("[" + section + "]\n");
    if (start == std::string::npos) throw std::runtime_error("configuration has no section " + section);
    auto end = text.find("\n[", start + 1);
    auto part = text.substr(start, end == std::string::npos ? std::string::npos : end + 1 - start);
    return text.substr(0, start) + replace_line(part, key, line) +
           (end == std::string::npos ? "" : text.substr(end + 1));
}

TEST(Config, FanoutSectionChecked) {
    Scratch scratch("config_fanout");
    const auto text = read_text(repository_config());
    const auto config = read_config(repository_config());
    EXPECT_GT(config.fanout.settle_s_ref, 0);

    struct Case {
        const char* what;
        std::string key, line;
    };
    for (const Case& c : {Case{"no settle time", "settle_s_ref", ""},
                          Case{"a settle time of zero", "settle_s_ref", "settle_s_ref = 0"},
                          Case{"no slew at s_ref", "slew_factors", "slew_factors = [0.125, 0.25, 2]"},
                          Case{"three fit efforts", "fit_efforts", "fit_efforts = [\"1\", \"2\", \"4\"]"},
                          Case{"no fit effort at 1", "fit_efforts", "fit_efforts = [\"1/4\", \"1/2\", \"2\", \"4\"]"},
                          Case{"an unseen effort among the fit", "unseen_efforts", "unseen_efforts = [\"3/8\", \"4\"]"},
                          Case{"a study effort among the unseen", "study_efforts", "study_efforts = [\"1/3\", \"3\"]"},
                          Case{"the check among the fit", "check_effort", "check_effort = \"4\""},
                          Case{"efforts out of order", "unseen_efforts", "unseen_efforts = [\"3/4\", \"3/8\"]"},
                          Case{"an effort as a number", "unseen_efforts", "unseen_efforts = [0.375, 0.75]"},
                          Case{"an effort not in lowest terms", "unseen_efforts", "unseen_efforts = [\"6/16\"]"},
                          Case{"an effort of one driver written as /1", "unseen_efforts", "unseen_efforts = [\"3/1\"]"},
                          Case{"an effort of no driver", "unseen_efforts", "unseen_efforts = [\"3/0\"]"},
                          Case{"a garbled effort", "unseen_efforts", "unseen_efforts = [\"3/8x\"]"},
                          Case{"a negative effort", "unseen_efforts", "unseen_efforts = [\"-3/8\"]"},
                          Case{"an unknown bend", "bend_delay", "bend_delay = \"cube h\""},
                          Case{"no slew bend", "bend_slew", ""},
                          Case{"ring cells as text", "ring_cells", "ring_cells = \"inv_2\""}}) {
        std::cout << c.what << std::endl;
        auto path = write_config(scratch, "fanout.toml", replace_in_section(text, "fanout", c.key, c.line));
        EXPECT_THROW(read_config(path), ConfigError) << c.what;
    }

    std::cout << "a settle time just above zero" << std::endl;
    auto path = write_config(scratch, "small.toml", replace_in_section(text, "fanout", "settle_s_ref", "settle_s_ref = 0.001"));
    EXPECT_DOUBLE_EQ(read_config(path).fanout.settle_s_ref, 0.001);

    std::cout << "efforts as drivers and copies" << std::endl;
    auto effort = opcorner::bench::parse_effort("3/8");
    EXPECT_EQ(effort.copies, 3);
    EXPECT_EQ(effort.drivers, 8);
    EXPECT_DOUBLE_EQ(effort.h(), 0.375);
    EXPECT_EQ(effort.text(), "3/8");
    EXPECT_EQ(opcorner::bench::parse_effort("16").drivers, 1);
    EXPECT_EQ(config.fanout.line_efforts(),
              (std::vector<double>{0.25, 0.375, 0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16}));
}

TEST(Config, CapacitanceSectionChecked) {
    Scratch scratch("config_capacitance");
    const auto text = read_text(repository_config());
    const auto config = read_config(repository_config());
    std::cout << "spread copies " << config.capacitance_spread_copies.front() << " and "
              << config.capacitance_spread_copies.back() << ", " << config.capacitance_study_drivers.size()
              << " study drivers" << std::endl;
    EXPECT_EQ(config.capacitance_spread_copies, (std::vector<int>{1, 8}));
    EXPECT_EQ(config.capacitance_study_drivers.size(), 4u);

    struct Case {
        const char* what;
        std::string key, line;
    };
    for (const Case& c :
         {Case{"no spread copies", "spread_copies", ""},
          Case{"the configured count among the spread", "spread_copies", "spread_copies = [1, 4]"},
          Case{"both counts below the configured one", "spread_copies", "spread_copies = [1, 3]"},
          Case{"both counts above the configured one", "spread_copies", "spread_copies = [5, 8]"},
          Case{"a fractional count", "spread_copies", "spread_copies = [1, 7.5]"},
          Case{"a zero count", "spread_copies", "spread_copies = [0, 8]"},
          Case{"a negative count", "spread_copies", "spread_copies = [-1, 8]"},
          Case{"counts falling", "spread_copies", "spread_copies = [8, 1]"},
          Case{"one count", "spread_copies", "spread_copies = [1]"},
          Case{"three counts", "spread_copies", "spread_copies = [1, 2, 8]"},
          Case{"counts as text", "spread_copies", "spread_copies = \"1, 8\""},
          Case{"no study drivers", "study_drivers", ""},
          Case{"study drivers without the reference", "study_drivers",
               "study_drivers = [\"sky130_fd_sc_hd__inv_1\", \"sky130_fd_sc_hd__inv_4\"]"},
          Case{"a study driver twice", "study_drivers",
               "study_drivers = [\"sky130_fd_sc_hd__inv_2\", \"sky130_fd_sc_hd__inv_4\", \"sky130_fd_sc_hd__inv_4\"]"},
          Case{"a study driver as a number", "study_drivers", "study_drivers = [\"sky130_fd_sc_hd__inv_2\", 4]"}}) {
        std::cout << c.what << std::endl;
        auto path = write_config(scratch, "capacitance.toml", replace_in_section(text, "capacitance", c.key, c.line));
        EXPECT_THROW(read_config(path), ConfigError) << c.what;
    }

    std::cout << "counts just inside the configured one" << std::endl;
    auto path = write_config(scratch, "near.toml", replace_in_section(text, "capacitance", "spread_copies", "spread_copies = [3, 5]"));
    EXPECT_EQ(read_config(path).capacitance_spread_copies, (std::vector<int>{3, 5}));

    std::cout << "the reference driver alone" << std::endl;
    path = write_config(scratch, "alone.toml", replace_in_section(text, "capacitance", "study_drivers",
                                                          "study_drivers = [\"sky130_fd_sc_hd__inv_2\"]"));
    EXPECT_EQ(read_config(path).capacitance_study_drivers.size(), 1u);
}

// Settle time of a fanout transient from the pin's capacitor sweep
TEST(FanoutSettle, TailRuleAgainstTheFloor) {
    auto config = read_config(repository_config());
    config.fanout.settle_s_ref = 30;
    config.fanout.settle_tail = 1.6;
    config.fanout.slew_factors = {0.5, 1, 4};
    const double s_ref = 100, largest = 40, slew = 400;
    PinFacts pins;
    pins.cell = "sky130_fd_sc_hd__mux2i_1";
    pins.cin_cell_ff = 2;
    auto run = [&](const std::string& kind, const std::string& side, double slew_ps, double load, double value) {
        return Record{kind, "grid", "S", "Y", side, "rise", "fall", slew_ps, load, value};
    };
    auto capacitance = [](const std::string& side, double value) {
        return Record{"capacitance", "reference", "S", "", side, "rise", "", 0, 0, value};
    };

    std::cout << "floor of 30 s_ref where the tail is shorter" << std::endl;
    std::vector<Record> sweep{run("delay", "A0=0", slew, largest, 500), run("slew", "A0=0", slew, largest, 400)};
    std::vector<Record> pin_records{capacitance("A0=0", 2)};
    EXPECT_DOUBLE_EQ(fanout_settle_ps(config, sweep, pin_records, pins, "S", s_ref, largest), 3000);

    std::cout << "tail just past the floor" << std::endl;
    sweep = {run("delay", "A0=0", slew, largest, 1000), run("slew", "A0=0", slew, largest, 875.1)};
    EXPECT_NEAR(fanout_settle_ps(config, sweep, pin_records, pins, "S", s_ref, largest), 1.6 * 1875.1, 1e-9);

    std::cout << "slowest side state and largest capacitance, in both orders" << std::endl;
    sweep = {run("delay", "A0=0", slew, largest, 1000), run("slew", "A0=0", slew, largest, 900),
             run("delay", "A0=1", slew, largest, 1200), run("slew", "A0=1", slew, largest, 800),
             run("delay", "A0=1", s_ref, largest, 5000), run("slew", "A0=1", slew, 20, 5000)};
    pin_records = {capacitance("A0=0", 3), capacitance("A0=1", 2)};
    double expected = 1.6 * (1200 + 900) * 3 / 2;
    EXPECT_NEAR(fanout_settle_ps(config, sweep, pin_records, pins, "S", s_ref, largest), expected, 1e-9);
    std::reverse(sweep.begin(), sweep.end());
    std::reverse(pin_records.begin(), pin_records.end());
    EXPECT_NEAR(fanout_settle_ps(config, sweep, pin_records, pins, "S", s_ref, largest), expected, 1e-9);

    std::cout << "no sweep run or no capacitance fails" << std::endl;
    EXPECT_THROW(fanout_settle_ps(config, {}, pin_records, pins, "S", s_ref, largest), std::runtime_error);
    EXPECT_THROW(fanout_settle_ps(config, sweep, {}, pins, "S", s_ref, largest), std::runtime_error);
    EXPECT_THROW(fanout_settle_ps(config, sweep, pin_records, pins, "A0", s_ref, largest), std::runtime_error);
}
