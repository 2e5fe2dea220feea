// ---------------------------------------------------------------------------
// test_mapping.cpp  the mapping check: Yosys's logs and counts, OpenSTA's
// longest path, the proof on made-up pairs and the open-items verdict
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>

#include <gtest/gtest.h>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "flow/mapping_flow.h"
#include "flow/pending.h"
#include "support.h"
#include "synth/longest_path.h"
#include "synth/mapping.h"
#include "synth/yosys.h"

namespace epoch {
namespace {

using support::contains;
using support::failure_of;
using support::join_lines;

std::string cases() { return support::source_dir() + "/tests/cases/mapping"; }

// ---- made-up outputs -------------------------------------------------------

// `stat -liberty` of a mapping onto three cells, as Yosys 0.69 prints it
std::vector<std::string> stat_lines() {
    return {
        "5. Printing statistics.",
        "",
        "=== adder4 ===",
        "",
        "        +----------Local Count, excluding submodules.",
        "        |        +-Local Area, excluding submodules.",
        "        |        | ",
        "       22        - wires",
        "       31        - wire bits",
        "        6        - ports",
        "       22    2.872 cells",
        "        7    1.021   INVx8_ASAP7_75t_R",
        "        4    0.408   MAJIxp5_ASAP7_75t_R",
        "       11    1.443   XOR2xp5_ASAP7_75t_R",
        "",
        "   Chip area for module '\\adder4': 2.872260",
        "     of which used for sequential elements: 0.000000 (0.00%)",
    };
}

std::vector<std::string> with_line(std::vector<std::string> lines, const std::string& from, const std::string& to) {
    for (std::string& line : lines)
        if (line == from) {
            line = to;
            return lines;
        }
    throw std::runtime_error("no line '" + from + "'");
}

std::vector<std::string> without_line(std::vector<std::string> lines, const std::string& gone) {
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k] == gone) {
            lines.erase(lines.begin() + static_cast<long>(k));
            return lines;
        }
    throw std::runtime_error("no line '" + gone + "'");
}

// the end of the proof's log, equal and unequal
std::vector<std::string> proof_equal_lines() {
    return {
        "9. Executing SAT pass (solving SAT problems in the circuit).",
        "Imported 126 cells to SAT database.",
        "Import proof for assert: $auto$miter.cc:268:create_miter_equiv$115 when 1'1.",
        "Import show expression: \\in_a",
        "",
        "Solving problem with 586 variables and 1514 clauses..",
        "SAT proof finished - no model found: SUCCESS!",
        "",
        "End of script. Logfile hash: a3672ff91d, time: 0.07s",
    };
}

std::vector<std::string> proof_unequal_lines() {
    return {
        "Import proof for assert: $auto$miter.cc:241:create_miter_equiv$31 when 1'1.",
        "Solving problem with 50 variables and 121 clauses..",
        "ERROR: Called with -verify and proof did fail!",
        "SAT proof finished - model found: FAIL!",
        "",
        "  Signal Name             Dec       Hex           Bin",
        "  --------------- ----------- --------- -------------",
        "  \\in_a                     0         0             0",
        "  \\in_b                     5         5          0101",
        "",
    };
}

// the mapping's log around its ABC pass
std::vector<std::string> mapping_lines() {
    return {
        "2.24. Executing ABC pass (technology mapping using ABC).",
        "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
        "3. Executing ABC pass (technology mapping using ABC).",
        "ABC: + read_scl /tmp/yosys-liberty-scl-cache-0/yosys_merged.scl ",
        "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
        "ABC: + strash ",
        "ABC: + map ",
        "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
        "ABC RESULTS:   INVx8_ASAP7_75t_R cells:        7",
        "End of script. Logfile hash: f8f7a23d7e, time: 0.45s",
    };
}

std::vector<std::string> abc_failure_lines() {
    return {
        "3. Executing ABC pass (technology mapping using ABC).",
        "ABC: + map ",
        "ABC: Error: Could not match both phases of AIG node 9.",
        "ABC: Please make sure that the supergate library has equivalents of AND2 or NAND2.",
        "ABC: Error: Mapping has failed.",
        "ERROR: ABC script did not complete successfully",
    };
}

