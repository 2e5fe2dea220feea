// ---------------------------------------------------------------------------
// test_unequal_loads.cpp  loads decks, OpenSTA's arrivals and the
// unequal-load check's judgement
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "flow/flow.h"
#include "flow/kept_out.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/loads.h"
#include "kit_cell.h"
#include "spice/measure.h"
#include "support.h"
#include "timing/opensta.h"
#include "timing/unequal_loads.h"

using namespace epoch;
using support::contains;
using support::failure_of;
using support::KitCell;
using support::pool_settings;

namespace {

// --- the loads deck's output ----------------------------------------------

LoadsSweep two_edges() { return LoadsSweep{"FA A moving", {{"CON", "rise", "fall"}, {"CON", "fall", "rise"}}}; }

const std::string good_loads = "@run 1 4.5E-10\n@delay CON rise fall 3.1E-11\n@delay CON fall rise 2.7E-11\n@done\n";

// --- OpenSTA's output -----------------------------------------------------

StaCase two_output_case() {
    StaCase one;
    one.label = "case";
    one.edges = {{"Y", "rise", "fall"}, {"Z", "rise", "fall"}};
    return one;
}

const std::string good_sta =
    "@arrival Y rise fall max 41.000000\n@arrival Y rise fall min 40.5\n@arrival Z rise fall max 9.0\n@arrival Z rise fall min 9.0\n@done\n";

// --- judgement ------------------------------------------------------------

UnequalCase with_figures(const std::string& loads, double ngspice_ps, double latest_ps, double earliest_ps) {
    UnequalCase one;
    one.input = "A";
    one.side = "B=1 CI=0";
    one.loads = loads;
    one.edge = {"SN", "rise", "rise"};
    one.ngspice = ngspice_ps * 1e-12;
    one.latest = latest_ps * 1e-12;
    one.earliest = earliest_ps * 1e-12;
    return one;
}

// the made-up TWO_OUT cell of tests/cases/two_outputs.lib as a one-cell
// design under folder, A moving at 10 ps, 2.5 fF on Y and 1 fF on Z
StaCase made_up_case(const std::string& folder, const std::string& liberty) {
    Discovery found;
    found.cell = "TWO_OUT";
    found.inputs = {"A", "B"};
    found.outputs = {"Y", "Z"};
    write_file_atomic(folder + "/one_cell.v", one_cell_verilog(found, "one_cell"));
    StaCase one;
    one.label = "two outputs";
    one.liberty = liberty;
    one.verilog = folder + "/one_cell.v";
    one.top = "one_cell";
    one.input = "A";
    one.slew = 10e-12;
    one.loads = {{"Y", 2.5e-15}, {"Z", 1e-15}};
    return one;
}

const char* con_heavy = "CON 46.08 fF, SN 0.72 fF";
const char* sn_heavy = "CON 0.72 fF, SN 46.08 fF";

// --- the files of the check -----------------------------------------------

// FAx1 checked at the reference corner and at the operating point
Config unequal_config() {
    Config config;
    config.corners = {{"ref_tt_0p70v_25c", "tt", 0.7, false, 25, "fresh", ""}, {"aged_tt_0p50v_100c", "tt", 0.5, false, 100, "aged", ""}};
    config.unequal_loads.cell = "FAx1";
    config.candidates.cells = {"FAx1"};
    return config;
}

const std::string fresh_netlist = ".subckt FAx1_ASAP7_75t_R VSS VDD A B CI CON SN\n"
                                  "NM12 vdd a n1 vdd pmos_rvt l=2e-08 nfin=3\n"
                                  ".ends\n";

const std::string aged_netlist_text = ".subckt FAx1_ASAP7_75t_R VSS VDD A B CI CON SN\n"
                                      "NM12 vdd g_age_M12 n1 vdd pmos_rvt l=2e-08 nfin=3\n"
                                      "VAGE_M12 g_age_M12 a DC 0.0222619939\n"
                                      ".ends\n";

// a build folder holding the prepared netlist and both candidate libraries;
// the aged netlist is left to each test
Paths unequal_build(const std::string& name) {
    Paths paths;
    paths.build = support::scratch(name);
    write_file_atomic(paths.build + "/netlist/R/FAx1_ASAP7_75t_R.sp", fresh_netlist);
    for (const char* corner : {"ref_tt_0p70v_25c", "aged_tt_0p50v_100c"})
        write_file_atomic(paths.build + "/candidates/" + corner + "/R/epoch_arcs_FAx1_R_" + corner + ".lib", "library (x) { }\n");
    return paths;
}

// the aged netlist with its source's value cut off
std::string changed_source(std::string text) {
    size_t at = text.find(" 0.0222619939");
    return text.erase(at, std::string(" 0.0222619939").size());
}

UnequalReport small_report(const std::string& netlist, bool aged) {
    UnequalReport report;
    report.cell = "FAx1_ASAP7_75t_R";
    report.flavour = "R";
    report.corner = aged ? "aged_tt_0p50v_100c" : "ref_tt_0p70v_25c";
    report.library = "fa.lib";
    report.netlist = netlist;
    report.aged = aged;
    report.unequal = {with_figures(con_heavy, 100, 104, 104), with_figures(sn_heavy, 100, 80, 80)};
    report.equal = {with_figures("CON 0.72 fF, SN 0.72 fF", 100, 101, 101)};
    return report;
}

}  // namespace

