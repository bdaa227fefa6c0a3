#pragma once

#include <filesystem>

namespace pinch::cli {

// makes the folder and writes a trial file there, which is removed again; throws naming the folder
void check_output_folder(const std::filesystem::path& folder);

// the folder as above, and an existing file must be a file that can be opened for writing; throws naming
// the path. Every stage calls this on each of its outputs before its first ngspice run or other long work
void check_output(const std::filesystem::path& file);

}
