// Measurement records
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace opcorner::bench {

// One measured figure; times in ps, capacitances in fF
struct Record {
    std::string kind;  // delay, slew, capacitance, charge
    std::string set;   // grid, unseen; for capacitance the driver (reference, second)
    std::string pin, output, side;
    std::string input_edge, output_edge;
    double slew_ps = 0, load_ff = 0, value = 0;
};

void write_records(const std::filesystem::path& path, const std::vector<Record>& records);
std::vector<Record> read_records(const std::filesystem::path& path);  // throws std::runtime_error when garbled

}  // namespace opcorner::bench
