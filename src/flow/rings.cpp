// Ring gate
#include "flow/rings.h"

#include <cmath>
#include <iomanip>
#include <iostream>

#include "flow/chains.h"
#include "flow/le.h"
#include "flow/ring.h"
#include "flow/tool.h"

namespace opcorner::flow {

namespace fs = std::filesystem;
using nlohmann::json;

std::size_t worst_ring(const std::vector<RingRow>& rows) {
    std::size_t worst = rows.size();
    for (std::size_t i = 0; i < rows.size(); ++i)
        if (rows[i].problem.empty() && (worst == rows.size() || std::fabs(rows[i].error) > std::fabs(rows[worst].error)))
            worst = i;
    if (worst == rows.size()) throw std::runtime_error("no ring was predicted");
    return worst;
}

std::vector<RingRow> rings_corner(std::ostream& out, const Paths& paths, const std::string& corner) {
    const auto rings_file = paths.build / "run" / corner / "ring" / "rings.json";
    const auto model_file = paths.build / "model" / (corner + ".json");
    const auto simulated = read_json(rings_file);
    const auto model_json = read_json(model_file);
    LeModel model;
    try {
        model = read_le_model(model_json.at("le"));
    } catch (const std::exception& error) {
        throw std::runtime_error(model_file.string() + ": " + error.what());
    }

    // Predict each simulated ring with the same cell, pin and stage count
    std::vector<RingRow> rows;
    json report = json::array();
    try {
        const int stages = simulated.at("stages").get<int>();
        if (simulated.at("rings").empty()) throw std::runtime_error("it holds no ring");
        for (const auto& [cell, ring] : simulated.at("rings").items()) {
            RingRow row;
            row.cell = cell;
            row.pin = ring.at("pin").get<std::string>();
            row.stages = stages;
            row.spice_ps = ring.at("period_ps").get<double>();
            try {
                row.model_ps = ring_period(model, cell, row.pin, stages).period_ps;
                row.error = chain_error(row.model_ps, row.spice_ps);
                row.passed = within_chain_bound(row.error);
            } catch (const std::runtime_error& error) {
                row.problem = error.what();
            }
            rows.push_back(row);
        }
    } catch (const json::exception& error) {
        throw std::runtime_error(rings_file.string() + " is garbled: " + error.what());
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(rings_file.string() + ": " + error.what());
    }

    // Print and keep every row
    out << "rings " << corner << ": `opcorner ring` against the ring job, bound " << std::fixed << std::setprecision(0)
        << 100 * kChainBound << "%\n";
    for (const auto& row : rows) {
        out << "  " << std::left << std::setw(26) << row.cell << std::right << std::setw(4) << row.stages << " stages";
        if (!row.problem.empty()) {
            out << "  FAIL: " << row.problem << "\n";
        } else {
            out << std::setprecision(2) << std::setw(11) << row.spice_ps << " ps ngspice" << std::setw(11) << row.model_ps
                << " ps model" << std::setw(9) << std::showpos << 100 * row.error << "%" << std::noshowpos << "  "
                << (row.passed ? "ok" : "FAIL") << "\n";
        }
        report.push_back({{"cell", row.cell},
                          {"pin", row.pin},
                          {"stages", row.stages},
                          {"spice_ps", row.spice_ps},
                          {"model_ps", row.model_ps},
                          {"error", row.error},
                          {"passed", row.passed && row.problem.empty()},
                          {"problem", row.problem}});
    }
    out << std::defaultfloat << std::flush;
    fs::create_directories(paths.build / "rings");
    write_text_file(paths.build / "rings" / (corner + ".json"), json{{"corner", corner}, {"rows", report}}.dump(2) + "\n");
    return rows;
}

bool rings_command(std::ostream& out, std::ostream& error, const std::vector<std::string>& corners,
                   const Paths& paths) {
    bool passed = true;
    for (const auto& corner : corners) {
        try {
            auto rows = rings_corner(out, paths, corner);
            for (const auto& row : rows)
                if (!row.problem.empty() || !row.passed) passed = false;
            const auto& worst = rows[worst_ring(rows)];
            out << "rings " << corner << ": worst " << worst.cell << " " << std::showpos << std::fixed
                << std::setprecision(2) << 100 * worst.error << "%" << std::noshowpos << std::defaultfloat << "\n";
        } catch (const std::runtime_error& problem) {
            error << "rings " << corner << ": " << problem.what() << "\n";
            passed = false;
        }
    }
    return passed;
}

}  // namespace opcorner::flow
