// ---------------------------------------------------------------------------
// settled_points.h  arc points of the written libraries against a run from
// the cell's operating point
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "flow/flow.h"

namespace epoch {

// one arc state at one slew and load of one written library
struct SettledCase {
    std::string corner, flavour, cell;  // cell by its base name, or its full name in a kit without flavours
    std::string related, output;
    std::string side;                   // the state as discovery labels it: "A=0 C=1", or "-" for an arc of one input
    double slew = 0;                    // seconds, by the library's slew thresholds
    double load = 0;                    // farads
    std::string where;                  // the case file and the case's number, for messages
};

// [[point]] tables with corner, flavour, cell, related, output, side,
// slew_ps and load_ff; a missing or garbled key, an unknown key, a slew or
// load not above 0, or a file without a point fails
std::vector<SettledCase> read_settled_cases(const std::string& text, const std::string& where);

// one output edge of a case: the library's table and, at an aged corner,
// the derates on the fresh twin's table, against ngspice from the operating point
struct SettledEdge {
    SettledCase point;
    std::string input_edge, output_edge;
    double library = 0;       // seconds, the table read bilinearly
    bool derated = false;     // an aged corner whose library writes the group's derate for this edge
    bool dropped = false;     // an aged corner whose derate check dropped it
    double derate = 0;        // seconds, k x fresh + c x slew on the fresh twin's table
    double ngspice = 0;       // seconds, decks/loads_op.sp on the simulated netlist
    bool library_pass() const;
    bool derate_pass() const;  // true where no derate is written
    bool pass() const { return library_pass() && derate_pass(); }
};

// the bound of issue 1 on points that the fit never saw: max(5% of ngspice, 2 ps)
double settled_bound(double ngspice);

// the check's fixed maximum time step and first window after each input edge
constexpr double settled_max_step = 0.25e-12;
constexpr double settled_first_window = 500e-12;

// Reads each case's written library (and at an aged corner its fresh twin's
// and the dropped derates) and runs the case from the operating point of each
// input level. A missing library, cell, state or table, a point outside the
// table, a derate missing from the library that its check did not drop, or a
// failed run fails.
std::vector<SettledEdge> settled_points_stage(const Config& config, const Paths& paths, const std::vector<SettledCase>& cases);

std::string format_settled_points(const std::vector<SettledEdge>& edges);

}  // namespace epoch
