// ---------------------------------------------------------------------------
// mapping_flow.h  the design of [mapping] on each written library of a set
// (architecture 10.4)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "base/config.h"
#include "flow/flow.h"
#include "flow/pending.h"
#include "synth/mapping.h"

namespace epoch {

// every library that the set writes, flavour first
std::vector<std::pair<std::string, std::string>> mapping_libraries(const CellSet& set);

// the design mapped onto build/lib/CORNER/epoch_arcs_FLAVOUR_CORNER.lib,
// proved equal to its RTL and timed; a missing library fails
MappingResult mapping_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner);

struct MappingVerdict {
    bool pass = false;
    std::string message;
};

// A mapping that ABC cannot make passes only while its row
// epoch-arcs:mapping:FLAVOUR/CORNER stands in the open items with ABC's
// message in its reason. A mapping that is made must be proved equal, and
// then its row must be gone.
MappingVerdict mapping_verdict(const MappingResult& result, const std::vector<PendingRow>& rows);

// rows epoch-arcs:mapping:ITEM whose item is no FLAVOUR/CORNER that the
// sample or the release maps onto
std::vector<std::string> stray_mapping_rows(const Config& config, const std::vector<PendingRow>& rows);

}  // namespace epoch
