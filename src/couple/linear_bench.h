#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "couple/linear.h"
#include "couple/modes.h"
#include "couple/pair.h"
#include "couple/study.h"
#include "couple/wire.h"
#include "kit/liberty.h"

namespace pinch::couple {

struct LinearBenchOptions {
    std::filesystem::path liberty = "liberty";
    std::filesystem::path fixture = "tests/fixtures/coupled_rc_noise_and_delay_paper.txt";
    std::filesystem::path out = "build/bench/linear.csv";
    int workers = 1;
};

// the span of the written libraries' drivers and receivers: every rise_resistance, fall_resistance and
// steady_state_resistance of the Liberty files in a folder, and every input pin's capacitance
struct DriverRange {
    double smallest_resistance = 0, largest_resistance = 0;  // ohm
    double smallest_load = 0, largest_load = 0;              // F
    int libraries = 0;
};
// throws naming the folder when it holds no Liberty or no figure, and naming the file when one is garbled
DriverRange driver_range(const std::filesystem::path& folder);

struct BenchPoint {
    Point point;
    int wire_case = 0;
    double ratio = 0;  // Ccoup / Cgnd
    Mode mode = Mode::glitch_low;
    // a switching victim's key less its mode, which its edge's three modes share; empty when held
    std::string configuration;
};

// ngspice's relative tolerance in the bench's decks. The study's 1e-4 puts a weak victim that crosses its
// threshold slowly from the plateau that a strong aggressor's coupling leaves over 1% early, and 1e-6 still
// misses 1% of a 0.1 ps delay uncertainty, so the reference is run far tighter
inline constexpr double linear_reltol = spice::linear_pair_options.reltol;

// the bench's points: every wire case, ratio and slew, the L and pi forms and the line at 20 segments, five
// pairs of victim and aggressor resistances over the range (both least, both greatest, one of each, both at
// the geometric middle), both glitch directions and the three switching modes on both victim edges. The
// victim's load is the least pin capacitance and the aggressor's the greatest
std::vector<BenchPoint> linear_points(const std::vector<WireCase>& cases, const DriverRange& range,
                                 const kit::Header& header);

// the error of model against reference as a share of 1% of the reference; throws naming where when the
// reference is zero or either is not a number
double share_of_bound(double model, double reference, const std::string& where);

// the index of the greatest share, the first on a tie; throws on none
size_t worst_index(const std::vector<double>& shares);

// the lock that runs one bench at a time; it lies under build/ rather than beside --out, which it would litter
inline const std::filesystem::path linear_bench_lock = "build/locks/linear_bench.lock";

// one configuration's delay uncertainty by the model and by ngspice, each from its own quiet, same and
// opposite delays by delay_uncertainty, and the model's error as a share of 1% of the ngspice uncertainty
struct UncertaintyShare {
    Uncertainty model, ngspice;
    double share = 0;
};
// delays by mode name; throws naming where as delay_uncertainty and share_of_bound do
UncertaintyShare uncertainty_share(const std::map<std::string, double>& model,
                                   const std::map<std::string, double>& ngspice, const std::string& where);

// runs the points in ngspice and through the evaluators, writes every point's error and every
// configuration's uncertainty error to the CSV, prints the point that sets the worst share of each form and
// figure (peak noise, victim delay, delay uncertainty), then worst_share over all of them
void run_linear_bench(const LinearBenchOptions& options);

}
