// ---------------------------------------------------------------------------
// fanout_flow.h  the fan-out trend's decks, runs and lookups
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "base/config.h"
#include "flow/flow.h"
#include "timing/fanout.h"

namespace epoch {

// the aged typical-process corners at which the set builds the fan-out cell in a flavour,
// each with its fresh twin; none fails
std::vector<std::string> fanout_corners(const Config& config, const CellSet& set, const std::string& flavour);

// The configured cell at each fan-out, for each flavour and aged corner
// given, on the fresh netlist at the fresh twin and on the aged netlist at
// the aged corner, every deck through one pool, with the same delays read
// from both written libraries. A missing netlist or library, an aged
// netlist with no VAGE_ source, a fresh one with one, a library of other
// thresholds or supply, or a failed run fails.
std::vector<FanoutResult> fanout_stage_flow(const Config& config, const Paths& paths,
                                            const std::vector<std::pair<std::string, std::string>>& runs);

}  // namespace epoch
