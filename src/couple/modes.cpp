#include "couple/modes.h"

#include <algorithm>
#include <map>
#include <stdexcept>

#include "drive/arcs.h"
#include "drive/holding.h"
#include "kit/function.h"

namespace pinch::couple {

std::string mode_name(Mode mode) {
    switch (mode) {
    case Mode::glitch_low: return "glitch_low";
    case Mode::glitch_high: return "glitch_high";
    case Mode::quiet: return "quiet";
    case Mode::same: return "same";
    case Mode::opposite: return "opposite";
    }
    throw std::runtime_error("unknown mode");
}

Mode mode_from_name(const std::string& name) {
    for (Mode mode : all_modes)
        if (mode_name(mode) == name)
            return mode;
    throw std::runtime_error("unknown mode '" + name + "'");
}

bool input_edge(const std::string& function, const std::string& related, const Levels& side, bool wire_rising) {
    Levels low = side, high = side;
    low.emplace_back(related, 0);
    high.emplace_back(related, 1);
    int out_low = kit::evaluate_function(function, low);
    int out_high = kit::evaluate_function(function, high);
    if (out_low == out_high)
        throw std::runtime_error("input " + related + " does not reach the output of " + function +
                                 " with the other inputs as given");
    // non-inverting when the output follows the input
    bool follows = out_high == 1;
    return follows ? wire_rising : !wire_rising;
}

static LineInput switching_line(const std::string& function, const std::string& related, const Levels& side,
                                bool wire_rising) {
    LineInput line;
    line.switching = true;
    line.wire_rising = wire_rising;
    line.related = related;
    line.input_rising = input_edge(function, related, side, wire_rising);
    line.held = side;
    return line;
}

static LineInput held_line(const drive::HoldingState& state) {
    LineInput line;
    line.held = state.inputs;
    line.level = state.level;
    line.state = state.name();
    return line;
}

std::vector<ModeLines> mode_lines(Mode mode, const std::string& function, const std::string& three_state,
                                  const std::vector<std::string>& inputs, const std::string& related,
                                  const Levels& rise_side, const Levels& fall_side, bool victim_rising,
                                  const std::string& quiet_state) {
    auto states = drive::holding_states(function, three_state, inputs);
    auto held_at = [&](const std::string& level) {
        std::vector<drive::HoldingState> found;
        for (const auto& state : states)
            if (state.level == level)
                found.push_back(state);
        if (found.empty())
            throw std::runtime_error(function + " has no state that holds its output " + level);
        return found;
    };

    auto switching = [&](bool wire_rising) {
        return switching_line(function, related, wire_rising ? rise_side : fall_side, wire_rising);
    };
    // every side state of the group that holds rise_side: the related pin with its sense in each of them
    auto group_states = [&] {
        std::string sense = input_edge(function, related, rise_side, true) ? "positive_unate" : "negative_unate";
        for (const auto& plan : drive::timing_groups(function, function, inputs, three_state))
            if (plan.type == "combinational" && plan.related == related && plan.sense == sense) {
                if (std::find(plan.states.begin(), plan.states.end(), rise_side) == plan.states.end())
                    throw std::runtime_error("the side state " + drive::levels_name(rise_side) + " of " + related +
                                             " is no state of its " + sense + " group in " + function);
                return plan.states;
            }
        throw std::runtime_error(function + " has no " + sense + " group of " + related);
    };

    std::vector<ModeLines> lines;
    switch (mode) {
    case Mode::glitch_low:
    case Mode::glitch_high: {
        bool low = mode == Mode::glitch_low;
        auto sides = group_states();
        for (const auto& state : held_at(low ? "low" : "high"))
            for (const auto& side : sides)
                lines.push_back({held_line(state), switching_line(function, related, side, low)});
        break;
    }
    case Mode::quiet: {
        auto held = std::find_if(states.begin(), states.end(),
                                 [&](const drive::HoldingState& state) { return state.name() == quiet_state; });
        if (held == states.end())
            throw std::runtime_error("'" + quiet_state + "' is no holding state of " + function +
                                     ", so it cannot hold the quiet aggressor");
        lines.push_back({switching(victim_rising), held_line(*held)});
        break;
    }
    case Mode::same:
    case Mode::opposite: {
        bool aggressor_rising = mode == Mode::same ? victim_rising : !victim_rising;
        lines.push_back({switching(victim_rising), switching(aggressor_rising)});
        break;
    }
    }
    return lines;
}

drive::HoldingState weakest_holder(const std::string& cell, const std::vector<drive::HoldingState>& states,
                                   const std::vector<drive::DriverFigure>& figures, const std::string& where) {
    auto item = [](const drive::HoldingState& state) { return state.level + " " + state.name(); };
    std::map<std::string, double> ohms;
    for (const auto& figure : figures) {
        if (figure.cell != cell || figure.figure != "holding")
            continue;
        bool known = std::any_of(states.begin(), states.end(),
                                 [&](const drive::HoldingState& state) { return item(state) == figure.item; });
        if (!known)
            throw std::runtime_error(where + ": holding figure '" + figure.item + "' of " + cell +
                                     " is no holding state of its function");
        if (!ohms.emplace(figure.item, figure.ohms).second)
            throw std::runtime_error(where + ": two holding figures '" + figure.item + "' of " + cell);
    }
    if (ohms.empty())
        throw std::runtime_error(where + " holds no holding resistance of " + cell);

    const drive::HoldingState* weakest = nullptr;
    double largest = 0;
    for (const auto& state : states) {
        auto found = ohms.find(item(state));
        if (found == ohms.end())
            throw std::runtime_error(where + " has no holding resistance of " + cell + " " + item(state));
        if (!weakest || found->second > largest) {
            weakest = &state;
            largest = found->second;
        }
    }
    return *weakest;
}

}
