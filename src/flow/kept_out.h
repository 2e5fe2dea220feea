// ---------------------------------------------------------------------------
// kept_out.h  a cell that misses a check stays out of the library and
// stands in the open items by name (architecture 4)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "flow/pending.h"

namespace epoch {

struct KeptOutVerdict {
    bool pass = false;
    std::string message;
};

// the cells that a Liberty text holds; a text that does not parse fails
std::vector<std::string> liberty_cells(const std::string& text, const std::string& source);

// A cell that misses passes here only while a row epoch-arcs:cells:CELL
// stands in the open items and the written library leaves it out. A cell
// that passes must be in the library, and its row must be gone.
KeptOutVerdict kept_out_verdict(const std::string& cell, bool check_passes, const std::vector<PendingRow>& rows,
                                const std::vector<std::string>& library_cells, const std::string& library);

}  // namespace epoch
