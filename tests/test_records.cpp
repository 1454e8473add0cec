// Record and configuration tests
#include "bench/config.h"
#include "bench/records.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>
#include <sstream>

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
    for (const char* value : {"23.4x", "abc", "", "nan", "inf"}) {
        path = scratch.write("number.csv", header + "\ndelay,grid,A,Y,,rise,fall,71.92,14.1," + value + "\n");
        EXPECT_THROW(read_records(path), std::runtime_error) << "value '" << value << "'";
    }
}

// Run configuration

TEST(Records, RepositoryConfig) {
    std::cout << "reading " << repository_config().filename().string() << std::endl;
    auto config = read_config(repository_config());
    const auto& corner = config.corner("tt_025C_1v80");
    std::cout << "corner " << corner.name << " at " << corner.vdd << " V" << std::endl;
    EXPECT_DOUBLE_EQ(corner.vdd, 1.8);
    EXPECT_EQ(corner.process, "tt");
    EXPECT_DOUBLE_EQ(corner.temperature, 25);

    std::cout << "unknown corner nokit_corner" << std::endl;
    EXPECT_THROW(config.corner("nokit_corner"), ConfigError);
}

TEST(Records, BrokenConfigsThrow) {
    Scratch scratch("records");
    const auto text = read_text(repository_config());

    std::cout << "missing settle_ps" << std::endl;
    auto path = scratch.write("missing.toml", replace_line(text, "settle_ps", ""));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "vdd given as text" << std::endl;
    path = scratch.write("type.toml", replace_line(text, "vdd", "vdd = \"1.80\""));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "slew factors not rising" << std::endl;
    path = scratch.write("falling.toml", replace_line(text, "slew_factors", "slew_factors = [0.25, 0.125, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);
    path = scratch.write("repeated.toml", replace_line(text, "slew_factors", "slew_factors = [0.25, 0.25, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "negative effort" << std::endl;
    path = scratch.write("negative.toml", replace_line(text, "effort", "effort = [-0.25, 0.5, 1]"));
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "text that is not TOML" << std::endl;
    path = scratch.write("garbled.toml", "[kit\nvariant = = sky130A\n");
    EXPECT_THROW(read_config(path), ConfigError);

    std::cout << "missing file" << std::endl;
    EXPECT_THROW(read_config(scratch.path / "absent.toml"), ConfigError);
}
