// ---------------------------------------------------------------------------
// test_fanout_paths.cpp  paths into gate loads
// ---------------------------------------------------------------------------
#include <map>

#include <gtest/gtest.h>

#include "base/error.h"
#include "base/text.h"
#include "flow/fanout_paths.h"
#include "flow/flow.h"
#include "kit/kit.h"
#include "kit_cell.h"
#include "support.h"
#include "timing/chain.h"
#include "timing/fanout.h"

namespace epoch {
namespace {

using support::contains;
using support::count_of;
using support::failure_of;

const char* one_path = R"(
[[path]]
cell          = "INVx1"
input         = "A"
flavour       = "R"
corners       = ["ref_tt_0p70v_25c", "aged_tt_0p70v_100c"]
input_slew_ps = 40
fanouts       = [2, 8]
)";

std::string edited(const std::string& from, const std::string& to) {
    std::string text = one_path;
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case");
    return text.replace(at, from.size(), to);
}

// --- the case file ------------------------------------------------------------

TEST(FanoutPathCases, ReadsAPathInSeconds) {
    std::vector<FanoutPathCase> cases = read_fanout_path_cases(one_path, "paths.toml");
    ASSERT_EQ(cases.size(), 1u);
    EXPECT_EQ(cases[0].cell, "INVx1");
    EXPECT_EQ(cases[0].input, "A");
    EXPECT_EQ(cases[0].corners, (std::vector<std::string>{"ref_tt_0p70v_25c", "aged_tt_0p70v_100c"}));
    EXPECT_DOUBLE_EQ(cases[0].slew, 40e-12);
    EXPECT_EQ(cases[0].fanouts, (std::vector<int>{2, 8}));
    EXPECT_TRUE(contains(cases[0].where, "paths.toml path 1"));
}

TEST(FanoutPathCases, MissingGarbledUnknownOrEmptyFails) {
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("input         = \"A\"\n", ""), "x.toml"); }), "input"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("= 40", "= \"40\""), "x.toml"); }), "input_slew_ps"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("[2, 8]", "[2, 8.5]"), "x.toml"); }), "whole numbers"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("[2, 8]", "[]"), "x.toml"); }), "whole numbers"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("[2, 8]", "[0, 8]"), "x.toml"); }), "at least 1"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("= 40", "= 0"), "x.toml"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("fanouts", "fan_outs"), "x.toml"); }), "unknown key fan_outs"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(edited("\"INVx1\"", "\" \""), "x.toml"); }), "empty name"));
    EXPECT_TRUE(contains(failure_of([] {
                             read_fanout_path_cases(edited("[\"ref_tt_0p70v_25c\", \"aged_tt_0p70v_100c\"]", "[]"), "x.toml");
                         }),
                         "no corner"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases("", "x.toml"); }), "no [[path]]"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases("[[path]\n", "x.toml"); }), "x.toml"));
    EXPECT_TRUE(contains(failure_of([] { read_fanout_path_cases(std::string(one_path) + "[other]\n", "x.toml"); }), "unknown table"));
}

// --- the verdict --------------------------------------------------------------

TEST(FanoutPathBound, TheLatestArrivalJustInsideAndJustPastTenPercentEitherWay) {
    EXPECT_TRUE(fanout_path_pass(0.0999, 0));
    EXPECT_FALSE(fanout_path_pass(0.1001, 0));
    EXPECT_TRUE(fanout_path_pass(-0.0999, 0));
    EXPECT_FALSE(fanout_path_pass(-0.1001, 0));
}

TEST(FanoutPathBound, TheEarliestArrivalFailsOnlyOnTheSlowSide) {
    EXPECT_TRUE(fanout_path_pass(0, 0.0999));
    EXPECT_FALSE(fanout_path_pass(0, 0.1001));
    EXPECT_TRUE(fanout_path_pass(0, -0.15));
}

// 20 ps from ngspice against 22.3 ps latest and 19 ps earliest: +11.5% and -5%
TEST(FanoutPathBound, ErrorsAgainstAHandCalculationAndEachEdgeCounts) {
    FanoutPathEdge edge{"rise", 20e-12, 22.3e-12, 19e-12};
    EXPECT_NEAR(edge.latest_error(), 0.115, 1e-12);
    EXPECT_NEAR(edge.earliest_error(), -0.05, 1e-12);
    EXPECT_FALSE(edge.pass());
    FanoutPathEdge good{"fall", 20e-12, 21e-12, 19e-12};
    EXPECT_TRUE(good.pass());
    FanoutPathResult result;
    result.edges = {good, edge};
    EXPECT_FALSE(result.pass());
    result.edges = {edge, good};
    EXPECT_FALSE(result.pass());
    result.edges = {good, good};
    EXPECT_TRUE(result.pass());
    result.edges = {good};
    EXPECT_FALSE(result.pass());
    FanoutPathEdge zero{"rise", 0, 1e-12, 1e-12};
    EXPECT_THROW(zero.latest_error(), Error);
}

TEST(FanoutPathReport, NamesItsRunAndEveryEdgeWithItsVerdict) {
    FanoutPathResult result;
    result.cell = "INVx1_ASAP7_75t_R";
    result.state = "-";
    result.flavour = "R";
    result.corner = "ref_tt_0p70v_25c";
    result.fanout = 4;
    result.slew = 40e-12;
    result.edges = {{"rise", 20e-12, 22.3e-12, 19e-12, 9e-12, 9.5e-12}, {"fall", 20e-12, 21e-12, 19e-12, 8e-12, 8.5e-12}};
    std::string text = format_fanout_paths({result}, "run X");
    EXPECT_TRUE(contains(text, "run X"));
    EXPECT_TRUE(contains(text, "| rise | 9.00 | 9.50 | 20.00 | 22.30 | +11.50% | 19.00 | -5.00% | FAIL |")) << text;
    EXPECT_TRUE(contains(text, "| fall | 8.00 | 8.50 | 20.00 | 21.00 | +5.00% | 19.00 | -5.00% | pass |")) << text;
    EXPECT_TRUE(contains(text, "0 of 1 paths pass."));
}

// --- the chain and its loads --------------------------------------------------

