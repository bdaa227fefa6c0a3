#include "couple/paper.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

#include <Eigen/Eigenvalues>

#include "couple/roots.h"
#include "spice/render.h"

namespace pinch::couple {

static void need_above_zero(const std::string& where, const std::string& part, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(where + ": " + part + " is not a number");
    if (value <= 0)
        throw std::runtime_error(where + ": " + part + " must be above zero, not " + spice::format_number(value));
}

namespace {

// ln(1 - e^x) for x below zero, without the cancellation of either form alone
double log_one_minus_exp(double x) {
    return x > -std::log(2.0) ? std::log(-std::expm1(x)) : std::log1p(-std::exp(x));
}

// a ramp's share of a far end whose unit step response is dc + k1 e^(s1 t) + k2 e^(s2 t)
double two_pole_response(double s1, double s2, double dc, double k1, double k2, const Ramp& ramp, double time) {
    double tau = time - ramp.start;
    double base = dc * ramp.from;
    if (tau <= 0)
        return base;
    double swing = ramp.to - ramp.from;
    double T = ramp.duration;
    double r;
    if (T <= 0)
        r = dc + k1 * std::exp(s1 * tau) + k2 * std::exp(s2 * tau);
    else if (tau <= T)
        r = (dc * tau + k1 * std::expm1(s1 * tau) / s1 + k2 * std::expm1(s2 * tau) / s2) / T;
    else
        r = dc + (k1 * std::exp(s1 * tau) * -std::expm1(-s1 * T) / s1 + k2 * std::exp(s2 * tau) * -std::expm1(-s2 * T) / s2) /
                     T;
    return base + swing * r;
}

double two_pole_slope(double s1, double s2, double dc, double k1, double k2, const Ramp& ramp, double time) {
    double tau = time - ramp.start;
    double T = ramp.duration;
    if (tau < 0 || (tau == 0 && T > 0))
        return 0;
    double swing = ramp.to - ramp.from;
    double r;
    if (T <= 0)
        r = k1 * s1 * std::exp(s1 * tau) + k2 * s2 * std::exp(s2 * tau);
    else if (tau <= T)
        r = (dc + k1 * std::exp(s1 * tau) + k2 * std::exp(s2 * tau)) / T;
    else
        r = (k1 * std::exp(s1 * tau) * -std::expm1(-s1 * T) + k2 * std::exp(s2 * tau) * -std::expm1(-s2 * T)) / T;
    return swing * r;
}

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
    double A1 = (p + q * s1) / (M2 * s1 * (s1 - s2));
    double A2 = (p + q * s2) / (M2 * s2 * (s2 - s1));
    return two_pole_response(s1, s2, p, A1, A2, ramp, time);
}

double LModel::response_slope(double p, double q, const Ramp& ramp, double time) const {
    double A1 = (p + q * s1) / (M2 * s1 * (s1 - s2));
    double A2 = (p + q * s2) / (M2 * s2 * (s2 - s1));
    return two_pole_slope(s1, s2, p, A1, A2, ramp, time);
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
    double time = ts + (log_one_minus_exp(s2 * ts) - log_one_minus_exp(s1 * ts)) / (s1 - s2);
    if (!std::isfinite(time))
        throw std::runtime_error(where + ": the L model's peak time is not a number");
    return time;
}

double vittal_step_peak(const LModel& model, double swing) {
    double r = model.s2 / model.s1;
    double early = std::pow(r, 1 / (1 - r)), late = std::pow(r, r / (1 - r));
    return swing * model.a2 * (early - late) / (model.M2 * (model.s1 - model.s2));
}

double evaluate(const Polynomial& polynomial, double s) {
    double value = 0;
    for (auto term = polynomial.rbegin(); term != polynomial.rend(); ++term)
        value = value * s + *term;
    return value;
}

namespace {

Polynomial add(const Polynomial& a, const Polynomial& b, double sign = 1) {
    Polynomial sum(std::max(a.size(), b.size()), 0.0);
    for (size_t i = 0; i < a.size(); ++i)
        sum[i] += a[i];
    for (size_t i = 0; i < b.size(); ++i)
        sum[i] += sign * b[i];
    return sum;
}

Polynomial multiply(const Polynomial& a, const Polynomial& b) {
    Polynomial product(a.size() + b.size() - 1, 0.0);
    for (size_t i = 0; i < a.size(); ++i)
        for (size_t j = 0; j < b.size(); ++j)
            product[i + j] += a[i] * b[j];
    return product;
}

Polynomial derivative(const Polynomial& polynomial) {
    Polynomial slope;
    for (size_t i = 1; i < polynomial.size(); ++i)
        slope.push_back(static_cast<double>(i) * polynomial[i]);
    return slope;
}

using PolynomialMatrix = std::vector<std::vector<Polynomial>>;

// Laplace expansion along the first row
Polynomial determinant(const PolynomialMatrix& matrix) {
    if (matrix.size() == 1)
        return matrix[0][0];
    Polynomial total = {0.0};
    for (size_t column = 0; column < matrix.size(); ++column) {
        PolynomialMatrix minor;
        for (size_t row = 1; row < matrix.size(); ++row) {
            std::vector<Polynomial> entries;
            for (size_t other = 0; other < matrix.size(); ++other)
                if (other != column)
                    entries.push_back(matrix[row][other]);
            minor.push_back(entries);
        }
        total = add(total, multiply(matrix[0][column], determinant(minor)), column % 2 == 0 ? 1 : -1);
    }
    return total;
}

// the cofactor of row and column: the signed determinant with both struck out
Polynomial cofactor(const PolynomialMatrix& matrix, size_t row, size_t column) {
    PolynomialMatrix minor;
    for (size_t r = 0; r < matrix.size(); ++r) {
        if (r == row)
            continue;
        std::vector<Polynomial> entries;
        for (size_t c = 0; c < matrix.size(); ++c)
            if (c != column)
                entries.push_back(matrix[r][c]);
        minor.push_back(entries);
    }
    Polynomial value = determinant(minor);
    if ((row + column) % 2 == 1)
        for (auto& term : value)
            term = -term;
    return value;
}

// the real roots of a polynomial whose roots are all real: the companion matrix in s scaled by the sum of
// the time constants, then Newton steps on the polynomial itself
std::vector<double> real_roots(const Polynomial& polynomial, const std::string& where) {
    size_t degree = polynomial.size() - 1;
    double scale = polynomial[1] / polynomial[0];
    Eigen::MatrixXd companion = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(degree),
                                                      static_cast<Eigen::Index>(degree));
    double lead = polynomial[degree] / std::pow(scale, static_cast<double>(degree));
    for (size_t i = 0; i < degree; ++i) {
        double term = polynomial[i] / std::pow(scale, static_cast<double>(i));
        companion(0, static_cast<Eigen::Index>(degree - 1 - i)) = -term / lead;
        if (i + 1 < degree)
            companion(static_cast<Eigen::Index>(i + 1), static_cast<Eigen::Index>(i)) = 1;
    }
    Eigen::EigenSolver<Eigen::MatrixXd> solver(companion, false);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error(where + ": the natural frequencies were not found");
    Polynomial slope = derivative(polynomial);
    std::vector<double> roots;
    for (Eigen::Index i = 0; i < solver.eigenvalues().size(); ++i) {
        std::complex<double> root = solver.eigenvalues()(i);
        if (std::abs(root.imag()) > 1e-6 * std::abs(root.real()))
            throw std::runtime_error(where + ": a natural frequency is not real");
        double s = root.real() / scale;
        for (int step = 0; step < 4; ++step)
            s -= evaluate(polynomial, s) / evaluate(slope, s);
        roots.push_back(s);
    }
    return roots;
}

}

