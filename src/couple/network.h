#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "couple/pair.h"

namespace pinch::couple {

// an input source: one level, a straight ramp, the other level; a duration of zero is a step
struct Ramp {
    double from = 0, to = 0;  // V
    double start = 0;         // s
    double duration = 0;      // s
};

inline constexpr int ground = -1;

// a lumped RC network driven by sources through resistors: C dv/dt + G v = B u(t). Every element is named
// by its part, so that a bad value fails naming it
class Network {
public:
    explicit Network(std::string where);

    int add_node(const std::string& name);
    int add_source(const std::string& name);
    int node(const std::string& name) const;
    // node b may be ground
    void add_capacitor(const std::string& part, int a, int b, double farads);
    void add_resistor(const std::string& part, int a, int b, double ohms);
    void add_source_resistor(const std::string& part, int node, int source, double ohms);

    const std::string& where() const { return place; }
    const std::vector<std::string>& nodes() const { return node_names; }
    const std::vector<std::string>& sources() const { return source_names; }
    Eigen::MatrixXd capacitance() const;
    Eigen::MatrixXd conductance() const;
    Eigen::MatrixXd drive() const;  // node current per source volt

private:
    struct Element {
        std::string part;
        int a, b;
        double value;
    };
    void check_node(const std::string& part, int node) const;
    Element two_terminal(const std::string& part, int a, int b, double value, const std::string& unit) const;

    std::string place;
    std::vector<std::string> node_names, source_names;
    std::vector<Element> capacitors, resistors, source_resistors;
};

// both lines of a coupled pair, each behind its driver resistance from its source ("victim_in",
// "aggressor_in"), with the wire in its form and the load at the far end. Nodes are named as in the pair
// decks ("victim_0" at the driver to "victim_N" at the far end). The L form has no near node, since no
// capacitance sits there: its driver and wire resistances are one resistor to "victim_1". A zero load is no
// load; every wire value must be above zero
struct PairValues {
    Wire wire;
    Form form = Form::distributed;
    int segments = default_segments;
    double victim_resistance = 0, aggressor_resistance = 0;  // ohm
    double victim_load = 0, aggressor_load = 0;              // F
};
Network pair_network(const PairValues& values, const std::string& where);
// the far-end node of each line in pair_network
std::string far_node(const PairValues& values, const std::string& line);

}
