// ---------------------------------------------------------------------------
// fanout_paths.h  two-stage paths into gate loads against ngspice
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "flow/flow.h"
#include "timing/chain.h"

namespace epoch {

// One [[path]] of the case file: the cell's input pin driven by the port,
// one more copy of the cell on its output, and that copy's output on the
// same pin of `fanout` further copies whose outputs are free; side inputs
// on the rails at the arc's first sensitising state; ideal wires.
struct FanoutPathCase {
    std::string cell, input, flavour;  // base name and pin
    std::vector<std::string> corners;
    double slew = 0;                   // seconds, the port's input transition
    std::vector<int> fanouts;
    std::string where;                 // the file and the case's number
};

// [[path]] tables with cell, input, flavour, corners, input_slew_ps and
// fanouts; a missing, garbled, empty or unknown key, a slew not above 0 or
// a fan-out under 1 fails, and so does a file without a path
std::vector<FanoutPathCase> read_fanout_path_cases(const std::string& text, const std::string& where);

// the bound on the latest arrival, either way, and on the earliest, slow side
constexpr double fanout_path_bound = 0.10;

struct FanoutPathEdge {
    std::string input_edge;
    double ngspice = 0;                  // seconds, the port's 50% to the output's threshold
    double latest = 0, earliest = 0;     // seconds, OpenSTA
    double first_ngspice = 0, first_latest = 0;  // seconds, the arrival at the first stage's output
    double latest_error() const;         // (OpenSTA - ngspice) / ngspice
    double earliest_error() const;
    bool pass() const;
};

// the verdict of one edge: the latest arrival within the bound either way,
// the earliest no slower than the bound; an ngspice delay not above 0 fails
bool fanout_path_pass(double latest_error, double earliest_error);

struct FanoutPathResult {
    std::string cell, state, flavour, corner, library;
    int fanout = 0;
    double slew = 0;
    std::vector<FanoutPathEdge> edges;   // rise, then fall
    bool pass() const;
};

// the chain of a case at one fan-out, from its cell's discovery
Chain fanout_path_chain(const Discovery& found, const std::string& input, int fanout);

// each case at each corner and fan-out: ngspice on the netlists that the
// corner simulates (decks/chain.sp) against OpenSTA with the written library
// (sta/chain.tcl); a missing library or netlist, a failed run or an
// unparsed line fails
std::vector<FanoutPathResult> fanout_paths_stage(const Config& config, const Paths& paths, const std::vector<FanoutPathCase>& cases);

// a Markdown table of every path and edge, worst error first in its line
std::string format_fanout_paths(const std::vector<FanoutPathResult>& results, const std::string& run);

}  // namespace epoch
