#pragma once

#include <map>
#include <string>

namespace pinch::spice {

using Values = std::map<std::string, std::string>;

std::string format_number(double value);
// every digit of a double, for device values that ngspice must read back unrounded
std::string format_full(double value);
std::string read_template(const std::string& name);
// fills {{name}} placeholders; throws on one left unfilled or a value that is not finite
std::string render(const std::string& text, const Values& values, const std::string& where);

}