// sta/longest_path.tcl's output for a design of two inputs and two outputs
std::vector<std::string> path_lines() {
    return {
        "@input a",        "@input b",
        "@output x",       "@output y",
        "@path a x 40.5",  "@stage x u1 INV 20.25", "@stage x u2 NAND2 40.5",
        "@path b y 55.25", "@stage y u3 MAJ 55.25",
        "@done",
    };
}

PendingRow row(const std::string& key, const std::string& reason) {
    return read_pending(key + "  " + reason + "\n", "pending").front();
}

MappingResult abc_failed(const std::string& message) {
    MappingResult result;
    result.flavour = "R";
    result.corner = "ref_tt_0p70v_25c";
    result.log.abc_error = message;
    return result;
}

MappingResult mapped(bool equal) {
    MappingResult result = abc_failed("");
    result.proof.equal = equal;
    return result;
}

ProofCase proof_case(const std::string& liberty, const std::string& rtl, const std::string& netlist, const std::string& top) {
    return {"made-up proof", cases() + "/" + liberty, cases() + "/" + rtl, cases() + "/" + netlist, top,
            support::source_dir() + "/synth/prove.tcl"};
}

MappingCase adder_case(const std::string& liberty) {
    MappingCase mapping_case;
    mapping_case.label = "adder4 onto " + liberty;
    mapping_case.liberty = cases() + "/" + liberty;
    mapping_case.rtl = support::source_dir() + "/synth/adder4.v";
    mapping_case.top = "adder4";
    mapping_case.abc_script = "+strash;map";
    mapping_case.slew = 20e-12;
    mapping_case.load = 4e-15;
    std::string root = support::source_dir();
    mapping_case.scripts = {root + "/synth/map.tcl", root + "/synth/prove.tcl", root + "/sta/longest_path.tcl"};
    return mapping_case;
}

Config load_edited(const std::vector<std::pair<std::string, std::string>>& edits) { return support::load_project_edited("mapping-config", edits); }

Config load_changed(const std::string& from, const std::string& to) { return load_edited({{from, to}}); }

// PATH for one test, restored after it
struct PathGuard {
    std::string saved;
    explicit PathGuard(const std::string& path) : saved(std::getenv("PATH") ? std::getenv("PATH") : "") { setenv("PATH", path.c_str(), 1); }
    ~PathGuard() { setenv("PATH", saved.c_str(), 1); }
};

// ---- cell counts -----------------------------------------------------------

TEST(MappingCounts, StatTableGivesEachCellAndTheArea) {
    CellCounts counts = read_cell_counts(join_lines(stat_lines()), "adder4", "stat.txt");
    ASSERT_EQ(counts.cells.size(), 3u);
    EXPECT_EQ(counts.total, 22);
    EXPECT_EQ(counts.cells[0].cell, "INVx8_ASAP7_75t_R");
    EXPECT_EQ(counts.cells[0].count, 7);
    EXPECT_DOUBLE_EQ(counts.cells[0].area, 1.021);
    EXPECT_EQ(counts.cells[2].cell, "XOR2xp5_ASAP7_75t_R");
    EXPECT_EQ(counts.cells[2].count, 11);
    EXPECT_DOUBLE_EQ(counts.area, 2.87226);
    EXPECT_EQ(cell_list(counts), "INVx8 7, MAJIxp5 4, XOR2xp5 11");
}

TEST(MappingCounts, TableWithoutAreasIsReadToo) {
    std::vector<std::string> lines = with_line(stat_lines(), "       22    2.872 cells", "       22 cells");
    lines = with_line(lines, "        4    0.408   MAJIxp5_ASAP7_75t_R", "        4   MAJIxp5_ASAP7_75t_R");
    CellCounts counts = read_cell_counts(join_lines(lines), "adder4", "stat.txt");
    EXPECT_EQ(counts.cells[1].count, 4);
    EXPECT_DOUBLE_EQ(counts.cells[1].area, 0);
}

