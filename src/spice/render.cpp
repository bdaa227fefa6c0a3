#include "spice/render.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pinch::spice {

static std::string formatted(double value, int digits) {
    if (!std::isfinite(value))
        throw std::runtime_error("value is not finite: " + std::to_string(value));
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string format_number(double value) {
    return formatted(value, 9);
}

std::string format_full(double value) {
    return formatted(value, 17);
}

std::string read_template(const std::string& name) {
    std::ifstream stream(std::string(PINCH_ROOT) + "/templates/" + name);
    if (!stream)
        throw std::runtime_error("no template templates/" + name);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

// a value that reads whole as a number must be finite
static bool not_finite_word(const std::string& value) {
    if (value.empty())
        return false;
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    return end && *end == '\0' && !std::isfinite(number);
}

std::string render(const std::string& text, const Values& values, const std::string& where) {
    std::string out;
    size_t at = 0;
    while (true) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) {
            out += text.substr(at);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw std::runtime_error(where + ": unclosed placeholder");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error(where + ": placeholder {{" + name + "}} left unfilled");
        if (not_finite_word(found->second))
            throw std::runtime_error(where + ": {{" + name + "}} is not finite (" + found->second + ")");
        out += text.substr(at, open - at) + found->second;
        at = close + 2;
    }
    return out;
}

}