PiModel::PiModel(const PairValues& values, const std::string& where) : where(where) {
    if (values.form != Form::pi)
        throw std::runtime_error(where + ": the pi model takes the pi form, not " + form_name(values.form));
    pair_network(values, where);
    Rd1 = values.aggressor_resistance;
    R1 = values.wire.resistance;
    C1 = C2 = values.wire.ground / 2;
    CL1 = values.aggressor_load;
    Rd2 = values.victim_resistance;
    R1p = values.wire.resistance;
    C1p = C2p = values.wire.ground / 2;
    CL2 = values.victim_load;
    Cc1 = Cc2 = values.wire.coupling / 2;

    // nodal admittances in s, nodes A, B, D, C
    const Polynomial none = {0.0};
    auto element = [](double conductance, double capacitance) { return Polynomial{conductance, capacitance}; };
    PolynomialMatrix y = {
        {element(1 / Rd1 + 1 / R1, C2 + Cc2), element(-1 / R1, 0), element(0, -Cc2), none},
        {element(-1 / R1, 0), element(1 / R1, C1 + CL1 + Cc1), none, element(0, -Cc1)},
        {element(0, -Cc2), none, element(1 / Rd2 + 1 / R1p, C2p + Cc2), element(-1 / R1p, 0)},
        {none, element(0, -Cc1), element(-1 / R1p, 0), element(1 / R1p, C1p + CL2 + Cc1)}};
    Polynomial full = determinant(y);
    double norm = full[0];
    // Vs1 drives A through Rd1 and Vs2 drives D through Rd2; C is the fourth unknown
    Polynomial from_aggressor = cofactor(y, 0, 3), from_victim = cofactor(y, 2, 3);
    D.clear();
    Nv.clear();
    Na.clear();
    for (double term : full)
        D.push_back(term / norm);
    for (double term : from_aggressor)
        Na.push_back(term / (Rd1 * norm));
    for (double term : from_victim)
        Nv.push_back(term / (Rd2 * norm));

    auto roots = real_roots(D, where);
    if (roots.size() != 4)
        throw std::runtime_error(where + ": the pi model's denominator is not a quartic");
    std::sort(roots.begin(), roots.end(), [](double a, double b) { return std::abs(a) < std::abs(b); });
    for (size_t i = 0; i < 4; ++i) {
        if (!(roots[i] < 0))
            throw std::runtime_error(where + ": a natural frequency is not negative");
        if (i > 0 && !(roots[i - 1] - roots[i] > 1e-9 * std::abs(roots[i])))
            throw std::runtime_error(where + ": two of the pi model's natural frequencies coincide");
        frequencies[i] = roots[i];
    }

    // residues of N(s) / (s D(s))
    Polynomial slope = derivative(D);
    auto step = [&](const Polynomial& numerator) {
        StepResponse result;
        result.dc = evaluate(numerator, 0) / evaluate(D, 0);
        for (size_t i = 0; i < 4; ++i) {
            double s = frequencies[i];
            result.k[i] = evaluate(numerator, s) / (s * evaluate(slope, s));
        }
        return result;
    };
    victim_step = step(Nv);
    aggressor_step = step(Na);
}

