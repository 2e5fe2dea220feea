// ---------------------------------------------------------------------------
// ring_flow.h  ring oscillator settings, runs and library checks
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/config.h"
#include "flow/flow.h"
#include "timing/ring.h"

namespace epoch {

struct RingChoice {
    std::vector<std::string> flavours;
    std::vector<std::string> processes;  // tt first
};

struct RingSettings {
    std::vector<RingCell> cells;
    RingDeck deck;
    std::vector<double> ages;       // seconds, ascending, the last the lifetime
    std::vector<double> supplies;   // volts
    double temperature = 100;       // Celsius
    double max_step = 0;            // seconds, the ring deck's own
    RingChoice sample, release;
};

// [rings] of the configuration; an unknown cell, flavour or process, a
// tied pin that is not 0 or 1, ages that do not end at the lifetime or an
// unusable count fails with the key named
RingSettings load_ring_settings(const Config& config);

// a ring cell as the configuration gives it: "NAND2xp5 B=1"
RingCell parse_ring_cell(const std::string& text, const std::string& where);

// the written TT library corner at a supply and temperature, fresh or
// aged; none, or two, fail
std::string ring_library_corner(const Config& config, double supply, double temperature, const std::string& age);

// The kit's netlist of each flavour and its configured Liberty, searched
// for a tri-state cell: a subcircuit named like one, or a three_state
// attribute. One found fails, because its ring would then be owed.
std::string tri_state_search(const Config& config, const std::vector<std::string>& flavours);

// the ring from a written library at the ring's supply; a missing file or
// another nom_voltage fails
LibraryRing written_ring(const std::string& path, const std::string& cell, const std::string& input, const std::string& output, double supply,
                         const RingDeck& deck);

// Every ring of the choice in each flavour at each supply, fresh and aged
// under both models at each process and age, one pool per process, and
// each TT ring computed again from the written fresh and aged libraries.
// A missing discovery, netlist, threshold or library, or a failed run,
// fails.
RingSummary ring_stage_flow(const Config& config, const Paths& paths, const RingSettings& settings, const RingChoice& choice);

}  // namespace epoch
