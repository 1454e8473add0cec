// Measurement records
#include "bench/records.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace opcorner::bench {

namespace {
const char* kHeader = "kind,set,pin,output,side,input_edge,output_edge,slew_ps,load_ff,value";
}

void write_records(const std::filesystem::path& path, const std::vector<Record>& records) {
    std::filesystem::create_directories(path.parent_path());
    std::ofstream file(path);
    file << kHeader << "\n" << std::setprecision(12);
    for (const auto& r : records)
        file << r.kind << "," << r.set << "," << r.pin << "," << r.output << "," << r.side << "," << r.input_edge
             << "," << r.output_edge << "," << r.slew_ps << "," << r.load_ff << "," << r.value << "\n";
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

std::vector<Record> read_records(const std::filesystem::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("measurements " + path.string() + " are missing");
    std::string line;
    if (!std::getline(file, line) || line != kHeader)
        throw std::runtime_error(path.string() + " does not start with the measurement header");
    std::vector<Record> records;
    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields;
        std::stringstream stream(line);
        for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
        if (fields.size() != 10) throw std::runtime_error(path.string() + ":" + std::to_string(number) + " has " +
                                                          std::to_string(fields.size()) + " fields");
        Record r{fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6]};
        try {
            std::size_t used = 0;
            double* targets[] = {&r.slew_ps, &r.load_ff, &r.value};
            for (int i = 0; i < 3; ++i) {
                *targets[i] = std::stod(fields[7 + i], &used);
                if (used != fields[7 + i].size() || !std::isfinite(*targets[i])) throw std::invalid_argument("number");
            }
        } catch (const std::exception&) {
            throw std::runtime_error(path.string() + ":" + std::to_string(number) + " holds a garbled number");
        }
        records.push_back(r);
    }
    return records;
}

}  // namespace opcorner::bench
