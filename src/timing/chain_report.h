// ---------------------------------------------------------------------------
// chain_report.h  the verdict and the report of a timed chain, with the
// timings a user can make today from the fresh library (architecture 10.3)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "derate/derate.h"
#include "timing/chain.h"

namespace epoch {

struct ChainResult {
    std::string flavour, corner, fresh_corner;
    std::string aged_library, fresh_library;
    std::vector<std::string> netlists;        // simulated, one per distinct cell
    std::vector<std::string> fresh_netlists;  // the same cells at the fresh twin corner
    Chain chain;
    double supply = 0, temperature = 0;       // volts, Celsius
    double slew = 0, net_cap = 0, load = 0;  // seconds, farads
    int sdf_digits = 4;

    std::vector<EdgeArrivals> spice;     // ngspice, the aged netlists
    std::vector<EdgeArrivals> fresh_spice;  // ngspice, the fresh netlists at the fresh twin corner
    std::vector<EdgeArrivals> aged;      // OpenSTA, aged library and SPEF
    std::vector<EdgeArrivals> sdf;       // OpenSTA, aged library and the SDF it wrote
    std::vector<EdgeArrivals> fresh;     // OpenSTA, fresh library and SPEF
    std::vector<EdgeArrivals> flat;      // the same with one derate on every instance
    std::vector<EdgeArrivals> per_edge;  // the same with each instance's own single factors; empty when one lacks them

    FlatFit flat_fit;
    std::vector<StageDerate> derates;  // per stage, empty when one lacks them
    std::string per_edge_missing;      // why there is no per-edge timing

    // (OpenSTA - ngspice) / ngspice of the path delay, by input edge
    std::vector<double> path_errors() const;
    // the greatest |SDF - computed| over every stage and edge, and whether
    // each lies within sdf_tolerance
    double sdf_worst() const;
    bool sdf_pass() const;
    // (fresh library - fresh ngspice) / fresh ngspice of the path delay, by
    // input edge; reported, not gated
    std::vector<double> fresh_errors() const;
    // every edge within chain_bound and the SDF read back within its precision
    bool pass() const;
};

// a stage's delay on one edge: its arrival less the one before it
double stage_delay(const EdgeArrivals& arrivals, size_t stage);

// (derated - ngspice) / ngspice of a stage delay; past 0 is pessimistic for
// a late path
double stage_error(const EdgeArrivals& timed, const EdgeArrivals& spice, size_t stage);

// (aged - fresh) / fresh of a delay; a fresh delay that is not above 0 fails
double degradation(double fresh, double aged);

// the verdict lines and the stage table of one chain, as Markdown
std::string chain_markdown(const ChainResult& result);

// every chain of one corner, as one Markdown file naming its run
std::string chain_report(const std::vector<ChainResult>& results, const std::string& corner, const std::string& run);

}  // namespace epoch
