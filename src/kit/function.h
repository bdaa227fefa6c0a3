#pragma once

#include <string>
#include <utility>
#include <vector>

namespace pinch::kit {

// Liberty logic with ! and postfix ' (not), ^, & or * (and), | or + (or), 0, 1 and parentheses, binding
// in that order; spaces only separate. Garbled text and pins outside the list throw
class Function {
public:
    Function(const std::string& expression, const std::vector<std::string>& pins);

    // levels in the order of the pins, 0 or 1
    int value(const std::vector<int>& levels) const;

    enum class Kind { pin, constant, negation, conjunction, exclusion, disjunction };
    struct Node {
        Kind kind;
        int left = -1;
        int right = -1;
        int value = 0;  // pin index or constant
    };

private:
    int at(int index, const std::vector<int>& levels) const;

    std::string text;
    size_t pin_count = 0;
    std::vector<Node> nodes;
    int root = -1;
};

int evaluate_function(const std::string& expression, const std::vector<std::pair<std::string, int>>& levels);

}
