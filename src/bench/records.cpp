// Measurement records
#include "bench/records.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <stdexcept>
#include <utility>

namespace opcorner::bench {

namespace {

const char* kHeader = "kind,set,pin,output,side,input_edge,output_edge,slew_ps,load_ff,value";

// Label fields in file order
const std::pair<const char*, std::string Record::*> kLabels[] = {
    {"kind", &Record::kind},     {"set", &Record::set},   {"pin", &Record::pin},
    {"output", &Record::output}, {"side", &Record::side}, {"input_edge", &Record::input_edge},
    {"output_edge", &Record::output_edge},
};

// Show line breaks as escapes so the message stays on one line
std::string printable(const std::string& text) {
    std::string out;
    for (char c : text) {
        if (c == '\n')
            out += "\\n";
        else if (c == '\r')
            out += "\\r";
        else
            out += c;
    }
    return out;
}

// Split at every comma
// A trailing comma must count as an empty last field, which a getline split would drop.
std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::size_t start = 0;
    for (std::size_t comma; (comma = line.find(',', start)) != std::string::npos; start = comma + 1)
        fields.push_back(line.substr(start, comma - start));
    fields.push_back(line.substr(start));
    return fields;
}

}  // namespace

void write_records(const std::filesystem::path& path, const std::vector<Record>& records) {
    // Check every label and number first, because opening the file empties an earlier one
    for (std::size_t i = 0; i < records.size(); ++i) {
        const Record& r = records[i];
        if (!std::isfinite(r.slew_ps) || !std::isfinite(r.load_ff) || !std::isfinite(r.value))
            throw std::runtime_error("measurement record " + std::to_string(i + 1) + " (" + printable(r.kind) + " " +
                                     printable(r.set) + " pin " + printable(r.pin) +
                                     ") holds a number that is not finite, which " + path.string() +
                                     " must not hold");
        for (const auto& [name, member] : kLabels) {
            const std::string& text = r.*member;
            if (text.find_first_of(",\"\r\n") == std::string::npos) continue;
            throw std::runtime_error("measurement record " + std::to_string(i + 1) + " (" + printable(r.kind) + " " +
                                     printable(r.set) + " pin " + printable(r.pin) + " to " + printable(r.output) +
                                     ") has a comma, quote or line break in its " + name + " field \"" +
                                     printable(text) + "\", which the unquoted file " + path.string() +
                                     " cannot hold");
        }
    }

    // Write the header and one row per record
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
        const auto fields = split_fields(line);
        if (fields.size() != 10) throw std::runtime_error(path.string() + ":" + std::to_string(number) + " has " +
                                                          std::to_string(fields.size()) + " fields");
        Record r{fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6]};
        try {
            std::size_t used = 0;
            double* targets[] = {&r.slew_ps, &r.load_ff, &r.value};
            for (int i = 0; i < 3; ++i) {
                const auto& text = fields[7 + i];
                if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
                    throw std::invalid_argument("number");
                *targets[i] = std::stod(text, &used);
                if (used != text.size() || !std::isfinite(*targets[i])) throw std::invalid_argument("number");
            }
        } catch (const std::exception&) {
            throw std::runtime_error(path.string() + ":" + std::to_string(number) + " holds a garbled number");
        }
        records.push_back(r);
    }
    return records;
}

}  // namespace opcorner::bench
