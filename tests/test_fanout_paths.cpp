// ---------------------------------------------------------------------------
// test_fanout_paths.cpp  paths into gate loads
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/error.h"
#include "base/text.h"
#include "flow/fanout_paths.h"
#include "flow/flow.h"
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

}  // namespace
}  // namespace epoch
