// ---------------------------------------------------------------------------
// error.h  the one exception type of epoch-arcs
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace epoch {

struct Error : std::runtime_error {
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace epoch
