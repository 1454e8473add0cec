// Driver study of pin capacitance
#include "flow/drivers.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <stdexcept>
#include <tuple>

#include "bench/jobs.h"
#include "flow/characterise.h"

namespace opcorner::flow {

namespace {

std::string short_name(const std::string& cell) {
    auto at = cell.rfind("__");
    return at == std::string::npos ? cell : cell.substr(at + 2);
}

}  // namespace

std::vector<DriverRow> driver_rows(const std::vector<bench::Record>& records, const std::vector<std::string>& drivers,
                                   const std::string& reference) {
    if (std::find(drivers.begin(), drivers.end(), reference) == drivers.end())
        throw std::runtime_error("the drivers do not include the reference driver " + reference);

    // Sort the records by side state, edge, driver and kind
    std::vector<std::string> sides;
    std::string pin;
    std::map<std::tuple<std::string, std::string, std::string, std::string>, std::vector<double>> values;
    for (const auto& r : records) {
        if ((r.kind != "capacitance" && r.kind != "slew") || (r.input_edge != "rise" && r.input_edge != "fall"))
            throw std::runtime_error("a drivers record of kind " + r.kind + " and edge " + r.input_edge);
        if (std::find(drivers.begin(), drivers.end(), r.set) == drivers.end())
            throw std::runtime_error("a drivers record names " + r.set + ", which is not a study driver");
        if (!pin.empty() && r.pin != pin) throw std::runtime_error("drivers records of pins " + pin + " and " + r.pin);
        if (!std::isfinite(r.value) || !(r.value > 0))
            throw std::runtime_error("pin " + r.pin + " has a " + r.kind + " that is not positive");
        pin = r.pin;
        if (std::find(sides.begin(), sides.end(), r.side) == sides.end()) sides.push_back(r.side);
        values[{r.side, r.input_edge, r.set, r.kind}].push_back(r.value);
    }
    if (records.empty()) throw std::runtime_error("no drivers records");

    // Take exactly one of each kind per row
    auto one = [&](const std::string& side, const std::string& edge, const std::string& driver, const std::string& kind) {
        auto found = values.find({side, edge, driver, kind});
        if (found == values.end() || found->second.size() != 1)
            throw std::runtime_error("pin " + pin + " [" + side + "] " + edge + " with " + driver + " has " +
                                     std::to_string(found == values.end() ? 0 : found->second.size()) + " " + kind +
                                     " records, not one");
        return found->second.front();
    };
    std::vector<DriverRow> rows;
    for (const auto& side : sides)
        for (const char* edge : {"rise", "fall"}) {
            double base = one(side, edge, reference, "capacitance");
            for (const auto& driver : drivers) {
                double value = one(side, edge, driver, "capacitance");
                rows.push_back({pin, side, edge, driver, one(side, edge, driver, "slew"), value,
                                100 * (value - base) / base});
            }
        }
    return rows;
}

void print_driver_rows(std::ostream& out, const std::vector<DriverRow>& rows, const std::string& reference) {
    out << std::left << std::setw(5) << "pin" << std::setw(14) << "side state" << std::setw(6) << "edge"
        << std::setw(8) << "driver" << std::right << std::setw(14) << "pin 20-80 ps" << std::setw(10) << "C fF"
        << std::setw(14) << ("vs " + short_name(reference) + " %") << "\n";
    for (const auto& row : rows)
        out << std::left << std::setw(5) << row.pin << std::setw(14) << (row.side.empty() ? "-" : row.side)
            << std::setw(6) << row.edge << std::setw(8) << short_name(row.driver) << std::right << std::fixed
            << std::setprecision(2) << std::setw(14) << row.pin_slew_ps << std::setprecision(4) << std::setw(10)
            << row.capacitance_ff << std::setprecision(2) << std::setw(14) << row.difference_pct << "\n"
            << std::defaultfloat << std::setprecision(6);
}

void drivers(const bench::Config& config, const kit::Kit& kit, const std::string& corner, const std::string& cell,
             const std::vector<std::string>& pins, const std::filesystem::path& build, int parallel) {
    auto inputs = kit::read_cell(kit, cell).inputs();
    for (const auto& pin : pins)
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            throw std::runtime_error(cell + " has no input pin '" + pin + "'");

    // Reference, pins and one drivers job per pin
    std::vector<bench::JobSpec> jobs;
    jobs.push_back(worker_job(config, kit, corner, "reference", config.reference_driver, "", build, {}, 10));
    auto reference = jobs.back().label;
    jobs.push_back(worker_job(config, kit, corner, "pins", cell, "", build, {reference}, 20));
    auto pins_job = jobs.back().label;
    for (const auto& pin : pins)
        jobs.push_back(worker_job(config, kit, corner, "drivers", cell, pin, build, {reference, pins_job}, 10));
    std::cout << "drivers: " << jobs.size() << " jobs for " << cell << " at " << corner << " on " << parallel
              << " workers" << std::endl;
    auto costs = bench::run_jobs(jobs, parallel);
    std::cout << "cost of every job\n";
    bench::print_costs(std::cout, costs);

    // Print the table of every pin
    std::cout << "pin capacitance of " << cell << " at " << corner << " by driver, " << config.capacitance_copies
              << " copies\n";
    for (const auto& pin : pins) {
        auto records = bench::read_records(build / "run" / corner / cell / "drivers" / pin / "measurements.csv");
        print_driver_rows(std::cout, driver_rows(records, config.capacitance_study_drivers, config.reference_driver),
                          config.reference_driver);
    }
}

}  // namespace opcorner::flow
