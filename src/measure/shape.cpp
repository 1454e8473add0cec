// Normalized driver waveform
#include "measure/shape.h"

#include <cmath>
#include <string>

namespace opcorner::measure {

namespace {

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

// Shares of the slew thresholds of an edge, as on a rising edge
std::pair<double, double> threshold_shares(Edge edge, const Levels& levels) {
    if (edge == Edge::rise) return {levels.slew_lower_rise, levels.slew_upper_rise};
    return {1 - levels.slew_upper_fall, 1 - levels.slew_lower_fall};
}

}  // namespace

void Shape::check() const {
    if (shares.size() != times.size() || shares.size() < 3)
        throw MeasureError("a driver waveform needs at least three points with one time per share, not " +
                           std::to_string(shares.size()) + " shares and " + std::to_string(times.size()) + " times");
    for (std::size_t i = 0; i < shares.size(); ++i) {
        if (!std::isfinite(shares[i]) || !std::isfinite(times[i]))
            throw MeasureError("driver waveform point " + std::to_string(i + 1) + " is not a finite number");
        if (!(shares[i] > 0 && shares[i] < 1))
            throw MeasureError("driver waveform share " + text(shares[i]) + " lies outside (0, 1)");
        if (i > 0 && !(shares[i] > shares[i - 1]))
            throw MeasureError("driver waveform shares must rise, but " + text(shares[i]) + " follows " +
                               text(shares[i - 1]));
        if (i > 0 && !(times[i] > times[i - 1]))
            throw MeasureError("driver waveform times must rise, but " + text(times[i]) + " follows " +
                               text(times[i - 1]));
    }
}

std::vector<std::pair<double, double>> Shape::closed() const {
    check();
    const std::size_t n = shares.size();
    std::vector<std::pair<double, double>> points;

    // Extend the first and last intervals to the rails, which the edge itself only approaches
    double first_slope = (shares[1] - shares[0]) / (times[1] - times[0]);
    double last_slope = (shares[n - 1] - shares[n - 2]) / (times[n - 1] - times[n - 2]);
    points.emplace_back(times[0] - shares[0] / first_slope, 0.0);
    for (std::size_t i = 0; i < n; ++i) points.emplace_back(times[i], shares[i]);
    points.emplace_back(times[n - 1] + (1 - shares[n - 1]) / last_slope, 1.0);
    return points;
}

double Shape::share_at(double time) const {
    auto points = closed();
    if (time <= points.front().first) return 0;
    if (time >= points.back().first) return 1;
    std::size_t i = 1;
    while (points[i].first < time) ++i;
    const auto& [t0, s0] = points[i - 1];
    const auto& [t1, s1] = points[i];
    return s0 + (s1 - s0) * (time - t0) / (t1 - t0);
}

double Shape::time_at(double share) const {
    if (!(share >= 0 && share <= 1)) throw MeasureError("share " + text(share) + " lies outside [0, 1]");
    auto points = closed();
    std::size_t i = 1;
    while (i + 1 < points.size() && points[i].second < share) ++i;
    const auto& [t0, s0] = points[i - 1];
    const auto& [t1, s1] = points[i];
    return t0 + (t1 - t0) * (share - s0) / (s1 - s0);
}

std::vector<std::pair<double, double>> scaled_edge(const Shape& shape, double slew, Edge edge, const Levels& levels) {
    if (!(slew > 0) || !std::isfinite(slew)) throw MeasureError("a driver edge needs a positive slew");
    auto [lower, upper] = threshold_shares(edge, levels);
    if (!(upper > lower)) throw MeasureError("the slew thresholds of the driver edge do not rise");

    // Stretch the edge so that its slew thresholds lie slew times derate apart
    double unit = shape.time_at(upper) - shape.time_at(lower);
    double scale = slew * levels.slew_derate / unit;
    auto points = shape.closed();
    double origin = points.front().first;
    std::vector<std::pair<double, double>> edge_points;
    for (const auto& [time, share] : points)
        edge_points.emplace_back((time - origin) * scale, edge == Edge::rise ? share : 1 - share);
    return edge_points;
}

Shape measure_shape(const std::vector<double>& time, const std::vector<double>& value, Edge edge,
                    const Levels& levels, const std::vector<double>& shares, double start) {
    if (!(levels.vdd > 0)) throw MeasureError("a measured driver edge needs a positive supply");
    auto at = [&](double share) {
        double volts = (edge == Edge::rise ? share : 1 - share) * levels.vdd;
        return crossing(time, value, volts, edge, start);
    };

    // Count time from the 50% crossing in units of the edge's own slew-threshold time
    auto [lower, upper] = threshold_shares(edge, levels);
    double unit = at(upper) - at(lower);
    if (!(unit > 0)) throw MeasureError("the measured driver edge does not pass its slew thresholds in order");
    double middle = at(0.5);
    Shape shape;
    shape.shares = shares;
    for (double share : shares) shape.times.push_back((at(share) - middle) / unit);
    shape.check();
    return shape;
}

Shape mean_shape(const Shape& first, const Shape& second) {
    if (first.shares != second.shares || first.times.size() != second.times.size())
        throw MeasureError("the two driver edges are not measured at the same shares");
    Shape mean{first.shares, {}};
    for (std::size_t i = 0; i < first.times.size(); ++i) mean.times.push_back(0.5 * (first.times[i] + second.times[i]));
    mean.check();
    return mean;
}

std::vector<double> share_moves(const Shape& configured, const Shape& measured) {
    configured.check();
    measured.check();
    std::vector<double> moves;
    for (std::size_t i = 0; i < configured.times.size(); ++i)
        moves.push_back(measured.share_at(configured.times[i]) - configured.shares[i]);
    return moves;
}

ShapeMove largest_move(const Shape& configured, const Shape& measured) {
    auto moves = share_moves(configured, measured);
    ShapeMove worst{moves[0], configured.shares[0]};
    for (std::size_t i = 1; i < moves.size(); ++i)
        if (std::fabs(moves[i]) > std::fabs(worst.share)) worst = {moves[i], configured.shares[i]};
    return worst;
}

}  // namespace opcorner::measure
