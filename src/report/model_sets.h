#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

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
};

// the one timing arc of a single-input cell in a kit Liberty; fails naming the file for a missing cell,
// a cell with more than one input, output or arc, or an arc without a sense
KitArc kit_arc(const kit::Group& library, const std::string& cell, const std::string& where);

// the first, middle and last slew and load index of the arc's delay tables, both edges, with the transition
// at the same index point; fails naming the file for a missing table, a garbled number or a transition table
// without the point
std::vector<KitPoint> kit_points(const kit::Group& library, const kit::Header& header, const std::string& cell,
                                 const KitArc& arc, const std::string& where);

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

struct ModelSetsRequest {
    std::vector<std::string> libraries = {"hd", "hdll"};
    std::string cell = "buf_8";
    std::vector<ModelSetup> setups = parse_setups(
        "ss_n40C_1v44:combined,ss_n40C_1v44:discrete,ss_n40C_1v44:discrete:1.40,"
        "tt_025C_1v80:combined,tt_025C_1v80:discrete");
    std::filesystem::path kit = "build/kit";
    std::filesystem::path build = "build";
    std::filesystem::path out = "reports/ss_model_sets.md";
    int workers = 1;
};

std::string model_sets_command(const ModelSetsRequest& request);

// runs every library and setup and writes the report; returns 0, or throws naming what failed
int run_model_sets(const ModelSetsRequest& request);

}
