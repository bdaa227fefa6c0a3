#pragma once

#include <algorithm>

namespace pinch::spice {

// every transient deck's charge tolerance, in C, unless its kind sets its own
inline constexpr double own_chgtol = 1e-16;

// ngspice's relative tolerance and charge tolerance (C) of each deck kind, chosen by the deck tolerance study
// (pinch tolerance, reports/deck_tolerance.md); the largest time step of each is a share of the kind's own
// window or time constant
struct DeckOptions {
    double reltol;
    double chgtol = own_chgtol;
};
inline constexpr DeckOptions pair_options{1e-4};
// at 1e-8 the deck tolerance study's pi configuration on case 1 at ratio 0.25 (a 193 ohm victim beside a
// 38.9 kOhm aggressor, step input) put its delay uncertainty 0.13 fs, 0.121 of its bound, from the tight
// rerun; at 1e-9 with the same largest step, 0.02 fs from a rerun at 1e-10
inline constexpr DeckOptions linear_pair_options{1e-9};
inline constexpr DeckOptions nldm_options{1e-4};
inline constexpr DeckOptions capacitance_options{1e-4};
// at reltol 1e-6 and a charge tolerance of 1e-16 C, ngspice stopped on "Timestep too small" 1 fs into the
// step input of hdll einvp_2's enable deck at ff_100C_1v95 (make models after commit f22c651); at 1e-15 C
// the same deck runs, its delays within 0.003 of the bound of the tight setting
inline constexpr DeckOptions three_state_options{1e-6, 1e-15};
inline constexpr DeckOptions holding_options{1e-5};
// DC sweeps and the operating point under each AC run, as the holding decks
inline constexpr DeckOptions stage_options{1e-5};

// the tight setting that the study reruns its points at: reltol 1e-7, or a tenth of the kind's own where that
// is smaller, and a largest step of 0.1 ps, or the window over 4000 where that is smaller. At reltol 1e-7 and
// a charge tolerance of 1e-16 C ngspice stops on "Timestep too small" at a transistor deck's 1 fs input edge,
// so the tight runs take ngspice's default chgtol of 1e-14 C; their 0.1 ps step bounds their steps anyway
inline constexpr double tight_reltol = 1e-7;
inline constexpr double tight_chgtol = 1e-14;
inline constexpr double tight_largest_step = 0.1e-12;
inline constexpr int tight_window_steps = 4000;

inline double tight_reltol_below(double own) {
    return std::min(tight_reltol, own / 10);
}

inline double tight_max_step(double window) {
    return std::min(tight_largest_step, window / tight_window_steps);
}

}
