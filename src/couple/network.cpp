#include "couple/network.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/render.h"

namespace pinch::couple {

Network::Network(std::string where) : place(std::move(where)) {}

int Network::add_node(const std::string& name) {
    if (std::find(node_names.begin(), node_names.end(), name) != node_names.end())
        throw std::runtime_error(place + ": node " + name + " is added twice");
    node_names.push_back(name);
    return static_cast<int>(node_names.size()) - 1;
}

int Network::add_source(const std::string& name) {
    if (std::find(source_names.begin(), source_names.end(), name) != source_names.end())
        throw std::runtime_error(place + ": source " + name + " is added twice");
    source_names.push_back(name);
    return static_cast<int>(source_names.size()) - 1;
}

int Network::node(const std::string& name) const {
    auto found = std::find(node_names.begin(), node_names.end(), name);
    if (found == node_names.end())
        throw std::runtime_error(place + ": no node " + name);
    return static_cast<int>(found - node_names.begin());
}

void Network::check_node(const std::string& part, int node) const {
    if (node < 0 || node >= static_cast<int>(node_names.size()))
        throw std::runtime_error(place + ": " + part + " names a node that the network does not have");
}

static void check_value(const std::string& where, const std::string& part, double value, const std::string& unit) {
    if (!std::isfinite(value))
        throw std::runtime_error(where + ": " + part + " is not a number");
    if (value <= 0)
        throw std::runtime_error(where + ": " + part + " must be above zero, not " + spice::format_number(value) +
                                 " " + unit);
}

Network::Element Network::two_terminal(const std::string& part, int a, int b, double value,
                                       const std::string& unit) const {
    check_value(place, part, value, unit);
    check_node(part, a);
    if (b != ground)
        check_node(part, b);
    if (a == b)
        throw std::runtime_error(place + ": " + part + " joins a node to itself");
    return {part, a, b, value};
}

void Network::add_capacitor(const std::string& part, int a, int b, double farads) {
    capacitors.push_back(two_terminal(part, a, b, farads, "F"));
}

void Network::add_resistor(const std::string& part, int a, int b, double ohms) {
    resistors.push_back(two_terminal(part, a, b, ohms, "ohm"));
}

void Network::add_source_resistor(const std::string& part, int node, int source, double ohms) {
    check_value(place, part, ohms, "ohm");
    check_node(part, node);
    if (source < 0 || source >= static_cast<int>(source_names.size()))
        throw std::runtime_error(place + ": " + part + " names a source that the network does not have");
    source_resistors.push_back({part, node, source, ohms});
}

// a two-terminal value stamped into a node matrix
static void stamp(Eigen::MatrixXd& matrix, int a, int b, double value) {
    matrix(a, a) += value;
    if (b == ground)
        return;
    matrix(b, b) += value;
    matrix(a, b) -= value;
    matrix(b, a) -= value;
}

Eigen::MatrixXd Network::capacitance() const {
    Eigen::Index size = static_cast<Eigen::Index>(node_names.size());
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (const auto& element : capacitors)
        stamp(matrix, element.a, element.b, element.value);
    return matrix;
}

Eigen::MatrixXd Network::conductance() const {
    Eigen::Index size = static_cast<Eigen::Index>(node_names.size());
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (const auto& element : resistors)
        stamp(matrix, element.a, element.b, 1 / element.value);
    for (const auto& element : source_resistors)
        matrix(element.a, element.a) += 1 / element.value;
    return matrix;
}

Eigen::MatrixXd Network::drive() const {
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(node_names.size()),
                                                   static_cast<Eigen::Index>(source_names.size()));
    for (const auto& element : source_resistors)
        matrix(element.a, element.b) += 1 / element.value;
    return matrix;
}

static int far_index(const PairValues& values) {
    return values.form == Form::distributed ? values.segments : 1;
}

std::string far_node(const PairValues& values, const std::string& line) {
    return line + "_" + std::to_string(far_index(values));
}

Network pair_network(const PairValues& values, const std::string& where) {
    const Wire& wire = values.wire;
    if (values.form == Form::distributed && values.segments < 1)
        throw std::runtime_error(where + ": a distributed wire needs a segment or more, not " +
                                 std::to_string(values.segments));
    check_value(where, "wire resistance", wire.resistance, "ohm");
    check_value(where, "ground capacitance", wire.ground, "F");
    check_value(where, "coupling capacitance", wire.coupling, "F");
    for (const auto& [part, load] : {std::make_pair("victim load", values.victim_load),
                                     std::make_pair("aggressor load", values.aggressor_load)})
        if (!std::isfinite(load) || load < 0)
            throw std::runtime_error(where + ": " + part + " must be zero or more");

    Network network(where);
    int count = far_index(values);
    struct Line {
        std::string name;
        double driver, load;
        int source;
        std::vector<int> nodes;  // index k is node name_k; the L form's entry 0 is unused
    };
    std::vector<Line> lines = {{"victim", values.victim_resistance, values.victim_load, 0, {}},
                               {"aggressor", values.aggressor_resistance, values.aggressor_load, 0, {}}};
    for (auto& line : lines) {
        line.source = network.add_source(line.name + "_in");
        line.nodes.push_back(values.form == Form::l ? ground : network.add_node(line.name + "_0"));
        for (int k = 1; k <= count; ++k)
            line.nodes.push_back(network.add_node(line.name + "_" + std::to_string(k)));
    }

    if (values.form == Form::l) {
        // one resistor from the source, so the far node is the only one
        for (auto& line : lines) {
            check_value(where, line.name + " driver resistance", line.driver, "ohm");
            network.add_source_resistor(line.name + " driver and wire resistance", line.nodes[1], line.source,
                                        line.driver + wire.resistance);
            network.add_capacitor(line.name + " ground capacitance", line.nodes[1], ground, wire.ground);
        }
        network.add_capacitor("coupling capacitance", lines[0].nodes[1], lines[1].nodes[1], wire.coupling);
    } else {
        double halves = 2.0 * count;
        for (auto& line : lines) {
            network.add_source_resistor(line.name + " driver resistance", line.nodes[0], line.source, line.driver);
            for (int k = 1; k <= count; ++k) {
                std::string segment = " of segment " + std::to_string(k);
                network.add_resistor(line.name + " wire resistance" + segment, line.nodes[k - 1], line.nodes[k],
                                     wire.resistance / count);
                network.add_capacitor(line.name + " ground capacitance" + segment + " near", line.nodes[k - 1],
                                      ground, wire.ground / halves);
                network.add_capacitor(line.name + " ground capacitance" + segment + " far", line.nodes[k], ground,
                                      wire.ground / halves);
            }
        }
        for (int k = 1; k <= count; ++k) {
            std::string segment = " of segment " + std::to_string(k);
            network.add_capacitor("coupling capacitance" + segment + " near", lines[0].nodes[k - 1],
                                  lines[1].nodes[k - 1], wire.coupling / halves);
            network.add_capacitor("coupling capacitance" + segment + " far", lines[0].nodes[k], lines[1].nodes[k],
                                  wire.coupling / halves);
        }
    }
    for (auto& line : lines)
        if (line.load > 0)
            network.add_capacitor(line.name + " load", line.nodes[count], ground, line.load);
    return network;
}

}
