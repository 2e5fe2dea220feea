// ---------------------------------------------------------------------------
// test_chain.cpp  the timed chain: its bound, its OpenSTA reading, the
// per-edge derate mapping, the flat factor and the chain deck
// ---------------------------------------------------------------------------
#include <filesystem>

#include <gtest/gtest.h>

#include "base/error.h"
#include "base/text.h"
#include "derate/derate.h"
#include "flow/chain_flow.h"
#include "kit/reader.h"
#include "kit_cell.h"
#include "support.h"
#include "timing/chain.h"
#include "timing/chain_report.h"

namespace epoch {
namespace {

using support::contains;
using support::failure_of;

// an inverter or buffer stage of the made-up cells of tests/cases/chain_cells.lib
ChainStage made_up_stage(const std::string& cell, int number) {
    ChainStage stage;
    stage.instance = "u" + std::to_string(number);
    stage.cell = cell;
    stage.input = "A";
    stage.output = "Y";
    stage.state_label = "-";
    stage.inverting = cell == "INV";
    return stage;
}

Chain made_up_chain(const std::vector<std::string>& cells) {
    Chain chain;
    for (size_t k = 0; k < cells.size(); ++k) chain.stages.push_back(made_up_stage(cells[k], static_cast<int>(k + 1)));
    return chain;
}

std::string made_up_library() { return support::source_dir() + "/tests/cases/chain_cells.lib"; }
std::string chain_script() { return support::source_dir() + "/sta/chain.tcl"; }

// a chain's OpenSTA run under folder, its Verilog written there; 70 ps at the
// input and 13 fF on the output, in the last interval of both table axes
ChainStaRun made_up_run(const Chain& chain, const std::string& folder) {
    write_file_atomic(folder + "/chain.v", chain_verilog(chain, "chain"));
    ChainStaRun run;
    run.label = "made-up chain";
    run.liberty = made_up_library();
    run.verilog = folder + "/chain.v";
    run.slew = 70e-12;
    run.load = 13e-15;
    run.net_cap = 1e-15;
    return run;
}

EdgeArrivals arrivals(const std::string& edge, std::vector<double> latest_ps, std::vector<double> earliest_ps = {}) {
    EdgeArrivals out{edge, {}, {}};
    for (double value : latest_ps) out.latest.push_back(value * 1e-12);
    for (double value : earliest_ps.empty() ? latest_ps : earliest_ps) out.earliest.push_back(value * 1e-12);
    return out;
}

std::string sta_lines(const std::vector<std::string>& lines) { return support::join_lines(lines); }

// the output of sta/chain.tcl for the made-up INV -> BUF chain with SPEF
std::vector<std::string> good_output() {
    return {
        "@wire n1 1.0000001e-15",
        "@point rise max a 0.000000",  "@point rise max u1/A 0.000000", "@point rise max u1/Y 30.000000",
        "@point rise max u2/A 30.000000", "@point rise max u2/Y 70.000000", "@point rise max y 70.000000",
        "@point rise min a 0.000000",  "@point rise min u1/Y 29.000000", "@point rise min u2/Y 68.000000",
        "@point fall max a 0.000000",  "@point fall max u1/Y 33.000000", "@point fall max u2/Y 75.000000",
        "@point fall min a 0.000000",  "@point fall min u1/Y 32.000000", "@point fall min u2/Y 74.000000",
        "@done",
    };
}

ChainStaRun spef_run() {
    ChainStaRun run;
    run.label = "made-up chain";
    run.spef = "chain.spef";
    run.net_cap = 1e-15;
    run.slew = 20e-12;
    run.load = 4e-15;
    return run;
}

// ---- the bound and the worst edge ----------------------------------------

TEST(ChainBound, JustUnderAndJustPastTenPercentOnEachEdge) {
    for (const char* edge : {"rise", "fall"}) {
        EdgeArrivals spice = arrivals(edge, {50, 100});
        EXPECT_TRUE(within_chain_bound(path_error(arrivals(edge, {55, 109.99}), spice))) << edge;
        EXPECT_FALSE(within_chain_bound(path_error(arrivals(edge, {55, 110.01}), spice))) << edge;
        EXPECT_TRUE(within_chain_bound(path_error(arrivals(edge, {45, 90.01}), spice))) << edge;
        EXPECT_FALSE(within_chain_bound(path_error(arrivals(edge, {45, 89.99}), spice))) << edge;
    }
}

TEST(ChainBound, TheArrivalFurtherFromNgspiceCounts) {
    EdgeArrivals spice = arrivals("rise", {50, 100});
    // the latest within the bound, the earliest past it, and the other way round
    EXPECT_NEAR(path_error(arrivals("rise", {50, 105}, {50, 88}), spice), -0.12, 1e-12);
    EXPECT_NEAR(path_error(arrivals("rise", {50, 112}, {50, 95}), spice), 0.12, 1e-12);
}

TEST(ChainBound, OneEdgePastTheBoundFailsTheChain) {
    ChainResult result;
    result.chain = made_up_chain({"INV", "BUF"});
    result.spice = {arrivals("rise", {30, 70}), arrivals("fall", {33, 75})};
    result.sdf = result.aged = {arrivals("rise", {30, 76}), arrivals("fall", {33, 80})};
    EXPECT_TRUE(result.pass());
    result.sdf = result.aged = {arrivals("rise", {30, 76}), arrivals("fall", {33, 83})};
    EXPECT_FALSE(result.pass());
    result.sdf = result.aged = {arrivals("rise", {30, 78}), arrivals("fall", {33, 80})};
    EXPECT_FALSE(result.pass());
}

TEST(ChainBound, WorstEdgeIsPickedInBothOrders) {
    EXPECT_EQ(worst_edge({0.05, -0.08}), 1u);
    EXPECT_EQ(worst_edge({-0.08, 0.05}), 0u);
    EXPECT_EQ(worst_edge({0.07, 0.07}), 0u);
    EXPECT_THROW(worst_edge({}), Error);
}

TEST(ChainBound, ANgspiceDelayThatIsNotAboveZeroFails) {
    EXPECT_THROW(path_error(arrivals("rise", {1, 2}), arrivals("rise", {0, 0})), Error);
    EXPECT_THROW(path_error(arrivals("rise", {1, 2}), arrivals("fall", {1, 2})), Error);
}

TEST(ChainSdf, ToleranceIsHalfALastDigitAStage) {
    // 4 digits: 0.00005 ps a stage, and 2^-20 of the arrival
    double arrival = 100e-12;
    EXPECT_NEAR(sdf_tolerance(0, 4, arrival), 0.5e-16 + arrival * std::ldexp(1.0, -20), 1e-30);
    EXPECT_NEAR(sdf_tolerance(4, 4, arrival), 2.5e-16 + arrival * std::ldexp(1.0, -20), 1e-30);
    ChainResult result;
    result.chain = made_up_chain({"INV", "BUF"});
    result.sdf_digits = 4;
    result.spice = {arrivals("rise", {30, 70}), arrivals("fall", {33, 75})};
    result.aged = {arrivals("rise", {30, 70}), arrivals("fall", {33, 75})};
    double allowed = sdf_tolerance(1, 4, 70e-12) * 1e12;
    result.sdf = {arrivals("rise", {30, 70 + allowed * 0.99}), arrivals("fall", {33, 75})};
    EXPECT_TRUE(result.sdf_pass());
    result.sdf = {arrivals("rise", {30, 70 + allowed * 1.01}), arrivals("fall", {33, 75})};
    EXPECT_FALSE(result.sdf_pass());
    EXPECT_FALSE(result.pass());
    EXPECT_THROW(sdf_tolerance(0, 0, arrival), Error);
}

// ---- stage delays and the flat derate's verdict ----------------------------

TEST(ChainReport, StageDelayAndErrorAgainstAHandCalculation) {
    EdgeArrivals spice = arrivals("rise", {10, 40, 100});
    EdgeArrivals flat = arrivals("rise", {12, 39, 110});
    EXPECT_NEAR(stage_delay(spice, 0), 10e-12, 1e-18);
    EXPECT_NEAR(stage_delay(spice, 2), 60e-12, 1e-18);
    // stage 2: 27 ps against 30 ps, optimistic by 10%; stage 3: 71 against 60
    EXPECT_NEAR(stage_error(flat, spice, 1), -0.10, 1e-9);
    EXPECT_NEAR(stage_error(flat, spice, 2), 11.0 / 60.0, 1e-9);
    EXPECT_THROW(stage_delay(spice, 3), Error);
}

TEST(ChainReport, SaysWhichStagesTheFlatDerateMakesPessimisticOrOptimistic) {
    ChainResult result;
    result.flavour = "R";
    result.corner = "aged_made_up";
    result.chain = made_up_chain({"INV", "BUF"});
    result.fresh_corner = "fresh_made_up";
    result.spice = {arrivals("rise", {30, 70}), arrivals("fall", {33, 75})};
    result.fresh_spice = {arrivals("rise", {27, 62}), arrivals("fall", {29, 68})};
    result.aged = result.sdf = {arrivals("rise", {31, 72}), arrivals("fall", {34, 77})};
    result.fresh = {arrivals("rise", {28, 65}), arrivals("fall", {30, 70})};
    result.flat = {arrivals("rise", {33, 70}), arrivals("fall", {32, 79})};
    result.flat_fit = FlatFit{1.1, 4, 36};
    result.per_edge_missing = "u2 BUF A->Y carries no rise derate";
    std::string text = chain_markdown(result);
    EXPECT_TRUE(contains(text, "| u1 INV | rise | fall | 30.00 | 31.00 (+3.33%) | 33.00 | pessimistic by 3.00 ps (+10.00%) | - |")) << text;
    EXPECT_TRUE(contains(text, "| u2 BUF | rise | fall | 40.00 | 41.00 (+2.50%) | 37.00 | optimistic by 3.00 ps (-7.50%) | - |")) << text;
    EXPECT_TRUE(contains(text, "| u1 INV | fall | rise | 33.00 | 34.00 (+3.03%) | 32.00 | optimistic by 1.00 ps (-3.03%) | - |")) << text;
    EXPECT_TRUE(contains(text, "No per-edge timing: u2 BUF A->Y carries no rise derate")) << text;
    // the fresh twin: its path against the fresh library, and the degradation in ngspice
    EXPECT_TRUE(contains(text, "| rise | fall | 62.00 | 65.00 | +4.84% | 70.00 | +12.90% |")) << text;
    EXPECT_TRUE(contains(text, "| fall | rise | 68.00 | 70.00 | +2.94% | 75.00 | +10.29% |")) << text;
    EXPECT_TRUE(contains(text, "| u2 BUF | rise | fall | 35.00 | 40.00 | +14.29% |")) << text;
    EXPECT_TRUE(contains(text, "| u1 INV | fall | rise | 29.00 | 33.00 | +13.79% |")) << text;
    EXPECT_TRUE(contains(text, "at fresh_made_up")) << text;
    result.fresh_spice.pop_back();
    EXPECT_THROW(chain_markdown(result), Error);
    EXPECT_TRUE(contains(text, "k = 1.1000")) << text;
    EXPECT_TRUE(contains(text, "on every instance with `set_timing_derate -late -cell_delay`")) << text;
    EXPECT_THROW(chain_report({result}, "another_corner", "run"), Error);
}

// ---- OpenSTA's output ------------------------------------------------------

TEST(ChainStaOutput, ReadsEveryStageOfBothEdges) {
    Chain chain = made_up_chain({"INV", "BUF"});
    std::vector<EdgeArrivals> read = read_chain_sta_output(sta_lines(good_output()), chain, spef_run());
    ASSERT_EQ(read.size(), 2u);
    EXPECT_EQ(read[0].input_edge, "rise");
    EXPECT_NEAR(read[0].latest[1], 70e-12, 1e-18);
    EXPECT_NEAR(read[0].earliest[1], 68e-12, 1e-18);
    EXPECT_NEAR(read[1].latest[0], 33e-12, 1e-18);
    EXPECT_NEAR(read[1].earliest[1], 74e-12, 1e-18);
}

TEST(ChainStaOutput, AMissingOrGarbledLineAWarningOrAMissingStageFails) {
    Chain chain = made_up_chain({"INV", "BUF"});
    ChainStaRun run = spef_run();
    auto with = [](size_t at, const std::string& line) {
        std::vector<std::string> lines = good_output();
        if (line.empty()) lines.erase(lines.begin() + static_cast<long>(at));
        else lines[at] = line;
        return sta_lines(lines);
    };
    // a missing stage: u2/Y of the falling input's latest path
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(12, ""), chain, run); }), "u2 (BUF) is missing from the max path of the fall"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "@point rise max u2/Y 7O.0"), chain, run); }), "not a number"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "@point rise max u2/Y"), chain, run); }), "no known form"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "u2/Y 70.0"), chain, run); }), "no known form"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "Warning 1656: chain.spef line 22, pin n1 not found."), chain, run); }),
                         "OpenSTA warned"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "Error 2200: object is null."), chain, run); }), "OpenSTA:"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "@paths rise rise max 0"), chain, run); }), "found 0 paths"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(5, "@point rise max u9/Y 70.0"), chain, run); }), "off the chain"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(4, "@point rise max u2/Y 70.0"), chain, run); }), "reported twice"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(with(16, ""), chain, run); }), "no @done"));
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(sta_lines(good_output()) + "@point rise max a 0\n", chain, run); }),
                         "after @done"));
    EXPECT_THROW(read_chain_sta_output("", chain, run), Error);
}