TEST(FanoutPathChain, TwoStagesAndTheLoadsWithTheirSideInputs) {
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.63, 100);
    Chain chain = fanout_path_chain(nand.cell.found, "A", 2);
    ASSERT_EQ(chain.stages.size(), 2u);
    ASSERT_EQ(chain.loads.size(), 2u);
    EXPECT_EQ(chain.loads[1].instance, "g2");
    std::string verilog = chain_verilog(chain, "chain");
    EXPECT_TRUE(contains(verilog, "NAND4xp25_ASAP7_75t_R g2 (.A(y), .B(g2_B), .C(g2_C), .D(g2_D), .Y(l2));")) << verilog;
    EXPECT_TRUE(contains(verilog, "wire n1, l1, l2;")) << verilog;
    EXPECT_TRUE(contains(verilog, "and 2 gate loads on its output"));
    ChainStaRun run;
    run.label = "x";
    run.liberty = "a.lib";
    run.verilog = "a.v";
    run.slew = 40e-12;
    std::string tcl = chain_case_tcl(chain, run, "chain.tcl");
    EXPECT_TRUE(contains(tcl, "g2_B 1 g2_C 1 g2_D 1")) << tcl;
    EXPECT_TRUE(contains(tcl, "set load_ff 0\n")) << tcl;
    EXPECT_THROW(fanout_path_chain(nand.cell.found, "A", 0), Error);
    run.load = -1e-18;
    EXPECT_THROW(chain_case_tcl(chain, run, "chain.tcl"), Error);
}

TEST(FanoutPathChain, TheDeckHoldsEachLoadOnTheOutputAndNoCapacitor) {
    support::KitCell inv("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    for (int fanout : {2, 8}) {
        Chain chain = fanout_path_chain(inv.cell.found, "A", fanout);
        LoadsSweep sweep;
        Job job = chain_job(inv.context, {&inv.cell, &inv.cell}, chain, ChainDeck{40e-12, 0, 0, 500e-12}, sweep);
        EXPECT_EQ(count_of(job.deck, "\nxg"), static_cast<size_t>(fanout));
        EXPECT_TRUE(contains(job.deck, "\nxg" + std::to_string(fanout) + " vss vdd y l" + std::to_string(fanout) + " INVx1_ASAP7_75t_R\n"))
            << job.deck;
        EXPECT_TRUE(contains(job.deck, "\nxu2 vss vdd n1 y INVx1_ASAP7_75t_R\n"));
        EXPECT_EQ(count_of(job.deck, ".subckt INVx1_ASAP7_75t_R "), 1u);
        EXPECT_FALSE(contains(job.deck, "\nc_"));
        EXPECT_EQ(sweep.edges.size(), 4u);
    }
    // a load whose cell no stage is fails
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Chain chain = fanout_path_chain(inv.cell.found, "A", 1);
    chain.loads[0] = chain_stage(nand.cell.found, "A", 3);
    LoadsSweep sweep;
    EXPECT_TRUE(contains(failure_of([&] { chain_job(inv.context, {&inv.cell, &inv.cell}, chain, ChainDeck{40e-12, 0, 0, 500e-12}, sweep); }),
                         "which no stage of the chain is"));
}

// OpenSTA with loads only: an INV of chain_cells.lib driving eight BUF inputs
// of 0.6 fF, 4.8 fF in all, at 70 ps; the last interval of both axes.
//   cell_fall at 40 ps: 53 + (0.8 / 12) x 78 = 58.2; at 160 ps: 68 + (0.8 / 12) x 81 = 73.4
//   at 70 ps: 58.2 + 0.25 x 15.2 = 62.0 ps (rising input)
//   cell_rise at 40 ps: 61 + (0.8 / 12) x 91 = 67.0667; at 160 ps: 77 + (0.8 / 12) x 93 = 83.2
//   at 70 ps: 67.0667 + 0.25 x 16.1333 = 71.1 ps (falling input)
TEST(FanoutPathChain, OpenStaSumsTheLoadPinsAgainstAHandCalculation) {
    std::string folder = support::scratch("fanout_paths_sta");
    Chain chain;
    ChainStage inv;
    inv.instance = "u1";
    inv.cell = "INV";
    inv.input = "A";
    inv.output = "Y";
    inv.state_label = "-";
    chain.stages = {inv};
    for (int k = 1; k <= 8; ++k) {
        ChainStage load = inv;
        load.instance = "g" + std::to_string(k);
        load.cell = "BUF";
        load.inverting = false;
        chain.loads.push_back(load);
    }
    write_file_atomic(folder + "/chain.v", chain_verilog(chain, "chain"));
    ChainStaRun run;
    run.label = "made-up fan-out";
    run.liberty = support::source_dir() + "/tests/cases/chain_cells.lib";
    run.verilog = folder + "/chain.v";
    run.slew = 70e-12;
    std::vector<EdgeArrivals> timed = run_chain_sta(chain, run, support::source_dir() + "/sta/chain.tcl", folder + "/run");
    EXPECT_NEAR(timed[0].latest[0], 62.0e-12, 1e-15);
    EXPECT_NEAR(timed[1].latest[0], 71.1e-12, 1e-15);
}

// a second simulation: the second stage of a path and its four loads is the
// circuit of decks/fanout.sp, so a chain of one INVx1 into four INVx1 loads
// must give the fan-out deck's delays (their steps and windows differ, 1%)
TEST(FanoutPathChain, OneStageIntoFourLoadsAgreesWithTheFanoutDeck) {
    support::KitCell inv("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Chain chain;
    chain.stages = {chain_stage(inv.cell.found, "A", 1)};
    for (int k = 0; k < 4; ++k) {
        ChainStage load = chain_stage(inv.cell.found, "A", k + 2);
        load.instance = "g" + std::to_string(k + 1);
        chain.loads.push_back(load);
    }
    LoadsSweep chain_sweep, fanout_sweep;
    Job deck = chain_job(inv.context, {&inv.cell}, chain, ChainDeck{20e-12, 0, 0, 300e-12}, chain_sweep);
    Job fanout = fanout_job(inv.context, inv.cell, FanoutDeck{4, 20e-12, 300e-12}, fanout_sweep);
    Pool pool(support::pool_settings("fanout-paths-agree"));
    std::vector<JobResult> results = pool.run({deck, fanout});
    std::vector<EdgeArrivals> arrivals = chain_spice_arrivals(chain, read_loads_output(results[0].output, chain_sweep));
    EdgePair delays = driver_delays(read_loads_output(results[1].output, fanout_sweep), "Y", fanout_sweep.label);
    // the rising input makes the inverter's output fall
    EXPECT_NEAR(arrivals[0].latest[0], delays.fall, 0.01 * delays.fall);
    EXPECT_NEAR(arrivals[1].latest[0], delays.rise, 0.01 * delays.rise);
}

TEST(FanoutPathFlow, AMissingLibraryOrNetlistOrAnUnknownCornerFails) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    Paths paths;
    paths.build = support::scratch("fanout-paths-empty");
    paths.decks = support::source_dir() + "/decks";
    std::vector<FanoutPathCase> cases = read_fanout_path_cases(one_path, "paths.toml");
    // the input edge's driver undiscovered, then the aged netlist missing
    EXPECT_TRUE(contains(failure_of([&] { fanout_paths_stage(config, paths, cases); }), "needs INVx1_ASAP7_75t_R discovered"));
    discover_cell(config, paths, "INVx1", "R");
    cases[0].corners = {"aged_tt_0p70v_100c"};
    EXPECT_TRUE(contains(failure_of([&] { fanout_paths_stage(config, paths, cases); }), "aged netlist"));
    cases[0].corners = {"nokit_corner"};
    EXPECT_THROW(fanout_paths_stage(config, paths, cases), Error);
}

