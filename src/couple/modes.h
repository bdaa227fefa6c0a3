#pragma once

#include <string>
#include <utility>
#include <vector>

#include "drive/driver_table.h"
#include "drive/holding.h"

namespace pinch::couple {

// what the two wires do; four of the six cells invert, so a mode is never named by input edges
enum class Mode { glitch_low, glitch_high, quiet, same, opposite };
inline const std::vector<Mode> all_modes = {Mode::glitch_low, Mode::glitch_high, Mode::quiet, Mode::same,
                                            Mode::opposite};
std::string mode_name(Mode mode);
Mode mode_from_name(const std::string& name);

using Levels = std::vector<std::pair<std::string, int>>;

// the input side of one line
struct LineInput {
    bool switching = false;
    bool wire_rising = false;   // switching: the wire's direction
    std::string related;        // switching: the input that moves
    bool input_rising = false;  // switching: its edge
    Levels held;                // every other input, at its level
    std::string level;          // held: low or high
    std::string state;          // held: the holding state, as "A=0 B=1"
};

struct ModeLines {
    LineInput victim;
    LineInput aggressor;
};

// the edge of related that moves the output the wanted way with the other inputs at side; throws when
// related does not reach the output in that state
bool input_edge(const std::string& function, const std::string& related, const Levels& side, bool wire_rising);

// the lines of one mode, from the cell's function and the arc, for a victim wire that rises or falls. A
// switching line holds the other inputs at rise_side when its wire rises and at fall_side when it falls, the
// states characterised for the two output edges. Glitch modes give one entry for every holding state of the
// victim and, within it, every side state of the group that holds rise_side, in which the aggressor switches:
// a neighbour may switch the pin in any state that gives it the group's sense, and each pulls with its own
// strength. A quiet aggressor is held in quiet_state, named as "A=0 B=1", which must be a holding state of the
// function; the study passes the weakest holder
std::vector<ModeLines> mode_lines(Mode mode, const std::string& function, const std::string& three_state,
                                  const std::vector<std::string>& inputs, const std::string& related,
                                  const Levels& rise_side, const Levels& fall_side, bool victim_rising,
                                  const std::string& quiet_state);

// the quiet aggressor's holding state: over the holding states of both levels, the one whose holding figure
// (the driver table's "LEVEL STATE" item) is the largest resistance, the first of states on a tie. A weak
// holder lets the quiet line follow the victim's edge further and shortens the victim's delay; a neighbour
// may sit in any of its holding states, so the quiet reference is taken on the weakest rather than on a
// strong holder that would understate the opposite mode's increase over it. Throws naming the cell and
// where when the cell has no holding figure, a figure names a state outside states, or a state has no
// figure or two
drive::HoldingState weakest_holder(const std::string& cell, const std::vector<drive::HoldingState>& states,
                                   const std::vector<drive::DriverFigure>& figures, const std::string& where);

}
