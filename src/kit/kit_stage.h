#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::kit {

struct KitOptions {
    std::filesystem::path out = "build/kit";
    std::vector<std::string> libraries = {"hd", "hdll"};
    std::vector<std::string> corners = {"tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"};
    std::vector<std::string> cells = {"clkbuf_4", "buf_8", "nand2_2", "o21ai_2", "mux2i_1", "einvp_2"};
    bool hd_plain = true;
};

// corner table, cell catalogue and prepared netlists of every flavour
void run_kit(const KitOptions& options);

inline const std::vector<std::string> flavour_names = {"hd_extracted", "hd_plain", "hdll_plain"};
// the flavour that a library's Liberty is characterised from
std::string default_flavour(const std::string& library);

struct NetlistEntry {
    std::filesystem::path path;
    std::vector<std::string> ports;
};
// a prepared netlist from the kit stage's netlists.csv; throws naming the cell and flavour when absent
NetlistEntry find_netlist(const std::filesystem::path& kit_folder, const std::string& cell, const std::string& flavour);

}
