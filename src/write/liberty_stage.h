#pragma once

#include "drive/drive_stage.h"

namespace pinch::write {

// pinch drive: characterises the cells, then writes the Liberty, or removes a stale one when no cell is left
void run_drive(const drive::DriveOptions& options);

}