// --- loaded chains: the case file ---------------------------------------------

const char* one_chain = R"(
[[chain]]
name           = "light"
flavour        = "R"
corners        = ["ref_tt_0p70v_25c", "aged_tt_0p70v_100c"]
input_slews_ps = [20, 200]
output_load_ff = 5.76
stages = [
  { cell = "INVx1",     input = "A" },
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 }, stage = 1 },
  { cell = "INVx1",     input = "A", stage = 2 },
]
)";

std::string chain_edited(const std::string& from, const std::string& to) {
    std::string text = one_chain;
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the chain");
    return text.replace(at, from.size(), to);
}

std::string chain_failure(const std::string& from, const std::string& to) {
    return failure_of([&] { read_loaded_chains(chain_edited(from, to), "x.toml"); });
}

TEST(LoadedChainCases, ReadsAChainInSecondsAndFarads) {
    std::vector<LoadedChainCase> cases = read_loaded_chains(one_chain, "chains.toml");
    ASSERT_EQ(cases.size(), 1u);
    const LoadedChainCase& one = cases[0];
    EXPECT_EQ(one.name, "light");
    EXPECT_EQ(one.flavour, "R");
    EXPECT_EQ(one.corners, (std::vector<std::string>{"ref_tt_0p70v_25c", "aged_tt_0p70v_100c"}));
    ASSERT_EQ(one.slews.size(), 2u);
    EXPECT_DOUBLE_EQ(one.slews[1], 200e-12);
    EXPECT_DOUBLE_EQ(one.load, 5.76e-15);
    ASSERT_EQ(one.stages.size(), 3u);
    EXPECT_EQ(one.stages[1].cell, "NAND4xp25");
    EXPECT_EQ(one.stages[1].held, (HeldLevels{{"B", 1}, {"C", 1}, {"D", 1}}));
    EXPECT_TRUE(one.stages[0].held.empty());
    ASSERT_EQ(one.loads.size(), 2u);
    EXPECT_EQ(one.loads[0].stage, 1);
    EXPECT_EQ(one.loads[1].stage, 2);
    EXPECT_TRUE(contains(one.where, "chains.toml chain 1"));
}

TEST(LoadedChainCases, AMissingKeyFails) {
    EXPECT_TRUE(contains(chain_failure("name           = \"light\"\n", ""), "name must be a string"));
    EXPECT_TRUE(contains(chain_failure("output_load_ff = 5.76\n", ""), "output_load_ff must be a number"));
    EXPECT_TRUE(contains(chain_failure("input_slews_ps = [20, 200]\n", ""), "no input_slews_ps list"));
    EXPECT_TRUE(contains(chain_failure("{ cell = \"INVx8\",     input = \"A\" }", "{ cell = \"INVx8\" }"), "stage 3: input must be a string"));
    EXPECT_TRUE(contains(chain_failure(", stage = 2 }", " }"), "gate load 2: no stage"));
}

TEST(LoadedChainCases, AGarbledKeyFails) {
    EXPECT_TRUE(contains(chain_failure("[20, 200]", "[20, \"200\"]"), "input_slews_ps must be a list of numbers"));
    EXPECT_TRUE(contains(chain_failure("= 5.76", "= \"5.76\""), "output_load_ff must be a number"));
    EXPECT_TRUE(contains(chain_failure("stage = 2", "stage = 1.5"), "stage must be a whole number"));
    EXPECT_TRUE(contains(chain_failure("held = { B = 1, C = 1, D = 1 } },\n  { cell = \"INVx8\"", "held = { B = 1, C = \"1\", D = 1 } },\n  { cell = \"INVx8\""),
                         "held C must be a whole number"));
    EXPECT_TRUE(contains(chain_failure("held = { B = 1, C = 1, D = 1 } },\n  { cell = \"INVx8\"", "held = [1, 1, 1] },\n  { cell = \"INVx8\""),
                         "held must be a table"));
    EXPECT_TRUE(contains(chain_failure("{ cell = \"INVx1\",     input = \"A\" },", "\"INVx1\","), "stage 1: not a table"));
    EXPECT_TRUE(contains(chain_failure("\"light\"", "\"light/heavy\""), "letters, digits"));
    EXPECT_TRUE(contains(failure_of([] { read_loaded_chains("[[chain]\n", "x.toml"); }), "x.toml"));
}

TEST(LoadedChainCases, AnUnknownKeyFails) {
    EXPECT_TRUE(contains(chain_failure("output_load_ff", "output_cap_ff"), "unknown key output_cap_ff"));
    EXPECT_TRUE(contains(chain_failure("{ cell = \"INVx8\",     input = \"A\" }", "{ cell = \"INVx8\", input = \"A\", stage = 1 }"),
                         "stage 3: unknown key stage"));
    EXPECT_TRUE(contains(chain_failure(", stage = 2 }", ", stage = 2, side = 1 }"), "gate load 2: unknown key side"));
    EXPECT_TRUE(contains(failure_of([] { read_loaded_chains(std::string(one_chain) + "[[path]]\ncell = \"INVx1\"\n", "x.toml"); }),
                         "unknown table or key path"));
}