TEST(ChainStaOutput, ANetMissingFromTheSpefOrOfAnotherCapacitanceFails) {
    Chain chain = made_up_chain({"INV", "BUF"});
    ChainStaRun run = spef_run();
    std::vector<std::string> lines = good_output();
    lines[0] = "@wire n1 0.0";
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(sta_lines(lines), chain, run); }), "net n1 carries 0 fF"));
    lines[0] = "@wire n1 1.0011e-15";
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(sta_lines(lines), chain, run); }), "net n1 carries"));
    lines[0] = "@wire n1 1.0009e-15";
    EXPECT_NO_THROW(read_chain_sta_output(sta_lines(lines), chain, run));
    lines.erase(lines.begin());
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(sta_lines(lines), chain, run); }), "no wire capacitance of net n1"));
    lines.insert(lines.begin(), "@wire y 1e-15");
    EXPECT_TRUE(contains(failure_of([&] { read_chain_sta_output(sta_lines(lines), chain, run); }), "not between stages"));
}

// ---- OpenSTA itself on the made-up library ---------------------------------

// One inverter, 70 ps and 13 fF, the last interval of both axes, off the
// grid in both: a hand calculation of the bilinear lookup in the tables of
// chain_cells.lib.
//   cell_fall at 40 ps: 53 + 0.75 x (131 - 53) = 111.5; at 160 ps: 68 + 0.75 x (149 - 68) = 128.75
//   at 70 ps: 111.5 + 0.25 x (128.75 - 111.5) = 115.8125 ps (rising input)
//   cell_rise at 40 ps: 61 + 0.75 x 91 = 129.25; at 160 ps: 77 + 0.75 x 93 = 146.75
//   at 70 ps: 129.25 + 0.25 x 17.5 = 133.625 ps (falling input)
TEST(ChainOpenSta, OneStageIsTheBilinearLookupOfAHandCalculation) {
    std::string folder = support::scratch("chain_bilinear");
    Chain chain = made_up_chain({"INV"});
    std::vector<EdgeArrivals> timed = run_chain_sta(chain, made_up_run(chain, folder), chain_script(), folder + "/run");
    EXPECT_NEAR(timed[0].latest[0], 115.8125e-12, 1e-15);
    EXPECT_NEAR(timed[1].latest[0], 133.625e-12, 1e-15);
}

