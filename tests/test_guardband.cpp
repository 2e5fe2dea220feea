// ---------------------------------------------------------------------------
// test_guardband.cpp  the guardband report and the fresh chain run
// ---------------------------------------------------------------------------
#include <filesystem>

#include <gtest/gtest.h>

#include "base/error.h"
#include "base/text.h"
#include "characterise/loads.h"
#include "flow/chain_flow.h"
#include "flow/derate_flow.h"
#include "kit/kit.h"
#include "support.h"
#include "timing/guardband.h"

namespace epoch {
namespace {

using support::contains;
using support::failure_of;

const std::string sample_corners =
    "corners  = [\"aged_tt_0p50v_100c\", \"aged_tt_0p70v_100c\", \"hdm_ss_0p63v_100c\", \"idm_ss_0p63v_100c\"]";

Chain inverter_then_buffer() {
    Chain chain;
    for (const char* cell : {"INV", "BUF"}) {
        ChainStage stage;
        stage.instance = "u" + std::to_string(chain.stages.size() + 1);
        stage.cell = cell;
        stage.input = "A";
        stage.output = "Y";
        stage.state_label = "-";
        stage.inverting = std::string(cell) == "INV";
        chain.stages.push_back(stage);
    }
    return chain;
}

EdgeArrivals arrivals(const std::string& edge, std::vector<double> latest_ps) {
    EdgeArrivals out{edge, {}, {}};
    for (double value : latest_ps) out.latest.push_back(value * 1e-12);
    out.earliest = out.latest;
    return out;
}

// a made-up chain whose OpenSTA timings equal its ngspice runs unless given
ChainResult made_up(const std::string& corner, const std::string& fresh_corner, std::vector<EdgeArrivals> fresh, std::vector<EdgeArrivals> aged) {
    ChainResult result;
    result.flavour = "R";
    result.corner = corner;
    result.fresh_corner = fresh_corner;
    result.chain = inverter_then_buffer();
    result.supply = 0.63;
    result.temperature = 100;
    result.fresh_spice = result.fresh = fresh;
    result.spice = result.aged = aged;
    return result;
}

// TT, and SS under both models; every figure below follows from these by arithmetic
std::vector<ChainResult> made_up_results() {
    std::vector<EdgeArrivals> fresh_ss = {arrivals("rise", {40, 100}), arrivals("fall", {50, 120})};
    ChainResult typical = made_up("aged_tt_0p70v_100c", "fresh_tt_0p70v_100c", {arrivals("rise", {20, 50}), arrivals("fall", {25, 60})},
                                  {arrivals("rise", {21, 52}), arrivals("fall", {26, 63})});
    typical.supply = 0.70;
    typical.fresh = {arrivals("rise", {21, 51}), arrivals("fall", {26, 61})};
    typical.aged = {arrivals("rise", {22, 53}), arrivals("fall", {27, 64})};
    return {
        typical,
        made_up("hdm_ss_0p63v_100c", "ref_ss_0p63v_100c", fresh_ss, {arrivals("rise", {43, 106}), arrivals("fall", {52, 126})}),
        made_up("idm_ss_0p63v_100c", "ref_ss_0p63v_100c", fresh_ss, {arrivals("rise", {41, 104.04}), arrivals("fall", {53, 121.5})}),
    };
}

Config project() { return Config::load(support::source_dir() + "/config/asap7.toml"); }

// ---- the plan of the comparison --------------------------------------------

TEST(GuardbandPlan, TheSampleComparesTtAndSsAndSaysFfIsAbsent) {
    Config config = project();
    EXPECT_TRUE(has_model_corners(config, config.chain.of(config.sample)));
    GuardbandPlan plan = guardband_plan(config, config.sample);
    ASSERT_EQ(plan.processes.size(), 2u);
    EXPECT_EQ(plan.processes[0].process, "tt");
    EXPECT_EQ(plan.processes[0].hdm, "aged_tt_0p70v_100c");
    EXPECT_EQ(plan.processes[0].idm, "aged_tt_0p70v_100c");
    EXPECT_EQ(plan.processes[1].hdm, "hdm_ss_0p63v_100c");
    EXPECT_EQ(plan.processes[1].idm, "idm_ss_0p63v_100c");
    EXPECT_DOUBLE_EQ(plan.processes[1].idm_factor, 0.3);
    EXPECT_EQ(plan.absent, std::vector<std::string>{"ff"});

    GuardbandPlan release = guardband_plan(config, config.release);
    ASSERT_EQ(release.processes.size(), 3u);
    EXPECT_EQ(release.processes[0].idm, "idm_ff_0p77v_0c");
    EXPECT_DOUBLE_EQ(release.processes[0].idm_factor, 3.0);
    EXPECT_TRUE(release.absent.empty());
}

TEST(GuardbandPlan, AMissingTypicalCornerOrModelFails) {
    Config config = support::load_project_edited("guardband-no-typical", {{sample_corners, "corners  = [\"hdm_ss_0p63v_100c\", \"idm_ss_0p63v_100c\"]"}});
    EXPECT_TRUE(contains(failure_of([&] { guardband_plan(config, config.sample); }), "needs the typical corner aged_tt_0p70v_100c"));

    config = support::load_project_edited("guardband-one-model", {{sample_corners, "corners  = [\"aged_tt_0p70v_100c\", \"hdm_ss_0p63v_100c\"]"}});
    EXPECT_TRUE(contains(failure_of([&] { guardband_plan(config, config.sample); }), "has hdm_ss_0p63v_100c and no IDM corner at SS"));

    // no model corner: no report, and a plan asked for all the same fails
    config = support::load_project_edited("guardband-tt-only", {{sample_corners, "corners  = [\"aged_tt_0p70v_100c\"]"}});
    EXPECT_FALSE(has_model_corners(config, config.chain.of(config.sample)));
    EXPECT_TRUE(contains(failure_of([&] { guardband_plan(config, config.sample); }), "no corner of a degradation model"));
}

// ---- degradation, the ratio and the slower model ---------------------------

TEST(GuardbandFigures, DegradationAndRatioAgainstHandFigures) {
    EXPECT_NEAR(degradation(100e-12, 106e-12), 0.06, 1e-12);
    EXPECT_NEAR(degradation(120e-12, 118.8e-12), -0.01, 1e-12);
    EXPECT_NEAR(degradation_ratio(0.02, 0.06), 1.0 / 3.0, 1e-12);
    EXPECT_NEAR(degradation_ratio(0.18, 0.06), 3.0, 1e-12);
    EXPECT_THROW(degradation(0, 1e-12), Error);
    EXPECT_TRUE(contains(failure_of([] { degradation_ratio(0.02, 0); }), "not above 0"));
    EXPECT_THROW(degradation_ratio(0.02, -0.01), Error);
}

TEST(GuardbandFigures, TheSlowerModelInBothOrdersAndTheTie) {
    EXPECT_EQ(slower_model(10.1e-12, 10e-12, 0.05e-12), "HDM");
    EXPECT_EQ(slower_model(10e-12, 10.1e-12, 0.05e-12), "IDM");
    EXPECT_EQ(slower_model(10e-12, 10.04e-12, 0.05e-12), "equal");
    EXPECT_EQ(slower_model(10.04e-12, 10e-12, 0.05e-12), "equal");
    EXPECT_EQ(slower_model(10e-12, 10.06e-12, 0.05e-12), "IDM");
    EXPECT_EQ(slower_model(10e-12, 10e-12, 0), "equal");
    EXPECT_THROW(slower_model(10e-12, 10e-12, -1e-15), Error);
}

TEST(GuardbandReport, EveryTableAgainstHandFigures) {
    Config config = project();
    GuardbandPlan plan = guardband_plan(config, config.sample);
    plan.same_within = 0.05e-12;
    std::string text = guardband_report(made_up_results(), plan, "test run");
    // corners
    EXPECT_TRUE(contains(text, "| TT | aged_tt_0p70v_100c | aged_tt_0p70v_100c | fresh_tt_0p70v_100c | 0.70 V | 100 C | 1 | 1 |")) << text;
    EXPECT_TRUE(contains(text, "| SS | hdm_ss_0p63v_100c | idm_ss_0p63v_100c | ref_ss_0p63v_100c | 0.63 V | 100 C | 1 | 0.3 |")) << text;
    EXPECT_TRUE(contains(text, "hold no FF corner, so FF is not reported here")) << text;
    EXPECT_TRUE(contains(text, "FF at 0 C, TT at 100 C and SS at 100 C. A difference between processes at other temperatures")) << text;
    EXPECT_FALSE(contains(text, "| FF |")) << text;
    // path delay: ngspice, then OpenSTA
    EXPECT_TRUE(contains(text, "| TT | both | rise | 50.00 | 52.00 | +4.00% | 51.00 | 53.00 | +3.92% |")) << text;
    EXPECT_TRUE(contains(text, "| TT | both | fall | 60.00 | 63.00 | +5.00% | 61.00 | 64.00 | +4.92% |")) << text;
    EXPECT_TRUE(contains(text, "| SS | HDM | rise | 100.00 | 106.00 | +6.00% | 100.00 | 106.00 | +6.00% |")) << text;
    EXPECT_TRUE(contains(text, "| SS | IDM | fall | 120.00 | 121.50 | +1.25% | 120.00 | 121.50 | +1.25% |")) << text;
    // IDM over HDM
    EXPECT_TRUE(contains(text, "| SS | rise | +6.00% | +4.04% | 0.673 | 0.3 | about one third (0.33 to 0.34) |")) << text;
    EXPECT_TRUE(contains(text, "| SS | fall | +5.00% | +1.25% | 0.250 | 0.3 | about one third (0.33 to 0.34) |")) << text;
    // stages: HDM, equal within 0.05 ps, IDM and HDM
    EXPECT_TRUE(contains(text, "| stage | input | stage edge | SS HDM | SS IDM | slower at SS |")) << text;
    EXPECT_TRUE(contains(text, "| u1 INV | rise | fall | 43.00 (+7.50%) | 41.00 (+2.50%) | HDM |")) << text;
    EXPECT_TRUE(contains(text, "| u2 BUF | rise | fall | 63.00 (+5.00%) | 63.04 (+5.07%) | equal |")) << text;
    EXPECT_TRUE(contains(text, "| u1 INV | fall | rise | 52.00 (+4.00%) | 53.00 (+6.00%) | IDM |")) << text;
    EXPECT_TRUE(contains(text, "| u2 BUF | fall | rise | 74.00 (+5.71%) | 68.50 (-2.14%) | HDM |")) << text;
}

TEST(GuardbandReport, AMissingOrRepeatedChainFails) {
    Config config = project();
    GuardbandPlan plan = guardband_plan(config, config.sample);
    std::vector<ChainResult> results = made_up_results();

    std::vector<ChainResult> no_idm(results.begin(), results.begin() + 2);
    EXPECT_TRUE(contains(failure_of([&] { guardband_report(no_idm, plan, "run"); }), "no chain of R at idm_ss_0p63v_100c"));

    GuardbandPlan two_flavours = plan;
    two_flavours.flavours = {"R", "L"};
    EXPECT_TRUE(contains(failure_of([&] { guardband_report(results, two_flavours, "run"); }), "no chain of L at aged_tt_0p70v_100c"));

    std::vector<ChainResult> twice = results;
    twice.push_back(results[1]);
    EXPECT_TRUE(contains(failure_of([&] { guardband_report(twice, plan, "run"); }), "two chains of R at hdm_ss_0p63v_100c"));

    std::vector<ChainResult> no_fresh = results;
    no_fresh[2].fresh_spice.clear();
    EXPECT_TRUE(contains(failure_of([&] { guardband_report(no_fresh, plan, "run"); }), "has no fresh transistor run"));

    std::vector<ChainResult> other_twin = results;
    other_twin[2].fresh_corner = "fresh_tt_0p70v_100c";
    EXPECT_TRUE(contains(failure_of([&] { guardband_report(other_twin, plan, "run"); }), "have the fresh corners"));
}

// ---- the fresh transistor run ----------------------------------------------

// A second simulation: the fresh chain of one INVx8 at the SS twin is the
// loads deck's circuit on the kit's SS card at 0.63 V and 100 C, set up here
// apart from the chain code, so both must give the same delay on each edge (their windows
// differ, hence 1%). A run on the aged netlist, on another card, supply or
// temperature, or with its edges exchanged is further off than that.
TEST(GuardbandFreshRun, OneStageAtTheSlowTwinAgreesWithALoadsDeck) {
    Config config = support::load_project_edited(
        "guardband-fresh-config", {{"stages   = [\"INVx8 A\", \"NAND4xp25 A\", \"MAJIxp5 A\", \"NAND4xp25 A\", \"INVx8 A\"]", "stages   = [\"INVx8 A\"]"}});
    Paths paths;
    paths.build = support::scratch("guardband-fresh-build");
    paths.decks = support::source_dir() + "/decks";
    discover_cell(config, paths, "INVx8", "R");
    discover_cell(config, paths, "INVx1", "R");  // the input edge's driver
    std::string twin = fresh_twin(config, "hdm_ss_0p63v_100c");
    EXPECT_EQ(twin, "ref_ss_0p63v_100c");

    ChainCircuit circuit = chain_circuit(config, config.chain.of(config.sample), paths, "R", twin);
    EXPECT_EQ(circuit.netlists, std::vector<std::string>{prepared_path(paths, "R", "INVx8_ASAP7_75t_R")});
    EXPECT_NEAR(circuit.context.vdd, 0.63, 1e-9);
    std::vector<EdgeArrivals> chain = run_chain_circuit(config, paths, circuit);

    std::string ss_card = expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm");
    DeckContext context;
    context.decks_folder = paths.decks;
    context.models_path = ss_card;
    context.header = KitLibrary::load({expand_environment("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz")},
                                      {"INVx8_ASAP7_75t_R"}, "ss")
                         .header();
    context.vdd = 0.63;
    context.temperature = 100;
    context.corner = "hand-built SS";
    context.waveform = circuit.context.waveform;  // the configured input edge at the corner
    ASSERT_TRUE(context.waveform.shaped());
    CellContext cell = circuit.cells.at("INVx8_ASAP7_75t_R");
    LoadsSweep sweep;
    Job loads = loads_job(context, cell, LoadsRun{0, cell.found.arc("A", "Y").states.front().side, {4e-15}, 20e-12}, 300e-12, sweep);
    PoolSettings settings;
    std::string folder = support::scratch("guardband-fresh-loads");
    settings.runs_folder = folder + "/runs";
    settings.cache_folder = folder + "/cache";
    settings.osdi_path = support::kit_osdi();
    settings.model_source = ss_card;
    settings.model_text = read_file(ss_card);
    Pool pool(settings);
    std::vector<EdgeDelay> delays = read_loads_output(pool.run({loads}).at(0).output, sweep);
    ASSERT_EQ(delays.size(), 2u);
    ASSERT_EQ(chain.size(), 2u);
    for (size_t e = 0; e < 2; ++e) {
        EXPECT_EQ(chain[e].input_edge, delays[e].edge.input_edge);
        EXPECT_NEAR(chain[e].latest[0], delays[e].delay, 0.01 * delays[e].delay) << delays[e].edge.input_edge;
    }
    // the two edges differ by more than the 1%, so an exchange would show
    // (by 1.3% with the gate-shaped input edge)
    EXPECT_GT(std::abs(delays[0].delay - delays[1].delay), 0.01 * delays[0].delay);
}

TEST(GuardbandFreshRun, AFreshNetlistWithAShiftOrAMissingAgedOneFails) {
    Config config = support::load_project_edited(
        "guardband-netlists-config", {{"stages   = [\"INVx8 A\", \"NAND4xp25 A\", \"MAJIxp5 A\", \"NAND4xp25 A\", \"INVx8 A\"]", "stages   = [\"INVx8 A\"]"}});
    Paths paths;
    paths.build = support::scratch("guardband-netlists-build");
    paths.decks = support::source_dir() + "/decks";
    discover_cell(config, paths, "INVx8", "R");
    discover_cell(config, paths, "INVx1", "R");  // the input edge's driver
    const ChainSet& chain_set = config.chain.of(config.sample);
    EXPECT_TRUE(contains(failure_of([&] { chain_circuit(config, chain_set, paths, "R", "hdm_ss_0p63v_100c"); }), "needs the aged netlist"));

    std::string prepared = prepared_path(paths, "R", "INVx8_ASAP7_75t_R");
    write_file_atomic(prepared, read_file(prepared) + "* VAGE_MM0 left by a mistake\n");
    EXPECT_TRUE(contains(failure_of([&] { chain_circuit(config, chain_set, paths, "R", "ref_ss_0p63v_100c"); }), "so it is not fresh"));
}

}  // namespace
}  // namespace epoch
