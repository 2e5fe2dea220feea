// ---------------------------------------------------------------------------
// switch_level.h  ternary switch-level evaluation of a cell
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <vector>

#include "netlist/cell.h"

namespace epoch {

enum class Level : std::uint8_t { zero, one, x };

// net levels for one input vector; bit k of vector drives cell.inputs[k].
// Nets that drive gates inside the cell are iterated to a fixed point.
std::vector<Level> evaluate(const Cell& cell, std::uint32_t vector);

}  // namespace epoch