TEST(LoadedChainCases, AnEmptyKeyFails) {
    EXPECT_TRUE(contains(chain_failure("\"light\"", "\"\""), "letters, digits"));
    EXPECT_TRUE(contains(chain_failure("flavour        = \"R\"", "flavour        = \"\""), "empty flavour"));
    EXPECT_TRUE(contains(chain_failure("[\"ref_tt_0p70v_25c\", \"aged_tt_0p70v_100c\"]", "[]"), "no corner"));
    EXPECT_TRUE(contains(chain_failure("[20, 200]", "[]"), "input_slews_ps is empty"));
    EXPECT_TRUE(contains(chain_failure("cell = \"INVx8\"", "cell = \"\""), "stage 3: an empty name"));
    std::string text = one_chain;
    std::string no_loads = text.substr(0, text.find("gate_loads")) + "gate_loads = []\n";
    EXPECT_TRUE(contains(failure_of([&] { read_loaded_chains(no_loads, "x.toml"); }), "gate_loads is empty"));
    std::string no_stages = text.substr(0, text.find("stages = [")) + "stages = []\ngate_loads = [{ cell = \"INVx1\", input = \"A\", stage = 1 }]\n";
    EXPECT_TRUE(contains(failure_of([&] { read_loaded_chains(no_stages, "x.toml"); }), "stages is empty"));
}

TEST(LoadedChainCases, ASlewNotAboveZeroOrALoadUnderZeroFails) {
    EXPECT_TRUE(contains(chain_failure("[20, 200]", "[20, 0]"), "input slew must be above 0"));
    EXPECT_TRUE(contains(chain_failure("[20, 200]", "[-20, 200]"), "input slew must be above 0"));
    EXPECT_TRUE(contains(chain_failure("= 5.76", "= -0.01"), "output_load_ff must not be under 0"));
    EXPECT_NO_THROW(read_loaded_chains(chain_edited("= 5.76", "= 0"), "x.toml"));
}

TEST(LoadedChainCases, AStageNumberOutOfRangeFails) {
    EXPECT_TRUE(contains(chain_failure("stage = 2", "stage = 4"), "gate load 2: stage 4 is out of range, the chain has 3 stages"));
    EXPECT_TRUE(contains(chain_failure("stage = 1", "stage = 0"), "gate load 1: stage 0 is out of range"));
    EXPECT_NO_THROW(read_loaded_chains(chain_edited("stage = 2", "stage = 3"), "x.toml"));
}

TEST(LoadedChainCases, AFileWithoutAChainFails) {
    EXPECT_TRUE(contains(failure_of([] { read_loaded_chains("", "x.toml"); }), "no [[chain]]"));
    EXPECT_TRUE(contains(failure_of([] { read_loaded_chains("# nothing\n", "x.toml"); }), "no [[chain]]"));
}

TEST(LoadedChainCases, TheProjectFileHoldsTheFourChains) {
    std::string path = support::source_dir() + "/tests/cases/loaded_chains.toml";
    std::vector<LoadedChainCase> cases = read_loaded_chains(read_file(path), path);
    std::map<std::string, size_t> runs;
    for (const LoadedChainCase& one : cases) {
        EXPECT_EQ(one.stages.size(), 6u) << one.where;
        EXPECT_DOUBLE_EQ(one.load, 5.76e-15) << one.where;
        runs[one.name] += one.corners.size() * one.slews.size();
    }
    EXPECT_EQ(runs, (std::map<std::string, size_t>{{"heavy", 10}, {"light", 10}, {"slow-heavy", 6}, {"slow-light", 6}}));
}

// --- loaded chains: the state of each stage ------------------------------------

// the R discovery of each cell that the chain tests use, by base name
const std::map<std::string, const Discovery*>& kit_discoveries() {
    static std::map<std::string, support::KitCell> cells;
    static std::map<std::string, const Discovery*> found;
    if (found.empty())
        for (const char* base : {"INVx1", "INVx8", "NAND4xp25", "MAJIxp5", "NAND2xp5"}) {
            std::string name = std::string(base) + "_ASAP7_75t_R";
            auto [at, added] = cells.emplace(base, support::KitCell(name, support::kit_netlist("R"), 0.7, 25));
            found[base] = &at->second.cell.found;
        }
    return found;
}

const Discovery& kit_found(const std::string& base) { return *kit_discoveries().at(base); }

TEST(ChainStageHeld, TheStateWhoseSideLevelsAreHeld) {
    // MAJIxp5 B: A=1 C=0 is the first state, A=0 C=1 the second
    ChainStage second = chain_stage(kit_found("MAJIxp5"), "B", 3, {{"C", 1}, {"A", 0}});
    EXPECT_EQ(second.state, 1);
    EXPECT_EQ(second.state_label, "A=0 C=1");
    EXPECT_EQ(second.held, (HeldLevels{{"A", 0}, {"C", 1}}));
    EXPECT_EQ(second.instance, "u3");
    EXPECT_TRUE(second.inverting);
    ChainStage first = chain_stage(kit_found("MAJIxp5"), "B", 3, {{"A", 1}, {"C", 0}});
    EXPECT_EQ(first.state, 0);
    EXPECT_EQ(first.state_label, chain_stage(kit_found("MAJIxp5"), "B", 3).state_label);
    ChainStage inverter = chain_stage(kit_found("INVx1"), "A", 1, {});
    EXPECT_EQ(inverter.state_label, "-");
}

TEST(ChainStageHeld, AStateTheArcLacksFailsByName) {
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("MAJIxp5"), "B", 1, {{"A", 1}, {"C", 1}}); }),
                         "MAJIxp5_ASAP7_75t_R B->Y has no sensitising state A=1 C=1"));
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND4xp25"), "A", 1, {{"B", 1}, {"C", 0}, {"D", 1}}); }),
                         "has no sensitising state B=1 C=0 D=1"));
}

TEST(ChainStageHeld, ASideInputLeftOutFailsByName) {
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND4xp25"), "A", 1, {{"B", 1}, {"C", 1}}); }), "side input D is not held"));
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {}); }), "side input A is not held"));
}

TEST(ChainStageHeld, ASideInputHeldTwiceFailsByName) {
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"A", 1}, {"A", 1}}); }), "side input A is held twice"));
}

TEST(ChainStageHeld, APinThatIsNoSideInputFailsByName) {
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"A", 1}, {"C", 1}}); }), "C is not a side input"));
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"A", 1}, {"B", 1}}); }), "B is not a side input"));
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"Y", 1}, {"A", 1}}); }), "Y is not a side input"));
}

TEST(ChainStageHeld, ALevelOtherThanZeroOrOneFailsByName) {
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"A", 2}}); }), "side input A is held at 2, not 0 or 1"));
    EXPECT_TRUE(contains(failure_of([] { chain_stage(kit_found("NAND2xp5"), "B", 1, {{"A", -1}}); }), "not 0 or 1"));
}

