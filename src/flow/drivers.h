// Driver study of pin capacitance
#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

#include "bench/config.h"
#include "bench/records.h"
#include "kit/kit.h"

namespace opcorner::flow {

struct DriverRow {
    std::string pin, side, edge, driver;
    double pin_slew_ps = 0, capacitance_ff = 0, difference_pct = 0;
};

// Rows of one pin's drivers job by side state, edge and driver, each capacitance against the
// reference driver's; throws std::runtime_error unless every driver has exactly one positive
// capacitance and slew at every side state and edge, and no record names another driver
std::vector<DriverRow> driver_rows(const std::vector<bench::Record>& records, const std::vector<std::string>& drivers,
                                   const std::string& reference);

void print_driver_rows(std::ostream& out, const std::vector<DriverRow>& rows, const std::string& reference);

// Runs the corner's reference job, the cell's pins job and one drivers job per pin, each from
// the cache where it can, then prints the table of every pin
void drivers(const bench::Config& config, const kit::Kit& kit, const std::string& corner, const std::string& cell,
             const std::vector<std::string>& pins, const std::filesystem::path& build, int parallel);

}  // namespace opcorner::flow
