// Waveform measurements
#pragma once

#include <stdexcept>
#include <vector>

namespace opcorner::measure {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };
const char* edge_name(Edge edge);
Edge opposite(Edge edge);

// Time of the first crossing of level in the given direction at or after start, from the
// parabola through the two samples around it and the nearer neighbour (a straight line when
// there is no neighbour); throws MeasureError when there is none
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge,
                double start = 0);

// Thresholds as fractions of the supply
struct Levels {
    double vdd = 0;
    double input_rise = 0.5, input_fall = 0.5, output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.2, slew_upper_rise = 0.8, slew_lower_fall = 0.2, slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};

// Delay from the input's to the output's delay threshold; may be zero or negative
double delay(const std::vector<double>& time, const std::vector<double>& input, Edge input_edge,
             const std::vector<double>& output, Edge output_edge, const Levels& levels, double start);

// Output slew between the slew thresholds divided by the derate
double slew(const std::vector<double>& time, const std::vector<double>& output, Edge output_edge,
            const Levels& levels, double start);

// Full ramp time (0 to 100%) of a straight ramp whose slew, as Liberty measures it, is the given one
double ramp_time(double slew, Edge edge, const Levels& levels);

// Charge by trapezoidal integration of a current between two times
double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to);

}  // namespace opcorner::measure