// U4's probe: OpenSTA's set_timing_derate -rise selects the arc by its input
// edge, so a rise factor of 2 on an inverter moves its falling output
TEST(ChainOpenSta, ARiseFactorOnAnInverterMovesTheFallArrival) {
    std::string folder = support::scratch("chain_u4_probe");
    Chain chain = made_up_chain({"INV"});
    ChainStaRun run = made_up_run(chain, folder);
    run.derates = {{2.0, 1.0}};
    std::vector<EdgeArrivals> timed = run_chain_sta(chain, run, chain_script(), folder + "/run");
    EXPECT_NEAR(timed[0].latest[0], 2 * 115.8125e-12, 1e-15);  // rising input, output falls
    EXPECT_NEAR(timed[1].latest[0], 133.625e-12, 1e-15);
    EXPECT_NEAR(timed[0].earliest[0], 115.8125e-12, 1e-15);    // the derate is late only
}

// each output-edge factor lands on the output edge it was fitted on, for an
// inverting stage and a non-inverting one
TEST(ChainOpenSta, PerEdgeFactorsLandOnTheirOutputEdgeThroughEitherSense) {
    std::string folder = support::scratch("chain_per_edge");
    Chain chain = made_up_chain({"INV", "BUF"});
    ChainStaRun run = made_up_run(chain, folder);
    write_file_atomic(folder + "/chain.spef", chain_spef(chain, "chain", 1e-15));
    run.spef = folder + "/chain.spef";
    std::vector<EdgeArrivals> plain = run_chain_sta(chain, run, chain_script(), folder + "/plain");

    // INV: its rising output (falling input) doubles; BUF: its rising output
    // (rising input) grows by half
    StageDerate inv = map_stage_derate(true, 2.0, 1.0);
    StageDerate buf = map_stage_derate(false, 1.5, 1.0);
    EXPECT_EQ(inv.input_fall, 2.0);
    EXPECT_EQ(inv.input_rise, 1.0);
    EXPECT_EQ(buf.input_rise, 1.5);
    EXPECT_EQ(buf.input_fall, 1.0);
    run.derates = {{inv.input_rise, inv.input_fall}, {buf.input_rise, buf.input_fall}};
    std::vector<EdgeArrivals> own = run_chain_sta(chain, run, chain_script(), folder + "/own");

    // rising chain input: INV falls (factor 1), BUF falls (factor 1)
    EXPECT_NEAR(own[0].latest[0], plain[0].latest[0], 1e-16);
    EXPECT_NEAR(stage_delay(own[0], 1), stage_delay(plain[0], 1), 1e-16);
    // falling chain input: INV rises (factor 2), BUF rises (factor 1.5)
    EXPECT_NEAR(own[1].latest[0], 2 * plain[1].latest[0], 1e-15);
    EXPECT_NEAR(stage_delay(own[1], 1), 1.5 * stage_delay(plain[1], 1), 1e-15);
}

