#include "couple/modes.h"

#include <stdexcept>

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
                                  const Levels& rise_side, const Levels& fall_side, bool victim_rising) {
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

    std::vector<ModeLines> lines;
    switch (mode) {
    case Mode::glitch_low:
    case Mode::glitch_high: {
        bool low = mode == Mode::glitch_low;
        for (const auto& state : held_at(low ? "low" : "high"))
            lines.push_back({held_line(state), switching(low)});
        break;
    }
    case Mode::quiet:
        lines.push_back({switching(victim_rising), held_line(held_at("low").front())});
        break;
    case Mode::same:
    case Mode::opposite: {
        bool aggressor_rising = mode == Mode::same ? victim_rising : !victim_rising;
        lines.push_back({switching(victim_rising), switching(aggressor_rising)});
        break;
    }
    }
    return lines;
}

}
