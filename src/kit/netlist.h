#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::kit {

// flavours: "hdll_plain" from the kit CDL, "hd_plain" from the kit SPICE, "hd_extracted" from Magic
struct Prepared {
    std::string cell;
    std::vector<std::string> ports;
    std::filesystem::path path;
    int devices;
    double capacitance;  // extracted wiring capacitance in F, 0 for plain
};

// the cell and the library subcircuits under it, written for the kit's ngspice models (CDL or kit SPICE)
std::string convert_cdl(const std::string& cdl_text, const std::string& cell);
std::string convert_netlist(const std::string& text, const std::string& cell, const std::string& where);
std::filesystem::path kit_netlist(const std::string& library);
std::vector<std::string> schematic_ports(const std::string& text, const std::string& cell, const std::string& where);

Prepared prepare_plain(const std::string& library, const std::string& cell, const std::filesystem::path& folder);
Prepared extract_with_magic(const std::string& cell, const std::filesystem::path& folder);

}
