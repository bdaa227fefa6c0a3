#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "drive/arcs.h"
#include "drive/drive.h"
#include "kit/liberty.h"

namespace pinch::report {

// the kit's delay and output slew of one output edge at an exact index point of its tables
struct KitPoint {
    std::string edge;  // output rise or fall
    double slew = 0;   // s
    double load = 0;   // F
    double delay = 0;  // s
    double transition = 0;
};

struct KitArc {
    std::string related;
    std::string pin;
    std::string sense;
    std::string when;  // the kit group's condition, empty where it has none
    // the states of the other inputs that give the arc its sense and meet the when; one empty state for a
    // single-input cell, and more than one where the kit leaves a choice
    std::vector<drive::Levels> sides;
    bool three_state = false;  // the output has a three_state expression
};

// the combinational arc of a cell's first input that has one, in the kit's pin order; the side inputs follow
// the group's when, or else every state that sensitises the arc (pinch drive's timing groups). Fails naming
// the file for a missing cell, a cell with other than one output, an input with more than one combinational
// group, an arc without a sense, and a when that no sensitising state meets
KitArc kit_arc(const kit::Group& library, const std::string& cell, const std::string& where);

// the first, middle and last slew and load index of the arc's delay tables, both edges, with the transition
// at the same index point; fails naming the file for a missing table, a garbled number or a transition table
// without the point
std::vector<KitPoint> kit_points(const kit::Group& library, const kit::Header& header, const std::string& cell,
                                 const KitArc& arc, const std::string& where);

// where the kit leaves a choice of side state, the states are run against each other at these slew and load
// pairs of the arc's cell_rise index: each pair of the first and last points, and the middle of both. pinch
// drive's own probes start at a slew of zero, at which the discrete tt models fail to converge on hd mux2i_1
std::vector<std::pair<double, double>> kit_probes(const kit::Group& library, const kit::Header& header,
                                                  const std::string& cell, const KitArc& arc,
                                                  const std::string& where);

// the kit's output slew of one edge at one input slew and the two largest loads of its transition table
struct KitSlope {
    std::string edge;  // output rise or fall
    double slew = 0;   // s
    double low_load = 0, high_load = 0;  // F
    double low = 0, high = 0;            // s, output slews
    double slope() const;                // s/F
};

// the middle input slew of the arc's rise_transition table, in s, at which every corner's slope is taken
double slope_slew(const kit::Group& library, const kit::Header& header, const std::string& cell, const KitArc& arc,
                  const std::string& where);
// fails naming the file for a missing table, a slew that is not an index point of it and a load index of
// fewer than two points
KitSlope kit_slope(const kit::Group& library, const kit::Header& header, const std::string& cell, const KitArc& arc,
                   const std::string& edge, double slew, const std::string& where);

// (kit - run) / kit, so a kit table slower than the run gives a positive error
double kit_error(double kit, double run);
// the mean of the middle two for an even count; an empty list fails
double median(std::vector<double> values);

// one device model set at one corner, with a supply other than the header's where voltage is above zero
struct ModelSetup {
    std::string corner;
    drive::ModelSet models = drive::ModelSet::combined;
    double voltage = 0;  // V
};

// CORNER:SET or CORNER:SET:VOLTAGE, comma separated; fails naming an unknown corner or set, or a garbled supply
std::vector<ModelSetup> parse_setups(const std::string& text);
std::string setups_text(const std::vector<ModelSetup>& setups);

struct PointRun {
    KitPoint kit;
    double delay = 0;  // s, the project's run
    double transition = 0;
};

struct Comparison {
    std::string library;
    std::string cell;
    std::string flavour;
    ModelSetup setup;
    double voltage = 0;  // V, as run
    std::string run;
    std::vector<PointRun> points;
    drive::Levels rise_side, fall_side;
};

struct Medians {
    double absolute = 0;  // delays and slews together
    double signed_error = 0;
    double delays = 0;  // signed
    double slews = 0;   // signed
};
Medians medians(const Comparison& comparison);

// short hash of the setup's inputs: drive::run_id (every file that the device models reach among them), the
// model set, the supply and temperature, and the kit Liberty whose table is compared
std::string setup_run_id(const spice::Runner& runner, const drive::Setup& setup,
                         const std::filesystem::path& kit_liberty);

std::string model_sets_report(const std::vector<Comparison>& comparisons, const std::string& command);

// one cell, output edge and setup: the kit's slope and the run's at the kit's own points
struct SlopeRun {
    std::string library;
    std::string cell;
    std::string arc;  // "A->Y"
    ModelSetup setup;
    std::string run;
    drive::Levels side;
    KitSlope kit;
    double low = 0, high = 0;  // s, the run's output slews at the kit's loads
    double slope() const;      // s/F
};

inline const std::string slope_fast_corner = "ff_100C_1v95";
inline const std::string slope_typical_corner = "tt_025C_1v80";

// each setup at tt_025C_1v80 or ff_100C_1v95 and the header's supply, every model set at both; fails naming
// the setup that is not
void check_slope_setups(const std::vector<ModelSetup>& setups);

// tt over ff slope of the row's library, cell, edge and model set, the kit's and the run's; fails when either
// corner's row is missing or given twice
struct SlopeRatio {
    double kit = 0;
    double run = 0;
};
SlopeRatio slope_ratio(const std::vector<SlopeRun>& rows, const SlopeRun& row);

std::string slopes_report(const std::vector<SlopeRun>& rows, const std::string& command);

struct ModelSetsRequest {
    std::vector<std::string> libraries = {"hd", "hdll"};
    std::vector<std::string> cells = {"buf_8"};
    bool slopes = false;  // the slope report in place of the points report
    std::vector<ModelSetup> setups = parse_setups(
        "ss_n40C_1v44:combined,ss_n40C_1v44:discrete,ss_n40C_1v44:discrete:1.40,"
        "tt_025C_1v80:combined,tt_025C_1v80:discrete");
    std::filesystem::path kit = "build/kit";
    std::filesystem::path build = "build";
    std::filesystem::path out;  // empty for the report's own path
    int workers = 1;
};

std::vector<ModelSetup> default_setups(bool slopes);
std::filesystem::path default_out(bool slopes);

std::string model_sets_command(const ModelSetsRequest& request);

// runs every library and setup and writes the report; returns 0, or throws naming what failed
int run_model_sets(const ModelSetsRequest& request);

}