TEST(ChainOpenSta, ANetMissingFromTheSpefFails) {
    std::string folder = support::scratch("chain_missing_net");
    Chain chain = made_up_chain({"INV", "BUF", "INV"});
    ChainStaRun run = made_up_run(chain, folder);
    std::string spef = chain_spef(chain, "chain", 1e-15);
    size_t from = spef.find("*D_NET n2"), to = spef.find("*END", from);
    ASSERT_NE(from, std::string::npos);
    write_file_atomic(folder + "/chain.spef", spef.substr(0, from) + spef.substr(to + 5));
    run.spef = folder + "/chain.spef";
    EXPECT_TRUE(contains(failure_of([&] { run_chain_sta(chain, run, chain_script(), folder + "/run"); }), "net n2 carries 0 fF"));
    write_file_atomic(folder + "/chain.spef", spef);
    EXPECT_NO_THROW(run_chain_sta(chain, run, chain_script(), folder + "/whole"));
}

TEST(ChainOpenSta, SdfWrittenAndReadBackGivesTheSameArrivals) {
    std::string folder = support::scratch("chain_sdf");
    Chain chain = made_up_chain({"INV", "BUF"});
    ChainStaRun run = made_up_run(chain, folder);
    write_file_atomic(folder + "/chain.spef", chain_spef(chain, "chain", 1e-15));
    run.spef = folder + "/chain.spef";
    run.sdf_out = folder + "/chain.sdf";
    ChainResult result;
    result.chain = chain;
    result.aged = run_chain_sta(chain, run, chain_script(), folder + "/write");
    EXPECT_TRUE(contains(read_file(folder + "/chain.sdf"), "(TIMESCALE 1ps)"));
    ChainStaRun reread = made_up_run(chain, folder);
    reread.sdf_in = folder + "/chain.sdf";
    result.sdf = run_chain_sta(chain, reread, chain_script(), folder + "/read");
    result.sdf_digits = run.sdf_digits;
    EXPECT_TRUE(result.sdf_pass()) << result.sdf_worst();
    EXPECT_GT(result.aged[1].latest[1], result.aged[1].latest[0]);
}

