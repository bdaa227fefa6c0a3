#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "kit/kit.h"
#include "kit/liberty.h"

namespace pinch::test_support {

// the message of the runtime_error that action throws, or empty when it throws none
inline std::string message_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

inline kit::Header tt_header(const std::string& library) {
    static std::map<std::string, kit::Header> headers;
    if (!headers.count(library))
        headers[library] = kit::read_header(kit::shipped_liberty(library, "tt_025C_1v80"));
    return headers.at(library);
}

}
