#pragma once

#include <array>
#include <string>
#include <vector>

#include "couple/network.h"

namespace pinch::couple {

// the charge-sharing peak noise of the paper's Charge Sharing Model: no resistance, so a step of swing on
// the aggressor divides between the coupling capacitance and the victim's capacitance to ground (its wire
// and its load). V
double charge_sharing_peak(double swing, double coupling, double victim_ground, const std::string& where);

// the paper's lumped L model. Aggressor line: source Vs1, driver Rd1, wire R1, far node B with C1 and
// load CL1. Victim line: Vs2, Rd2, R'1 (R1p), far node C with C'1 (C1p) and CL2. Cc1 joins B and C. The
// nodal equations at B and C give
//   VC(s) = [(1 + b1 s) Vs2 + a2 s Vs1] / (M2 s^2 + M1 s + 1)
//   VB(s) = [(1 + a1 s) Vs1 + b2 s Vs2] / (M2 s^2 + M1 s + 1)
// with the two poles s1 and s2 (s1 the slower) of the denominator
class LModel {
public:
    LModel(const PairValues& values, const std::string& where);

    double Rd1, R1, C1, CL1;   // aggressor line
    double Rd2, R1p, C1p, CL2;  // victim line
    double Cc1;
    double M1, M2, a1, a2, b1, b2;
    double s1, s2;  // 1/s, both negative

    // far-end voltages for ramps on the victim's (Vs2) and the aggressor's (Vs1) source
    double victim(const Ramp& vs2, const Ramp& vs1, double time) const;
    double victim_slope(const Ramp& vs2, const Ramp& vs1, double time) const;
    double aggressor(const Ramp& vs2, const Ramp& vs1, double time) const;

    // the victim's glitch with Vs2 quiet, for a ramp of Vs1 that moves v0 in ts from time 0 (the paper's
    // vc(t)); tpeak is the zero of its slope: ln[(1 - e^(-s2 ts)) / (1 - e^(-s1 ts))] / (s1 - s2) after the
    // ramp, ln(s2 / s1) / (s1 - s2) for a step. The first is taken as ts + [ln(1 - e^(s2 ts)) - ln(1 -
    // e^(s1 ts))] / (s1 - s2), which is never below ts and stays finite on a ramp of any length
    double glitch(double v0, double ts, double time) const;
    double peak_time(double ts) const;

private:
    double response(double p, double q, const Ramp& ramp, double time) const;
    double response_slope(double p, double q, const Ramp& ramp, double time) const;
    std::string where;
};

// Vittal's step-input peak noise on the L model: the L glitch at ln(s2/s1)/(s1 - s2), in closed form with
// r = s2/s1 as V a2 (r^(1/(1-r)) - r^(r/(1-r))) / (M2 (s1 - s2)). V
double vittal_step_peak(const LModel& model, double swing);

// coefficients in s, lowest power first
using Polynomial = std::vector<double>;
double evaluate(const Polynomial& polynomial, double s);

// the far end's response to a unit step on one source: dc + the sum of k_i e^(s_i t) over the four natural
// frequencies
struct StepResponse {
    double dc = 0;
    std::array<double, 4> k{};
};

// two of the natural frequencies, slower first, with the far end's coefficients on each source
struct TwoPole {
    int first = 0, second = 1;  // into PiModel::frequencies
    double s1 = 0, s2 = 0;
    double victim_dc = 0, victim_k1 = 0, victim_k2 = 0;
    double aggressor_dc = 0, aggressor_k1 = 0, aggressor_k2 = 0;
};

// the paper's pi model. Aggressor line: Vs1, Rd1 to the near node A (C2, and Cc2 to D), R1 to the far node
// B (C1 and CL1, and Cc1 to C). Victim line: Vs2, Rd2 to D (C'2), R'1 to C (C'1 and CL2). The nodal
// equations at A, B, D and C give, by Cramer's rule,
//   VC(s) = [Nv(s) Vs2 + Na(s) Vs1] / D(s)
// with D a quartic whose four roots are the network's natural frequencies. The form keeps two of them with
// their coefficients, and the dropped two settle at once. Which two depends on the sources' swings: those
// that carry the most of the far end's first moment, |k_i / s_i|, so that its Elmore delay is kept
class PiModel {
public:
    PiModel(const PairValues& values, const std::string& where);

    double Rd1, R1, C1, C2, CL1;        // aggressor line; C1 far, C2 near
    double Rd2, R1p, C1p, C2p, CL2;     // victim line
    double Cc1, Cc2;                    // far and near halves of the coupling
    Polynomial D, Nv, Na;               // D(0) = 1
    std::array<double, 4> frequencies;  // 1/s, slowest first, all negative
    StepResponse victim_step, aggressor_step;  // the far end C for a unit step on Vs2 and on Vs1

    // the two frequencies kept for swings of the two sources; ties go to the slower
    TwoPole reduction(double victim_swing, double aggressor_swing) const;

    // the far end C by the two-pole form for ramps on Vs2 and Vs1
    double victim(const Ramp& vs2, const Ramp& vs1, double time) const;
    double victim_slope(const Ramp& vs2, const Ramp& vs1, double time) const;

    // the glitch for Vs1 moving v0 in ts from 0 with Vs2 quiet; tpeak is the zero of its slope,
    // ln(-k2 s2 / (k1 s1)) / (s1 - s2) for a step, ln[-k2 (1 - e^(-s2 ts)) / (k1 (1 - e^(-s1 ts)))] / (s1 - s2)
    // after a ramp. When that zero falls within the ramp, the form's slope jumps from away from the rail to
    // toward it at the ramp's end, and tpeak is ts; a glitch that turns back within the ramp throws
    double glitch(double v0, double ts, double time) const;
    double peak_time(double ts) const;

    // the delay function: the last time at which the two-pole far end crosses level, found by bracketed root
    // finding, since a sum of two exponentials and a ramp has no inverse in closed form
    double crossing_time(const Ramp& vs2, const Ramp& vs1, double level) const;

private:
    std::string where;
};

}
