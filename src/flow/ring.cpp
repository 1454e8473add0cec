// Ring predictor
#include "flow/ring.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <vector>

#include "flow/stages.h"

namespace opcorner::flow {

namespace {

void replace_all(std::string& text, const std::string& from, const std::string& to) {
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
}

// One stage that drives one copy of itself, as a path of one cell
PathFile ring_stage(const std::string& cell, const std::string& pin,
                    const std::optional<std::map<std::string, int>>& levels) {
    PathStage stage;
    stage.line = 1;
    stage.cell = cell;
    stage.pin = pin;
    stage.levels = levels;
    PathFile path;
    path.file = "ring";
    path.input_capacitance = 1;
    path.cells = true;
    path.stages = {stage};
    path.end_copies = {{cell, pin, 1, 1}};
    return path;
}

std::string ring_name(int stages, const std::string& cell, const std::string& pin, const std::string& corner) {
    return "ring of " + std::to_string(stages) + " " + short_name(cell) + " " + pin + " at " + corner;
}

// Refuse a count that cannot oscillate
void require_odd(const std::string& name, int stages) {
    if (stages < 3) throw PathError(name + ": a ring needs at least 3 stages, and the count must be odd");
    if (stages % 2 == 0)
        throw PathError(name + ": an even count of inverting stages settles instead of oscillating, so the count "
                               "must be odd");
}

}  // namespace

RingPeriod ring_period(const LeModel& model, const std::string& cell, const std::string& pin, int stages,
                       const std::optional<std::map<std::string, int>>& levels) {
    const std::string name = ring_name(stages, cell, pin, model.corner);
    require_odd(name, stages);

    // Time one stage with the calculator's own checks. Its messages name a path file, a line and
    // stage 1, so they are reworded to name the ring
    auto path = ring_stage(cell, pin, levels);
    const std::string place = "stage 1 (" + path.stages.front().name() + ")";
    auto time = [&](const std::string& input_edge, double slew_ps) {
        path.input_slew_ps = slew_ps;
        try {
            return path_delay(path, model, input_edge);
        } catch (const PathError& error) {
            std::string text = error.what();
            auto at = text.find(place);
            if (at != std::string::npos) text = text.substr(at + place.size());
            replace_all(text, " path input", " input");
            throw PathError(name + (text.rfind(":", 0) == 0 || text.rfind(" ", 0) == 0 ? "" : ": ") + text);
        }
    };

    RingPeriod ring;
    ring.corner = model.corner;
    ring.cell = cell;
    ring.pin = pin;
    ring.stages = stages;
    ring.tau_ps = model.tau_ps;
    ring.s_ref_ps = model.s_ref_ps;

    // Step both output slews together from s_ref. A falling output is driven by the rising
    // output of the stage before, and a rising output by the falling one
    double rise_slew = model.s_ref_ps, fall_slew = model.s_ref_ps;
    PathDelay rise, fall;
    for (int step = 1; step <= kRingSteps; ++step) {
        fall = time("rise", rise_slew);
        rise = time("fall", fall_slew);

        // Refuse a state that follows its input
        for (const auto* delay : {&fall, &rise}) {
            const auto& stage = delay->stages.front();
            if (stage.output_edge == stage.input_edge)
                throw PathError(name + ": " + (stage.side.empty() ? "the pin" : "state [" + stage.side + "]") +
                                " does not invert (model " + stage.key + " follows a " +
                                (stage.input_edge == "rise" ? "rising" : "falling") +
                                " input), so a ring of it holds its state");
        }

        ring.last_step_ps = std::max(std::abs(rise.slew_ps - rise_slew), std::abs(fall.slew_ps - fall_slew));
        rise_slew = rise.slew_ps;
        fall_slew = fall.slew_ps;
        ring.steps = step;
    }
    if (!(ring.last_step_ps < kRingSettledPs))
        throw PathError(name + ": the output slews have not settled, because step " + std::to_string(kRingSteps) +
                        " still moved them by " + number(ring.last_step_ps, 8) + " ps, and the fixed point allows " +
                        number(kRingSettledPs, 6) + " ps");

    // Keep the last step's delays, whose input slews moved by less than the bound
    ring.rise = {rise.stages.front(), rise.effort.stages.front().g, rise.effort.stages.front().p};
    ring.fall = {fall.stages.front(), fall.effort.stages.front().g, fall.effort.stages.front().p};
    ring.side = ring.rise.stage.side;
    ring.period_ps = stages * (ring.rise.stage.delay_ps + ring.fall.stage.delay_ps);
    return ring;
}

void print_ring(std::ostream& out, const RingPeriod& ring) {
    out << "ring of " << ring.stages << " " << short_name(ring.cell) << " " << ring.pin
        << (ring.side.empty() ? "" : " [" + ring.side + "]") << " at " << ring.corner
        << ", h = 1, tau = " << fixed(ring.tau_ps, 2)
        << " ps, s_ref = " << fixed(ring.s_ref_ps, 2) << " ps\n";
    out << "  fixed point of the output slews after " << ring.steps << " steps, last step "
        << number(ring.last_step_ps, 2) << " ps\n";

    // Tabulate both edges of one stage
    std::vector<std::vector<std::string>> rows{
        {"out", "in", "model", "slew in", "delay", "slew out", "delay/tau", "g + p"}};
    for (const auto* edge : {&ring.rise, &ring.fall}) {
        const auto& stage = edge->stage;
        rows.push_back({stage.output_edge, stage.input_edge, stage.model, fixed(stage.slew_in_ps, 1),
                        fixed(stage.delay_ps, 1), fixed(stage.slew_out_ps, 1), fixed(stage.delay_ps / ring.tau_ps, 3),
                        fixed(edge->g + edge->p, 3)});
    }
    print_table(out, rows);

    // Give the period beside the lecture's method
    const double lecture = ring.stages * (ring.rise.g + ring.rise.p + ring.fall.g + ring.fall.p);
    out << "  period N (d_rise + d_fall) = " << fixed(ring.period_ps, 1) << " ps = "
        << fixed(ring.period_ps / ring.tau_ps, 2) << " tau; N (g + p) over both edges gives "
        << fixed(lecture, 2) << " tau\n";
}

void ring_command(std::ostream& out, const std::string& corner, const std::string& cell, const std::string& pin,
                  int stages, const std::filesystem::path& build) {
    require_odd(ring_name(stages, cell, pin, corner), stages);

    // Read the corner's logical-effort model
    auto model_file = build / "model" / (corner + ".json");
    require_stage(model_file, "opcorner fit --corner " + corner);
    nlohmann::json json;
    try {
        json = read_json(model_file);
    } catch (const std::runtime_error& error) {
        throw PathError(error.what());
    }
    if (!json.is_object() || !json.contains("le"))
        throw PathError(model_file.string() + " has no le section; run opcorner fit --corner " + corner);
    LeModel model;
    try {
        model = read_le_model(json.at("le"));
    } catch (const std::exception& error) {
        throw PathError(model_file.string() + " holds a garbled le section: " + error.what());
    }
    if (model.corner != corner)
        throw PathError(model_file.string() + " holds the model of " + model.corner + ", not of " + corner);
    print_ring(out, ring_period(model, cell, pin, stages));
}

}  // namespace opcorner::flow