// a loads deck: every asked edge once, and each way that it can go wrong

TEST(LoadsOutput, ReadsEveryEdgeInOrder) {
    std::vector<EdgeDelay> delays = read_loads_output(good_loads, two_edges());
    ASSERT_EQ(delays.size(), 2u);
    EXPECT_EQ(delays[0].edge.input_edge, "rise");
    EXPECT_EQ(delays[0].edge.output_edge, "fall");
    EXPECT_DOUBLE_EQ(delays[0].delay, 3.1e-11);
    EXPECT_DOUBLE_EQ(delays[1].delay, 2.7e-11);
}

TEST(LoadsOutput, AnOutputThatNeverCrossesFails) {
    // ngspice's own words when a measure's target is never reached
    std::string never = "@run 1 4.5E-10\nError: measure  d0  trig(TARG) : out of interval\n@delay CON rise fall\n"
                        "@delay CON fall rise 2.7E-11\n@done\n";
    std::string message = failure_of([&] { read_loads_output(never, two_edges()); });
    EXPECT_TRUE(contains(message, "out of interval")) << message;
}

TEST(LoadsOutput, MissingRepeatedUnaskedOrGarbledEdgeFails) {
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@run 1 4.5E-10\n@delay CON rise fall 3.1E-11\n@done\n", two_edges()); }),
                         "no delay of CON rise for the fall input"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output(good_loads + "@delay CON rise fall 3.1E-11\n", two_edges()); }),
                         "measured twice"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@delay SN rise rise 3.1E-11\n" + good_loads, two_edges()); }),
                         "not asked for"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@delay CON rise fall 3.1E-1x\n" + good_loads, two_edges()); }),
                         "not a number"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@delay CON rise fall -3.1E-11\n@delay CON fall rise 2.7E-11\n@done\n",
                                                            two_edges()); }),
                         "not above 0"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@run 1 4.5E-10\n@delay CON rise fall 3.1E-11\n@delay CON fall rise 2.7E-11\n",
                                                            two_edges()); }),
                         "no @done"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("@run 1 4.5E-10\n@unsettled 8E-10\n", two_edges()); }), "does not settle"));
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output("", two_edges()); }), "no @done"));
}

// a real run of the loads deck: a state in which the input does not move
// the output, told that it does, never settles and fails

TEST(LoadsDeck, AnOutputThatDoesNotMoveFails) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    CellContext told = nand.cell;
    std::uint32_t side = 0b1100;  // B=0: Y stays high whatever A does
    told.found.truth[0][side | 1u] = false;  // the lie: A high pulls Y low
    LoadsRun run{0, side, {0.72e-15}, 20e-12};
    LoadsSweep sweep;
    Job job = loads_job(nand.context, told, run, 20e-12, sweep);
    Pool pool(pool_settings("loads-still"));
    std::string message = failure_of([&] { pool.run({job}); });
    EXPECT_TRUE(contains(message, "does not settle")) << message;
}

// a real run of the loads deck against the arc deck at one grid point; the
// two decks' windows differ, and so do their time steps, hence 1%