TEST(MappingCounts, GarbledLinesFail) {
    auto garbled = [](const std::string& from, const std::string& to) {
        return failure_of([&] { read_cell_counts(join_lines(with_line(stat_lines(), from, to)), "adder4", "stat.txt"); });
    };
    EXPECT_TRUE(contains(garbled("        7    1.021   INVx8_ASAP7_75t_R", "        7x   1.021   INVx8_ASAP7_75t_R"), "cell line of no known form"));
    EXPECT_TRUE(contains(garbled("        7    1.021   INVx8_ASAP7_75t_R", "        7    1.021   INVx8 ASAP7"), "cell line of no known form"));
    EXPECT_TRUE(contains(garbled("        7    1.021   INVx8_ASAP7_75t_R", "      7.5    1.021   INVx8_ASAP7_75t_R"), "cell line of no known form"));
    EXPECT_TRUE(contains(garbled("       22    2.872 cells", "     many    2.872 cells"), "cells line of no known form"));
    EXPECT_TRUE(contains(garbled("   Chip area for module '\\adder4': 2.872260", "   Chip area for module '\\adder4': big"),
                         "chip area line of no known form"));
    EXPECT_TRUE(contains(garbled("        4    0.408   MAJIxp5_ASAP7_75t_R", "        4    0.408   INVx8_ASAP7_75t_R"), "counted twice"));
    EXPECT_TRUE(contains(garbled("       22    2.872 cells", "       23    2.872 cells"), "sum to 22, not the 23 cells"));
    EXPECT_TRUE(contains(garbled("=== adder4 ===", "=== other ==="), "a module other than adder4"));
}

TEST(MappingCounts, MissingLinesFail) {
    auto missing = [](const std::string& gone) {
        return failure_of([&] { read_cell_counts(join_lines(without_line(stat_lines(), gone)), "adder4", "stat.txt"); });
    };
    EXPECT_TRUE(contains(missing("=== adder4 ==="), "no table of the module adder4"));
    EXPECT_TRUE(contains(missing("       22    2.872 cells"), "no cells line"));
    EXPECT_TRUE(contains(missing("   Chip area for module '\\adder4': 2.872260"), "no chip area"));
    EXPECT_TRUE(contains(missing("        4    0.408   MAJIxp5_ASAP7_75t_R"), "sum to 18, not the 22 cells"));
    EXPECT_TRUE(contains(failure_of([] { read_cell_counts("", "adder4", "stat.txt"); }), "no table"));

    std::vector<std::string> twice = stat_lines();
    twice.insert(twice.end(), {"=== adder4 ===", ""});
    EXPECT_TRUE(contains(failure_of([&] { read_cell_counts(join_lines(twice), "adder4", "stat.txt"); }), "listed twice"));
}

TEST(MappingCounts, ModuleWithNoCellFails) {
    std::vector<std::string> lines = stat_lines();
    lines.resize(10);
    lines.insert(lines.end(), {"        0        0 cells", "", "   Chip area for module '\\adder4': 0.000000"});
    EXPECT_TRUE(contains(failure_of([&] { read_cell_counts(join_lines(lines), "adder4", "stat.txt"); }), "holds no cell"));
}

// ---- the mapping's log -----------------------------------------------------

TEST(MappingLogRead, MadeMappingKeepsTheWarningsOfItsOwnAbcPassOnce) {
    MappingLog log = read_mapping_log(join_lines(mapping_lines()), 0, "map.log");
    EXPECT_TRUE(log.abc_error.empty());
    ASSERT_EQ(log.abc_warnings.size(), 1u);
    EXPECT_EQ(log.abc_warnings[0], "Warnings: genlib library reader cannot detect the buffer gate.");
}

TEST(MappingLogRead, AbcErrorIsTakenFromAFailedRun) {
    MappingLog log = read_mapping_log(join_lines(abc_failure_lines()), 1, "map.log");
    EXPECT_EQ(log.abc_error, "Could not match both phases of AIG node 9.");
}

TEST(MappingLogRead, AbcStoppedOnASignalGivesYosysLine) {
    std::vector<std::string> lines = {"3. Executing ABC pass (technology mapping using ABC).", "ERROR: ABC failed with status B"};
    EXPECT_EQ(read_mapping_log(join_lines(lines), 1, "map.log").abc_error, "ABC failed with status B");
}

