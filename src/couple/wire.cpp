#include "couple/wire.h"

#include <cmath>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace pinch::couple {

std::vector<WireCase> parse_wire_cases(const std::string& text, const std::string& where) {
    // the values follow the last column heading of the table
    size_t table = text.find("Simulation Configuration");
    if (table == std::string::npos)
        throw std::runtime_error(where + ": no Simulation Configuration table");
    size_t heading = text.find("Ccoup", table);
    size_t unit = heading == std::string::npos ? heading : text.find("(in fF)", heading);
    if (unit == std::string::npos)
        throw std::runtime_error(where + ": the table has no Ccoup column");
    size_t start = unit + 7;
    size_t end = text.find("![", start);
    std::string body = text.substr(start, end == std::string::npos ? std::string::npos : end - start);

    std::vector<std::string> tokens;
    std::regex number("[0-9]+(\\.[0-9]+)?");
    for (auto match = std::sregex_iterator(body.begin(), body.end(), number); match != std::sregex_iterator(); ++match)
        tokens.push_back(match->str());

    // each row is its case number and six values; a number glued to the value before it is split off
    // only where that lets every row and every token fall into place
    std::vector<std::vector<std::string>> rows;
    std::function<bool(int, size_t, bool)> place = [&](int label, size_t next, bool carried) -> bool {
        if (label > 4)
            return next == tokens.size() && !carried;
        if (!carried) {
            if (next >= tokens.size() || tokens[next] != std::to_string(label))
                return false;
            ++next;
        }
        if (next + 6 > tokens.size())
            return false;
        std::vector<std::string> values(tokens.begin() + next, tokens.begin() + next + 6);
        rows.push_back(values);
        if (place(label + 1, next + 6, false))
            return true;
        std::string following = std::to_string(label + 1);
        std::string& last = rows.back().back();
        if (label < 4 && last.size() > following.size() + 1 &&
            last.compare(last.size() - following.size(), following.size(), following) == 0) {
            std::string whole = last;
            last.erase(last.size() - following.size());
            if (last.back() != '.' && place(label + 1, next + 6, true))
                return true;
            rows.back().back() = whole;
        }
        rows.pop_back();
        return false;
    };
    if (!place(1, 0, false))
        throw std::runtime_error(where + ": the table does not hold four rows of six values (" +
                                 std::to_string(tokens.size()) + " numbers found)");

    std::vector<WireCase> cases;
    for (int index = 0; index < 4; ++index) {
        const auto& values = rows[index];
        WireCase wire;
        wire.number = index + 1;
        wire.width = std::stod(values[0]);
        wire.spacing = std::stod(values[1]);
        wire.length = std::stod(values[2]);
        wire.resistance = std::stod(values[3]);
        wire.ground = std::stod(values[4]) * 1e-15;
        wire.coupling = std::stod(values[5]) * 1e-15;
        cases.push_back(wire);
    }
    return cases;
}

std::vector<WireCase> read_wire_cases(const std::filesystem::path& path) {
    std::ifstream stream(path);
    if (!stream)
        throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << stream.rdbuf();
    return parse_wire_cases(text.str(), path.string());
}

WireCase split_by_ratio(const WireCase& wire, double ratio) {
    if (!(ratio > 0) || !std::isfinite(ratio))
        throw std::runtime_error("a coupling ratio must be above zero");
    WireCase split = wire;
    double total = wire.ground + wire.coupling;
    split.ground = total / (1 + ratio);
    split.coupling = total * ratio / (1 + ratio);
    return split;
}

}