TEST(LoadsDeck, AgreesWithTheArcDeckAtOneGridPoint) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ArcSweep arc_sweep;
    Job table = arc_job(nand.context, nand.cell, arc, arc.states.front(), {20e-12}, {5.76e-15}, 20e-12, arc_sweep);
    LoadsSweep loads_sweep;
    Job loads = loads_job(nand.context, nand.cell, LoadsRun{0, arc.states.front().side, {5.76e-15}, 20e-12}, 100e-12, loads_sweep);
    Pool pool(pool_settings("loads-agree"));
    std::vector<JobResult> results = pool.run({table, loads});
    PointReading point = read_arc_output(results[0].output, arc_sweep).front();
    std::vector<EdgeDelay> delays = read_loads_output(results[1].output, loads_sweep);
    ASSERT_EQ(delays.size(), 2u);
    EXPECT_EQ(delays[0].edge.output_edge, "fall");  // A rising pulls Y low
    EXPECT_NEAR(delays[0].delay, point.first_delay, 0.01 * point.first_delay);
    EXPECT_NEAR(delays[1].delay, point.second_delay, 0.01 * point.second_delay);
}

// OpenSTA's output: every asked arrival, and each way that it can go wrong

TEST(StaOutput, ReadsLatestAndEarliest) {
    std::vector<StaArrival> arrivals = read_sta_output(good_sta, two_output_case());
    ASSERT_EQ(arrivals.size(), 2u);
    EXPECT_DOUBLE_EQ(arrivals[0].latest, 41e-12);
    EXPECT_DOUBLE_EQ(arrivals[0].earliest, 40.5e-12);
    EXPECT_DOUBLE_EQ(arrivals[1].latest, 9e-12);
}

TEST(StaOutput, MissingPathUnparsedLineOrWarningFails) {
    StaCase one = two_output_case();
    std::string missing = "@arrival Y rise fall max 41\n@arrival Y rise fall min 41\n@paths Z rise fall max 0\n@paths Z rise fall min 0\n@done\n";
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output(missing, one); }), "found 0 paths")) << failure_of([&] { read_sta_output(missing, one); });
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("Startpoint: A (input port)\n" + good_sta, one); }), "no known form"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("Warning: two_outputs.lib line 12, unknown attribute.\n" + good_sta, one); }),
                         "OpenSTA warned"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("Error: cell TWO_OUT not found.\n" + good_sta, one); }), "OpenSTA"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("@arrival Y rise fall max 41\n@done\n", one); }), "no earliest"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("@arrival Y rise fall max 4x\n" + good_sta, one); }), "not a number"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("@arrival Y rise fall max 41\n" + good_sta, one); }), "reported twice"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output("@arrival Y fall rise max 41\n" + good_sta, one); }), "not asked for"));
    std::string no_done = good_sta.substr(0, good_sta.find("@done"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output(no_done, one); }), "no @done"));
    EXPECT_TRUE(contains(failure_of([&] { read_sta_output(good_sta + "@arrival Y rise fall max 41\n", one); }), "after @done"));
}

// OpenSTA itself on a made-up library whose every entry differs: the held
// side input picks its state's group, loads are in fF (2.5 fF lies half
// way between the 1 and 4 fF columns), and with nothing held the latest
// arrival is the default group's and the earliest a state's

TEST(OpenSta, HeldSideInputPicksTheStateGroup) {
    std::string folder = support::scratch("opensta");
    StaCase one = made_up_case(folder, support::source_dir() + "/tests/cases/two_outputs.lib");
    std::string script = support::source_dir() + "/sta/arrivals.tcl";

    one.held = {{"B", 1}};
    one.edges = {{"Y", "rise", "fall"}, {"Y", "fall", "rise"}, {"Z", "rise", "fall"}};
    std::vector<StaArrival> held_high = run_sta(one, script, folder + "/b1");
    EXPECT_NEAR(held_high[0].latest, 41e-12, 1e-15);  // when B: cell_fall 26 and 56 ps, half way
    EXPECT_NEAR(held_high[0].earliest, 41e-12, 1e-15);
    EXPECT_NEAR(held_high[1].latest, 39e-12, 1e-15);  // when B: cell_rise 24 and 54 ps
    EXPECT_NEAR(held_high[2].latest, 9e-12, 1e-15);   // Z: cell_fall at 1 fF

    one.held = {{"B", 0}};
    one.edges = {{"Y", "rise", "rise"}, {"Y", "fall", "fall"}};
    std::vector<StaArrival> held_low = run_sta(one, script, folder + "/b0");
    EXPECT_NEAR(held_low[0].latest, 35e-12, 1e-15);  // when !B: cell_rise 20 and 50 ps
    EXPECT_NEAR(held_low[1].earliest, 37e-12, 1e-15);  // when !B: cell_fall 22 and 52 ps

    one.held = {};
    std::vector<StaArrival> free = run_sta(one, script, folder + "/free");
    EXPECT_NEAR(free[0].latest, 89e-12, 1e-15);  // the default group: 84 and 94 ps
    EXPECT_NEAR(free[0].earliest, 35e-12, 1e-15);

    // an edge the cell cannot make in that state has no path, and fails
    one.held = {{"B", 1}};
    one.edges = {{"Y", "rise", "rise"}};
    std::string message = failure_of([&] { run_sta(one, script, folder + "/none"); });
    EXPECT_TRUE(contains(message, "found 0 paths")) << message;
}