TEST(MappingLogRead, AnyOtherFailureFails) {
    // a Yosys warning, an error that is not ABC's, no ABC pass, no end, an ABC error with status 0
    std::vector<std::string> warned = mapping_lines();
    warned.insert(warned.begin(), "Warning: Identifier `\\q' is implicitly declared.");
    EXPECT_TRUE(contains(failure_of([&] { read_mapping_log(join_lines(warned), 0, "map.log"); }), "Yosys warned"));

    std::vector<std::string> other = {"3. Executing ABC pass (technology mapping using ABC).", "ERROR: Can't open input file `adder4.v' for reading"};
    EXPECT_TRUE(contains(failure_of([&] { read_mapping_log(join_lines(other), 1, "map.log"); }), "Can't open input file"));
    EXPECT_TRUE(contains(failure_of([] { read_mapping_log("ERROR: no such command\n", 1, "map.log"); }), "never ran ABC"));
    EXPECT_TRUE(contains(failure_of([] { read_mapping_log("3. Executing ABC pass\n", 139, "map.log"); }), "status 139 and no ERROR line"));

    std::vector<std::string> truncated = without_line(mapping_lines(), mapping_lines().back());
    EXPECT_TRUE(contains(failure_of([&] { read_mapping_log(join_lines(truncated), 0, "map.log"); }), "stops before the end"));
    EXPECT_TRUE(contains(failure_of([] { read_mapping_log(join_lines(abc_failure_lines()), 0, "map.log"); }), "still ended with status 0"));
}

// ---- the proof's log ---------------------------------------------------------

TEST(MappingProofRead, EqualAndUnequal) {
    Proof equal = read_proof(join_lines(proof_equal_lines()), 0, "prove.log");
    EXPECT_TRUE(equal.equal);
    EXPECT_EQ(equal.asserts, 1);
    EXPECT_EQ(equal.variables, 586);
    EXPECT_EQ(equal.clauses, 1514);

    Proof unequal = read_proof(join_lines(proof_unequal_lines()), 1, "prove.log");
    EXPECT_FALSE(unequal.equal);
    ASSERT_EQ(unequal.counterexample.size(), 2u);
    EXPECT_EQ(unequal.counterexample[1].first, "b");
    EXPECT_EQ(unequal.counterexample[1].second, "0101");
}

TEST(MappingProofRead, TruncatedOrMissingLinesFail) {
    auto missing = [](std::vector<std::string> lines, const std::string& gone, int status) {
        return failure_of([&] { read_proof(join_lines(without_line(lines, gone)), status, "prove.log"); });
    };
    EXPECT_TRUE(contains(missing(proof_equal_lines(), "SAT proof finished - no model found: SUCCESS!", 0), "no verdict"));
    EXPECT_TRUE(contains(missing(proof_equal_lines(), "Solving problem with 586 variables and 1514 clauses..", 0), "no SAT problem"));
    EXPECT_TRUE(contains(missing(proof_equal_lines(), "Import proof for assert: $auto$miter.cc:268:create_miter_equiv$115 when 1'1.", 0),
                         "no assertion"));
    EXPECT_TRUE(contains(missing(proof_equal_lines(), "End of script. Logfile hash: a3672ff91d, time: 0.07s", 0), "stops before the end"));
    EXPECT_TRUE(contains(missing(proof_unequal_lines(), "ERROR: Called with -verify and proof did fail!", 1), "did not stop on it"));
    std::vector<std::string> no_table = proof_unequal_lines();
    no_table.resize(4);
    EXPECT_TRUE(contains(failure_of([&] { read_proof(join_lines(no_table), 1, "prove.log"); }), "no counterexample"));
    EXPECT_TRUE(contains(failure_of([] { read_proof("", 0, "prove.log"); }), "no assertion"));
}

