// ---------------------------------------------------------------------------
// flow.h  the stages behind the epoch-arcs subcommands
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include "base/config.h"
#include "characterise/tables.h"
#include "discover/arcs.h"
#include "kit/kit.h"
#include "spice/pool.h"
#include "timing/unequal_loads.h"

namespace epoch {

struct Paths {
    std::string config = "config/asap7.toml";
    std::string build = "build";
    std::string decks = "decks";
    std::string sta = "sta";
    std::string synth = "synth";
    std::string kit_library;  // names the libraries of a kit without flavours ([kit] library)
};

struct StageTotals {
    int jobs = 0, hits = 0, misses = 0;
    int simulated_points = 0;
    double simulated_seconds = 0;
    double wall_seconds = 0;
    double run_seconds = 0, process_seconds = 0;  // the pool's wall time and ngspice's process time
    int workers = 0;
    double last_slew = 0;   // seconds, the last slew index of the tables
};

// full cell name from a base name and flavour, or a full name as it is
std::string cell_name(const Config& config, const std::string& cell, const std::string& flavour);

// stages 1 and 2: prepared netlist and discovery, written under build/
Discovery discover_cell(const Config& config, const Paths& paths, const std::string& cell, const std::string& flavour);

// stage 5 for one flavour and corner, from the files of stages 1, 2 and,
// at an aged corner, 4; the slew index is extended at least to least_last
// (seconds), so that libraries of one supply can share it
StageTotals characterise_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                               const std::vector<std::string>& cells, double least_last = 0);

// a Liberty file to write: its library name, path and any header lines of its own
struct LibraryTarget {
    std::string name, path;
    std::vector<std::string> note;
    bool derates = true;  // at an aged corner, fitted against the fresh tables of the same supply
};

// the corner's supply: its own, or the nom_voltage of the kit's header
double corner_supply(const Corner& corner, const LibraryHeader& header);

// build/lib/CORNER/epoch_arcs_FLAVOUR_CORNER.lib, a written library
LibraryTarget library_target(const Paths& paths, const std::string& flavour, const std::string& corner);

// build/candidates/CORNER/FLAVOUR/epoch_arcs_CELL_FLAVOUR_CORNER.lib, one
// cell kept out of the written libraries
LibraryTarget candidate_target(const Paths& paths, const std::string& cell, const std::string& flavour, const std::string& corner);

// The corners of a set that share one slew index in a flavour: those of one
// process, supply and temperature, in the set's order.
std::vector<std::vector<std::string>> grid_groups(const Config& config, const CellSet& set, const std::string& flavour);

// The cells that epoch-arcs write takes without --cells: the release's at a
// corner where the release writes the flavour, else the sample's. With
// candidates, those that the release or else the sample builds there.
std::vector<std::string> default_write_cells(const Config& config, const std::string& flavour, const std::string& corner, bool candidates);

// stage 7: the library and the netlists that were simulated
std::string write_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                        const std::vector<std::string>& cells, const LibraryTarget& target);

// the files of the unequal-load check at one flavour and corner
struct UnequalInputs {
    std::string cell;       // full name
    std::string netlist;    // simulated by ngspice
    std::string candidate;  // timed by OpenSTA: the candidate library, or the written one of a cell that is no candidate
    std::string written;    // the corner's written library, which holds the cell only while the check passes
    bool aged = false;
};

// The netlist is the one the candidate was characterised on, the aged one
// at an aged corner. A missing netlist or candidate library fails with its
// path named, and so does an aged netlist with no VAGE_ source. The written
// library is read only by the kept-out verdict.
UnequalInputs unequal_loads_inputs(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner);

// the configured cell of [unequal_loads] at transistor level against OpenSTA
// with its candidate library, one heavy and one light output both ways round
UnequalReport unequal_loads_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner);

// the corners at which the set (sample or release) builds
// the candidate libraries of one flavour, in the order of [candidates]
std::vector<std::string> candidate_corners(const Config& config, const CellSet& set, const std::string& flavour);

// each cell alone in its candidate library; the paths written
std::vector<std::string> write_candidates(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                          const std::vector<std::string>& cells);

std::string discovery_path(const Paths& paths, const std::string& flavour, const std::string& cell);
std::string prepared_path(const Paths& paths, const std::string& flavour, const std::string& cell);

// FOLDER/CORNER/CELL.sp, an aged netlist
std::string aged_netlist_path(const std::string& folder, const std::string& corner, const std::string& name);

// the netlist a corner simulates: the prepared one when fresh, the aged
// one under build/netlists/ when aged
std::string simulated_netlist_path(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                   const std::string& name);

// the named cells of the shipped Liberty of the corner's own process
KitLibrary corner_kit(const Config& config, const std::string& flavour, const std::string& corner, const std::set<std::string>& names);

// what the decks of one corner share, and one cell's discovery and netlist
// (the prepared netlist unless another is named)
// with input_edge false the context keeps a straight ramp until
// add_input_edge gives it the configured one (which runs its deck)
DeckContext deck_context(const Config& config, const Paths& paths, const std::string& corner, const KitLibrary& kit, bool input_edge = true);
void add_input_edge(const Config& config, const Paths& paths, DeckContext& context);
// the input edge of the decks at the context's corner, from [characterise]
// input_edge_*: the driver deck run once a process through the pool
DriverWaveform corner_waveform(const Config& config, const Paths& paths, const DeckContext& context);
CellContext cell_context(const Paths& paths, const std::string& flavour, const std::string& name, const std::string& netlist_path = "");
PoolSettings pool_settings(const Config& config, const Paths& paths, const DeckContext& context);
PoolSettings pool_settings(const Config& config, const Paths& paths, const std::string& models_path);

}  // namespace epoch
