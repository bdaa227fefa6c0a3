#include "couple/paper.h"

#include <cmath>
#include <stdexcept>

#include "spice/render.h"

namespace pinch::couple {

static void need_above_zero(const std::string& where, const std::string& part, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(where + ": " + part + " is not a number");
    if (value <= 0)
        throw std::runtime_error(where + ": " + part + " must be above zero, not " + spice::format_number(value));
}

double charge_sharing_peak(double swing, double coupling, double victim_ground, const std::string& where) {
    if (!std::isfinite(swing))
        throw std::runtime_error(where + ": the aggressor's swing is not a number");
    need_above_zero(where, "coupling capacitance", coupling);
    need_above_zero(where, "victim capacitance to ground", victim_ground);
    return swing * coupling / (coupling + victim_ground);
}

LModel::LModel(const PairValues& values, const std::string& where) : where(where) {
    if (values.form != Form::l)
        throw std::runtime_error(where + ": the L model takes the L form, not " + form_name(values.form));
    // the network's own checks name any part, drivers included, that is not above zero
    pair_network(values, where);

    Rd1 = values.aggressor_resistance;
    R1 = values.wire.resistance;
    C1 = values.wire.ground;
    CL1 = values.aggressor_load;
    Rd2 = values.victim_resistance;
    R1p = values.wire.resistance;
    C1p = values.wire.ground;
    CL2 = values.victim_load;
    Cc1 = values.wire.coupling;

    double aggressor_r = Rd1 + R1, victim_r = Rd2 + R1p;
    double aggressor_c = C1 + CL1, victim_c = C1p + CL2;
    M1 = aggressor_r * (aggressor_c + Cc1) + victim_r * (victim_c + Cc1);
    M2 = aggressor_r * victim_r * (aggressor_c * (victim_c + Cc1) + Cc1 * victim_c);
    a1 = victim_r * (victim_c + Cc1);
    a2 = victim_r * Cc1;
    b1 = aggressor_r * (aggressor_c + Cc1);
    b2 = aggressor_r * Cc1;

    // roots of M2 s^2 + M1 s + 1; the discriminant is a square plus 4 Ra Rv Cc1^2, so above zero
    double discriminant = M1 * M1 - 4 * M2;
    if (!(discriminant > 0))
        throw std::runtime_error(where + ": the L model's poles coincide");
    double q = -0.5 * (M1 + std::sqrt(discriminant));
    s1 = 1 / q;
    s2 = q / M2;
}

double LModel::response(double p, double q, const Ramp& ramp, double time) const {
    double tau = time - ramp.start;
    double base = p * ramp.from;
    if (tau <= 0)
        return base;
    double A1 = (p + q * s1) / (M2 * s1 * (s1 - s2));
    double A2 = (p + q * s2) / (M2 * s2 * (s2 - s1));
    double swing = ramp.to - ramp.from;
    double T = ramp.duration;
    double r;
    if (T <= 0)
        r = p + A1 * std::exp(s1 * tau) + A2 * std::exp(s2 * tau);
    else if (tau <= T)
        r = (p * tau + A1 * std::expm1(s1 * tau) / s1 + A2 * std::expm1(s2 * tau) / s2) / T;
    else
        r = (p * T + A1 * std::exp(s1 * tau) * -std::expm1(-s1 * T) / s1 +
             A2 * std::exp(s2 * tau) * -std::expm1(-s2 * T) / s2) /
            T;
    return base + swing * r;
}

double LModel::response_slope(double p, double q, const Ramp& ramp, double time) const {
    double tau = time - ramp.start;
    double T = ramp.duration;
    if (tau < 0 || (tau == 0 && T > 0))
        return 0;
    double A1 = (p + q * s1) / (M2 * s1 * (s1 - s2));
    double A2 = (p + q * s2) / (M2 * s2 * (s2 - s1));
    double swing = ramp.to - ramp.from;
    double r;
    if (T <= 0)
        r = A1 * s1 * std::exp(s1 * tau) + A2 * s2 * std::exp(s2 * tau);
    else if (tau <= T)
        r = (p + A1 * std::exp(s1 * tau) + A2 * std::exp(s2 * tau)) / T;
    else
        r = (A1 * std::exp(s1 * tau) * -std::expm1(-s1 * T) + A2 * std::exp(s2 * tau) * -std::expm1(-s2 * T)) / T;
    return swing * r;
}

double LModel::victim(const Ramp& vs2, const Ramp& vs1, double time) const {
    return response(1, b1, vs2, time) + response(0, a2, vs1, time);
}

double LModel::victim_slope(const Ramp& vs2, const Ramp& vs1, double time) const {
    return response_slope(1, b1, vs2, time) + response_slope(0, a2, vs1, time);
}

double LModel::aggressor(const Ramp& vs2, const Ramp& vs1, double time) const {
    return response(1, a1, vs1, time) + response(0, b2, vs2, time);
}

double LModel::glitch(double v0, double ts, double time) const {
    return response(0, a2, Ramp{0, v0, 0, ts}, time);
}

double LModel::peak_time(double ts) const {
    if (!std::isfinite(ts) || ts < 0)
        throw std::runtime_error(where + ": the slew must be zero or more");
    if (ts == 0)
        return std::log(s2 / s1) / (s1 - s2);
    double time = std::log(std::expm1(-s2 * ts) / std::expm1(-s1 * ts)) / (s1 - s2);
    // the glitch rises through the whole ramp, so its peak comes after it
    if (!(time > ts))
        throw std::runtime_error(where + ": the L model's peak falls within the ramp");
    return time;
}

}
