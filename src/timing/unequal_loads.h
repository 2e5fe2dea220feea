// ---------------------------------------------------------------------------
// unequal_loads.h  a cell whose output drives a stage inside it, timed in
// OpenSTA at unequal output loads against ngspice (architecture 4, 10.2)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/loads.h"
#include "characterise/tables.h"
#include "spice/pool.h"

namespace epoch {

// the bound of a timed path: OpenSTA within 10% of the transistor-level delay
constexpr double timed_path_bound = 0.10;

// the equal-load second simulation: OpenSTA within 5% or 2 ps of the
// transistor-level delay, the bound of a table against ngspice
constexpr double equal_load_share = 0.05;
constexpr double equal_load_floor = 2e-12;

// one output edge of one run, with both figures
struct UnequalCase {
    std::string input;   // the input that moves
    std::string side;    // B=1 CI=0
    std::string loads;   // CON 46.08 fF, SN 0.72 fF
    EdgeExpected edge;
    double ngspice = 0;                // seconds
    double latest = 0, earliest = 0;   // OpenSTA, seconds
};

// (OpenSTA - ngspice) / ngspice for whichever arrival lies further from
// ngspice; an ngspice delay that is not above 0 is an error
double case_error(const UnequalCase& one);

// |case_error| at most timed_path_bound
bool within_timed_path(const UnequalCase& one);

// both arrivals within equal_load_share or equal_load_floor of ngspice
bool within_equal_load(const UnequalCase& one);

// the case whose error is greatest in size, the first of equal ones; an
// empty list is an error
const UnequalCase& worst_case(const std::vector<UnequalCase>& cases);

// one transistor-level run and its OpenSTA timing
struct PlannedRun {
    LoadsRun run;
    bool equal = false;  // both outputs at one load: the second simulation
};

// Every state in which an input moves an output that drives a gate inside
// the cell: that output heavy and the others light, then the other way
// round. Then the first such state with every output light and with every
// output heavy. A cell with no such output is an error.
std::vector<PlannedRun> plan_unequal_loads(const Discovery& found, double heavy, double light, double slew);

struct UnequalReport {
    std::string cell, flavour, corner, library;
    std::string netlist;  // simulated by ngspice
    bool aged = false;    // the netlist carries the corner's threshold shifts
    std::string deck = "decks/loads.sp";  // the template that ran, decks/loads_op.sp from the operating point
    std::vector<UnequalCase> unequal, equal;

    bool unequal_pass() const;
    bool equal_pass() const;
};

// runs every planned case through the pool and OpenSTA; run folders under
// folder. Each loads deck starts from first_window after each input edge and
// doubles it up to the configured tries until every output settles.
UnequalReport check_unequal_loads(const DeckContext& context, const CellContext& cell, Pool& pool, const std::string& library,
                                  const std::vector<PlannedRun>& plan, double first_window, const std::string& script,
                                  const std::string& folder);

// every case with both figures and the error, the worst, and the verdicts
std::string format_unequal_loads(const UnequalReport& report);

// the reports of several flavours as one Markdown file, naming its run
std::string unequal_loads_markdown(const std::vector<UnequalReport>& reports, const std::string& run);

}  // namespace epoch