TEST(OpenSta, MissingLibraryFails) {
    std::string folder = support::scratch("opensta-missing");
    StaCase one = made_up_case(folder, folder + "/nothing.lib");
    one.edges = {{"Z", "rise", "fall"}};
    EXPECT_THROW(run_sta(one, support::source_dir() + "/sta/arrivals.tcl", folder + "/run"), Error);
}

// the 10% bound of a timed path, just past and just under, with either
// output heavy and either sign

TEST(UnequalLoads, JustUnderAndJustPastTenPercentInBothLoadExchanges) {
    for (const char* loads : {con_heavy, sn_heavy}) {
        EXPECT_TRUE(within_timed_path(with_figures(loads, 100, 109.99, 109.99))) << loads;
        EXPECT_FALSE(within_timed_path(with_figures(loads, 100, 110.01, 110.01))) << loads;
        EXPECT_TRUE(within_timed_path(with_figures(loads, 100, 90.01, 90.01))) << loads;
        EXPECT_FALSE(within_timed_path(with_figures(loads, 100, 89.99, 89.99))) << loads;
        // the earliest arrival is judged as well as the latest
        EXPECT_FALSE(within_timed_path(with_figures(loads, 100, 100, 89.99))) << loads;
    }
    EXPECT_NEAR(case_error(with_figures(con_heavy, 358.8, 36.6, 36.6)), -0.898, 0.001);
}

TEST(UnequalLoads, WorstCaseIsPickedInBothOrders) {
    std::vector<UnequalCase> cases = {with_figures(con_heavy, 100, 104, 104), with_figures(sn_heavy, 100, 80, 80)};
    EXPECT_EQ(worst_case(cases).loads, sn_heavy);
    std::swap(cases[0], cases[1]);
    EXPECT_EQ(worst_case(cases).loads, sn_heavy);
    cases = {with_figures(con_heavy, 100, 130, 130), with_figures(sn_heavy, 100, 80, 80)};
    EXPECT_EQ(worst_case(cases).loads, con_heavy);
    std::swap(cases[0], cases[1]);
    EXPECT_EQ(worst_case(cases).loads, con_heavy);
    EXPECT_THROW(worst_case({}), Error);
    EXPECT_THROW(case_error(with_figures(con_heavy, 0, 10, 10)), Error);
}

TEST(UnequalLoads, EqualLoadBoundIsFivePercentOrTwoPicoseconds) {
    EXPECT_TRUE(within_equal_load(with_figures(con_heavy, 100, 104.99, 95.01)));
    EXPECT_FALSE(within_equal_load(with_figures(con_heavy, 100, 105.01, 100)));
    EXPECT_FALSE(within_equal_load(with_figures(con_heavy, 100, 100, 94.99)));
    EXPECT_TRUE(within_equal_load(with_figures(con_heavy, 20, 21.99, 18.01)));
    EXPECT_FALSE(within_equal_load(with_figures(con_heavy, 20, 22.01, 20)));
}

// the plan: every state that moves CON, both ways round, then one state at
// equal loads

