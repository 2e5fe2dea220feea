// ---------------------------------------------------------------------------
// expression.h  Liberty Boolean expressions as truth tables
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace epoch {

// The expression over the pins, one row per input vector (bit k of a row is
// pins[k]), as Discovery::truth holds it. A garbled expression or a name that
// is not in pins is an error that begins with where.
std::vector<bool> expression_table(const std::string& text, const std::vector<std::string>& pins, const std::string& where);

// the first row at which two tables differ, or -1 when they agree
std::int64_t first_difference(const std::vector<bool>& one, const std::vector<bool>& other);

}  // namespace epoch
