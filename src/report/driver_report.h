#pragma once

#include <string>
#include <vector>

#include "drive/driver_table.h"

namespace pinch::report {

// Markdown with one table per library: a row per cell and figure, a column per corner and flavour
// misses: lines of the .misses files, tables that did not settle within the midpoint limit
std::string driver_report(const std::vector<drive::DriverFigure>& figures, const std::string& generator,
                          const std::vector<std::string>& misses = {});

}