TEST(MappingProofRead, GarbledRepeatedOrForeignLinesFail) {
    auto changed = [](std::vector<std::string> lines, const std::string& from, const std::string& to, int status) {
        return failure_of([&] { read_proof(join_lines(with_line(lines, from, to)), status, "prove.log"); });
    };
    EXPECT_TRUE(contains(changed(proof_equal_lines(), "SAT proof finished - no model found: SUCCESS!", "SAT proof finished - maybe", 0),
                         "verdict of no known form"));
    EXPECT_TRUE(contains(changed(proof_equal_lines(), "Solving problem with 586 variables and 1514 clauses..",
                                 "Solving problem with many variables and 1514 clauses..", 0),
                         "problem line of no known form"));
    EXPECT_TRUE(contains(changed(proof_equal_lines(), "Imported 126 cells to SAT database.", "Warning: Wire gate.y is used but has no driver.", 0),
                         "Yosys warned"));
    EXPECT_TRUE(contains(changed(proof_equal_lines(), "Imported 126 cells to SAT database.", "ERROR: Module `\\NAND2' is not part of the design.", 0),
                         "is not part of the design"));
    EXPECT_TRUE(contains(changed(proof_unequal_lines(), "  \\in_a                     0         0             0", "  \\in_a 0 0", 1),
                         "counterexample line of no known form"));

    std::vector<std::string> twice = proof_equal_lines();
    twice.insert(twice.end() - 1, "SAT proof finished - no model found: SUCCESS!");
    EXPECT_TRUE(contains(failure_of([&] { read_proof(join_lines(twice), 0, "prove.log"); }), "a second verdict"));
    twice = proof_equal_lines();
    twice.insert(twice.end() - 1, "Solving problem with 1 variables and 1 clauses..");
    EXPECT_TRUE(contains(failure_of([&] { read_proof(join_lines(twice), 0, "prove.log"); }), "a second SAT problem"));
}

TEST(MappingProofRead, VerdictAgainstTheExitStatus) {
    EXPECT_TRUE(contains(failure_of([] { read_proof(join_lines(proof_equal_lines()), 1, "prove.log"); }), "ended with status 1"));
    EXPECT_TRUE(contains(failure_of([] { read_proof(join_lines(proof_unequal_lines()), 0, "prove.log"); }), "did not stop on it"));
}

// ---- OpenSTA's longest path ------------------------------------------------

TEST(MappingLongestPath, EveryOutputsPathAndTheLongest) {
    LongestPath timing = read_longest_path(join_lines(path_lines()), "made-up");
    EXPECT_EQ(timing.inputs, (std::vector<std::string>{"a", "b"}));
    ASSERT_EQ(timing.paths.size(), 2u);
    EXPECT_EQ(timing.path().start, "b");
    EXPECT_EQ(timing.path().end, "y");
    EXPECT_DOUBLE_EQ(timing.path().arrival, 55.25e-12);
    ASSERT_EQ(timing.paths[0].stages.size(), 2u);
    EXPECT_EQ(timing.paths[0].stages[1].cell, "NAND2");
    EXPECT_DOUBLE_EQ(timing.paths[0].stages[0].arrival, 20.25e-12);
}

TEST(MappingLongestPath, GreatestArrivalInBothOrdersAndTheFirstOfEquals) {
    std::vector<std::string> lines = with_line(path_lines(), "@path a x 40.5", "@path a x 60.5");
    EXPECT_EQ(read_longest_path(join_lines(lines), "made-up").path().end, "x");
    lines = with_line(path_lines(), "@path a x 40.5", "@path a x 55.25");
    EXPECT_EQ(read_longest_path(join_lines(lines), "made-up").path().end, "x");
}

TEST(MappingLongestPath, WarningOrNoPathFails) {
    std::vector<std::string> warned = path_lines();
    warned.insert(warned.begin(), "Warning: mapped.v line 12, module NAND3 not found.");
    EXPECT_TRUE(contains(failure_of([&] { read_longest_path(join_lines(warned), "made-up"); }), "OpenSTA warned"));

    std::vector<std::string> no_path = without_line(without_line(path_lines(), "@path b y 55.25"), "@stage y u3 MAJ 55.25");
    EXPECT_TRUE(contains(failure_of([&] { read_longest_path(join_lines(no_path), "made-up"); }), "no path to the output y"));
    std::vector<std::string> ports = {"@input a", "@done"};
    EXPECT_TRUE(contains(failure_of([&] { read_longest_path(join_lines(ports), "made-up"); }), "no output"));
    EXPECT_TRUE(contains(failure_of([] { read_longest_path("@done\n", "made-up"); }), "no input"));
}

