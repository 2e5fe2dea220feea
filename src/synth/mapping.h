// ---------------------------------------------------------------------------
// mapping.h  a small design mapped onto a library, proved and timed
// (architecture 10.4)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "synth/longest_path.h"
#include "synth/yosys.h"

namespace epoch {

// the scripts of one mapping: synth/map.tcl, synth/prove.tcl, sta/longest_path.tcl
struct MappingScripts {
    std::string map, prove, timing;
};

struct MappingCase {
    std::string label;
    std::string liberty, rtl, top;
    std::string abc_script;  // as abc -script takes it, +strash;map
    double slew = 0, load = 0;  // seconds at every input, farads on every output
    MappingScripts scripts;
};

struct MappingResult {
    std::string flavour, corner;  // empty for a library of no corner
    MappingCase mapping;
    std::string netlist;  // the mapped Verilog
    MappingLog log;
    CellCounts counts;
    Proof proof;
    LongestPath timing;
    std::string verdict;  // set by the judge of the open items

    bool mapped() const { return log.abc_error.empty(); }
    bool equal() const { return mapped() && proof.equal; }
};

// the netlist proved equal to its RTL over the library's cell functions
struct ProofCase {
    std::string label;
    std::string liberty, rtl, netlist, top;
    std::string script;  // synth/prove.tcl
};

// Runs the proof in folder; a missing file, a Yosys that cannot run and a
// log that read_proof refuses all fail.
Proof run_proof(const ProofCase& proof_case, const std::string& folder);

// Maps the RTL in folder, then proves and times the mapped netlist. A
// mapping that ABC cannot make comes back with ABC's error and nothing
// else. Every counted cell must be one of the library's. A missing file,
// a failed run or an output that its reader refuses fails.
MappingResult run_mapping(const MappingCase& mapping_case, const std::string& folder);

// epoch-arcs:mapping:FLAVOUR/CORNER, the row of a mapping in the open items
std::string mapping_key(const std::string& flavour, const std::string& corner);

// cells by count, INVx8 7, MAJIxp5 4, with the library's suffix left off
std::string cell_list(const CellCounts& counts);

// the printed lines of one mapping
std::string format_mapping(const MappingResult& result);

// every mapping of one run as a Markdown file naming the run
std::string mapping_markdown(const std::vector<MappingResult>& results, const std::string& run);

}  // namespace epoch
