// ---------------------------------------------------------------------------
// longest_path.h  latest arrival of a mapped netlist in OpenSTA
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace epoch {

struct PathStage {
    std::string instance, cell;
    double arrival = 0;  // seconds
};

// the latest path to one output
struct TimedPath {
    std::string start, end;
    double arrival = 0;  // seconds
    std::vector<PathStage> stages;
};

struct LongestPath {
    std::vector<std::string> inputs, outputs;
    std::vector<TimedPath> paths;  // one an output, in OpenSTA's order
    size_t longest = 0;            // index of the greatest arrival, the first of equals

    const TimedPath& path() const { return paths.at(longest); }
};

struct LongestPathCase {
    std::string label;
    std::string liberty, verilog, top;  // paths, and the module
    double slew = 0;                    // seconds at every input
    double load = 0;                    // farads on every output
};

// the variables that sta/longest_path.tcl reads, then the script itself
std::string longest_path_tcl(const LongestPathCase& path_case, const std::string& script);

// Every output's latest path and the longest of them. A warning or error,
// a line of no known form, a port listed twice, an output with no path or
// two, a path from no input or to no output, a stage of no path, an arrival
// that is not above 0, or no @done line fails.
LongestPath read_longest_path(const std::string& output, const std::string& label);

// writes the case under folder, runs `sta` there and reads its output; a
// missing file or a run that does not end with status 0 fails
LongestPath run_longest_path(const LongestPathCase& path_case, const std::string& script, const std::string& folder);

}  // namespace epoch
