// ---------------------------------------------------------------------------
// mapping.cpp  a small design mapped onto a library, proved and timed
// (architecture 10.4)
// ---------------------------------------------------------------------------
#include "synth/mapping.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "kit/reader.h"

namespace epoch {

namespace {

void need_files(const std::string& label, const std::vector<std::string>& files) {
    for (const std::string& file : files)
        if (file.empty() || !std::filesystem::exists(file)) throw Error(label + ": no file " + (file.empty() ? "named" : file));
}

std::vector<std::string> library_cells(const std::string& path) {
    LibertyGroup library = parse_liberty(read_file(path), path, [](const std::string& kind, const std::vector<std::string>&) {
        return kind == "library" || kind == "cell";
    });
    std::vector<std::string> cells;
    for (const LibertyGroup* cell : library.children("cell")) cells.push_back(cell->name());
    return cells;
}

std::string library_label(const MappingResult& result) {
    if (result.flavour.empty()) return std::filesystem::path(result.mapping.liberty).filename().string();
    return result.flavour + ", " + result.corner;
}

std::string proof_text(const MappingResult& result) {
    const Proof& proof = result.proof;
    std::string size = std::to_string(proof.variables) + " variables, " + std::to_string(proof.clauses) + " clauses";
    if (proof.equal) return "equal (" + size + ")";
    std::string inputs;
    for (const auto& [input, value] : proof.counterexample) inputs += (inputs.empty() ? "" : " ") + input + "=" + value;
    return "unequal at " + inputs + " (" + size + ")";
}

std::string path_text(const TimedPath& path) {
    std::string cells;
    for (const PathStage& stage : path.stages) cells += (cells.empty() ? "" : ", ") + Config::base_name(stage.cell);
    return fixed(path.arrival * 1e12, 2) + " ps, " + path.start + " to " + path.end + (cells.empty() ? "" : " through " + cells);
}

}  // namespace

Proof run_proof(const ProofCase& proof_case, const std::string& folder) {
    need_files(proof_case.label, {proof_case.liberty, proof_case.rtl, proof_case.netlist, proof_case.script});
    YosysCase yosys_case{proof_case.label,
                         proof_case.script,
                         {{"liberty", std::filesystem::absolute(proof_case.liberty).string()},
                          {"rtl", std::filesystem::absolute(proof_case.rtl).string()},
                          {"mapped", std::filesystem::absolute(proof_case.netlist).string()},
                          {"top", proof_case.top}}};
    YosysRun run = run_yosys(yosys_case, folder, "prove");
    return read_proof(run.log, run.status, run.log_path);
}

MappingResult run_mapping(const MappingCase& mapping_case, const std::string& folder) {
    const MappingScripts& scripts = mapping_case.scripts;
    need_files(mapping_case.label, {mapping_case.liberty, mapping_case.rtl, scripts.map, scripts.prove, scripts.timing});
    MappingResult result;
    result.mapping = mapping_case;

    // a file left by an earlier run must never stand in for this one's
    std::filesystem::create_directories(folder);
    result.netlist = folder + "/mapped.v";
    std::string stat = folder + "/stat.txt";
    std::filesystem::remove(result.netlist);
    std::filesystem::remove(stat);

    // the mapping
    YosysCase map_case{mapping_case.label + ", mapping",
                       scripts.map,
                       {{"liberty", std::filesystem::absolute(mapping_case.liberty).string()},
                        {"rtl", std::filesystem::absolute(mapping_case.rtl).string()},
                        {"top", mapping_case.top},
                        {"abc_script", mapping_case.abc_script},
                        {"mapped", std::filesystem::absolute(result.netlist).string()},
                        {"stat", std::filesystem::absolute(stat).string()}}};
    YosysRun mapped = run_yosys(map_case, folder, "map");
    result.log = read_mapping_log(mapped.log, mapped.status, mapped.log_path);
    if (!result.mapped()) return result;
    need_files(mapping_case.label, {result.netlist, stat});
    result.counts = read_cell_counts(read_file(stat), mapping_case.top, stat);
    std::vector<std::string> cells = library_cells(mapping_case.liberty);
    for (const CellCount& count : result.counts.cells)
        if (std::find(cells.begin(), cells.end(), count.cell) == cells.end())
            throw Error(mapping_case.label + ": the mapped netlist holds " + count.cell + ", which is no cell of " + mapping_case.liberty);

    // the proof and the longest path
    result.proof = run_proof({mapping_case.label + ", proof", mapping_case.liberty, mapping_case.rtl, result.netlist, mapping_case.top, scripts.prove},
                             folder);
    result.timing = run_longest_path({mapping_case.label + ", longest path", mapping_case.liberty, result.netlist, mapping_case.top,
                                      mapping_case.slew, mapping_case.load},
                                     scripts.timing, folder);
    return result;
}

std::string mapping_key(const std::string& flavour, const std::string& corner) { return "epoch-arcs:mapping:" + flavour + "/" + corner; }

std::string cell_list(const CellCounts& counts) {
    std::string text;
    for (const CellCount& cell : counts.cells) text += (text.empty() ? "" : ", ") + Config::base_name(cell.cell) + " " + std::to_string(cell.count);
    return text;
}

std::string format_mapping(const MappingResult& result) {
    std::string head = "mapping " + result.mapping.top + " onto " + library_label(result) + ": ";
    if (!result.mapped()) return head + "ABC could not map: " + result.log.abc_error + "\n";
    std::string out = head + std::to_string(result.counts.total) + " cells (" + cell_list(result.counts) + "), area " +
                      fixed(result.counts.area, 4) + "\n";
    out += "  proof: " + proof_text(result) + "\n";
    out += "  longest path: " + path_text(result.timing.path()) + "\n";
    for (const std::string& warning : result.log.abc_warnings) out += "  ABC: " + warning + "\n";
    return out;
}

std::string mapping_markdown(const std::vector<MappingResult>& results, const std::string& run) {
    if (results.empty()) throw Error("no mapping to report");
    const MappingCase& first = results.front().mapping;
    std::string out = "# Mapping onto the written libraries\n\nGenerated by `epoch-arcs map` (" + run + "). The design " + first.top + " (`" +
                      first.rtl + "`) is mapped by Yosys onto each library with `abc -liberty LIBRARY -script " + first.abc_script +
                      "`, proved equal to its RTL by SAT over each cell's function in the same library, and timed in OpenSTA with " +
                      general(first.slew * 1e12, 6) + " ps at every input and " + general(first.load * 1e15, 6) +
                      " fF on every output (architecture section 10.4). A mapping that ABC cannot make passes only while it stands in "
                      "the open items with ABC's message.\n\n";

    out += "| library | cells | area (µm²) | proof | longest path | verdict |\n| --- | --- | --- | --- | --- | --- |\n";
    for (const MappingResult& result : results) {
        out += "| " + library_label(result) + " | ";
        if (!result.mapped()) {
            out += "ABC could not map: " + result.log.abc_error + " | - | - | - | " + result.verdict + " |\n";
            continue;
        }
        out += std::to_string(result.counts.total) + " | " + fixed(result.counts.area, 4) + " | " + proof_text(result) + " | " +
               path_text(result.timing.path()) + " | " + result.verdict + " |\n";
    }

    // cells by library
    std::vector<std::string> cells;
    for (const MappingResult& result : results)
        for (const CellCount& count : result.counts.cells)
            if (std::find(cells.begin(), cells.end(), Config::base_name(count.cell)) == cells.end()) cells.push_back(Config::base_name(count.cell));
    std::sort(cells.begin(), cells.end());
    if (!cells.empty()) {
        out += "\nThe table gives the count of each cell in each mapping.\n\n| cell |";
        std::string rule = "| --- |";
        for (const MappingResult& result : results) {
            out += " " + library_label(result) + " |";
            rule += " --- |";
        }
        out += "\n" + rule + "\n";
        for (const std::string& cell : cells) {
            out += "| " + cell + " |";
            for (const MappingResult& result : results) {
                int count = 0;
                for (const CellCount& each : result.counts.cells)
                    if (Config::base_name(each.cell) == cell) count = each.count;
                out += " " + (result.mapped() ? std::to_string(count) : std::string("-")) + " |";
            }
            out += "\n";
        }
    }

    // ABC's warnings, each with the libraries that gave it
    std::vector<std::string> warnings;
    std::map<std::string, std::vector<std::string>> given_by;
    for (const MappingResult& result : results)
        for (const std::string& warning : result.log.abc_warnings) {
            if (!given_by.count(warning)) warnings.push_back(warning);
            given_by[warning].push_back(library_label(result));
        }
    if (!warnings.empty()) {
        out += "\nABC warned while mapping:\n\n";
        for (const std::string& warning : warnings) {
            std::string libraries;
            for (const std::string& label : given_by[warning]) libraries += (libraries.empty() ? "" : "; ") + label;
            out += "- `" + warning + "` (" + (given_by[warning].size() == results.size() ? "every library" : libraries) + ")\n";
        }
    }
    return out;
}

}  // namespace epoch
