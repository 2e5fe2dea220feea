// ---------------------------------------------------------------------------
// derate_flow.h  derate fit at write time and its check at unseen points
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include "flow/flow.h"
#include "flow/pending.h"
#include "derate/derate.h"
#include "kit/reader.h"
#include "liberty/writer.h"

namespace epoch {

// the fresh corner at the process, supply and temperature of an aged one
std::string fresh_twin(const Config& config, const std::string& aged_corner);

// a timing group and edge by name: CELL/RELATED-OUTPUT[@WHEN|@default]/EDGE
std::string derate_key(const std::string& cell, const std::string& related, const std::string& output, const std::string& group,
                       const std::string& edge);

// the derates that missed their check at a corner, by key
std::set<std::string> read_dropped(const Paths& paths, const std::string& corner);
void write_dropped(const Paths& paths, const std::string& corner, const std::set<std::string>& keys);

// one written timing group of an arc: a state's (its when) or the default
struct GroupPlan {
    std::string when;          // empty for the default group or a lone state
    std::string group;         // the key's group part: the when without spaces, "default" or ""
    int state = -1;            // index into the arc's states, -1 for the default group
};
std::vector<GroupPlan> group_plans(const Discovery& found, const Arc& arc);

// every group's fitted pair from the fresh twin's and the corner's tables,
// with the dropped ones marked; LIBRARY.derates.csv is written beside the library
std::vector<std::vector<GroupDerate>> fit_cell_derates(const Config& config, const Paths& paths, const CellView& aged,
                                                        const std::string& corner, const std::set<std::string>& dropped,
                                                        std::vector<std::string>& csv_rows);
std::string derates_csv_header();

// the three derate attributes of one edge of a written timing group: true
// with all three, false with none, and an error with some or a garbled one
bool read_edge_derate(const LibertyGroup& timing, const std::string& edge, EdgeDerate& out, const std::string& where);

struct EdgeCheck {
    std::string key;
    bool written = false;               // read back from the library; else the fit, for a dropped derate
    EdgeDerate derate;
    std::vector<DeratePoint> points;
    bool pass() const;
};

struct DerateReport {
    std::string corner, library;
    std::vector<EdgeCheck> edges;
    bool pass() const;                  // every written derate within its bound
};

// writes the corner's aged library, reads its derates and its fresh twin's
// tables back, and runs every arc state at the middles of its table's
// intervals on the aged netlist
DerateReport derate_check_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const std::string& corner);

// A written derate that misses is dropped: the library is written again
// without it and the check's verdict follows the open items. With rows,
// every dropped derate must stand there as epoch-arcs:derates:CORNER:KEY
// and no such row may stand for a derate that passes; without, any miss fails.
struct DropVerdict {
    bool pass = false;
    std::string message;
};
// As written, the library is judged as the set command left it: a miss
// that it still carries fails, and nothing is dropped.
DropVerdict settle_dropped(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const DerateReport& report,
                           const std::vector<PendingRow>& rows, bool with_rows, bool as_written = false);
// the verdict alone: rows of cells that the report did not check stand aside
DropVerdict judge_dropped(const DerateReport& report, const std::vector<PendingRow>& rows, bool with_rows, bool as_written = false);
std::string pending_derate_key(const std::string& corner, const std::string& key);

// The derate check at one aged corner as the set command runs it once the
// corner's library and its fresh twin are written: every derate that misses
// leaves the library. Returns the keys of the misses.
std::vector<std::string> leave_out_missed_derates(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour,
                                                  const std::string& corner);

// The group whose rise and fall derates, exchanged, move a prediction by
// more than the bound plus both edges' worst residuals, by the widest
// margin over every written group of the reports whose two edges pass, so
// that the library keeps both after the check; the rule that picks the arc
// of the exchanged-derates fault
struct SwapCandidate {
    std::string corner, group;   // CELL/RELATED-OUTPUT[@WHEN]
    double margin = 0;           // seconds past bound and residuals
};
SwapCandidate swap_candidate(const std::vector<DerateReport>& reports);

std::string format_derate_check(const DerateReport& report);

// a group and edge's verdict in the report: pass, MISS or dropped, misses
std::string derate_verdict(const EdgeCheck& edge);

// the header and rule rows of every corner's table in the report
std::string derate_table_header();
std::string derate_table_rule();
std::string derate_markdown(const std::vector<DerateReport>& reports, const std::string& run);

}  // namespace epoch
