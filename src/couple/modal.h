#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "couple/network.h"

namespace pinch::couple {

// the exact response of a lumped RC network to ramp inputs: C dv/dt + G v = B u(t) taken apart by the
// generalised eigenproblem G x = lambda C x, with each mode's response to each ramp summed in closed form.
// Every node starts at the DC solution of the inputs' first levels
class ModalSolution {
public:
    // one ramp per source of the network, in its order; throws naming the network and the part that keeps
    // the problem from being solved (a node without capacitance, a node with no path to a source)
    ModalSolution(const Network& network, std::vector<Ramp> inputs);
    // the reduction to the kept modes (indices in the order of rates()): each other one keeps its DC share
    // and follows its inputs at once, so every node settles where the full solution does
    ModalSolution(const Network& network, std::vector<Ramp> inputs, const std::vector<int>& kept);

    double value(int node, double time) const;
    // V/s; at a breakpoint the slope just before it, and the slope just after it one double later
    double slope(int node, double time) const;
    const Eigen::VectorXd& rates() const { return lambda; }  // 1/s, ascending
    // each ramp's start and end, where the inputs' slopes change
    std::vector<double> breakpoints() const;

private:
    std::string where;
    std::vector<Ramp> ramps;
    std::vector<double> ends;  // start + duration, the one value that breakpoints() gives
    std::vector<bool> kept_modes;
    Eigen::VectorXd lambda;
    Eigen::VectorXd initial;
    Eigen::MatrixXd settled;     // nodes by sources: the DC share of each ramp's swing
    Eigen::MatrixXd vectors;     // columns are modes, C-orthonormal
    Eigen::MatrixXd projection;  // modes by sources: vectors^T B, each column scaled by its ramp's swing
};

// a straight ramp from 0 to 1 between start and end (a step when they are equal). The slopes here are
// those just before time, so that a breakpoint reads the slope before it and the next double the slope after
double ramp_fraction(double time, double start, double end);
double ramp_fraction_slope(double time, double start, double end);

// how far a mode of the given rate, z' = -rate z + u, trails the ramp's share fraction / rate: zero before the
// ramp, (1 - e^(-rate t)) / (rate^2 T) on it, and after it a decay from the ramp's end
double mode_lag(double rate, double time, double start, double end);
double mode_lag_slope(double rate, double time, double start, double end);

}
