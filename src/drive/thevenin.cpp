#include "drive/thevenin.h"

#include <boost/math/special_functions/lambert_w.hpp>
#include <boost/math/tools/toms748_solve.hpp>
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>

#include "spice/render.h"

namespace pinch::drive {

using spice::format_number;

EdgeFractions edge_fractions(const kit::Header& header, bool output_rising) {
    const auto& t = header.thresholds;

    // a falling output travels from the rail down, so its shares count from the top
    EdgeFractions fractions = output_rising
                                  ? EdgeFractions{t.output_rise, t.slew_lower_rise, t.slew_upper_rise}
                                  : EdgeFractions{1 - t.output_fall, 1 - t.slew_upper_fall, 1 - t.slew_lower_fall};
    if (!(fractions.delay > 0 && fractions.delay < 1) ||
        !(fractions.lower > 0 && fractions.lower < fractions.upper && fractions.upper < 1))
        throw std::runtime_error(std::string("the ") + (output_rising ? "rise" : "fall") +
                                 " thresholds of the header do not lie in order inside the swing");
    return fractions;
}

static void check_grid(const std::vector<double>& slews, const std::vector<double>& loads,
                       const std::vector<std::vector<double>>& values, const std::string& what) {
    if (slews.size() < 2 || loads.size() < 2)
        throw std::runtime_error(what + ": " + std::to_string(slews.size()) + "x" + std::to_string(loads.size()) +
                                 " points, two slews and two loads are needed");
    for (const auto* axis : {&slews, &loads})
        for (size_t i = 0; i < axis->size(); ++i)
            if (!std::isfinite((*axis)[i]) || (i > 0 && !((*axis)[i] > (*axis)[i - 1])))
                throw std::runtime_error(what + ": an axis does not rise strictly");
    if (values.size() != slews.size())
        throw std::runtime_error(what + ": " + std::to_string(values.size()) + " rows for " +
                                 std::to_string(slews.size()) + " slews");
    for (const auto& row : values) {
        if (row.size() != loads.size())
            throw std::runtime_error(what + ": a row of " + std::to_string(row.size()) + " values for " +
                                     std::to_string(loads.size()) + " loads");
        for (double value : row)
            if (!std::isfinite(value))
                throw std::runtime_error(what + ": a value is not finite");
    }
}

SwitchingResistance switching_resistance(const Table& table, const kit::Header& header, bool output_rising) {
    const std::string edge = output_rising ? "rise" : "fall";
    check_grid(table.slews, table.loads, table.transition, edge + " transition table");
    EdgeFractions fractions = edge_fractions(header, output_rising);
    double log_ratio = std::log((1 - fractions.lower) / (1 - fractions.upper));
    const double least_rc_share = 0.5;

    SwitchingResistance result;
    result.slews = table.slews;
    const auto& loads = table.loads;
    size_t last = loads.size() - 1;
    for (size_t i = 0; i < table.slews.size(); ++i) {
        std::string row = edge + " row at slew " + format_number(table.slews[i]);
        std::vector<double> times;
        for (double transition : table.transition[i]) {
            if (!(transition > 0))
                throw std::runtime_error(row + ": a transition of zero or less");
            times.push_back(transition * header.slew_derate);
        }

        // rc region by the end slope
        double end_slope = (times[last] - times[last - 1]) / (loads[last] - loads[last - 1]);
        if (!(end_slope > 0))
            throw std::runtime_error(row + ": transition does not grow between the two largest loads");
        std::vector<size_t> picked;
        for (size_t j = 0; j < loads.size(); ++j)
            if (end_slope * loads[j] >= least_rc_share * times[j])
                picked.push_back(j);
        if (picked.size() < 2)
            throw std::runtime_error(row + ": fewer than two loads where the RC term is half the transition");

        // least-squares slope
        double mean_load = 0, mean_time = 0;
        for (size_t j : picked) {
            mean_load += loads[j];
            mean_time += times[j];
        }
        mean_load /= picked.size();
        mean_time /= picked.size();
        double covariance = 0, variance = 0;
        for (size_t j : picked) {
            covariance += (loads[j] - mean_load) * (times[j] - mean_time);
            variance += (loads[j] - mean_load) * (loads[j] - mean_load);
        }
        double slope = covariance / variance;
        if (!(slope > 0))
            throw std::runtime_error(row + ": fitted slope of transition against load is not above zero");

        result.by_slew.push_back(slope / log_ratio);
        result.loads_used.push_back(static_cast<int>(picked.size()));
    }

    result.middle_slew = 0.5 * (table.slews.front() + table.slews.back());
    result.middle = linear(result.slews, result.by_slew, result.middle_slew);
    return result;
}

static void check_ramp(double dt, double tau) {
    if (!(dt >= 0) || !(tau > 0) || !std::isfinite(dt) || !std::isfinite(tau))
        throw std::runtime_error("a ramp needs dt of zero or more and a time constant above zero, not dt " +
                                 format_number(dt) + " and tau " + format_number(tau));
}

double ramp_response(double time, double dt, double tau) {
    check_ramp(dt, tau);
    if (time <= 0)
        return 0;
    if (dt == 0)
        return -std::expm1(-time / tau);
    double x = dt / tau;
    if (time <= dt)
        return (time / tau + std::expm1(-time / tau)) / x;
    return 1 + std::exp(-(time - dt) / tau) * std::expm1(-x) / x;
}

// ln((exp(x) - 1) / x) without overflow for long ramps
static double log_growth(double x) {
    if (x > 30)
        return x + std::log1p(-std::exp(-x)) - std::log(x);
    return std::log(std::expm1(x) / x);
}

double ramp_crossing(double share, double dt, double tau) {
    check_ramp(dt, tau);
    if (!(share > 0 && share < 1))
        throw std::runtime_error("a crossing needs a share of the swing between 0 and 1, not " + format_number(share));
    if (dt == 0)
        return -tau * std::log1p(-share);
    double x = dt / tau;
    if (share >= ramp_response(dt, dt, tau))
        return tau * (log_growth(x) - std::log1p(-share));

    // inside the ramp: t/tau - 1 + exp(-t/tau) = share x, solved by the principal branch of Lambert W
    double a = share * x;
    return tau * (a + 1 + boost::math::lambert_w0(-std::exp(-(a + 1))));
}

TheveninRamp thevenin_ramp(const Grid& delay, const Grid& transition, const kit::Header& header, bool output_rising,
                           double resistance, double slew, double capacitance, const RampLimits& limits) {
    const std::string edge = output_rising ? "rise" : "fall";
    check_grid(delay.slews, delay.loads, delay.values, edge + " delay table");
    check_grid(transition.slews, transition.loads, transition.values, edge + " transition table");
    if (!(resistance > 0) || !(capacitance > 0) || !std::isfinite(resistance) || !std::isfinite(capacitance))
        throw std::runtime_error("a Thevenin lookup needs R and C above zero, not " + format_number(resistance) +
                                 " ohm and " + format_number(capacitance) + " F");
    if (limits.most_iterations < 1)
        throw std::runtime_error("the dt search needs at least one iteration");

    EdgeFractions fractions = edge_fractions(header, output_rising);
    double table_delay = bilinear(delay.slews, delay.loads, delay.values, slew, capacitance);
    double table_transition = bilinear(transition.slews, transition.loads, transition.values, slew, capacitance);
    if (!(table_transition > 0))
        throw std::runtime_error(edge + " transition table gives " + format_number(table_transition) + " at slew " +
                                 format_number(slew) + " and load " + format_number(capacitance));
    double target = table_transition * header.slew_derate;
    double tau = resistance * capacitance;
    auto span = [&](double dt) {
        return ramp_crossing(fractions.upper, dt, tau) - ramp_crossing(fractions.lower, dt, tau);
    };

    TheveninRamp ramp;
    double fastest = span(0);

    // a wrong R must reach the figures, so an unreachable slew takes the step and goes on
    if (target <= fastest) {
        ramp.slew_mismatch = (fastest - target) / header.slew_derate;
        ramp.t0 = table_delay - ramp_crossing(fractions.delay, 0, tau);
        return ramp;
    }

    // Every dt whose ramp ends below the lower threshold gives the step's slew, so dt leaves zero
    // with a jump just past the step. The response rises no faster than the ramp, so the longest
    // dt spans at least the target.
    double longest = target / (fractions.upper - fractions.lower);
    auto miss = [&](double dt) { return span(dt) - target; };
    boost::math::tools::eps_tolerance<double> tolerance(36);
    std::uintmax_t iterations = static_cast<std::uintmax_t>(limits.most_iterations);
    auto bracket = boost::math::tools::toms748_solve(miss, 0.0, longest, fastest - target, miss(longest), tolerance,
                                                     iterations);
    ramp.iterations = static_cast<int>(iterations);
    if (bracket.first != bracket.second && !tolerance(bracket.first, bracket.second))
        throw std::runtime_error(edge + " Thevenin ramp at slew " + format_number(slew) + " and load " +
                                 format_number(capacitance) + ": dt not settled within " +
                                 std::to_string(limits.most_iterations) + " iterations");
    ramp.dt = 0.5 * (bracket.first + bracket.second);
    ramp.t0 = table_delay - ramp_crossing(fractions.delay, ramp.dt, tau);
    return ramp;
}

TheveninRamp thevenin_ramp(const Table& table, const kit::Header& header, bool output_rising, double resistance,
                           double slew, double capacitance, const RampLimits& limits) {
    return thevenin_ramp(Grid{table.slews, table.loads, table.delay}, Grid{table.slews, table.loads, table.transition},
                         header, output_rising, resistance, slew, capacitance, limits);
}

}