TEST(ChainOpenSta, AMissingLibraryFails) {
    std::string folder = support::scratch("chain_no_library");
    Chain chain = made_up_chain({"INV"});
    ChainStaRun run = made_up_run(chain, folder);
    run.liberty = folder + "/nothing.lib";
    EXPECT_THROW(run_chain_sta(chain, run, chain_script(), folder + "/run"), Error);
}

// ---- the flat factor -------------------------------------------------------

Table two_by_two(std::vector<double> values_ps) {
    Table table;
    table.slews = {10e-12, 40e-12};
    table.loads = {1e-15, 4e-15};
    for (double value : values_ps) table.values.push_back(value * 1e-12);
    return table;
}

// three made-up groups; every aged delay is above 40 ps, so each point's
// weight is 1 / (0.05 x aged) and k = sum(f / a) / sum(f^2 / a^2) over the
// twelve points:
//   group 1: f = 40 50 60 70, a = 44 55 66 77 (ratio 1.1 at each point)
//   group 2: f = 40 40 40 40, a = 48 48 48 48 (ratio 1.2)
//   group 3: f = 50 50 50 50, a = 50 50 50 50 (ratio 1.0)
//   sum(f/a) = 4/1.1 + 4/1.2 + 4 = 10.969697; sum(f^2/a^2) = 4/1.21 + 4/1.44 + 4 = 10.083563
//   k = 1.0878791
TEST(FlatFactor, ThreeGroupsAgainstAHandCalculation) {
    std::vector<TablePair> pairs = {
        {"one", two_by_two({40, 50, 60, 70}), two_by_two({44, 55, 66, 77})},
        {"two", two_by_two({40, 40, 40, 40}), two_by_two({48, 48, 48, 48})},
        {"three", two_by_two({50, 50, 50, 50}), two_by_two({50, 50, 50, 50})},
    };
    FlatFit fit = fit_flat_factor(pairs);
    double by_hand = (4 / 1.1 + 4 / 1.2 + 4) / (4 / 1.21 + 4 / 1.44 + 4);
    EXPECT_NEAR(fit.k, by_hand, 1e-12);
    EXPECT_NEAR(fit.k, 1.0878791, 1e-7);
    EXPECT_EQ(fit.tables, 3);
    EXPECT_EQ(fit.points, 12);
}

