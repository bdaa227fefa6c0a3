#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace pinch::drive {

struct StagesOptions {
    std::string library = "hd";
    std::string flavour;  // empty: the library's own
    std::filesystem::path kit = "build/kit";
    std::vector<std::string> cells = kit::cell_roots;
};

// the stages of every arc of the cells, found in the kit's prepared netlists of one flavour; throws naming the
// cell and node, or the netlist's file and line, on the first cell that fails
std::string run_stages(const StagesOptions& options);

}