TEST(ChainStageHeld, AnUndiscoveredCellFailsByName) {
    LoadedChainCase one = read_loaded_chains(one_chain, "chains.toml").front();
    std::map<std::string, const Discovery*> found = kit_discoveries();
    found.erase("INVx8");
    EXPECT_TRUE(contains(failure_of([&] { loaded_chain(one, found); }), "chains.toml chain 1 stage 3: INVx8 is not discovered"));
    found = kit_discoveries();
    found.erase("INVx1");
    EXPECT_TRUE(contains(failure_of([&] { loaded_chain(one, found); }), "stage 1: INVx1 is not discovered"));
}

TEST(ChainStageHeld, AFailingStateOfTheCaseNamesItsPlace) {
    LoadedChainCase one = read_loaded_chains(one_chain, "chains.toml").front();
    one.loads[0].held = {{"B", 1}, {"C", 1}};
    EXPECT_TRUE(contains(failure_of([&] { loaded_chain(one, kit_discoveries()); }), "chains.toml chain 1 gate load 1: "));
    EXPECT_TRUE(contains(failure_of([&] { loaded_chain(one, kit_discoveries()); }), "side input D is not held"));
}

// --- loaded chains: loads on a middle stage's net -------------------------------

Chain middle_chain() { return loaded_chain(read_loaded_chains(one_chain, "chains.toml").front(), kit_discoveries()); }

