// ---------------------------------------------------------------------------
// writer.h  Liberty writer for characterised cells
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"
#include "discover/arcs.h"
#include "kit/kit.h"

namespace epoch {

struct LibraryInfo {
    std::string name;          // epoch_arcs_R_ref_tt_0p70v_25c
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    LibraryHeader header;      // units, thresholds and template of the kit
    std::vector<std::string> comment;  // lines for the header comment
};

struct CellView {
    Discovery found;
    CellTables tables;
    double area = 0;
};

// byte-identical for identical inputs
std::string write_liberty(const LibraryInfo& info, const std::vector<CellView>& cells);

// the slowest state at each point, with that state's slew
StateTables slowest_state(const std::vector<StateTables>& states);

}  // namespace epoch
