// ---------------------------------------------------------------------------
// kept_out.cpp  a cell that misses a check stays out of the library and
// stands in the open items by name (architecture 4)
// ---------------------------------------------------------------------------
#include "flow/kept_out.h"

#include <algorithm>

#include "kit/reader.h"

namespace epoch {

std::vector<std::string> liberty_cells(const std::string& text, const std::string& source) {
    LibertyGroup library = parse_liberty(text, source, [](const std::string& kind, const std::vector<std::string>&) {
        return kind == "library" || kind == "cell";
    });
    std::vector<std::string> cells;
    for (const LibertyGroup* cell : library.children("cell")) cells.push_back(cell->name());
    return cells;
}

KeptOutVerdict kept_out_verdict(const std::string& cell, bool check_passes, const std::vector<PendingRow>& rows,
                                const std::vector<std::string>& library_cells, const std::string& library) {
    bool listed = std::any_of(rows.begin(), rows.end(), [&](const PendingRow& row) {
        return row.name == "epoch-arcs" && row.check == "cells" && row.item == cell;
    });
    bool in_library = std::find(library_cells.begin(), library_cells.end(), cell) != library_cells.end();
    std::string row = "epoch-arcs:cells:" + cell;
    if (!check_passes) {
        if (!listed) return {false, cell + " misses and no row " + row + " stands in the open items"};
        if (in_library) return {false, cell + " misses but " + library + " holds it"};
        return {true, cell + " misses, stands in the open items as " + row + " and is kept out of " + library};
    }
    if (listed) return {false, cell + " passes, so its row " + row + " must go and the cell join " + library};
    if (!in_library) return {false, cell + " passes but " + library + " does not hold it"};
    return {true, cell + " passes and " + library + " holds it"};
}

}  // namespace epoch
