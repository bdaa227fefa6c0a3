#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::report {

struct ReportOptions {
    std::vector<std::string> folders = {"liberty"};
    std::filesystem::path out = "reports/driver_resistance.md";
};

// the driver resistance report from every driver table and misses file in the folders
void run_report(const ReportOptions& options);

}
