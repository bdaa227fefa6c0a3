#include "drive/model_sets.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>

#include "kit/kit.h"
#include "kit/liberty.h"

namespace fs = std::filesystem;

namespace pinch::drive {

std::string model_set_name(ModelSet set) {
    return set == ModelSet::discrete ? "discrete" : "combined";
}

ModelSet model_set_from_name(const std::string& name) {
    if (name == "combined")
        return ModelSet::combined;
    if (name == "discrete")
        return ModelSet::discrete;
    throw std::runtime_error("unknown device model set '" + name + "' (combined or discrete)");
}

namespace {

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> line_words(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) {
        word.erase(std::remove(word.begin(), word.end(), '"'), word.end());
        word.erase(std::remove(word.begin(), word.end(), '\''), word.end());
        if (!word.empty())
            words.push_back(word);
    }
    return words;
}

struct Walk {
    std::vector<fs::path> found;
    std::set<std::pair<fs::path, std::string>> visited;

    void read(const fs::path& path, const std::string& section) {
        if (!visited.insert({path, lower(section)}).second)
            return;
        if (std::find(found.begin(), found.end(), path) == found.end())
            found.push_back(path);
        std::istringstream lines(kit::read_text(path));
        std::string line;
        int number = 0;
        bool defining = false, seen = false;
        std::string current;
        while (std::getline(lines, line)) {
            ++number;
            auto words = line_words(line);
            if (words.empty() || words[0][0] == '*')
                continue;
            std::string directive = lower(words[0]);
            std::string where = path.string() + ":" + std::to_string(number);

            // section bounds: the wanted section is read, every other one skipped
            if (directive == ".lib" && words.size() == 2) {
                defining = true;
                current = lower(words[1]);
                seen = seen || current == lower(section);
                continue;
            }
            if (directive == ".endl") {
                defining = false;
                continue;
            }
            bool active = section.empty() ? !defining : defining && current == lower(section);
            if (!active)
                continue;

            if ((directive == ".include" || directive == ".inc") && words.size() >= 2)
                read(resolved(path, words[1], where), "");
            else if (directive == ".lib" && words.size() >= 3)
                read(resolved(path, words[1], where), words[2]);
        }
        if (!section.empty() && !seen)
            throw std::runtime_error(path.string() + ": no .lib section " + section);
    }

    static fs::path resolved(const fs::path& from, const std::string& name, const std::string& where) {
        fs::path path = fs::path(name).is_absolute() ? fs::path(name) : (from.parent_path() / name).lexically_normal();
        if (!fs::exists(path))
            throw std::runtime_error(where + ": model file " + path.string() + " is missing");
        return path;
    }
};

}

std::vector<fs::path> reached_files(const fs::path& path, const std::string& section) {
    if (!fs::exists(path))
        throw std::runtime_error("missing device model file " + path.string());
    Walk walk;
    walk.read(path.lexically_normal(), section);
    return walk.found;
}

fs::path discrete_library() {
    return kit::pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice";
}

fs::path discrete_model_init() {
    fs::path path = kit::pdk_root() / "sky130A/libs.tech/ngspice/spinit";
    if (!fs::exists(path))
        throw std::runtime_error("missing ngspice start-up file " + path.string());
    return path;
}

static void check_process(const std::string& process) {
    if (process != "tt" && process != "ss" && process != "ff")
        throw std::runtime_error("no device models for process '" + process + "'");
}

std::string discrete_model_includes(const std::string& process) {
    check_process(process);
    if (!fs::exists(discrete_library()))
        throw std::runtime_error("missing device model file " + discrete_library().string());
    return ".lib \"" + discrete_library().string() + "\" " + process + "\n";
}

std::vector<fs::path> discrete_model_files(const std::string& process) {
    check_process(process);
    return reached_files(discrete_library(), process);
}

}
