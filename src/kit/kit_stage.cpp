#include "kit/kit_stage.h"

#include <fstream>
#include <future>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "cli/outputs.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "kit/netlist.h"

namespace fs = std::filesystem;

namespace pinch::kit {

static std::vector<std::string> csv_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ','))
        if (!field.empty())
            fields.push_back(field);
    return fields;
}

std::string default_flavour(const std::string& library) {
    return library == "hd" ? "hd_extracted" : "hdll_plain";
}

// writes the whole table beside its path and renames it over the old one, so that a stage reading the kit
// while pinch kit runs again (make models beside make tolerance) sees the old table or the new, never a part
static void write_replacing(const fs::path& path, const std::string& text) {
    fs::path part = path;
    part += ".part";
    {
        std::ofstream stream(part, std::ios::binary);
        stream << text;
        if (!stream.flush())
            throw std::runtime_error("cannot write " + part.string());
    }
    fs::rename(part, path);
}

void run_kit(const KitOptions& options) {
    const fs::path& out = options.out;
    for (const char* name : {"corners.csv", "catalogue.csv", "netlists.csv"})
        cli::check_output(out / name);
    for (const auto& library : options.libraries) {
        if (library == "hdll" || options.hd_plain)
            cli::check_output_folder(out / "netlists" / (library + "_plain"));
        if (library == "hd")
            cli::check_output_folder(out / "netlists" / "hd_extracted");
    }

    std::ostringstream table;
    table << "library,corner,voltage,temperature,slew_derate,input_rise,output_rise,slew_lower_rise,slew_upper_rise\n";
    for (const auto& library : options.libraries)
        for (const auto& corner : options.corners) {
            auto header = read_header(shipped_liberty(library, corner));
            const auto& t = header.thresholds;
            table << library << "," << corner << "," << header.voltage << "," << header.temperature << ","
                  << header.slew_derate << "," << t.input_rise << "," << t.output_rise << "," << t.slew_lower_rise
                  << "," << t.slew_upper_rise << "\n";
        }

    write_replacing(out / "corners.csv", table.str());

    std::ostringstream catalogue;
    catalogue << "library,cell,area,pin,direction,function,three_state\n";
    for (const auto& library : options.libraries)
        for (const auto& cell : read_catalogue(library, options.corners.front()))
            for (const auto& pin : cell.pins)
                catalogue << library << "," << cell.name << "," << cell.area << "," << pin.name << "," << pin.direction
                          << ",\"" << pin.function << "\",\"" << pin.three_state << "\"\n";

    write_replacing(out / "catalogue.csv", catalogue.str());

    std::vector<std::future<Prepared>> jobs;
    for (const auto& library : options.libraries)
        for (const auto& root : options.cells) {
            std::string cell = cell_name(library, root);
            if (library == "hdll" || options.hd_plain)
                jobs.push_back(std::async(std::launch::async, [=] {
                    return prepare_plain(library, cell, out / "netlists" / (library + "_plain"));
                }));
            if (library == "hd")
                jobs.push_back(std::async(std::launch::async, [=] {
                    return extract_with_magic(cell, out / "netlists" / "hd_extracted" / cell);
                }));
        }
    std::ostringstream netlists;
    netlists << "cell,path,ports,devices,capacitance\n";
    for (auto& job : jobs) {
        auto prepared = job.get();
        std::string ports;
        for (const auto& port : prepared.ports)
            ports += (ports.empty() ? "" : " ") + port;
        netlists << prepared.cell << "," << prepared.path.string() << "," << ports << "," << prepared.devices << ","
                 << prepared.capacitance << "\n";
        std::cerr << "pinch kit: " << prepared.path.string() << ", " << prepared.devices << " devices\n";
    }
    write_replacing(out / "netlists.csv", netlists.str());
}

NetlistEntry find_netlist(const fs::path& kit_folder, const std::string& cell, const std::string& flavour) {
    std::ifstream stream(kit_folder / "netlists.csv");
    if (!stream)
        throw std::runtime_error("no " + (kit_folder / "netlists.csv").string() + "; run pinch kit first");
    std::string line;
    std::getline(stream, line);
    while (std::getline(stream, line)) {
        auto parts = csv_fields(line);
        if (parts.size() < 3 || parts[0] != cell || parts[1].find("/" + flavour + "/") == std::string::npos)
            continue;
        NetlistEntry entry{parts[1], {}};
        std::stringstream ports(parts[2]);
        std::string port;
        while (ports >> port)
            entry.ports.push_back(port);
        return entry;
    }
    throw std::runtime_error("no " + flavour + " netlist of " + cell + " in " + (kit_folder / "netlists.csv").string());
}

}
