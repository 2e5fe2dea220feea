// ---------------------------------------------------------------------------
// fanout_paths.h  two-stage paths into gate loads against ngspice
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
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

// The class of the paths into gate loads, a cell driving copies of one of
// its pins whose outputs are free at the path's end, takes this bound on the
// latest arrival where the kit's own library misses fanout_path_bound on
// one of them in the same run. The earliest keeps fanout_path_bound.
constexpr double gate_load_class_bound = 0.20;

struct FanoutPathEdge {
    std::string input_edge;
    double ngspice = 0;                  // seconds, the port's 50% to the output's threshold
    double latest = 0, earliest = 0;     // seconds, OpenSTA
    double first_ngspice = 0, first_latest = 0;  // seconds, the arrival at the first stage's output
    std::optional<double> kit_latest = std::nullopt;  // seconds, OpenSTA with the kit's libraries at a corner of the kit's conditions
    double bound = fanout_path_bound;    // on the latest arrival
    double latest_error() const;         // (OpenSTA - ngspice) / ngspice
    double earliest_error() const;
    double kit_error() const;            // reported, never gated; no kit figure fails
    bool pass() const;
};

// the verdict of one edge: the latest arrival within latest_bound either
// way, the earliest no more than fanout_path_bound slow; an ngspice delay
// not above 0 fails
bool fanout_path_pass(double latest_error, double earliest_error, double latest_bound = fanout_path_bound);

struct FanoutPathResult {
    std::string cell, state, flavour, corner, library;
    int fanout = 0;
    double slew = 0;
    std::vector<FanoutPathEdge> edges;   // rise, then fall
    bool pass() const;
};

// the bound of the paths into gate loads and its measured reason
struct GateLoadBound {
    double bound = fanout_path_bound;
    std::string reason = "the kit's libraries were not timed on these paths";  // the kit's worst edge, or why the bound stays
};

// gate_load_class_bound where the kit's library misses fanout_path_bound on
// an edge of these results, each kit figure read, else fanout_path_bound;
// every edge takes the bound
GateLoadBound apply_gate_load_bound(std::vector<FanoutPathResult>& results);

// the chain of a case at one fan-out, from its cell's discovery
Chain fanout_path_chain(const Discovery& found, const std::string& input, int fanout);

// each case at each corner and fan-out: ngspice on the netlists that the
// corner simulates (decks/chain.sp) against OpenSTA with the written library
// (sta/chain.tcl); a missing library or netlist, a failed run or an
// unparsed line fails. With kit, a corner at the kit's conditions is timed
// again with the kit's libraries.
std::vector<FanoutPathResult> fanout_paths_stage(const Config& config, const Paths& paths, const std::vector<FanoutPathCase>& cases,
                                                 bool kit = false);

// ---------------------------------------------------------------------------
// Loaded chains
// ---------------------------------------------------------------------------

// a stage or gate load of a [[chain]], as the case file names it
struct LoadedChainPin {
    std::string cell, input;  // base name and pin
    HeldLevels held;
    int stage = 0;            // gate loads: the stage whose output net the input sits on, from 1
};

// One [[chain]] of the case file: the port drives the first stage's input,
// the last stage drives the output port and its load, and each gate load
// sits on the net of its stage with its own output free. Ideal wires.
struct LoadedChainCase {
    std::string name, flavour;
    std::vector<std::string> corners;
    std::vector<double> slews;  // seconds, the port's input transitions
    double load = 0;            // farads on the output port
    std::vector<LoadedChainPin> stages, loads;
    std::string where;          // the file and the case's number
};

// [[chain]] tables with name, flavour, corners, input_slews_ps,
// output_load_ff, stages ({cell, input, held}) and gate_loads ({cell,
// input, held, stage}); held is optional. A missing, garbled, unknown or
// empty key, a slew not above 0, a load under 0, a stage number out of range
// or a file without a chain fails.
std::vector<LoadedChainCase> read_loaded_chains(const std::string& text, const std::string& where);

// the chain of a case, each stage and load in the state of its held levels;
// found gives each cell's discovery by the name the case uses, and a cell
// missing from it fails as undiscovered
Chain loaded_chain(const LoadedChainCase& one, const std::map<std::string, const Discovery*>& found);

struct LoadedChainResult {
    std::string name, flavour, corner, library;
    double slew = 0, load = 0;          // seconds, farads
    std::vector<FanoutPathEdge> edges;  // rise, then fall, at the output port
    bool pass() const;
};

// each case at each corner and slew, on the bound of the fan-out paths;
// the decks of one corner run through one pool
std::vector<LoadedChainResult> loaded_chains_stage(const Config& config, const Paths& paths, const std::vector<LoadedChainCase>& cases,
                                                   bool kit = false);

// ---------------------------------------------------------------------------
// The kit's libraries
// ---------------------------------------------------------------------------

// a fresh corner at the supply and temperature of the kit's header
bool at_kit_conditions(const Corner& corner, const LibraryHeader& header);

// the kit's files of the corner's flavour and process; a missing file fails
std::vector<std::string> kit_libraries(const Config& config, const std::string& flavour, const std::string& corner);

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

// a Markdown table of every path and edge, worst error first in its line
std::string format_fanout_paths(const std::vector<FanoutPathResult>& results, const std::string& run);

// the same with a second table of the loaded chains; a table whose results
// are empty is left out
std::string format_fanout_report(const std::vector<FanoutPathResult>& paths, const std::vector<LoadedChainResult>& chains,
                                 const std::string& run, const GateLoadBound& bound = {});

}  // namespace epoch
