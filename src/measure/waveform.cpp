// Waveform measurements
#include "measure/waveform.h"

#include <cmath>
#include <string>

namespace opcorner::measure {

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }
Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

namespace {

void check_sizes(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("waveform has " + std::to_string(time.size()) + " times and " +
                           std::to_string(value.size()) + " values");
}

// Crossing inside the bracket [i - 1, i] from the parabola through the bracket and its nearer
// neighbour, where the three samples run the same way. A straight line between samples was
// 0.2 to 0.3 ps long on a 19 ps output slew at a 4 ps maximum step, because ngspice lengthens
// its steps again in the middle of an output edge after the input ramp's corner
double bracket_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                        std::size_t i) {
    const double start = time[i - 1], span = time[i] - time[i - 1];
    const double before = value[i - 1] - level, after = value[i] - level;
    const double linear = start + span * before / (before - after);
    const bool has_before = i >= 2, has_after = i + 1 < time.size();
    if (!(span > 0) || (!has_before && !has_after)) return linear;

    // Take the neighbour nearer in time
    std::size_t k = has_before ? i - 2 : i + 1;
    if (has_before && has_after && time[i + 1] - time[i] < time[i - 1] - time[i - 2]) k = i + 1;
    const double at = (time[k] - start) / span, third = value[k] - level;
    if (!(at < 0 || at > 1)) return linear;

    // Keep the straight line across a corner, where the neighbour stops or turns back
    const bool rising = after > before;
    if (k < i && (rising ? third >= before : third <= before)) return linear;
    if (k > i && (rising ? third <= after : third >= after)) return linear;

    // Solve a s^2 + b s + before = 0 for s in [0, 1]
    const double a = ((third - before) - at * (after - before)) / (at * at - at);
    const double b = (after - before) - a;
    const double discriminant = b * b - 4 * a * before;
    if (!std::isfinite(a) || std::fabs(a) <= 1e-12 * (std::fabs(b) + std::fabs(before)) || discriminant < 0)
        return linear;
    const double q = -0.5 * (b + std::copysign(std::sqrt(discriminant), b));
    for (double root : {q / a, q != 0 ? before / q : -1.0})
        if (root >= 0 && root <= 1) return start + root * span;
    return linear;
}

}  // namespace

double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge,
                double start) {
    check_sizes(time, value);
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < start) continue;
        double before = value[i - 1] - level, after = value[i] - level;
        bool crossed = edge == Edge::rise ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!crossed) continue;
        double t = bracket_crossing(time, value, level, i);
        if (t >= start) return t;
    }
    throw MeasureError(std::string("no ") + edge_name(edge) + " crossing of " + std::to_string(level) +
                       " V after " + std::to_string(start * 1e12) + " ps");
}

double delay(const std::vector<double>& time, const std::vector<double>& input, Edge input_edge,
             const std::vector<double>& output, Edge output_edge, const Levels& levels, double start) {
    double in_level = (input_edge == Edge::rise ? levels.input_rise : levels.input_fall) * levels.vdd;
    double out_level = (output_edge == Edge::rise ? levels.output_rise : levels.output_fall) * levels.vdd;
    double t_in = crossing(time, input, in_level, input_edge, start);
    double t_out = crossing(time, output, out_level, output_edge, start);
    return t_out - t_in;
}

double slew(const std::vector<double>& time, const std::vector<double>& output, Edge output_edge,
            const Levels& levels, double start) {
    double lower = (output_edge == Edge::rise ? levels.slew_lower_rise : levels.slew_lower_fall) * levels.vdd;
    double upper = (output_edge == Edge::rise ? levels.slew_upper_rise : levels.slew_upper_fall) * levels.vdd;
    double first = crossing(time, output, output_edge == Edge::rise ? lower : upper, output_edge, start);
    double second = crossing(time, output, output_edge == Edge::rise ? upper : lower, output_edge, first);
    return (second - first) / levels.slew_derate;
}

double ramp_time(double slew, Edge edge, const Levels& levels) {
    double span = edge == Edge::rise ? levels.slew_upper_rise - levels.slew_lower_rise
                                     : levels.slew_upper_fall - levels.slew_lower_fall;
    if (!(span > 0) || !(slew > 0)) throw MeasureError("ramp needs a positive slew and threshold span");
    return slew * levels.slew_derate / span;
}

double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to) {
    check_sizes(time, current);
    if (!(to > from)) throw MeasureError("charge window is empty");
    if (from < time.front() || to > time.back()) throw MeasureError("charge window lies outside the waveform");
    auto at = [&](double t) {
        for (std::size_t i = 1; i < time.size(); ++i)
            if (time[i] >= t) {
                double span = time[i] - time[i - 1];
                double share = span > 0 ? (t - time[i - 1]) / span : 0;
                return current[i - 1] + share * (current[i] - current[i - 1]);
            }
        return current.back();
    };
    double total = 0, previous_time = from, previous_value = at(from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from) continue;
        double t = std::fmin(time[i], to);
        double value = time[i] <= to ? current[i] : at(to);
        total += 0.5 * (value + previous_value) * (t - previous_time);
        previous_time = t;
        previous_value = value;
        if (time[i] >= to) break;
    }
    return total;
}

}  // namespace opcorner::measure
