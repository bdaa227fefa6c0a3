#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "drive/drive.h"
#include "spice/runner.h"

namespace pinch::drive {

using Levels = std::vector<std::pair<std::string, int>>;

// "A=1 B=0"
std::string levels_name(const Levels& levels);

// one timing group: an input, its sense, and every state of the other inputs that gives it that sense
struct ArcPlan {
    std::string related;
    std::string sense;  // positive_unate or negative_unate
    std::vector<Levels> states;  // a combinational group's, for both output edges
    std::string type = "combinational";
    // a three-state group's, for each output edge: enable rise is Z to 1, disable rise is 0 to Z
    std::vector<Levels> rise_states, fall_states;
};

const std::vector<Levels>& edge_states(const ArcPlan& plan, bool output_rising);

// one group per input and sense, in input order; an input with both senses gets its groups in the order
// that its states first give them. States count with the first other input most significant. A state in
// which three_state is true at either level of the input times nothing. An input that turns the output
// on and off gets a three_state_enable and a three_state_disable group after its combinational ones.
// Throws naming the cell and pin when no state lets a pin reach the output, when a three-state group lacks
// an edge, and on a garbled function
std::vector<ArcPlan> timing_groups(const std::string& cell, const std::string& function,
                                   const std::vector<std::string>& inputs, const std::string& three_state = "");

// three_state as a sum of minterms over the pins that it depends on, with ! for not ("!TE"); "0" when it
// is never true and "1" when always. Throws on garbled text
std::string three_state_text(const std::string& three_state, const std::vector<std::string>& inputs);

// delays[state][probe]: the state whose delays sum largest; the first one wins a tie
size_t slowest_state(const std::vector<std::vector<double>>& delays);

// the largest difference between the slowest and fastest state at one probe point
struct Spread {
    double seconds = 0;
    double share = 0;  // of the larger delay magnitude at that point
};
Spread state_spread(const std::vector<std::vector<double>>& delays);
// how far the chosen state's delay falls short of the slowest state's at any probe point; zero when the
// chosen state is the slowest at every one
double state_shortfall(const std::vector<std::vector<double>>& delays, size_t chosen);

// slew and load points at which the side states of one arc are run against each other: the corners and
// the middle of the index range
std::vector<std::pair<double, double>> state_probes(double largest_slew, double smallest_load, double largest_load);

struct StatePick {
    Levels side;
    size_t states = 1;
    Spread spread;
    double shortfall = 0;  // s
};
// runs every state of the plan at the probe points for one output edge and keeps the slowest; a plan
// with one state is taken without a run
StatePick pick_side_state(spice::Runner& runner, const Setup& setup, const ArcPlan& plan, const std::string& output,
                          bool output_rising, const std::vector<std::pair<double, double>>& probes,
                          double calibration_load, const Limits& limits);

}

namespace pinch::drive {

// one line of the .summary beside a Liberty: a table of one arc and edge
struct SummaryRow {
    std::string library, corner, cell, related, pin, sense, type, edge;
    int rounds = 0;
    size_t slews = 0, loads = 0;
    double worst_midpoint_share = 0;
    size_t side_states = 1;
    double spread_ps = 0, spread_pct = 0, shortfall_ps = 0;
    Levels side;
};

std::string summary_header(const std::string& generator);
std::string summary_lines(const std::string& library, const std::string& corner, const CellModel& model);
// throws naming the file and line on a missing file, a garbled line or a side state that is not PIN=0 or PIN=1
std::vector<SummaryRow> read_summary(const std::filesystem::path& path);

// one timing group of a cell, with the side state characterised for each output edge
struct SummaryArc {
    std::string related, sense, type;
    Levels rise_side, fall_side;
};
// the groups of one cell in the order of the summary; throws naming where on a cell with no group and on a
// group that lacks an edge or gives one twice
std::vector<SummaryArc> summary_arcs(const std::vector<SummaryRow>& rows, const std::string& cell,
                                     const std::string& where);

// the side inputs of the first table of pin's groups that this input edge times: a combinational group's
// rise table times the input's rise when positive_unate and its fall when negative_unate, and a three-state
// group times one input edge on both tables, rise first. Throws when no group of pin times the edge
Levels capacitance_side(const std::vector<SummaryArc>& arcs, const std::string& pin, bool input_rising);

}
