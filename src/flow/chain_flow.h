// ---------------------------------------------------------------------------
// chain_flow.h  the timed chain of a set at one flavour and corner
// (architecture 10.3)
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/config.h"
#include "derate/derate.h"
#include "flow/flow.h"
#include "kit/reader.h"
#include "timing/chain_report.h"

namespace epoch {

// every cell_rise and cell_fall table of every timing group of the aged
// library with the same group's table in the fresh one; a group the fresh
// library lacks, or tables of other axes, fail
std::vector<TablePair> aged_table_pairs(const LibertyGroup& aged, const LibertyGroup& fresh, const LibraryHeader& header,
                                        const std::string& aged_path, const std::string& fresh_path);

// the chain's cells at one corner, on the netlists that corner simulates
struct ChainCircuit {
    Chain chain;
    DeckContext context;
    std::map<std::string, CellContext> cells;  // by full name
    std::vector<std::string> netlists;         // one per distinct cell

    // each stage's cell, pointing into cells
    std::vector<const CellContext*> stage_cells() const;
};

// The chain of chain_set in a flavour at any corner: aged netlists at an
// aged corner and the prepared ones at a fresh corner. A missing netlist
// fails, and so does an aged netlist with no VAGE_ source or a fresh one
// with one.
ChainCircuit chain_circuit(const Config& config, const ChainSet& chain_set, const Paths& paths, const std::string& flavour,
                           const std::string& corner);

// the transistor run of decks/chain.sp on that circuit, through the pool
// of its corner's model card
std::vector<EdgeArrivals> run_chain_circuit(const Config& config, const Paths& paths, const ChainCircuit& circuit);

// The configured chain of the set (sample or release) in one flavour at one
// aged corner: the transistor run on the aged netlists, OpenSTA with the
// aged library and SPEF, its SDF read back, and the fresh library alone,
// with the flat derate and with each stage's own single factors. The same
// chain is simulated on the fresh netlists at the fresh twin corner.
ChainResult chain_stage_flow(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const std::string& corner);

}  // namespace epoch
