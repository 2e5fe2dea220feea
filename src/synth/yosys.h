// ---------------------------------------------------------------------------
// yosys.h  Yosys scripts run, and their logs and counts read
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace epoch {

// one Tcl script run by `yosys -c` after the variables it reads are set
struct YosysCase {
    std::string label;
    std::string script;  // path
    std::vector<std::pair<std::string, std::string>> variables;  // name, value
};

struct YosysRun {
    int status = 0;
    std::string log;       // the whole output, standard output and error
    std::string log_path;
};

// the variables, then the script sourced
std::string yosys_case_tcl(const YosysCase& yosys_case);

// Writes NAME.case.tcl under folder and runs Yosys on it there, its output
// in NAME.log. Yosys that cannot be started or ends on a signal fails.
YosysRun run_yosys(const YosysCase& yosys_case, const std::string& folder, const std::string& name);

// ---- the mapping's log ---------------------------------------------------

struct MappingLog {
    std::string abc_error;                  // ABC's first error, or the status it stopped with, when it could not map
    std::vector<std::string> abc_warnings;  // each distinct warning of ABC, in order
};

// A log of status 0 must end its script and hold no ABC error. A log of
// another status is read only when ABC could not map: an error of ABC's
// own, or Yosys's "ABC failed with status" after the mapping's ABC pass. A
// Yosys warning, an ERROR line of any other kind or a missing end fails.
MappingLog read_mapping_log(const std::string& log, int status, const std::string& source);

// ---- cell counts of `stat -liberty` --------------------------------------

struct CellCount {
    std::string cell;
    int count = 0;
    double area = 0;
};

struct CellCounts {
    std::vector<CellCount> cells;  // in the order stat prints them
    int total = 0;
    double area = 0;               // the module's chip area
};

// The table of module top: its cells line, one line a cell type below it
// summing to it, and its chip area. A missing, repeated or garbled line
// fails, and so does a module with no cells.
CellCounts read_cell_counts(const std::string& text, const std::string& top, const std::string& source);

// ---- the proof -------------------------------------------------------------

struct Proof {
    bool equal = false;
    int asserts = 0;
    long variables = 0, clauses = 0;
    std::vector<std::pair<std::string, std::string>> counterexample;  // input, binary value
};

// The log of `sat -verify -prove-asserts -show-inputs` on a miter: one
// assertion or more, the problem's size and one verdict line. SUCCESS with
// status 0 is equal; FAIL with the -verify error and status 1 is unequal,
// with the inputs of the counterexample. A missing, repeated or garbled
// line, a Yosys warning, any other ERROR or a truncated log fails.
Proof read_proof(const std::string& log, int status, const std::string& source);

}  // namespace epoch