TEST(UnequalLoads, PlanCoversEveryStateThatMovesTheInnerOutput) {
    KitCell fa("FAx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    std::vector<PlannedRun> plan = plan_unequal_loads(fa.cell.found, 46.08e-15, 0.72e-15, 20e-12);
    ASSERT_EQ(plan.size(), 14u);  // 6 states, each both ways round, and 2 equal
    int con = -1;
    for (size_t o = 0; o < fa.cell.found.outputs.size(); ++o)
        if (fa.cell.found.outputs[o] == "CON") con = static_cast<int>(o);
    ASSERT_GE(con, 0);
    for (size_t k = 0; k < 12; ++k) {
        EXPECT_FALSE(plan[k].equal);
        double on_con = plan[k].run.loads[static_cast<size_t>(con)];
        EXPECT_DOUBLE_EQ(on_con, k % 2 == 0 ? 46.08e-15 : 0.72e-15);
        EXPECT_EQ(loads_edges(fa.cell.found, plan[k].run.input, plan[k].run.side).size(), 4u);  // CON and SN both move
    }
    EXPECT_TRUE(plan[12].equal && plan[13].equal);
    EXPECT_DOUBLE_EQ(plan[12].run.loads[0], plan[12].run.loads[1]);
    EXPECT_DOUBLE_EQ(plan[13].run.loads[0], 46.08e-15);

    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    EXPECT_TRUE(contains(failure_of([&] { plan_unequal_loads(nand.cell.found, 46.08e-15, 0.72e-15, 20e-12); }), "one output"));
    EXPECT_THROW(plan_unequal_loads(fa.cell.found, 0.72e-15, 46.08e-15, 20e-12), Error);
}

// a cell that misses stays out of the library and stands in the open items

TEST(KeptOut, MissPassesOnlyWhileListedAndLeftOut) {
    std::vector<PendingRow> rows = read_pending("epoch-arcs:cells:FA_R  misses at unequal loads, worst -89%\n", "pending");
    EXPECT_TRUE(kept_out_verdict("FA_R", false, rows, {"INV_R"}, "lib").pass);
    EXPECT_FALSE(kept_out_verdict("FA_R", false, {}, {"INV_R"}, "lib").pass);
    EXPECT_FALSE(kept_out_verdict("FA_R", false, rows, {"INV_R", "FA_R"}, "lib").pass);
    EXPECT_FALSE(kept_out_verdict("FA_L", false, rows, {"INV_L"}, "lib").pass);
    EXPECT_FALSE(kept_out_verdict("FA_R", true, rows, {"INV_R"}, "lib").pass);
    EXPECT_FALSE(kept_out_verdict("FA_R", true, {}, {"INV_R"}, "lib").pass);
    EXPECT_TRUE(kept_out_verdict("FA_R", true, {}, {"INV_R", "FA_R"}, "lib").pass);
}

TEST(KeptOut, LibraryCellsAreReadAndAGarbledLibraryFails) {
    std::string text = read_file(support::source_dir() + "/tests/cases/two_outputs.lib");
    EXPECT_EQ(liberty_cells(text, "two_outputs.lib"), std::vector<std::string>{"TWO_OUT"});
    EXPECT_THROW(liberty_cells("library (x) { cell (A) { area : 1; }", "cut.lib"), Error);
}

// the aged corner simulates the aged netlist and times the aged candidate;
// the reference corner keeps the prepared netlist, so its decks stay as they were

TEST(UnequalInputs, AgedCornerPicksTheAgedNetlistAndItsCandidate) {
    Paths paths = unequal_build("unequal-aged");
    write_file_atomic(paths.build + "/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp", aged_netlist_text);
    UnequalInputs aged = unequal_loads_inputs(unequal_config(), paths, "R", "aged_tt_0p50v_100c");
    EXPECT_EQ(aged.cell, "FAx1_ASAP7_75t_R");
    EXPECT_TRUE(aged.aged);
    EXPECT_EQ(aged.netlist, paths.build + "/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp");
    EXPECT_EQ(aged.candidate, paths.build + "/candidates/aged_tt_0p50v_100c/R/epoch_arcs_FAx1_R_aged_tt_0p50v_100c.lib");
    EXPECT_EQ(aged.written, paths.build + "/lib/aged_tt_0p50v_100c/epoch_arcs_R_aged_tt_0p50v_100c.lib");

    UnequalInputs reference = unequal_loads_inputs(unequal_config(), paths, "R", "ref_tt_0p70v_25c");
    EXPECT_FALSE(reference.aged);
    EXPECT_EQ(reference.netlist, paths.build + "/netlist/R/FAx1_ASAP7_75t_R.sp");
    EXPECT_EQ(reference.candidate, paths.build + "/candidates/ref_tt_0p70v_25c/R/epoch_arcs_FAx1_R_ref_tt_0p70v_25c.lib");
    EXPECT_EQ(reference.written, paths.build + "/lib/ref_tt_0p70v_25c/epoch_arcs_R_ref_tt_0p70v_25c.lib");
}

// a cell that is no candidate is timed in the written library that holds it
TEST(UnequalInputs, ALibraryCellIsTimedInTheWrittenLibrary) {
    Paths paths = unequal_build("unequal-written");
    Config config = unequal_config();
    config.candidates.cells.clear();
    std::string written = paths.build + "/lib/ref_tt_0p70v_25c/epoch_arcs_R_ref_tt_0p70v_25c.lib";
    std::string message = failure_of([&] { unequal_loads_inputs(config, paths, "R", "ref_tt_0p70v_25c"); });
    EXPECT_TRUE(contains(message, written + ": no library of FAx1_ASAP7_75t_R")) << message;
    write_file_atomic(written, "library (written) { }\n");
    UnequalInputs inputs = unequal_loads_inputs(config, paths, "R", "ref_tt_0p70v_25c");
    EXPECT_EQ(inputs.candidate, written);
    EXPECT_EQ(inputs.written, written);
}

TEST(UnequalInputs, MissingAgedNetlistFailsEvenWithThePreparedOneThere) {
    Paths paths = unequal_build("unequal-no-aged-netlist");
    std::string message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "R", "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, paths.build + "/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp")) << message;
}

TEST(UnequalInputs, MissingCandidateLibraryFailsAtEitherCorner) {
    Paths paths = unequal_build("unequal-no-library");
    write_file_atomic(paths.build + "/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp", aged_netlist_text);
    for (const char* corner : {"aged_tt_0p50v_100c", "ref_tt_0p70v_25c"}) {
        std::string library = paths.build + "/candidates/" + corner + "/R/epoch_arcs_FAx1_R_" + corner + ".lib";
        std::filesystem::remove(library);
        std::string message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "R", corner); });
        EXPECT_TRUE(contains(message, library)) << message;
    }

    // a flavour whose candidate is built at the reference corner alone
    std::string message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "L", "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, "aged_tt_0p50v_100c/FAx1_ASAP7_75t_L.sp")) << message;
}

