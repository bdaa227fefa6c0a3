#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "drive/drive.h"
#include "spice/runner.h"

namespace pinch::drive {

// an input vector that drives the output, and the rail it drives it to
struct HoldingState {
    std::vector<std::pair<std::string, int>> inputs;  // pin and level, 0 or 1
    std::string level;                                // low or high
    std::string name() const;                         // "A0=0 A1=1 S=0"
};

// current is positive into the output pin, so a holder pulled off its rail pulls back with a positive
// current when held low and a negative one when held high
struct HoldingCurve {
    std::string cell;
    std::string level;
    std::string state;
    std::vector<double> voltages;  // V, from the held rail to the other one
    std::vector<double> currents;  // A
};

// inputs beyond this make the vector count grow past any cell of the kit
inline constexpr int most_holding_inputs = 16;

// every input vector that drives the output, first input most significant; a vector where three_state
// is true leaves the output off and holds nothing
std::vector<HoldingState> holding_states(const std::string& function, const std::string& three_state,
                                         const std::vector<std::string>& inputs);

// every input vector that leaves the output off, first input most significant; none without three_state
std::vector<std::vector<std::pair<std::string, int>>> off_states(const std::string& three_state,
                                                                 const std::vector<std::string>& inputs);

// sweep points a curve; on hdll buf_8 the current interpolated at 10% of VDD is within 0.15% of a run at
// that voltage with 49 points, where 25 points miss by 0.9% at ss_n40C_1v44
inline constexpr int holding_points = 49;

// whether the voltage ngspice printed for a point is the one the sweep set, within 1e-5 of VDD
bool source_followed(double printed, double wanted, double vdd);

// DC sweep of the output from the held rail to the other one in points equal steps, inputs at the state's
// levels at the header's VDD; one deck a state, all run as one batch
std::vector<HoldingCurve> holding_curves(spice::Runner& runner, const Setup& setup, const std::string& output_pin,
                                         const std::vector<HoldingState>& states, int points);
HoldingCurve holding_curve(spice::Runner& runner, const Setup& setup, const std::string& output_pin,
                           const HoldingState& state, int points);

// fraction of VDD over the current that pulls back at that distance from the held rail, interpolated
double holding_resistance(const HoldingCurve& curve, double vdd, double fraction = 0.1);
// the curve of the level with the largest holding resistance; the first one wins a tie
const HoldingCurve& weakest_state(const std::vector<HoldingCurve>& curves, const std::string& level, double vdd);

// a curve's end voltages may miss a rail by this share of VDD
inline constexpr double rail_tolerance = 1e-6;

// CSV with columns cell,level,state,voltage,current under a comment line naming the generator
void write_holding_table(const std::filesystem::path& path, const std::vector<HoldingCurve>& curves,
                         const std::string& generator);
// throws naming the file and line on a missing file, a garbled line or a curve that misses either rail
std::vector<HoldingCurve> read_holding_table(const std::filesystem::path& path, double vdd);

}
