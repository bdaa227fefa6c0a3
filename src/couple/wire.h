#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::couple {

// one wire of the paper's simulation configuration; lengths in um, resistance in ohm, capacitances in F
struct WireCase {
    int number = 0;
    double width = 0, spacing = 0, length = 0;
    double resistance = 0;
    double ground = 0;    // Cgnd
    double coupling = 0;  // Ccoup
};

inline const std::vector<double> coupling_ratios = {0.25, 0.55, 1.00, 1.82, 4.00};  // Ccoup / Cgnd
inline const std::vector<double> input_slews = {0.0, 100e-12, 200e-12, 400e-12};  // full ramps, both lines

// the four cases from the Simulation Configuration table of the paper's text, as extraction left it:
// rows may run together, so that one case's last value carries the next case's number
std::vector<WireCase> parse_wire_cases(const std::string& text, const std::string& where);
std::vector<WireCase> read_wire_cases(const std::filesystem::path& path);

// the same wire with its total capacitance split so that Ccoup / Cgnd is the ratio
WireCase split_by_ratio(const WireCase& wire, double ratio);

}
