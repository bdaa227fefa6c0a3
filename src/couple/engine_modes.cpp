#include "couple/engine_modes.h"

#include <algorithm>
#include <stdexcept>

#include "drive/playback.h"

namespace pinch::couple {

ModeMotion mode_motion(Mode mode, bool victim_rising) {
    ModeMotion motion;
    switch (mode) {
    case Mode::glitch_low:
        motion.victim = {false, false};
        motion.aggressor = {true, true};
        break;
    case Mode::glitch_high:
        motion.victim = {false, true};
        motion.aggressor = {true, false};
        break;
    case Mode::quiet:
        motion.victim = {true, victim_rising};
        motion.aggressor = {false, false};
        motion.quiet_holder = true;
        break;
    case Mode::same:
        motion.victim = {true, victim_rising};
        motion.aggressor = {true, victim_rising};
        break;
    case Mode::opposite:
        motion.victim = {true, victim_rising};
        motion.aggressor = {true, !victim_rising};
        break;
    }
    return motion;
}

CellModel cell_model(const std::string& cell, const std::string& output, const std::vector<drive::SummaryArc>& arcs,
                     const std::vector<drive::StageTable>& stages, const std::vector<drive::HoldingCurve>& curves) {
    CellModel model;
    model.cell = cell;
    model.output = output;
    for (const auto& arc : arcs)
        if (arc.type == "combinational")
            model.arcs.push_back(arc);
    for (const auto& table : stages)
        if (table.cell == cell)
            model.stages.push_back(&table);
    for (const auto& curve : curves)
        if (curve.cell == cell)
            model.curves.push_back(&curve);
    if (model.arcs.empty())
        throw std::runtime_error(cell + " has no combinational timing group in the model");
    if (model.stages.empty())
        throw std::runtime_error(cell + " has no stage in the model");
    if (model.curves.empty())
        throw std::runtime_error(cell + " has no holding curve in the model");
    return model;
}

const drive::HoldingCurve& holding_curve(const CellModel& model, const std::string& state) {
    const drive::HoldingCurve* found = nullptr;
    for (const auto* curve : model.curves)
        if (curve->state == state) {
            if (found)
                throw std::runtime_error(model.cell + " has two holding curves at " + state);
            found = curve;
        }
    if (!found)
        throw std::runtime_error(model.cell + " has no holding curve at " + state);
    return *found;
}

std::string engine_row_key(const std::string& arc, const std::string& sense, const std::string& mode,
                           const std::string& victim_edge, const std::string& state) {
    return arc + " " + sense + " | " + mode + " | " + victim_edge + " | " + state;
}

namespace {

// the stages of one arc whose side inputs hold state, with the input edge that moves the wire the wanted way
struct Chain {
    const drive::StageTable* first = nullptr;
    const drive::StageTable* last = nullptr;
    Input input = Input::rise;
    std::string state;
};

Chain chain(const CellModel& model, const drive::SummaryArc& arc, bool wire_rising, const std::string& state) {
    Chain found;
    found.state = state;
    std::string name = arc.related + " " + arc.sense;
    for (const auto* table : model.stages)
        if (table->arc == name && table->state == found.state)
            (table->kind == drive::StageKind::first ? found.first : found.last) = table;
    if (!found.last)
        throw std::runtime_error(model.cell + " " + name + (found.state.empty() ? "" : " at " + found.state) +
                                 " has no last stage in the model");
    bool follows = arc.sense == "positive_unate";
    found.input = (follows == wire_rising) ? Input::rise : Input::fall;
    return found;
}

// in the side state that the summary gives the wire's edge
Chain chain(const CellModel& model, const drive::SummaryArc& arc, bool wire_rising) {
    return chain(model, arc, wire_rising, drive::levels_name(wire_rising ? arc.rise_side : arc.fall_side));
}

// the side states of the arc's last stages in the model, in the order of its stage table
std::vector<std::string> stage_states(const CellModel& model, const drive::SummaryArc& arc) {
    std::string name = arc.related + " " + arc.sense;
    std::vector<std::string> states;
    for (const auto* table : model.stages)
        if (table->arc == name && table->kind == drive::StageKind::last &&
            std::find(states.begin(), states.end(), table->state) == states.end())
            states.push_back(table->state);
    if (states.empty())
        throw std::runtime_error(model.cell + " " + name + " has no last stage in the model");
    return states;
}

void set_switching(EngineLine& line, const Chain& chain) {
    line.first = chain.first;
    line.last = chain.last;
    line.input = chain.input;
    line.holder = nullptr;
}

void set_held(EngineLine& line, const drive::HoldingCurve* curve) {
    line.first = nullptr;
    line.last = nullptr;
    line.holder = curve;
}

}

std::vector<EngineRow> engine_rows(const CellModel& model, Mode mode, const kit::Header& header, const Wire& wire,
                                   Form form, int segments, double slew, double load, const std::string& quiet_state) {
    return engine_rows(model, model, mode, header, wire, form, segments, slew, load, load, quiet_state);
}

std::vector<EngineRow> engine_rows(const CellModel& model, const CellModel& aggressor_model, Mode mode,
                                   const kit::Header& header, const Wire& wire, Form form, int segments, double slew,
                                   double victim_load, double aggressor_load, const std::string& quiet_state) {
    bool glitch = mode == Mode::glitch_low || mode == Mode::glitch_high;
    std::vector<EngineRow> rows;
    for (const auto& arc : model.arcs) {
        auto twin = std::find_if(aggressor_model.arcs.begin(), aggressor_model.arcs.end(),
                                 [&](const drive::SummaryArc& other) {
                                     return other.related == arc.related && other.sense == arc.sense;
                                 });
        if (twin == aggressor_model.arcs.end())
            throw std::runtime_error(aggressor_model.cell + " has no " + arc.related + " " + arc.sense +
                                     " group beside " + model.cell);
        for (bool victim_rising : {true, false}) {
            if (glitch && !victim_rising)
                continue;
            ModeMotion motion = mode_motion(mode, victim_rising);

            EngineRow base;
            base.arc = arc.related + "->" + model.output;
            base.sense = arc.sense;
            base.mode = mode_name(mode);
            base.point.header = header;
            base.point.wire = wire;
            base.point.form = form;
            base.point.segments = segments;
            base.point.slew = slew;
            base.point.victim.load = victim_load;
            base.point.aggressor.load = aggressor_load;

            // the aggressor's lines: switching in the summary's side state, in every side state of its stages
            // in a glitch mode, or held in quiet_state; each with the words that it adds to the row's state
            std::vector<std::pair<EngineLine, std::string>> aggressors;
            if (motion.aggressor.switching && glitch) {
                for (const auto& state : stage_states(aggressor_model, *twin)) {
                    EngineLine line = base.point.aggressor;
                    set_switching(line, chain(aggressor_model, *twin, motion.aggressor.rising, state));
                    aggressors.emplace_back(line, state.empty() ? "" : "aggressor switching " + state);
                }
            } else if (motion.aggressor.switching) {
                EngineLine line = base.point.aggressor;
                set_switching(line, chain(aggressor_model, *twin, motion.aggressor.rising));
                aggressors.emplace_back(line, "");
            } else {
                const drive::HoldingCurve& held = holding_curve(aggressor_model, quiet_state);
                EngineLine line = base.point.aggressor;
                set_held(line, &held);
                aggressors.emplace_back(line, "aggressor " + held.level + " " + held.state);
            }

            std::vector<EngineRow> found;
            if (motion.victim.switching) {
                Chain victim = chain(model, arc, motion.victim.rising);
                EngineRow row = base;
                set_switching(row.point.victim, victim);
                row.victim_edge = motion.victim.rising ? "rise" : "fall";
                row.state = victim.state;
                found.push_back(row);
            } else {
                std::string level = motion.victim.rising ? "high" : "low";
                for (const auto* curve : model.curves) {
                    if (curve->level != level)
                        continue;
                    EngineRow row = base;
                    set_held(row.point.victim, curve);
                    row.victim_edge = level;
                    row.state = curve->state;
                    found.push_back(row);
                }
                if (found.empty())
                    throw std::runtime_error(model.cell + " has no holding curve at " + level);
            }
            for (const auto& victim_row : found)
                for (const auto& [line, words] : aggressors) {
                    EngineRow row = victim_row;
                    row.point.aggressor = line;
                    if (!words.empty())
                        row.state += (row.state.empty() ? "" : "; ") + words;
                    row.point.key = engine_row_key(row.arc, row.sense, row.mode, row.victim_edge, row.state);
                    rows.push_back(row);
                }
        }
    }
    return rows;
}

}