TEST(FlatFactor, SmallDelaysAreWeightedByTheTwoPicosecondFloor) {
    // 10 ps aged: the bound is 2 ps, not 0.5 ps, so this group weighs less
    std::vector<TablePair> pairs = {
        {"fast", two_by_two({5, 5, 5, 5}), two_by_two({10, 10, 10, 10})},
        {"slow", two_by_two({100, 100, 100, 100}), two_by_two({110, 110, 110, 110})},
    };
    double w_fast = 1 / 2e-12, w_slow = 1 / 5.5e-12;
    double cross = 4 * (w_fast * w_fast * 10e-12 * 5e-12 + w_slow * w_slow * 110e-12 * 100e-12);
    double norm = 4 * (w_fast * w_fast * 25e-24 + w_slow * w_slow * 1e-20);
    EXPECT_NEAR(fit_flat_factor(pairs).k, cross / norm, 1e-12);
}

TEST(FlatFactor, NoTableOtherAxesOrZeroFreshTablesFail) {
    EXPECT_THROW(fit_flat_factor({}), Error);
    TablePair other{"other", two_by_two({1, 2, 3, 4}), two_by_two({1, 2, 3, 4})};
    other.aged.loads = {1e-15, 5e-15};
    EXPECT_THROW(fit_flat_factor({other}), Error);
    EXPECT_THROW(fit_flat_factor({{"zero", two_by_two({0, 0, 0, 0}), two_by_two({1, 2, 3, 4})}}), Error);
}

// a written library's form: each table with its own indices, in ps and fF
std::string written_library(const std::vector<std::string>& cells, double scale) {
    std::string text = "library (made_up) {\n";
    for (const std::string& cell : cells) {
        text += "  cell (" + cell + ") {\n    pin (Y) {\n      direction : output;\n";
        for (const std::string when : {"B", "!B"}) {
            text += "      timing () {\n        related_pin : \"A\";\n        when : \"" + when + "\";\n";
            for (const char* kind : {"cell_rise", "cell_fall"})
                text += std::string("        ") + kind + " (t) {\n          index_1 (\"10, 40\");\n          index_2 (\"1, 4\");\n" +
                        "          values (\"" + general(20 * scale, 6) + ", " + general(30 * scale, 6) + "\", \"" + general(40 * scale, 6) +
                        ", " + general(50 * scale, 6) + "\");\n        }\n";
            text += "      }\n";
        }
        text += "    }\n  }\n";
    }
    return text + "}\n";
}

TEST(FlatFactor, EveryTimingGroupOfTheAgedLibraryIsPairedWithItsFreshTwin) {
    LibertyGroup aged = parse_liberty(written_library({"ONE", "TWO"}, 1.25), "aged.lib");
    LibertyGroup fresh = parse_liberty(written_library({"ONE", "TWO"}, 1.0), "fresh.lib");
    LibraryHeader header;
    header.time_scale = 1e-12;
    header.capacitance_scale = 1e-15;
    std::vector<TablePair> pairs = aged_table_pairs(aged, fresh, header, "aged.lib", "fresh.lib");
    ASSERT_EQ(pairs.size(), 8u);  // two cells, two groups each, cell_rise and cell_fall
    EXPECT_NEAR(fit_flat_factor(pairs).k, 1.25, 1e-12);
    EXPECT_NEAR(pairs[0].aged.at(1, 1), 62.5e-12, 1e-18);
    // a fresh library that lacks a cell fails
    LibertyGroup fewer = parse_liberty(written_library({"ONE"}, 1.0), "fewer.lib");
    EXPECT_TRUE(contains(failure_of([&] { aged_table_pairs(aged, fewer, header, "aged.lib", "fewer.lib"); }), "no cell TWO"));
}

// ---- the chain's files and deck --------------------------------------------

