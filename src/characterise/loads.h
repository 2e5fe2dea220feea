// ---------------------------------------------------------------------------
// loads.h  one cell at transistor level with a load of its own on each output
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "characterise/tables.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace epoch {

// one input moving in one side state, a load per output (farads, in the
// order of the discovery's outputs)
struct LoadsRun {
    int input = 0;
    std::uint32_t side = 0;
    std::vector<double> loads;
    double slew = 0;  // seconds, by the library's slew thresholds
};

// the output edges that the run must show: each output whose level the
// input moves, for the rising and the falling input
std::vector<EdgeExpected> loads_edges(const Discovery& found, int input, std::uint32_t side);

// a deck of one run whose @delay lines give the edges (decks/loads.sp,
// decks/chain.sp); sweep is set to what the reader checks the output against
Job delay_job(const std::string& label, const std::string& deck, const std::vector<EdgeExpected>& edges, LoadsSweep& sweep);

// decks/loads.sp for one run; window is the first window after each input edge
Job loads_job(const DeckContext& context, const CellContext& cell, const LoadsRun& run, double window, LoadsSweep& sweep);

}  // namespace epoch
