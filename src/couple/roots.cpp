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

Extremum peak_departure(const TimeFunction& value, const TimeFunction& slope, double rail, std::vector<double> times,
                        const std::vector<double>& breakpoints, int limit, const std::string& where) {
    if (times.size() < 3)
        throw std::runtime_error(where + ": too few times to find a peak in");

    // breakpoints and the doubles after them
    std::vector<double> corners;
    for (double time : breakpoints) {
        if (!std::isfinite(time))
            throw std::runtime_error(where + ": a breakpoint of the inputs is not a number");
        double after = std::nextafter(time, HUGE_VAL);
        if (time > times.front() && after < times.back()) {
            corners.push_back(time);
            corners.push_back(after);
        }
    }
    times.insert(times.end(), corners.begin(), corners.end());
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    std::sort(corners.begin(), corners.end());
    auto corner = [&](size_t i) { return std::binary_search(corners.begin(), corners.end(), times[i]); };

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
    std::string at_end = where + ": the greatest departure from " + format_number(rail) +
                         " V lies at an end of the window, so no peak is bracketed";
    if (best == 0 || best + 1 == times.size())
        throw std::runtime_error(at_end);

    // the slope points away from the rail before the peak and toward it after
    double away = value(times[best]) > rail ? 1.0 : -1.0;
    auto outward = [&](size_t i) {
        double rate = away * slope(times[i]);
        if (!std::isfinite(rate))
            throw std::runtime_error(where + ": the slope is not finite at " + format_number(times[i]) + " s");
        return rate;
    };

    // the change of sign lies between low and low + 1; a slope of zero is level and passed over
    size_t low = best;
    if (outward(best) > 0) {
        while (outward(low + 1) >= 0)
            if (++low + 1 == times.size())
                throw std::runtime_error(at_end);
    } else {
        low = best - 1;
        while (!(outward(low) > 0))
            if (low-- == 0)
                throw std::runtime_error(at_end);
    }
    if (low != best && low + 1 != best && !corner(low) && !corner(low + 1))
        throw std::runtime_error(where + ": the slope does not change sign beside the greatest departure from " +
                                 format_number(rail) + " V at " + format_number(times[best]) +
                                 " s, nor at a breakpoint of the inputs next to it");

    // a jump of the slope at a breakpoint
    if (times[low + 1] == std::nextafter(times[low], HUGE_VAL))
        return {times[low], value(times[low])};
    auto outward_at = [&](double time) { return away * slope(time); };
    double time = find_root(outward_at, times[low], times[low + 1], limit, where + ", peak");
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
