// ---------------------------------------------------------------------------
// guardband.h  the chain's ageing under HDM and IDM by process
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/config.h"
#include "timing/chain_report.h"

namespace epoch {

// one process of the comparison: the aged chain corner of each model, the
// same typical corner for both at TT
struct GuardbandProcess {
    std::string process;  // ff, tt or ss
    std::string hdm, idm;
    double hdm_factor = 0, idm_factor = 0;  // on the NBTI law's A
};

struct GuardbandPlan {
    std::string set;                         // sample or release
    std::vector<std::string> flavours;
    std::vector<GuardbandProcess> processes;  // those the set times, in the order ff, tt, ss
    std::vector<std::string> absent;          // ff or ss where the set times neither model
    std::map<std::string, double> temperatures;  // Celsius, of the configuration's aged corners by process
    double same_within = 0;                   // seconds
};

// whether the set's chain corners hold a corner of a degradation model
bool has_model_corners(const Config& config, const ChainSet& chain_set);

// The comparison of a set's chain corners: TT is [chain] typical_corner,
// and FF and SS each take an HDM and an IDM corner or neither. A typical
// corner outside the set, one model without the other, two corners of one
// model at a process, or no process corner at all fails.
GuardbandPlan guardband_plan(const Config& config, const CellSet& set);

// IDM's degradation over HDM's; an HDM degradation that is not above 0 fails
double degradation_ratio(double idm, double hdm);

// the model whose delay is longer, HDM or IDM, or "equal" within resolution
std::string slower_model(double hdm, double idm, double resolution);

// the chain of one flavour at one corner; a missing or repeated one fails
const ChainResult& chain_result(const std::vector<ChainResult>& results, const std::string& flavour, const std::string& corner);

// the report of every flavour, as one Markdown file naming its run
std::string guardband_report(const std::vector<ChainResult>& results, const GuardbandPlan& plan, const std::string& run);

}  // namespace epoch