TwoPole PiModel::reduction(double victim_swing, double aggressor_swing) const {
    std::array<double, 4> moment;
    for (size_t i = 0; i < 4; ++i)
        moment[i] = std::abs((victim_swing * victim_step.k[i] + aggressor_swing * aggressor_step.k[i]) / frequencies[i]);
    std::array<int, 4> order = {0, 1, 2, 3};
    std::stable_sort(order.begin(), order.end(),
                     [&](int a, int b) { return moment[static_cast<size_t>(a)] > moment[static_cast<size_t>(b)]; });
    TwoPole pair;
    pair.first = std::min(order[0], order[1]);
    pair.second = std::max(order[0], order[1]);
    auto first = static_cast<size_t>(pair.first), second = static_cast<size_t>(pair.second);
    pair.s1 = frequencies[first];
    pair.s2 = frequencies[second];
    pair.victim_dc = victim_step.dc;
    pair.victim_k1 = victim_step.k[first];
    pair.victim_k2 = victim_step.k[second];
    pair.aggressor_dc = aggressor_step.dc;
    pair.aggressor_k1 = aggressor_step.k[first];
    pair.aggressor_k2 = aggressor_step.k[second];
    return pair;
}

double PiModel::victim(const Ramp& vs2, const Ramp& vs1, double time) const {
    TwoPole p = reduction(vs2.to - vs2.from, vs1.to - vs1.from);
    return two_pole_response(p.s1, p.s2, p.victim_dc, p.victim_k1, p.victim_k2, vs2, time) +
           two_pole_response(p.s1, p.s2, p.aggressor_dc, p.aggressor_k1, p.aggressor_k2, vs1, time);
}