TEST(MappingLongestPath, GarbledMisplacedOrTruncatedLinesFail) {
    auto changed = [](const std::string& from, const std::string& to) {
        return failure_of([&] { read_longest_path(join_lines(with_line(path_lines(), from, to)), "made-up"); });
    };
    EXPECT_TRUE(contains(changed("@path a x 40.5", "@path a x soon"), "not a number"));
    EXPECT_TRUE(contains(changed("@path a x 40.5", "@path a x 0"), "not above 0"));
    EXPECT_TRUE(contains(changed("@path a x 40.5", "@path a x"), "no known form"));
    EXPECT_TRUE(contains(changed("@path a x 40.5", "@path x x 40.5"), "which is no input"));
    EXPECT_TRUE(contains(changed("@path a x 40.5", "@path a b 40.5"), "which is no output"));
    EXPECT_TRUE(contains(changed("@path b y 55.25", "@path b x 55.25"), "a second path to x"));
    EXPECT_TRUE(contains(changed("@input b", "@input a"), "listed twice"));
    EXPECT_TRUE(contains(changed("@stage x u1 INV 20.25", "@stage z u1 INV 20.25"), "a stage of no path"));
    EXPECT_TRUE(contains(failure_of([] { read_longest_path(join_lines(without_line(path_lines(), "@done")), "made-up"); }), "no @done"));
    std::vector<std::string> after = path_lines();
    after.push_back("@path a x 1");
    EXPECT_TRUE(contains(failure_of([&] { read_longest_path(join_lines(after), "made-up"); }), "after @done"));
}

// ---- the open items --------------------------------------------------------

TEST(MappingVerdictRule, AbcFailurePassesOnlyListedWithItsMessage) {
    MappingResult result = abc_failed("Could not match both phases of AIG node 9.");
    std::string key = "epoch-arcs:mapping:R/ref_tt_0p70v_25c";
    EXPECT_FALSE(mapping_verdict(result, {}).pass);
    EXPECT_FALSE(mapping_verdict(result, {row("epoch-arcs:mapping:R/aged_tt_0p50v_100c", "ABC: Could not match both phases of AIG node 9.")}).pass);
    MappingVerdict wrong = mapping_verdict(result, {row(key, "ABC could not map this library at all")});
    EXPECT_FALSE(wrong.pass);
    EXPECT_TRUE(contains(wrong.message, "does not give ABC's message")) << wrong.message;
    MappingVerdict listed = mapping_verdict(result, {row(key, "ABC: Could not match both phases of AIG node 9. The library lacks NAND2")});
    EXPECT_TRUE(listed.pass) << listed.message;
}

TEST(MappingVerdictRule, MadeMappingMustBeEqualAndUnlisted) {
    std::string key = "epoch-arcs:mapping:R/ref_tt_0p70v_25c";
    EXPECT_TRUE(mapping_verdict(mapped(true), {}).pass);
    EXPECT_FALSE(mapping_verdict(mapped(false), {}).pass);
    EXPECT_FALSE(mapping_verdict(mapped(false), {row(key, "ABC: Could not match both phases of AIG node 9.")}).pass);
    MappingVerdict stale = mapping_verdict(mapped(true), {row(key, "ABC: Could not match both phases of AIG node 9.")});
    EXPECT_FALSE(stale.pass);
    EXPECT_TRUE(contains(stale.message, "must go")) << stale.message;
}

TEST(MappingVerdictRule, RowsNamingNoMappedLibraryAreStray) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    std::vector<PendingRow> rows = {row("epoch-arcs:mapping:adder", "the adder is not built yet"),
                                    row("epoch-arcs:mapping:SL/aged_tt_0p50v_100c", "ABC could not map it"),
                                    row("epoch-arcs:mapping:SL/aged_tt_0p70v_100c", "ABC could not map it"),
                                    row("epoch-arcs:mapping:SL/nokit_corner", "ABC could not map it"),
                                    row("epoch-arcs:chain:adder", "another check altogether")};
    EXPECT_EQ(stray_mapping_rows(config, rows), (std::vector<std::string>{"epoch-arcs:mapping:adder", "epoch-arcs:mapping:SL/nokit_corner"}));
}

TEST(MappingVerdictRule, LibrariesOfTheSampleAndTheRelease) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    using Libraries = std::vector<std::pair<std::string, std::string>>;
    // every library that each set writes, the slow corner's slice included
    Libraries sample = mapping_libraries(config.sample);
    ASSERT_EQ(sample.size(), config.sample.corners.size());
    EXPECT_EQ(sample.front(), (std::pair<std::string, std::string>{"R", "ref_tt_0p70v_25c"}));
    EXPECT_EQ(sample.back(), (std::pair<std::string, std::string>{"R", "idm_ss_0p63v_100c"}));
    Libraries release = mapping_libraries(config.release);
    ASSERT_EQ(release.size(), 3 * config.release.corners.size());
    EXPECT_EQ(release.back(), (std::pair<std::string, std::string>{"SL", "idm_ss_0p63v_100c"}));
    EXPECT_EQ(config.mapping.top, "adder4");
    EXPECT_EQ(config.mapping.abc_script, "+strash;map");
}

