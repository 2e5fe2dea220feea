// ---------------------------------------------------------------------------
// opensta.h  one cell timed in OpenSTA by sta/arrivals.tcl
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "discover/arcs.h"
#include "spice/measure.h"

namespace epoch {

// one design of one cell instance: the input that moves, the side inputs
// held, a load on each output
struct StaCase {
    std::string label;
    std::string liberty;   // path
    std::string verilog;   // path of the one-instance netlist
    std::string top;
    std::string input;
    double slew = 0;       // seconds
    std::vector<std::pair<std::string, double>> loads;  // port, farads
    std::vector<std::pair<std::string, int>> held;      // port, 0 or 1
    std::vector<EdgeExpected> edges;
};

struct StaArrival {
    EdgeExpected edge;
    double latest = 0, earliest = 0;  // seconds
};

// a module named top with the cell's pins as its ports and one instance u1
std::string one_cell_verilog(const Discovery& found, const std::string& top);

// the variables that sta/arrivals.tcl reads, then the script itself
std::string case_tcl(const StaCase& sta_case, const std::string& script);

// The words of one line of a script's output, after the checks that every
// reader of OpenSTA's output makes: a warning or an error fails, and so does
// any line after @done. An empty line and the @done line give no words; the
// @done line sets done.
std::vector<std::string> sta_line_words(const std::string& raw, const std::string& label, bool& done);

// Writes case_text to FOLDER/CASE_NAME, runs `sta` on it there and returns
// its output (FOLDER/sta.log). A run that does not end with status 0 fails;
// read is given the output first, so that it names a warning or error
// where the output holds one.
std::string run_sta_case(const std::string& folder, const std::string& case_name, const std::string& case_text, const std::string& label,
                         const std::function<void(const std::string&)>& read);

// every asked edge's latest and earliest arrival, in the case's order. A
// warning or error, an edge with no path or several, a line of any other
// form, a missing, repeated or garbled figure, or no @done line fails.
std::vector<StaArrival> read_sta_output(const std::string& output, const StaCase& sta_case);

// writes the case under folder, runs `sta` there and reads its output;
// a run that does not end with status 0 fails
std::vector<StaArrival> run_sta(const StaCase& sta_case, const std::string& script, const std::string& folder);

}  // namespace epoch
