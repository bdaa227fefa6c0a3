#pragma once

#include <functional>
#include <string>
#include <vector>

namespace pinch::couple {

using TimeFunction = std::function<double(double)>;

inline constexpr int root_iteration_limit = 100;

// the root of f between low and high by Boost.Math toms748_solve, to 40 bits of the time. Throws naming
// where when f has one sign at both ends, or when the iteration count reaches limit before the bracket is
// that narrow. used, when given, receives the iterations taken
double find_root(const TimeFunction& f, double low, double high, int limit, const std::string& where,
                 int* used = nullptr);

// times from start to stop at which a sum of exponentials is sampled to bracket its roots: an even grid,
// and a geometric one from start + shortest / 20, so that a response faster than the even step is seen
std::vector<double> search_times(double start, double stop, double shortest, int count = 4000);

struct Extremum {
    double time;
    double value;
};

// the greatest departure of value from rail over times, at the slope's change of sign next to the greatest
// sample. Each breakpoint of the inputs (a ramp's start or end) inside the window is sampled with the double
// after it, where slope gives the slope after the breakpoint. Where the slope still points away from the rail
// beside the greatest sample, as on a glitch that has levelled off, the search follows it to its change of
// sign, which must then lie at a breakpoint; a jump there makes the breakpoint the peak. Throws naming where
// when the greatest sample or the change is at an end of the window, when the change is neither beside the
// greatest sample nor at a breakpoint, and when the root finder fails
Extremum peak_departure(const TimeFunction& value, const TimeFunction& slope, double rail, std::vector<double> times,
                        const std::vector<double>& breakpoints, int limit, const std::string& where);

// the last crossing of level in the given direction over times; throws naming where when there is none
double last_crossing(const TimeFunction& value, double level, bool rising, const std::vector<double>& times,
                     int limit, const std::string& where);

}
