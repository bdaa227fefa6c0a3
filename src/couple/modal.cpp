#include "couple/modal.h"

#include <cmath>
#include <stdexcept>

#include <Eigen/Eigenvalues>

namespace pinch::couple {

double ramp_fraction(double time, double start, double end) {
    if (time <= start)
        return 0;
    if (time >= end)
        return 1;
    return (time - start) / (end - start);
}

double ramp_fraction_slope(double time, double start, double end) {
    if (time <= start || time > end || !(end > start))
        return 0;
    return 1 / (end - start);
}

double mode_lag(double rate, double time, double start, double end) {
    if (time <= start)
        return 0;
    if (!(end > start))
        return std::exp(-rate * (time - start)) / rate;
    double duration = end - start;
    if (time <= end)
        return -std::expm1(-rate * (time - start)) / (rate * rate * duration);
    return std::exp(-rate * (time - end)) * -std::expm1(-rate * duration) / (rate * rate * duration);
}

double mode_lag_slope(double rate, double time, double start, double end) {
    if (time <= start)
        return 0;
    if (!(end > start))
        return -std::exp(-rate * (time - start));
    double duration = end - start;
    if (time <= end)
        return std::exp(-rate * (time - start)) / (rate * duration);
    return -std::exp(-rate * (time - end)) * -std::expm1(-rate * duration) / (rate * duration);
}

static std::vector<int> every_mode(const Network& network) {
    std::vector<int> modes;
    for (size_t i = 0; i < network.nodes().size(); ++i)
        modes.push_back(static_cast<int>(i));
    return modes;
}

ModalSolution::ModalSolution(const Network& network, std::vector<Ramp> inputs)
    : ModalSolution(network, std::move(inputs), every_mode(network)) {}

ModalSolution::ModalSolution(const Network& network, std::vector<Ramp> inputs, const std::vector<int>& kept)
    : where(network.where()), ramps(std::move(inputs)), kept_modes(network.nodes().size(), false) {
    const auto& nodes = network.nodes();
    if (nodes.empty())
        throw std::runtime_error(where + ": the network has no node");
    if (kept.empty())
        throw std::runtime_error(where + ": no mode kept");
    for (int mode : kept) {
        if (mode < 0 || mode >= static_cast<int>(nodes.size()) || kept_modes[static_cast<size_t>(mode)])
            throw std::runtime_error(where + ": cannot keep mode " + std::to_string(mode) + " of " +
                                     std::to_string(nodes.size()));
        kept_modes[static_cast<size_t>(mode)] = true;
    }
    if (ramps.size() != network.sources().size())
        throw std::runtime_error(where + ": " + std::to_string(ramps.size()) + " ramps for " +
                                 std::to_string(network.sources().size()) + " sources");
    for (size_t k = 0; k < ramps.size(); ++k) {
        const Ramp& ramp = ramps[k];
        if (!std::isfinite(ramp.from) || !std::isfinite(ramp.to) || !std::isfinite(ramp.start) ||
            !std::isfinite(ramp.duration) || ramp.duration < 0)
            throw std::runtime_error(where + ": the ramp of source " + network.sources()[k] + " is garbled");
    }

    Eigen::MatrixXd capacitance = network.capacitance();
    Eigen::MatrixXd conductance = network.conductance();
    Eigen::MatrixXd drive = network.drive();
    for (Eigen::Index i = 0; i < capacitance.rows(); ++i)
        if (!(capacitance(i, i) > 0))
            throw std::runtime_error(where + ": node " + nodes[static_cast<size_t>(i)] + " has no capacitance");
    for (Eigen::Index i = 0; i < conductance.rows(); ++i)
        if (!(conductance(i, i) > 0))
            throw std::runtime_error(where + ": node " + nodes[static_cast<size_t>(i)] + " has no resistor");
    if (capacitance.llt().info() != Eigen::Success)
        throw std::runtime_error(where + ": the capacitance matrix is not positive definite");

    Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::MatrixXd> solver(conductance, capacitance);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error(where + ": the generalised eigenproblem did not converge");
    lambda = solver.eigenvalues();
    vectors = solver.eigenvectors();
    // a rate at or below zero is a node group with no path to a source
    if (!(lambda.minCoeff() > lambda.maxCoeff() * 1e-14))
        throw std::runtime_error(where + ": a node has no resistive path to a source");

    Eigen::VectorXd first(static_cast<Eigen::Index>(ramps.size()));
    Eigen::VectorXd swing(static_cast<Eigen::Index>(ramps.size()));
    for (size_t k = 0; k < ramps.size(); ++k) {
        first(static_cast<Eigen::Index>(k)) = ramps[k].from;
        swing(static_cast<Eigen::Index>(k)) = ramps[k].to - ramps[k].from;
    }
    auto dc = conductance.ldlt();
    initial = dc.solve(drive * first);
    settled = dc.solve(drive * swing.asDiagonal());
    projection = (vectors.transpose() * drive) * swing.asDiagonal();
    for (const Ramp& ramp : ramps)
        ends.push_back(ramp.start + ramp.duration);
}

// the DC share comes from the direct solve and the modes add only their lag behind it. The modes' own
// shares sum to it less the eigensolver's error, a slope (1e-3 V/s on a 20-segment pair and a 383 ps ramp)
// that hides the true slope of a glitch that has levelled off
double ModalSolution::value(int node, double time) const {
    double total = initial(node);
    for (size_t k = 0; k < ramps.size(); ++k)
        total += settled(node, static_cast<Eigen::Index>(k)) * ramp_fraction(time, ramps[k].start, ends[k]);
    for (Eigen::Index i = 0; i < lambda.size(); ++i) {
        if (!kept_modes[static_cast<size_t>(i)])
            continue;
        double lag = 0;
        for (size_t k = 0; k < ramps.size(); ++k) {
            double weight = projection(i, static_cast<Eigen::Index>(k));
            if (weight != 0)
                lag += weight * mode_lag(lambda(i), time, ramps[k].start, ends[k]);
        }
        total -= vectors(node, i) * lag;
    }
    return total;
}

double ModalSolution::slope(int node, double time) const {
    double total = 0;
    for (size_t k = 0; k < ramps.size(); ++k)
        total += settled(node, static_cast<Eigen::Index>(k)) * ramp_fraction_slope(time, ramps[k].start, ends[k]);
    for (Eigen::Index i = 0; i < lambda.size(); ++i) {
        if (!kept_modes[static_cast<size_t>(i)])
            continue;
        double lag = 0;
        for (size_t k = 0; k < ramps.size(); ++k) {
            double weight = projection(i, static_cast<Eigen::Index>(k));
            if (weight != 0)
                lag += weight * mode_lag_slope(lambda(i), time, ramps[k].start, ends[k]);
        }
        total -= vectors(node, i) * lag;
    }
    return total;
}

std::vector<double> ModalSolution::breakpoints() const {
    std::vector<double> times;
    for (size_t k = 0; k < ramps.size(); ++k) {
        times.push_back(ramps[k].start);
        times.push_back(ends[k]);
    }
    return times;
}

}
