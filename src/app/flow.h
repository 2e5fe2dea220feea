// ---------------------------------------------------------------------------
// flow.h  the stages behind the epoch-arcs subcommands
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/config.h"
#include "discover/arcs.h"

namespace epoch {

struct Paths {
    std::string config = "config/asap7.toml";
    std::string build = "build";
    std::string decks = "decks";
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

// stage 7: the library and the netlists that were simulated
std::string write_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                        const std::vector<std::string>& cells);

std::string library_name(const std::string& flavour, const std::string& corner);
std::string library_path(const Paths& paths, const std::string& flavour, const std::string& corner);

}  // namespace epoch
