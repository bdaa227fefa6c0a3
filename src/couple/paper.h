#pragma once

#include <string>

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
    // ramp, ln(s2 / s1) / (s1 - s2) for a step
    double glitch(double v0, double ts, double time) const;
    double peak_time(double ts) const;

private:
    double response(double p, double q, const Ramp& ramp, double time) const;
    double response_slope(double p, double q, const Ramp& ramp, double time) const;
    std::string where;
};

}
