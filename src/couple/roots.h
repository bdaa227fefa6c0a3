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

// the greatest departure of value from rail over times, at the zero of slope next to the greatest sample.
// Throws naming where when that sample is the first or the last, or the slope does not change sign beside it
Extremum peak_departure(const TimeFunction& value, const TimeFunction& slope, double rail,
                        const std::vector<double>& times, int limit, const std::string& where);

// the last crossing of level in the given direction over times; throws naming where when there is none
double last_crossing(const TimeFunction& value, double level, bool rising, const std::vector<double>& times,
                     int limit, const std::string& where);

}
