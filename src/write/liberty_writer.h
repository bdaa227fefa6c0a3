#pragma once

#include <string>
#include <vector>

#include "drive/drive.h"
#include "kit/liberty.h"

namespace pinch::write {

std::string library_name(const std::string& library, const std::string& corner);
std::string liberty_text(const std::string& library, const kit::Header& header,
                         const std::vector<drive::CellModel>& cells, const std::string& generator);

}