TEST(UnequalInputs, AFreshOrGarbledNetlistInTheAgedPlaceFails) {
    Paths paths = unequal_build("unequal-not-aged");
    std::string path = paths.build + "/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp";
    write_file_atomic(path, fresh_netlist);
    std::string message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "R", "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, path + ": no VAGE_ source")) << message;

    write_file_atomic(path, changed_source(aged_netlist_text));
    message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "R", "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, path + ": ")) << message;
    EXPECT_TRUE(contains(message, "garbled")) << message;

    write_file_atomic(path, ".subckt OTHER A Y\n.ends\n");
    message = failure_of([&] { unequal_loads_inputs(unequal_config(), paths, "R", "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, path + ": ")) << message;
}

// the report names the corner and whether the netlist is aged, and a report
// that names no netlist is refused

TEST(UnequalLoadsReport, NamesTheCornerAndTheAgedNetlist) {
    std::string aged_path = "build/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp";
    std::string printed = format_unequal_loads(small_report(aged_path, true));
    EXPECT_TRUE(contains(printed, "FAx1_ASAP7_75t_R at aged_tt_0p50v_100c, ngspice on the aged netlist " + aged_path)) << printed;
    std::string markdown = unequal_loads_markdown({small_report(aged_path, true)}, "commit abc");
    EXPECT_TRUE(contains(markdown, "## FAx1_ASAP7_75t_R at aged_tt_0p50v_100c")) << markdown;
    EXPECT_TRUE(contains(markdown, "ngspice simulates the aged netlist " + aged_path)) << markdown;

    std::string fresh_path = "build/netlist/R/FAx1_ASAP7_75t_R.sp";
    markdown = unequal_loads_markdown({small_report(fresh_path, false)}, "commit abc");
    EXPECT_TRUE(contains(markdown, "ngspice simulates the prepared kit netlist " + fresh_path)) << markdown;
    EXPECT_FALSE(contains(markdown, "aged")) << markdown;

    EXPECT_TRUE(contains(failure_of([] { format_unequal_loads(small_report("", true)); }), "names no simulated netlist"));
    EXPECT_TRUE(contains(failure_of([] { unequal_loads_markdown({small_report("", false)}, "commit abc"); }), "names no simulated netlist"));
}

// the report names the deck template that ran, and refuses two in one file

TEST(UnequalLoadsReport, NamesTheDeckThatRan) {
    UnequalReport from_op = small_report("build/netlist/R/FAx1_ASAP7_75t_R.sp", false);
    from_op.deck = "decks/loads_op.sp";
    EXPECT_TRUE(contains(unequal_loads_markdown({from_op}, "commit abc"), "in ngspice (decks/loads_op.sp)"));
    UnequalReport in_sequence = from_op;
    in_sequence.deck = "decks/loads.sp";
    EXPECT_TRUE(contains(unequal_loads_markdown({in_sequence}, "commit abc"), "in ngspice (decks/loads.sp)"));
    EXPECT_TRUE(contains(failure_of([&] { unequal_loads_markdown({from_op, in_sequence}, "commit abc"); }), "two deck templates"));
}
