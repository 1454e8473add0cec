// Normalized driver waveform
#pragma once

#include <vector>

#include "measure/waveform.h"

namespace opcorner::measure {

// A rising input edge as time against share of the swing, time in units of the edge's own
// time between the slew thresholds and zero at share 0.5. A falling edge is its mirror
struct Shape {
    std::vector<double> shares;  // strictly rising, inside (0, 1)
    std::vector<double> times;   // strictly rising

    // Throws MeasureError unless the points rise in both columns and the shares lie inside (0, 1)
    void check() const;

    // The points closed by straight end segments to shares 0 and 1, with the slopes of the first
    // and last intervals, as (time, share)
    std::vector<std::pair<double, double>> closed() const;

    // Share at a time on the closed edge, 0 before it and 1 after it
    double share_at(double time) const;

    // Time at a share on the closed edge
    double time_at(double share) const;
};

// The closed edge scaled so that its slew thresholds lie slew times derate apart, as (time from
// the start of the edge in s, share of the swing); a falling edge gives the shares mirrored
std::vector<std::pair<double, double>> scaled_edge(const Shape& shape, double slew, Edge edge, const Levels& levels);

// Shape of one measured edge at the given shares, from its first crossings of each share at or
// after start; a falling edge is mirrored into a rising one
Shape measure_shape(const std::vector<double>& time, const std::vector<double>& value, Edge edge,
                    const Levels& levels, const std::vector<double>& shares, double start);

// Time-wise mean of two shapes on the same shares
Shape mean_shape(const Shape& first, const Shape& second);

// Share of a measured shape at each of the configured shape's own times, less the configured share
std::vector<double> share_moves(const Shape& configured, const Shape& measured);

// Largest of those moves, with the configured share where it lies
struct ShapeMove {
    double share = 0;  // signed, measured minus configured
    double at_share = 0;
};
ShapeMove largest_move(const Shape& configured, const Shape& measured);

}  // namespace opcorner::measure