TEST(LoadedChainFiles, TheVerilogPutsEachLoadOnItsStageNet) {
    Chain chain = middle_chain();
    ASSERT_EQ(chain.loads.size(), 2u);
    EXPECT_EQ(chain.loads[0].on_stage, 1);
    EXPECT_EQ(load_input_net(chain, 0), "n1");
    EXPECT_EQ(load_input_net(chain, 1), "n2");
    std::string verilog = chain_verilog(chain, "chain");
    EXPECT_TRUE(contains(verilog, "  NAND4xp25_ASAP7_75t_R g1 (.A(n1), .B(g1_B), .C(g1_C), .D(g1_D), .Y(l1));\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  INVx1_ASAP7_75t_R g2 (.A(n2), .Y(l2));\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  INVx8_ASAP7_75t_R u3 (.A(n2), .Y(y));\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  wire n1, n2, l1, l2;\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "and 2 gate loads, each side input")) << verilog;

    // the output stays the default net
    chain.loads[1].on_stage = 0;
    EXPECT_TRUE(contains(chain_verilog(chain, "chain"), "  INVx1_ASAP7_75t_R g2 (.A(y), .Y(l2));\n"));
    chain.loads[1].on_stage = 4;
    EXPECT_TRUE(contains(failure_of([&] { chain_verilog(chain, "chain"); }), "gate load g2 sits on stage 4, but the chain has 3 stages"));
}

TEST(LoadedChainFiles, TheDeckPutsEachLoadOnItsStageNet) {
    Chain chain = middle_chain();
    support::KitCell inv1("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    support::KitCell inv8("INVx8_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    LoadsSweep sweep;
    Job job = chain_job(inv1.context, {&inv1.cell, &nand.cell, &inv8.cell}, chain, ChainDeck{20e-12, 0, 5.76e-15, 500e-12}, sweep);
    // NAND4xp25's ports are VSS VDD D C B A Y
    EXPECT_TRUE(contains(job.deck, "\nxg1 vss vdd vdd vdd vdd n1 l1 NAND4xp25_ASAP7_75t_R\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, "\nxg2 vss vdd n2 l2 INVx1_ASAP7_75t_R\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, "\nxu3 vss vdd n2 y INVx8_ASAP7_75t_R\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, "c_y y 0 5.76e-15\n")) << job.deck;
    EXPECT_FALSE(contains(job.deck, "c_n1"));
    EXPECT_EQ(count_of(job.deck, ".subckt NAND4xp25_ASAP7_75t_R "), 1u);
    EXPECT_EQ(sweep.edges.size(), 6u);
}

TEST(LoadedChainFiles, ALoadOfACellThatNoStageIsComesFromTheLoadCells) {
    support::KitCell inv1("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Chain chain;
    chain.stages = {chain_stage(inv1.cell.found, "A", 1), chain_stage(inv1.cell.found, "A", 2)};
    ChainStage load = chain_stage(nand.cell.found, "B", 1, {{"A", 1}});
    load.instance = "g1";
    load.on_stage = 1;
    chain.loads = {load};
    LoadsSweep sweep;
    ChainDeck deck{20e-12, 0, 0, 500e-12};
    EXPECT_TRUE(contains(failure_of([&] { chain_job(inv1.context, {&inv1.cell, &inv1.cell}, chain, deck, sweep); }),
                         "which no stage of the chain is"));
    Job job = chain_job(inv1.context, {&inv1.cell, &inv1.cell}, chain, deck, sweep, {&inv1.cell, &nand.cell});
    EXPECT_EQ(count_of(job.deck, ".subckt NAND2xp5_ASAP7_75t_R "), 1u);
    EXPECT_EQ(count_of(job.deck, ".subckt INVx1_ASAP7_75t_R "), 1u);
    // NAND2xp5's ports are VSS VDD A B Y
    EXPECT_TRUE(contains(job.deck, "\nxg1 vss vdd vdd n1 l1 NAND2xp5_ASAP7_75t_R\n")) << job.deck;
}

TEST(LoadedChainFiles, TheTclHoldsEveryLoadsSideInputsAndTheSpefItsPins) {
    Chain chain = middle_chain();
    ChainStaRun run;
    run.label = "x";
    run.liberty = "a.lib";
    run.verilog = "a.v";
    run.slew = 20e-12;
    run.load = 5.76e-15;
    std::string tcl = chain_case_tcl(chain, run, "chain.tcl");
    EXPECT_TRUE(contains(tcl, "set held {g1_B 1 g1_C 1 g1_D 1 u2_B 1 u2_C 1 u2_D 1}\n")) << tcl;
    EXPECT_TRUE(contains(tcl, "set nets {n1 n2}\n")) << tcl;
    EXPECT_TRUE(contains(tcl, "set load_ff 5.76\n")) << tcl;
    EXPECT_TRUE(contains(tcl, "set liberty [list {a.lib}]\n")) << tcl;
    std::string spef = chain_spef(chain, "chain", 1e-15);
    EXPECT_TRUE(contains(spef, "*D_NET n1 1\n*CONN\n*I u1:Y O\n*I u2:A I\n*I g1:A I\n*CAP\n1 u1:Y 1\n*RES\n1 u1:Y u2:A 0\n2 u1:Y g1:A 0\n*END"))
        << spef;
    EXPECT_TRUE(contains(spef, "*I u3:A I\n*I g2:A I\n")) << spef;
}

// OpenSTA with a load on the first stage's net: chain_cells.lib's INV into
// an INV, eight BUF inputs of 0.6 fF on n1 beside the second INV's 0.5 fF,
// 5.3 fF in all, at 70 ps; the last interval of both axes.
//   cell_fall at 40 ps: 53 + (1.3 / 12) x 78 = 61.45; at 160 ps: 68 + (1.3 / 12) x 81 = 76.775
//   at 70 ps: 61.45 + 0.25 x 15.325 = 65.28125 ps at u1/Y (rising input)
TEST(LoadedChainFiles, OpenStaSumsTheLoadPinsOnAMiddleNet) {
    std::string folder = support::scratch("loaded_chain_sta");
    Chain chain;
    ChainStage inv;
    inv.instance = "u1";
    inv.cell = "INV";
    inv.input = "A";
    inv.output = "Y";
    inv.state_label = "-";
    ChainStage second = inv;
    second.instance = "u2";
    chain.stages = {inv, second};
    for (int k = 1; k <= 8; ++k) {
        ChainStage load = inv;
        load.instance = "g" + std::to_string(k);
        load.cell = "BUF";
        load.inverting = false;
        load.on_stage = 1;
        chain.loads.push_back(load);
    }
    write_file_atomic(folder + "/chain.v", chain_verilog(chain, "chain"));
    ChainStaRun run;
    run.label = "made-up middle loads";
    run.liberty = support::source_dir() + "/tests/cases/chain_cells.lib";
    run.verilog = folder + "/chain.v";
    run.slew = 70e-12;
    std::vector<EdgeArrivals> timed = run_chain_sta(chain, run, support::source_dir() + "/sta/chain.tcl", folder + "/run");
    EXPECT_NEAR(timed[0].latest[0], 65.28125e-12, 1e-15);
}

// --- loaded chains: the verdict and the report ---------------------------------

FanoutPathEdge edge_ps(const std::string& input_edge, double ngspice, double latest, double earliest, std::optional<double> kit = {}) {
    FanoutPathEdge edge{input_edge, ngspice * 1e-12, latest * 1e-12, earliest * 1e-12};
    if (kit) edge.kit_latest = *kit * 1e-12;
    return edge;
}

TEST(LoadedChainBound, EachEdgeFailsTheRunInBothOrders) {
    LoadedChainResult result;
    FanoutPathEdge good_rise = edge_ps("rise", 100, 105, 98), good_fall = edge_ps("fall", 80, 82, 79);
    FanoutPathEdge bad_rise = edge_ps("rise", 100, 112, 98), bad_fall = edge_ps("fall", 80, 82, 89);
    result.edges = {good_rise, good_fall};
    EXPECT_TRUE(result.pass());
    result.edges = {bad_rise, good_fall};
    EXPECT_FALSE(result.pass());
    result.edges = {good_rise, bad_fall};
    EXPECT_FALSE(result.pass());
    result.edges = {good_rise};
    EXPECT_FALSE(result.pass());
}

TEST(LoadedChainBound, TheLatestArrivalJustInsideAndJustPastTenPercentEitherWay) {
    LoadedChainResult result;
    FanoutPathEdge fall = edge_ps("fall", 80, 80, 80);
    for (auto [latest, pass] : {std::pair{109.99, true}, std::pair{110.01, false}, std::pair{90.01, true}, std::pair{89.99, false}}) {
        result.edges = {edge_ps("rise", 100, latest, 95), fall};
        EXPECT_EQ(result.pass(), pass) << latest;
        result.edges = {fall, edge_ps("rise", 100, latest, 95)};
        EXPECT_EQ(result.pass(), pass) << latest;
    }
}

TEST(LoadedChainBound, TheKitFigureIsNeverAGate) {
    LoadedChainResult result;
    result.edges = {edge_ps("rise", 100, 101, 99, 150), edge_ps("fall", 80, 81, 79, 40)};
    EXPECT_TRUE(result.pass());
    EXPECT_NEAR(result.edges[0].kit_error(), 0.5, 1e-12);
    EXPECT_TRUE(contains(failure_of([] { edge_ps("rise", 100, 101, 99).kit_error(); }), "no arrival from the kit's libraries"));
}

// the chain run of a report: 100 ps from ngspice on the rising input against
// 104 latest (+4%), 98 earliest (-2%) and the kit's 93 (-7%); 80 ps on the
// falling one against 90 (+12.5%, a miss), 85 (+6.25%) and the kit's 84 (+5%)
TEST(LoadedChainReport, TheTablesAgainstHandFigures) {
    LoadedChainResult kit_run;
    kit_run.name = "light";
    kit_run.flavour = "R";
    kit_run.corner = "ref_tt_0p70v_25c";
    kit_run.slew = 20e-12;
    kit_run.load = 5.76e-15;
    kit_run.edges = {edge_ps("rise", 100, 104, 98, 93), edge_ps("fall", 80, 90, 85, 84)};
    LoadedChainResult aged = kit_run;
    aged.corner = "aged_tt_0p70v_100c";
    aged.slew = 200e-12;
    aged.edges = {edge_ps("rise", 50, 52, 49), edge_ps("fall", 40, 41, 39.5)};

    std::string text = format_fanout_report({}, {kit_run, aged}, "run Y");
    std::vector<std::string> lines = split(text, '\n');
    auto has_line = [&](const std::string& line) { return std::find(lines.begin(), lines.end(), line) != lines.end(); };
    EXPECT_TRUE(has_line("| chain | flavour | corner | slew (ps) | input | ngspice (ps) | latest (ps) | error | earliest (ps) | error | verdict | "
                         "kit latest (ps) | kit error |"))
        << text;
    EXPECT_TRUE(has_line("| light | R | ref_tt_0p70v_25c | 20.0 | rise | 100.00 | 104.00 | +4.00% | 98.00 | -2.00% | pass | 93.00 | -7.00% |")) << text;
    EXPECT_TRUE(has_line("| light | R | ref_tt_0p70v_25c | 20.0 | fall | 80.00 | 90.00 | +12.50% | 85.00 | +6.25% | FAIL | 84.00 | +5.00% |")) << text;
    EXPECT_TRUE(has_line("| light | R | aged_tt_0p70v_100c | 200.0 | rise | 50.00 | 52.00 | +4.00% | 49.00 | -2.00% | pass | - | - |")) << text;
    EXPECT_TRUE(has_line("| light | R | aged_tt_0p70v_100c | 200.0 | fall | 40.00 | 41.00 | +2.50% | 39.50 | -1.25% | pass | - | - |")) << text;
    EXPECT_TRUE(has_line("1 of 2 chain runs pass.")) << text;
    EXPECT_TRUE(contains(text, "run Y"));
    EXPECT_FALSE(contains(text, "paths pass."));
    EXPECT_FALSE(contains(text, "## Two-stage paths"));

    // both tables, and the paths' kit cells
    FanoutPathResult path;
    path.cell = "INVx1_ASAP7_75t_R";
    path.state = "-";
    path.flavour = "R";
    path.corner = "ref_tt_0p70v_25c";
    path.fanout = 2;
    path.slew = 40e-12;
    path.edges = {edge_ps("rise", 20, 21, 19, 22), edge_ps("fall", 20, 21, 19, 18)};
    path.edges[0].first_ngspice = path.edges[1].first_ngspice = 9e-12;
    path.edges[0].first_latest = path.edges[1].first_latest = 9.5e-12;
    std::string both = format_fanout_report({path}, {kit_run}, "run Z");
    lines = split(both, '\n');
    EXPECT_TRUE(has_line("| INVx1_ASAP7_75t_R | - | R | ref_tt_0p70v_25c | 40.0 | 2 | rise | 9.00 | 9.50 | 20.00 | 21.00 | +5.00% | 19.00 | -5.00% | "
                         "pass | 22.00 | +10.00% |"))
        << both;
    EXPECT_TRUE(has_line("1 of 1 paths pass.")) << both;
    EXPECT_TRUE(has_line("0 of 1 chain runs pass.")) << both;
    EXPECT_LT(both.find("## Two-stage paths"), both.find("## Loaded chains"));
}

// --- the kit's libraries --------------------------------------------------------

Corner corner_at(double supply, bool from_header, double temperature, const std::string& age) {
    Corner corner;
    corner.name = "made_up";
    corner.process = "tt";
    corner.supply = supply;
    corner.supply_from_header = from_header;
    corner.temperature = temperature;
    corner.age = age;
    return corner;
}

TEST(KitLibraries, ACornerMatchesOnlyAtTheKitsConditions) {
    LibraryHeader header;
    header.nom_voltage = 0.7;
    header.nom_temperature = 25;
    EXPECT_TRUE(at_kit_conditions(corner_at(0, true, 25, "fresh"), header));
    EXPECT_TRUE(at_kit_conditions(corner_at(0.7, false, 25, "fresh"), header));
    EXPECT_FALSE(at_kit_conditions(corner_at(0, true, 100, "fresh"), header));
    EXPECT_FALSE(at_kit_conditions(corner_at(0.5, false, 25, "fresh"), header));
    EXPECT_FALSE(at_kit_conditions(corner_at(0, true, 25, "aged"), header));
}

TEST(KitLibraries, TheConfiguredCornersAgainstTheKitsHeaders) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    auto matches = [&](const std::string& name) {
        const Corner& corner = config.corner(name);
        return at_kit_conditions(corner, corner_kit(config, "R", name, {}).header());
    };
    EXPECT_TRUE(matches("ref_tt_0p70v_25c"));
    EXPECT_TRUE(matches("ref_ss_0p63v_100c"));
    EXPECT_FALSE(matches("fresh_tt_0p70v_100c"));  // the temperature
    EXPECT_FALSE(matches("fresh_tt_0p50v_100c"));  // the supply and temperature
    EXPECT_FALSE(matches("hdm_ss_0p63v_100c"));    // the age
}

TEST(KitLibraries, TheThreeFilesOfAFlavourAndProcess) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    std::string folder = expand_environment("$FLOW_HOME/platforms/asap7/lib/NLDM/");
    EXPECT_EQ(kit_libraries(config, "R", "ref_ss_0p63v_100c"),
              (std::vector<std::string>{folder + "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz", folder + "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
                                        folder + "asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz"}));
    EXPECT_EQ(kit_libraries(config, "L", "ref_tt_0p70v_25c"),
              (std::vector<std::string>{folder + "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz", folder + "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz",
                                        folder + "asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz"}));
    EXPECT_THROW(kit_libraries(config, "nokit", "ref_tt_0p70v_25c"), Error);
    config.liberty_patterns[1] = "$FLOW_HOME/platforms/asap7/lib/NLDM/nokit_SIMPLE_{vt}_{process}.lib.gz";
    EXPECT_TRUE(contains(failure_of([&] { kit_libraries(config, "R", "ref_tt_0p70v_25c"); }), "nokit_SIMPLE_RVT_TT.lib.gz is missing"));
}

// chain_cells.lib's INV alone, read beside output_port_timing.lib, whose
// SPLIT cell gives Warning 1212 and nothing else
struct WarningRun {
    std::string folder;
    Chain chain;
    ChainStaRun run;

    explicit WarningRun(const std::string& name) : folder(support::scratch(name)) {
        ChainStage inv;
        inv.instance = "u1";
        inv.cell = "INV";
        inv.input = "A";
        inv.output = "Y";
        inv.state_label = "-";
        chain.stages = {inv};
        write_file_atomic(folder + "/chain.v", chain_verilog(chain, "chain"));
        run.label = "made-up kit run";
        run.libraries = {support::source_dir() + "/tests/cases/chain_cells.lib", support::source_dir() + "/tests/cases/output_port_timing.lib"};
        run.verilog = folder + "/chain.v";
        run.slew = 70e-12;
        run.load = 13e-15;
    }

    std::vector<EdgeArrivals> timed(const std::string& under) { return run_chain_sta(chain, run, support::source_dir() + "/sta/chain.tcl", folder + "/" + under); }
};

TEST(KitWarning, Warning1212AlonePassesInAKitRun) {
    WarningRun one("kit_warning_alone");
    one.run.kit = true;
    std::vector<EdgeArrivals> timed = one.timed("kit");
    ChainStaRun plain = one.run;
    plain.kit = false;
    plain.libraries = {support::source_dir() + "/tests/cases/chain_cells.lib"};
    std::vector<EdgeArrivals> reference = run_chain_sta(one.chain, plain, support::source_dir() + "/sta/chain.tcl", one.folder + "/plain");
    EXPECT_DOUBLE_EQ(timed[0].latest[0], reference[0].latest[0]);
    EXPECT_DOUBLE_EQ(timed[1].latest[0], reference[1].latest[0]);
    EXPECT_TRUE(contains(chain_case_tcl(one.chain, one.run, "chain.tcl"), "\nsuppress_msg 1212\n"));
}

TEST(KitWarning, Warning1212FailsAWrittenLibraryRun) {
    WarningRun one("kit_warning_written");
    one.run.kit = false;
    EXPECT_FALSE(contains(chain_case_tcl(one.chain, one.run, "chain.tcl"), "suppress_msg"));
    EXPECT_TRUE(contains(failure_of([&] { one.timed("written"); }), "OpenSTA warned: Warning 1212"));
}

TEST(KitWarning, AnotherWarningFailsAKitRun) {
    WarningRun one("kit_warning_other");
    std::string text = read_file(one.run.libraries[1]);
    size_t at = text.find("related_pin : \"CON\"");
    ASSERT_NE(at, std::string::npos);
    write_file_atomic(one.folder + "/unknown_pin.lib", text.replace(at, 19, "related_pin : \"Q\""));
    one.run.libraries[1] = one.folder + "/unknown_pin.lib";
    one.run.kit = true;
    std::string failure = failure_of([&] { one.timed("kit"); });
    EXPECT_TRUE(contains(failure, "OpenSTA warned")) << failure;
    EXPECT_FALSE(contains(failure, "1212")) << failure;
}

TEST(KitWarning, LibertyAndLibrariesTogetherOrNeitherFail) {
    WarningRun one("kit_warning_files");
    one.run.liberty = "a.lib";
    EXPECT_TRUE(contains(failure_of([&] { chain_case_tcl(one.chain, one.run, "chain.tcl"); }), "not given together"));
    one.run.liberty.clear();
    one.run.libraries.clear();
    EXPECT_TRUE(contains(failure_of([&] { chain_case_tcl(one.chain, one.run, "chain.tcl"); }), "no library"));
}

// --- loaded chains: the flow ----------------------------------------------------

TEST(LoadedChainFlow, AnUndiscoveredCellOrAnUnknownCornerFails) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    Paths paths;
    paths.build = support::scratch("loaded-chains-empty");
    paths.decks = support::source_dir() + "/decks";
    std::vector<LoadedChainCase> cases = read_loaded_chains(one_chain, "chains.toml");
    EXPECT_TRUE(contains(failure_of([&] { loaded_chains_stage(config, paths, cases); }),
                         "chains.toml chain 1: INVx1_ASAP7_75t_R is not discovered (epoch-arcs discover INVx1 --flavour R)"));
    cases[0].corners = {"nokit_corner"};
    EXPECT_TRUE(contains(failure_of([&] { loaded_chains_stage(config, paths, cases); }), "nokit_corner"));
}

// --- the class bound of the paths into gate loads -------------------------------

namespace {

FanoutPathResult gate_load_path(const std::string& corner, std::vector<FanoutPathEdge> edges) {
    FanoutPathResult result;
    result.cell = "INVx1_ASAP7_75t_R";
    result.corner = corner;
    result.fanout = 4;
    result.edges = std::move(edges);
    return result;
}

}  // namespace

TEST(GateLoadBound, TheKitMissingTenPercentJustPastOrJustInside) {
    // the written library reads +15% on the second path; the kit's figure alone sets its bound
    for (auto [kit, bound] : {std::pair{110.01, gate_load_class_bound}, std::pair{109.99, fanout_path_bound},
                              std::pair{89.99, gate_load_class_bound}, std::pair{90.01, fanout_path_bound}}) {
        std::vector<FanoutPathResult> results = {
            gate_load_path("ref_tt_0p70v_25c", {edge_ps("rise", 100, 104, 100, kit), edge_ps("fall", 100, 104, 100, 100)}),
            gate_load_path("aged_tt_0p50v_100c", {edge_ps("rise", 100, 115, 100), edge_ps("fall", 100, 104, 100)})};
        GateLoadBound found = apply_gate_load_bound(results);
        EXPECT_DOUBLE_EQ(found.bound, bound) << kit;
        EXPECT_EQ(results[1].pass(), bound == gate_load_class_bound) << kit;
        EXPECT_TRUE(contains(found.reason, bound == gate_load_class_bound ? "misses 10%" : "holds 10%")) << found.reason;
    }
}

TEST(GateLoadBound, TheClassBoundJustInsideAndJustPastTwentyPercentEitherWay) {
    for (auto [latest, pass] : {std::pair{119.99, true}, std::pair{120.01, false}, std::pair{80.01, true}, std::pair{79.99, false}}) {
        std::vector<FanoutPathResult> results = {
            gate_load_path("ref_tt_0p70v_25c", {edge_ps("rise", 100, 104, 100, 125), edge_ps("fall", 100, latest, 100, 100)})};
        apply_gate_load_bound(results);
        EXPECT_EQ(results[0].pass(), pass) << latest;
    }
    // the earliest arrival keeps its own 10% on the slow side
    std::vector<FanoutPathResult> results = {
        gate_load_path("ref_tt_0p70v_25c", {edge_ps("rise", 100, 104, 110.01, 125), edge_ps("fall", 100, 104, 100, 100)})};
    apply_gate_load_bound(results);
    EXPECT_FALSE(results[0].pass());
}

TEST(GateLoadBound, TheReasonNamesTheKitsWorstEdgeInBothOrders) {
    FanoutPathEdge smaller = edge_ps("rise", 100, 104, 100, 112), larger = edge_ps("fall", 100, 104, 100, 85);
    for (auto edges : {std::vector<FanoutPathEdge>{smaller, larger}, std::vector<FanoutPathEdge>{larger, smaller}}) {
        std::vector<FanoutPathResult> results = {gate_load_path("ref_tt_0p70v_25c", edges)};
        GateLoadBound found = apply_gate_load_bound(results);
        EXPECT_TRUE(contains(found.reason, "fall input, -15.00%")) << found.reason;
        EXPECT_TRUE(contains(found.reason, "INVx1_ASAP7_75t_R into fan-out 4 at ref_tt_0p70v_25c")) << found.reason;
    }
}

TEST(GateLoadBound, NoKitFigureKeepsTenPercent) {
    std::vector<FanoutPathResult> results = {gate_load_path("aged_tt_0p50v_100c", {edge_ps("rise", 100, 111, 100), edge_ps("fall", 100, 104, 100)})};
    GateLoadBound found = apply_gate_load_bound(results);
    EXPECT_DOUBLE_EQ(found.bound, fanout_path_bound);
    EXPECT_TRUE(contains(found.reason, "not timed")) << found.reason;
    EXPECT_FALSE(results[0].pass());
}

}  // namespace
}  // namespace epoch
