#pragma once

#include <vector>

#include "drive/drive.h"
#include "kit/liberty.h"

namespace pinch::drive {

// shares of the output swing travelled at the delay threshold and at the two slew thresholds of an edge
struct EdgeFractions {
    double delay, lower, upper;
};
EdgeFractions edge_fractions(const kit::Header& header, bool output_rising);

struct SwitchingResistance {
    std::vector<double> slews;       // s, the table's rows
    std::vector<double> by_slew;     // ohm, one for each row
    std::vector<int> loads_used;     // loads in each row's fit
    double middle_slew = 0;          // s, halfway along the slew axis
    double middle = 0;               // ohm, interpolated at middle_slew; the Liberty value
};

// In each slew row, R is the least-squares slope of the threshold-to-threshold time against load over
// the loads where the RC term is at least half of that time, over ln((1 - lower) / (1 - upper)).
// The RC term is judged by the slope between the two largest loads. Throws on fewer than two slews or
// loads, a garbled table, fewer than two loads in the RC region or a slope of zero or less.
SwitchingResistance switching_resistance(const Table& table, const kit::Header& header, bool output_rising);

// share of the swing reached at time after the start of a ramp lasting dt, behind tau = R C
double ramp_response(double time, double dt, double tau);
// time after the ramp's start at which the response reaches a share of the swing
double ramp_crossing(double share, double dt, double tau);

struct Grid {
    std::vector<double> slews;  // s
    std::vector<double> loads;  // F
    std::vector<std::vector<double>> values;  // s, one row for each slew
};

struct RampLimits {
    int most_iterations = 40;  // of the dt search; running out throws
};

struct TheveninRamp {
    double t0 = 0;  // s from the input's threshold crossing to the start of the ramp; can be negative
    double dt = 0;  // s
    // Liberty transition that dt = 0 gives less the table's, so above zero when R is too large to
    // reproduce the table's slew; zero when a ramp fits
    double slew_mismatch = 0;
    int iterations = 0;
};

// the ramp behind R into the capacitance whose delay and slew match the tables looked up there
TheveninRamp thevenin_ramp(const Grid& delay, const Grid& transition, const kit::Header& header, bool output_rising,
                           double resistance, double slew, double capacitance, const RampLimits& limits);
TheveninRamp thevenin_ramp(const Table& table, const kit::Header& header, bool output_rising, double resistance,
                           double slew, double capacitance, const RampLimits& limits);

}
