#include "kit/function.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace pinch::kit {

namespace {

using Kind = Function::Kind;
using Node = Function::Node;

class Parser {
public:
    Parser(const std::string& text, const std::vector<std::string>& pins) : text(text), pins(pins) {}

    std::vector<Node> parse(int& root) {
        if (text.find_first_not_of(" \t") == std::string::npos)
            fail("is empty");
        root = disjunction();
        skip();
        if (position < text.size())
            fail(std::string("has '") + text[position] + "' where an operator or the end belongs");
        return nodes;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("expression '" + text + "' " + what + " (at character " +
                                 std::to_string(position + 1) + ")");
    }

    void skip() {
        while (position < text.size() && (text[position] == ' ' || text[position] == '\t'))
            ++position;
    }

    bool take(const char* operators) {
        skip();
        if (position < text.size() && std::string(operators).find(text[position]) != std::string::npos) {
            ++position;
            return true;
        }
        return false;
    }

    int add(Kind kind, int left, int right = -1, int value = 0) {
        nodes.push_back({kind, left, right, value});
        return static_cast<int>(nodes.size()) - 1;
    }

    int disjunction() {
        int left = conjunction();
        while (take("|+"))
            left = add(Kind::disjunction, left, conjunction());
        return left;
    }

    int conjunction() {
        int left = exclusion();
        while (take("&*"))
            left = add(Kind::conjunction, left, exclusion());
        return left;
    }

    int exclusion() {
        int left = unary();
        while (take("^"))
            left = add(Kind::exclusion, left, unary());
        return left;
    }

    int unary() {
        if (take("!"))
            return add(Kind::negation, unary());
        int operand = primary();
        while (take("'"))
            operand = add(Kind::negation, operand);
        return operand;
    }

    int primary() {
        skip();
        if (position >= text.size())
            fail("ends where an operand belongs");
        char c = text[position];
        if (c == '(') {
            ++position;
            int inner = disjunction();
            if (!take(")"))
                fail("misses a ')'");
            return inner;
        }
        size_t start = position;
        while (position < text.size() &&
               (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
            ++position;
        std::string word = text.substr(start, position - start);
        if (word.empty())
            fail(std::string("has '") + c + "' where an operand belongs");
        if (word == "0" || word == "1")
            return add(Kind::constant, -1, -1, word == "1");
        if (std::isdigit(static_cast<unsigned char>(word[0])))
            fail("has '" + word + "', which is neither a pin nor 0 or 1");
        auto found = std::find(pins.begin(), pins.end(), word);
        if (found == pins.end()) {
            position = start;
            fail("names the unknown pin " + word);
        }
        return add(Kind::pin, -1, -1, static_cast<int>(found - pins.begin()));
    }

    const std::string& text;
    const std::vector<std::string>& pins;
    size_t position = 0;
    std::vector<Node> nodes;
};

}

Function::Function(const std::string& expression, const std::vector<std::string>& pins)
    : text(expression), pin_count(pins.size()) {
    nodes = Parser(expression, pins).parse(root);
}

int Function::value(const std::vector<int>& levels) const {
    if (levels.size() != pin_count)
        throw std::logic_error("expression '" + text + "' over " + std::to_string(pin_count) + " pins given " +
                               std::to_string(levels.size()) + " levels");
    return at(root, levels);
}

int Function::at(int index, const std::vector<int>& levels) const {
    const Node& node = nodes[index];
    switch (node.kind) {
    case Kind::pin:
        return levels[node.value];
    case Kind::constant:
        return node.value;
    case Kind::negation:
        return !at(node.left, levels);
    case Kind::conjunction:
        return at(node.left, levels) & at(node.right, levels);
    case Kind::exclusion:
        return at(node.left, levels) ^ at(node.right, levels);
    case Kind::disjunction:
        return at(node.left, levels) | at(node.right, levels);
    }
    throw std::logic_error("unknown expression node");
}

int evaluate_function(const std::string& expression, const std::vector<std::pair<std::string, int>>& levels) {
    std::vector<std::string> pins;
    std::vector<int> values;
    for (const auto& [pin, level] : levels) {
        pins.push_back(pin);
        values.push_back(level != 0);
    }
    return Function(expression, pins).value(values);
}

}
