#pragma once

#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>

namespace pinch::cli {

// a whole or real number past a bound; the message names the value that fails
template <typename Number>
inline CLI::Validator bounded(Number bound, bool strict) {
    std::ostringstream text;
    text << (strict ? ">" : ">=") << bound;
    return CLI::Validator(
        [bound, strict, rule = text.str()](std::string& word) -> std::string {
            Number value;
            if (!CLI::detail::lexical_cast(word, value))
                return "'" + word + "' is not a number";
            if (value < bound || (strict && value == bound))
                return word + " is not " + rule;
            return "";
        },
        text.str());
}

template <typename Number>
inline CLI::Validator at_least(Number bound) {
    return bounded(bound, false);
}

template <typename Number>
inline CLI::Validator above(Number bound) {
    return bounded(bound, true);
}

// a value that a project reader takes, with the reader's own message when it fails
template <typename Reader>
inline CLI::Validator read_by(Reader reader, const std::string& name) {
    return CLI::Validator(
        [reader](std::string& text) -> std::string {
            try {
                reader(text);
            } catch (const std::exception& error) {
                return error.what();
            }
            return "";
        },
        name);
}

inline int default_workers() {
    unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 2;
}

// a comma-separated list, its default shown in the help
template <typename Value>
CLI::Option* add_list(CLI::App* command, const std::string& name, std::vector<Value>& values,
                      const std::string& description) {
    return command->add_option(name, values, description)->delimiter(',')->capture_default_str();
}

inline CLI::Option* add_workers(CLI::App* command, int& workers) {
    workers = default_workers();
    return command->add_option("--workers", workers, "ngspice processes at once, one thread each (count)")
        ->check(at_least(1))
        ->capture_default_str();
}

}

