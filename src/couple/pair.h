#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "drive/drive.h"
#include "kit/liberty.h"
#include "spice/accuracy.h"
#include "spice/runner.h"

namespace pinch::couple {

// the same values on both lines; coupling is the total between them
struct Wire {
    double resistance = 0;  // ohm, Rint
    double ground = 0;      // F, Cgnd
    double coupling = 0;    // F, Ccoup
};

enum class Form { distributed, l, pi };
std::string form_name(Form form);
// "distributed", "L" or "pi"; anything else throws, naming it
Form form_from_name(const std::string& name);

inline constexpr int default_segments = 20;

// a kit cell at transistor level, or an ideal ramp behind a resistor when cell is empty
struct Driver {
    std::string cell;
    std::string corner;
    std::filesystem::path netlist;
    std::vector<std::string> ports;
    std::string input;
    std::string output;
    std::vector<std::pair<std::string, int>> side;  // other inputs held at these levels
    bool inverting = false;
    // linear: the series resistance; cell: an estimate of the output resistance, used for the time window only
    double resistance = 0;
    bool linear() const { return cell.empty(); }
};

Driver linear_driver(double resistance);
Driver cell_driver(const drive::Setup& setup, const std::string& input, const std::string& output,
                   const std::vector<std::pair<std::string, int>>& side, bool inverting, double resistance);

enum class Input { rise, fall, low, high };

struct Point {
    std::string key;  // one word, unique in a batch
    kit::Header header;
    std::string process;  // device models, when a driver is a cell
    Wire wire;
    Form form = Form::distributed;
    int segments = default_segments;  // distributed form only
    Driver victim;
    Driver aggressor;
    Input victim_input = Input::low;
    Input aggressor_input = Input::rise;
    double slew = 0;  // s, 0 to 100% of the straight input ramp; 0 is a 1 fs ramp
    double victim_load = 0;     // F
    double aggressor_load = 0;  // F
    double reltol = spice::pair_options.reltol;  // ngspice's relative tolerance, one per deck
    bool tight = false;         // the tolerance study's tight setting in place of reltol and the window's step
};

bool held(Input input);
// rail of a held victim's output, 0 or VDD
double held_rail(const Point& point);
bool victim_rising(const Point& point);

// largest of (driver + wire resistance) x (ground + twice the coupling + load) over the two lines
double slowest_time_constant(const Point& point);

// share of the ramp gone when an input crosses its threshold; 0 for a held input
double threshold_share(const kit::Header& header, Input input);

// both switching inputs cross their input threshold at crossing
struct Window {
    double ramp;
    double crossing;
    double stop;
    double step;
    double max_step;
};
Window window(const Point& point);

// decks of at most points_per_deck points, one deck per circuit topology, in the order of first appearance
std::vector<spice::Deck> pair_decks(const std::vector<Point>& points, int points_per_deck);

// times are from the inputs' threshold crossing
struct Noise {
    double peak;  // fraction of VDD, positive toward the other rail
    double time;  // s
};
struct Delay {
    double cell;   // s, input threshold to the driver's output pin at the output threshold
    double wire;   // s, output pin to far end
    double total;  // s
    double slew;   // s, far end between the slew thresholds, not derated
};
// noise for a held victim, delay for a switching one
struct Figures {
    std::string key;
    std::optional<Noise> noise;
    std::optional<Delay> delay;
};

std::vector<Figures> pair_figures(const std::vector<Point>& points, const spice::Results& results);

struct Sample {
    double time;
    double value;
};
using Waveform = std::vector<Sample>;

// the sample farthest from the rail; the earlier wins a tie
Sample greatest_departure(const Waveform& wave, double rail, const std::string& where);
// the last crossing of level in the given direction, interpolated between samples; throws naming where when none
double crossing_time(const Waveform& wave, double level, bool rising, const std::string& where);

}
