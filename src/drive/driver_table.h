#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::drive {

// one figure of a driver table, as pinch drive writes it beside each Liberty
struct DriverFigure {
    std::string library;
    std::string corner;
    std::string flavour;  // hd_extracted, hd_plain, hdll_plain
    std::string cell;
    std::string figure;   // switching or holding
    std::string item;     // arc and edge, or level and state
    double ohms = 0;
    std::string run;
};

std::vector<DriverFigure> read_driver_table(const std::filesystem::path& path);
std::string driver_table_text(const std::vector<DriverFigure>& figures, const std::string& generator);

}
