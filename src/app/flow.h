// ---------------------------------------------------------------------------
// flow.h  the stages behind the epoch-arcs subcommands
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/config.h"
#include "discover/arcs.h"
#include "timing/unequal_loads.h"

namespace epoch {

struct Paths {
    std::string config = "config/asap7.toml";
    std::string build = "build";
    std::string decks = "decks";
    std::string sta = "sta";
};

struct StageTotals {
    int jobs = 0, hits = 0, misses = 0;
    int simulated_points = 0;
    double simulated_seconds = 0;
    double wall_seconds = 0;
};

// full cell name from a base name and flavour, or a full name as it is
std::string cell_name(const Config& config, const std::string& cell, const std::string& flavour);

// stages 1 and 2: prepared netlist and discovery, written under build/
Discovery discover_cell(const Config& config, const Paths& paths, const std::string& cell, const std::string& flavour);

// stage 5 for one flavour and corner, from the files of stages 1 and 2
StageTotals characterise_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                               const std::vector<std::string>& cells);

// a Liberty file to write: its library name, path and any header lines of its own
struct LibraryTarget {
    std::string name, path;
    std::vector<std::string> note;
};

// build/lib/CORNER/epoch_arcs_FLAVOUR_CORNER.lib, a written library
LibraryTarget library_target(const Paths& paths, const std::string& flavour, const std::string& corner);

// build/candidates/CORNER/FLAVOUR/epoch_arcs_CELL_FLAVOUR_CORNER.lib, one
// cell kept out of the written libraries
LibraryTarget candidate_target(const Paths& paths, const std::string& cell, const std::string& flavour, const std::string& corner);

// stage 7: the library and the netlists that were simulated
std::string write_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                        const std::vector<std::string>& cells, const LibraryTarget& target);

// the configured cell of [unequal_loads] at transistor level against OpenSTA
// with its candidate library, one heavy and one light output both ways round
UnequalReport unequal_loads_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner);

// each cell alone in its candidate library; the paths written
std::vector<std::string> write_candidates(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                          const std::vector<std::string>& cells);

std::string discovery_path(const Paths& paths, const std::string& flavour, const std::string& cell);
std::string prepared_path(const Paths& paths, const std::string& flavour, const std::string& cell);

}  // namespace epoch
