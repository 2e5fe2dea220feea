// ---------------------------------------------------------------------------
// pending.h  the open-items list and its accuracy-gate rule
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace epoch {

struct PendingRow {
    std::string key;     // NAME:CHECK or NAME:CHECK:ITEM
    std::string name, check, item;
    std::string reason;
    int line = 0;
};

// rows of "KEY reason"; '#' starts a comment line. A key without a check,
// or a reason of fewer than three words, is an error.
std::vector<PendingRow> read_pending(const std::string& text, const std::string& source);

// accuracy gates may never stand on the list: signoff's reference and arcs
// checks, and the project's own kit-median, unseen-points, timed-path and
// chain
bool is_accuracy_gate(const PendingRow& row);

}  // namespace epoch
