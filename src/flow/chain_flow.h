// ---------------------------------------------------------------------------
// chain_flow.h  the timed chain of a set at one flavour and corner
// (architecture 10.3)
// ---------------------------------------------------------------------------
#pragma once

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

// The configured chain of the set (sample or release) in one flavour at one
// aged corner: the transistor run on the aged netlists, OpenSTA with the
// aged library and SPEF, its SDF read back, and the fresh library alone,
// with the flat derate and with each stage's own single factors.
ChainResult chain_stage_flow(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const std::string& corner);

}  // namespace epoch