double PiModel::victim_slope(const Ramp& vs2, const Ramp& vs1, double time) const {
    TwoPole p = reduction(vs2.to - vs2.from, vs1.to - vs1.from);
    return two_pole_slope(p.s1, p.s2, p.victim_dc, p.victim_k1, p.victim_k2, vs2, time) +
           two_pole_slope(p.s1, p.s2, p.aggressor_dc, p.aggressor_k1, p.aggressor_k2, vs1, time);
}

double PiModel::glitch(double v0, double ts, double time) const {
    return victim(Ramp{0, 0, 0, ts}, Ramp{0, v0, 0, ts}, time);
}

double PiModel::peak_time(double ts) const {
    if (!std::isfinite(ts) || ts < 0)
        throw std::runtime_error(where + ": the slew must be zero or more");
    TwoPole p = reduction(0, 1);
    double k1 = p.aggressor_k1, k2 = p.aggressor_k2, s1 = p.s1, s2 = p.s2;
    if (!(-k2 / k1 > 0))
        throw std::runtime_error(where + ": the pi model's glitch has no peak (its two coefficients share a sign)");
    if (ts == 0)
        return std::log(-k2 * s2 / (k1 * s1)) / (s1 - s2);
    double time = ts + (std::log(-k2 / k1) + log_one_minus_exp(s2 * ts) - log_one_minus_exp(s1 * ts)) / (s1 - s2);
    if (!std::isfinite(time))
        throw std::runtime_error(where + ": the pi model's peak time is not a number");
    if (time >= ts)
        return time;

    // the slope's zero after the ramp falls within it, so the glitch falls from the ramp's end on
    Ramp quiet{0, 0, 0, ts}, rise{0, 1, 0, ts};
    double level = victim(quiet, rise, ts);
    double before = victim_slope(quiet, rise, ts), after = victim_slope(quiet, rise, std::nextafter(ts, HUGE_VAL));
    if (!(level * before >= 0 && level * after < 0))
        throw std::runtime_error(where + ": the pi model's glitch turns back within the ramp, so it has no peak");
    return ts;
}

double PiModel::crossing_time(const Ramp& vs2, const Ramp& vs1, double level) const {
    double victim_swing = vs2.to - vs2.from, aggressor_swing = vs1.to - vs1.from;
    TwoPole p = reduction(victim_swing, aggressor_swing);
    double initial = p.victim_dc * vs2.from + p.aggressor_dc * vs1.from;
    double dc = victim_swing * p.victim_dc + aggressor_swing * p.aggressor_dc;
    double target = level - initial;
    if (!(dc != 0) || !(target / dc > 0 && target / dc < 1))
        throw std::runtime_error(where + ": the level is not between the far end's first and last values");

    double start = std::min(vs2.start, vs1.start);
    double end = std::max(vs2.start + vs2.duration, vs1.start + vs1.duration);
    double shortest = -1 / p.s2;
    for (double duration : {vs2.duration, vs1.duration})
        if (duration > 0)
            shortest = std::min(shortest, duration);
    // a step starts just after the inputs switch, where the dropped frequencies have settled already
    double first = end > start ? start : start + 1e-6 * shortest;
    auto times = search_times(first, end + 40 / -p.s1, shortest);
    auto value = [&](double t) { return victim(vs2, vs1, t); };
    try {
        return last_crossing(value, level, dc > 0, times, root_iteration_limit, where);
    } catch (const std::runtime_error&) {
        if ((value(first) - level) * dc > 0)
            throw std::runtime_error(where + ": the two-pole far end is past the level as soon as the inputs "
                                             "switch, where the dropped frequencies settle");
        throw;
    }
}

}
