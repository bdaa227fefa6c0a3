#include "report/report_stage.h"

#include <algorithm>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include "cli/outputs.h"
#include "drive/driver_table.h"
#include "report/driver_report.h"

namespace fs = std::filesystem;

namespace pinch::report {

static bool ends_with(const std::string& name, const std::string& end) {
    return name.size() > end.size() && name.compare(name.size() - end.size(), end.size(), end) == 0;
}

void run_report(const ReportOptions& options) {
    cli::check_output(options.out);
    std::vector<fs::path> tables, miss_files;
    std::string listed;
    for (const auto& folder : options.folders) {
        listed += (listed.empty() ? "" : ",") + folder;
        if (!fs::is_directory(folder))
            throw std::runtime_error("no folder " + folder);
        for (const auto& entry : fs::directory_iterator(folder)) {
            std::string name = entry.path().filename().string();
            if (ends_with(name, ".driver.csv"))
                tables.push_back(entry.path());
            if (ends_with(name, ".misses"))
                miss_files.push_back(entry.path());
        }
    }
    std::sort(miss_files.begin(), miss_files.end());
    std::vector<std::string> misses;
    for (const auto& path : miss_files) {
        std::ifstream stream(path);
        std::string line;
        while (std::getline(stream, line))
            if (!line.empty())
                misses.push_back(path.filename().string() + ": " + line);
    }
    if (tables.empty())
        throw std::runtime_error("no driver table (*.driver.csv) in " + listed);
    std::sort(tables.begin(), tables.end());
    std::vector<drive::DriverFigure> figures;
    for (const auto& table : tables)
        for (const auto& figure : drive::read_driver_table(table))
            figures.push_back(figure);
    fs::create_directories(options.out.parent_path());
    std::ofstream(options.out) << driver_report(
        figures, "pinch report (pinch-couple) from " + std::to_string(tables.size()) + " driver tables", misses);
    std::cerr << "pinch report: wrote " << options.out.string() << " from " << tables.size() << " driver tables\n";
}

}