TEST(MappingSettingsRead, UnusableOrUnknownSettingsFail) {
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_slew_ps  = 20", "input_slew_ps  = 0"); }), "must be above 0"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("abc_script     = \"+strash;map\"", "abc_script     = \"\""); }), "must not be empty"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("[mapping]", "[mapped]"); }), "unknown table [mapped]"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_slew_ps  = 20", "input_slew_ps  = 20\ncorners = [\"ref_tt_0p70v_25c\"]"); }),
                         "unknown key corners"));
}

TEST(MappingSettingsRead, FlavourBuiltAtFewerCornersMapsWhereItIsBuilt) {
    // the sample builds R at one aged corner alone, and its chain there alone
    Config config = load_edited({{"[sample.cells_at]", "[sample.corners_of]\nR = [\"aged_tt_0p50v_100c\"]\n\n[sample.cells_at]"},
                                 {"corners  = [\"aged_tt_0p50v_100c\", \"aged_tt_0p70v_100c\", \"hdm_ss_0p63v_100c\", \"idm_ss_0p63v_100c\"]",
                                  "corners  = [\"aged_tt_0p50v_100c\"]"}});
    using Libraries = std::vector<std::pair<std::string, std::string>>;
    EXPECT_EQ(mapping_libraries(config.sample), (Libraries{{"R", "aged_tt_0p50v_100c"}}));
}

TEST(MappingSettingsRead, MissingWrittenLibraryFails) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    Paths paths;
    paths.build = support::scratch("mapping-no-library");
    std::string message = failure_of([&] { mapping_stage(config, paths, "R", "ref_tt_0p70v_25c"); });
    EXPECT_TRUE(contains(message, "needs the written library " + paths.build + "/lib/ref_tt_0p70v_25c/epoch_arcs_R_ref_tt_0p70v_25c.lib")) << message;
}

// ---- the proof in Yosys ------------------------------------------------------

TEST(MappingProof, EqualPairPassesAndThePlantedMintermIsFound) {
    std::string folder = support::scratch("mapping-proof");
    EXPECT_TRUE(run_proof(proof_case("cells.lib", "pair.v", "pair_equal.v", "pair"), folder + "/equal").equal);

    Proof planted = run_proof(proof_case("cells.lib", "pair.v", "pair_planted.v", "pair"), folder + "/planted");
    EXPECT_FALSE(planted.equal);
    EXPECT_EQ(planted.counterexample, (std::vector<std::pair<std::string, std::string>>{{"a", "0"}, {"b", "0"}, {"c", "1"}}));
}

TEST(MappingProof, CellFunctionsComeFromTheLibrary) {
    // one netlist; the planted library's MAJ leaves out the minterm A=0 B=1 C=1
    std::string folder = support::scratch("mapping-library-function");
    EXPECT_TRUE(run_proof(proof_case("cells.lib", "majority.v", "majority_gates.v", "majority"), folder + "/true").equal);
    Proof planted = run_proof(proof_case("cells_planted.lib", "majority.v", "majority_gates.v", "majority"), folder + "/planted");
    EXPECT_FALSE(planted.equal);
    EXPECT_EQ(planted.counterexample, (std::vector<std::pair<std::string, std::string>>{{"a", "0"}, {"b", "1"}, {"c", "1"}}));
}

