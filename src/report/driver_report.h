#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::report {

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

// Markdown with one table per library: a row per cell and figure, a column per corner and flavour
// misses: lines of the .misses files, tables that did not settle within the midpoint limit
std::string driver_report(const std::vector<DriverFigure>& figures, const std::string& generator,
                          const std::vector<std::string>& misses = {});

}
