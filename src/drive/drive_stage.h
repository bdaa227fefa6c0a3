#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::drive {

struct DriveOptions {
    std::string library = "hd";
    std::string corner = "tt_025C_1v80";
    std::filesystem::path kit = "build/kit";
    std::filesystem::path out;  // empty: build/drive/LIBRARY__CORNER.lib
    int workers = 1;
    std::vector<std::string> cells = {"clkbuf_4", "buf_8"};
    std::string flavour;  // empty: the library's own
    std::filesystem::path leave_out;  // signoff/pending, or empty
};

// characterises the cells of one library and corner and writes the Liberty with its driver, holding,
// summary and misses files beside it
void run_drive(const DriveOptions& options);

}