TEST(MappingProof, ProofThatCannotRunFails) {
    std::string folder = support::scratch("mapping-cannot-run");
    EXPECT_TRUE(contains(failure_of([&] { run_proof(proof_case("cells.lib", "pair.v", "pair_gone.v", "pair"), folder); }), "no file"));
    EXPECT_TRUE(contains(failure_of([&] { run_proof(proof_case("cells_gone.lib", "pair.v", "pair_equal.v", "pair"), folder); }), "no file"));

    // a netlist whose cell the library lacks stops Yosys before any proof
    std::string foreign = folder + "/pair_foreign.v";
    write_file_atomic(foreign, "module pair (a, b, c, y);\n  input a, b, c;\n  output y;\n  AND3 u1 (.A(a), .B(b), .C(c), .Y(y));\nendmodule\n");
    ProofCase other = proof_case("cells.lib", "pair.v", "pair_equal.v", "pair");
    other.netlist = foreign;
    EXPECT_TRUE(contains(failure_of([&] { run_proof(other, folder + "/foreign"); }), "ERROR"));

    // no yosys on the search path
    std::filesystem::create_directories(folder + "/empty");
    {
        PathGuard guard(folder + "/empty");
        EXPECT_TRUE(contains(failure_of([&] { run_proof(proof_case("cells.lib", "pair.v", "pair_equal.v", "pair"), folder + "/no-yosys"); }),
                             "could not be started"));
    }
}

TEST(MappingProof, TruncatedRealLogFails) {
    std::string folder = support::scratch("mapping-truncated");
    run_proof(proof_case("cells.lib", "pair.v", "pair_equal.v", "pair"), folder);
    std::string log = read_file(folder + "/prove.log");
    size_t verdict = log.find("SAT proof finished");
    ASSERT_NE(verdict, std::string::npos);
    EXPECT_TRUE(contains(failure_of([&] { read_proof(log.substr(0, verdict), 0, "prove.log"); }), "no verdict"));
    size_t end = log.find("End of script.");
    ASSERT_NE(end, std::string::npos);
    EXPECT_TRUE(contains(failure_of([&] { read_proof(log.substr(0, end), 0, "prove.log"); }), "stops before the end"));
}

// ---- the whole check on made-up libraries ----------------------------------

TEST(MappingRun, AdderOntoMadeUpCellsIsMappedProvedAndTimed) {
    std::string folder = support::scratch("mapping-run");
    MappingResult result = run_mapping(adder_case("cells.lib"), folder);
    ASSERT_TRUE(result.mapped()) << result.log.abc_error;
    EXPECT_TRUE(result.proof.equal);
    EXPECT_GT(result.counts.total, 0);
    for (const CellCount& count : result.counts.cells)
        EXPECT_TRUE(count.cell == "INV" || count.cell == "NAND2" || count.cell == "MAJ" || count.cell == "XOR2") << count.cell;
    EXPECT_EQ(result.timing.outputs.size(), 6u);
    EXPECT_EQ(result.timing.inputs.size(), 9u);
    EXPECT_GT(result.timing.path().arrival, 0);
    EXPECT_FALSE(result.timing.path().stages.empty());
    EXPECT_TRUE(contains(mapping_markdown({result}, "unit test"), "| cells.lib |"));
}

TEST(MappingRun, LibraryWithoutNand2GivesAbcMessage) {
    std::string folder = support::scratch("mapping-no-nand");
    write_file_atomic(folder + "/stat.txt", "left by an earlier run\n");
    MappingResult result = run_mapping(adder_case("cells_no_nand.lib"), folder);
    EXPECT_FALSE(result.mapped());
    EXPECT_TRUE(contains(result.log.abc_error, "Could not match both phases of AIG node")) << result.log.abc_error;
    EXPECT_FALSE(std::filesystem::exists(folder + "/stat.txt"));
    EXPECT_TRUE(contains(format_mapping(result), "ABC could not map"));

    // passes only while it stands in the open items with ABC's own message
    result.flavour = "R";
    result.corner = "ref_tt_0p70v_25c";
    EXPECT_FALSE(mapping_verdict(result, {}).pass);
    EXPECT_TRUE(mapping_verdict(result, {row("epoch-arcs:mapping:R/ref_tt_0p70v_25c", "ABC: " + result.log.abc_error)}).pass);
}

TEST(MappingRun, MissingLibraryOrScriptFails) {
    std::string folder = support::scratch("mapping-missing");
    EXPECT_TRUE(contains(failure_of([&] { run_mapping(adder_case("cells_gone.lib"), folder); }), "no file"));
    MappingCase no_script = adder_case("cells.lib");
    no_script.scripts.timing = folder + "/longest_path.tcl";
    EXPECT_TRUE(contains(failure_of([&] { run_mapping(no_script, folder); }), "no file"));
}

}  // namespace
}  // namespace epoch
