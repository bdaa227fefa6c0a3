#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace pinch::drive {

// combined: the kit's continuous models in libs.tech/combined, which signoff simulates;
// discrete: the older binned models of libs.tech/ngspice, selected by a .lib section
enum class ModelSet { combined, discrete };

std::string model_set_name(ModelSet set);
ModelSet model_set_from_name(const std::string& name);

// a model file and every file that it reaches through .include and .lib lines, in the order first reached.
// With a section, only that .lib section of the file is read; elsewhere .lib sections are skipped unless a
// .lib line calls them. Relative paths are taken from the folder of the file that names them, as ngspice
// takes them. A file reached but absent, or a section not found, fails naming the file and line
std::vector<std::filesystem::path> reached_files(const std::filesystem::path& path, const std::string& section = "");

std::filesystem::path discrete_library();
std::filesystem::path discrete_model_init();
std::string discrete_model_includes(const std::string& process);
std::vector<std::filesystem::path> discrete_model_files(const std::string& process);

}
