#include "couple/roots.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>

#include <boost/math/tools/toms748_solve.hpp>

#include "spice/render.h"

namespace pinch::couple {

using spice::format_number;

double find_root(const TimeFunction& f, double low, double high, int limit, const std::string& where, int* used) {
    if (!(low < high))
        throw std::runtime_error(where + ": the root's bracket is empty");
    double at_low = f(low), at_high = f(high);
    if (!std::isfinite(at_low) || !std::isfinite(at_high))
        throw std::runtime_error(where + ": the function is not finite at the ends of the bracket");
    if (used)
        *used = 0;
    if (at_low == 0)
        return low;
    if (at_high == 0)
        return high;
    if ((at_low > 0) == (at_high > 0))
        throw std::runtime_error(where + ": no root is bracketed between " + format_number(low) + " and " +
                                 format_number(high) + " s");

    boost::math::tools::eps_tolerance<double> tolerance(40);
    std::uintmax_t count = static_cast<std::uintmax_t>(std::max(limit, 1));
    auto bracket = boost::math::tools::toms748_solve(f, low, high, at_low, at_high, tolerance, count);
    if (used)
        *used = static_cast<int>(count);
    if (!tolerance(bracket.first, bracket.second) && count >= static_cast<std::uintmax_t>(limit))
        throw std::runtime_error(where + ": the root finder reached its limit of " + std::to_string(limit) +
                                 " iterations");
    return 0.5 * (bracket.first + bracket.second);
}

std::vector<double> search_times(double start, double stop, double shortest, int count) {
    if (!(stop > start) || !(shortest > 0) || count < 2)
        throw std::runtime_error("search times need stop after start, a shortest time above zero and two points");
    std::vector<double> times;
    for (int i = 0; i <= count; ++i)
        times.push_back(start + (stop - start) * i / count);
    double first = shortest / 20;
    if (first < stop - start) {
        double ratio = std::pow((stop - start) / first, 1.0 / count);
        for (int i = 0; i < count; ++i)
            times.push_back(start + first * std::pow(ratio, i));
    }
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

Extremum peak_departure(const TimeFunction& value, const TimeFunction& slope, double rail,
                        const std::vector<double>& times, int limit, const std::string& where) {
    if (times.size() < 3)
        throw std::runtime_error(where + ": too few times to find a peak in");
    size_t best = 0;
    double best_departure = -1;
    for (size_t i = 0; i < times.size(); ++i) {
        double departure = std::abs(value(times[i]) - rail);
        if (!std::isfinite(departure))
            throw std::runtime_error(where + ": the waveform is not finite at " + format_number(times[i]) + " s");
        if (departure > best_departure) {
            best = i;
            best_departure = departure;
        }
    }
    if (best == 0 || best + 1 == times.size())
        throw std::runtime_error(where + ": the greatest departure from " + format_number(rail) +
                                 " V lies at an end of the window, so no peak is bracketed");

    // the slope points away from the rail before the peak and toward it after
    double away = value(times[best]) > rail ? 1.0 : -1.0;
    auto outward = [&](double time) { return away * slope(time); };
    double low = times[best - 1], high = times[best + 1];
    if (outward(times[best]) > 0)
        low = times[best];
    else
        high = times[best];
    double time = find_root(outward, low, high, limit, where + ", peak");
    return {time, value(time)};
}

double last_crossing(const TimeFunction& value, double level, bool rising, const std::vector<double>& times,
                     int limit, const std::string& where) {
    auto above = [&](double time) { return value(time) - level; };
    for (size_t i = times.size(); i-- > 1;) {
        double before = above(times[i - 1]), after = above(times[i]);
        bool crosses = rising ? before < 0 && after >= 0 : before > 0 && after <= 0;
        if (crosses)
            return find_root(above, times[i - 1], times[i], limit, where + ", crossing");
    }
    throw std::runtime_error(where + ": never crosses " + format_number(level) + " V " +
                             (rising ? "rising" : "falling") + " between " + format_number(times.front()) +
                             " and " + format_number(times.back()) + " s");
}

}