TEST(ChainFiles, VerilogGivesEverySideInputAPortAndSpefEveryNetBetweenStages) {
    Chain chain = made_up_chain({"INV", "BUF", "INV"});
    chain.stages[1].held = {{"B", 1}, {"C", 0}};
    std::string verilog = chain_verilog(chain, "chain");
    EXPECT_TRUE(contains(verilog, "module chain (a, y, u2_B, u2_C);")) << verilog;
    EXPECT_TRUE(contains(verilog, "  BUF u2 (.A(n1), .B(u2_B), .C(u2_C), .Y(n2));")) << verilog;
    EXPECT_TRUE(contains(verilog, "  INV u3 (.A(n2), .Y(y));")) << verilog;
    EXPECT_TRUE(contains(verilog, "  wire n1, n2;")) << verilog;
    std::string spef = chain_spef(chain, "chain", 1e-15);
    EXPECT_TRUE(contains(spef, "*D_NET n1 1\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 1\n*RES\n1 u1:Y u2:A 0\n*END")) << spef;
    EXPECT_TRUE(contains(spef, "*D_NET n2 1\n")) << spef;
    EXPECT_FALSE(contains(spef, "*D_NET y")) << spef;
    EXPECT_THROW(chain_spef(chain, "chain", 0), Error);
    EXPECT_EQ(stage_edges(chain, "rise"), (std::vector<std::string>{"fall", "fall", "rise"}));
    EXPECT_EQ(stage_edges(chain, "fall"), (std::vector<std::string>{"rise", "rise", "fall"}));
    Chain twice = made_up_chain({"INV", "INV"});
    twice.stages[1].instance = "u1";
    EXPECT_THROW(chain_verilog(twice, "chain"), Error);
}

TEST(ChainFiles, TheTclCaseCarriesTheDeratesByInputEdge) {
    Chain chain = made_up_chain({"INV", "BUF"});
    ChainStaRun run = spef_run();
    run.liberty = "cells.lib";
    run.verilog = "chain.v";
    run.derates = {{1.5, 1.25}, {1.1, 1.2}};
    std::string text = chain_case_tcl(chain, run, "chain.tcl");
    EXPECT_TRUE(contains(text, "set derates {{u1 1.5 1.25} {u2 1.1 1.2}}")) << text;
    EXPECT_TRUE(contains(text, "set edges {{rise fall} {fall rise}}")) << text;
    EXPECT_TRUE(contains(text, "set nets {n1}")) << text;
    EXPECT_TRUE(contains(text, "set flat {}")) << text;
    run.derates = {{1.5, 1.25}};
    EXPECT_THROW(chain_case_tcl(chain, run, "chain.tcl"), Error);
    run.derates = {{1.5, 0}, {1.1, 1.2}};
    EXPECT_THROW(chain_case_tcl(chain, run, "chain.tcl"), Error);
    run.derates.clear();
    run.sdf_in = "chain.sdf";
    EXPECT_THROW(chain_case_tcl(chain, run, "chain.tcl"), Error);
}

// ---- stages of kit cells and the transistor-level deck ---------------------

