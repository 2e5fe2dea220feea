// ---------------------------------------------------------------------------
// compare.h  discovered arcs against the shipped Liberty cell
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "discover/arcs.h"
#include "kit/reader.h"

namespace epoch {

// kinds of difference
const std::vector<std::string>& difference_kinds();

struct Difference {
    std::string kind;
    std::string cell;      // full name
    std::string arc;       // "A->Y", the output pin for a function, empty for pins
    std::string group;     // when text or "default", empty where no group applies
    std::vector<bool> when;  // the group's when over the cell's inputs, empty for default
    std::string detail;    // both sides
    int entry = -1;        // the listed difference that covers it, or -1
};

// every disagreement between discovery and the kit's cell group
std::vector<Difference> compare_cell(const Discovery& found, const LibertyGroup& kit_cell);

// an accepted difference of tests/cases/kit_differences.toml
struct ListedDifference {
    std::string cell;   // base name, for every flavour
    std::string kind;
    std::string arc;
    std::string group;
    std::vector<bool> when;
    std::string reason;
    std::string where;  // file:line
};

// the discovery of a base cell name from the kit netlist; throws when the
// netlist has no such cell
using CellLookup = std::function<Discovery(const std::string& base)>;

std::vector<ListedDifference> read_differences(const std::string& text, const std::string& source, const CellLookup& lookup);

struct ComparedCell {
    std::string flavour;
    std::string base;
    std::string cell;
    std::vector<Difference> differences;
};

struct StaleEntry {
    int entry = 0;
    std::string cell;  // the compared cell it matched nothing in
};

struct KitReview {
    std::vector<ComparedCell> cells;
    std::vector<StaleEntry> stale;
    int differences = 0;
    int unlisted = 0;

    bool passes() const { return unlisted == 0 && stale.empty(); }
};

// marks each difference with its entry and finds the entries that matched
// nothing in a compared cell of their own
KitReview review_differences(std::vector<ComparedCell> cells, const std::vector<ListedDifference>& listed);

}  // namespace epoch
