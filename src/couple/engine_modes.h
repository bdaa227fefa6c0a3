#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "couple/engine.h"
#include "couple/modes.h"
#include "couple/pair.h"
#include "drive/arcs.h"
#include "drive/holding.h"
#include "drive/stage_table.h"
#include "kit/liberty.h"

namespace pinch::couple {

// what one wire does in a mode
struct WireMotion {
    bool switching = false;
    bool rising = false;  // switching: its edge; held: whether it is held high
};
struct ModeMotion {
    WireMotion victim, aggressor;
    bool quiet_holder = false;  // a held aggressor sits in the holding state that the point names
};

// The engine's own mode table. The transistor decks take their edges from the cell catalogue (mode_lines),
// so an error in either table shows as a difference between the engine and ngspice
ModeMotion mode_motion(Mode mode, bool victim_rising);

// one cell's model as the engine reads it
struct CellModel {
    std::string cell;    // the kit's name
    std::string output;  // pin
    std::vector<drive::SummaryArc> arcs;        // combinational groups
    std::vector<const drive::StageTable*> stages;
    std::vector<const drive::HoldingCurve*> curves;
};

// the cell's arcs, stages and holding curves from the files of one library and corner; throws naming the cell
// when it has no combinational group, stage or holding curve there. The model points into stages and curves,
// which must outlive it
CellModel cell_model(const std::string& cell, const std::string& output, const std::vector<drive::SummaryArc>& arcs,
                     const std::vector<drive::StageTable>& stages, const std::vector<drive::HoldingCurve>& curves);

// the cell's holding curve of a state, named as "A=0 B=1"; throws naming the cell when it has none or two
const drive::HoldingCurve& holding_curve(const CellModel& model, const std::string& state);

// one engine point with the names of the study row that it stands beside
struct EngineRow {
    std::string arc;          // "A->Y"
    std::string sense;
    std::string mode;
    std::string victim_edge;  // rise, fall, or the held level
    std::string state;        // as the study writes it
    EnginePoint point;
};
std::string engine_row_key(const std::string& arc, const std::string& sense, const std::string& mode,
                           const std::string& victim_edge, const std::string& state);

// the engine points of one wire, slew and mode for every arc of the cell, both victim edges of a switching
// mode and every holding curve of the victim's level in a glitch mode. A switching aggressor takes the side
// state of the summary for its edge, and in a glitch mode every side state of the arc's last stages in the
// model, each a point whose state names it ("A1=0 A2=0 B1=1; aggressor switching A1=1 A2=1"); a quiet
// aggressor is held in quiet_state, as the study chooses it. Throws naming the arc and state when a stage is
// missing
std::vector<EngineRow> engine_rows(const CellModel& model, Mode mode, const kit::Header& header, const Wire& wire,
                                   Form form, int segments, double slew, double load, const std::string& quiet_state);
// the same beside another cell as the aggressor, its twin in the other library: each arc of the victim meets the
// aggressor's arc of the same pin and sense, whose stages and holding curves drive the aggressor's line, with
// each line's own receiver load; throws naming the arc that the aggressor lacks
std::vector<EngineRow> engine_rows(const CellModel& victim, const CellModel& aggressor, Mode mode,
                                   const kit::Header& header, const Wire& wire, Form form, int segments, double slew,
                                   double victim_load, double aggressor_load, const std::string& quiet_state);

}
