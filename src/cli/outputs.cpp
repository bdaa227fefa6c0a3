#include "cli/outputs.h"

#include <fcntl.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

namespace fs = std::filesystem;

namespace pinch::cli {

namespace {

// why no file can be written in the folder, or empty
std::string folder_fault(const fs::path& folder) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error)
        return "cannot make the folder " + folder.string() + ": " + error.message();
    if (!fs::is_directory(folder))
        return "cannot make the folder " + folder.string() + ": a file of that name is in the way";

    // a trial file of its own name, so that stages started together do not meet on it
    std::string name = (folder / ".pinch-trial-XXXXXX").string();
    std::vector<char> buffer(name.begin(), name.end());
    buffer.push_back('\0');
    int descriptor = ::mkstemp(buffer.data());
    if (descriptor < 0)
        return "cannot write a file in " + folder.string() + ": " + std::strerror(errno);
    ::close(descriptor);
    ::unlink(buffer.data());
    return "";
}

fs::path folder_of(const fs::path& file) {
    return file.has_parent_path() ? file.parent_path() : fs::path(".");
}

}

void check_output_folder(const fs::path& folder) {
    std::string fault = folder_fault(folder.empty() ? fs::path(".") : folder);
    if (!fault.empty())
        throw std::runtime_error("output folder " + folder.string() + ": " + fault);
}

void check_output(const fs::path& file) {
    if (!file.has_filename())
        throw std::runtime_error("output '" + file.string() + "' names no file");
    std::string fault = folder_fault(folder_of(file));
    if (!fault.empty())
        throw std::runtime_error("cannot write " + file.string() + ": " + fault);

    std::error_code error;
    auto status = fs::status(file, error);
    if (fs::is_directory(status))
        throw std::runtime_error("cannot write " + file.string() + ": it is a folder");
    if (!fs::exists(status))
        return;
    // opened to append and not created, so an existing file is left as it is; no wait on a pipe
    int descriptor = ::open(file.c_str(), O_WRONLY | O_APPEND | O_NONBLOCK | O_CLOEXEC);
    if (descriptor < 0)
        throw std::runtime_error("cannot write " + file.string() + ": " + std::strerror(errno));
    ::close(descriptor);
}

}
