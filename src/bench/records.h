// Measurement records
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace opcorner::bench {

// One measured figure; times in ps, capacitances in fF
struct Record {
    std::string kind;  // delay, slew, capacitance, charge
    std::string set;   // grid, unseen; for capacitance the driver (reference, second) or copies_set
    std::string pin, output, side;
    std::string input_edge, output_edge;
    double slew_ps = 0, load_ff = 0, value = 0;
};

// Set of a pin capacitance searched with the reference driver into a spread count of copies
inline std::string copies_set(int copies) { return "copies_" + std::to_string(copies); }

void write_records(const std::filesystem::path& path, const std::vector<Record>& records);
std::vector<Record> read_records(const std::filesystem::path& path);  // throws std::runtime_error when garbled

}  // namespace opcorner::bench