TEST(ChainStages, TheFirstSensitisingStateAndItsSense) {
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    ChainStage stage = chain_stage(nand.cell.found, "A", 2);
    EXPECT_EQ(stage.instance, "u2");
    EXPECT_EQ(stage.output, "Y");
    EXPECT_TRUE(stage.inverting);
    EXPECT_EQ(stage.held.size(), 3u);
    for (const auto& [pin, level] : stage.held) EXPECT_EQ(level, 1) << pin;
    EXPECT_EQ(stage.state_label, "B=1 C=1 D=1");

    // XOR2xp5 A with B held low follows A
    support::KitCell xor2("XOR2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    ChainStage follows = chain_stage(xor2.cell.found, "A", 5);
    EXPECT_EQ(follows.state_label, "B=0");
    EXPECT_FALSE(follows.inverting);

    EXPECT_TRUE(contains(failure_of([&] { chain_stage(nand.cell.found, "E", 1); }), "no input E"));
    support::KitCell fa("FAx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    EXPECT_TRUE(contains(failure_of([&] { chain_stage(fa.cell.found, "A", 1); }), "one output"));
}

TEST(ChainDeck, TiesSideInputsToTheRailsAndLoadsEveryNet) {
    support::KitCell inv("INVx8_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Chain chain;
    chain.stages = {chain_stage(inv.cell.found, "A", 1), chain_stage(nand.cell.found, "B", 2), chain_stage(inv.cell.found, "A", 3)};
    LoadsSweep sweep;
    Job job = chain_job(inv.context, {&inv.cell, &nand.cell, &inv.cell}, chain, ChainDeck{20e-12, 1e-15, 4e-15, 500e-12}, sweep);
    // NAND4xp25's ports are VSS VDD D C B A Y
    EXPECT_TRUE(contains(job.deck, "xu2 vss vdd vdd vdd n1 vdd n2 NAND4xp25_ASAP7_75t_R\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, "c_n1 n1 0 1e-15\nc_n2 n2 0 1e-15\nc_y y 0 4e-15\n")) << job.deck;
    EXPECT_EQ(sweep.edges.size(), 6u);
    // INVx8's netlist once, though it stands twice
    size_t first = job.deck.find(".subckt INVx8_ASAP7_75t_R");
    ASSERT_NE(first, std::string::npos);
    EXPECT_EQ(job.deck.find(".subckt INVx8_ASAP7_75t_R", first + 1), std::string::npos);
    EXPECT_THROW(chain_job(inv.context, {&inv.cell, &nand.cell}, chain, ChainDeck{20e-12, 1e-15, 4e-15, 500e-12}, sweep), Error);
    EXPECT_THROW(chain_job(inv.context, {&inv.cell, &inv.cell, &inv.cell}, chain, ChainDeck{20e-12, 1e-15, 4e-15, 500e-12}, sweep), Error);
    EXPECT_THROW(chain_job(inv.context, {&inv.cell, &nand.cell, &inv.cell}, chain, ChainDeck{20e-12, 1e-15, -1e-18, 500e-12}, sweep), Error);
    EXPECT_THROW(chain_job(inv.context, {&inv.cell, &nand.cell, &inv.cell}, chain, ChainDeck{20e-12, -1e-18, 4e-15, 500e-12}, sweep), Error);
    EXPECT_THROW(chain_job(inv.context, {&inv.cell, &nand.cell, &inv.cell}, chain, ChainDeck{0, 1e-15, 4e-15, 500e-12}, sweep), Error);
    // ideal wires: no capacitor at all
    Job ideal = chain_job(inv.context, {&inv.cell, &nand.cell, &inv.cell}, chain, ChainDeck{20e-12, 0, 0, 500e-12}, sweep);
    EXPECT_TRUE(contains(ideal.deck, "* none: ideal wires\n")) << ideal.deck;
    EXPECT_FALSE(contains(ideal.deck, "\nc_"));
}

// a second simulation: a chain of one NAND4xp25 stage is the loads deck's
// circuit, so both decks must give the same delays (their time steps and
// windows differ, hence 1%)
TEST(ChainDeck, OneStageAgreesWithTheLoadsDeck) {
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Chain chain;
    chain.stages = {chain_stage(nand.cell.found, "A", 1)};
    LoadsSweep chain_sweep, loads_sweep;
    Job deck = chain_job(nand.context, {&nand.cell}, chain, ChainDeck{20e-12, 1e-15, 4e-15, 300e-12}, chain_sweep);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    Job loads = loads_job(nand.context, nand.cell, LoadsRun{0, arc.states.front().side, {4e-15}, 20e-12}, 100e-12, loads_sweep);
    Pool pool(support::pool_settings("chain-agree"));
    std::vector<JobResult> results = pool.run({deck, loads});
    std::vector<EdgeArrivals> chain_arrivals = chain_spice_arrivals(chain, read_loads_output(results[0].output, chain_sweep));
    std::vector<EdgeDelay> delays = read_loads_output(results[1].output, loads_sweep);
    ASSERT_EQ(delays.size(), 2u);
    EXPECT_EQ(delays[0].edge.input_edge, "rise");
    EXPECT_NEAR(chain_arrivals[0].latest[0], delays[0].delay, 0.01 * delays[0].delay);
    EXPECT_NEAR(chain_arrivals[1].latest[0], delays[1].delay, 0.01 * delays[1].delay);
}

TEST(ChainDeck, AMissingStageEdgeFails) {
    Chain chain = made_up_chain({"INV", "BUF"});
    std::vector<EdgeDelay> delays = {
        {{"n1", "rise", "fall"}, 10e-12}, {{"y", "rise", "fall"}, 20e-12}, {{"n1", "fall", "rise"}, 11e-12}, {{"y", "fall", "rise"}, 22e-12}};
    EXPECT_NO_THROW(chain_spice_arrivals(chain, delays));
    std::vector<EdgeDelay> missing(delays.begin(), delays.begin() + 3);
    EXPECT_TRUE(contains(failure_of([&] { chain_spice_arrivals(chain, missing); }), "no y rise for the fall input"));
    std::vector<EdgeDelay> swapped = delays;
    swapped[1].edge.output_edge = "rise";
    EXPECT_THROW(chain_spice_arrivals(chain, swapped), Error);
}

}  // namespace
}  // namespace epoch
