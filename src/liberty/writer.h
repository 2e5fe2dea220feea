// ---------------------------------------------------------------------------
// writer.h  Liberty writer for characterised cells
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"
#include "characterise/waveform.h"
#include "derate/derate.h"
#include "discover/arcs.h"
#include "kit/kit.h"

namespace epoch {

// the kit's power and ground pins; the bias pins are empty where the
// devices sit on the supplies
struct PgPins {
    std::string power = "VDD", ground = "VSS";
    std::string nwell, pwell;
};

struct LibraryInfo {
    std::string name;          // epoch_arcs_R_ref_tt_0p70v_25c
    std::string corner;
    PgPins pins;
    double vdd = 0;
    double temperature = 0;
    LibraryHeader header;      // units, thresholds and template of the kit
    std::vector<std::string> comment;  // lines for the header comment
    bool aged = false;         // defines the derate attributes
    DriverWaveform waveform;   // the tables' input edge; none: a straight ramp, and no driver waveform is written
};

// the derates of one written timing group; an edge that has none (a
// derate that missed its check) carries no attribute
struct GroupDerate {
    bool has_rise = false, has_fall = false;
    EdgeDerate rise, fall;
};

struct CellView {
    Discovery found;
    CellTables tables;
    double area = 0;
    // per arc, one per written timing group: each state's, then the default
    // group where the arc has several states; empty in a fresh library
    std::vector<std::vector<GroupDerate>> derates;
};

// the Liberty attribute names of the derates of one edge (rise or fall)
struct DerateNames {
    std::string factor, slew_term, scalar;
};
DerateNames derate_names(const std::string& edge);

// byte-identical for identical inputs
std::string write_liberty(const LibraryInfo& info, const std::vector<CellView>& cells);

// the slowest state at each point, with that state's slew
StateTables slowest_state(const std::vector<StateTables>& states);

}  // namespace epoch
